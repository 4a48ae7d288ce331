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


# ----------------------------------------------------------------------------
# Count window
# ----------------------------------------------------------------------------

def test_count_window_of_a_steady_ring():
    edges = np.arange(60) / 5.001e9
    frequency, drift = loopbench.count_window(edges, 2e-9, 11e-9)
    assert frequency == pytest.approx(5.001e9, rel=1e-9)
    assert abs(drift) < 1e-9


def test_count_window_gives_the_sign_of_a_drift():
    rising = stepped_edges(1 / 5e9, 1 / 5.0025e9, 6e-9, 12e-9)
    falling = stepped_edges(1 / 5.0025e9, 1 / 5e9, 6e-9, 12e-9)
    _, up = loopbench.count_window(rising, 1e-9, 11e-9)
    _, down = loopbench.count_window(falling, 1e-9, 11e-9)
    assert 300e-6 < up < 600e-6
    assert -600e-6 < down < -300e-6


def test_count_window_refuses_a_ring_still_settling():
    edges = stepped_edges(1 / 5e9, 1 / 5.01e9, 6e-9, 12e-9)
    with pytest.raises(MeasurementError):
        loopbench.count_window(edges, 1e-9, 11e-9)


# ----------------------------------------------------------------------------
# Band prediction and lock code
# ----------------------------------------------------------------------------

def test_predicted_band_known_answer():
    # band 8 at 4.4 GHz; band 11 scales to 4.4 * (17/14)^0.75 = 5.07 GHz
    assert loopbench.predicted_band(4.4e9, 5e9) == 11
    assert loopbench.predicted_band(5e9, 5e9) == 8


def test_predicted_band_moves_the_right_way():
    assert loopbench.predicted_band(4.0e9, 5e9) > loopbench.predicted_band(4.4e9, 5e9)
    assert loopbench.predicted_band(5.5e9, 5e9) < 8
    assert loopbench.predicted_band(1e9, 5e9) == 15
    assert loopbench.predicted_band(20e9, 5e9) == 0


def test_predicted_band_refuses_bad_input():
    with pytest.raises(MeasurementError):
        loopbench.predicted_band(0.0, 5e9)
    with pytest.raises(MeasurementError):
        loopbench.predicted_band(4.4e9, -5e9)


def test_lock_code_known_answer():
    # a middle 1% low needs 1% more, 33.3 codes at 300 ppm of the middle a code
    assert loopbench.lock_code(5e9 / 1.01, 5e9, 300e-6) == pytest.approx(512 + 33.333, abs=1e-3)
    # a middle 1% high needs 0.0099 less, 33.0 codes
    assert loopbench.lock_code(5e9 * 1.01, 5e9, 300e-6) == pytest.approx(512 - 33.003, abs=1e-3)


def test_lock_code_refuses_bad_input():
    with pytest.raises(MeasurementError):
        loopbench.lock_code(5e9, 5e9, 0.0)
    with pytest.raises(MeasurementError):
        loopbench.lock_code(0.0, 5e9, 300e-6)


# ----------------------------------------------------------------------------
# DAC pins and CPU ledger
# ----------------------------------------------------------------------------

class FakeRun:
    def __init__(self, time, traces, name="fake", cpu_seconds=0.0):
        self.time = np.asarray(time)
        self.traces = traces
        self.name = name
        self.cpu_seconds = cpu_seconds

    def __getitem__(self, key):
        return np.asarray(self.traces[key])


def test_pin_changes_finds_only_the_moving_pin():
    time = np.linspace(0, 4e-9, 401)
    run = FakeRun(time, {"v(d9)": np.full(401, 0.7), "v(d0)": np.where(time > 2e-9, 0.7, 0.0)})
    assert loopbench.pin_changes(run, ["d9", "d0"], 0.0, 0.35) == ["d0"]
    assert loopbench.pin_changes_between(run, ["d9", "d0"], 0.0, 1.9e-9, 0.35) == []
    assert loopbench.pin_changes(run, ["d9", "d0"], 2.1e-9, 0.35) == []


