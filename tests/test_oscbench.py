# ============================================================================
# test_oscbench.py  Point plan, settling and range figures of the osc bench
# ============================================================================

import numpy as np
import pytest

from flotik import oscbench
from flotik.measure import MeasurementError
from flotik.oscbench import BANDS, GAINS, SWEEP_BANDS, SWEEP_CODES, TOP_CODE, Point, Segment

CASES = oscbench.ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Point plan and deck
# ----------------------------------------------------------------------------

def keys(visits):
    return [(visit.gain, visit.band, visit.code) for visit in visits if visit.supply == 0.0]


def test_point_order_holds_what_each_row_reads():
    order = oscbench.point_order()
    found = keys(visit for visit in order if (visit.band, visit.code) != (11, 512))
    assert len(found) == len(set(found)) == 2 * 13 + 4 * len(SWEEP_BANDS) * len(SWEEP_CODES)
    # every band's two ends at gain code 0, the sweep bands at every code and gain code
    for band in range(BANDS):
        assert (0, band, 0) in found and (0, band, TOP_CODE) in found
    for gain in range(GAINS):
        for band in SWEEP_BANDS:
            for code in SWEEP_CODES:
                assert (gain, band, code) in found
    assert not any(gain and band not in SWEEP_BANDS for gain, band, _ in found)
    # the full sweep adds every band's ends at every gain code
    full = keys(oscbench.point_order(tuple(range(GAINS)), push=False))
    assert len(full) == len(set(full)) == 4 * (2 * 13 + len(SWEEP_BANDS) * len(SWEEP_CODES))


def test_point_order_steps_the_dac_once_a_group_and_closes_code_512_with_the_pushing_pair():
    order = oscbench.point_order()
    codes = [visit.code for visit in order]
    groups = [code for index, code in enumerate(codes) if index == 0 or code != codes[index - 1]]
    assert tuple(groups) == oscbench.CODE_ORDER
    assert oscbench.CODE_ORDER[:2] == (0, TOP_CODE)
    assert list(oscbench.CODE_ORDER[1:]) == sorted(oscbench.CODE_ORDER[1:], reverse=True)
    assert order[0].code == 0
    push = [index for index, visit in enumerate(order) if (visit.band, visit.code) == (11, 512)]
    low, high = order[push[0]], order[push[1]]
    assert len(push) == 2 and push[1] == push[0] + 1
    assert (low.gain, low.band, low.code, low.supply) == (2, 11, 512, 0.0)
    assert (high.gain, high.band, high.code, high.supply) == (2, 11, 512, pytest.approx(5e-3))
    assert low.precision == high.precision == oscbench.SWEEP
    assert order[push[1] + 1].code == 384 and order[push[1] + 1].supply == 0.0
    assert order[push[0] - 1].code == 512
    # sweep points at the sweep precision, the other bands at the edge precision
    for visit in order:
        if visit.band == 11 and visit.code == 512:
            continue
        expected = oscbench.SWEEP if visit.band in SWEEP_BANDS else oscbench.EDGE_POINT
        assert visit.precision == expected, visit
    assert not [visit for visit in oscbench.point_order(push=False) if visit.band == 11 and visit.code == 512]


def test_gain_steps_move_one_pin():
    for full in ((0,), tuple(range(GAINS))):
        segments = oscbench.schedule(oscbench.point_order(full))
        for before, after in zip(segments, segments[1:]):
            if after.kind in ("gain", "gain down"):
                assert bin(before.gain ^ after.gain).count("1") == 1
                assert (before.band, before.code) == (after.band, after.code)
                assert (after.kind == "gain") == (after.gain > before.gain)


def test_gain_order_goes_round_the_gray_cycle_and_ends_where_the_next_band_starts():
    order = oscbench._gain_order({0, 1, 2, 3}, 0, following={0})
    assert order[-1] == 0
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))
    assert oscbench._gain_order({0}, 3) == [0]


def test_gain_order_switches_one_leg_on_unless_a_near_step_fixes_its_start():
    def legs_on(order):
        return sum(oscbench._legs_on(a, b) for a, b in zip(order, order[1:]))

    for current in range(GAINS):
        assert legs_on(oscbench._gain_order({0, 1, 2, 3}, current)) == 1
        assert legs_on(oscbench._gain_order({0, 1, 2, 3}, current, following={0})) == 1
    # arriving at gain code 0 by a near step, two legs must go on
    order = oscbench._gain_order({0, 1, 2, 3}, 0, near_in=True)
    assert order[0] == 0 and legs_on(order) == 2
    order = oscbench._gain_order({0, 1, 2, 3}, 2, near_in=True, following={0})
    assert order[0] == 2 and order[-1] == 0 and legs_on(order) == 1


