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


# CONVERTER RUNS

def fake_conversion(codes, valids=None, supply=1e-3):
    from tdc.converter import Conversion
    return Conversion(list(codes), list(valids if valids is not None else [1] * len(codes)), supply, {})


def test_runs_keep_order():
    from tdc.converter import convert_side_by_side

    def fake(corner, code, cycles, name):
        offset = int(name.split("_")[1]) * 100
        return fake_conversion([offset + k for k in range(len(cycles))], supply=1e-3 * (1 + offset / 100))

    done = convert_side_by_side(None, 5, [list(range(16)), list(range(5))], fake)
    assert done[0].codes == list(range(16))
    assert done[1].codes == [100, 101, 102, 103, 104]
    assert done[1].supply == pytest.approx(2e-3)


def test_runs_fail_when_one_fails():
    from tdc.bench import BenchError
    from tdc.converter import convert_side_by_side

    def fake(corner, code, cycles, name):
        if name.endswith("_1"):
            raise BenchError("ngspice failed")
        return fake_conversion([0] * len(cycles))

    with pytest.raises(BenchError):
        convert_side_by_side(None, 5, [[1, 2], [3]], fake)


def test_runs_reject_empty_input():
    from tdc.bench import BenchError
    from tdc.converter import convert_side_by_side

    with pytest.raises(BenchError):
        convert_side_by_side(None, 5, [])
    with pytest.raises(BenchError):
        convert_side_by_side(None, 5, [[1], []])


def test_valid_codes_pass_all_valid():
    from tdc.converter import valid_codes

    assert valid_codes(fake_conversion([3, 9, 12])) == [3, 9, 12]


@pytest.mark.parametrize("valids", [[0, 1, 1], [1, 1, 0], [1, 0.5, 1]])
def test_valid_codes_fail_on_an_invalid_sample(valids):
    from tdc.bench import BenchError
    from tdc.converter import valid_codes

    with pytest.raises(BenchError, match="VALID low"):
        valid_codes(fake_conversion([3, 9, 12], valids))


def test_valid_codes_fail_on_missing_flags():
    from tdc.bench import BenchError
    from tdc.converter import valid_codes

    with pytest.raises(BenchError):
        valid_codes(fake_conversion([3, 9, 12], [1, 1]))
