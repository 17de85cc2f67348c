import numpy as np
import pytest

from tdc.ramp import FigureError
from tdc.stage import positions, stage_figures, threshold

TD = 40e-12
PROFILE = [200e-12 + k * TD for k in range(9)]


def ideal_stage(x, offset=0.0, gain=2.0, shift3=0.0, shift5=0.0):
    x = np.asarray(x, dtype=float)
    t3 = (x >= 3 + shift3).astype(int)
    t5 = (x >= 5 + shift5).astype(int)
    p = np.where(t5 == 1, 8, np.where(t3 == 1, 6, 4))
    return t3, t5, gain * (p - x) + offset


def test_positions_inside_and_outside_the_profile():
    elapsed = [200e-12, 300e-12, 520e-12, 150e-12, 600e-12]
    assert positions(elapsed, PROFILE, TD) == pytest.approx([0, 2.5, 8, -1.25, 10], abs=1e-9)


def test_positions_refuse_a_bad_profile():
    with pytest.raises(FigureError):
        positions([1e-10], list(reversed(PROFILE)), TD)
    with pytest.raises(FigureError):
        positions([1e-10], PROFILE, -TD)
    with pytest.raises(FigureError):
        positions([float("nan")], PROFILE, TD)


def test_threshold_halfway():
    x = np.arange(0, 8.5, 0.25)
    assert threshold(x, (x >= 3).astype(int)) == pytest.approx(2.875)
    assert threshold(x[::-1], (x[::-1] >= 5.1).astype(int)) == pytest.approx(5.125)


def test_threshold_refuses():
    with pytest.raises(FigureError):
        threshold([1, 2, 3], [0, 0, 0])
    with pytest.raises(FigureError):
        threshold([1, 2, 3], [0, 2, 1])


def test_ideal_stage():
    x = np.arange(0, 8.5001, 0.25) + 0.01
    t3, t5, x_next = ideal_stage(x)
    figures = stage_figures(x, t3, t5, x_next)
    assert figures["threshold_3_cells"] == pytest.approx(3.0, abs=0.13)
    assert figures["threshold_5_cells"] == pytest.approx(5.0, abs=0.13)
    for digit in range(3):
        assert figures[f"slope_d{digit}"] == pytest.approx(-2.0)
    assert figures["stage_offset_cells"] == pytest.approx(0.0, abs=1e-12)
    assert figures["stage_dev_cells"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_offset_either_sign(offset):
    x = np.arange(0, 8.5001, 0.25) + 0.01
    t3, t5, x_next = ideal_stage(x, offset=offset)
    figures = stage_figures(x, t3, t5, x_next)
    assert figures["stage_offset_cells"] == pytest.approx(offset, abs=1e-9)
    assert figures["stage_dev_cells"] == pytest.approx(0.0, abs=1e-9)


def test_gain_error_shows_in_slopes_and_deviation():
    x = np.arange(0, 8.5001, 0.25) + 0.01
    t3, t5, x_next = ideal_stage(x, gain=1.0)
    figures = stage_figures(x, t3, t5, x_next)
    assert figures["slope_d1"] == pytest.approx(-1.0)
    assert figures["stage_dev_cells"] > 0.5


def test_shifted_threshold_keeps_the_transfer():
    x = np.arange(0, 8.5001, 0.25) + 0.01
    t3, t5, x_next = ideal_stage(x, shift3=0.6)
    figures = stage_figures(x, t3, t5, x_next)
    assert figures["threshold_3_cells"] == pytest.approx(3.6, abs=0.13)
    assert figures["stage_dev_cells"] == pytest.approx(0.0, abs=1e-9)


def test_one_bad_point_is_the_deviation_in_either_order():
    x = np.arange(0, 8.5001, 0.25) + 0.01
    t3, t5, x_next = ideal_stage(x)
    x_next[10] += 0.4
    figures = stage_figures(x, t3, t5, x_next)
    reverse = stage_figures(x[::-1], t3[::-1], t5[::-1], x_next[::-1])
    assert figures["stage_dev_cells"] == pytest.approx(reverse["stage_dev_cells"])
    assert figures["stage_dev_cells"] > 0.35


def test_stage_figures_refuse():
    x = np.arange(0, 8.5001, 0.25)
    t3, t5, x_next = ideal_stage(x)
    with pytest.raises(FigureError):
        stage_figures(x[:-1], t3, t5, x_next)
    with pytest.raises(FigureError):
        stage_figures(x, t3, t5, x_next * np.nan)
    with pytest.raises(FigureError):
        stage_figures(x[:4], t3[:4], t5[:4], x_next[:4])
