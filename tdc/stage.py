import math

import numpy as np

from tdc.ramp import FigureError, finite_array


def positions(elapsed, profile, td):
    """Edge positions in cells for enable times elapsed (enable rise to fall), from a line's
    profile: the times after the enable rises at which cells 0 to 8 cross, cell 0 being the
    closing cell, whose crossing is position zero. Outside the profile the edge runs at td."""
    profile = finite_array(profile, "line profile")
    elapsed = finite_array(elapsed, "enable times")
    if len(profile) < 2 or np.any(np.diff(profile) <= 0):
        raise FigureError(f"a line profile must rise from cell to cell: {profile}")
    if not (math.isfinite(td) and td > 0):
        raise FigureError(f"cell delay {td!r} is not a positive time")
    cells = np.arange(len(profile), dtype=float)
    inside = np.interp(elapsed, profile, cells)
    below = (elapsed - profile[0]) / td
    above = len(profile) - 1 + (elapsed - profile[-1]) / td
    return np.where(elapsed < profile[0], below, np.where(elapsed > profile[-1], above, inside))


def threshold(x, bit):
    """Position at which a decision bit turns from 0 to 1: halfway between the last position
    that gave 0 and the first that gave 1."""
    x = finite_array(x, "positions")
    bit = np.asarray(bit)
    if len(bit) != len(x) or not set(bit.tolist()) <= {0, 1}:
        raise FigureError(f"decision bits {bit.tolist()} are not one 0 or 1 a position")
    if not np.any(bit == 0) or not np.any(bit == 1):
        raise FigureError("the decision does not change over the sweep")
    return float((np.max(x[bit == 0]) + np.min(x[bit == 1])) / 2)


def stage_figures(x, t3, t5, x_next, live_from=0.5):
    """Thresholds, slopes, offset and deviation of one stage's 1.5-bit transfer, in cells.

    The ideal next position is 2 (p - x) with p = 4, 6 or 8 selected by the stage's own bits.
    Points whose ideal next position is below live_from are clipped to a zero residue and are
    left out of the slopes, the offset and the deviation."""
    x = finite_array(x, "positions")
    x_next = finite_array(x_next, "next positions")
    t3, t5 = np.asarray(t3), np.asarray(t5)
    if not (len(x) == len(x_next) == len(t3) == len(t5)):
        raise FigureError("positions, bits and next positions differ in length")
    figures = {"threshold_3_cells": threshold(x, t3), "threshold_5_cells": threshold(x, t5)}
    decision = np.where(t5 == 1, 2, np.where(t3 == 1, 1, 0))
    ideal = 2 * (4 + 2 * decision - x)
    live = ideal >= live_from
    error = x_next - ideal
    if np.count_nonzero(live) < 6:
        raise FigureError(f"only {np.count_nonzero(live)} points with a residue")
    for digit in range(3):
        chosen = live & (decision == digit)
        if np.count_nonzero(chosen) < 2:
            raise FigureError(f"decision {digit} has {np.count_nonzero(chosen)} points with a residue")
        figures[f"slope_d{digit}"] = float(np.polyfit(x[chosen], x_next[chosen], 1)[0])
    offset = float(np.mean(error[live]))
    figures["stage_offset_cells"] = offset
    figures["stage_dev_cells"] = float(np.max(np.abs(error[live] - offset)))
    return figures
