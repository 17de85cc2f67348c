import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tdc import MeasureError

EDGES = ("rise", "fall", "either")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = {"nan", "-nan", "+nan", "inf", "-inf", "+inf", "infinity", "-infinity", "+infinity"}


class WaveformError(MeasureError):
    pass


@dataclass(frozen=True)
class Waveform:
    source: str
    time: np.ndarray
    signals: dict

    def signal(self, name):
        if name not in self.signals:
            raise WaveformError(f"{self.source}: no signal {name!r}; have {list(self.signals)}")
        return self.signals[name]


# READING

def read_wrdata(path, names):
    path = Path(path)
    names = list(names)
    if not names:
        raise WaveformError(f"{path}: no signal names given")
    if len(set(name.lower() for name in names)) != len(names):
        raise WaveformError(f"{path}: signal names repeat: {names}")

    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveform: {error}") from error
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    # Read a file without header as time-value pairs: t a t b and t a b c have the same
    # width, so a single-scale file must carry its names (wr_vecnames).
    count = len(names)
    _, first = lines[0]
    if NUMBER.fullmatch(first[0]):
        width = len(first)
        single_scale = False
        if width != 2 * count:
            raise WaveformError(
                f"{path}: {width} columns, but {count} signals need {2 * count} "
                f"(a file without header is read as time-value pairs; set wr_vecnames with wr_singlescale)")
    else:
        single_scale = read_header(path, first, names)
        width = len(first)
        lines = lines[1:]

    # rows
    rows = []
    numbers = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise WaveformError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        for token in tokens:
            if token.lower() in NOT_FINITE:
                raise WaveformError(f"{path}:{number}: NaN or infinite value {token!r}")
            if not NUMBER.fullmatch(token):
                raise WaveformError(f"{path}:{number}: not a number: {token!r}")
        row = [float(token) for token in tokens]
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value out of range")
        rows.append(row)
        numbers.append(number)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, need at least 2")
    table = np.array(rows)

    # columns
    time = table[:, 0]
    if single_scale:
        columns = table[:, 1:]
    else:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], time):
                raise WaveformError(f"{path}: time column {column + 1} differs from column 1")
        columns = table[:, 1::2]

    backward = np.nonzero(np.diff(time) <= 0)[0]
    if len(backward):
        row = backward[0] + 1
        raise WaveformError(f"{path}:{numbers[row]}: time does not increase (t = {time[row]:.6g} s)")

    signals = {name: columns[:, index].copy() for index, name in enumerate(names)}
    return Waveform(str(path), time.copy(), signals)


def read_header(path, header, names):
    # ngspice keeps the case the deck used, and nodes are case-insensitive
    found = [token.lower() for token in header]
    wanted = [name.lower() for name in names]
    if found[0] != "time":
        raise WaveformError(f"{path}: header starts with {header[0]!r}, not a transient time scale")
    if found[1:] == wanted:
        return True
    if len(found) == 2 * len(wanted) and found[1::2] == wanted and set(found[0::2]) == {"time"}:
        return False
    raise WaveformError(f"{path}: header {' '.join(header)!r} does not match the signals {names}")


# EDGES

def crossings(wave, name, level, edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    if not math.isfinite(level):
        raise WaveformError(f"{wave.source}: level for {name} is not finite")
    value = wave.signal(name)
    time = wave.time

    above = value >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if edge == "rise":
        picked = rising
    elif edge == "fall":
        picked = falling
    else:
        picked = rising | falling

    index = np.nonzero(picked)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return [float(t) for t in t0 + (level - v0) * (t1 - t0) / (v1 - v0)]


def edge_time(wave, name, level, edge, after=None, index=0):
    if index < 0:
        raise ValueError(f"edge index must be 0 or more, not {index}")
    times = crossings(wave, name, level, edge)
    if after is not None:
        times = [t for t in times if t > after]
    if index >= len(times):
        since = "" if after is None else f" after {after:.6g} s"
        raise WaveformError(
            f"{wave.source}: {name} has {len(times)} {edge} crossings of {level:.6g} V{since}, "
            f"edge {index} asked for (waveform ends at {wave.time[-1]:.6g} s)")
    return times[index]


def interval(wave, start, stop, level, after=None):
    t_start = edge_time(wave, start, level, "rise", after)
    t_stop = edge_time(wave, stop, level, "rise", after)
    if t_stop < t_start:
        raise WaveformError(
            f"{wave.source}: {stop} rises at {t_stop:.6g} s, before {start} at {t_start:.6g} s "
            f"(START and STOP swapped?)")
    return t_stop - t_start


# SAMPLING

def sample_bus(wave, names_msb_first, clock, level, edge, delay, swing):
    if not names_msb_first:
        raise ValueError("bus has no bits")
    low, high = swing
    if not high > low:
        raise ValueError(f"swing {swing} must run from low to high")
    zero_below = low + 0.1 * (high - low)
    one_above = low + 0.9 * (high - low)

    clocks = crossings(wave, clock, level, edge)
    if not clocks:
        raise WaveformError(f"{wave.source}: clock {clock} has no {edge} crossing of {level:.6g} V")

    words = []
    for t_clock in clocks:
        t_sample = t_clock + delay
        if not wave.time[0] <= t_sample <= wave.time[-1]:
            raise WaveformError(
                f"{wave.source}: sample at {t_sample:.6g} s lies outside the waveform "
                f"({wave.time[0]:.6g} s to {wave.time[-1]:.6g} s)")
        word = 0
        for name in names_msb_first:
            value = float(np.interp(t_sample, wave.time, wave.signal(name)))
            if value <= zero_below:
                bit = 0
            elif value >= one_above:
                bit = 1
            else:
                raise WaveformError(
                    f"{wave.source}: {name} is {value:.4g} V at {t_sample:.6g} s, "
                    f"neither 0 nor 1 (swing {low:.4g} to {high:.4g} V)")
            word = 2 * word + bit
        words.append(word)
    return words


def require_end(wave, t_end):
    if wave.time[-1] < t_end:
        raise WaveformError(f"{wave.source}: waveform ends at {wave.time[-1]:.6g} s, before {t_end:.6g} s")
