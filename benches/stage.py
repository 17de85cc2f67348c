#!/usr/bin/env python3
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from tdc.bench import BenchError, corner_from_env, cpu_seconds, deck, entry, run, spiceinit, step_cap, waveform
from tdc.search import print_figures
from tdc.stage import positions, stage_figures
from tdc.waveform import crossings, edge_time

CODE = 16         # mid code, as the ta bench
LAUNCH = 1.5e-9   # input rise after the clock edge, once the reset has ended at every corner
CELLS = [f"v(xs1.c{k})" for k in range(9)]
STEP = 0.25
SPAN = 8.5
PARTS = 4
WORKERS = 4
WARMUP = 4.0      # position of the unmeasured first window of each part
CAP = 20e-12
EDGE = 20e-12     # source edge; the input's mid-rail width is the flat width plus one edge


def body(corner, widths, probes, name):
    vdd = corner.vdd
    period = corner.period
    bits = " ".join("vdd" if (CODE >> bit) & 1 else "0" for bit in range(5))
    points = ["0 0"]
    for k, width in enumerate(widths):
        rise = k * period + LAUNCH
        points += [f"{rise:.5e} 0", f"{rise + EDGE:.5e} {vdd}",
                   f"{rise + EDGE + width:.5e} {vdd}", f"{rise + 2 * EDGE + width:.5e} 0"]
    stop = len(widths) * period + 1.5e-9  # the last window closes after its period
    return f"""
vdd vdd 0 {vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {corner.coarse * vdd}
xbias vdd 0 iref range {bits} vbn vbp vbt tdc_bias

* CLOCK AND PHASES AS IN THE CORE
vclk clks 0 pulse(0 {vdd} 0 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})
rclk clks clkr 50
xclk clk clkr vdd 0 sg13g2_buf_4
xp1 ph1 clk vdd 0 sg13g2_buf_4
xp2 ph2 clk vdd 0 sg13g2_inv_4

* STAGE AND THE NEXT STAGE AS ITS LOAD
vin ins 0 pwl({" ".join(points)})
rin ins inr 50
xin in inr vdd 0 sg13g2_buf_2
xs1 vdd 0 in ph1 0 vbn vbp vbt o1 t3 t5 ro1 tdc_stage
xs2 vdd 0 o1 ph2 0 vbn vbp vbt o2 u3 u5 ro2 tdc_stage
xload o2b o2 vdd vdd 0 sg13g2_and2_1

.control
set wr_singlescale
set wr_vecnames
save {" ".join(p[2:-1] for p in probes)}
tran 5p {stop:.4e} 0 {step_cap(CAP):.3e}
wrdata {name}.txt {" ".join(probes)}
.endc
"""


def simulate(corner, name, widths, probes):
    run(corner, name, deck(f"Stage transfer {name}", corner, body(corner, widths, probes, name)))
    wave = waveform(corner, name, probes)
    if wave.time[-1] < len(widths) * corner.period * 0.999:
        raise BenchError(f"{name}: the transient ended early")
    return wave


def profile(corner):
    """Crossing times of the closing cell and cells 1 to 8 after the enable rises, from a pulse
    that runs through the line, and the enable's delays behind the input's edges."""
    level = corner.vdd / 2
    long = min(16 * corner.td_nominal * 1.6, 3.4e-9)
    probes = ["v(in)", "v(xs1.en)"] + CELLS
    wave = simulate(corner, "stage_profile", [long], probes)
    in_rise = edge_time(wave, "v(in)", level, "rise")
    in_fall = edge_time(wave, "v(in)", level, "fall", after=in_rise)
    en_rise = edge_time(wave, "v(xs1.en)", level, "rise", after=in_rise - 1e-10)
    en_fall = edge_time(wave, "v(xs1.en)", level, "fall", after=en_rise)
    cells = np.array([edge_time(wave, name, level, "either", after=en_rise) - en_rise for name in CELLS])
    if np.any(np.diff(cells) <= 0) or cells[-1] > en_fall - en_rise:
        raise BenchError(f"the profile pulse did not run through the line in order: {cells}")
    td = (cells[8] - cells[2]) / 6
    return cells, td, en_rise - in_rise, en_fall - in_fall


def window_figures(corner, wave, count, cells, td):
    """Position of each stage's edge when its enable falls, and the stage's latched bits."""
    level = corner.vdd / 2
    period = corner.period
    rows = []
    for k in range(1, count):
        start, middle, end = k * period, k * period + period / 2, (k + 1) * period
        rise1 = edge_time(wave, "v(xs1.en)", level, "rise", after=start)
        fall1 = edge_time(wave, "v(xs1.en)", level, "fall", after=rise1)
        # The next stage's enable rises on its input and again on its RESUME in the cycle after;
        # its window is the first pulse after this stage's window opens.
        if not fall1 < middle:
            raise BenchError(f"window {k}: this stage's enable falls at {fall1:.4e} s, after its window")
        # An amplifier output that never reaches the next window leaves its line where the
        # reset put it, which counts as an enable of no length; one that outlasts the window
        # runs the line until the window closes.
        rises = [t for t in crossings(wave, "v(xs2.en)", level, "rise") if middle < t < end]
        falls = [t for t in crossings(wave, "v(xs2.en)", level, "fall") if rises and rises[0] < t < end + 1e-9]
        elapsed = falls[0] - rises[0] if falls else 0.0
        bits = [int(np.interp(end - 0.2e-9, wave.time, wave.signal(name)) > level) for name in ("v(t3)", "v(t5)")]
        x, x_next = positions([fall1 - rise1, elapsed], cells, td)
        rows.append((float(x), bits[0], bits[1], float(x_next)))
    return rows


def point_figures(rows, td):
    figures = {"td_ps": td * 1e12}
    for k, (x, _, _, x_next) in enumerate(rows):
        figures[f"x_{k}"] = x
        figures[f"x_next_{k}"] = x_next
    return figures


def main():
    corner = corner_from_env()
    spiceinit(corner.folder)
    cells, td, rise_delay, fall_delay = profile(corner)

    # Input widths aimed at positions a quarter cell apart; each window's own enables give
    # the position it reached.
    aims = np.arange(0, SPAN + STEP / 2, STEP)
    parts = [aims[index::PARTS] for index in range(PARTS)]

    def width(x):
        return float(np.interp(x, np.arange(9), cells, left=cells[0] + x * td, right=cells[8] + (x - 8) * td)
                     + rise_delay - fall_delay - EDGE)

    probes = ["v(xs1.en)", "v(xs2.en)", "v(t3)", "v(t5)"]

    def part(index):
        widths = [width(x) for x in [WARMUP] + list(parts[index])]
        wave = simulate(corner, f"stage_{index}", widths, probes)
        return window_figures(corner, wave, len(widths), cells, td)

    # The accuracy comparison runs one part alone and compares its windows one by one.
    only = os.environ.get("TDC_STAGE_PART")
    if only:
        print_figures({**point_figures(part(int(only)), td), "cpu_s": cpu_seconds()})
        return

    with ThreadPoolExecutor(WORKERS) as pool:
        rows = sorted(row for rows in pool.map(part, range(PARTS)) for row in rows)
    (corner.folder / "stage_points.txt").write_text(
        "x t3 t5 x_next\n" + "".join(f"{x:.4f} {t3} {t5} {x_next:.4f}\n" for x, t3, t5, x_next in rows))
    x, t3, t5, x_next = (np.array(column) for column in zip(*rows))
    print_figures({**stage_figures(x, t3, t5, x_next), **point_figures(rows, td), "cpu_s": cpu_seconds()})


if __name__ == "__main__":
    entry("stage", main)
