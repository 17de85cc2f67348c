import numpy as np
import pytest

from tdc.bench import BenchError
from tdc.trim import ring_stage_delays
from tdc.waveform import Waveform

NAMES = [f"v(c{k})" for k in range(9)]


def ring(delays, laps, step=1e-13, edge=4e-12):
    """Nine inverting stages, each toggling a fixed delay after the stage before it."""
    half = sum(delays)
    time = np.arange(0, (laps + 1) * half, step)
    signals = {}
    for k, name in enumerate(NAMES):
        offset = sum(delays[:k + 1])
        phase = (time - offset) / half
        level = np.floor(phase) % 2
        ramp = np.clip((time - offset - np.floor(phase) * half) / edge, 0, 1)
        value = np.where(level == 0, ramp, 1 - ramp)
        signals[name] = np.where(time < offset, 0.0, value) * 1.2
    return Waveform("ring", time, signals)


def test_each_stage_delay_is_found():
    delays = [50e-12, 45e-12] + [40e-12] * 7
    found = ring_stage_delays(ring(delays, 6), NAMES, 0.6, after=400e-12)
    assert found == pytest.approx(delays, abs=0.2e-12)
    assert sum(found) == pytest.approx(sum(delays), abs=1e-12)


def test_a_ring_that_never_laps_is_an_error():
    with pytest.raises(BenchError):
        ring_stage_delays(ring([40e-12] * 9, 1), NAMES, 0.6, after=1e-9)
