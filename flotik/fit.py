# ============================================================================
# fit.py  Loop model parameters fitted from block runs
# ============================================================================
"""The model's ring, pump, detector and wake from the model bench's own runs."""

from dataclasses import dataclass

import numpy as np

from flotik import logicbench, plan
from flotik.measure import MeasurementError

GAINS = 4
BANDS = 16
CHORD = (256, 768)             # the codes that gain calibration counts at
LOCAL = {128: (0, 256), 896: (768, 1023)}
COUNT_PPM = 1e6 / 512          # one count of the final 512-cycle count


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

@dataclass
class RingFit:
    band_ghz: list             # f_band[gain][band], the fitted line at code 0
    krel: list                 # K_rel[gain] per code, relative to f_band
    local: dict                # (gain, code): (1/f) df/dcode at that code
    residual: list             # measured code 0 over f_band - 1, at the reference band
    reference_band: int
    band_gain: int


def line(f_low, f_high, low=CHORD[0], high=CHORD[1]):
    """f_band and K_rel of f = f_band (1 + K_rel code) through two points."""
    if not (f_low > 0 and f_high > 0):
        raise MeasurementError(f"frequencies {f_low!r} and {f_high!r} must be positive")
    slope = (f_high - f_low) / (high - low)
    f_band = f_low - low * slope
    krel = slope / f_band
    if not (krel > 0 and f_band > 0):
        raise MeasurementError(f"the ring does not rise with the code ({f_low:.6g} Hz at {low}, "
                               f"{f_high:.6g} Hz at {high})")
    return f_band, krel


def local_krel(f_low, f_high, low, high):
    """(1/f) df/dcode between two codes, f taken at their middle."""
    if not (f_low > 0 and f_high > 0) or high <= low:
        raise MeasurementError(f"no local slope from {f_low!r} at {low} and {f_high!r} at {high}")
    return (f_high - f_low) / (high - low) / ((f_low + f_high) / 2)


def fit_ring(table, reference_band, band_gain):
    """The ring f = f_band(gain, band) (1 + K_rel(gain) code) from a point table.

    table maps (gain, band, code) to Hz. Each gain code's line goes through
    the reference band at the two calibration codes. The control moves
    every band by the same fraction, so the other bands take the line's
    f_band scaled by their ratio to the reference band at code 0, measured
    at band_gain.
    """
    def get(gain, band, code):
        try:
            value = float(table[(gain, band, code)])
        except KeyError:
            raise MeasurementError(f"no point at gain {gain} band {band} code {code}") from None
        if not value > 0:
            raise MeasurementError(f"gain {gain} band {band} code {code}: frequency {value!r}")
        return value

    base = get(band_gain, reference_band, 0)
    ratios = [get(band_gain, band, 0) / base for band in range(BANDS)]
    if np.any(np.diff(ratios) <= 0):
        raise MeasurementError("the bands do not rise with the band code at code 0")
    bands, krels, residuals, local = [], [], [], {}
    for gain in range(GAINS):
        f_band, krel = line(get(gain, reference_band, CHORD[0]), get(gain, reference_band, CHORD[1]))
        bands.append([f_band * ratio / 1e9 for ratio in ratios])
        krels.append(krel)
        residuals.append(get(gain, reference_band, 0) / f_band - 1)
        for code, (low, high) in LOCAL.items():
            local[(gain, code)] = local_krel(get(gain, reference_band, low), get(gain, reference_band, high),
                                             low, high)
    return RingFit(bands, krels, local, residuals, reference_band, band_gain)


def model_ring(name, fit, start_delay, offset):
    return logicbench.Ring(name, [list(row) for row in fit.band_ghz], [krel * 1e6 for krel in fit.krel],
                           start_delay, offset)


def counted_krel(krel):
    """K_rel as calibration counts it, against the middle of codes 256 and 768."""
    return krel / (1 + 512 * krel)


def scaled_ring(ring, counted_ppm, gain=logicbench.FIRST_GAIN, name=None):
    """The ring with every K_rel scaled so that calibration counts counted_ppm at its first gain code."""
    counted = counted_ppm * 1e-6
    if not 0 < counted < 1 / 512:
        raise MeasurementError(f"no ring counts {counted_ppm} ppm a code")
    target = counted / (1 - 512 * counted)
    scale = target / (ring.krel_ppm[gain] * 1e-6)
    return logicbench.Ring(name or f"{ring.name}_k{counted_ppm:.0f}", [list(row) for row in ring.band_ghz],
                           [value * scale for value in ring.krel_ppm], ring.start_delay, ring.offset)


@dataclass
class Calibrated:
    band: int
    gain: int
    kp: int
    code: float                # exact DAC code at k_P = 0


def calibrated(ring, n_ratio):
    """The codes that calibration keeps for N on this ring, as the logic's own rule gives them."""
    value = logicbench.stored_set(ring, n_ratio)
    band, gain, kp = (value >> 24) & 15, (value >> 22) & 3, (value >> 16) & 63
    code = (n_ratio * plan.F_REF / (ring.band_ghz[gain][band] * 1e9) - 1) / (ring.krel_ppm[gain] * 1e-6)
    return Calibrated(band, gain, kp, code)


def lock_krel(ring, gain, code):
    """(1/f) df/dcode of the model ring at a code."""
    krel = ring.krel_ppm[gain] * 1e-6
    return krel / (1 + krel * code)


def held_word(code, kp, ratio):
    """Integral word that holds the exact code with the pump's mean, kp/16 units times its ratio, added."""
    return code * 2 ** plan.FRACTION_BITS - ratio * kp * 2 ** plan.FRACTION_BITS / 16


# ----------------------------------------------------------------------------
# Pump, DAC and wake
# ----------------------------------------------------------------------------

def pump_ratio(errors_pct):
    """Delivered pump unit over the DAC unit at each code, from the steered-step errors in percent."""
    if not errors_pct:
        raise MeasurementError("no pump points")
    ratios = {}
    for code, error in sorted(errors_pct.items()):
        ratio = 1 + error / 100
        # any positive ratio is a pump the model can run, a faulty one too
        if not ratio > 0:
            raise MeasurementError(f"pump ratio {ratio:.3f} at code {code}: the pump delivers no up current")
        ratios[code] = ratio
    return ratios


def ratio_at(ratios, code):
    codes = sorted(ratios)
    return float(np.interp(code, codes, [ratios[c] for c in codes]))


def start_delay(second_edge, ratio, running, pin_lag):
    """Model start delay that puts its first divider edge where the transistor's second one lies.

    second_edge is the transistor divider's second edge after the run
    edge, which ends N running periods after the ring's start plus what
    the slow first periods lost. The model's divider gives its first edge
    a full count after its ring starts, and its run pin trails the
    reference by pin_lag.
    """
    if not running > 0:
        raise MeasurementError(f"running frequency {running!r}")
    delay = second_edge - ratio / running - pin_lag
    if not 0 < delay < plan.T_REF / 2:
        raise MeasurementError(f"start delay {delay * 1e9:.3f} ns from the second divider edge at "
                               f"{second_edge * 1e9:.3f} ns")
    return delay
