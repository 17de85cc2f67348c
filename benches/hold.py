#!/usr/bin/env python3
"""Held edge: a line of gated cells on the stage's enable drivers is stopped at a range of
positions, held for 3 ns and restarted. The residue is the time from the restarting enable to
tap 8; a held edge that continues where it stopped gives a residue that falls one cell per cell
of stop position, down to zero where the tap fires before the stop."""
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from tdc.bench import BenchError, corner_from_env, cpu_seconds, deck, entry, measured, run, spiceinit, waveform
from tdc.search import print_figures
from tdc.waveform import crossings, edge_time

CELLS = 15        # as many switch gates as the stage's driver pair carries (spice/tdc_stage.sp)
ENABLE = 1e-9     # the first cell's input rests high, so the edge starts with the enable, as in the stage
HOLD = 3e-9       # shorter than the stage's longest hold, 4.9 ns (review R11)
CODE = 16
WORKERS = 2
PROBES = ["v(en)", "v(t4)", "v(t8)", "v(t12)"]

# Stop positions in cells before tap 8, farthest first. The CI sweep covers the two-cell
# staircase in eighths; the recorded sweep runs up to the tap in quarters.
SWEEPS = {
    "ci": (2.5, 0.5, 0.125),
    "full": (5.0, 0.0, 0.25),
}

# Tight reference for the recorded sweep, and the CI sweep's settings chosen against it. The
# step cap is in nominal cells, so both ranges are timed to the same fraction of a cell.
OPTIONS = {
    "full": (".option method=trap reltol=1e-5", 0.05),
    "ci": (".option method=trap reltol=1e-4", 0.25),
}


def enable_wave(vdd, stop, close):
    wave = [(0, 0), (ENABLE, 0), (ENABLE + 50e-12, vdd)]
    if stop is not None:
        wave += [(stop, vdd), (stop + 50e-12, 0), (stop + HOLD, 0), (stop + HOLD + 50e-12, vdd)]
    wave += [(close, vdd), (close + 50e-12, 0)]
    return " ".join(f"{t:.5e} {v}" for t, v in wave)


def body(corner, name, stop, options, after):
    """after: how long to run past the restart, or None for the whole stage cycle, which closes
    with the enable low and a second reset and is timed for its supply energy."""
    vdd = corner.vdd
    option, cells_per_step = options
    cap = cells_per_step * corner.td_nominal
    bits = " ".join("vdd" if (CODE >> bit) & 1 else "0" for bit in range(5))
    restart = ENABLE if stop is None else stop + HOLD
    close = restart + 3e-9
    end = close + 0.8e-9 if after is None else restart + after
    energy = "" if after is not None else "\n".join([
        "",
        f"meas tran line_charge integ i(vdl) from=0.7n to={end:.5e}",
        f"let line_energy = -line_charge*{vdd}",
        'echo "line_energy = $&line_energy"'])
    cells = []
    for k in range(1, CELLS + 1):
        # polarity alternates; the reset pins as in the stage
        rn, rp = ("0", "rstb") if k % 2 else ("rst", "vdl")
        cells.append(f"x{k} vdl 0 {'vdl' if k == 1 else f'a{k - 1}'} a{k} t{k} en enb {rn} {rp} vbn vbp tdc_cell")
    # The line and its drivers run on a supply of their own, so the stage cycle's energy
    # excludes the bias. The second reset restores every cell that the edge switched.
    return f"""
{option}
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
iref vdd iref dc 20u
rsrc vdd iref 10meg
vrange range 0 {corner.coarse * vdd}
xbias vdd 0 iref range {bits} vbn vbp vbt tdc_bias
vrst rst 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0 {close + 0.2e-9:.5e} 0 {close + 0.25e-9:.5e} {vdd} {close + 0.55e-9:.5e} {vdd} {close + 0.6e-9:.5e} 0)
vrstb rstb 0 pwl(0 0 0.6n 0 0.65n {vdd} {close + 0.2e-9:.5e} {vdd} {close + 0.25e-9:.5e} 0 {close + 0.55e-9:.5e} 0 {close + 0.6e-9:.5e} {vdd})
vrun runp 0 pwl({enable_wave(vdd, stop, close)})
rrun runp run 50
xenable vdl 0 run en enb tdc_enable
{chr(10).join(cells)}
.control
set wr_singlescale
set wr_vecnames
save {" ".join(PROBES)} i(vdl)
tran {cap:.3e} {end:.5e} 0 {cap:.3e}{energy}
wrdata {name}.txt {" ".join(PROBES)}
.endc
"""


