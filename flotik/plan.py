# ============================================================================
# plan.py  Design values of the Flotik loop
# ============================================================================
"""Frequency plan and loop targets, in SI units."""

F_REF = 250e6                  # reference frequency
T_REF = 1 / F_REF
N_RANGE = range(10, 21, 2)     # even N, f_out = N * F_REF

UNIT_CURRENT = 200e-9          # DAC unit current I_u at tt (scales as 1/rscale)
R_FILTER = 1.2e3               # R_F at tt (scales with rscale)
DAC_CODES = 1024
FRACTION_BITS = 6              # integral word bits below the DAC

A_TARGET = 180e-6              # symmetric proportional step a, relative frequency
KREL_TARGET = 300e-6           # relative tuning gain per DAC code the gain code aims at
K_I = 2                        # integral step in fraction LSBs, tracking gear
SIGMA_T = 3e-12                # detector input jitter the loop is designed at

REF_EDGE = 20e-12              # bench reference source edge
REF_SOURCE_OHMS = 100
PHASE_STEP = 10e-12            # reference phase step of the loop bench


def volts_per_code():
    """V_ctl of one DAC code. I_u * R_F does not move with the resistor spread."""
    return UNIT_CURRENT * R_FILTER


def kp_code(krel):
    """Charge-pump code in eighths of a DAC unit for the target step a = kp/8 * krel / 2."""
    return max(1, min(63, round(8 * 2 * A_TARGET / krel)))
