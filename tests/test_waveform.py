import subprocess

import numpy as np
import pytest

from tdc.waveform import (WaveformError, crossings, edge_time, interval, read_wrdata,
                          require_end, sample_bus)

VDD = 1.2
LEVEL = 0.6
NAMES = ["v(start)", "v(stop)"]


def ramp_up(time, t_mid, rise=20e-12):
    return np.interp(time, [t_mid - rise / 2, t_mid + rise / 2], [0.0, VDD])


def write_wrdata(path, time, columns, names=None, single_scale=False):
    lines = []
    if names is not None:
        if single_scale:
            lines.append(" ".join(["time"] + names))
        else:
            lines.append(" ".join(word for name in names for word in ("time", name)))
    for row, t in enumerate(time):
        if single_scale:
            values = [t] + [column[row] for column in columns]
        else:
            values = [value for column in columns for value in (t, column[row])]
        lines.append(" ".join(f"{value: .8e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def start_stop_file(path, t_start=1.000e-9, t_stop=1.250e-9, t_end=2e-9, **layout):
    # 7 ps grid so that no sample lands on an edge midpoint
    time = np.arange(0, t_end, 7e-12)
    return write_wrdata(path, time, [ramp_up(time, t_start), ramp_up(time, t_stop)], **layout)


# INTERVAL

def test_interval_known_answer(tmp_path):
    wave = read_wrdata(start_stop_file(tmp_path / "pairs.txt"), NAMES)
    assert interval(wave, *NAMES, LEVEL) == pytest.approx(250e-12, abs=1e-12)


def test_interval_single_scale_with_names(tmp_path):
    path = start_stop_file(tmp_path / "single.txt", names=NAMES, single_scale=True)
    wave = read_wrdata(path, NAMES)
    assert interval(wave, *NAMES, LEVEL) == pytest.approx(250e-12, abs=1e-12)


def test_interval_pairs_with_names(tmp_path):
    path = start_stop_file(tmp_path / "named.txt", names=NAMES)
    wave = read_wrdata(path, ["V(START)", "v(stop)"])
    assert interval(wave, "V(START)", "v(stop)", LEVEL) == pytest.approx(250e-12, abs=1e-12)


def test_interval_after(tmp_path):
    time = np.arange(0, 4e-9, 7e-12)
    start = ramp_up(time, 1e-9) - ramp_up(time, 1.5e-9) + ramp_up(time, 2e-9)
    stop = ramp_up(time, 1.1e-9) - ramp_up(time, 1.6e-9) + ramp_up(time, 2.3e-9)
    wave = read_wrdata(write_wrdata(tmp_path / "two.txt", time, [start, stop]), NAMES)
    assert interval(wave, *NAMES, LEVEL) == pytest.approx(100e-12, abs=1e-12)
    assert interval(wave, *NAMES, LEVEL, after=1.8e-9) == pytest.approx(300e-12, abs=1e-12)


def test_interval_swapped_edges(tmp_path):
    path = start_stop_file(tmp_path / "swapped.txt", t_start=1.250e-9, t_stop=1.000e-9)
    wave = read_wrdata(path, NAMES)
    with pytest.raises(WaveformError, match="swapped"):
        interval(wave, *NAMES, LEVEL)


def test_interval_truncated(tmp_path):
    wave = read_wrdata(start_stop_file(tmp_path / "short.txt", t_end=1.2e-9), NAMES)
    with pytest.raises(WaveformError, match="v\\(stop\\)"):
        interval(wave, *NAMES, LEVEL)
    with pytest.raises(WaveformError, match="ends at"):
        require_end(wave, 1.5e-9)
    require_end(wave, 1.1e-9)


def test_interval_stop_never_rises(tmp_path):
    time = np.arange(0, 2e-9, 7e-12)
    path = write_wrdata(tmp_path / "flat.txt", time, [ramp_up(time, 1e-9), 0.55 + 0 * time])
    with pytest.raises(WaveformError):
        interval(read_wrdata(path, NAMES), *NAMES, LEVEL)


# EDGES

def test_crossings_by_edge(tmp_path):
    time = np.arange(0, 5e-9, 10e-12)
    pulse = ramp_up(time, 1e-9) - ramp_up(time, 2e-9) + ramp_up(time, 3e-9)
    wave = read_wrdata(write_wrdata(tmp_path / "pulse.txt", time, [pulse]), ["v(a)"])
    assert crossings(wave, "v(a)", LEVEL, "rise") == pytest.approx([1e-9, 3e-9], abs=1e-15)
    assert crossings(wave, "v(a)", LEVEL, "fall") == pytest.approx([2e-9], abs=1e-15)
    assert crossings(wave, "v(a)", LEVEL, "either") == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-15)
    assert crossings(wave, "v(a)", 0.3, "rise") == pytest.approx([0.995e-9, 2.995e-9], abs=1e-15)
    with pytest.raises(ValueError):
        crossings(wave, "v(a)", LEVEL, "up")
    with pytest.raises(WaveformError, match="no signal"):
        crossings(wave, "v(b)", LEVEL, "rise")


def test_edge_time_index_and_after(tmp_path):
    time = np.arange(0, 5e-9, 10e-12)
    pulse = ramp_up(time, 1e-9) - ramp_up(time, 2e-9) + ramp_up(time, 3e-9)
    wave = read_wrdata(write_wrdata(tmp_path / "pulse.txt", time, [pulse]), ["v(a)"])
    assert edge_time(wave, "v(a)", LEVEL, "rise", index=1) == pytest.approx(3e-9, abs=1e-15)
    assert edge_time(wave, "v(a)", LEVEL, "either", after=1.5e-9) == pytest.approx(2e-9, abs=1e-15)
    with pytest.raises(WaveformError, match="rise"):
        edge_time(wave, "v(a)", LEVEL, "rise", after=3.5e-9)
    with pytest.raises(WaveformError):
        edge_time(wave, "v(a)", LEVEL, "fall", index=1)


# BUS

def bus_wave(tmp_path, words, bad=None):
    period = 1e-9
    time = np.arange(0, (len(words) + 1) * period, 5e-12)
    clock = sum(ramp_up(time, (n + 0.5) * period) - ramp_up(time, (n + 1) * period)
                for n in range(len(words)))

    # each word settles 100 ps after the previous clock edge
    bits = []
    for position in (2, 1, 0):
        levels = [(word >> position) & 1 for word in words]
        bit = np.zeros_like(time)
        for n, level in enumerate(levels):
            previous = levels[n - 1] if n else 0
            bit += (level - previous) * ramp_up(time, (n - 0.5) * period + 100e-12)
        bits.append(bit)
    if bad is not None:
        bits[1] = np.where(time > bad, 0.5 * VDD, bits[1])
    names = ["clk", "d2", "d1", "d0"]
    return read_wrdata(write_wrdata(tmp_path / "bus.txt", time, [clock] + bits), names)


def test_sample_bus_known_words(tmp_path):
    words = [5, 2, 7, 0, 3]
    wave = bus_wave(tmp_path, words)
    sampled = sample_bus(wave, ["d2", "d1", "d0"], "clk", LEVEL, "rise", 50e-12, (0.0, VDD))
    assert sampled == words


def test_sample_bus_unknown_bit(tmp_path):
    wave = bus_wave(tmp_path, [5, 2, 7], bad=1.2e-9)
    with pytest.raises(WaveformError, match="d1"):
        sample_bus(wave, ["d2", "d1", "d0"], "clk", LEVEL, "rise", 50e-12, (0.0, VDD))


def test_sample_bus_past_end(tmp_path):
    wave = bus_wave(tmp_path, [5, 2, 7])
    with pytest.raises(WaveformError, match="outside"):
        sample_bus(wave, ["d2", "d1", "d0"], "clk", LEVEL, "rise", 2e-9, (0.0, VDD))


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def test_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("\n  \n")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(tmp_path / "empty.txt", NAMES)


@pytest.mark.parametrize("damage, message", [
    (lambda row: row.replace("e-", "x-", 1), "not a number"),
    (lambda row: row.rsplit(maxsplit=1)[0], "columns"),
    (lambda row: row + " 1.0", "columns"),
    (lambda row: row.rsplit(maxsplit=1)[0] + " nan", "NaN"),
    (lambda row: row.rsplit(maxsplit=1)[0] + " -inf", "NaN or infinite"),
    (lambda row: row.rsplit(maxsplit=1)[0] + " 1_0", "not a number"),
])
def test_garbled_row(tmp_path, damage, message):
    path = start_stop_file(tmp_path / "wave.txt")
    lines = path.read_text().splitlines()
    lines[40] = damage(lines[40])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path, NAMES)


