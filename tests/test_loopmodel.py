# ============================================================================
# test_loopmodel.py  Loop equations, bandwidth and the jitter fixed point
# ============================================================================

import math

import numpy as np
import pytest

from flotik import loopmodel
from flotik.loopmodel import Loop, LoopError

SIGMA = 3e-12
PERIOD = 4e-9


def proportional_bandwidth(c, period=PERIOD):
    """-3 dB point of H = c / (z - 1 + c), solved by hand.

    |H|^2 = c^2 / (1 - 2 (1 - c) cos w + (1 - c)^2) = 1/2 gives
    cos w = (1 + (1 - c)^2 - 2 c^2) / (2 (1 - c)), f = w / (2 pi T).
    """
    cosine = (1 + (1 - c) ** 2 - 2 * c ** 2) / (2 * (1 - c))
    return math.acos(cosine) / (2 * math.pi * period)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def test_steps_of_the_design_case():
    loop = Loop(krel=300e-6, kp=10, k_i=2)
    # unipolar pump: a = (10/8) 300 ppm / 2, beta = 2 * 300 ppm / 64
    assert loop.a == pytest.approx(187.5e-6, rel=1e-12)
    assert loop.beta == pytest.approx(9.375e-6, rel=1e-12)
    assert Loop(krel=300e-6, kp=10, pump_ratio=0.9).a == pytest.approx(0.9 * 187.5e-6, rel=1e-12)


def test_detector_gain_and_its_input():
    assert loopmodel.detector_gain(3e-12) == pytest.approx(math.sqrt(2 / math.pi) / 3e-12, rel=1e-12)
    with pytest.raises(ValueError):
        loopmodel.detector_gain(0.0)


# ----------------------------------------------------------------------------
# Transfers against hand solutions
# ----------------------------------------------------------------------------

def test_proportional_loop_bandwidth_by_hand():
    # kp = 9.6 eighths, K_rel = 300 ppm: a = 9.6/8 * 300/2 = 180 ppm.
    # c = T K_PD a = 4 ns * 0.79788 / 3 ps * 180 ppm = 0.191492, so
    # cos w = (1 + 0.653685 - 0.073339) / 1.617016 = 0.977321,
    # w = 0.213351 rad and f = 8.4897 MHz. A first-order loop has no peaking.
    loop = Loop(krel=300e-6, kp=9.6, k_i=0)
    c = PERIOD * math.sqrt(2 / math.pi) / SIGMA * 180e-6
    assert c == pytest.approx(0.191492, rel=1e-5)
    assert loopmodel.bandwidth_hz(loop, SIGMA) == pytest.approx(proportional_bandwidth(c), rel=1e-4)
    assert loopmodel.bandwidth_hz(loop, SIGMA) == pytest.approx(8.4897e6, rel=1e-4)
    assert loopmodel.peaking_db(loop, SIGMA) == pytest.approx(0.0, abs=1e-6)
    # the bipolar step, twice as large, would give about twice the bandwidth
    doubled = Loop(krel=300e-6, kp=19.2, k_i=0)
    assert loopmodel.bandwidth_hz(doubled, SIGMA) > 1.9 * 8.4897e6


def test_jitter_transfer_at_a_quarter_of_the_reference_by_hand():
    # z = j at f_ref / 4. With D = 1, beta z^-1 / (1 - z^-1) = -beta (1 + j) / 2, so
    # G = a - beta/2 - j beta/2 and H = c G / (j - 1 + c G), with c = T K_PD.
    loop = Loop(krel=300e-6, kp=9.6, k_i=2)
    c = PERIOD * math.sqrt(2 / math.pi) / SIGMA
    a, beta = 180e-6, 9.375e-6
    gain = c * complex(a - beta / 2, -beta / 2)
    expected = gain / (complex(-1, 1) + gain)
    found = loopmodel.jitter_transfer(loop, SIGMA, [62.5e6])[0]
    assert found.real == pytest.approx(expected.real, rel=1e-9)
    assert found.imag == pytest.approx(expected.imag, rel=1e-9)
    # an integral path of the opposite sign changes the figure
    swapped = c * complex(a + beta / 2, beta / 2)
    assert abs(abs(swapped / (complex(-1, 1) + swapped)) - abs(found)) > 1e-3


def test_ring_and_reference_transfers_add_to_one():
    loop = Loop(krel=300e-6, kp=10, k_i=2)
    freqs = np.geomspace(1e4, 1.2e8, 50)
    total = loopmodel.jitter_transfer(loop, SIGMA, freqs) + loopmodel.ring_transfer(loop, SIGMA, freqs)
    assert np.allclose(total, 1.0, atol=1e-12)
    # the loop holds the ring down well inside its bandwidth and passes it far outside
    assert abs(loopmodel.ring_transfer(loop, SIGMA, [1e4])[0]) < 1e-2
    assert abs(loopmodel.ring_transfer(loop, SIGMA, [1.2e8])[0]) > 0.8


