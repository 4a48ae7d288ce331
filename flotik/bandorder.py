# ============================================================================
# bandorder.py  Band order bench: band code stepped at one DAC code
# ============================================================================
"""Rise of each band over the band below, at the DAC and gain code where steps are smallest.

Run by signoff as the command bench band_order, or by hand as
`python3 -m flotik.bandorder --corner ss`.
"""

import sys

from flotik import oscbench
from flotik.loopbench import run_command
from flotik.measure import MeasurementError
from flotik.oscbench import BANDS, SWEEP, TOP_CODE, Visit, say

# The ring's frequency rises less than linearly with its tail current, and
# the less the higher the current, so a band's share of the tail counts for
# least at the top code and the top gain code. The osc bench tables put the
# smallest steps there at every corner (3.36%, 3.24% and 3.62% at tt, ss
# and ff, against 3.47%, 3.40% and 3.94% at code 0).
GAIN = 3
CODE = TOP_CODE


def order():
    return [Visit(GAIN, band, CODE, SWEEP) for band in range(BANDS)]


def steps_pct(frequencies):
    """Rise of each band over the band below, in percent."""
    if len(frequencies) != BANDS:
        raise MeasurementError(f"{len(frequencies)} bands measured, {BANDS} needed")
    for band, frequency in enumerate(frequencies):
        if not frequency > 0:
            raise MeasurementError(f"band {band}: frequency {frequency!r}")
    return [(high / low - 1) * 100 for low, high in zip(frequencies, frequencies[1:])]


def main(argv=None):
    args = oscbench._arguments(argv, __doc__.split("\n")[0])
    corner = oscbench.bench_corner(args, "band_order")
    visits = order()
    say(f"band order at {corner.name}: {corner.process} {corner.vdd} V {corner.temp} C, "
        f"bands 0 to 15 at code {CODE}, gain code {GAIN}, {oscbench.schedule(visits)[-1].stop * 1e9:.1f} ns")
    outcome = oscbench.run_plan(corner, visits, corner.folder, "band_order", title="band order bench")
    oscbench.report(outcome)
    say(f"cpu_min = {outcome.cpu_seconds / 60:.3f}")
    if outcome.failures:
        raise MeasurementError("; ".join(outcome.failures))
    steps = steps_pct([outcome.at(GAIN, band, CODE).frequency for band in range(BANDS)])
    for band, step in enumerate(steps):
        say(f"band {band + 1} over band {band}: {step:+.3f}%")
    # An unsettled point enters the step with its last windows and is counted.
    say(f"step_pct = {min(steps):.4f}")
    say(f"unsettled_points = {len(outcome.unsettled)}")
    return 0


if __name__ == "__main__":
    run_command(lambda: main(sys.argv[1:]), "band order bench")
