# ============================================================================
# wakebench.py  Standby exit of the transistor PLL with held codes
# ============================================================================
"""Wake from standby at N = 20 and N = 10, the whole pll.sp on transistors."""

import argparse
import sys

import numpy as np

from flotik import corner as corners
from flotik import loopdeck, measure, ngspice, plan, rawfile
from flotik.corner import ROOT
from flotik.loopdeck import Codes
from flotik.measure import MeasurementError

CELLS = ("bias", "bbpd", "cp", "dac", "lpf", "vtoi", "ring_cell", "ring_replica",
         "outbuf", "clkgate", "div2", "divcnt")
RATIOS = (20, 10)

# ----------------------------------------------------------------------------
# Held codes
# ----------------------------------------------------------------------------
# (band, gain code, DAC code) near N x 250 MHz, from the osc bench's point
# tables of runs c25_tt, c25_ss and c25_ff at the gain code the loop bench
# chose at that corner, interpolated linearly in the DAC code. N = 20 takes
# the band whose code lies nearest mid-range, and N = 10 band 0, whose
# every 128th code is in the tables, except at ff, where band 0 stops at
# 2.42 GHz. The bench prints the running frequency, so a ring that has
# moved shows in its output.
HELD = {
    "tt": {20: (11, 2, 480), 10: (0, 2, 760)},
    "ss": {20: (12, 3, 455), 10: (0, 3, 680)},
    "ff": {20: (11, 1, 435), 10: (1, 1, 670)},
}

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
FIRST_REF = 0.2e-9             # reference edge that releases rstb
START_ALLOWANCE = 0.8e-9       # start and first periods, beyond N + 1 periods
FREQUENCY_PERIODS = 4          # last ring periods that give the running frequency

FIGURES = ("start_ns", "edge_error", "first_div_ns", "cpu_s")


def say(text):
    print(text, flush=True)


