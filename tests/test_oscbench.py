# ============================================================================
# test_oscbench.py  Point plan, settling and range figures of the osc bench
# ============================================================================

import numpy as np
import pytest

from flotik import oscbench
from flotik.measure import MeasurementError
from flotik.oscbench import BANDS, SWEEP_BANDS, SWEEP_CODES, TOP_CODE, Point, Segment

CASES = oscbench.ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Point plan and deck
# ----------------------------------------------------------------------------

def test_point_order_covers_every_figure():
    order = oscbench.point_order()
    assert len(order) == len(set(order)) == 2 * BANDS + len(SWEEP_BANDS) * (len(SWEEP_CODES) - 2)
    for band in range(BANDS):
        assert (band, 0) in order and (band, TOP_CODE) in order
    for band in SWEEP_BANDS:
        for code in SWEEP_CODES:
            assert (band, code) in order


def test_point_order_starts_at_code_0_and_steps_the_dac_down_once_a_group():
    order = oscbench.point_order()
    assert order[0] == (0, 0)
    dac_steps = [index for index in range(1, len(order)) if order[index][1] != order[index - 1][1]]
    assert len(dac_steps) == len(SWEEP_CODES) - 1
    # every group runs upward from band 0
    for index in dac_steps:
        assert order[index][0] == 0
    codes = [code for _, code in order]
    assert codes[:BANDS] == [0] * BANDS
    assert codes[BANDS:] == sorted(codes[BANDS:], reverse=True)
    assert codes[BANDS] == TOP_CODE


def test_schedule_is_contiguous_and_longer_after_a_dac_step():
    segments = oscbench.schedule([(0, 256), (1, 256), (1, 128), (7, 128)])
    for before, after in zip(segments, segments[1:]):
        assert after.start == pytest.approx(before.stop)
    lengths = [segment.stop - segment.start for segment in segments]
    assert lengths[2] - lengths[1] > oscbench.allowance("dac", 128) - oscbench.NEAR_SETTLE - 0.2e-9
    assert segments[0].start == pytest.approx(oscbench.RUN_RISE)


def test_step_out_of_code_0_waits_for_the_wake():
    segments = oscbench.schedule([(15, 0), (0, TOP_CODE), (0, 896)])
    assert [s.kind for s in segments] == ["first", "wake", "dac"]
    assert segments[1].stop - segments[1].start == pytest.approx(
        oscbench.WAKE_SETTLE + 4 * oscbench.slow_period(0, TOP_CODE))
    assert segments[2].stop - segments[2].start == pytest.approx(
        oscbench.allowance("dac", 896) + 4 * oscbench.slow_period(0, 896))


def test_dac_allowance_grows_towards_the_low_codes():
    settles = [oscbench.allowance("dac", code) for code in (896, 640, 512, 384, 256, 128, 0)]
    assert settles == sorted(settles)
    assert oscbench.allowance("dac", 896) == pytest.approx(2.8e-9)
    assert oscbench.allowance("dac", 256) == pytest.approx(6.3e-9)
    assert oscbench.allowance("dac", 128) == pytest.approx(9.5e-9)
    with pytest.raises(KeyError):
        oscbench.allowance("sideways", 512)


def test_step_kinds():
    assert oscbench.step_kind(None, 0, 0) == "first"
    assert oscbench.step_kind((0, 0), 1, 0) == "near"
    assert oscbench.step_kind((1, 0), 2, 0) == "near"          # two bits
    assert oscbench.step_kind((3, 0), 4, 0) == "far"           # three bits
    assert oscbench.step_kind((2, 0), 0, 0) == "far"
    assert oscbench.step_kind((15, 0), 0, TOP_CODE) == "wake"
    assert oscbench.step_kind((15, 384), 0, 256) == "dac"
    assert oscbench.step_kind((15, 256), 0, 128) == "dac"


