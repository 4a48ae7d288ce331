# ============================================================================
# test_divbench.py  Schedule, counting and sweep of the divider bench
# ============================================================================

import numpy as np
import pytest

from flotik import divbench
from flotik.corner import Corner
from flotik.divbench import MODULI, PERIODS, Segment, Step
from flotik.measure import MeasurementError

VDD = 0.7
FREQUENCY = 7e9
DELAY = 85e-12                 # input edge to div rise
GRID_STEP = 1e-12


# ----------------------------------------------------------------------------
# Synthetic divider output
# ----------------------------------------------------------------------------

def div_wave(segments, frequency, lengths=None, delay=DELAY):
    """div rising one input period after each release, then after each of lengths (input periods)."""
    stop = segments[-1].stop
    time = np.arange(0.0, stop, GRID_STEP)
    rises, falls = [], []
    for segment in segments:
        periods = lengths.get(segment.modulus) if lengths else None
        periods = periods or [2 * segment.modulus] * (PERIODS + 1)
        first = np.ceil(segment.release * frequency) + 1
        edges = first + np.concatenate([[0], np.cumsum(periods)])
        for edge, length in zip(edges, list(periods) + [periods[-1]]):
            rise = edge / frequency + delay
            if rise < segment.stop:
                rises.append(rise)
                falls.append(min(rise + length / 2 / frequency, segment.stop - 1e-12))
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level[(time >= rise) & (time < fall)] = VDD
    return time, level


def step_results(frequency, lengths=None):
    segments = divbench.schedule(frequency)
    time, div = div_wave(segments, frequency, lengths)
    return divbench.judge_step(time, div, VDD, frequency, segments)


# ----------------------------------------------------------------------------
# Schedule and deck
# ----------------------------------------------------------------------------

def test_schedule_has_one_segment_a_modulus_back_to_back():
    segments = divbench.schedule(FREQUENCY)
    assert [segment.modulus for segment in segments] == list(MODULI)
    assert segments[0].start == pytest.approx(divbench.START)
    for before, after in zip(segments, segments[1:]):
        assert after.start == pytest.approx(before.stop)
    for segment in segments:
        assert segment.release - segment.start == pytest.approx(divbench.RESET_HOLD)
        cycles = (segment.stop - segment.release) * FREQUENCY
        assert cycles == pytest.approx(2 * segment.modulus * PERIODS + 2 * divbench.LEAD_CYCLES)


def test_modulus_bits_are_binary_most_significant_first():
    assert divbench.modulus_bits(5) == [0, 1, 0, 1]
    assert divbench.modulus_bits(10) == [1, 0, 1, 0]
    # m2 is the complement of m3 for every modulus, as divcnt needs
    for modulus in MODULI:
        bits = divbench.modulus_bits(modulus)
        assert bits[1] == 1 - bits[0]
    for wrong in (4, 11):
        with pytest.raises(ValueError):
            divbench.modulus_bits(wrong)


def corner(process):
    return Corner(process, process, VDD, 25.0, {"rscale": 1, "cscale": 1, "wire": 1},
                  header="header.spice", netlist="cells.spice")


def test_deck_drives_the_pins_and_caps_the_step_at_ff():
    segments = divbench.schedule(FREQUENCY)
    text = divbench.deck(corner("tt"), FREQUENCY, segments)
    assert "xdivbuf vdd 0 run ringp ringn divclk outbuf" in text
    assert "xdiv vdd 0 divclk rstb m3 m2 m1 m0 div divb divider" in text
    assert "rringp sp ringp 100" in text and "xrstb_inv2 rstb_mid rstb vddb 0 bench_inv" in text
    assert f"{1 / FREQUENCY / divbench.STEPS_A_CYCLE:.3e}" in text
    fast = divbench.deck(corner("ff"), 6e9, divbench.schedule(6e9))
    assert f" 0 {divbench.FF_MAX_STEP:.3e}" in fast
    assert divbench.max_step(corner("ss"), 6e9) == pytest.approx(1 / 6e9 / 20)


# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

def test_exact_counts_pass_at_every_modulus():
    counted = step_results(FREQUENCY)
    assert set(counted) == set(MODULI)
    for modulus, periods in counted.items():
        assert periods == pytest.approx([2 * modulus] * PERIODS, abs=0.02)
        assert divbench.counts_exactly(periods, modulus)


