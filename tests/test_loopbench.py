# ============================================================================
# test_loopbench.py  Settle, window and detector measurements
# ============================================================================

from pathlib import Path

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


def test_ring_edges_read_the_ring_pair():
    # ringp - ringn crosses zero rising at 0.1, 0.3, 0.5 and 0.7 ns
    time = np.linspace(0, 0.8e-9, 8001)
    swing = np.sin(2 * np.pi * 5e9 * (time - 0.1e-9))
    run = FakeRun(time, {"v(xpll.ringp)": 0.35 + swing / 4, "v(xpll.ringn)": 0.35 - swing / 4})
    assert loopbench.ring_edges(run) == pytest.approx([0.1e-9, 0.3e-9, 0.5e-9, 0.7e-9], abs=1e-15)
    swapped = FakeRun(time, {"v(xpll.ringp)": 0.35 - swing / 4, "v(xpll.ringn)": 0.35 + swing / 4})
    assert loopbench.ring_edges(swapped) == pytest.approx([0.2e-9, 0.4e-9, 0.6e-9], abs=1e-15)


def test_ring_edges_refuse_a_run_without_the_ring_pair():
    run = FakeRun([0.0, 1e-9], {"v(clkout)": [0.0, 0.7]})
    with pytest.raises(KeyError):
        loopbench.ring_edges(run)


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


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"
PERIOD = loopbench.plan.T_REF
STEP_AT = 30e-9


def response(values, offset=26e-12, before=4, skew=20e-12):
    """Reference edges and timing errors: `before` steady cycles, then values (s) from the step on."""
    errors = np.concatenate([np.full(before, offset), offset + np.asarray(values, dtype=float)])
    times = STEP_AT + skew + PERIOD * (np.arange(len(errors)) - before)
    return times, errors, offset


SETTLING = -10e-12 + 0.72e-12 * np.arange(20)


def test_step_error_of_equal_responses_is_zero():
    share, _ = loopbench.step_error_pct(response(SETTLING), response(SETTLING), STEP_AT, 10e-12)
    assert share == pytest.approx(0.0, abs=1e-9)


def test_step_error_known_largest_difference_in_both_orders():
    model = SETTLING.copy()
    model[3] += 1.0e-12
    model[11] -= 2.5e-12
    model[17] += 1.5e-12
    for first, second in ((SETTLING, model), (model, SETTLING)):
        share, cycle = loopbench.step_error_pct(response(first), response(second), STEP_AT, 10e-12)
        assert share == pytest.approx(25.0, rel=1e-9)
        assert cycle == 11


def test_step_error_takes_each_response_from_its_own_offset():
    # a model locked 7 ps later with the same response agrees exactly
    share, _ = loopbench.step_error_pct(response(SETTLING), response(SETTLING, offset=33e-12), STEP_AT, 10e-12)
    assert share == pytest.approx(0.0, abs=1e-9)


def test_step_error_sees_a_response_one_cycle_late():
    late = np.concatenate([[0.0], SETTLING[:-1]])
    share, cycle = loopbench.step_error_pct(response(SETTLING), response(late), STEP_AT, 10e-12)
    # the step itself arrives a cycle late: 10 ps against 0 in the step cycle
    assert share == pytest.approx(100.0, rel=1e-9)
    assert cycle == 0


def test_step_error_catches_a_swapped_sign():
    share, cycle = loopbench.step_error_pct(response(SETTLING), response(-SETTLING), STEP_AT, 10e-12)
    assert share == pytest.approx(200.0, rel=1e-9)
    assert cycle == 0
    # the sign of the step itself does not change the share
    share, _ = loopbench.step_error_pct(response(SETTLING), response(-SETTLING), STEP_AT, -10e-12)
    assert share == pytest.approx(200.0, rel=1e-9)


def test_step_error_leaves_out_the_cycles_before_the_step():
    times, errors, offset = response(SETTLING)
    errors = errors.copy()
    errors[1] += 5e-12
    share, _ = loopbench.step_error_pct((times, errors, offset), response(SETTLING), STEP_AT, 10e-12)
    assert share == pytest.approx(0.0, abs=1e-9)


