import numpy as np
import pytest

from benches.accuracy import errors


def test_known_shift_of_one_edge():
    reference = {"a": np.array([1e-9, 2e-9, 3e-9])}
    edges = {"a": np.array([1e-9, 2.004e-9, 3e-9])}
    edge, interval = errors(edges, reference)
    assert edge == pytest.approx(4e-12)
    assert interval == pytest.approx(4e-12)


def test_common_shift_moves_edges_not_intervals():
    reference = {"a": np.array([1e-9, 2e-9]), "b": np.array([5e-9])}
    edges = {"a": reference["a"] + 10e-12, "b": np.array([5e-9])}
    edge, interval = errors(edges, reference)
    assert edge == pytest.approx(10e-12)
    assert interval == pytest.approx(0, abs=1e-18)


def test_worst_node_in_either_order():
    small = np.array([1e-9, 2.001e-9])
    large = np.array([1e-9, 2.003e-9])
    reference = {"a": np.array([1e-9, 2e-9]), "b": np.array([1e-9, 2e-9])}
    for first, second in ((small, large), (large, small)):
        edge, _ = errors({"a": first, "b": second}, reference)
        assert edge == pytest.approx(3e-12)


def test_missing_edge_does_not_pair():
    reference = {"a": np.array([1e-9, 2e-9])}
    assert errors({"a": np.array([1e-9])}, reference) is None


def test_missing_node_fails():
    with pytest.raises(KeyError):
        errors({}, {"a": np.array([1e-9])})
