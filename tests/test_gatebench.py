# =============================================================================
# test_gatebench.py
# Known-answer cases for the clkout gate bench measurements
# =============================================================================

import numpy as np
import pytest

from flotik import gatebench
from flotik.measure import MeasurementError

VDD     = 0.7
T       = 200e-12
EDGE    = 4e-12
DELAY   = 13e-12
STEP    = 0.5e-12
STOP    = 12e-9
FIRST   = 1e-9            # first reference rise
WINDOWS = [(2.03e-9 + k * 1.625e-9, 2.03e-9 + k * 1.625e-9 + 4 * T) for k in range(6)]
APERTURE = -5e-12

GRID = np.arange(0.0, STOP, STEP)


def wave(rises, falls):
    """Trapezoidal logic wave between 0 and VDD with the given crossing times."""
    points_t, points_v = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        points_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(STOP)
    points_v.append(0.0)
    return np.interp(GRID, points_t, points_v)


def reference_edges():
    rises = FIRST + T * np.arange(int((STOP - FIRST) / T) - 1)
    return rises, rises + T / 2


def enable_wave(windows):
    return wave([start for start, _ in windows], [stop for _, stop in windows])


def ideal_pulses(windows, aperture=APERTURE, latency=1):
    """Hand rule: the flops take the enable on the first fall whose sampling
    instant follows it, and the pulses that rise after the next fall pass."""
    rises, falls = reference_edges()
    chosen = []
    for start, stop in windows:
        on = np.flatnonzero(falls + aperture > start)[0]
        off = np.flatnonzero(falls + aperture > stop)[0]
        chosen += list(np.flatnonzero((rises > falls[on + latency]) & (rises < falls[off + latency])))
    return sorted(chosen)


def output_wave(indices, high=None, shift=DELAY):
    rises, falls = reference_edges()
    out_rises = rises[indices] + shift
    out_falls = falls[indices] + shift if high is None else out_rises + high
    return wave(out_rises, out_falls)


def signals(output, windows=WINDOWS):
    rises, falls = reference_edges()
    return {"v(clkraw)": wave(rises, falls), "v(clkout)": output, "v(clkout_en)": enable_wave(windows)}


# -----------------------------------------------------------------------------
# The ideal gate
# -----------------------------------------------------------------------------

def test_ideal_output_has_no_error_and_four_pulses_a_window():
    indices = ideal_pulses(WINDOWS)
    assert len(indices) == 4 * len(WINDOWS)
    figures = gatebench.judge(GRID, signals(output_wave(indices)), VDD)
    assert figures["edge_errors"] == 0
    assert figures["windows"] == len(WINDOWS)
    assert figures["gate_delay_ps"] == pytest.approx(DELAY * 1e12, abs=0.5)
    assert figures["shortest_pulse_pct"] == pytest.approx(50.0, abs=0.5)


def test_fitted_aperture_lies_near_the_true_one():
    figures = gatebench.judge(GRID, signals(output_wave(ideal_pulses(WINDOWS))), VDD)
    # the six window phases are 25 ps apart, which bounds the fit
    assert abs(figures["aperture_ps"] - APERTURE * 1e12) < 13


def test_missing_pulse_counts_two_edges():
    indices = ideal_pulses(WINDOWS)
    del indices[6]
    figures = gatebench.judge(GRID, signals(output_wave(indices)), VDD)
    assert figures["edge_errors"] == 2


def test_extra_pulse_in_a_closed_stretch_counts_two_edges():
    indices = ideal_pulses(WINDOWS)
    extra = indices[3] + 3
    assert extra not in indices
    figures = gatebench.judge(GRID, signals(output_wave(sorted(indices + [extra]))), VDD)
    assert figures["edge_errors"] == 2


def test_a_whole_cycle_of_extra_latency_is_not_fitted_away():
    figures = gatebench.judge(GRID, signals(output_wave(ideal_pulses(WINDOWS, latency=2))), VDD)
    assert figures["edge_errors"] > 0


