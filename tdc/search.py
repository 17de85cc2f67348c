import math
import numbers
import re
import shutil
import subprocess
from pathlib import Path

from tdc.ramp import FigureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ["tdc_cosim.v", "tdc_digital.sv", "tdc_cal.sv", "tdc_correct.sv"]
MODEL_BENCH = ROOT / "benches" / "cal_ring.sv"
TRIAL = re.compile(r"tdc_cal: range\s+(fine|coarse) bit (\d) trial ([01]{5}) count (\d+)\s+(kept|cleared)\b")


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


# RING PERIODS

def held_periods(rises, holds, settle=0.8):
    """Period of the last whole lap inside each hold (start, end) of a stepped sweep.

    The lap must begin at least `settle` laps after the hold starts, so the bias has had
    time to follow the code."""
    times = sorted(rises)
    periods = []
    for index, (start, end) in enumerate(holds):
        if not end > start:
            raise FigureError(f"hold {index} ends at {end!r}, not after its start {start!r}")
        inside = [t for t in times if start <= t < end]
        if len(inside) < 2:
            raise FigureError(f"hold {index}: {len(inside)} ring edges, need two")
        lap = inside[-1] - inside[-2]
        if inside[-2] - start < settle * lap:
            raise FigureError(f"hold {index}: the last lap starts {(inside[-2] - start) / lap:.2f} laps in, "
                              f"not {settle}")
        periods.append(lap)
    return periods


def code_pwl(codes, starts, vdd, edge=50e-12, bits=5):
    """PWL text for each trim bit, least significant first, stepping through codes at starts."""
    if len(codes) != len(starts) or not codes:
        raise FigureError(f"{len(codes)} codes for {len(starts)} start times")
    if any(not 0 <= code < 1 << bits for code in codes):
        raise FigureError(f"codes {codes} do not fit {bits} bits")
    if starts[0] != 0 or any(b - a <= edge for a, b in zip(starts, starts[1:])):
        raise FigureError("start times must begin at 0 and rise by more than one edge")
    texts = []
    for bit in range(bits):
        levels = [(code >> bit) & 1 for code in codes]
        points = [f"0 {levels[0] * vdd:g}"]
        for before, after, at in zip(levels, levels[1:], starts[1:]):
            if after != before:
                points += [f"{at:.5e} {before * vdd:g}", f"{at + edge:.5e} {after * vdd:g}"]
        texts.append(" ".join(points))
    return texts


# CONTROLLER MODEL

def write_periods(path, periods_by_code):
    """Ring periods in ns, one line a code, as the model bench reads them."""
    if sorted(periods_by_code) != list(range(32)):
        raise FigureError(f"ring periods for codes {sorted(periods_by_code)}, not 0 to 31")
    lines = []
    for code in range(32):
        period = periods_by_code[code]
        if not math.isfinite(period) or period <= 0:
            raise FigureError(f"trim code {code}: period {period!r} is not a positive number")
        lines.append(f"{code} {period * 1e9:.9f}")
    Path(path).write_text("\n".join(lines) + "\n")


def range_trials(log, coarse):
    """The controller's trials of one range, as it prints them: (trial code, count, kept)."""
    name = "coarse" if coarse else "fine"
    return [(int(trial, 2), int(count), decision == "kept")
            for range_name, _, trial, count, decision in TRIAL.findall(log) if range_name == name]


def held_code(trials):
    """The code that a search ends on: its last trial, less the bit under test if that was cleared."""
    if not trials:
        raise FigureError("no trials to take a code from")
    trial, _, kept = trials[-1]
    if trial == 0:
        raise FigureError("a trial sets one bit at least")
    return trial if kept else trial & (trial - 1)


def parse_controller(log, coarse):
    """Held code, step count and trials of one range from the model bench's log."""
    held = re.findall(r"^held_code = (\d+)$", log, re.M)
    steps = re.findall(r"^steps = (\d+)$", log, re.M)
    if len(held) != 1 or len(steps) != 1:
        raise FigureError("the controller model printed no single held code and step count")
    trials = range_trials(log, coarse)
    if len(trials) != int(steps[0]):
        raise FigureError(f"{len(trials)} trials printed for {steps[0]} steps")
    if held_code(trials) != int(held[0]):
        raise FigureError(f"held code {held[0]} is not where the trials end")
    return int(held[0]), int(steps[0]), trials


def controller_model(periods_by_code, coarse, folder, clock=10e-9):
    """The controller's RTL in Verilator against a ring at the given periods, until the range is held."""
    if shutil.which("verilator") is None:
        raise FigureError("verilator is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    periods = folder / "ring_periods.txt"
    write_periods(periods, periods_by_code)
    build = folder / "model_obj"
    command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", "cal_ring", "--Mdir", str(build),
               f"-GCOARSE={int(bool(coarse))}", f"-GCLOCK={clock * 1e9:.6f}", str(MODEL_BENCH)]
    command += [str(ROOT / "rtl" / name) for name in RTL]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "model_build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FigureError(f"the controller model did not build; see {folder / 'model_build.log'}")
    done = subprocess.run([str(build / "Vcal_ring"), f"+periods={periods}", "+verilator+seed+7",
                           "+verilator+rand+reset+0"], capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    if done.returncode != 0:
        raise FigureError(f"the controller model failed; see {folder / 'model.log'}")
    return parse_controller(log, coarse)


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
