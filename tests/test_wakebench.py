# ============================================================================
# test_wakebench.py  Wake bench measurements
# ============================================================================

import numpy as np
import pytest

from flotik import wakebench
from flotik.corner import Corner
from flotik.measure import MeasurementError

VDD = 0.7
STEP = 1e-12


# ----------------------------------------------------------------------------
# Synthetic wake
# ----------------------------------------------------------------------------

def square(t, edges, period, vdd=VDD, edge=10e-12):
    """High for half a period after each rising edge, with linear edges."""
    v = np.zeros_like(t)
    for start in edges:
        v = np.maximum(v, np.clip((t - start) / edge, 0, 1) * np.clip((start + period / 2 + edge - t) / edge, 0, 1))
    return v * vdd


def wake(ratio=20, period=200e-12, start=60e-12, latency=80e-12, spurious=False, missing=0):
    """Saved vectors of a wake: rstb, then run, the ring from its rest state, and the divider."""
    rstb_at, run_at = 0.2e-9, 4.2e-9
    stop = run_at + start + (ratio + 3) * period
    t = np.arange(0, stop, STEP)
    ring_rises = run_at + start + np.arange(ratio + 3) * period
    differential = np.where(t < ring_rises[0], -0.3, 0.3 * np.cos(2 * np.pi * (t - ring_rises[0]) / period - np.pi / 2))
    # The divider counts ring edges from the first it sees.
    counted = ring_rises[missing:]
    divider = [counted[0] + latency, counted[ratio] + latency]
    if spurious:
        divider = [run_at + 30e-12, counted[ratio - 1] + latency]
    signals = {
        "v(ref)": square(t, [0.2e-9, 4.2e-9, 8.2e-9], 4e-9),
        "v(run)": VDD * np.clip((t - run_at) / 20e-12, 0, 1),
        "v(rstb)": VDD * np.clip((t - rstb_at) / 20e-12, 0, 1),
        "v(div)": square(t, divider, ratio * period),
        "v(xpll.ringp)": VDD - 0.15 + differential / 2,
        "v(xpll.ringn)": VDD - 0.15 - differential / 2,
        "v(xpll.divclk)": np.zeros_like(t),
    }
    return t, signals


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_wake_gives_its_start_and_exact_count():
    t, signals = wake(ratio=20, start=60e-12, latency=80e-12)
    figures = wakebench.judge(t, signals, VDD, 20)
    assert figures["start_ns"] == pytest.approx(0.060 - 0.010, abs=3e-3)
    assert figures["first_edge"] == 1
    assert figures["edges"] == 20
    assert figures["edge_error"] == 0
    assert figures["first_div_ns"] == pytest.approx(0.060 + 0.080, abs=5e-3)
    assert figures["freq_ghz"] == pytest.approx(5.0, rel=1e-3)


def test_start_follows_the_ring_not_the_divider():
    slow = wakebench.judge(*wake(start=250e-12), VDD, 20)
    fast = wakebench.judge(*wake(start=50e-12), VDD, 20)
    assert slow["start_ns"] - fast["start_ns"] == pytest.approx(0.200, abs=3e-3)


def test_ten_and_twenty_both_exact():
    for ratio, period in ((10, 400e-12), (20, 200e-12)):
        figures = wakebench.judge(*wake(ratio=ratio, period=period), VDD, ratio)
        assert figures["edges"] == ratio
        assert figures["edge_error"] == 0
        assert figures["freq_ghz"] == pytest.approx(1e-9 / period, rel=1e-3)


def test_spurious_divider_edge_is_an_error():
    figures = wakebench.judge(*wake(spurious=True), VDD, 20)
    assert figures["first_edge"] == 0
    assert figures["edge_error"] == 1


def test_missed_first_ring_edge_is_an_error():
    figures = wakebench.judge(*wake(missing=1), VDD, 20)
    assert figures["first_edge"] == 2
    assert figures["edges"] == 20
    assert figures["edge_error"] == 1


def test_first_period_counts_both_sides():
    rises = 1e-9 + np.arange(30) * 200e-12
    assert wakebench.first_period(rises, [rises[0] + 50e-12, rises[20] + 50e-12], 20) == (1, 20, 0)
    assert wakebench.first_period(rises, [rises[0] + 50e-12, rises[21] + 50e-12], 20) == (1, 21, 1)
    assert wakebench.first_period(rises, [rises[0] + 50e-12, rises[18] + 50e-12], 20) == (1, 18, 2)
    assert wakebench.first_period(rises, [rises[0] - 50e-12, rises[19] + 50e-12], 20) == (0, 20, 1)


def test_worst_picks_the_largest_in_both_orders():
    assert wakebench.worst({20: {"start_ns": 0.1}, 10: {"start_ns": 0.3}}, "start_ns") == 0.3
    assert wakebench.worst({20: {"start_ns": 0.3}, 10: {"start_ns": 0.1}}, "start_ns") == 0.3
    assert wakebench.worst({20: {"edge_error": 0}, 10: {"edge_error": 2}}, "edge_error") == 2
    assert wakebench.worst({20: {"edge_error": 2}, 10: {"edge_error": 0}}, "edge_error") == 2


def test_schedule_releases_rstb_a_reference_cycle_before_run():
    edges, release, run, stop = wakebench.schedule(20)
    assert run - release == pytest.approx(4e-9)
    assert stop - run == pytest.approx(wakebench.START_ALLOWANCE + 21 * 200e-12)


def test_held_codes_by_corner_and_process():
    corner = Corner("xss", "ss", 0.665, -40)
    assert wakebench.held_codes(corner, 20).modulus == 10
    with pytest.raises(KeyError):
        wakebench.held_codes(Corner("nokit", "nokit", 0.7, 25), 20)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_vector_fails():
    t, signals = wake()
    del signals["v(div)"]
    with pytest.raises(MeasurementError):
        wakebench.judge(t, signals, VDD, 20)


def test_divider_that_never_rises_fails():
    t, signals = wake()
    signals["v(div)"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        wakebench.judge(t, signals, VDD, 20)


def test_ring_that_never_starts_fails():
    t, signals = wake()
    signals["v(xpll.ringp)"] = np.full_like(t, VDD - 0.3)
    signals["v(xpll.ringn)"] = np.full_like(t, VDD)
    with pytest.raises(MeasurementError):
        wakebench.judge(t, signals, VDD, 20)


def test_run_ahead_of_rstb_fails():
    t, signals = wake()
    signals["v(rstb)"], signals["v(run)"] = signals["v(run)"], signals["v(rstb)"]
    with pytest.raises(MeasurementError):
        wakebench.judge(t, signals, VDD, 20)


def test_garbled_vector_fails():
    t, signals = wake()
    signals["v(div)"] = signals["v(div)"][:100]
    with pytest.raises(MeasurementError):
        wakebench.judge(t, signals, VDD, 20)