@pytest.mark.parametrize("index", range(PERIODS))
def test_one_lost_input_edge_in_any_period_fails(index):
    lengths = [18] * (PERIODS + 1)
    lengths[index] = 17
    counted = step_results(FREQUENCY, {9: lengths})
    assert counted[9][index] == pytest.approx(17, abs=0.02)
    assert not divbench.counts_exactly(counted[9], 9)
    assert all(divbench.counts_exactly(counted[m], m) for m in MODULI if m != 9)


def test_half_the_modulus_fails():
    counted = step_results(FREQUENCY, {10: [10] * (PERIODS + 1)})
    assert not divbench.counts_exactly(counted[10], 10)


def test_an_edge_before_the_release_is_not_counted():
    segment = Segment(5, 1e-9, 1.2e-9, 6e-9)
    rises = np.concatenate([[1.1e-9], 1.3e-9 + 10 / FREQUENCY * np.arange(PERIODS + 1)])
    assert divbench.count_segment(rises, segment, FREQUENCY) == pytest.approx([10] * PERIODS)


def test_too_few_edges_count_as_a_miscount():
    segment = Segment(10, 1e-9, 1.2e-9, 10e-9)
    rises = np.array([1.3e-9, 1.3e-9 + 20 / FREQUENCY])
    assert divbench.count_segment(rises, segment, FREQUENCY) is None
    assert not divbench.counts_exactly(None, 10)


def test_a_garbled_waveform_fails():
    segments = divbench.schedule(FREQUENCY)
    time, div = div_wave(segments, FREQUENCY)
    div[len(div) // 2] = np.nan
    with pytest.raises(MeasurementError):
        divbench.judge_step(time, div, VDD, FREQUENCY, segments)
    with pytest.raises(MeasurementError):
        divbench.judge_step(time[:1], div[:1], VDD, FREQUENCY, segments)


@pytest.mark.parametrize("bad", [5, 10])
def test_a_step_fails_whichever_modulus_miscounts(bad):
    counted = {modulus: np.full(PERIODS, 2.0 * modulus) for modulus in MODULI}
    counted[bad] = np.array([2.0 * bad - 1] + [2.0 * bad] * (PERIODS - 1))
    step = Step(FREQUENCY, counted, 0.0)
    assert not step.passed
    assert step.failures() == [bad]


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def fake_steps(limit):
    tried = []

    def measure_step(frequency):
        tried.append(frequency)
        good = frequency <= limit
        counted = {modulus: np.full(PERIODS, 2.0 * modulus + (0 if good else 1)) for modulus in MODULI}
        return Step(frequency, counted, 0.0)
    return measure_step, tried


def test_sweep_stops_at_the_first_miscount():
    measure_step, tried = fake_steps(7.6e9)
    fmax, miscounted = divbench.sweep(measure_step, ceiling=20e9)
    assert fmax == pytest.approx(7.5e9) and miscounted
    assert tried == pytest.approx([6.0e9, 6.75e9, 7.5e9, 8.25e9])


def test_sweep_ends_at_the_first_step_at_or_past_the_ceiling():
    measure_step, tried = fake_steps(20e9)
    fmax, miscounted = divbench.sweep(measure_step, ceiling=7.0e9)
    assert fmax == pytest.approx(7.5e9) and not miscounted
    assert tried == pytest.approx([6.0e9, 6.75e9, 7.5e9])
    measure_step, tried = fake_steps(20e9)
    fmax, _ = divbench.sweep(measure_step, ceiling=6.75e9)
    assert fmax == pytest.approx(6.75e9)


def test_sweep_falls_below_the_start_when_the_start_miscounts():
    measure_step, tried = fake_steps(4.6e9)
    fmax, miscounted = divbench.sweep(measure_step, ceiling=7.0e9)
    assert fmax == pytest.approx(4.5e9) and miscounted
    assert tried == pytest.approx([6.0e9, 5.25e9, 4.5e9])


def test_sweep_fails_when_no_step_counts():
    measure_step, _ = fake_steps(1e9)
    with pytest.raises(MeasurementError):
        divbench.sweep(measure_step, ceiling=7.0e9)
