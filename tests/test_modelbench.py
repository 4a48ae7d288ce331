# ============================================================================
# test_modelbench.py  Model bench measurements on synthetic runs
# ============================================================================

import numpy as np
import pytest

from flotik import logicbench, modelbench, plan
from flotik.measure import MeasurementError

T = plan.T_REF
RUN, CLKOUT_EN, LOCKED = 1 << 1, 1 << 29, 1 << 30


# ----------------------------------------------------------------------------
# Synthetic model runs
# ----------------------------------------------------------------------------

def synthetic_run(cycles, running, errors, gate=None, locked=None, writes=(), reads=()):
    """A model run of `cycles` cycles: run high where running, divider edges at the reference plus errors.

    errors(cycle) gives the divider-minus-reference time in s of every
    cycle with the ring running.
    """
    cycle = np.arange(1, cycles + 1)
    status = np.where(running(cycle), RUN, 0)
    if gate is not None:
        status = status | np.where(gate(cycle), CLKOUT_EN, 0)
    if locked is not None:
        status = status | np.where(locked(cycle), LOCKED, 0)
    trace = logicbench.Trace(cycle, status.astype(np.int64), np.zeros(cycles, dtype=int),
                             np.zeros(cycles, dtype=int), list(reads), list(writes), {}, [], cycles)
    live = cycle[running(cycle)]
    edges = np.array([logicbench.edge_time(c) + errors(c) for c in live])
    result = logicbench.Result("synthetic", trace, edges, logicbench.edge_time(cycles), 0.0)
    return modelbench.ModelRun(result, None, [])


def phase_of(frequency_ppm, start, cycles=10000):
    """Divider timing error of a ring off by frequency_ppm(cycle) from start, integrated cycle by cycle."""
    total = np.concatenate([[0.0], np.cumsum([frequency_ppm(k) for k in range(start, start + cycles)])])

    def errors(c):
        return -total[max(c - start, 0)] * 1e-6 * T
    return errors


# ----------------------------------------------------------------------------
# Settling rules
# ----------------------------------------------------------------------------

def test_timing_settle_finds_the_first_cycle_of_quiet_windows():
    cycles = np.arange(1000, 1400)
    errors = np.where(cycles < 1100, 20e-12 + 15e-12 * (-1) ** cycles, 20e-12 + 1e-12 * (-1) ** cycles)
    assert modelbench.timing_settle(cycles, errors) == 1100


def test_timing_settle_uses_32_cycle_windows():
    # A drift of 0.5 ps a cycle spans 15.5 ps over 32 cycles (too much) and
    # 7.5 ps over 16 (enough), so the answer tells the window apart: windows
    # from cycle 180 on hold at most 20 cycles of the ramp.
    cycles = np.arange(0, 400)
    errors = np.where(cycles < 200, 0.5e-12 * (200 - cycles), 0.0)
    assert modelbench.timing_settle(cycles, errors) == 180
    assert modelbench.timing_settle(cycles, errors, window=16) == 0


def test_timing_settle_reports_no_lock_when_the_last_window_is_wide():
    cycles = np.arange(0, 100)
    errors = np.where(cycles < 90, 0.0, 11e-12)
    assert modelbench.timing_settle(cycles, errors) is None


def test_timing_settle_refuses_gaps_and_short_input():
    with pytest.raises(MeasurementError):
        modelbench.timing_settle(np.array([1, 2, 4] + list(range(5, 40))), np.zeros(38))
    with pytest.raises(MeasurementError):
        modelbench.timing_settle(np.arange(10), np.zeros(10))


def test_frequency_settle_takes_both_signs():
    ends = np.arange(100, 200)
    errors = np.where(ends < 150, 20.0, 5.0)
    errors[30] = -150.0
    assert modelbench.frequency_settle(ends, errors) == 131
    errors[30] = 150.0
    assert modelbench.frequency_settle(ends, errors) == 131
    errors[-1] = -101.0
    assert modelbench.frequency_settle(ends, errors) is None


def test_open_off_frequency_counts_open_cycles_above_the_limit_and_blind_ones():
    cycles = np.arange(0, 10)
    gate = np.array([0, 1, 1, 1, 1, 0, 1, 1, 1, 1])
    ends = np.arange(3, 10)
    errors = np.array([50.0, 150.0, -150.0, 50.0, -99.0, 120.0, 0.0])
    assert modelbench.open_off_frequency(cycles, gate, ends, errors, blind=3) == [1, 2, 4, 8]


