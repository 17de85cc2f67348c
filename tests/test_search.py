import math

import pytest

from tdc.ramp import FigureError
from tdc.search import best_code, binary_trim, print_figures


# TRIM SEARCH

def test_binary_trim_known_code():
    code, trials = binary_trim(lambda code: 100 + 2 * code, 131)
    assert code == 15
    assert trials == [(16, 132), (8, 116), (12, 124), (14, 128), (15, 130)]


def test_binary_trim_matches_every_target():
    for target in range(95, 170):
        code, trials = binary_trim(lambda code: 100 + 2 * code, target)
        fitting = [c for c in range(32) if 100 + 2 * c <= target]
        assert code == (max(fitting) if fitting else 0)
        assert len(trials) == 5


def test_binary_trim_ends():
    assert binary_trim(lambda code: 100 + code, 50)[0] == 0
    assert binary_trim(lambda code: 100 + code, 500)[0] == 31
    assert binary_trim(lambda code: code, 3, bits=3)[0] == 3


def test_binary_trim_refuses_nan():
    with pytest.raises(FigureError, match="code 16"):
        binary_trim(lambda code: math.nan, 131)


# BEST CODE

def test_best_code():
    periods = {code: 200e-12 - 3e-12 * code for code in range(32)}
    assert best_code(periods, 152e-12) == 16
    assert best_code(periods, 151e-12) == 16
    assert best_code(periods, 150e-12) == 17
    assert best_code(periods, 1e-9) == 0


def test_best_code_tie_takes_lower():
    assert best_code({3: 10.0, 4: 14.0}, 12.0) == 3
    assert best_code({4: 14.0, 3: 10.0}, 12.0) == 3


def test_best_code_refuses():
    with pytest.raises(FigureError):
        best_code({}, 1e-10)
    with pytest.raises(FigureError):
        best_code({0: math.nan, 1: 1e-10}, 1e-10)


# PRINTING

def test_print_figures(capsys):
    print_figures({"lsb_ps": 5.0123456789, "ta_gain": 2.0, "ramp_steps_down": 0, "t_s": 2.5e-10})
    assert capsys.readouterr().out == (
        "lsb_ps = 5.01235\nta_gain = 2\nramp_steps_down = 0\nt_s = 2.5e-10\n")


@pytest.mark.parametrize("figures", [
    {"lsb_ps": 5.0, "ta_gain": math.nan},
    {"lsb_ps": math.inf},
    {"lsb_ps": None},
    {"lsb ps": 5.0},
])
def test_print_figures_refuses(capsys, figures):
    with pytest.raises(FigureError):
        print_figures(figures)
    assert capsys.readouterr().out == ""