def held_codes(corner, ratio):
    table = HELD.get(corner.name) or HELD.get(corner.process)
    if table is None:
        raise KeyError(f"no held codes for corner {corner.name} (process {corner.process})")
    band, gain, code = table[ratio]
    return Codes(band=band, gain=gain, kp=0, modulus=ratio // 2, dac=code)


def schedule(ratio):
    """Reference edges, rstb and run source edges, and the stop time.

    rstb rises on one reference edge and run on the next, as the control
    logic releases them.
    """
    edges = [FIRST_REF + index * plan.T_REF for index in range(3)]
    release, run = edges[0], edges[1]
    period = 1.0 / (ratio * plan.F_REF)
    stop = run + START_ALLOWANCE + (ratio + 1) * period
    return edges, release, run, stop


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

SAVES = ("v(ref)", "v(run)", "v(rstb)", "v(div)", "v(xpll.ringp)", "v(xpll.ringn)", "v(xpll.divclk)")


def deck(corner, ratio, parts=None, codes=None):
    """The wake deck at N = ratio, with the held codes of the corner unless codes are given."""
    codes = codes or held_codes(corner, ratio)
    edges, release, run, stop = schedule(ratio)
    ports = loopdeck.pll_ports(loopdeck.pll_file(parts))
    head = f"wake bench N {ratio} band {codes.band} gain {codes.gain} code {codes.dac}"
    lines = [loopdeck._head(corner, head, parts)]
    lines += loopdeck._control("en", high=True)
    lines += loopdeck._control("rstb", rise=release)
    lines += loopdeck._control("run", rise=run)
    lines += loopdeck._control("clkout_en")
    lines += loopdeck._clock("ref", edges, plan.T_REF)
    lines += loopdeck._static_codes("b", codes.band, 4)
    lines += loopdeck._static_codes("g", codes.gain, 2)
    lines += loopdeck._static_codes("kp", 0, 6)
    lines += loopdeck._static_codes("m", codes.modulus, 4)
    lines += loopdeck._static_codes("d", codes.dac, 10)
    lines += loopdeck._pll_instance(ports)
    lines += ["", *loopdeck._options(stop, loopdeck.MAX_STEP), ".save " + " ".join(SAVES), ".end"]
    return "\n".join(lines) + "\n", stop


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def first_crossing(t, v, level, after):
    """First crossing of level in either direction after a time."""
    found = [edges[edges > after] for edges in
             (measure.crossings(t, v, level, "rise"), measure.crossings(t, v, level, "fall"))]
    found = [edges[0] for edges in found if edges.size]
    if not found:
        raise MeasurementError(f"no crossing of {level:.4g} after {after:.6g} s")
    return float(min(found))


def counted_edge(ring_rises, divider_edge):
    """Number of the ring's rising edge that made a divider edge, 0 when none came before it.

    The divider's latency is under one ring period, so the edge that made
    it is the last ring edge before it.
    """
    return int(np.searchsorted(ring_rises, divider_edge))


def first_period(ring_rises, divider_rises, ratio):
    """Ring edges of the first two divider edges, the edges between them and the error.

    The divider's first edge must come from the ring's first rising edge,
    and the next one N ring edges later.
    """
    ring_rises = np.asarray(ring_rises, dtype=float)
    divider_rises = np.asarray(divider_rises, dtype=float)
    if ratio < 2:
        raise MeasurementError(f"ratio {ratio} is not a divider ratio")
    if ring_rises.size < ratio + 1:
        raise MeasurementError(f"the ring made {ring_rises.size} rising edges, fewer than {ratio + 1}")
    if divider_rises.size < 2:
        raise MeasurementError(f"the divider made {divider_rises.size} rising edges after the wake")
    first = counted_edge(ring_rises, divider_rises[0])
    second = counted_edge(ring_rises, divider_rises[1])
    edges = second - first
    return first, edges, max(abs(first - 1), abs(edges - ratio))


def running_frequency(ring_rises, periods=FREQUENCY_PERIODS):
    ring_rises = np.asarray(ring_rises, dtype=float)
    if ring_rises.size < periods + 1:
        raise MeasurementError(f"{ring_rises.size} ring edges give no frequency over {periods} periods")
    return periods / (ring_rises[-1] - ring_rises[-1 - periods])


def judge(t, signals, vdd, ratio):
    """Figures of one wake from the saved vectors (names as in SAVES)."""
    missing = [name for name in SAVES if name not in signals]
    if missing:
        raise MeasurementError(f"the run saved no {', '.join(missing)}")
    level = vdd / 2
    rstb = measure.crossings(t, signals["v(rstb)"], level, "rise")
    run = measure.crossings(t, signals["v(run)"], level, "rise")
    if rstb.size != 1 or run.size != 1:
        raise MeasurementError(f"rstb rose {rstb.size} times and run {run.size} times")
    if rstb[0] >= run[0]:
        raise MeasurementError("rstb did not rise ahead of run")
    reference = measure.crossings(t, signals["v(ref)"], level, "rise")
    reference = reference[reference <= run[0]]
    if reference.size == 0:
        raise MeasurementError("no reference edge before run")

    differential = signals["v(xpll.ringp)"] - signals["v(xpll.ringn)"]
    start = first_crossing(t, differential, 0.0, run[0])
    ring_rises = measure.crossings(t, differential, 0.0, "rise")
    ring_rises = ring_rises[ring_rises > run[0]]
    divider = measure.crossings(t, signals["v(div)"], level, "rise")
    divider = divider[divider > rstb[0]]
    first, edges, error = first_period(ring_rises, divider, ratio)
    return {
        "start_ns": (start - run[0]) * 1e9,
        "first_edge": first,
        "edges": edges,
        "edge_error": error,
        "first_div_ns": (divider[0] - reference[-1]) * 1e9,
        "second_div_ns": (divider[1] - reference[-1]) * 1e9,
        "freq_ghz": running_frequency(ring_rises) * 1e-9,
    }


def worst(per_ratio, name):
    """Largest value of a figure over the ratios."""
    values = [figures[name] for figures in per_ratio.values()]
    if not values:
        raise MeasurementError(f"no ratio gave {name}")
    return max(values)


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="corner of the limits file, when not run by signoff")
    args = parser.parse_args(argv)

    corner = corners.from_environment()
    if corner is None:
        corner = corners.from_limits(args.corner, ROOT / "build" / "wake" / args.corner, cells=CELLS)

    per_ratio = {}
    cpu = 0.0
    for ratio in RATIOS:
        text, stop = deck(corner, ratio)
        run = ngspice.run(text, corner.folder, f"wake_n{ratio}", stop)
        cpu += run.cpu_seconds
        say(f"wake N = {ratio}: {run.cpu_seconds:.1f} s CPU ({run.name})")
        figures = judge(run.time, {name: run[name] for name in SAVES}, corner.vdd, ratio)
        per_ratio[ratio] = figures
        for name, value in figures.items():
            say(f"{name}_n{ratio} = {value:.4f}" if isinstance(value, float) else f"{name}_n{ratio} = {value}")

    say(f"start_ns = {worst(per_ratio, 'start_ns'):.4f}")
    say(f"edge_error = {worst(per_ratio, 'edge_error')}")
    say(f"first_div_ns = {worst(per_ratio, 'first_div_ns'):.4f}")
    say(f"cpu_s = {cpu:.1f}")
    return 0


def run_command(entry):
    try:
        sys.exit(entry())
    except (ngspice.SimulationError, MeasurementError, rawfile.RawFileError, FileNotFoundError, KeyError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_command(main)
