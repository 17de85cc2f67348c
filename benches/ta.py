#!/usr/bin/env python3

import numpy as np

from tdc.bench import BenchError, corner_from_env, cpu_seconds, deck, entry, run, step_cap, waveform
from tdc.search import print_figures
from tdc.waveform import crossings, edge_time

HEAD = 6          # head cells and the closing cell ahead of cell 1
WINDOW = 10e-9
LAUNCH = 1.5e-9   # input rise after the window opens, after the reset at every corner
TAPS = [f"v(xdut.c{k})" for k in range(9)]
WARMUP = 4.0            # stop position of the first, unmeasured window
# Step cap of the stage transients. Against the same bench at trap, reltol 1e-5 and a 1 ps cap
# (make accuracy) the gain moved by 0.7 %, more than the 0.2 % of the budget.
CAP = 20e-12
LEVELS = ["v(vbt)", "v(xta.pg)", "v(xta.von)", "v(xta.vp)", "v(xta.pcm)", "v(xta.pcr)"]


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
tran 5p {stop:.4e} 0 {step_cap(CAP):.3e}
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
    """Tap times of a pulse that runs through the line. The stop positions follow from them; the
    gain is fitted against the residue measured at the amplifier, so a held edge that restarts a
    little off its position moves a point along the line, not off it."""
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
    return taps, td


def stop_width(taps, td, x):
    if x <= 0:
        return taps[0] + x * td
    if x >= 8:
        return taps[8] + (x - 8) * td
    return float(np.interp(x, np.arange(9), taps))


def levels(corner, extra):
    """One amplifier on a supply of its own with the bias: the supply current at rest and once
    both comparators have tripped, then a trim step (code 16 to 17) 20 ns after the conversion with RESEN low, and each
    level's distance from its final value 10 ns after the step."""
    step, stop = 30e-9, 80e-9
    body = f"""
vdd vdd 0 {corner.vdd}
vdda vdda 0 {corner.vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {corner.coarse * corner.vdd}
vtrim trims 0 pwl(0 0 {step:.4e} 0 {step + 50e-12:.4e} {corner.vdd})
rtrim trims trimr 50
xtrim trim0 trimr vdd 0 sg13g2_buf_1
xbias vdd 0 iref range trim0 0 0 0 vdd vbn vbp vbt tdc_bias
vres ress 0 pwl(0 0 5n 0 5.03n {corner.vdd} 10n {corner.vdd} 10.03n 0)
xres resen ress vdd 0 sg13g2_buf_1
vfir firs 0 pwl(0 0 5.1n 0 5.13n {corner.vdd} 10n {corner.vdd} 10.03n 0)
xfir fired firs vdd 0 sg13g2_buf_1
xta vdda 0 vbt vbn vbp resen fired out tdc_ta
xload outl out vdd vdd 0 sg13g2_and2_1

.control
set wr_singlescale
set wr_vecnames
save vdda#branch {" ".join(p[2:-1] for p in LEVELS)}
tran 5p {stop:.4e} 0 {step_cap(50e-12):.3e}
wrdata ta_levels.txt vdda#branch {" ".join(LEVELS)}
.endc
"""
    run(corner, "ta_levels", deck("Time amplifier levels after a trim step", corner, body, extra))
    wave = waveform(corner, "ta_levels", ["vdda#branch"] + LEVELS)
    if wave.time[-1] < stop * 0.999:
        raise BenchError("the levels transient ended early")
    time, supply = wave.time, -wave.signal("vdda#branch")

    def mean(start, end):
        inside = (time >= start) & (time <= end)
        return float(np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    rest, held = mean(3e-9, 5e-9), mean(9e-9, 10e-9)
    settle = 0.0
    for name in LEVELS:
        signal = wave.signal(name)
        final = float(np.interp(stop, time, signal))
        settle = max(settle, abs(float(np.interp(step + 10e-9, time, signal)) - final) / abs(final))
    return {"ta_static_ua": max(rest, held) * 1e6, "ta_rest_ua": rest * 1e6, "ta_held_ua": held * 1e6,
            "ta_settle_pct": settle * 100}


def main():
    corner = corner_from_env()
    # The drawn stage's own configuration lists no bias, so its schematic is included here.
    extra = [] if ".subckt tdc_bias " in corner.netlist.read_text().lower() else ["spice/tdc_bias.sp"]
    taps, td = calibrate(corner, extra)

    # The first window is not measured: it lets the amplifier's levels settle from the operating
    # point. Large and small residues alternate for the rest.
    xs = [WARMUP] + positions(corner)
    widths = [stop_width(taps, td, x) for x in xs]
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
    if not corner.seed:
        figures.update(levels(corner, extra))
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)


if __name__ == "__main__":
    entry("ta", main)