# ----------------------------------------------------------------------------
# Cold lock, relock and reopening on synthetic runs
# ----------------------------------------------------------------------------

def calibration_then_loop(park=(500, 508)):
    return lambda c: (c >= 10) & ~((c >= park[0]) & (c < park[1]))


def test_cold_lock_time_runs_from_reset_release_to_the_settled_cycle():
    model = synthetic_run(3000, calibration_then_loop(),
                          lambda c: 20e-12 + (30e-12 if c < 700 else 2e-12) * (-1) ** c)
    figure = modelbench.cold_lock(model, "synthetic", 1, 3000)
    expected = (logicbench.edge_time(700) - logicbench.POWER_ON) * 1e6
    assert figure.value == pytest.approx(expected, abs=1e-9)
    assert not figure.bound


def test_cold_lock_needs_five_microseconds_after_it():
    model = synthetic_run(1800, calibration_then_loop(),
                          lambda c: 20e-12 + (30e-12 if c < 700 else 2e-12) * (-1) ** c)
    with pytest.raises(MeasurementError, match="5.0 us"):
        modelbench.cold_lock(model, "synthetic", 1, 1800)


def test_cold_lock_never_settled_is_a_lower_bound_only_past_the_limit():
    wide = lambda c: 20e-12 + 30e-12 * (-1) ** c
    long_run = synthetic_run(6000, calibration_then_loop(), wide)
    figure = modelbench.cold_lock(long_run, "synthetic", 1, 6000)
    assert figure.bound and figure.value > modelbench.LIMITS["cold_lock_us"]
    short_run = synthetic_run(3000, calibration_then_loop(), wide)
    with pytest.raises(MeasurementError, match="shows nothing"):
        modelbench.cold_lock(short_run, "synthetic", 1, 3000)


def standby_run(offset_ppm, settle_at, cycles=2400, wake=300, gate=None):
    """Running to cycle 200, stopped to the wake, then offset_ppm fast until settle_at and 10 ppm slow after."""
    running = lambda c: (c < 200) | (c > wake + 1)
    frequency = lambda c: offset_ppm if c < settle_at else -10.0
    return synthetic_run(cycles, running, phase_of(frequency, wake + 2), gate=gate,
                         writes=[(wake, logicbench.CTRL, logicbench.START, 0)])


def test_relock_time_runs_from_the_wake_in_either_sign():
    for offset in (300.0, -300.0):
        model = standby_run(offset, 800)
        figure, _, _ = modelbench.relock(model, "synthetic", 300, 2400)
        # The last window over 100 ppm ends at the first cycle with 16
        # slow cycles in it less what 300 ppm of the others still carry.
        assert 800 - 300 <= figure.value / (T * 1e9) <= 800 + 16 - 300
        assert not figure.bound


def test_relock_time_is_not_halved_or_doubled():
    slow, _, _ = modelbench.relock(standby_run(300.0, 1300), "synthetic", 300, 2400)
    fast, _, _ = modelbench.relock(standby_run(300.0, 800), "synthetic", 300, 2400)
    assert slow.value - fast.value == pytest.approx(500 * T * 1e9, abs=16 * T * 1e9)


def test_relock_never_within_the_limit_is_a_lower_bound():
    model = standby_run(300.0, 5000, cycles=520)
    with pytest.raises(MeasurementError, match="shows nothing"):
        modelbench.relock(model, "synthetic", 300, 520)
    model = standby_run(300.0, 5000, cycles=2400)
    figure, _, _ = modelbench.relock(model, "synthetic", 300, 2400)
    assert figure.bound and figure.value == pytest.approx(2100 * T * 1e9)


def test_reopen_waits_for_the_gate_and_the_frequency():
    late_gate = standby_run(300.0, 400, gate=lambda c: c >= 700)
    figure, ends, errors = modelbench.relock(late_gate, "synthetic", 300, 2400)
    found = modelbench.reopen(late_gate, "synthetic", 300, 2400, ends, errors)
    assert found.value == pytest.approx(400 * T * 1e9)
    early_gate = standby_run(300.0, 900, gate=lambda c: c >= 320)
    figure, ends, errors = modelbench.relock(early_gate, "synthetic", 300, 2400)
    found = modelbench.reopen(early_gate, "synthetic", 300, 2400, ends, errors)
    assert found.value == pytest.approx(figure.value)


def test_reopen_takes_the_last_opening_of_a_gate_that_closes_again():
    model = standby_run(300.0, 400, gate=lambda c: ((c >= 700) & (c < 900)) | (c >= 1300))
    _, ends, errors = modelbench.relock(model, "synthetic", 300, 2400)
    assert modelbench.reopen(model, "synthetic", 300, 2400, ends, errors).value == pytest.approx(1000 * T * 1e9)


