# ============================================================================
# gatebench.py  clkout gate bench: swept enable against the ideal gate
# ============================================================================
"""Transistor bench of the clkout buffer and its gate at one corner."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from flotik import corner as corners
from flotik import measure, ngspice, rawfile
from flotik.corner import ROOT
from flotik.measure import MeasurementError

F_RING = 5.0e9
PERIOD = 1.0 / F_RING
CELLS = ("outbuf", "div2", "clkgate")

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
RUN_AT = 1.0e-9                # run rises, the buffers leave standby
# The logic raises rstb a reference cycle ahead of run and drops both
# together. The divider here only loads the feed, so a shorter lead keeps
# the order without lengthening the run, and its reset gives the
# divide-by-two a defined state at the operating point.
RSTB_LEAD = 0.5e-9
OPEN_AT = 6.0e-9               # gate held open for duty, delay and power
OPEN_FROM = 8.0e-9
OPEN_CYCLES = 10
CLOSE_AT = 10.4e-9
CLOSED_FROM = 11.0e-9          # closed power
CLOSED_CYCLES = 10
SWEEP_AT = 13.0e-9
PHASES = 32
STEP_CYCLES = 8                # one phase: open for half, closed for half
STOP_AT = SWEEP_AT + (PHASES * STEP_CYCLES + 5) * PERIOD
RESTART_AT = STOP_AT + 1.0e-9
REOPEN_AT = RESTART_AT + 5.0e-9
RECLOSE_AT = REOPEN_AT + 6 * PERIOD
END = RECLOSE_AT + 1.0e-9
EDGE = 20e-12

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------
AMBIGUITY = 5e-12              # either sampling edge is ideal this close to the aperture
APERTURE_STEP = 0.5e-12
MATCH_TOLERANCE = 0.1          # of the period, output edge against its ideal place

SIGNALS = ("v(inp)", "v(inn)", "v(clkraw)", "v(clkout)", "v(clkout_en)",
           "i(vclk)", "i(vgate)", "i(vdivf)", "i(vroot)")

FIGURES = ("shortest_pulse_pct", "edge_errors", "windows", "aperture_ps",
           "duty_pct", "duty_err_pct", "delay_ps", "gate_delay_ps",
           "power_uw", "gate_uw", "closed_uw", "cpu_s")


def say(text):
    print(text, flush=True)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def enable_points():
    """Source corners of clkout_en: a held-open stretch, the phase sweep, the reopening."""
    events = [(OPEN_AT, 1), (CLOSE_AT, 0)]
    for phase in range(PHASES):
        start = SWEEP_AT + phase * (STEP_CYCLES * PERIOD + PERIOD / PHASES)
        events += [(start, 1), (start + STEP_CYCLES // 2 * PERIOD, 0)]
    events += [(REOPEN_AT, 1), (RECLOSE_AT, 0)]
    return events


def pwl(events, level):
    points = ["0 0"]
    state = 0
    for time, value in events:
        points.append(f"{time:.6e} {state * level}")
        points.append(f"{time + EDGE:.6e} {value * level}")
        state = value
    return points


def deck(corner):
    vdd = corner.vdd
    lines = [
        "* clkout gate bench",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* supplies",
        "Vclk   vclk   0 {vdd}",
        "Vgate  vgate  0 {vdd}",
        "Vdivf  vdivf  0 {vdd}",
        "Vroot  vroot  0 {vdd}",
        "Vdrv   vdrv   0 {vdd}",
        "",
        "* ring-like input, high at vdd and low 0.3 V below, 100 ohm each side",
        f"Vinp sp 0 sin({{vdd-0.15}}  0.15 {F_RING:.6e} 0)",
        f"Vinn sn 0 sin({{vdd-0.15}} -0.15 {F_RING:.6e} 0)",
        "Rinp sp inp 100",
        "Rinn sn inn 100",
        "Cinp inp 0 {1f*cscale*wire}",
        "Cinn inn 0 {1f*cscale*wire}",
    ]
    for pin, events in (("run", [(RUN_AT, 1), (STOP_AT, 0), (RESTART_AT, 1)]),
                        ("rstb", [(RUN_AT - RSTB_LEAD, 1), (STOP_AT, 0), (RESTART_AT - RSTB_LEAD, 1)]),
                        ("clkout_en", enable_points())):
        points = pwl(events, vdd)
        lines += ["", f"* {pin} through two inverters"]
        lines.append(f"V{pin}_src {pin}_src 0 pwl(" + " ".join(points[:4]))
        lines += ["+ " + " ".join(points[index:index + 4]) for index in range(4, len(points), 4)]
        lines[-1] += ")"
        lines += [
            f"R{pin}_src {pin}_src {pin}_a 100",
            f"N{pin}_1p {pin}_b {pin}_a vdrv vdrv pmos_lvt l=20n nfin=2",
            f"N{pin}_1n {pin}_b {pin}_a 0    0    nmos_lvt l=20n nfin=2",
            f"N{pin}_2p {pin}   {pin}_b vdrv vdrv pmos_lvt l=20n nfin=2",
            f"N{pin}_2n {pin}   {pin}_b 0    0    nmos_lvt l=20n nfin=2",
            f"C{pin}_a {pin}_a 0 {{0.15f*cscale*wire}}",
            f"C{pin}_b {pin}_b 0 {{0.15f*cscale*wire}}",
            f"C{pin}   {pin}   0 {{1f*cscale*wire}}",
        ]
    lines += [
        "",
        "* clock output, gate and clock root",
        "Xclkbuf vclk  0 run inp inn clkraw outbuf",
        "Xgate   vgate 0 run clkout_en clkraw clkout clkgate",
        "Cclkraw clkraw 0 {1f*cscale*wire}",
        "Cclkout clkout 0 {7f*cscale*wire}",
        "Nrtp root clkout vroot vroot pmos_lvt l=20n nfin=12",
        "Nrtn root clkout 0     0     nmos_lvt l=20n nfin=12",
        "Croot root 0 {1f*cscale*wire}",
        "",
        "* divider feed and its first stage",
        "Xdivbuf vdivf 0 run inp inn divclk outbuf",
        "Cdivclk divclk 0 {2f*cscale*wire}",
        "Xhalf vdrv 0 divclk rstb half halfb div2",
        "Chalf  half  0 {1f*cscale*wire}",
        "Chalfb halfb 0 {1f*cscale*wire}",
        "",
        ".options method=trap",
        f".tran 1p {END:.6e} 0 2p",
        ".save " + " ".join(SIGNALS),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

@dataclass
class Pulses:
    rise: np.ndarray
    fall: np.ndarray


def pulses(t, v, level):
    """Whole high pulses: each rise with the first fall after it."""
    rise = measure.crossings(t, v, level, "rise")
    fall = measure.crossings(t, v, level, "fall")
    fall = fall[fall > rise[0]] if rise.size else fall[:0]
    count = min(rise.size, fall.size)
    if rise.size and count < rise.size - 1:
        raise MeasurementError(f"{rise.size} rises but {fall.size} falls")
    return Pulses(rise[:count], fall[:count])


def runt_edges(t, v, vdd):
    """Crossings of 10% or 90% of vdd more or fewer than those of 50%, which mark a runt."""
    count = {(level, edge): measure.crossings(t, v, level * vdd, edge).size
             for level in (0.1, 0.5, 0.9) for edge in ("rise", "fall")}
    return sum(abs(count[level, edge] - count[0.5, edge]) for level in (0.1, 0.9) for edge in ("rise", "fall"))


def windows(t, enable, level):
    """Open windows (rise and fall of the enable pin) in time order."""
    rise = measure.crossings(t, enable, level, "rise")
    fall = measure.crossings(t, enable, level, "fall")
    pairs = []
    for start in rise:
        after = fall[fall > start]
        if after.size == 0:
            raise MeasurementError(f"the enable rising at {start:.6g} s never falls")
        pairs.append((float(start), float(after[0])))
    if not pairs:
        raise MeasurementError("the enable never rises")
    return pairs


def match_output(reference, output, period):
    """Index of the reference pulse that each output pulse copies, or -1.

    The delays of rise and fall are taken as the medians over every output
    pulse, and a pulse matches when both of its edges lie within
    MATCH_TOLERANCE of a period of those places.
    """
    if output.rise.size == 0:
        return np.zeros(0, dtype=int), 0.0, 0.0
    before = np.searchsorted(reference.rise, output.rise) - 1
    valid = before >= 0
    rise_delay = float(np.median(output.rise[valid] - reference.rise[before[valid]]))
    fall_delay = float(np.median(output.fall[valid] - reference.fall[before[valid]]))
    tolerance = MATCH_TOLERANCE * period
    index = np.full(output.rise.size, -1)
    for number, (rise, fall) in enumerate(zip(output.rise, output.fall)):
        nearest = int(np.argmin(np.abs(reference.rise + rise_delay - rise)))
        if (abs(reference.rise[nearest] + rise_delay - rise) < tolerance
                and abs(reference.fall[nearest] + fall_delay - fall) < tolerance):
            index[number] = nearest
    return index, rise_delay, fall_delay


def sample_choices(time, sampling):
    """Indices of the sampling edges that may take an enable change at time."""
    first = int(np.searchsorted(sampling, time))
    choices = {first}
    if first < sampling.size and sampling[first] - time < AMBIGUITY:
        choices.add(first + 1)
    if first > 0 and time - sampling[first - 1] < AMBIGUITY:
        choices.add(first - 1)
    return sorted(choice for choice in choices if choice + 1 < sampling.size)


def expected_pulses(reference, falls, sampling_index_on, sampling_index_off):
    """Reference pulses passed when the flops take the enable at these falls.

    The first flop takes it on fall m, the second on fall m + 1, and the
    latch then moves g in the low phase after that, so the pulses passed
    are those that rise between fall m_on + 1 and fall m_off + 1.
    """
    start = falls[sampling_index_on + 1]
    stop = falls[sampling_index_off + 1]
    return set(np.flatnonzero((reference.rise > start) & (reference.rise < stop)).tolist())


def edge_errors(reference, output, matched, pairs, aperture):
    """Missing and extra edges of the output against the ideal gate for one aperture.

    An output pulse that copies no reference pulse counts as two extra edges,
    and the pulse it should have been as two missing ones.
    """
    falls = reference.fall
    sampling = falls + aperture
    errors = 2 * int(np.sum(matched < 0))
    owner = np.searchsorted([start for start, _ in pairs], output.rise) - 1
    errors += 2 * int(np.sum((owner < 0) & (matched >= 0)))
    for number, (start, stop) in enumerate(pairs):
        seen = set(matched[(owner == number) & (matched >= 0)].tolist())
        best = None
        for on in sample_choices(start, sampling):
            for off in sample_choices(stop, sampling):
                wrong = 2 * len(seen ^ expected_pulses(reference, falls, on, off))
                best = wrong if best is None else min(best, wrong)
        if best is None:
            raise MeasurementError(f"the window at {start:.6g} s has no clock edge to sample it")
        errors += best
    return errors


def best_aperture(reference, output, matched, pairs, period):
    """Sampling instant after the reference fall that the output fits best, and its error count.

    The instant is searched over one period only, so a whole cycle of extra
    latency cannot be fitted away. Of equal fits the middle one is taken.
    """
    candidates = np.arange(-0.5 * period, 0.5 * period, APERTURE_STEP)
    counts = np.array([edge_errors(reference, output, matched, pairs, value) for value in candidates])
    fewest = counts.min()
    best = candidates[counts == fewest]
    return float(best[best.size // 2]), int(fewest)


def shortest_pulse(output, pairs):
    """Shortest high pulse, and shortest low time between pulses of one window."""
    highs = output.fall - output.rise
    owner = np.searchsorted([start for start, _ in pairs], output.rise) - 1
    same = (owner[1:] == owner[:-1]) & (owner[1:] >= 0)
    lows = (output.rise[1:] - output.fall[:-1])[same]
    return float(min(highs.min(), lows.min() if lows.size else np.inf))


def check_signals(signals, names):
    missing = [name for name in names if name not in signals]
    if missing:
        raise MeasurementError(f"the run saved no {', '.join(missing)}")


def judge(t, signals, vdd):
    """Figures of the sweep from the saved vectors (names as in the deck's .save)."""
    check_signals(signals, ("v(clkraw)", "v(clkout)", "v(clkout_en)"))
    level = vdd / 2
    reference = pulses(t, signals["v(clkraw)"], level)
    output = pulses(t, signals["v(clkout)"], level)
    if reference.rise.size < 20:
        raise MeasurementError(f"clkraw made only {reference.rise.size} pulses")
    if output.rise.size == 0:
        raise MeasurementError("clkout never rose")
    pairs = windows(t, signals["v(clkout_en)"], level)
    steady = reference.rise[(reference.rise > OPEN_FROM) & (reference.rise < CLOSE_AT)]
    period = float(np.median(np.diff(steady))) if steady.size > 2 else float(np.median(np.diff(reference.rise)))

    matched, rise_delay, _ = match_output(reference, output, period)
    aperture, errors = best_aperture(reference, output, matched, pairs, period)
    errors += runt_edges(t, signals["v(clkout)"], vdd)
    return {
        "shortest_pulse_pct": shortest_pulse(output, pairs) / period * 100,
        "edge_errors": errors,
        "windows": len(pairs),
        "aperture_ps": aperture * 1e12,
        "gate_delay_ps": rise_delay * 1e12,
    }


def open_figures(t, signals, vdd):
    """Duty, delay and power over OPEN_CYCLES with the gate held open, and power closed."""
    check_signals(signals, SIGNALS)
    level = vdd / 2
    rise = measure.crossings(t, signals["v(clkout)"], level, "rise")
    fall = measure.crossings(t, signals["v(clkout)"], level, "fall")
    rise = rise[rise > OPEN_FROM][:OPEN_CYCLES + 1]
    if rise.size < OPEN_CYCLES + 1:
        raise MeasurementError(f"clkout made {rise.size} rises in the open stretch")
    fall = fall[fall > rise[0]][:OPEN_CYCLES]
    period = (rise[-1] - rise[0]) / OPEN_CYCLES
    duty = float(np.mean(fall - rise[:-1])) / period * 100

    crossing = measure.crossings(t, signals["v(inp)"] - signals["v(inn)"], 0.0, "rise")
    crossing = crossing[crossing < rise[0]][-1]
    stop = rise[0] + OPEN_CYCLES * period
    supplies = {name: measure.supply_power(t, vdd, signals[f"i({name})"], rise[0], stop)
                for name in ("vclk", "vgate", "vdivf", "vroot")}
    closed = measure.supply_power(t, vdd, signals["i(vgate)"] + signals["i(vclk)"],
                                  CLOSED_FROM, CLOSED_FROM + CLOSED_CYCLES * PERIOD)
    return {
        "duty_pct": duty,
        "duty_err_pct": abs(duty - 50),
        "delay_ps": (rise[0] - crossing) * 1e12,
        "power_uw": sum(supplies.values()) * 1e6,
        "gate_uw": supplies["vgate"] * 1e6,
        "closed_uw": closed * 1e6,
    }


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="corner of the limits file, when not run by signoff")
    args = parser.parse_args(argv)

    corner = corners.from_environment()
    if corner is None:
        folder = ROOT / "build" / "gate" / args.corner
        corner = corners.from_limits(args.corner, folder, cells=CELLS)

    run = ngspice.run(deck(corner), corner.folder, "gate", END)
    signals = {name: run[name] for name in SIGNALS}
    figures = judge(run.time, signals, corner.vdd)
    figures.update(open_figures(run.time, signals, corner.vdd))
    figures["cpu_s"] = run.cpu_seconds
    for name in FIGURES:
        value = figures[name]
        say(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def run_command(entry):
    try:
        sys.exit(entry())
    except (ngspice.SimulationError, MeasurementError, rawfile.RawFileError, FileNotFoundError) as error:
        print(f"gate bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_command(main)