def test_loose_bands_get_one_period_less_and_the_edge_precision():
    order = [(0, TOP_CODE), (1, TOP_CODE), (2, TOP_CODE), (7, TOP_CODE)]
    segments = oscbench.schedule(order, loose_bands={1, 2})
    lengths = [segment.stop - segment.start for segment in segments]
    assert lengths[0] == pytest.approx(oscbench.FIRST_SETTLE + 4 * oscbench.slow_period(0, TOP_CODE))
    assert lengths[1] == pytest.approx(oscbench.NEAR_SETTLE + 3 * oscbench.slow_period(1, TOP_CODE))
    assert lengths[2] == pytest.approx(oscbench.NEAR_SETTLE + 3 * oscbench.slow_period(2, TOP_CODE))
    assert lengths[3] == pytest.approx(oscbench.FAR_SETTLE + 4 * oscbench.slow_period(7, TOP_CODE))
    assert [s.precision for s in segments] == [oscbench.SWEEP, oscbench.EDGE_POINT, oscbench.EDGE_POINT,
                                               oscbench.SWEEP]
    assert [s.kind for s in segments] == ["first", "near", "near", "far"]
    # without loose bands every point is a sweep point
    assert all(s.precision == oscbench.SWEEP for s in oscbench.schedule(order))


def test_bench_run_covers_the_rows_in_less_time():
    sweep = set(SWEEP_BANDS)
    order = oscbench.point_order(sweep)
    loose = set(range(BANDS)) - sweep
    segments = oscbench.schedule(order, loose)
    assert {(s.band, s.code) for s in segments if s.precision == oscbench.SWEEP} == \
        {(band, code) for band in SWEEP_BANDS for code in SWEEP_CODES}
    assert segments[-1].stop < oscbench.schedule(order)[-1].stop


def test_slow_period_at_the_corners_of_the_plan():
    assert oscbench.slow_period(0, 0) == pytest.approx(1 / 1.55e9)
    assert oscbench.slow_period(15, TOP_CODE) == pytest.approx(1 / (1.55e9 * 3.5 ** 0.80 * 1.23))
    assert oscbench.slow_period(15, TOP_CODE) < oscbench.slow_period(15, 0) < oscbench.slow_period(0, 0)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_slow_period_covers_every_measured_point(name):
    points = oscbench.read_table(CASES / f"osc_points_{name}.txt")
    assert len(points) == 4 * len(oscbench.point_order())
    for point in points:
        assert 1 / point.frequency < oscbench.slow_period(point.band, point.code), point


def test_deck_drives_every_static_pin_through_100_ohm_and_has_no_shunt():
    corner = oscbench.corners.Corner("tt", "tt", 0.7, 25, {}, "header.spice", "cells.spice")
    segments = oscbench.schedule([(0, 0), (5, 0), (5, 1023)])
    text = oscbench.deck(corner, 2, segments, segments[-1].stop)
    assert "rshunt" not in text
    assert " klu" in text
    ff = oscbench.corners.Corner("ff", "ff", 0.735, -40, {}, "header.spice", "cells.spice")
    assert " klu" not in oscbench.deck(ff, 2, segments, segments[-1].stop)
    assert text.splitlines()[-3].split()[-1] == f"{oscbench.MAX_STEP:.3e}"
    assert ".include header.spice" in text and ".include cells.spice" in text and "ring.sp" in text
    # b2 and b0 rise at the band step, every DAC bit at the DAC step
    for pin in ("b2", "b0", *(f"d{bit}" for bit in range(10))):
        source = next(line for line in text.splitlines() if line.startswith(f"v{pin}_src "))
        assert source.count("{vdd}") == 1, source
        assert f"r{pin}_src {pin}_src {pin} 100" in text
    # the only bench devices are the clock root and the div2 input inverter
    assert "bench_drive" not in text
    assert sum(line.startswith("N") for line in text.splitlines()) == 4
    # gain code 2 holds g1 high and g0 low; run rises once
    assert "vg1_src g1_src 0 pwl(0.000000e+00 {vdd})" in text
    assert "vg0_src g0_src 0 pwl(0.000000e+00 0)" in text
    run = next(line for line in text.splitlines() if line.startswith("vrun_src "))
    assert run.count("{vdd}") == 1