def test_full_band_groups_run_downwards_and_sweep_groups_start_at_the_nearer_end():
    order = oscbench.point_order()
    for code in (0, TOP_CODE):
        bands = [visit.band for visit in order if visit.code == code]
        assert bands == sorted(bands, reverse=True)
    for previous, code in zip(oscbench.CODE_ORDER[1:], oscbench.CODE_ORDER[2:]):
        last = [visit.band for visit in order if visit.code == previous][-1]
        first = next(visit.band for visit in order if visit.code == code)
        assert abs(first - last) <= 4 or (code == 384 and last == 11)
    assert oscbench._band_order({0, 7, 15}, oscbench.Visit(0, 15, 0)) == [15, 7, 0]
    assert oscbench._band_order({0, 7, 15}, oscbench.Visit(0, 0, 0)) == [0, 7, 15]
    assert oscbench._band_order(set(range(BANDS)), oscbench.Visit(0, 0, 0)) == list(range(BANDS))[::-1]


def test_step_kinds():
    visit = oscbench.Visit
    assert oscbench.step_kind(None, visit(0, 0, 0)) == "first"
    assert oscbench.step_kind(visit(0, 0, 0), visit(0, 1, 0)) == "near"
    assert oscbench.step_kind(visit(0, 1, 0), visit(0, 2, 0)) == "near"          # two bits
    assert oscbench.step_kind(visit(0, 3, 0), visit(0, 4, 0)) == "far"           # three bits
    assert oscbench.step_kind(visit(0, 2, 0), visit(0, 0, 0)) == "far"
    assert oscbench.step_kind(visit(0, 6, 0), visit(1, 7, 0)) == "far"           # band and gain
    assert oscbench.step_kind(visit(0, 7, 0), visit(1, 7, 0)) == "gain"
    assert oscbench.step_kind(visit(1, 7, 0), visit(2, 7, 0)) == "gain"          # one leg off, one on
    assert oscbench.step_kind(visit(3, 7, 0), visit(2, 7, 0)) == "gain down"
    assert oscbench.step_kind(visit(2, 7, 0), visit(3, 7, 0)) == "gain"
    assert oscbench.step_kind(visit(0, 1, 0), visit(0, 0, 0)) == "near down"
    assert oscbench.step_kind(visit(0, 14, 0), visit(0, 13, 0)) == "near down"   # two bits
    assert oscbench.step_kind(visit(0, 8, 0), visit(0, 7, 0)) == "far"           # four bits
    assert oscbench.step_kind(visit(0, 5, 0), visit(1, 4, 0)) == "far"
    assert oscbench.step_kind(visit(0, 15, 0), visit(0, 0, TOP_CODE)) == "wake"
    assert oscbench.step_kind(visit(0, 15, 384), visit(0, 0, 256)) == "dac"
    assert oscbench.step_kind(visit(0, 15, 128), visit(0, 0, 512)) == "up"
    assert oscbench.step_kind(visit(1, 2, 64), visit(1, 2, 959)) == "wake"       # up from under 128
    assert oscbench.step_kind(visit(1, 2, 127), visit(1, 2, 128)) == "wake"
    assert oscbench.step_kind(visit(1, 2, 959), visit(1, 2, 64)) == "dac"
    assert oscbench.step_kind(visit(2, 11, 512), visit(2, 11, 512, supply=5e-3)) == "supply"
    with pytest.raises(ValueError):
        oscbench.step_kind(visit(2, 11, 512), visit(2, 11, 512))


def test_dac_allowance_grows_towards_the_low_codes():
    settles = [oscbench.allowance("dac", code) for code in (896, 640, 512, 384, 256, 128, 0)]
    assert settles == sorted(settles)
    assert oscbench.allowance("dac", 896) == pytest.approx(2.8e-9)
    assert oscbench.allowance("dac", 128) == pytest.approx(9.5e-9)
    with pytest.raises(KeyError):
        oscbench.allowance("sideways", 512)