def test_step_error_refuses_unequal_or_broken_responses():
    with pytest.raises(MeasurementError):
        loopbench.step_error_pct(response(SETTLING), response(SETTLING[:-1]), STEP_AT, 10e-12)
    times, errors, offset = response(SETTLING)
    with pytest.raises(MeasurementError):
        loopbench.step_error_pct((np.delete(times, 9), np.delete(errors, 9), offset), response(SETTLING),
                                 STEP_AT, 10e-12)
    broken = errors.copy()
    broken[7] = np.nan
    with pytest.raises(MeasurementError):
        loopbench.step_error_pct((times, broken, offset), response(SETTLING), STEP_AT, 10e-12)
    with pytest.raises(MeasurementError):
        loopbench.step_error_pct((times + PERIOD / 2, errors, offset), response(SETTLING), STEP_AT, 10e-12)
    with pytest.raises(MeasurementError):
        loopbench.step_error_pct((times[:3], errors[:3], offset), response(SETTLING), STEP_AT, 10e-12)
    with pytest.raises(MeasurementError):
        loopbench.step_error_pct(response(SETTLING), response(SETTLING), STEP_AT, 0.0)


def test_read_timing_error_of_a_bench_file():
    times, errors, offset, step = loopbench.read_timing_error(CASES / "timing_error_tt.txt")
    assert offset == pytest.approx(26.1e-12)
    assert step == pytest.approx(10e-12)
    assert len(times) == len(errors) == 6
    assert errors[4] == pytest.approx(16.1e-12)


def test_read_timing_error_refuses_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        loopbench.read_timing_error(CASES / "timing_error_garbled.txt")
    # no phase step in the header
    with pytest.raises(MeasurementError):
        loopbench.read_timing_error(CASES / "timing_error_old.txt")
    with pytest.raises(MeasurementError):
        loopbench.read_timing_error(tmp_path / "timing_error.txt")


def test_ring_law_passes_through_the_count_with_the_ring_runs_slope():
    points = loopbench.read_ring_points(CASES / "loop_ring_points.txt")
    f_zero, k, krel = loopbench.ring_law(points, 10, 2, 4.99849e9, 586)
    # K_rel at band 8, gain code 2, from its chord
    assert krel == pytest.approx((4.782918e9 - 4.099896e9) / 512 / ((4.782918e9 + 4.099896e9) / 2), rel=1e-12)
    assert f_zero * (1 + k * 586) == pytest.approx(4.99849e9, rel=1e-12)
    slope = f_zero * k
    assert slope == pytest.approx(krel * 4.890878e9, rel=1e-12)
    # one code up moves the ring by about 300 ppm of its middle frequency
    assert 1.4e6 < slope < 1.5e6


def test_ring_law_takes_the_band_middle_from_the_krel_codes():
    points = {(8, 1, 256): 4.0e9, (8, 1, 768): 4.6e9, (9, 1, 256): 4.2e9, (9, 1, 768): 4.8e9}
    f_zero, k, krel = loopbench.ring_law(points, 9, 1, 4.5e9, 512)
    assert f_zero * k == pytest.approx(krel * 4.5e9, rel=1e-12)


def test_ring_law_refuses_missing_points_or_a_falling_ring():
    points = loopbench.read_ring_points(CASES / "loop_ring_points.txt")
    with pytest.raises(MeasurementError):
        loopbench.ring_law(points, 10, 1, 5e9, 586)
    falling = dict(points)
    falling[(8, 2, 768)] = 4.0e9
    with pytest.raises(MeasurementError):
        loopbench.ring_law(falling, 10, 2, 5e9, 586)


def test_read_ring_points_refuses_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        loopbench.read_ring_points(CASES / "loop_ring_points_garbled.txt")
    with pytest.raises(MeasurementError):
        loopbench.read_ring_points(tmp_path / "ring_points.txt")


