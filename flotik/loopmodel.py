# ============================================================================
# loopmodel.py  Linearised loop equations of the Flotik PLL
# ============================================================================
"""The bang-bang loop linearised at the detector's input jitter.

Phases are in seconds of timing error at the divider output, x being the
divider edge minus the reference edge at the detector. The loop is sampled
at the reference edges:

    K_PD            = sqrt(2/pi) / sigma_t
    a               = r (k_P / 8) K_rel / 2
    beta            = K_I K_rel / 64
    G(z)            = a + beta z^-D / (1 - z^-1)
    (z - 1) theta   = -P(z) G(z) u,  u = K_PD x
    H(z)            = P K_PD G / (z - 1 + P K_PD G)

The pump's step is unipolar, so about the locked mean it is a symmetric
step of a either way. The decision latched at edge n steers the pump for
cycle n and reaches the DAC D cycles later. P(z) is the phase that a
relative frequency step held over one cycle adds, T for a control node
with no pole, and the sampled form of the first-order response of R_F C_F
otherwise:

    P(z) = T - tau (1 - p) + tau (1 - p)^2 / (z - p),   p = exp(-T / tau)

Above half the reference rate the sampled transfers repeat, so the noise
budget there uses the same loop with a zero-order hold on a continuous
ring phase (continuous_gain), which agrees with H(z) to within the hold's
sinc^2 below f_ref / 2 and leaves the sampler's aliases out.
"""

import math
from dataclasses import dataclass

import numpy as np

from flotik import plan

DETECTOR_SLOPE = math.sqrt(2 / math.pi)
FRACTION_SCALE = 2 ** plan.FRACTION_BITS
# Tolerance and iteration bound of the jitter and bandwidth fixed point
FIXED_POINT_TOLERANCE = 1e-3
FIXED_POINT_ITERATIONS = 60


class LoopError(RuntimeError):
    """A loop with no -3 dB point below f_ref / 2, or a fixed point that does not converge."""


@dataclass
class Loop:
    krel: float                # relative tuning gain a DAC code
    kp: int                    # pump code, eighths of a DAC unit
    pump_ratio: float = 1.0    # delivered pump unit over the DAC unit
    k_i: int = plan.K_I        # fraction LSBs a decision
    latency: int = 1           # decision to DAC, reference cycles
    n_ratio: int = 20
    f_ref: float = plan.F_REF
    tau: float = 0.0           # control node time constant, s

    @property
    def a(self):
        """Symmetric proportional step, relative frequency."""
        return self.pump_ratio * (self.kp / 8) * self.krel / 2

    @property
    def beta(self):
        """Integral step a decision, relative frequency."""
        return self.k_i * self.krel / FRACTION_SCALE

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def f_out(self):
        return self.n_ratio * self.f_ref


def detector_gain(sigma_t):
    """K_PD of a sign detector at Gaussian input jitter sigma_t, per second."""
    if not sigma_t > 0:
        raise ValueError("sigma_t must be positive")
    return DETECTOR_SLOPE / sigma_t


# ----------------------------------------------------------------------------
# Sampled loop
# ----------------------------------------------------------------------------

def _z(loop, freqs):
    return np.exp(2j * np.pi * np.asarray(freqs, dtype=float) * loop.period)


def loop_filter(loop, z):
    """G(z): relative frequency per unit decision."""
    return loop.a + loop.beta * z ** (-loop.latency) / (1 - 1 / z)


def hold_phase(loop, z):
    """P(z): seconds of phase per unit relative frequency held over a cycle."""
    period = loop.period
    if loop.tau <= 0:
        return period * np.ones_like(z)
    pole = math.exp(-period / loop.tau)
    return period - loop.tau * (1 - pole) + loop.tau * (1 - pole) ** 2 / (z - pole)


def open_loop(loop, sigma_t, freqs):
    """L(z) = P K_PD G / (z - 1) on the unit circle at freqs."""
    z = _z(loop, freqs)
    return hold_phase(loop, z) * detector_gain(sigma_t) * loop_filter(loop, z) / (z - 1)


def jitter_transfer(loop, sigma_t, freqs):
    """Output phase over reference phase, H(z) = L / (1 + L)."""
    gain = open_loop(loop, sigma_t, freqs)
    return gain / (1 + gain)


def ring_transfer(loop, sigma_t, freqs):
    """Output phase over the ring's free-running phase, 1 - H(z)."""
    return 1 / (1 + open_loop(loop, sigma_t, freqs))


def detector_transfer(loop, sigma_t, freqs):
    """Output phase over a timing error added at the detector's input (divider, buffer, detector).

    It enters as the reference does, with the opposite sign.
    """
    return -jitter_transfer(loop, sigma_t, freqs)