# ----------------------------------------------------------------------------
# Settling and frequency of one segment
# ----------------------------------------------------------------------------

def test_settled_index_finds_the_end_of_a_decay():
    values = [1.10, 1.05, 1.02, 1.001, 1.0, 1.0005, 0.9995, 1.0]
    assert oscbench.settled_index(values, 2e-3) == 3
    assert oscbench.settled_index(values, 2e-3, minimum=6) is None
    assert oscbench.settled_index([0.300, 0.2995, 0.3004], 1e-3, relative=False, minimum=3) == 0


def test_settled_index_refuses_garbage():
    with pytest.raises(MeasurementError):
        oscbench.settled_index([1.0, float("nan"), 1.0], 1e-3)


def ring_wave(f_before, f_after, step, stop, settle=0.3e-9, points=40000):
    """Differential ring output whose frequency moves from f_before to f_after after step."""
    time = np.linspace(0, stop, points)
    rate = np.where(time < step, f_before,
                    f_after + (f_before - f_after) * np.exp(-(time - step) / (settle / 5)))
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))])
    return time, 0.2 * np.sin(2 * np.pi * phase)


def test_measure_segment_gives_the_settled_frequency():
    time, wave = ring_wave(3.0e9, 3.3e9, 2e-9, 6e-9)
    vload = np.full_like(time, 0.3)
    current = np.full_like(time, -2e-3)
    segment = Segment(5, 0, 2e-9, 6e-9)
    frequency, settle, cycles, ring_ma, spare = oscbench.measure_segment(time, wave, vload, current, segment)
    assert frequency == pytest.approx(3.3e9, rel=2e-4)
    assert 0.1e-9 < settle < 1.0e-9
    assert cycles >= oscbench.MIN_CYCLES
    assert ring_ma == pytest.approx(2.0)
    # the window's third settled edge lies settle + 3 periods after the start
    assert spare == pytest.approx(segment.stop - segment.start - settle - 3 / 3.3e9, abs=2e-12)


def test_measure_segment_takes_the_last_cycles_of_a_slow_tail():
    # a 1 ns tail passes the settling test while the frequency is still
    # 0.3% low; the last three cycles lie within 0.01% of the end
    time, wave = ring_wave(3.0e9, 3.3e9, 2e-9, 10e-9, settle=5e-9, points=80000)
    zeros = np.zeros_like(time)
    frequency, settle, cycles, _, _ = oscbench.measure_segment(time, wave, zeros, zeros, Segment(5, 0, 2e-9, 10e-9))
    assert frequency == pytest.approx(3.3e9, rel=1e-4)
    assert cycles > oscbench.MIN_CYCLES
    assert settle < 6e-9


def test_measure_segment_waits_for_vload():
    time, wave = ring_wave(3.0e9, 3.0e9, 2e-9, 6e-9)
    vload = np.where(time < 4e-9, 0.32, 0.30)
    segment = Segment(5, 0, 2e-9, 6e-9)
    _, settle, _, _, _ = oscbench.measure_segment(time, wave, vload, np.zeros_like(time), segment)
    assert settle > 2e-9 - 1 / 3e9


def test_measure_segment_waits_for_vbc():
    time, wave = ring_wave(3.0e9, 3.0e9, 2e-9, 6e-9)
    vbc = np.where(time < 4.5e-9, 0.20, 0.22)
    segment = Segment(5, 512, 2e-9, 6e-9)
    _, early, _, _, _ = oscbench.measure_segment(time, wave, np.zeros_like(time), np.zeros_like(time), segment)
    _, settle, _, _, _ = oscbench.measure_segment(time, wave, np.zeros_like(time), np.zeros_like(time), segment, vbc)
    assert early < 0.5e-9
    assert settle > 2.5e-9 - 1 / 3e9
    # at code 0 vbc is below the reference threshold and is not waited for
    _, at_zero, _, _, _ = oscbench.measure_segment(time, wave, np.zeros_like(time), np.zeros_like(time),
                                                Segment(5, 0, 2e-9, 6e-9), vbc)
    assert at_zero < 0.5e-9


