#!/usr/bin/env python3

import numpy as np

from tdc.bench import BenchError, corner_from_env, cpu_seconds, deck, entry, run, waveform
from tdc.search import print_figures
from tdc.waveform import crossings, edge_time

HEAD = 6          # head cells and the closing cell ahead of cell 1
WINDOW = 10e-9
LAUNCH = 1.5e-9   # input rise after the window opens, after the reset at every corner
TAPS = [f"v(xdut.c{k})" for k in range(9)]
AIMS = [1.5, 4.5, 6.0]  # stop positions at which the input width is calibrated
WARMUP = 4.0            # stop position of the first, unmeasured window


def positions(corner):
    """Positions x in cells at which the line stops: residues from 4.5 Td down through all three
    selected taps, three stops short of tap 8, and a tap passed in the window, which gives a
    zero residue. A held edge restarts late, so the residues read about 1 Td (fine) to 2 Td
    (coarse) above 8 - x near tap 8."""
    if corner.seed:
        return [1.5, 7.0]
    return [-0.5, 7.1, 1.5, 6.8, 4.0, 8.6, 6.0]


def input_wave(corner, widths):
    points = ["0 0"]
    for k, width in enumerate(widths):
        rise = k * WINDOW + LAUNCH
        points += [f"{rise:.5e} 0", f"{rise + 20e-12:.5e} {corner.vdd}",
                   f"{rise + 20e-12 + width:.5e} {corner.vdd}", f"{rise + 40e-12 + width:.5e} 0"]
    return " ".join(points)


def body(corner, widths, probes, stop):
    return f"""
vdd vdd 0 {corner.vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {corner.coarse * corner.vdd}
xbias vdd 0 iref range 0 0 0 0 vdd vbn vbp vbt tdc_bias

vclk clks 0 pulse(0 {corner.vdd} 0 50p 50p 4.95n 10n)
rclk clks clkr 50
xclk ph clkr vdd 0 sg13g2_buf_4
vin ins 0 pwl({input_wave(corner, widths)})
rin ins inr 50
xin in inr vdd 0 sg13g2_buf_2

xdut vdd 0 in ph 0 vbn vbp vbt out t3 t5 ro tdc_stage
xload outb out vdd vdd 0 sg13g2_and2_1

.control
set wr_singlescale
set wr_vecnames
save {" ".join(p[2:-1] for p in probes)}
tran 5p {stop:.4e}
wrdata ta.txt {" ".join(probes)}
.endc
"""


def simulate(corner, extra, name, title, widths, probes, stop=None):
    stop = stop or len(widths) * WINDOW
    text = deck(title, corner, body(corner, widths, probes, stop).replace("ta.txt", f"{name}.txt"), extra)
    run(corner, name, text)
    wave = waveform(corner, name, probes)
    if wave.time[-1] < stop * 0.999:
        raise BenchError("the transient ended early")
    return wave


def residue(wave, k, level):
    """RESEN rise to FIRED rise after the window closes; zero if FIRED is already high."""
    start, stop = k * WINDOW + WINDOW / 2, (k + 1) * WINDOW
    resume = edge_time(wave, "v(xdut.resen)", level, "rise", after=start)
    fired = wave.signal("v(xdut.fired)")
    if np.interp(resume, wave.time, fired) >= level:
        return resume, 0.0
    rises = [t for t in crossings(wave, "v(xdut.fired)", level, "rise") if resume < t < stop]
    if not rises:
        raise BenchError(f"window {k}: FIRED never rose after RESEN")
    return resume, rises[0] - resume


