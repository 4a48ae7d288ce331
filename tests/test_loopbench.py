# ============================================================================
# test_loopbench.py  Settle, window and detector measurements
# ============================================================================

import numpy as np
import pytest

from flotik import loopbench
from flotik.measure import MeasurementError


def stepped_edges(slow, fast, switch, stop):
    """Edges at period `slow` up to `switch`, then at period `fast`."""
    first = np.arange(0.0, switch, slow)
    second = first[-1] + fast * np.arange(1, int((stop - first[-1]) / fast) + 1)
    return np.concatenate([first, second])


# ----------------------------------------------------------------------------
# Settle time
# ----------------------------------------------------------------------------

def test_settle_time_finds_the_frequency_step():
    edges = stepped_edges(1 / 4.5e9, 1 / 5e9, 3e-9, 14e-9)
    settle = loopbench.settle_time(edges, 0.2e-9)
    # the last slow edge lies within one slow period before 3 ns
    assert 3e-9 - 0.2e-9 - 1 / 4.5e9 <= settle <= 3e-9 - 0.2e-9 + 1e-15


def test_settle_time_follows_the_step_in_both_directions():
    late = loopbench.settle_time(stepped_edges(1 / 5e9, 1 / 4.5e9, 5e-9, 14e-9), 0.0)
    early = loopbench.settle_time(stepped_edges(1 / 5e9, 1 / 4.5e9, 2e-9, 14e-9), 0.0)
    assert late == pytest.approx(5e-9, abs=0.25e-9)
    assert early == pytest.approx(2e-9, abs=0.25e-9)


def test_settle_time_of_a_settled_ring_is_its_first_edge():
    edges = 0.5e-9 + np.arange(70) / 5e9
    assert loopbench.settle_time(edges, 0.2e-9) == pytest.approx(0.3e-9)


def test_settle_time_refuses_a_drifting_ring():
    # 2% a nanosecond never stays within 0.2% over 2 ns
    time = np.linspace(0, 14e-9, 200001)
    phase = np.cumsum(5e9 * (1 + 0.02e9 * time)) * (time[1] - time[0])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    with pytest.raises(MeasurementError):
        loopbench.settle_time(edges, 0.0)


def test_settle_time_refuses_short_or_garbled_edges():
    with pytest.raises(MeasurementError):
        loopbench.settle_time([1e-9, 2e-9, 3e-9], 0.0)
    with pytest.raises(MeasurementError):
        loopbench.settle_time(np.arange(20)[::-1] * 0.2e-9, 0.0)
    edges = np.arange(70) / 5e9
    edges[10] = np.nan
    with pytest.raises(MeasurementError):
        loopbench.settle_time(edges, 0.0)
    with pytest.raises(MeasurementError):
        loopbench.settle_time(np.arange(8) / 5e9, 0.0)


# ----------------------------------------------------------------------------
# Window frequency
# ----------------------------------------------------------------------------

def test_window_frequency_of_a_steady_ring():
    edges = 0.05e-9 + np.arange(100) / 4.8e9
    assert loopbench.window_frequency(edges, 5e-9, 2e-9) == pytest.approx(4.8e9, rel=1e-9)


def test_window_frequency_refuses_a_moving_ring():
    edges = stepped_edges(1 / 5e9, 1 / 4.9e9, 6e-9, 10e-9)
    with pytest.raises(MeasurementError):
        loopbench.window_frequency(edges, 5e-9, 2e-9)
    edges = stepped_edges(1 / 4.9e9, 1 / 5e9, 6e-9, 10e-9)
    with pytest.raises(MeasurementError):
        loopbench.window_frequency(edges, 5e-9, 2e-9)


def test_window_frequency_needs_edges_in_the_window():
    edges = np.arange(20) / 5e9
    with pytest.raises(MeasurementError):
        loopbench.window_frequency(edges, 5e-9, 2e-9)


# ----------------------------------------------------------------------------
# Detector flip
# ----------------------------------------------------------------------------

def test_decision_flip_on_a_rising_sweep():
    delays = [0.0, 5e-12, 10e-12, 15e-12]
    assert loopbench.decision_flip(delays, [False, False, True, True]) == 2
    assert loopbench.decision_flip(delays, [False, True, True, True]) == 1


def test_decision_flip_on_a_falling_sweep():
    delays = [15e-12, 10e-12, 5e-12, 0.0]
    assert loopbench.decision_flip(delays, [True, True, True, False]) == 3
    assert loopbench.decision_flip(delays, [True, False, False, False]) == 1


def test_decision_flip_refuses_a_swapped_sense():
    with pytest.raises(MeasurementError):
        loopbench.decision_flip([0.0, 5e-12, 10e-12], [True, False, False])
    with pytest.raises(MeasurementError):
        loopbench.decision_flip([10e-12, 5e-12, 0.0], [False, True, True])


def test_decision_flip_refuses_no_change_or_two():
    with pytest.raises(MeasurementError):
        loopbench.decision_flip([0.0, 5e-12, 10e-12], [True, True, True])
    with pytest.raises(MeasurementError):
        loopbench.decision_flip([0.0, 5e-12, 10e-12, 15e-12], [False, True, False, True])


def test_decision_flip_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        loopbench.decision_flip([0.0, 10e-12, 5e-12], [False, True, True])
    with pytest.raises(MeasurementError):
        loopbench.decision_flip([0.0, 10e-12], [False, True, True])
    with pytest.raises(MeasurementError):
        loopbench.decision_flip([0.0], [False])


# ----------------------------------------------------------------------------
# Release
# ----------------------------------------------------------------------------

def test_release_time_follows_a_reference_edge():
    assert loopbench.release_time(5.2e-9) == pytest.approx(6.6e-9)
    assert loopbench.release_time(6.7e-9) == pytest.approx(10.6e-9)
    assert loopbench.release_time(0.0) == pytest.approx(6.6e-9)


def test_edges_at_target_known_answer():
    # counted 1000 ppm fast, so at the target an edge 4 ns after release falls 4 ps later
    moved = loopbench.edges_at_target([5e-9, 9e-9], 1e-9, 1.001 * 5e9, 5e9)
    assert moved == pytest.approx([1e-9 + 4.004e-9, 1e-9 + 8.008e-9], abs=1e-16)


def test_edges_at_target_slow_count_moves_edges_in():
    moved = loopbench.edges_at_target([3e-9], 1e-9, 0.999 * 5e9, 5e9)
    assert moved[0] == pytest.approx(3e-9 - 2e-12, abs=1e-16)


def test_edges_at_target_refuses_bad_input():
    with pytest.raises(MeasurementError):
        loopbench.edges_at_target([0.5e-9, 3e-9], 1e-9, 5e9, 5e9)
    with pytest.raises(MeasurementError):
        loopbench.edges_at_target([], 1e-9, 5e9, 5e9)
    with pytest.raises(MeasurementError):
        loopbench.edges_at_target([3e-9], 1e-9, 0.0, 5e9)
