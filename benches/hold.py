#!/usr/bin/env python3
"""Held edge: a line of gated cells on the stage's enable drivers is stopped at a range of
positions, held for 3 ns and restarted. The residue is the time from the restarting enable to
tap 8; a held edge that continues where it stopped gives a residue that falls one cell per cell
of stop position, down to zero where the tap fires before the stop."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from tdc.bench import BenchError, corner_from_env, cpu_seconds, deck, entry, run, waveform
from tdc.search import print_figures
from tdc.waveform import crossings, edge_time

CELLS = 15        # as many switch gates as the stage's driver pair carries (spice/tdc_stage.sp)
LAUNCH = 6.3e-9   # edge launched 5.3 ns after the enable, as in the line bench
HOLD = 3e-9       # shorter than the stage's longest hold, 4.9 ns (review R11)
STEP = 0.25       # stop positions a quarter cell apart
SPAN = 5.0        # from five cells before tap 8 to the tap
CODE = 16
WORKERS = 3
PROBES = ["v(en)", "v(t4)", "v(t8)", "v(t12)"]


def body(corner, name, stop):
    vdd = corner.vdd
    bits = " ".join("vdd" if (CODE >> bit) & 1 else "0" for bit in range(5))
    if stop is None:
        run_wave = f"0 0 1n 0 1.05n {vdd}"
        end = LAUNCH + 3e-9
    else:
        run_wave = f"0 0 1n 0 1.05n {vdd} {stop:.5e} {vdd} {stop + 50e-12:.5e} 0 {stop + HOLD:.5e} 0 {stop + HOLD + 50e-12:.5e} {vdd}"
        end = stop + HOLD + 2.5e-9
    cells = []
    for k in range(1, CELLS + 1):
        # polarity alternates; the reset pins as in the stage
        rn, rp = ("0", "rstb") if k % 2 else ("rst", "vdd")
        cells.append(f"x{k} vdd 0 a{k - 1} a{k} t{k} en enb {rn} {rp} vbn vbp tdc_cell")
    return f"""
vdd vdd 0 {vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {corner.coarse * vdd}
xbias vdd 0 iref range {bits} vbn vbp vbt tdc_bias
vrst rst 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0)
vrstb rstb 0 pwl(0 0 0.6n 0 0.65n {vdd})
vrun run 0 pwl({run_wave})
* the stage's enable drivers: one x16 pair for the line
xrun run4 run vdd 0 sg13g2_buf_4
xen en run4 vdd 0 sg13g2_buf_16
xenb enb run4 vdd 0 sg13g2_inv_16
vin inp 0 pwl(0 0 {LAUNCH} 0 {LAUNCH + 50e-12} {vdd})
rin inp ins 50
xdrv a0 ins vdd 0 sg13g2_buf_1
{chr(10).join(cells)}
.control
set wr_singlescale
set wr_vecnames
tran 2p {end:.5e}
wrdata {name}.txt {" ".join(PROBES)}
.endc
"""


def simulate(corner, name, stop):
    run(corner, name, deck(f"held edge {name}", corner, body(corner, name, stop)))
    return waveform(corner, name, PROBES)


def hold_figures(points):
    """points: (cells from the stop to the unstopped tap, tap fired before the restart, residue
    in cells or None), ordered from the farthest stop. Returns the smallest residue of a stop
    whose tap had not fired (zero for a held edge that restarts where it stopped), and the least
    and greatest slope of residue against stop position between neighbouring such stops."""
    live = [(x, r) for x, fired, r in points if not fired]
    if len(live) < 2 or any(r is None for _, r in live):
        raise BenchError(f"too few restarted stops to judge the held edge: {points}")
    slopes = [(r1 - r2) / (x1 - x2) for (x1, r1), (x2, r2) in zip(live, live[1:])]
    return min(r for _, r in live), min(slopes), max(slopes)


def main():
    corner = corner_from_env()
    half = corner.vdd / 2
    wave = simulate(corner, "hold_free", None)
    t4, t8, t12 = (edge_time(wave, name, half, "either", after=LAUNCH) for name in ("v(t4)", "v(t8)", "v(t12)"))
    td = (t12 - t4) / 8
    # The enable's own delay from its source, taken from the first enable, places the stops.
    lag = edge_time(wave, "v(en)", half, "rise") - 1.025e-9
    before = np.arange(SPAN, -STEP / 2, -STEP)
    stops = [t8 - lag - x * td for x in before]
    with ThreadPoolExecutor(WORKERS) as pool:
        waves = list(pool.map(lambda k: simulate(corner, f"hold_{k:02d}", stops[k]), range(len(stops))))
    points = []
    for wave in waves:
        enf = edge_time(wave, "v(en)", half, "fall")
        enr = edge_time(wave, "v(en)", half, "rise", after=enf)
        taps = crossings(wave, "v(t8)", half, "either")
        fired = any(LAUNCH < t < enr for t in taps)
        later = [t for t in taps if t > enr]
        residue = (later[0] - enr) / td if later else None
        x = (t8 - enf) / td
        points.append((x, fired, residue))
        shown = "none" if residue is None else f"{residue:.3f}"
        print(f"stop {x:6.3f} cells before tap 8: fired in hold {str(fired).lower()}, residue {shown} cells")
    dead, slope_min, slope_max = hold_figures(points)
    print_figures({
        "cpu_s": cpu_seconds(),
        "hold_td_ps": td * 1e12,
        "hold_dead_zone_cells": dead,
        "hold_slope_min": slope_min,
        "hold_slope_max": slope_max,
    })


if __name__ == "__main__":
    entry("hold", main)