def decision_transfer(loop, sigma_t, freqs):
    """Output phase, in seconds, over an additive error on the +-1 decision (quantisation)."""
    return -jitter_transfer(loop, sigma_t, freqs) / detector_gain(sigma_t)


def control_transfer(loop, sigma_t, freqs):
    """Output phase over the phase that a control-path frequency error alone would give, 1 - H."""
    return ring_transfer(loop, sigma_t, freqs)


def continuous_gain(loop, sigma_t, freqs):
    """L(f) of the held decisions acting on a continuous ring phase through the control pole, aliases left out."""
    freqs = np.asarray(freqs, dtype=float)
    z = _z(loop, freqs)
    s = 2j * np.pi * freqs
    hold = (1 - 1 / z) / (s * loop.period) / (1 + s * loop.tau)
    return detector_gain(sigma_t) * loop_filter(loop, z) * hold / s


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

def _magnitude_db(loop, sigma_t, freqs):
    return 20 * np.log10(np.abs(jitter_transfer(loop, sigma_t, freqs)))


def bandwidth_hz(loop, sigma_t, points=4000):
    """The -3 dB point of |H|: its first fall through -3 dB below f_ref / 2."""
    nyquist = loop.f_ref / 2
    freqs = np.geomspace(nyquist * 1e-6, nyquist, points)
    level = _magnitude_db(loop, sigma_t, freqs) + 10 * math.log10(2)
    below = np.flatnonzero(level < 0)
    if len(below) == 0 or below[0] == 0:
        raise LoopError(f"|H| does not cross -3 dB below {nyquist / 1e6:.0f} MHz at a = {loop.a * 1e6:.1f} ppm, "
                        f"beta = {loop.beta * 1e6:.2f} ppm, sigma_t = {sigma_t * 1e12:.2f} ps")
    low, high = freqs[below[0] - 1], freqs[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if _magnitude_db(loop, sigma_t, [middle])[0] + 10 * math.log10(2) < 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def peaking_db(loop, sigma_t, points=4000):
    """Largest |H| in dB below f_ref / 2 (0 when |H| never rises above 1)."""
    nyquist = loop.f_ref / 2
    freqs = np.geomspace(nyquist * 1e-6, nyquist, points)
    level = _magnitude_db(loop, sigma_t, freqs)
    top = int(np.argmax(level))
    low, high = freqs[max(top - 1, 0)], freqs[min(top + 1, points - 1)]
    # golden-section refinement on the log frequency
    ratio = (math.sqrt(5) - 1) / 2
    low, high = math.log(low), math.log(high)
    for _ in range(60):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if _magnitude_db(loop, sigma_t, [math.exp(first)])[0] > _magnitude_db(loop, sigma_t, [math.exp(second)])[0]:
            high = second
        else:
            low = first
    peak = max(level[top], _magnitude_db(loop, sigma_t, [math.exp((low + high) / 2)])[0])
    return max(peak, 0.0)


# ----------------------------------------------------------------------------
# Jitter and bandwidth fixed point
# ----------------------------------------------------------------------------

@dataclass
class FixedPoint:
    sigma_t: float             # detector input jitter, s rms
    bandwidth: float           # -3 dB point of |H|, Hz
    peaking: float             # dB
    iterations: int


def fixed_point(loop, budget, sigma_start=plan.SIGMA_T, tolerance=FIXED_POINT_TOLERANCE,
                iterations=FIXED_POINT_ITERATIONS):
    """Iterate sigma_t = budget.detector_sigma(loop, sigma_t) until it moves by less than tolerance.

    budget is any object with detector_sigma(loop, sigma_t). The iteration
    is the plain one, so a map whose slope is steeper than -1 at its fixed
    point raises instead of being damped into a figure.
    """
    sigma = float(sigma_start)
    if not sigma > 0:
        raise ValueError("the starting sigma_t must be positive")
    for count in range(1, iterations + 1):
        following = float(budget.detector_sigma(loop, sigma))
        if not math.isfinite(following) or following <= 0:
            raise LoopError(f"iteration {count}: the budget gave sigma_t = {following}")
        moved = abs(following / sigma - 1)
        sigma = following
        if moved < tolerance:
            return FixedPoint(sigma, bandwidth_hz(loop, sigma), peaking_db(loop, sigma), count)
    raise LoopError(f"sigma_t did not settle within {iterations} iterations (last {sigma * 1e12:.3f} ps, "
                    f"moved {moved * 100:.2f}% on the last)")