def test_time_not_increasing(tmp_path):
    time = np.array([0.0, 1e-12, 3e-12, 2e-12, 4e-12])
    path = write_wrdata(tmp_path / "back.txt", time, [time, time])
    with pytest.raises(WaveformError, match="does not increase"):
        read_wrdata(path, NAMES)


def test_one_row(tmp_path):
    path = write_wrdata(tmp_path / "one.txt", [0.0], [[0.0], [0.0]], names=NAMES)
    with pytest.raises(WaveformError, match="at least 2"):
        read_wrdata(path, NAMES)


def test_header_disagrees(tmp_path):
    path = start_stop_file(tmp_path / "named.txt", names=NAMES, single_scale=True)
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(path, ["v(stop)", "v(start)"])
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(path, ["v(start)"])


def test_column_count_without_header(tmp_path):
    path = start_stop_file(tmp_path / "pairs.txt")
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(path, ["v(start)", "v(stop)", "v(other)"])

    path = start_stop_file(tmp_path / "single.txt", single_scale=True)
    with pytest.raises(WaveformError, match="wr_vecnames"):
        read_wrdata(path, NAMES)


def test_pair_time_columns_differ(tmp_path):
    path = start_stop_file(tmp_path / "pairs.txt")
    lines = path.read_text().splitlines()
    tokens = lines[10].split()
    tokens[2] = "9.99999999e-01"
    lines[10] = " ".join(tokens)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="time column"):
        read_wrdata(path, NAMES)


# NGSPICE

DECK = """wrdata read-back
vstart start 0 pulse(0 1.2 0.99n 20p 20p 1n 4n)
vstop stop 0 pulse(0 1.2 1.24n 20p 20p 1n 4n)
rstart start 0 1k
rstop stop 0 1k
.control
set num_threads=1
tran 5p 2n
wrdata pairs.txt v(start) v(stop)
set wr_singlescale
set wr_vecnames
wrdata single.txt v(start) v(stop)
.endc
.end
"""


def test_ngspice_wrdata(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    pairs = read_wrdata(tmp_path / "pairs.txt", NAMES)
    single = read_wrdata(tmp_path / "single.txt", NAMES)
    assert np.array_equal(pairs.time, single.time)
    for name in NAMES:
        assert np.array_equal(pairs.signal(name), single.signal(name))

    assert interval(pairs, *NAMES, LEVEL) == pytest.approx(250e-12, abs=1e-12)
    require_end(pairs, 2e-9)
    with pytest.raises(WaveformError):
        require_end(pairs, 2.1e-9)
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(tmp_path / "single.txt", ["v(stop)", "v(start)"])