def test_schedule_is_contiguous_and_sized_by_kind_precision_and_gain():
    visit = oscbench.Visit
    visits = [visit(0, 0, TOP_CODE), visit(0, 1, TOP_CODE, oscbench.EDGE_POINT), visit(3, 1, TOP_CODE),
              visit(3, 1, 128), visit(3, 9, 128)]
    segments = oscbench.schedule(visits)
    assert segments[0].start == pytest.approx(oscbench.RUN_RISE)
    for before, after in zip(segments, segments[1:]):
        assert after.start == pytest.approx(before.stop)
    lengths = [segment.stop - segment.start for segment in segments]
    sweep, edge = 2 + 2 / 8, 1.5 + 2 / 8
    slow = [oscbench.slow_period(0, TOP_CODE), oscbench.slow_period(1, TOP_CODE),
            oscbench.slow_period(1, TOP_CODE, 3), oscbench.slow_period(1, 128, 3), oscbench.slow_period(9, 128, 3)]
    assert lengths[0] == pytest.approx(oscbench.FIRST_SETTLE + sweep * slow[0])
    assert lengths[1] == pytest.approx(max(oscbench.NEAR_PERIODS[0] * slow[1], oscbench.NEAR_PERIODS[1])
                                       + edge * slow[1])
    assert lengths[2] == pytest.approx(max(oscbench.GAIN_PERIODS[0] * slow[2], oscbench.GAIN_PERIODS[1])
                                       + sweep * slow[2])
    assert lengths[3] == pytest.approx(oscbench.allowance("dac", 128) + sweep * slow[3])
    assert lengths[4] == pytest.approx(max(oscbench.FAR_PERIODS[0] * slow[4], oscbench.FAR_PERIODS[1])
                                       + sweep * slow[4])
    assert [segment.kind for segment in segments] == ["first", "near", "gain", "dac", "far"]
    assert [segment.gain for segment in segments] == [0, 0, 3, 3, 3]


def test_band_and_gain_allowances_count_periods_above_a_floor():
    assert oscbench.allowance("near", 0, 1e-9) == pytest.approx(oscbench.NEAR_PERIODS[0] * 1e-9)
    assert oscbench.allowance("near", 0, 1e-12) == pytest.approx(oscbench.NEAR_PERIODS[1])
    assert oscbench.allowance("far", 0, 1e-9) > oscbench.allowance("near", 0, 1e-9)
    assert oscbench.allowance("gain", 512, 0.4e-9) == pytest.approx(max(0.4e-9 * oscbench.GAIN_PERIODS[0],
                                                                        oscbench.GAIN_PERIODS[1]))
    assert oscbench.allowance("up", 512) == pytest.approx(oscbench.UP_SETTLE)
    assert oscbench.allowance("supply", 512) == pytest.approx(oscbench.SUPPLY_SETTLE)


def test_steps_down_and_leg_releases_wait_less_than_their_opposites():
    for period in (0.2e-9, 0.35e-9):
        assert oscbench.allowance("near down", 0, period) < oscbench.allowance("near", 0, period)
    for period in (0.2e-9, 0.35e-9, 0.65e-9):
        assert oscbench.allowance("gain down", 512, period) < oscbench.allowance("gain", 512, period)
    assert oscbench.allowance("near down", 0, 1e-12) == pytest.approx(0.65e-9)
    assert oscbench.allowance("gain down", 0, 1e-12) == pytest.approx(0.85e-9)
    assert oscbench.allowance("near down", 0, 0.6e-9) == pytest.approx(2.1 * 0.6e-9)
    assert oscbench.allowance("gain down", 0, 0.6e-9) == pytest.approx(2.1 * 0.6e-9)


def test_slow_period_at_the_corners_of_the_plan():
    assert oscbench.slow_period(0, 0) == pytest.approx(1 / 1.55e9)
    assert oscbench.slow_period(0, 0, 3) == pytest.approx(1 / 1.55e9)
    assert oscbench.slow_period(15, TOP_CODE, 3) == pytest.approx(1 / (1.55e9 * 3.5 ** 0.80 * 1.44))
    assert oscbench.slow_period(15, TOP_CODE, 3) < oscbench.slow_period(15, TOP_CODE) < oscbench.slow_period(15, 0)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_slow_period_covers_every_measured_point(name):
    points = oscbench.read_table(CASES / f"osc_points_{name}.txt")
    assert len(points) == 4 * 53
    for point in points:
        assert 1 / point.frequency < 0.95 * oscbench.slow_period(point.band, point.code, point.gain), point