def test_reopen_with_the_gate_closed_at_the_end_is_a_lower_bound():
    model = standby_run(300.0, 400, gate=lambda c: (c >= 700) & (c < 2000))
    _, ends, errors = modelbench.relock(model, "synthetic", 300, 2400)
    figure = modelbench.reopen(model, "synthetic", 300, 2400, ends, errors)
    assert figure.bound and figure.value == pytest.approx(2100 * T * 1e9)


def test_stale_run_misses_when_the_gate_opens_off_frequency():
    locked = lambda c: c >= 1500
    open_early = standby_run(500.0, 1400, gate=lambda c: c >= 400)
    open_early.result.trace.status |= np.where(locked(open_early.trace.cycle), LOCKED, 0)
    assert modelbench.stale_miss(open_early, "synthetic", 300, 2400)
    open_late = standby_run(500.0, 1400, gate=lambda c: c >= 1500)
    open_late.result.trace.status |= np.where(locked(open_late.trace.cycle), LOCKED, 0)
    assert not modelbench.stale_miss(open_late, "synthetic", 300, 2400)


def test_stale_run_passes_when_the_stale_path_closes_an_early_opening():
    # open off frequency from 400, closed by the stale path from 900, reopened locked at 1500
    model = standby_run(500.0, 1400, gate=lambda c: ((c >= 400) & (c < 900)) | (c >= 1500))
    model.result.trace.status |= np.where(model.trace.cycle >= 1500, LOCKED, 0)
    assert not modelbench.stale_miss(model, "synthetic", 300, 2400)
    reopened_early = standby_run(500.0, 1400, gate=lambda c: ((c >= 400) & (c < 900)) | (c >= 1000))
    reopened_early.result.trace.status |= np.where(reopened_early.trace.cycle >= 1500, LOCKED, 0)
    assert modelbench.stale_miss(reopened_early, "synthetic", 300, 2400)


def test_stale_run_misses_when_it_never_relocks():
    never = standby_run(500.0, 1400)
    assert modelbench.stale_miss(never, "synthetic", 300, 2400)


def test_relock_fails_when_the_ring_never_restarts():
    model = synthetic_run(1000, lambda c: c < 200, lambda c: 0.0,
                          writes=[(300, logicbench.CTRL, logicbench.START, 0)])
    with pytest.raises(MeasurementError, match="did not restart"):
        modelbench.relock(model, "synthetic", 300, 1000)


def test_cycle_errors_refuse_missing_divider_edges():
    model = synthetic_run(400, lambda c: (c < 150) | (c > 160), lambda c: 0.0)
    with pytest.raises(MeasurementError, match="no divider edge"):
        modelbench.cycle_errors(model.result, 100, 300)


# ----------------------------------------------------------------------------
# Deck and worst figure
# ----------------------------------------------------------------------------

def test_replace_refuses_a_deck_without_the_line():
    with pytest.raises(ValueError, match="0 lines"):
        modelbench._replace("rfilter vctl 0 1200\n", r"^cfilter vctl 0 \S+$", "cfilter vctl 0 1p")
    assert modelbench._replace("rfilter vctl 0 1200\n", r"^rfilter vctl 0 \S+$", "rfilter vctl 0 1k") == \
        "rfilter vctl 0 1k\n"


def test_worst_picks_the_largest_in_either_order():
    first, second = modelbench.Figure("a", 3.0), modelbench.Figure("b", 7.0)
    assert modelbench.worst([first, second], "x").case == "b"
    assert modelbench.worst([second, first], "x").case == "b"
    with pytest.raises(MeasurementError):
        modelbench.worst([], "x")


def test_window_errors_give_the_frequency_of_each_window_and_nan_over_a_stop():
    # divider 200 ppm fast for cycles up to 100, stopped from 150 to 160
    edges = np.array([logicbench.edge_time(c) - (c - 1) * 200e-6 * T for c in range(1, 150)]
                     + [logicbench.edge_time(c) for c in range(161, 300)])
    errors = modelbench.window_errors(edges, [40, 120, 155, 200])
    assert errors[0] == pytest.approx(200.0 / (1 - 200e-6), rel=1e-6)
    assert errors[1] == pytest.approx(200.0 / (1 - 200e-6), rel=1e-6)
    assert np.isnan(errors[2])
    assert abs(errors[3]) < 1e-6
