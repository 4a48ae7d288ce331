# ============================================================================
# test_bandorder.py  Band order bench figures
# ============================================================================

import pytest

from flotik import bandorder
from flotik.measure import MeasurementError
from flotik.oscbench import BANDS, TOP_CODE


def ring(bands=None):
    """Band frequencies of a tail of 6 + band units at 1 GHz a unit."""
    order = list(range(BANDS)) if bands is None else bands
    return [(6 + band) * 1e9 for band in order]


def test_plan_steps_every_band_at_one_code():
    visits = bandorder.order()
    assert [visit.band for visit in visits] == list(range(BANDS))
    assert {(visit.gain, visit.code) for visit in visits} == {(3, TOP_CODE)}


def test_steps_of_a_known_ring():
    steps = bandorder.steps_pct(ring())
    assert steps[0] == pytest.approx(100 / 6)
    assert min(steps) == pytest.approx(5.0)
    assert steps.index(min(steps)) == 14


def test_swapped_band_legs_give_a_falling_step():
    order = list(range(BANDS))
    order[1], order[2] = order[2], order[1]
    steps = bandorder.steps_pct(ring(order))
    assert min(steps) == pytest.approx((7 / 8 - 1) * 100)
    assert steps.index(min(steps)) == 1
    # the same swap higher up is found there
    order = list(range(BANDS))
    order[13], order[14] = order[14], order[13]
    assert bandorder.steps_pct(ring(order)).index(min(bandorder.steps_pct(ring(order)))) == 13


def test_missing_or_bad_bands_fail():
    with pytest.raises(MeasurementError):
        bandorder.steps_pct(ring()[:-1])
    frequencies = ring()
    frequencies[4] = float("nan")
    with pytest.raises(MeasurementError):
        bandorder.steps_pct(frequencies)
    frequencies[4] = -1.0
    with pytest.raises(MeasurementError):
        bandorder.steps_pct(frequencies)