def drifting_wave(period, drift, stop, points=60000):
    """Differential output whose period grows by drift (relative) every cycle."""
    time = np.linspace(0, stop, points)
    edges = [0.0]
    while edges[-1] < stop:
        edges.append(edges[-1] + period * (1 + drift) ** len(edges))
    edges = np.array(edges)
    index = np.searchsorted(edges, time, side="right") - 1
    phase = index + (time - edges[index]) / (edges[index + 1] - edges[index])
    return time, 0.2 * np.sin(2 * np.pi * phase)


def test_edge_precision_accepts_a_drift_that_the_sweep_precision_refuses():
    # 0.3% a cycle: the last two periods lie within 0.5% of their mean, and no
    # three periods lie within 0.2% of theirs
    time, wave = drifting_wave(1 / 3e9, 3e-3, 4e-9)
    zeros = np.zeros_like(time)
    loose = Segment(3, 0, 0.1e-9, 4e-9, "near", oscbench.EDGE_POINT)
    frequency, _, cycles, _, _ = oscbench.measure_segment(time, wave, zeros, zeros, loose)
    assert cycles >= 2
    assert frequency == pytest.approx(3e9 / 1.003 ** 10, rel=0.01)
    with pytest.raises(MeasurementError):
        oscbench.measure_segment(time, wave, zeros, zeros, Segment(3, 0, 0.1e-9, 4e-9, "near", oscbench.SWEEP))


def test_edge_precision_needs_two_cycles_and_the_sweep_precision_three():
    time, wave = ring_wave(3.0e9, 3.0e9, 0.0, 2.0e-9)
    zeros = np.zeros_like(time)
    # three rising edges after the start, so two cycles
    segment = Segment(3, 0, 0.05e-9, 0.05e-9 + 3.2 / 3e9)
    with pytest.raises(MeasurementError):
        oscbench.measure_segment(time, wave, zeros, zeros, segment)
    _, _, cycles, _, _ = oscbench.measure_segment(time, wave, zeros, zeros, segment, precision=oscbench.EDGE_POINT)
    assert cycles == 2


def test_settle_summary_picks_the_longest_settle_and_least_spare_in_either_order():
    near = [Segment(1, 0, 0, 1e-9, "near"), Segment(2, 0, 1e-9, 2e-9, "near")]
    dac = Segment(0, 512, 2e-9, 5e-9, "dac")
    rows = [(near[0], 0.4e-9, 0.30e-9), (near[1], 0.7e-9, 0.10e-9), (dac, 2.0e-9, 0.5e-9)]
    for measured in (rows, rows[::-1]):
        summary = oscbench.settle_summary(measured)
        assert summary["near"] == (2, pytest.approx(0.7e-9), pytest.approx(0.10e-9))
        assert summary["dac"] == (1, pytest.approx(2.0e-9), pytest.approx(0.5e-9))
    # longest settle and least spare from different points
    mixed = [(near[0], 0.9e-9, 0.05e-9), (near[1], 0.2e-9, 0.4e-9)]
    assert oscbench.settle_summary(mixed)["near"] == (2, pytest.approx(0.9e-9), pytest.approx(0.05e-9))
    assert oscbench.settle_summary([]) == {}


def test_measure_segment_refuses_a_short_segment():
    time, wave = ring_wave(3.0e9, 2.0e9, 2e-9, 3.2e-9, settle=1e-9)
    segment = Segment(5, 0, 2e-9, 3.2e-9)
    with pytest.raises(MeasurementError):
        oscbench.measure_segment(time, wave, np.zeros_like(time), np.zeros_like(time), segment)


def test_measure_segment_refuses_a_stopped_ring():
    time = np.linspace(0, 6e-9, 1000)
    wave = np.full_like(time, 0.05)
    with pytest.raises(MeasurementError) as refused:
        oscbench.measure_segment(time, wave, wave, wave, Segment(0, 0, 1e-9, 6e-9))
    assert not isinstance(refused.value, oscbench.Unsettled)