def calibrate(corner, extra):
    """Tap times of a pulse that runs through the line, then the stop position of a pulse aimed
    at x = 5.5, read from the first tap that fires when the line resumes."""
    level = corner.vdd / 2
    probes = ["v(xdut.en)"] + TAPS
    long = min((HEAD + 12) * corner.td_nominal * 1.6, 3.4e-9)
    wave = simulate(corner, extra, "ta_taps", "Time amplifier bench, tap times", [long], probes, WINDOW / 2)
    # Times run from the enable's rise, which the input's fall mirrors when it stops the line.
    launch = edge_time(wave, "v(xdut.en)", level, "rise", after=LAUNCH)
    taps = np.array([edge_time(wave, name, level, "either", after=launch) - launch for name in TAPS])
    if not np.all(np.isfinite(taps)) or np.any(np.diff(taps) <= 0):
        raise BenchError(f"tap times out of order: {taps}")
    td = (taps[6] - taps[2]) / 4
    enable = taps[0] - HEAD * td

    # A held edge's position against the input width is not one straight line (the enables'
    # kick moves a held edge by an amount that depends on where it stopped), so the offset is
    # read at three aims, one in each decision interval, and interpolated between them.
    widths = [long] + [stop_width(taps, td, aim) for aim in AIMS]
    wave = simulate(corner, extra, "ta_stop", "Time amplifier bench, stop positions", widths,
                    probes, len(AIMS) * WINDOW + 8.5e-9)
    shifts = []
    for k, aim in enumerate(AIMS, 1):
        resume = edge_time(wave, "v(xdut.en)", level, "rise", after=k * WINDOW + WINDOW / 2)
        close = max(t for t in crossings(wave, "v(xdut.en)", level, "fall") if t < resume)
        # A tap that crossed while the line was held was pushed over by the enables' kick, and
        # its crossing at the restart does not time the edge, so the first clean tap does.
        first = []
        for n, name in enumerate(TAPS):
            times = [t for t in crossings(wave, name, level, "either") if close < t < (k + 1) * WINDOW]
            if times and min(times) > resume:
                first.append((min(times), n))
        if not first:
            raise BenchError(f"no tap fired after the line resumed at aim {aim}")
        time, n = min(first)
        shifts.append(n - (time - resume - enable) / td - aim)
    return taps, td, shifts


def stop_width(taps, td, x):
    if x <= 0:
        return taps[0] + x * td
    if x >= 8:
        return taps[8] + (x - 8) * td
    return float(np.interp(x, np.arange(9), taps))


def main():
    corner = corner_from_env()
    # The drawn stage's own configuration lists no bias, so its schematic is included here.
    extra = [] if ".subckt tdc_bias " in corner.netlist.read_text().lower() else ["spice/tdc_bias.sp"]
    taps, td, shifts = calibrate(corner, extra)

    # The first window is not measured: it lets the switch level VON settle, which otherwise
    # drifts over the first few conversions. Large and small residues alternate for the rest.
    xs = [WARMUP] + positions(corner)
    widths = [stop_width(taps, td, x - float(np.interp(x, AIMS, shifts))) for x in xs]
    wave = simulate(corner, extra, "ta", "Time amplifier through one stage", widths,
                    ["v(out)", "v(xdut.resen)", "v(xdut.fired)"])
    time, out = wave.time, wave.signal("v(out)")

    level = corner.vdd / 2
    residues, outputs, ends = [], [], []
    for k in range(1, len(xs)):
        resume, r = residue(wave, k, level)
        start, stop = k * WINDOW + WINDOW / 2, (k + 1) * WINDOW
        inside = (time >= start) & (time <= stop)
        residues.append(r)
        outputs.append(np.trapezoid(out[inside], time[inside]) / corner.vdd)
        falls = [t for t in crossings(wave, "v(out)", level, "fall") if start < t < stop]
        ends.append((falls[-1] - start) if falls else WINDOW / 2)
    residues, outputs = np.array(residues), np.array(outputs)

    gain, intercept = np.polyfit(residues, outputs, 1)
    figures = {"ta_gain": gain, "td_ps": td * 1e12}
    if not corner.seed:
        offsets = (outputs - 2 * residues) / td - HEAD
        deviation = (outputs - gain * residues - intercept) / td
        figures.update(ta_offset_cells=float(np.mean(offsets)),
                       ta_offset_spread_cells=float(np.max(offsets) - np.min(offsets)),
                       ta_dev_cells=float(np.max(np.abs(deviation))),
                       out_end_ns=float(max(ends)) * 1e9)
        for k, (r, o) in enumerate(zip(residues, outputs)):
            figures[f"residue_td_{k}"] = r / td
            figures[f"output_td_{k}"] = o / td
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    entry("ta", main)