def test_mean_turn_rate_of_a_known_oscillator():
    time_axis = np.linspace(0, 10e-9, 20001)
    angle = loopbench.oscillator_phase(time_axis, np.cos(2 * np.pi * 250e6 * time_axis),
                                       np.sin(2 * np.pi * 250e6 * time_axis))
    assert loopbench.mean_turn_rate(time_axis, angle, 1e-9, 9e-9) == pytest.approx(250e6, rel=1e-9)
    # turning the other way gives a negative rate
    angle = loopbench.oscillator_phase(time_axis, np.cos(2 * np.pi * 250e6 * time_axis),
                                       -np.sin(2 * np.pi * 250e6 * time_axis))
    assert loopbench.mean_turn_rate(time_axis, angle, 1e-9, 9e-9) == pytest.approx(-250e6, rel=1e-9)
    with pytest.raises(MeasurementError):
        loopbench.mean_turn_rate(time_axis, angle, 1e-9, 11e-9)


def test_load_start_refuses_a_missing_or_short_file(tmp_path):
    with pytest.raises(MeasurementError):
        loopbench.load_start(tmp_path)
    (tmp_path / loopbench.START_FILE).write_text('{"corner": "tt", "band": 10}')
    with pytest.raises(MeasurementError):
        loopbench.load_start(tmp_path)


def test_loop_flips_between_the_errors_that_stayed_and_turned():
    errors = np.array([25.0, 26.0, 27.0, 28.0, 29.0, 29.6, 29.0, 28.4, 27.8, 27.4, 28.0, 29.2, 29.8, 29.0]) * 1e-12
    ups = np.array([0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1], dtype=bool)
    flips = loopbench.loop_flips(errors, ups, parked=False)
    # stayed down up to 29.2, turned up from 29.6; stayed up down to 27.8, turned down at 27.4
    assert flips.late == pytest.approx(29.4e-12, abs=1e-16)
    assert flips.early == pytest.approx(27.6e-12, abs=1e-16)
    assert flips.offset == pytest.approx(28.5e-12, abs=1e-16)


def test_loop_flips_uses_the_parked_decision_for_the_first_cycle():
    errors = np.array([20.0, 21.0, 30.0, 31.0, 20.0]) * 1e-12
    ups = np.array([0, 0, 1, 1, 0], dtype=bool)
    # parked up, so the first cycle turned down at 20 ps
    assert loopbench.loop_flips(errors, ups, parked=True).early == pytest.approx(25.5e-12, abs=1e-16)
    # parked down and never back down, so no up-to-down flip is seen
    with pytest.raises(MeasurementError):
        loopbench.loop_flips(errors[:4], ups[:4], parked=False)


def test_loop_flips_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        loopbench.loop_flips([1e-12, 2e-12], [True], parked=False)
    with pytest.raises(MeasurementError):
        loopbench.loop_flips([1e-12, np.nan, 3e-12], [False, True, True], parked=False)


def test_settled_offset_known_answer():
    f_zero, k = 4.0e9, 250e-6
    law = lambda code: f_zero * (1 + k * code)
    # a cycle at code 500 with no pump, and one at 501 up a quarter of the cycle with 1.25 codes of pump
    codes = [(500.0, 0.0), (501.0, 0.25)]
    ran = [law(500.0) + 2e5, law(501.0 + 0.25 * 1.25) + 4e5]
    rows = [[code, up, 20 / f - PERIOD] for (code, up), f in zip(codes, ran)]
    assert loopbench.settled_offset(rows, f_zero, k, 1.25) == pytest.approx(3e5, rel=1e-6)


def test_settled_offset_refuses_garbled_rows():
    with pytest.raises(MeasurementError):
        loopbench.settled_offset([], 4e9, 250e-6, 1.25)
    with pytest.raises(MeasurementError):
        loopbench.settled_offset([[500.0, 0.0]], 4e9, 250e-6, 1.25)


def test_guard_points_cover_each_edge_window():
    lines = loopbench.guard_points([1e-9, 5e-9], 5e-12, 8e-12, 1e-12)
    text = " ".join(lines)
    for edge in (1e-9, 5e-9):
        for offset in (5e-12, 6e-12, 7e-12, 8e-12):
            assert f"{edge + offset:.9e} 0" in text
    assert f"{1e-9 + 9e-12:.9e}" not in text
    assert lines[-1].startswith("rguard guard_src 0")
