import math

import pytest

from tdc.ramp import FigureError
from tdc.search import (best_code, binary_trim, code_pwl, controller_model, held_code, held_periods,
                        parse_controller, print_figures, range_trials, write_periods)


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


# STEPPED SWEEP

def test_held_periods():
    rises = [0.1 + k for k in range(5)] + [5.2 + 0.8 * k for k in range(5)]
    assert held_periods(rises, [(0.0, 5.0), (5.0, 9.2)]) == pytest.approx([1.0, 0.8])


def test_held_periods_takes_the_last_lap():
    rises = [0.1, 1.3, 2.4, 3.4, 4.4]
    assert held_periods(rises, [(0.0, 5.0)]) == pytest.approx([1.0])
    assert held_periods(list(reversed(rises)), [(0.0, 5.0)]) == pytest.approx([1.0])


@pytest.mark.parametrize("rises, holds", [
    ([0.1, 1.1, 2.1], [(0.0, 3.0), (3.0, 5.0)]),
    ([0.1], [(0.0, 3.0)]),
    ([0.3, 1.3], [(0.0, 3.0)]),
    ([0.1, 1.1, 2.1], [(3.0, 3.0)]),
])
def test_held_periods_refuses(rises, holds):
    with pytest.raises(FigureError):
        held_periods(rises, holds)


def test_code_pwl():
    texts = code_pwl([0, 1, 3, 2], [0.0, 1e-9, 2e-9, 3e-9], 1.2)
    assert texts[0] == "0 0 1.00000e-09 0 1.05000e-09 1.2 3.00000e-09 1.2 3.05000e-09 0"
    assert texts[1] == "0 0 2.00000e-09 0 2.05000e-09 1.2"
    assert texts[2:] == ["0 0"] * 3
    assert code_pwl([31], [0.0], 1.0) == ["0 1"] * 5


@pytest.mark.parametrize("codes, starts", [
    ([0, 32], [0.0, 1e-9]),
    ([0, -1], [0.0, 1e-9]),
    ([0, 1], [1e-10, 1e-9]),
    ([0, 1], [0.0, 0.0]),
    ([0, 1], [0.0]),
    ([], []),
])
def test_code_pwl_refuses(codes, starts):
    with pytest.raises(FigureError):
        code_pwl(codes, starts, 1.2)


# CONTROLLER MODEL

def test_write_periods(tmp_path):
    path = tmp_path / "periods.txt"
    write_periods(path, {code: (700 - code) * 1e-12 for code in range(32)})
    lines = path.read_text().splitlines()
    assert len(lines) == 32
    assert lines[0] == "0 0.700000000"
    assert lines[31] == "31 0.669000000"


@pytest.mark.parametrize("change", [
    lambda periods: periods.pop(7),
    lambda periods: periods.update({32: 1e-9}),
    lambda periods: periods.update({3: math.nan}),
    lambda periods: periods.update({3: -1e-9}),
])
def test_write_periods_refuses(tmp_path, change):
    periods = {code: 7e-10 for code in range(32)}
    change(periods)
    with pytest.raises(FigureError):
        write_periods(tmp_path / "periods.txt", periods)
    assert not (tmp_path / "periods.txt").exists()


MODEL_LOG = """tdc_cal: range   fine bit 4 trial 10000 count 113    kept
tdc_cal: range   fine bit 3 trial 11000 count 121 cleared
tdc_cal: range   fine bit 2 trial 10100 count 117 cleared
tdc_cal: range   fine bit 1 trial 10010 count 115 cleared
tdc_cal: range   fine bit 0 trial 10001 count 114    kept
held_code = 17
steps = 5
"""


def test_parse_controller():
    code, steps, trials = parse_controller(MODEL_LOG, 0)
    assert (code, steps) == (17, 5)
    assert trials == [(16, 113, True), (24, 121, False), (20, 117, False), (18, 115, False), (17, 114, True)]


def test_held_code():
    assert held_code([(16, 100, True), (17, 114, True)]) == 17
    assert held_code([(16, 100, True), (17, 115, False)]) == 16
    assert held_code([(8, 120, False)]) == 0
    assert held_code([(24, 110, True)]) == 24
    assert held_code([(24, 118, False)]) == 16


def test_held_code_refuses():
    with pytest.raises(FigureError):
        held_code([])
    with pytest.raises(FigureError):
        held_code([(0, 100, True)])


def test_range_trials_keeps_one_range():
    log = MODEL_LOG + "tdc_cal: range coarse bit 4 trial 10000 count 107    kept\n"
    assert len(range_trials(log, 0)) == 5
    assert range_trials(log, 1) == [(16, 107, True)]


@pytest.mark.parametrize("log, coarse", [
    (MODEL_LOG, 1),
    (MODEL_LOG.replace("held_code = 17\n", ""), 0),
    (MODEL_LOG.replace("steps = 5", "steps = 4"), 0),
    (MODEL_LOG + "held_code = 17\n", 0),
    (MODEL_LOG.replace("held_code = 17", "held_code = x"), 0),
    (MODEL_LOG.replace("held_code = 17", "held_code = 16"), 0),
    ("", 0),
])
def test_parse_controller_refuses(log, coarse):
    with pytest.raises(FigureError):
        parse_controller(log, coarse)


@pytest.mark.parametrize("coarse, counts, expected, threshold", [(0, 97.01, 14, 111), (1, 91.01, 23, 114)],
                         ids=["fine", "coarse"])
def test_controller_model(tmp_path, coarse, counts, expected, threshold):
    # A ring that counts exactly the range's threshold at the expected code and one more a code above
    window = (32 if coarse else 8) * 10e-9
    periods = {code: window / (counts + code) for code in range(32)}
    code, steps, trials = controller_model(periods, coarse, tmp_path)
    assert (code, steps) == (expected, 5)
    assert all(kept == (count <= threshold) for _, count, kept in trials)
    assert (expected, threshold, True) in trials


def test_controller_model_refuses_short_sweep(tmp_path):
    with pytest.raises(FigureError):
        controller_model({code: 7e-10 for code in range(31)}, 0, tmp_path)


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