def test_an_unsettled_point_carries_the_frequency_of_its_last_cycles():
    # 0.3% a cycle never settles to 0.2%; the last three cycles of the
    # segment give the frequency, and the ring current comes with them
    time, wave = drifting_wave(1 / 3e9, 3e-3, 4e-9)
    current = np.full_like(time, -1.5e-3)
    segment = Segment(3, 0, 0.1e-9, 4e-9, "near", oscbench.SWEEP)
    with pytest.raises(oscbench.Unsettled) as late:
        oscbench.measure_segment(time, wave, np.zeros_like(time), current, segment)
    edges = oscbench.crossings(time, wave, 0.0, "rise")
    edges = edges[(edges > segment.start) & (edges < segment.stop)]
    assert late.value.frequency == pytest.approx(3 / (edges[-1] - edges[-4]), rel=1e-9)
    # the drift lowers the frequency, so the last cycles lie below the first
    assert late.value.frequency < 1 / (edges[1] - edges[0])
    assert late.value.ring_ma == pytest.approx(1.5)


def test_a_segment_that_ends_while_the_ring_slews_is_an_unsettled_point():
    # 3 GHz to 2 GHz with a 0.4 ns time constant, cut 1.8 ns after the step:
    # the last three cycles still run above the final frequency
    time, wave = ring_wave(3.0e9, 2.0e9, 2e-9, 6e-9, settle=2e-9)
    with pytest.raises(oscbench.Unsettled) as late:
        oscbench.measure_segment(time, wave, np.zeros_like(time), np.zeros_like(time), Segment(5, 0, 2e-9, 3.8e-9))
    assert 2.1e9 < late.value.frequency < 2.5e9


# ----------------------------------------------------------------------------
# Range figures
# ----------------------------------------------------------------------------

def model_points(base=(2.0e9, 2.0e9, 2.0e9, 2.0e9), span=(0.30, 0.35, 0.40, 0.45), curve=0.0, bands=None):
    """Tail of 6 + band units, frequency rising with code by span, bent by curve."""
    points = []
    for gain in range(4):
        for band in range(BANDS):
            for code in SWEEP_CODES:
                x = code / TOP_CODE
                frequency = base[gain] * (6 + band) / 6 * (1 + span[gain] * x + curve * x * x)
                points.append(Point(gain, band if bands is None else bands[band], code, frequency, 1e-9, 4, 1.0))
    return points


def test_figures_of_a_known_ring():
    figures = oscbench.figures(model_points())
    assert figures["fmin_ghz"] == pytest.approx(2.0)
    assert figures["fmax_ghz"] == pytest.approx(2.0 * 21 / 6 * 1.30)
    # worst overlap at band 0 and gain code 0: 1 - 1 / (6 * 0.30)
    assert figures["overlap_pct"] == pytest.approx((1 - 1 / (6 * 0.30)) * 100)
    # smallest band step from band 14 to 15: 21 / 20
    assert figures["band_step_pct"] == pytest.approx(5.0)
    assert figures["krel_spread_pct"] == pytest.approx(0.0, abs=1e-9)


def test_figures_pick_the_worst_gain_code_in_either_order():
    high_first = oscbench.figures(model_points(base=(2.2e9, 2.0e9, 2.0e9, 2.1e9), span=(0.45, 0.40, 0.35, 0.30)))
    high_last = oscbench.figures(model_points(base=(2.1e9, 2.0e9, 2.0e9, 2.2e9), span=(0.30, 0.35, 0.40, 0.45)))
    for figures in (high_first, high_last):
        assert figures["fmin_ghz"] == pytest.approx(2.2)
        assert figures["fmax_ghz"] == pytest.approx(2.0 * 21 / 6 * 1.35)
        assert figures["overlap_pct"] == pytest.approx((1 - 1 / (6 * 0.30)) * 100)


