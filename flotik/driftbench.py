# ============================================================================
# driftbench.py  Codes calibrated cold, held hot at the low supply
# ============================================================================
"""Drift of the calibrated codes from -40 C and 0.70 V to 125 C and 0.665 V.

Run by signoff as the command bench drift, or by hand as
`python3 -m flotik.driftbench --corner ss`. The corner gives the process.
"""

import sys
from pathlib import Path

import numpy as np

from flotik import corner as corners
from flotik import oscbench
from flotik.loopbench import run_command
from flotik.measure import MeasurementError
from flotik.oscbench import BANDS, EDGE_POINT, SWEEP, TOP_CODE, Visit, say
from flotik.plan import F_REF

TARGETS = {20: 20 * F_REF, 10: 10 * F_REF}
CAL_TEMP, CAL_VDD = -40, 0.70
HOT_TEMP, HOT_VDD = 125, 0.665

# As the control logic calibrates out of reset: band search at code 128 on
# gain code 1, kept while K_rel lies within 200 to 450 ppm a code.
SEARCH_CODE = 128
GAIN = 1
KREL_RANGE = (200e-6, 450e-6)
LOCK_CODE = 768                # second code of the cold lock code
SPARE = 64
# The held band keeps SPARE codes at both ends exactly when the target lies
# between its frequencies at these two codes. The code in between is
# interpolated linearly, so the figure is exact only at the limit.
HOT_CODES = (SPARE, TOP_CODE - SPARE)   # upward, as the run steps


def search_band(frequencies, target):
    """Highest band whose frequency at the search code does not pass target, as band search ends."""
    if len(frequencies) != BANDS:
        raise MeasurementError(f"{len(frequencies)} bands searched, {BANDS} needed")
    below = [band for band, frequency in enumerate(frequencies) if frequency <= target]
    return max(below) if below else 0


def code_at(codes, frequencies, target):
    """DAC code of target on a measured curve, linear, extended past its ends along the end segments."""
    rows = sorted(zip(codes, frequencies))
    if len(rows) < 2:
        raise MeasurementError("fewer than two codes measured")
    codes, frequencies = map(np.array, zip(*rows))
    if np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(frequencies)):
        raise MeasurementError("the frequency does not rise with the code")
    index = int(np.clip(np.searchsorted(frequencies, target) - 1, 0, len(codes) - 2))
    low, high = frequencies[index], frequencies[index + 1]
    return float(codes[index] + (target - low) / (high - low) * (codes[index + 1] - codes[index]))


def spare_codes(code):
    """Codes between a code and the nearer end of the DAC range; negative outside it."""
    return min(code, TOP_CODE - code)


def krel(low_frequency, high_frequency, codes):
    return (high_frequency - low_frequency) / codes / ((high_frequency + low_frequency) / 2)


def at(process_name, folder, temp, vdd):
    """The corner's process at another temperature and supply."""
    corner = corners.from_environment()
    if corner is None:
        corner = corners.from_limits(process_name, folder, cells=oscbench.CELLS)
    else:
        corner.folder = Path(folder)
        corner.folder.mkdir(parents=True, exist_ok=True)
    return oscbench.override(corner, temp, vdd)


def main(argv=None):
    args = oscbench._arguments(argv, __doc__.split("\n")[0])
    base = oscbench.bench_corner(args, "drift")
    folder = base.folder
    say(f"drift at {base.name}: {base.process} process, calibrated at {CAL_TEMP} C {CAL_VDD} V, "
        f"held at {HOT_TEMP} C {HOT_VDD} V")
    cpu, unsettled = 0.0, 0

    def run(corner, visits, name):
        nonlocal cpu, unsettled
        outcome = oscbench.run_plan(corner, visits, corner.folder, name, title=f"drift bench, {name}")
        oscbench.report(outcome)
        cpu += outcome.cpu_seconds
        unsettled += len(outcome.unsettled)
        if outcome.failures:
            raise MeasurementError("; ".join(outcome.failures))
        return outcome

    # band search, cold
    cold = at(args.corner, folder / "cold", CAL_TEMP, CAL_VDD)
    search = run(cold, [Visit(GAIN, band, SEARCH_CODE, EDGE_POINT) for band in range(BANDS)], "search")
    chosen = {}
    for ratio, target in TARGETS.items():
        chosen[ratio] = search_band([search.at(GAIN, band, SEARCH_CODE).frequency for band in range(BANDS)],
                                    target)

    # lock code and K_rel, cold
    bands = sorted(set(chosen.values()), reverse=True)
    lock = run(cold, [Visit(GAIN, band, LOCK_CODE, SWEEP) for band in bands], "lock")
    for ratio, band in chosen.items():
        low = search.at(GAIN, band, SEARCH_CODE).frequency
        high = lock.at(GAIN, band, LOCK_CODE).frequency
        gain = krel(low, high, LOCK_CODE - SEARCH_CODE)
        code = code_at((SEARCH_CODE, LOCK_CODE), (low, high), TARGETS[ratio])
        say(f"N = {ratio} cold: band {band}, {low / 1e9:.4f} GHz at code {SEARCH_CODE}, {high / 1e9:.4f} GHz "
            f"at code {LOCK_CODE}, K_rel {gain * 1e6:.0f} ppm a code, lock code {code:.0f}")
        if not KREL_RANGE[0] <= gain <= KREL_RANGE[1]:
            raise MeasurementError(f"N = {ratio}: K_rel {gain * 1e6:.0f} ppm a code would move the gain code "
                                   f"off {GAIN}, which this bench does not follow")

    # held codes, hot
    hot = at(args.corner, folder / "hot", HOT_TEMP, HOT_VDD)
    visits = []
    for index, code in enumerate(HOT_CODES):
        visits += [Visit(GAIN, band, code, SWEEP) for band in (bands if index % 2 == 0 else bands[::-1])]
    held = run(hot, visits, "held")
    spares = []
    for ratio, band in chosen.items():
        frequencies = [held.at(GAIN, band, code).frequency for code in HOT_CODES]
        code = code_at(HOT_CODES, frequencies, TARGETS[ratio])
        spares.append(spare_codes(code))
        say(f"N = {ratio} hot: band {band}, {min(frequencies) / 1e9:.4f} to {max(frequencies) / 1e9:.4f} GHz "
            f"over codes {min(HOT_CODES)} to {max(HOT_CODES)}, lock code {code:.0f}, {spares[-1]:.0f} codes spare")

    say(f"cpu_min = {cpu / 60:.3f}")
    # An unsettled point enters the codes with its last windows and is counted.
    say(f"spare_codes = {min(spares):.1f}")
    say(f"unsettled_points = {unsettled}")
    return 0


if __name__ == "__main__":
    run_command(lambda: main(sys.argv[1:]), "drift bench")
