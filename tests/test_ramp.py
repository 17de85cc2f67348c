import math

import pytest

from tdc.ramp import FigureError, end_case_errors, ramp_figures, worst

LSB = 5e-12
STEPS = range(32)


def intervals():
    return [(step + 0.5) * LSB for step in STEPS]


# RAMP

def test_ideal_ramp():
    figures = ramp_figures(intervals(), list(STEPS), LSB)
    assert figures["ramp_gain"] == pytest.approx(1.0, abs=1e-12)
    assert figures["ramp_offset_lsb"] == pytest.approx(-0.5, abs=1e-9)
    assert figures["ramp_dev_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ramp_steps_down"] == 0


def test_ramp_gain_below_one():
    codes = [round(0.9 * step) for step in STEPS]
    figures = ramp_figures(intervals(), codes, LSB)
    assert figures["ramp_gain"] == pytest.approx(0.9, abs=0.01)
    assert figures["ramp_dev_lsb"] < 0.6
    assert figures["ramp_steps_down"] == 0


def test_ramp_one_code_falls():
    codes = list(STEPS)
    codes[10] = 8
    figures = ramp_figures(intervals(), codes, LSB)
    assert figures["ramp_steps_down"] == 1
    assert figures["ramp_dev_lsb"] == pytest.approx(2.0, abs=0.1)


def test_ramp_deviation_either_sign():
    high = list(STEPS)
    low = list(STEPS)
    high[16] += 3
    low[16] -= 3
    deviation_high = ramp_figures(intervals(), high, LSB)["ramp_dev_lsb"]
    deviation_low = ramp_figures(intervals(), low, LSB)["ramp_dev_lsb"]
    assert deviation_high == pytest.approx(deviation_low, abs=1e-9)
    assert 2.8 < deviation_high < 3.0


@pytest.mark.parametrize("times, codes, lsb", [
    ([1e-12, 2e-12], [1, 2], LSB),
    ([1e-12, 2e-12, 3e-12], [1, 2], LSB),
    ([1e-12, 2e-12, 3e-12], [1, math.nan, 3], LSB),
    ([1e-12, math.nan, 3e-12], [1, 2, 3], LSB),
    ([1e-12, 3e-12, 2e-12], [1, 2, 3], LSB),
    ([1e-12, 2e-12, 3e-12], [1, 2, 3], 0.0),
    ([1e-12, 2e-12, 3e-12], [1, 2, 3], math.nan),
])
def test_ramp_refuses(times, codes, lsb):
    with pytest.raises(FigureError):
        ramp_figures(times, codes, lsb)


# END CASES

def test_end_case_errors():
    assert end_case_errors([0, 31, 0, 31], [0, 31, 0, 31]) == 0
    assert end_case_errors([0, 30, 1, 31], [0, 31, 0, 31]) == 2
    assert end_case_errors([31.0, 0], [31, 0]) == 0


@pytest.mark.parametrize("codes, expected", [
    ([0, 31], [0]),
    ([], []),
    ([0, math.nan], [0, 31]),
    ([0, 30.5], [0, 31]),
])
def test_end_case_refuses(codes, expected):
    with pytest.raises(FigureError):
        end_case_errors(codes, expected)


# WORST

def test_worst_either_order():
    assert worst([0.2, -0.7]) == pytest.approx(0.7)
    assert worst([-0.7, 0.2]) == pytest.approx(0.7)
    assert worst([0.7, -0.2]) == pytest.approx(0.7)
    assert worst([-0.2, 0.7]) == pytest.approx(0.7)


def test_worst_other_key():
    assert worst([1.03, 0.95], key=lambda gain: abs(gain - 1)) == pytest.approx(0.05)
    assert worst([0.95, 1.03], key=lambda gain: abs(gain - 1)) == pytest.approx(0.05)


def test_worst_refuses():
    with pytest.raises(FigureError):
        worst([])
    with pytest.raises(FigureError):
        worst([0.1, math.nan])


# CONVERTER PARTS

def test_parts_keep_order_and_weight_supply():
    from tdc.converter import convert_parts

    def fake(corner, code, cycles, name):
        offset = int(name.split("_")[1]) * 100
        return [offset + k for k in range(len(cycles))], [1] * len(cycles), 1e-3 * (1 + offset / 100)

    cycles = list(range(7))
    codes, valids, supply = convert_parts(None, 5, cycles, 3, fake)
    assert codes == [0, 1, 2, 100, 101, 102, 200]
    assert valids == [1] * 7
    assert supply == pytest.approx((3 * 1e-3 + 3 * 2e-3 + 1 * 3e-3) / 7)


def test_parts_fail_when_a_part_fails():
    from tdc.bench import BenchError
    from tdc.converter import convert_parts

    def fake(corner, code, cycles, name):
        if name.endswith("_1"):
            raise BenchError("ngspice failed")
        return [0] * len(cycles), [1] * len(cycles), 1e-3

    with pytest.raises(BenchError):
        convert_parts(None, 5, list(range(6)), 3, fake)


def test_parts_reject_empty_input():
    from tdc.bench import BenchError
    from tdc.converter import convert_parts

    with pytest.raises(BenchError):
        convert_parts(None, 5, [], 3)