def test_pin_changes_sees_a_short_glitch():
    time = np.linspace(0, 4e-9, 401)
    glitch = np.where((time > 1e-9) & (time < 1.05e-9), 0.0, 0.7)
    run = FakeRun(time, {"v(d5)": glitch})
    assert loopbench.pin_changes(run, ["d5"], 0.0, 0.35) == ["d5"]


def test_pin_changes_refuses_a_missing_pin():
    run = FakeRun([0.0, 1e-9], {})
    with pytest.raises(KeyError):
        loopbench.pin_changes(run, ["d3"], 0.0, 0.35)


def test_ledger_sums_by_part():
    ledger = loopbench.Ledger()
    ledger.add(FakeRun([0.0], {}, "ring_a", 40.0), "ring", "ring")
    ledger.add(FakeRun([0.0], {}, "ring_b", 35.5), "ring", "ring")
    ledger.add(FakeRun([0.0], {}, "loop", 600.0), "loop", "loop")
    assert ledger.part("ring") == pytest.approx(75.5)
    assert ledger.part("loop") == pytest.approx(600.0)
    assert ledger.part("count") == 0.0
    assert ledger.total == pytest.approx(675.5)
    assert "bench 676 s (11.3 min) over 3 runs" in ledger.summary()


def test_ledger_refuses_an_unknown_part():
    with pytest.raises(ValueError):
        loopbench.Ledger().add(FakeRun([0.0], {}, "x", 1.0), "x", "nokit")


# ----------------------------------------------------------------------------
# Ring run schedule
# ----------------------------------------------------------------------------

def test_sweep_schedule_of_a_gain_run():
    steps, windows, stop = loopbench.sweep_schedule([(2, 256), (2, 768)])
    first = loopbench.loopdeck.RUN_AT + loopbench.RING_SETTLE
    window, dac = loopbench.RING_WINDOW, loopbench.DAC_SETTLE
    assert [step[0] for step in steps] == pytest.approx([0.0, first + window])
    assert windows == pytest.approx([first, first + window + dac])
    assert stop == pytest.approx(first + 2 * window + dac + 0.05e-9)
    assert [step[1:] for step in steps] == [(2, 256), (2, 768)]


def test_sweep_schedule_of_one_point():
    steps, windows, stop = loopbench.sweep_schedule([(2, 512)])
    assert steps == [(0.0, 2, 512)]
    assert windows[0] == pytest.approx(loopbench.loopdeck.RUN_AT + loopbench.RING_SETTLE)


def test_sweep_schedule_refuses_no_point_or_a_repeat():
    with pytest.raises(ValueError):
        loopbench.sweep_schedule([])
    with pytest.raises(ValueError):
        loopbench.sweep_schedule([(1, 256), (1, 256)])
    with pytest.raises(ValueError):
        loopbench.sweep_schedule([(1, 256), (2, 768)])


def test_the_divider_leaves_reset_a_reference_cycle_before_run():
    assert loopbench.RUN_AT - loopbench.RELEASE_AT == pytest.approx(loopbench.plan.T_REF)
    assert loopbench.FIRST_REF < loopbench.RELEASE_AT < loopbench.FIRST_REF + loopbench.plan.T_REF / 2
    # the count runs past the divider's second edge after run
    assert loopbench.COUNT_STOP > loopbench.RUN_AT + 2 * loopbench.plan.T_REF


def test_aligned_start_takes_the_second_divider_edge():
    edges = [4.32e-9, 8.615e-9, 12.615e-9]
    assert loopbench.aligned_start(edges, 40e-12, 6.14e-9) == pytest.approx(8.575e-9)


def test_aligned_start_skips_edges_too_early():
    edges = [4.32e-9, 5.0e-9, 9.0e-9]
    assert loopbench.aligned_start(edges, 40e-12, 6.14e-9) == pytest.approx(8.96e-9)
    # the first edge never serves, even when it is late enough
    assert loopbench.aligned_start([7e-9, 11e-9], 40e-12, 6.14e-9) == pytest.approx(10.96e-9)


def test_aligned_start_refuses_too_few_edges():
    with pytest.raises(MeasurementError):
        loopbench.aligned_start([8e-9], 40e-12, 6e-9)
    with pytest.raises(MeasurementError):
        loopbench.aligned_start([4e-9, 5e-9], 40e-12, 6e-9)
