import math

import numpy as np

from tdc import MeasureError


class FigureError(MeasureError):
    pass


def finite_array(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FigureError(f"{what}: not numbers: {error}") from None
    if array.ndim != 1:
        raise FigureError(f"{what}: expected a flat list, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise FigureError(f"{what}: NaN or infinite value at {np.nonzero(~np.isfinite(array))[0].tolist()}")
    return array


# RAMP

def ramp_figures(intervals_s, codes, lsb_s):
    interval = finite_array(intervals_s, "ramp intervals")
    code = finite_array(codes, "ramp codes")
    if len(interval) != len(code):
        raise FigureError(f"ramp has {len(interval)} intervals but {len(code)} codes")
    if len(code) < 3:
        raise FigureError(f"ramp has {len(code)} points, need at least 3")
    if not (math.isfinite(lsb_s) and lsb_s > 0):
        raise FigureError(f"LSB {lsb_s!r} s is not a positive time")
    if np.any(np.diff(interval) <= 0):
        raise FigureError("ramp intervals must increase from point to point")

    # least-squares line, interval in LSB
    x = interval / lsb_s
    x_mean, code_mean = x.mean(), code.mean()
    gain = np.sum((x - x_mean) * (code - code_mean)) / np.sum((x - x_mean) ** 2)
    offset = code_mean - gain * x_mean
    deviation = code - (offset + gain * x)

    return {
        "ramp_gain": float(gain),
        "ramp_offset_lsb": float(offset),
        "ramp_dev_lsb": worst(deviation),
        "ramp_steps_down": int(np.sum(np.diff(code) < 0)),
    }


# END CASES

def end_case_errors(codes, expected):
    if len(codes) != len(expected):
        raise FigureError(f"{len(codes)} end-case codes but {len(expected)} expected")
    if len(codes) == 0:
        raise FigureError("no end-case codes")
    for code in list(codes) + list(expected):
        if isinstance(code, float) and not code.is_integer():
            raise FigureError(f"end-case code {code!r} is not an integer")
    return sum(int(code) != int(want) for code, want in zip(codes, expected))


# WORST CASE

def worst(values, key=abs):
    values = list(values)
    scores = [key(value) for value in values]
    if not scores:
        raise FigureError("no values to take the worst of")
    if not all(math.isfinite(score) for score in scores):
        raise FigureError(f"NaN or infinite value among {values}")
    return float(max(scores))
