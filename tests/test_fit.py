# ============================================================================
# test_fit.py  Model parameters fitted from block runs
# ============================================================================

from pathlib import Path

import pytest

from flotik import fit, logicbench, plan
from flotik.measure import MeasurementError

CASES = Path(__file__).parent / "cases"

# Synthetic ring: band b runs f_band = 2.0 GHz (1.05)^b at code 0, gain code
# g adds 70 ppm a code to 230 ppm, and gain codes scale f_band by 1 - 0.02 g.
BAND_RATIO = 1.05
KREL = [230e-6, 300e-6, 370e-6, 440e-6]
SCALE = [1.0, 0.98, 0.96, 0.94]


def synthetic(gain, band, code, bend=0.0):
    """The synthetic ring; bend adds a quadratic term in code, zero at codes 256 and 768."""
    f_band = 2.0e9 * BAND_RATIO ** band * SCALE[gain]
    return f_band * (1 + KREL[gain] * code + bend * (code - 256) * (code - 768) / 1e6)


def table(bend=0.0, reference=8, band_gain=1):
    points = {(band_gain, band, 0): synthetic(band_gain, band, 0, bend) for band in range(16)}
    for gain in range(4):
        for code in (0, 256, 768, 1023):
            points[(gain, reference, code)] = synthetic(gain, reference, code, bend)
    return points


# ----------------------------------------------------------------------------
# Ring line
# ----------------------------------------------------------------------------

def test_line_gives_the_band_frequency_and_gain_of_a_straight_ring():
    f_band, krel = fit.line(synthetic(2, 0, 256), synthetic(2, 0, 768))
    assert f_band == pytest.approx(2.0e9 * 0.96, rel=1e-12)
    assert krel == pytest.approx(370e-6, rel=1e-9)


def test_line_refuses_a_ring_that_falls_with_the_code():
    with pytest.raises(MeasurementError):
        fit.line(synthetic(1, 3, 768), synthetic(1, 3, 256))


def test_fit_gives_every_band_and_gain_of_the_synthetic_ring():
    found = fit.fit_ring(table(), 8, 1)
    for gain in range(4):
        assert found.krel[gain] == pytest.approx(KREL[gain], rel=1e-9)
        for band in range(16):
            assert found.band_ghz[gain][band] * 1e9 == pytest.approx(synthetic(gain, band, 0), rel=1e-9)
        assert found.residual[gain] == pytest.approx(0.0, abs=1e-12)


def test_fit_does_not_depend_on_the_reference_band():
    first = fit.fit_ring(table(reference=8), 8, 1)
    other = fit.fit_ring(table(reference=3), 3, 1)
    assert other.band_ghz[2][12] == pytest.approx(first.band_ghz[2][12], rel=1e-9)


def test_a_bent_ring_shows_its_code_zero_residual_and_local_gains():
    # With the bend, f(0) = f_band (1 + bend 0.196608) and the slope at the
    # ends differs from the chord's: d/dc of bend (c - 256)(c - 768) / 1e6
    # is bend (2c - 1024) / 1e6, so it lowers the slope at code 128 and
    # raises it at code 896 by bend 0.768e-3 each.
    bend = 0.05
    found = fit.fit_ring(table(bend), 8, 1)
    assert found.krel[1] == pytest.approx(KREL[1], rel=1e-9)
    assert found.residual[1] == pytest.approx(bend * 0.196608, rel=1e-6)
    f = [synthetic(1, 8, code, bend) for code in (0, 256, 768, 1023)]
    assert found.local[(1, 128)] == pytest.approx((f[1] - f[0]) / 256 / ((f[0] + f[1]) / 2), rel=1e-9)
    assert found.local[(1, 128)] < found.krel[1] < found.local[(1, 896)] * (1 + KREL[1] * 896)


def test_fit_fails_on_a_missing_point():
    points = table()
    del points[(3, 8, 768)]
    with pytest.raises(MeasurementError, match="gain 3 band 8 code 768"):
        fit.fit_ring(points, 8, 1)


def test_fit_fails_on_a_garbled_point():
    points = table()
    points[(1, 5, 0)] = float("nan")
    with pytest.raises(MeasurementError):
        fit.fit_ring(points, 8, 1)


def test_fit_fails_when_the_bands_are_out_of_order():
    points = table()
    points[(1, 6, 0)], points[(1, 7, 0)] = points[(1, 7, 0)], points[(1, 6, 0)]
    with pytest.raises(MeasurementError, match="do not rise"):
        fit.fit_ring(points, 8, 1)


