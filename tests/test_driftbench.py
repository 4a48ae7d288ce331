# ============================================================================
# test_driftbench.py  Band search, lock codes and spare codes of the drift bench
# ============================================================================

import pytest

from flotik import driftbench
from flotik.measure import MeasurementError
from flotik.oscbench import BANDS


def test_band_search_keeps_the_highest_band_at_or_below_the_target():
    frequencies = [2.0e9 + 0.25e9 * band for band in range(BANDS)]
    assert driftbench.search_band(frequencies, 5.0e9) == 12
    assert driftbench.search_band(frequencies, 4.9e9) == 11
    assert driftbench.search_band(frequencies, 2.6e9) == 2
    # a target below band 0 ends on band 0, above band 15 on band 15
    assert driftbench.search_band(frequencies, 1.0e9) == 0
    assert driftbench.search_band(frequencies, 9.0e9) == 15
    with pytest.raises(MeasurementError):
        driftbench.search_band(frequencies[:-1], 5.0e9)


def test_code_at_interpolates_and_extends_past_the_ends():
    codes, frequencies = (959, 512, 64), (5.4e9, 5.0e9, 4.6e9)
    assert driftbench.code_at(codes, frequencies, 5.0e9) == pytest.approx(512)
    assert driftbench.code_at(codes, frequencies, 5.2e9) == pytest.approx((512 + 959) / 2)
    assert driftbench.code_at(codes, frequencies, 4.8e9) == pytest.approx((64 + 512) / 2)
    # past the top, along the upper segment; below the bottom, along the lower one
    assert driftbench.code_at(codes, frequencies, 5.6e9) == pytest.approx(959 + (959 - 512) / 2)
    assert driftbench.code_at(codes, frequencies, 4.4e9) == pytest.approx(64 - (512 - 64) / 2)


def test_code_at_refuses_a_falling_or_short_curve():
    with pytest.raises(MeasurementError):
        driftbench.code_at((959, 512, 64), (4.6e9, 5.0e9, 5.4e9), 5.0e9)
    with pytest.raises(MeasurementError):
        driftbench.code_at((512,), (5.0e9,), 5.0e9)
    with pytest.raises(MeasurementError):
        driftbench.code_at((959, 64), (float("nan"), 4.6e9), 5.0e9)


def test_spare_codes_from_either_end():
    assert driftbench.spare_codes(100) == 100
    assert driftbench.spare_codes(1000) == 23
    assert driftbench.spare_codes(-20) == -20
    assert driftbench.spare_codes(1100) == -77


def test_krel_of_a_known_band():
    assert driftbench.krel(4.0e9, 5.0e9, 640) == pytest.approx(1.0e9 / 640 / 4.5e9)
    assert driftbench.krel(5.0e9, 4.0e9, 640) < 0


def test_hot_codes_sit_at_the_spare_limit():
    assert driftbench.HOT_CODES == (64, 959)
    # a target at either measured code leaves exactly the limit to spare
    for code, target in zip(driftbench.HOT_CODES, (4.6e9, 5.4e9)):
        found = driftbench.code_at(driftbench.HOT_CODES, (4.6e9, 5.4e9), target)
        assert driftbench.spare_codes(found) == pytest.approx(driftbench.SPARE)