def test_decision_transfer_scales_with_the_detector_gain():
    loop = Loop(krel=300e-6, kp=10, k_i=2)
    freqs = [1e5, 1e6]
    ratio = loopmodel.decision_transfer(loop, SIGMA, freqs) / loopmodel.jitter_transfer(loop, SIGMA, freqs)
    assert np.allclose(ratio, -SIGMA / math.sqrt(2 / math.pi), rtol=1e-12)


def test_continuous_form_agrees_below_the_bandwidth():
    loop = Loop(krel=300e-6, kp=10, k_i=2)
    freqs = np.geomspace(1e4, 2e6, 20)
    sampled = loopmodel.jitter_transfer(loop, SIGMA, freqs)
    gain = loopmodel.continuous_gain(loop, SIGMA, freqs)
    assert np.allclose(np.abs(gain / (1 + gain)), np.abs(sampled), rtol=2e-3)


def test_control_pole_keeps_the_phase_of_a_held_step():
    # P(1) = T: a step held for a cycle adds T of phase whatever the pole
    loop = Loop(krel=300e-6, kp=10, tau=0.48e-9)
    assert loopmodel.hold_phase(loop, np.array([1.0 + 0j]))[0] == pytest.approx(PERIOD, rel=1e-12)
    # the pole delays the step by about tau, which costs phase margin
    assert loopmodel.peaking_db(loop, SIGMA) > loopmodel.peaking_db(Loop(krel=300e-6, kp=10), SIGMA) + 0.02


def test_design_case_lies_near_the_plan():
    loop = Loop(krel=300e-6, kp=9.6, k_i=2)
    assert 8e6 < loopmodel.bandwidth_hz(loop, SIGMA) < 12e6
    assert 0.8 < loopmodel.peaking_db(loop, SIGMA) < 2.0
    # more latency, less phase margin
    late = Loop(krel=300e-6, kp=9.6, k_i=2, latency=3)
    assert loopmodel.peaking_db(late, SIGMA) > loopmodel.peaking_db(loop, SIGMA)


def test_a_loop_without_a_bandwidth_fails():
    with pytest.raises(LoopError):
        loopmodel.bandwidth_hz(Loop(krel=1e-9, kp=1, k_i=0), SIGMA)


# ----------------------------------------------------------------------------
# Fixed point
# ----------------------------------------------------------------------------

class QuadratureBudget:
    """sigma' = sqrt(A^2 + B sigma^2), whose fixed point is A / sqrt(1 - B)."""

    def __init__(self, floor, share):
        self.floor, self.share = floor, share

    def detector_sigma(self, loop, sigma_t):
        return math.sqrt(self.floor ** 2 + self.share * sigma_t ** 2)


class StrayBudget:
    def __init__(self, rule):
        self.rule = rule

    def detector_sigma(self, loop, sigma_t):
        return self.rule(sigma_t)


def test_fixed_point_by_hand():
    # A = 2.4 ps, B = 0.36: sigma = 2.4 / 0.8 = 3.0 ps, and the proportional
    # loop's bandwidth there is the 8.4897 MHz solved above.
    loop = Loop(krel=300e-6, kp=9.6, k_i=0)
    found = loopmodel.fixed_point(loop, QuadratureBudget(2.4e-12, 0.36), sigma_start=1e-12)
    assert found.sigma_t == pytest.approx(3.0e-12, rel=2e-3)
    c = PERIOD * math.sqrt(2 / math.pi) / found.sigma_t * 180e-6
    assert found.bandwidth == pytest.approx(proportional_bandwidth(c), rel=1e-4)
    assert found.bandwidth == pytest.approx(8.4897e6, rel=3e-3)
    assert found.peaking == pytest.approx(0.0, abs=1e-6)
    assert 1 < found.iterations < loopmodel.FIXED_POINT_ITERATIONS
    # from above it lands on the same point
    again = loopmodel.fixed_point(loop, QuadratureBudget(2.4e-12, 0.36), sigma_start=10e-12)
    assert again.sigma_t == pytest.approx(3.0e-12, rel=2e-3)


def test_fixed_point_that_runs_away_raises():
    loop = Loop(krel=300e-6, kp=10)
    with pytest.raises(LoopError):
        loopmodel.fixed_point(loop, StrayBudget(lambda sigma: 1.5 * sigma))
    # slope -2 at sigma = 3 ps: the plain iteration swings ever wider
    with pytest.raises(LoopError):
        loopmodel.fixed_point(loop, StrayBudget(lambda sigma: min(max(27e-36 / sigma ** 2, 0.1e-12), 100e-12)), sigma_start=2.9e-12)


def test_fixed_point_refuses_a_broken_budget():
    loop = Loop(krel=300e-6, kp=10)
    with pytest.raises(LoopError):
        loopmodel.fixed_point(loop, StrayBudget(lambda sigma: float("nan")))
    with pytest.raises(LoopError):
        loopmodel.fixed_point(loop, StrayBudget(lambda sigma: -1e-12))