def lean_deck(process="tt"):
    corner = oscbench.corners.Corner(process, process, 0.7, 25, {}, "header.spice", "cells.spice")
    visit = oscbench.Visit
    segments = oscbench.schedule([visit(0, 0, 0), visit(0, 5, 0), visit(2, 5, 1023), visit(2, 5, 1023, supply=5e-3)])
    return segments, oscbench.deck(corner, segments, segments[-1].stop)


def test_deck_drives_every_code_pin_through_the_pin_driver():
    segments, text = lean_deck()
    lines = text.splitlines()
    assert ".include header.spice" in text and ".include cells.spice" in text and "ring.sp" in text
    for pin in ("run", "b3", "b2", "b1", "b0", "g1", "g0", *(f"d{bit}" for bit in range(10))):
        assert f"r{pin}_src {pin}_src {pin}_in 100" in lines
        assert f"x{pin}_inv1 {pin}_in {pin}_mid vddb 0 bench_inv" in lines
        assert f"x{pin}_inv2 {pin}_mid {pin} vddb 0 bench_inv" in lines
    assert "ren_src en_src en 100" in lines
    # b2 and b0 rise at the band step, g1 and every DAC bit at the DAC step
    for pin in ("b2", "b0", "g1", *(f"d{bit}" for bit in range(10))):
        source = next(line for line in lines if line.startswith(f"v{pin}_src "))
        assert source.count("{vdd}") == 1, source
    b2 = next(line for line in lines if line.startswith("vb2_src "))
    step = segments[1].start + oscbench.FLOP_SKEW
    assert f"{step:.6e} 0 {step + oscbench.EDGE:.6e} {{vdd}}" in b2
    assert sum(line.startswith("N") for line in lines) == 4
    assert not any("rshunt" in line for line in lines)


def test_pin_driver_delays_a_rising_edge_by_the_flop_skew_and_not_a_falling_one():
    up = oscbench.pin_driver("d3", [0, 1], [0.0, 1e-9])[0]
    down = oscbench.pin_driver("d3", [1, 0], [0.0, 1e-9])[0]
    assert f"{1e-9 + oscbench.FLOP_SKEW:.6e} 0 " in up
    assert f"{1e-9:.6e} {{vdd}} {1e-9 + oscbench.EDGE:.6e} 0" in down