def simulate(corner, name, stop, options, after=None):
    log = run(corner, name, deck(f"held edge {name}", corner, body(corner, name, stop, options, after)))
    return waveform(corner, name, PROBES), None if after is not None else measured(log, "line_energy")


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


def hold_spread(points):
    """points: (cells from the stop to the unstopped tap, tap fired before the restart, residue
    in cells or None), in any order. Returns the largest minus the smallest residue minus stop
    position over the stops whose tap had not fired."""
    live = [(x, r) for x, fired, r in points if not fired]
    positions = [x for x, _ in live]
    if len(live) < 2 or len(set(positions)) != len(positions):
        raise BenchError(f"too few distinct restarted stops to judge the held edge: {points}")
    if any(r is None or not np.isfinite(r) or not np.isfinite(x) for x, r in live):
        raise BenchError(f"a restarted stop has no residue: {points}")
    offsets = [r - x for x, r in live]
    return max(offsets) - min(offsets)


def main():
    sweep = sys.argv[1] if len(sys.argv) > 1 else "ci"
    if sweep not in SWEEPS:
        raise BenchError(f"unknown sweep {sweep!r}, expected one of {sorted(SWEEPS)}")
    corner = corner_from_env()
    corner.folder.mkdir(parents=True, exist_ok=True)
    spiceinit(corner.folder)
    options = OPTIONS[sweep]
    half = corner.vdd / 2

    # Tap 12 with room for cells twice the nominal delay
    wave, _ = simulate(corner, "hold_free", None, options, 0.5e-9 + 24 * corner.td_nominal)
    t4, t8, t12 = (edge_time(wave, name, half, "either", after=ENABLE) for name in ("v(t4)", "v(t8)", "v(t12)"))
    td = (t12 - t4) / 8
    # The enable's own delay from its source, taken from the first enable, places the stops.
    lag = edge_time(wave, "v(en)", half, "rise") - ENABLE - 25e-12
    farthest, nearest, step = SWEEPS[sweep]
    before = np.arange(farthest, nearest - step / 2, -step)
    stops = [t8 - lag - x * td for x in before]
    # Only the middle stop runs the whole cycle for its energy. The others end once tap 8 has
    # crossed, with room for a slow enable and a restart a cell and a half late.
    middle = len(stops) // 2
    after = 2 * lag + (farthest + 2.5) * 1.5 * td

    def stop_run(k):
        return simulate(corner, f"hold_{k:02d}", stops[k], options, None if k == middle else after)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(stop_run, range(len(stops))))

    points = []
    for wave, _ in results:
        enf = edge_time(wave, "v(en)", half, "fall")
        enr = edge_time(wave, "v(en)", half, "rise", after=enf)
        taps = crossings(wave, "v(t8)", half, "either")
        fired = any(ENABLE < t < enr for t in taps)
        later = [t for t in taps if t > enr]
        residue = (later[0] - enr) / td if later else None
        x = (t8 - enf) / td
        points.append((x, fired, residue))
        shown = "none" if residue is None else f"{residue:.4f}"
        print(f"stop {x:6.3f} cells before tap 8: fired in hold {str(fired).lower()}, residue {shown} cells")

    figures = {
        "cpu_s": cpu_seconds(),
        "hold_td_ps": td * 1e12,
        "hold_spread_cells": hold_spread(points),
        "hold_energy_pj": results[middle][1] * 1e12,
    }
    if sweep == "full":
        dead, slope_min, slope_max = hold_figures(points)
        figures.update({"hold_dead_zone_cells": dead, "hold_slope_min": slope_min, "hold_slope_max": slope_max})
    print_figures(figures)


if __name__ == "__main__":
    entry("hold", main)
