import math
import numbers

from tdc.ramp import FigureError


# TRIM SEARCH

def binary_trim(measure, target, bits=5):
    if bits < 1:
        raise ValueError(f"trim needs at least one bit, not {bits}")
    code = 0
    trials = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        count = measure(trial)
        if not math.isfinite(count):
            raise FigureError(f"trim code {trial}: count {count!r} is not a number")
        trials.append((trial, count))
        if count <= target:
            code = trial
    return code, trials


def best_code(periods_by_code, target_period):
    if not periods_by_code:
        raise FigureError("no trim codes to choose from")
    if not math.isfinite(target_period):
        raise FigureError(f"target period {target_period!r} is not a number")
    for code, period in periods_by_code.items():
        if not math.isfinite(period):
            raise FigureError(f"trim code {code}: period {period!r} is not a number")
    return min(periods_by_code, key=lambda code: (abs(periods_by_code[code] - target_period), code))


# REPORT

def print_figures(figures):
    lines = []
    for name, value in figures.items():
        if not name or any(char.isspace() for char in name) or "=" in name:
            raise FigureError(f"figure name {name!r} is not a single word")
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise FigureError(f"figure {name}: {value!r} is not a number")
        if isinstance(value, numbers.Integral):
            lines.append(f"{name} = {int(value)}")
            continue
        value = float(value)
        if not math.isfinite(value):
            raise FigureError(f"figure {name} is {value}")
        lines.append(f"{name} = {value:.6g}")

    # Print only once every figure has passed, so a bench log never holds half a report.
    for line in lines:
        print(line)