def test_deck_raises_the_supplies_for_the_pushing_point_alone():
    segments, text = lean_deck()
    for name in ("vdda", "vring"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert line.count("{vdd+0.005}") == 1 and line.count("{vdd+0}") == 2, line
        assert f"{segments[3].start:.6e} {{vdd+0}} {segments[3].start + oscbench.SUPPLY_RAMP:.6e}" in line
    assert "vddb vddb 0 {vdd}" in text
    plain = oscbench.deck(oscbench.corners.Corner("tt", "tt", 0.7, 25, {}, "h", "c"), segments[:3],
                          segments[2].stop)
    assert "vdda vdd 0 {vdd}" in plain


def test_deck_solver_and_step_cap():
    _, text = lean_deck()
    assert " klu" in text
    assert " klu" not in lean_deck("ff")[1]
    assert text.splitlines()[-3].split()[-1] == f"{oscbench.MAX_STEP:.3e}"
    saves = text.splitlines()[-2]
    for node in ("v(ringp)", "v(xring.s1p)", "v(xring.s3n)", "v(xring.vload)", "v(vbc)", "i(vring)"):
        assert node in saves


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
    # three windows, one every half period, span two periods from the settle
    assert spare == pytest.approx(segment.stop - segment.start - settle - 2 / 3.3e9, abs=2e-12)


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


def last_windows(time, wave, segment, count):
    windows = []
    for direction in ("rise", "fall"):
        edges = oscbench.crossings(time, wave, 0.0, direction)
        edges = edges[(edges > segment.start) & (edges < segment.stop)]
        windows += list(zip(edges[:-1], edges[1:]))
    windows.sort(key=lambda window: window[1])
    return np.array(windows[-count:])


def test_edge_precision_accepts_a_drift_that_the_sweep_precision_refuses():
    # 0.6% a cycle: two windows half a period apart lie within 0.5% of their
    # mean, and no three windows over two periods lie within 0.2% of theirs
    time, wave = drifting_wave(1 / 3e9, 6e-3, 4e-9)
    zeros = np.zeros_like(time)
    loose = Segment(3, 0, 0.1e-9, 4e-9, "near", oscbench.EDGE_POINT)
    frequency, _, cycles, _, _ = oscbench.measure_segment(time, wave, zeros, zeros, loose)
    assert cycles >= 2
    windows = last_windows(time, wave, loose, 2)
    assert frequency == pytest.approx(1 / (windows[:, 1] - windows[:, 0]).mean(), rel=1e-9)
    assert frequency == pytest.approx(3e9 / 1.006 ** 11, rel=0.01)
    with pytest.raises(oscbench.Unsettled):
        oscbench.measure_segment(time, wave, zeros, zeros, Segment(3, 0, 0.1e-9, 4e-9, "near", oscbench.SWEEP))


def test_edge_precision_spans_one_and_a_half_periods_and_the_sweep_precision_two():
    time, wave = ring_wave(3.0e9, 3.0e9, 0.0, 2.0e-9)
    zeros = np.zeros_like(time)
    # two falling and two rising crossings after the start, so two windows
    segment = Segment(3, 0, 0.05e-9, 0.7e-9)
    with pytest.raises(MeasurementError):
        oscbench.measure_segment(time, wave, zeros, zeros, segment)
    _, _, cycles, _, _ = oscbench.measure_segment(time, wave, zeros, zeros, segment, precision=oscbench.EDGE_POINT)
    assert cycles == 2


def test_window_count_spans_the_cycles():
    assert oscbench.window_count(2) == 9
    assert oscbench.window_count(1.5) == 5
    assert oscbench.window_count(2, phases=2) == 3
    assert oscbench.window_count(1.5, phases=2) == 2


def stage_waves(frequency, stop, points=40000):
    """Four stage outputs a quarter of a half period apart, as the ring's stages run."""
    time = np.linspace(0, stop, points)
    return time, [0.2 * np.sin(2 * np.pi * (frequency * time - stage / 8)) for stage in range(4)]


def test_four_stages_give_eight_windows_a_period_and_the_same_frequency():
    time, waves = stage_waves(2.5e9, 4e-9)
    windows = oscbench.period_windows(time, waves, 1e-9, 3e-9)
    assert len(windows) == pytest.approx(8 * 5 - 8, abs=2)
    assert np.allclose(windows[:, 1] - windows[:, 0], 1 / 2.5e9, rtol=1e-4)
    assert np.all(np.diff(windows[:, 1]) > 0.9 / 2.5e9 / 8)
    zeros = np.zeros_like(time)
    frequency, settle, cycles, _, spare = oscbench.measure_segment(time, waves, zeros, zeros,
                                                                   Segment(0, 0, 1e-9, 3e-9))
    assert frequency == pytest.approx(2.5e9, rel=1e-4)
    assert cycles >= oscbench.window_count(oscbench.SWEEP.cycles)
    # nine windows an eighth of a period apart span two periods
    assert spare == pytest.approx(2e-9 - settle - 2 / 2.5e9, abs=2e-12)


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
    # 0.6% a cycle never settles to 0.2%; the last windows of the segment
    # give the frequency, and the ring current comes with them
    time, wave = drifting_wave(1 / 3e9, 6e-3, 4e-9)
    current = np.full_like(time, -1.5e-3)
    segment = Segment(3, 0, 0.1e-9, 4e-9, "near", oscbench.SWEEP)
    with pytest.raises(oscbench.Unsettled) as late:
        oscbench.measure_segment(time, wave, np.zeros_like(time), current, segment)
    windows = last_windows(time, wave, segment, 3)
    assert late.value.frequency == pytest.approx(1 / (windows[:, 1] - windows[:, 0]).mean(), rel=1e-9)
    # the drift lowers the frequency, so the last windows lie below the first
    assert late.value.frequency < 3e9 / 1.006 ** 8
    assert late.value.ring_ma == pytest.approx(1.5)


def test_a_segment_that_ends_while_the_ring_slews_is_an_unsettled_point():
    # 3 GHz to 2 GHz with a 0.4 ns time constant, cut 1.8 ns after the step:
    # the last windows still run above the final frequency
    time, wave = ring_wave(3.0e9, 2.0e9, 2e-9, 6e-9, settle=2e-9)
    with pytest.raises(oscbench.Unsettled) as late:
        oscbench.measure_segment(time, wave, np.zeros_like(time), np.zeros_like(time), Segment(5, 0, 2e-9, 3.8e-9))
    assert 2.02e9 < late.value.frequency < 2.5e9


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
# Solver fallback
# ----------------------------------------------------------------------------

class _FakeRun:
    cpu_seconds = 5.0


def _stopping_run(calls, message, log_text=""):
    def run(text, folder, name, stop):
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
    run = oscbench.simulate(DECK, tmp_path, "osc_g0", 1e-9)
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
        oscbench.simulate(deck_text, tmp_path, "osc_g0", 1e-9)
    assert len(calls) == 1


def test_sparse_run_whose_operating_point_fails_is_repeated_on_klu(monkeypatch, tmp_path):
    calls = []
    log = "Error: The operating point could not be simulated successfully."
    monkeypatch.setattr(oscbench.ngspice, "run", _stopping_run(calls, "Error", log))
    sparse = DECK.replace(" klu", "")
    run = oscbench.simulate(sparse, tmp_path, "osc_g0", 1e-9)
    assert len(calls) == 2
    assert " klu" not in calls[0]
    assert calls[1].splitlines()[0] == ".options method=trap klu"
    assert run.cpu_seconds == pytest.approx(12.0)


def test_klu_run_whose_operating_point_fails_is_not_repeated_here(monkeypatch, tmp_path):
    calls = []
    log = "Error: The operating point could not be simulated successfully."
    monkeypatch.setattr(oscbench.ngspice, "run", _stopping_run(calls, "Error", log))
    with pytest.raises(oscbench.ngspice.SimulationError):
        oscbench.simulate(DECK, tmp_path, "osc_g0", 1e-9)
    assert len(calls) == 1


def test_deck_without_options_line_fails():
    with pytest.raises(MeasurementError):
        oscbench.with_klu(".tran 1p 1n\n.end\n")


# ----------------------------------------------------------------------------
# Gain code 0 for the band ends, and the supply pushing
# ----------------------------------------------------------------------------

def test_overlap_and_step_over_the_edge_gain_codes_alone():
    # gain code 0 with the smallest span gives the worst overlap
    points = [point for point in model_points()
              if point.gain == 0 or point.band in SWEEP_BANDS]
    figures = oscbench.figures(points, range(GAINS), edge_gains=(0,))
    assert figures["overlap_pct"] == pytest.approx((1 - 1 / (6 * 0.30)) * 100)
    assert figures["band_step_pct"] == pytest.approx(5.0)
    assert figures["fmax_ghz"] == pytest.approx(2.0 * 21 / 6 * 1.30)
    # every gain code's band ends are needed without edge_gains
    with pytest.raises(MeasurementError):
        oscbench.figures(points, range(GAINS))


def test_edge_premise_holds_on_a_multiplicative_ring():
    assert oscbench.edge_premise(model_points()) == pytest.approx(0.0, abs=1e-12)
    table = oscbench.read_table(CASES / "osc_points_ss.txt")
    assert oscbench.edge_premise(table) < 1e-3


@pytest.mark.parametrize("gain", [1, 3])
def test_edge_premise_fails_when_code_0_moves_with_the_gain_code(gain):
    points = model_points()
    for point in points:
        if point.gain == gain and point.band == 7 and point.code == 0:
            point.frequency *= 1.01
    with pytest.raises(MeasurementError):
        oscbench.edge_premise(points)


def test_edge_premise_fails_when_a_higher_gain_code_tops_out_lower():
    with pytest.raises(MeasurementError):
        oscbench.edge_premise(model_points(span=(0.45, 0.40, 0.35, 0.30)))


def test_pushing_of_the_hand_figure():
    assert oscbench.pushing_ppm_mv(5.0062e9, 5.0189e9) == pytest.approx(507.4, abs=0.1)
    assert oscbench.pushing_ppm_mv(5.0189e9, 5.0062e9) == pytest.approx(-506.1, abs=0.1)
    assert oscbench.pushing_ppm_mv(5.0e9, 5.01e9, step=10e-3) == pytest.approx(200.0)
    with pytest.raises(MeasurementError):
        oscbench.pushing_ppm_mv(float("nan"), 5.0e9)
    with pytest.raises(MeasurementError):
        oscbench.pushing_ppm_mv(0.0, 5.0e9)


def test_edge_premise_skips_pairs_with_an_unsettled_point():
    points = model_points()
    for point in points:
        if point.gain == 2 and point.band == 15 and point.code == 0:
            point.frequency *= 1.05
            point.cycles = 0
    assert oscbench.edge_premise(points) == pytest.approx(0.0, abs=1e-12)
    points[0].cycles = 4
    for point in points:
        if point.gain == 2 and point.band == 15 and point.code == 0:
            point.cycles = 4
    with pytest.raises(MeasurementError):
        oscbench.edge_premise(points)