def test_cut_pulse_is_extra_and_missing_and_sets_the_shortest_pulse():
    indices = ideal_pulses(WINDOWS)
    rises, falls = reference_edges()
    out_rises = rises[indices] + DELAY
    out_falls = falls[indices] + DELAY
    out_falls[0] = out_rises[0] + 0.3 * T
    figures = gatebench.judge(GRID, signals(wave(out_rises, out_falls)), VDD)
    assert figures["edge_errors"] == 4
    assert figures["shortest_pulse_pct"] == pytest.approx(30.0, abs=0.5)


@pytest.mark.parametrize("rise_late, fall_late, first", [
    (16e-12, 10e-12, 1), (10e-12, 16e-12, 1), (16e-12, 10e-12, 9), (10e-12, 16e-12, 9)])
def test_shortest_pulse_takes_the_shorter_of_high_and_low(rise_late, fall_late, first):
    # a late rise shortens that high pulse, a late fall shortens the low after it
    indices = ideal_pulses(WINDOWS)
    rises, falls = reference_edges()
    out_rises = rises[indices] + DELAY
    out_falls = falls[indices] + DELAY
    out_rises[first] += rise_late
    out_falls[10 - first] += fall_late
    pulses = gatebench.pulses(GRID, wave(out_rises, out_falls), VDD / 2)
    expected = T / 2 - max(rise_late, fall_late)
    assert gatebench.shortest_pulse(pulses, WINDOWS) == pytest.approx(expected, abs=0.3e-12)


# -----------------------------------------------------------------------------
# Runts and inputs
# -----------------------------------------------------------------------------

def test_runt_that_misses_ninety_percent_counts_its_edges():
    indices = ideal_pulses(WINDOWS)
    output = output_wave(indices)
    bump = (GRID > 1.5e-9) & (GRID < 1.56e-9)
    output[bump] = 0.6 * VDD
    assert gatebench.runt_edges(GRID, output, VDD) == 2
    assert gatebench.runt_edges(GRID, output_wave(indices), VDD) == 0


def test_window_pairs_rise_with_following_fall():
    pairs = gatebench.windows(GRID, enable_wave(WINDOWS), VDD / 2)
    assert len(pairs) == len(WINDOWS)
    assert pairs[2][0] == pytest.approx(WINDOWS[2][0], abs=0.1e-12)
    assert pairs[2][1] == pytest.approx(WINDOWS[2][1], abs=0.1e-12)


def test_enable_that_never_rises_fails():
    with pytest.raises(MeasurementError):
        gatebench.windows(GRID, np.zeros_like(GRID), VDD / 2)


def test_enable_that_never_falls_fails():
    level = np.where(GRID > 2e-9, VDD, 0.0)
    with pytest.raises(MeasurementError):
        gatebench.windows(GRID, level, VDD / 2)


def test_missing_vector_fails():
    data = signals(output_wave(ideal_pulses(WINDOWS)))
    del data["v(clkout)"]
    with pytest.raises(MeasurementError):
        gatebench.judge(GRID, data, VDD)


def test_garbled_vector_fails():
    data = signals(output_wave(ideal_pulses(WINDOWS)))
    data["v(clkout)"][100] = np.nan
    with pytest.raises(MeasurementError):
        gatebench.judge(GRID, data, VDD)


def test_output_that_never_rises_fails():
    with pytest.raises(MeasurementError):
        gatebench.judge(GRID, signals(np.zeros_like(GRID)), VDD)


# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------

def test_sweep_covers_every_phase_once():
    events = gatebench.enable_points()
    opens = [time for time, value in events if value == 1][1:-1]
    assert len(opens) == gatebench.PHASES
    phases = np.sort(np.round(((np.array(opens) - gatebench.SWEEP_AT) % gatebench.PERIOD)
                              / (gatebench.PERIOD / gatebench.PHASES)))
    assert list(phases) == list(range(gatebench.PHASES))