# ----------------------------------------------------------------------------
# Model ring and calibration
# ----------------------------------------------------------------------------

def test_model_ring_runs_at_the_fitted_frequencies():
    found = fit.fit_ring(table(), 8, 1)
    ring = fit.model_ring("synthetic", found, 0.3e-9, 20e-12)
    assert ring.frequency(2, 9, 500) == pytest.approx(synthetic(2, 9, 500), rel=1e-9)
    assert ring.start_delay == 0.3e-9 and ring.offset == 20e-12


def test_scaled_ring_counts_the_asked_gain_at_the_first_gain_code():
    ring = logicbench.load_ring(CASES / "logic_typical.toml")
    for counted in (200.5, 449.5):
        scaled = fit.scaled_ring(ring, counted)
        measured = logicbench.measured_krel(scaled, logicbench.FIRST_GAIN) * 1e6
        assert measured == pytest.approx(counted, rel=1e-9)
        assert scaled.band_ghz == ring.band_ghz
    low, high = (fit.scaled_ring(ring, counted).krel_ppm[0] for counted in (200.5, 449.5))
    assert high / low == pytest.approx((449.5 / (1 - 512 * 449.5e-6)) / (200.5 / (1 - 512 * 200.5e-6)), rel=1e-9)


def test_calibrated_code_puts_the_model_ring_on_the_target():
    ring = logicbench.load_ring(CASES / "logic_typical.toml")
    for n_ratio in (10, 20):
        kept = fit.calibrated(ring, n_ratio)
        assert ring.frequency(kept.gain, kept.band, kept.code) == pytest.approx(n_ratio * plan.F_REF, rel=1e-12)
        assert kept.kp == plan.kp_code(logicbench.measured_krel(ring, kept.gain))


def test_held_word_takes_the_pump_mean_off_the_exact_code():
    # 500 codes less 10/16 of a code of pump mean at ratio 1.2: 500 - 0.75
    assert fit.held_word(500.0, 10, 1.2) == pytest.approx(499.25 * 64)
    assert fit.held_word(500.0, 10, 1.0) > fit.held_word(500.0, 10, 1.2)


def test_lock_krel_is_the_local_gain_of_the_line():
    ring = logicbench.load_ring(CASES / "logic_typical.toml")
    krel = ring.krel_ppm[2] * 1e-6
    found = fit.lock_krel(ring, 2, 400)
    step = (ring.frequency(2, 5, 401) - ring.frequency(2, 5, 399)) / 2 / ring.frequency(2, 5, 400)
    assert found == pytest.approx(step, rel=1e-9)
    assert found == pytest.approx(krel / (1 + 400 * krel))


# ----------------------------------------------------------------------------
# Pump and wake
# ----------------------------------------------------------------------------

def test_pump_ratio_from_the_errors_in_percent():
    ratios = fit.pump_ratio({896: 3.0, 128: -2.0})
    assert ratios == {128: pytest.approx(0.98), 896: pytest.approx(1.03)}
    assert list(ratios) == [128, 896]
    assert fit.ratio_at(ratios, 512) == pytest.approx(1.005)
    assert fit.ratio_at(ratios, 0) == pytest.approx(0.98)


def test_pump_ratio_fails_on_nothing_or_nonsense():
    with pytest.raises(MeasurementError):
        fit.pump_ratio({})
    with pytest.raises(MeasurementError):
        fit.pump_ratio({128: -100.0})
    with pytest.raises(MeasurementError):
        fit.pump_ratio({128: -150.0})


def test_pump_ratio_keeps_a_pump_far_from_its_design():
    assert fit.pump_ratio({128: 66.3, 896: -40.0}) == {128: pytest.approx(1.663), 896: pytest.approx(0.6)}


def test_start_delay_takes_the_running_periods_off_the_second_edge():
    # N = 20 at 5 GHz: 20 periods are 4 ns, so an edge at 4.5 ns with a
    # 21 ps pin lag leaves 0.479 ns.
    assert fit.start_delay(4.5e-9, 20, 5e9, 21e-12) == pytest.approx(0.479e-9, rel=1e-9)
    assert fit.start_delay(4.5e-9, 10, 2.5e9, 21e-12) == pytest.approx(0.479e-9, rel=1e-9)


def test_start_delay_refuses_an_edge_before_its_count():
    with pytest.raises(MeasurementError):
        fit.start_delay(3.9e-9, 20, 5e9, 21e-12)