def test_spread_of_a_bent_tuning_curve():
    # f = f0 (1 + s x + c x^2): a chord slope is the derivative at its middle
    span, curve = 0.30, -0.10
    figures = oscbench.figures(model_points(span=(span,) * 4, curve=curve))
    middles = [(a + b) / 2 / TOP_CODE for a, b in zip(SWEEP_CODES, SWEEP_CODES[1:])]
    slopes = [span + 2 * curve * x for x in middles]
    assert figures["krel_spread_pct"] == pytest.approx((max(slopes) / min(slopes) - 1) * 100, rel=1e-9)
    assert figures["krel_spread_pct"] > 100
    # bent the other way, the largest slope is at the top
    upward = oscbench.figures(model_points(span=(span + 2 * curve,) * 4, curve=-curve))
    slopes = [span + 2 * curve - 2 * curve * x for x in middles]
    assert upward["krel_spread_pct"] == pytest.approx((max(slopes) / min(slopes) - 1) * 100, rel=1e-9)


def test_swapped_band_legs_fail_the_band_step():
    order = list(range(BANDS))
    order[1], order[2] = order[2], order[1]
    figures = oscbench.figures(model_points(bands=order))
    assert figures["band_step_pct"] < 0


def test_figures_refuse_a_missing_point():
    points = [point for point in model_points() if not (point.gain == 1 and point.band == 9 and point.code == 0)]
    with pytest.raises(MeasurementError):
        oscbench.figures(points)


def test_figures_refuse_a_flat_or_falling_sweep():
    points = model_points()
    for point in points:
        if point.band == 7 and point.gain == 3 and point.code == 512:
            point.frequency *= 0.7
    with pytest.raises(MeasurementError):
        oscbench.figures(points)


def test_figures_refuse_a_nan_frequency():
    points = model_points()
    points[10].frequency = float("nan")
    with pytest.raises(MeasurementError):
        oscbench.figures(points)


# ----------------------------------------------------------------------------
# Point table
# ----------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    points = model_points()[:20]
    oscbench.write_table(points, tmp_path / "osc_points.txt")
    again = oscbench.read_table(tmp_path / "osc_points.txt")
    assert [(p.gain, p.band, p.code) for p in again] == [(p.gain, p.band, p.code) for p in points]
    assert again[5].frequency == pytest.approx(points[5].frequency, rel=1e-6)


def test_garbled_table_fails():
    with pytest.raises(MeasurementError):
        oscbench.read_table(CASES / "osc_points_garbled.txt")


def test_empty_or_missing_table_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("# gain band code frequency_ghz settle_ns cycles ring_ma\n")
    with pytest.raises(MeasurementError):
        oscbench.read_table(tmp_path / "empty.txt")
    with pytest.raises(FileNotFoundError):
        oscbench.read_table(tmp_path / "missing.txt")


# ----------------------------------------------------------------------------
# Drift with held codes
# ----------------------------------------------------------------------------

def sweep(band, low, high, gain=0):
    return [Point(gain, band, code, low + (high - low) * code / TOP_CODE, 1e-9, 4, 1.0)
            for code in oscbench.DRIFT_CODES]


def test_target_code_interpolates():
    points = sweep(9, 4.6e9, 5.4e9)
    assert oscbench.target_code(points, 9, 5.0e9) == pytest.approx(TOP_CODE / 2)
    assert oscbench.target_code(points, 9, 4.6e9) == pytest.approx(0)


def test_target_code_outside_the_range_is_none():
    points = sweep(9, 4.6e9, 5.4e9)
    assert oscbench.target_code(points, 9, 5.5e9) is None
    assert oscbench.target_code(points, 9, 4.5e9) is None


def test_target_code_refuses_a_falling_or_missing_band():
    with pytest.raises(MeasurementError):
        oscbench.target_code(sweep(9, 5.4e9, 4.6e9), 9, 5.0e9)
    with pytest.raises(MeasurementError):
        oscbench.target_code(sweep(9, 4.6e9, 5.4e9), 3, 5.0e9)


