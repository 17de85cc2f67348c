#!/usr/bin/env python3

import numpy as np

from tdc.bench import BenchError, corner_from_env, cpu_seconds, deck, entry, run, waveform
from tdc.search import print_figures
from tdc.waveform import crossings, edge_time

HEAD = 6          # head cells and the closing cell ahead of cell 1
WINDOW = 10e-9


def positions(corner):
    """Positions x in cells at which the input pulse stops; residues run from 4.5 Td down to 0."""
    if corner.seed:
        return [0.5, 7.0]
    return [-0.5, 0.5, 1.5, 3.2, 4.5, 7.0, 7.9]


def input_wave(corner, xs):
    points = ["0 0"]
    for k, x in enumerate(xs):
        rise = k * WINDOW + 1.5e-9
        width = (HEAD + x) * corner.td_nominal
        points += [f"{rise:.4e} 0", f"{rise + 50e-12:.4e} {corner.vdd}",
                   f"{rise + 50e-12 + width:.4e} {corner.vdd}", f"{rise + 100e-12 + width:.4e} 0"]
    return " ".join(points)


def body(corner, xs):
    stop = len(xs) * WINDOW
    return f"""
vdd vdd 0 {corner.vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {corner.coarse * corner.vdd}
xbias vdd 0 iref range 0 0 0 0 vdd vbn vbp vbt tdc_bias

vclk clks 0 pulse(0 {corner.vdd} 0 50p 50p 4.95n 10n)
rclk clks clkr 50
xclk ph clkr vdd 0 sg13g2_buf_4
vin ins 0 pwl({input_wave(corner, xs)})
rin ins inr 50
xin in inr vdd 0 sg13g2_buf_2

xdut vdd 0 in ph 0 vbn vbp vbt out t3 t5 ro tdc_stage
xload outb out vdd vdd 0 sg13g2_and2_1

.control
set wr_singlescale
set wr_vecnames
save out xdut.resen xdut.fired xdut.c2 xdut.c6
tran 5p {stop:.4e}
wrdata ta.txt v(out) v(xdut.resen) v(xdut.fired) v(xdut.c2) v(xdut.c6)
.endc
"""


def widths(time, values, vdd, start, stop):
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(values[inside], time[inside]) / vdd


def main():
    corner = corner_from_env()
    xs = positions(corner)
    # The drawn stage's own configuration lists no bias, so its schematic is included here.
    extra = [] if ".subckt tdc_bias " in corner.netlist.read_text().lower() else ["spice/tdc_bias.sp"]
    run(corner, "ta", deck("Time amplifier through one stage", corner, body(corner, xs), extra))
    wave = waveform(corner, "ta", ["v(out)", "v(xdut.resen)", "v(xdut.fired)", "v(xdut.c2)", "v(xdut.c6)"])
    time = wave.time
    if time[-1] < len(xs) * WINDOW * 0.999:
        raise BenchError("the transient ended early")

    residues, outputs = [], []
    level = corner.vdd / 2
    for k in range(len(xs)):
        start, stop = k * WINDOW + 5e-9, (k + 1) * WINDOW
        resume = edge_time(wave, "v(xdut.resen)", level, "rise", after=start)
        fired = [t for t in crossings(wave, "v(xdut.fired)", level, "rise") if start < t < stop]
        residues.append(max(0.0, fired[0] - resume) if fired else 0.0)
        outputs.append(widths(time, wave.signal("v(out)"), corner.vdd, start, stop))
    residues, outputs = np.array(residues), np.array(outputs)

    # cell delay from taps 2 to 6, which rise as the edge passes, in the window that runs furthest
    k = len(xs) - 1
    t2 = edge_time(wave, "v(xdut.c2)", corner.vdd / 2, "rise", after=k * WINDOW + 1.4e-9)
    t6 = edge_time(wave, "v(xdut.c6)", corner.vdd / 2, "rise", after=k * WINDOW + 1.4e-9)
    td = (t6 - t2) / 4

    gain, intercept = np.polyfit(residues, outputs, 1)
    offsets = (outputs - 2 * residues) / td - HEAD
    figures = {"ta_gain": gain, "td_ps": td * 1e12}
    if not corner.seed:
        deviation = (outputs - gain * residues - intercept) / td
        figures.update(ta_offset_cells=float(np.mean(offsets)),
                       ta_offset_spread_cells=float(np.max(offsets) - np.min(offsets)),
                       ta_dev_cells=float(np.max(np.abs(deviation))))
        for k, (r, o) in enumerate(zip(residues, outputs)):
            figures[f"residue_td_{k}"] = r / td
            figures[f"output_td_{k}"] = o / td
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    entry("ta", main)