def krel_points(values):
    """Band 8 at the two K_rel codes for each gain code, K_rel in ppm per code at 5 GHz."""
    points = []
    low, high = oscbench.KREL_CODES
    for gain, krel in enumerate(values):
        f_low = 5.0e9
        points += [Point(gain, 8, low, f_low, 1e-9, 4, 1.0),
                   Point(gain, 8, high, f_low + krel * 1e-6 * 5.0e9 * (high - low), 1e-9, 4, 1.0)]
    return points


def test_choose_gain_in_either_order():
    assert oscbench.choose_gain(krel_points([150, 250, 420, 560]), 5.0e9)[0] == 1
    assert oscbench.choose_gain(krel_points([560, 420, 250, 150]), 5.0e9)[0] == 2
    gain, krel = oscbench.choose_gain(krel_points([150, 310, 420, 560]), 5.0e9)
    assert gain == 1 and krel == pytest.approx(310e-6)


def test_choose_band_takes_the_nearest():
    points = [Point(0, band, oscbench.SEARCH_CODE, 2.0e9 + 0.25e9 * band, 1e-9, 4, 1.0) for band in range(BANDS)]
    assert oscbench.choose_band(points, 5.0e9) == 12
    assert oscbench.choose_band(points, 2.6e9) == 2


# ----------------------------------------------------------------------------
# Solver fallback
# ----------------------------------------------------------------------------

class _FakeRun:
    cpu_seconds = 5.0


def _stopping_run(calls, message, log_text=""):
    def run(text, folder, name, stop, minutes):
        calls.append(text)
        if len(calls) == 1:
            error = oscbench.ngspice.SimulationError(f"{name}: ngspice reported '{message}'; see log")
            error.cpu_seconds, error.log_text = 7.0, log_text
            raise error
        return _FakeRun()
    return run


DECK = ".options method=trap klu\n.tran 1p 1n 0 4p\n.end\n"


def test_klu_run_stopped_on_its_time_step_is_repeated_on_sparse(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(oscbench.ngspice, "run", _stopping_run(calls, "Timestep too small"))
    run = oscbench.simulate(DECK, tmp_path, "osc_g0", 1e-9, 5)
    assert len(calls) == 2
    assert " klu" in calls[0] and " klu" not in calls[1]
    assert run.cpu_seconds == pytest.approx(12.0)


@pytest.mark.parametrize("message, deck_text", [
    ("simulation(s) aborted", DECK),
    ("Timestep too small", DECK.replace(" klu", "")),
])
def test_other_stops_and_sparse_runs_are_not_repeated(monkeypatch, tmp_path, message, deck_text):
    calls = []
    monkeypatch.setattr(oscbench.ngspice, "run", _stopping_run(calls, message))
    with pytest.raises(oscbench.ngspice.SimulationError):
        oscbench.simulate(deck_text, tmp_path, "osc_g0", 1e-9, 5)
    assert len(calls) == 1


def test_sparse_run_whose_operating_point_fails_is_repeated_on_klu(monkeypatch, tmp_path):
    calls = []
    log = "Error: The operating point could not be simulated successfully."
    monkeypatch.setattr(oscbench.ngspice, "run", _stopping_run(calls, "Error", log))
    sparse = DECK.replace(" klu", "")
    run = oscbench.simulate(sparse, tmp_path, "osc_g0", 1e-9, 5)
    assert len(calls) == 2
    assert " klu" not in calls[0]
    assert calls[1].splitlines()[0] == ".options method=trap klu"
    assert run.cpu_seconds == pytest.approx(12.0)


def test_klu_run_whose_operating_point_fails_is_not_repeated_here(monkeypatch, tmp_path):
    calls = []
    log = "Error: The operating point could not be simulated successfully."
    monkeypatch.setattr(oscbench.ngspice, "run", _stopping_run(calls, "Error", log))
    with pytest.raises(oscbench.ngspice.SimulationError):
        oscbench.simulate(DECK, tmp_path, "osc_g0", 1e-9, 5)
    assert len(calls) == 1


def test_deck_without_options_line_fails():
    with pytest.raises(MeasurementError):
        oscbench.with_klu(".tran 1p 1n\n.end\n")
