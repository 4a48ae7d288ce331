# ============================================================================
# oscbench.py  Ring tuning bench over band, DAC and gain codes
# ============================================================================
"""Ring frequency over band and DAC code at one corner, one transient a gain code.

Run by signoff as the command bench osc, or by hand as
`python3 -m flotik.oscbench --corner ss [--temp T] [--vdd V]`.
`python3 -m flotik.oscbench plot OUTPUT FOLDER... [--gain G]` draws the
tuning curves from the tables that runs left in their folders, and
`python3 -m flotik.oscbench drift --process ss` holds the codes chosen at
-40 C for N = 20 and N = 10 and looks for each target at 125 C.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from flotik import corner as corners
from flotik import ngspice
from flotik.corner import ROOT
from flotik.loopbench import run_command
from flotik.measure import MeasurementError, crossings

CELLS = ("bias", "dac", "lpf", "vtoi", "ring_cell", "ring_replica", "outbuf")
BANDS = 16
GAINS = 4
TOP_CODE = 1023
SWEEP_CODES = (0, 128, 256, 384, 512, 640, 768, 896, 1023)
SWEEP_BANDS = (0, 7, 15)

# Stimulus timing
EDGE = 20e-12
SOURCE_OHMS = 100
RUN_RISE = 0.1e-9
# 50 steps a cycle at 5 GHz. At ff, 5 ps and 6 ps stopped with a time step
# too small in the first nanosecond, so every corner runs at 4 ps. KLU
# also stopped once at ff at 4 ps, after a singular matrix in the replica
# amplifier, so the ff process runs on ngspice's default solver.
MAX_STEP = 4e-12
SPARSE_PROCESSES = ("ff",)

# Point lengths: a settling allowance for the kind of step, then room for
# the point's cycles plus one at the slowest expected frequency. The DAC
# allowances leave band 0 at ss and gain code 3, the slowest case, within
# 0.03% of its settled frequency over the last cycles of the point.
FIRST_SETTLE = 5e-9            # from standby
NEAR_SETTLE = 0.6e-9           # band code moved by one, at most two bits
FAR_SETTLE = 1.0e-9            # any other band step
# vtoi's output device is off at code 0 and its drive node slews for
# several ns before vbc moves, so the step out of code 0 waits longest.
WAKE_SETTLE = 7e-9
# A 128-code step moves the frequency by 2 to 4%. vtoi's diode alone sets
# vbc, and its current falls with the code, so the lower codes settle
# more slowly (0.7 ns time constant at code 896, 2 ns at code 128, ss).
DAC_SETTLE = ((640, 2.8e-9), (384, 4.5e-9), (256, 6.3e-9), (0, 9.5e-9))  # (lowest code, allowance)
# Fitted to the slowest of the first sizing's tt, ss and ff tables at every
# band and code, then lowered by 11% to keep the last period inside its
# segment. Band 0 at code 0 now runs only 2% above it at ff.
SLOW_BAND0 = 1.55e9            # band 0 at code 0
BAND_EXPONENT = 0.80           # frequency against tail units (6 + band)
CODE_SPAN = 0.23               # rise from code 0 to the top code


@dataclass(frozen=True)
class Precision:
    """Settling test of one class of points: every later value within these of the later mean."""
    period: float              # relative
    vload: float               # volts, cycle mean of the replica's vload
    vbc: float                 # volts, cycle mean of vbc
    cycles: int                # settled cycles required


# The sweep points set the local slopes, whose 128-code steps are 2 to 4%
# of the frequency, so they are held to 0.2%. The other bands only enter
# the overlap and the band step, where 0.5% moves no figure by more than
# a tenth of its margin.
SWEEP = Precision(period=2e-3, vload=2e-3, vbc=1e-3, cycles=3)
EDGE_POINT = Precision(period=5e-3, vload=5e-3, vbc=2e-3, cycles=2)
MIN_CYCLES = SWEEP.cycles
PERIOD_TOLERANCE = SWEEP.period
VLOAD_TOLERANCE = SWEEP.vload
VBC_TOLERANCE = SWEEP.vbc

FIGURES = ("fmin_ghz", "fmax_ghz", "overlap_pct", "band_step_pct", "krel_spread_pct")


def say(text):
    print(text, flush=True)


# ----------------------------------------------------------------------------
# Point plan
# ----------------------------------------------------------------------------

@dataclass
class Segment:
    band: int
    code: int
    start: float
    stop: float
    kind: str = "near"
    precision: Precision = SWEEP


def point_order(sweep_bands=SWEEP_BANDS):
    """(band, code) pairs in run order: every band at both ends, a few bands in between.

    The run starts at code 0, where vbc holds its operating point, then
    wakes vtoi with a step to the top code and steps the DAC code down
    between groups. A step down to code 0 would leave vbc to the diode's
    falling current for tens of ns at ss. Every group runs upward from its
    lowest band, so each band of the sweep is measured at the same time
    after its DAC step.
    """
    sweep_bands = sorted(set(sweep_bands))
    order = []
    for code in [0, TOP_CODE] + [code for code in reversed(SWEEP_CODES) if code not in (0, TOP_CODE)]:
        bands = list(range(BANDS)) if code in (0, TOP_CODE) else sweep_bands
        order += [(band, code) for band in bands]
    return order


def slow_period(band, code):
    """Longest period expected at a point, for the length of its segment."""
    frequency = SLOW_BAND0 * ((6 + band) / 6) ** BAND_EXPONENT * (1 + CODE_SPAN * code / TOP_CODE)
    return 1 / frequency


def step_kind(previous, band, code):
    if previous is None:
        return "first"
    if code != previous[1]:
        return "wake" if previous[1] == 0 else "dac"
    if abs(band - previous[0]) == 1 and bin(band ^ previous[0]).count("1") < 3:
        return "near"
    return "far"


def allowance(kind, code):
    """Settling allowance of a point reached by a step of this kind."""
    if kind == "dac":
        return next(settle for lowest, settle in DAC_SETTLE if code >= lowest)
    return {"first": FIRST_SETTLE, "near": NEAR_SETTLE, "far": FAR_SETTLE, "wake": WAKE_SETTLE}[kind]


def schedule(order, loose_bands=()):
    """Contiguous segments for the points in order; loose_bands are held to EDGE_POINT."""
    segments = []
    start = RUN_RISE
    previous = None
    for band, code in order:
        kind = step_kind(previous, band, code)
        precision = EDGE_POINT if band in loose_bands else SWEEP
        length = allowance(kind, code) + (precision.cycles + 1) * slow_period(band, code)
        segments.append(Segment(band, code, start, start + length, kind, precision))
        start += length
        previous = (band, code)
    return segments


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _bits(value, width):
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


def _pin_source(name, levels, times):
    """PWL source for one static pin: levels[k] holds from times[k], 20 ps edges, 100 ohm."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    text = " ".join(f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points)
    return [f"v{name}_src {name}_src 0 pwl({text})",
            f"r{name}_src {name}_src {name} {SOURCE_OHMS}"]


SAVES = ("v(ringp)", "v(ringn)", "v(xring.vload)", "v(vbc)", "i(vring)")


def deck(corner, gain, segments, stop, max_step=MAX_STEP, saves=SAVES):
    times = [0.0] + [segment.start for segment in segments]
    lines = [
        f"* osc bench, gain code {gain}, {len(segments)} points",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'ring.sp'}",
        "",
        "* bench drivers, outside the IP",
        ".subckt bench_inv a y vdd vss",
        "Nbp y a vdd vdd pmos_lvt l=20n nfin=4",
        "Nbn y a vss vss nmos_lvt l=20n nfin=4",
        ".ends bench_inv",
        ".subckt clock_root a vdd vss",
        "Ncp y a vdd vdd pmos_lvt l=20n nfin=12",
        "Ncn y a vss vss nmos_lvt l=20n nfin=12",
        "Cy y vss 1f",
        ".ends clock_root",
        "",
        "* supplies: vring feeds the ring alone",
        "vdda vdd 0 {vdd}",
        "vring vdd_ring 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "",
        "* enable and run",
    ]
    lines += _pin_source("en", [1], [0.0])
    lines += _pin_source("run", [0, 1], [0.0, RUN_RISE])

    lines += ["", "* band and DAC codes, held from each point's start"]
    for index in range(4):
        levels = [_bits(segments[0].band, 4)[index]] + [_bits(s.band, 4)[index] for s in segments]
        lines += _pin_source(f"b{3 - index}", levels, times)
    for index in range(10):
        levels = [_bits(segments[0].code, 10)[index]] + [_bits(s.code, 10)[index] for s in segments]
        lines += _pin_source(f"d{9 - index}", levels, times)
    lines += ["", "* gain code"]
    for index in range(2):
        lines += _pin_source(f"g{1 - index}", [_bits(gain, 2)[index]], [0.0])

    lines += [
        "",
        "* control path and ring, wired as in pll.sp",
        "xbias   vdd 0 en vbn vbp bias",
        "xdac    vdd 0 en vbp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vctl dac",
        "xlpf    0 vctl dump lpf",
        "xvtoi   vdd 0 en vbn vctl vbc vtoi",
        "xring   vdd_ring 0 run vbn vbc b3 b2 b1 b0 g1 g0 ringp ringn ring",
        "xclkbuf vdd 0 run ringp ringn clkout outbuf",
        "xdivbuf vdd 0 run ringp ringn divclk outbuf",
        "",
        "* clock root, and a bench inverter for the div2 clock input",
        "xroot clkout vddb 0 clock_root",
        "xdivin divclk divin vddb 0 bench_inv",
        "cdivin divin 0 1f",
        "",
        "* wire loads as in pll.sp",
        "cvctl   vctl   0 {2f*cscale*wire}",
        "cvbc    vbc    0 {2f*cscale*wire}",
        "cvbn    vbn    0 {2f*cscale*wire}",
        "cvbp    vbp    0 {2f*cscale*wire}",
        "cclkout clkout 0 {7f*cscale*wire}",
        "cdivclk divclk 0 {2f*cscale*wire}",
        "cdump   dump   0 {1f*cscale*wire}",
        "cringp  ringp  0 {1f*cscale*wire}",
        "cringn  ringn  0 {1f*cscale*wire}",
        *[f"c{pin} {pin} 0 {{1f*cscale*wire}}" for pin in
          ("en", "run", "b3", "b2", "b1", "b0", "g1", "g0",
           "d9", "d8", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0")],
        "",
        ".options method=trap minbreak=1e-14 abstol=1e-13" + ("" if corner.process in SPARSE_PROCESSES else " klu"),
        f".tran 1p {stop:.6e} 0 {max_step:.3e}",
        ".save " + " ".join(saves),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def settled_index(values, tolerance, relative=True, minimum=MIN_CYCLES):
    """First index from which every value lies within tolerance of the mean of the rest.

    None when fewer than `minimum` values would remain.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError("settling needs a finite one-dimensional series")
    for index in range(values.size - minimum + 1):
        rest = values[index:]
        mean = rest.mean()
        spread = np.abs(rest - mean)
        if relative:
            spread = spread / abs(mean)
        if np.all(spread <= tolerance):
            return index
    return None


def cycle_means(time, value, edges):
    """Mean of value over each interval between successive edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    area = np.interp(edges, time, cumulative)
    return np.diff(area) / np.diff(edges)


class Unsettled(MeasurementError):
    """A point whose period, vload or vbc had not settled by the end of its segment.

    It carries the frequency and ring current of the segment's last cycles,
    so the bench can still print every figure and count the point.
    """

    def __init__(self, message, frequency, ring_ma):
        super().__init__(message)
        self.frequency = frequency
        self.ring_ma = ring_ma


@dataclass
class Point:
    gain: int
    band: int
    code: int
    frequency: float
    settle: float              # from the code step to the window's first edge
    cycles: int
    ring_ma: float


def measure_segment(time, differential, vload, ring_current, segment, vbc=None, precision=None):
    """Frequency of one segment, where it settled, its settled cycles and the time left after them.

    The point has settled at the first rising crossing of the differential
    output after which every period stays within the precision's period
    tolerance of the mean of the later periods, and every cycle mean of
    vload (and of vbc, when given) within its tolerance of the later ones.
    Fewer settled cycles than the precision asks for raise Unsettled,
    because the segment is then too short. The frequency and the ring
    current are taken over the last of those cycles, as many as the
    precision asks for, and over the segment's last cycles for Unsettled.
    """
    precision = precision or segment.precision
    minimum = precision.cycles
    edges = crossings(time, differential, 0.0, "rise")
    edges = edges[(edges > segment.start) & (edges < segment.stop)]
    if edges.size < minimum + 1:
        raise MeasurementError(f"band {segment.band} code {segment.code}: {edges.size} edges "
                               f"between {segment.start:.4g} s and {segment.stop:.4g} s")
    periods = np.diff(edges)
    first_period = settled_index(periods, precision.period, True, minimum)
    first_vload = settled_index(cycle_means(time, vload, edges), precision.vload, False, minimum)
    # At code 0 vbc sits below the reference threshold wherever it rests, and
    # the wake of the ring kicks it down, so it is not waited for there.
    first_vbc = 0
    if vbc is not None and segment.code > 0:
        first_vbc = settled_index(cycle_means(time, vbc, edges), precision.vbc, False, minimum)
    # The test below cannot see a slow exponential tail, which the early
    # settled cycles still carry, so the frequency comes from the last ones.
    window = edges[-(minimum + 1):]
    frequency = minimum / (window[-1] - window[0])
    current = cycle_means(time, ring_current, window[[0, -1]])[0]
    if first_period is None or first_vload is None or first_vbc is None:
        raise Unsettled(f"band {segment.band} code {segment.code}: the period, vload or vbc did not "
                        f"settle before {segment.stop:.4g} s", frequency, -current * 1e3)
    first = max(first_period, first_vload, first_vbc)
    if periods.size - first < minimum:
        raise Unsettled(f"band {segment.band} code {segment.code}: only {periods.size - first} "
                        f"settled cycles before {segment.stop:.4g} s", frequency, -current * 1e3)
    # time the segment could lose and still hold its cycles
    spare = segment.stop - edges[first + minimum]
    return frequency, edges[first] - segment.start, periods.size - first, -current * 1e3, spare


def settle_summary(measured):
    """Longest settle and least spare time for each kind of step, from (segment, settle, spare) rows."""
    rows = {}
    for segment, settle, spare in measured:
        count, longest, least = rows.get(segment.kind, (0, 0.0, math.inf))
        rows[segment.kind] = (count + 1, max(longest, settle), min(least, spare))
    return rows


# ----------------------------------------------------------------------------
# Figures from a table of points
# ----------------------------------------------------------------------------

def _lookup(points):
    table = {}
    for point in points:
        frequency = float(point.frequency)
        if not math.isfinite(frequency) or frequency <= 0:
            raise MeasurementError(f"gain {point.gain} band {point.band} code {point.code}: "
                                   f"frequency {point.frequency!r}")
        table[(point.gain, point.band, point.code)] = frequency
    return table


def _get(table, gain, band, code):
    try:
        return table[(gain, band, code)]
    except KeyError:
        raise MeasurementError(f"no point at gain {gain} band {band} code {code}") from None


def local_slopes(frequencies, codes=SWEEP_CODES):
    """df/dcode between neighbouring sweep codes."""
    return [(f2 - f1) / (c2 - c1) for c1, c2, f1, f2 in zip(codes, codes[1:], frequencies, frequencies[1:])]


def figures(points, gains=range(GAINS)):
    """The five range figures from measured points.

    fmin    band 0 at code 0, highest over gain codes
    fmax    band 15 at the top code, lowest over gain codes
    overlap share of a band's range that the next band covers, worst pair
    step    rise of a band's lowest frequency over the band below, smallest
    spread  largest over smallest local slope minus one, slopes between the
            sweep codes of bands 0, 7 and 15, worst band and gain code

    For one N the loop locks at one frequency, so K_rel at the lock code is
    the local slope over that frequency, and its spread over the DAC range
    is the spread of the slope.
    """
    table = _lookup(points)
    gains = list(gains)
    if not gains:
        raise MeasurementError("no gain code")
    fmin = max(_get(table, gain, 0, 0) for gain in gains)
    fmax = min(_get(table, gain, BANDS - 1, TOP_CODE) for gain in gains)

    overlaps, steps = [], []
    for gain in gains:
        for band in range(BANDS - 1):
            low, high = _get(table, gain, band, 0), _get(table, gain, band, TOP_CODE)
            next_low = _get(table, gain, band + 1, 0)
            if high <= low:
                raise MeasurementError(f"gain {gain} band {band}: the top code is not above code 0")
            overlaps.append((high - next_low) / (high - low) * 100)
            steps.append((next_low / low - 1) * 100)

    spreads = []
    for gain in gains:
        for band in SWEEP_BANDS:
            slopes = local_slopes([_get(table, gain, band, code) for code in SWEEP_CODES])
            if min(slopes) <= 0:
                raise MeasurementError(f"gain {gain} band {band}: the frequency does not rise between "
                                       "every pair of sweep codes")
            spreads.append((max(slopes) / min(slopes) - 1) * 100)

    return {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "overlap_pct": min(overlaps),
        "band_step_pct": min(steps),
        "krel_spread_pct": max(spreads),
    }


def write_table(points, path):
    with open(path, "w") as handle:
        handle.write("# gain band code frequency_ghz settle_ns cycles ring_ma\n")
        for point in points:
            handle.write(f"{point.gain} {point.band} {point.code} {point.frequency / 1e9:.6f} "
                         f"{point.settle * 1e9:.3f} {point.cycles} {point.ring_ma:.4f}\n")


def read_table(path):
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise MeasurementError(f"{path}:{number}: expected 7 fields, got {len(fields)}")
        try:
            points.append(Point(int(fields[0]), int(fields[1]), int(fields[2]), float(fields[3]) * 1e9,
                                float(fields[4]) * 1e-9, int(fields[5]), float(fields[6])))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}") from None
    if not points:
        raise MeasurementError(f"{path} holds no points")
    return points


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def override(corner, temp=None, vdd=None):
    """Move the corner's temperature or supply, for the crossing and drift runs."""
    if temp is None and vdd is None:
        return corner
    lines = corner.header.read_text().splitlines()
    for index, line in enumerate(lines):
        if temp is not None and line.startswith(".temp "):
            lines[index] = f".temp {temp}"
        if vdd is not None and line.startswith(".param vdd="):
            lines[index] = f".param vdd={vdd}"
    header = corner.folder / "header_override.spice"
    header.write_text("\n".join(lines) + "\n")
    corner.header = header
    corner.temp = corner.temp if temp is None else float(temp)
    corner.vdd = corner.vdd if vdd is None else float(vdd)
    return corner


def with_klu(text):
    """The deck with klu added to its .options line."""
    changed, count = re.subn(r"(?m)^(\.options\b.*)$", r"\1 klu", text, count=1)
    if not count:
        raise MeasurementError("the deck has no .options line")
    return changed


def simulate(text, folder, name, stop, minutes):
    """One ngspice run of a deck, repeated once on the other solver after a known stop.

    At ss and -40 C a held-code deck stopped with a time step too small at
    a DAC step on KLU, and at ff the operating point of gain code 0 failed
    on Sparse 1.3 and converged on KLU. A KLU run that stops with a time
    step too small is repeated on Sparse 1.3, and a Sparse 1.3 run whose
    operating point fails is repeated on KLU. The CPU time of both
    attempts is counted.
    """
    try:
        return ngspice.run(text, folder, name, stop, minutes)
    except ngspice.SimulationError as error:
        sparse = ngspice.without_klu(text)
        if sparse is not None and "timestep too small" in str(error).lower():
            again, solver = sparse, "Sparse 1.3"
        elif sparse is None and ngspice.OPERATING_POINT.search(error.log_text):
            again, solver = with_klu(text), "KLU"
        else:
            raise
        say(f"{error}; repeated with {solver}")
        run = ngspice.run(again, folder, name, stop, minutes)
        run.cpu_seconds += error.cpu_seconds
        return run


def run_gain(corner, gain, order, folder, max_step=MAX_STEP, minutes=25, name=None, loose_bands=()):
    """One transient over every point of one gain code.

    Returns the points, the points that could not be measured, the run,
    its CPU seconds, a (segment, settle, spare) row for every settled point
    and the points that did not settle. An unsettled point is among the
    points too, with no settled cycles and the frequency of its last cycles.
    """
    segments = schedule(order, loose_bands)
    stop = segments[-1].stop
    name = name or f"osc_g{gain}"
    run = simulate(deck(corner, gain, segments, stop, max_step), folder, name, stop, minutes)
    differential = run["v(ringp)"] - run["v(ringn)"]
    points, failures, settles, unsettled = [], [], [], []
    for segment in segments:
        try:
            frequency, settle, cycles, current, spare = measure_segment(
                run.time, differential, run["v(xring.vload)"], run["i(vring)"], segment, run["v(vbc)"])
        except Unsettled as error:
            unsettled.append(f"gain {gain}: {error}")
            points.append(Point(gain, segment.band, segment.code, error.frequency,
                                segment.stop - segment.start, 0, error.ring_ma))
            continue
        except MeasurementError as error:
            failures.append(f"gain {gain}: {error}")
            continue
        points.append(Point(gain, segment.band, segment.code, frequency, settle, cycles, current))
        settles.append((segment, settle, spare))
    return points, failures, run, run.cpu_seconds, settles, unsettled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="corner of the limits file, when not run by signoff")
    parser.add_argument("--folder", default=None, help="run folder, when not run by signoff")
    parser.add_argument("--temp", type=float, default=None, help="temperature in place of the corner's")
    parser.add_argument("--vdd", type=float, default=None, help="supply in place of the corner's")
    parser.add_argument("--gains", default="0,1,2,3", help="gain codes to run")
    parser.add_argument("--sweep-bands", default=None,
                        help="bands swept over every sweep code, in addition to 0, 7 and 15")
    args = parser.parse_args(argv)

    corner = corners.from_environment()
    if corner is None:
        folder = Path(args.folder or ROOT / "build" / "osc" / args.corner)
        corner = corners.from_limits(args.corner, folder, cells=CELLS)
    corner = override(corner, args.temp, args.vdd)
    gains = [int(text) for text in args.gains.split(",")]
    sweep = set(SWEEP_BANDS)
    if args.sweep_bands:
        sweep |= {int(text) for text in args.sweep_bands.split(",")}
    order = point_order(sweep)
    loose = set(range(BANDS)) - sweep
    say(f"osc bench at {corner.name}: {corner.process} {corner.vdd} V {corner.temp} C, "
        f"gain codes {gains}, {len(order)} points a gain code, "
        f"{schedule(order, loose)[-1].stop * 1e9:.1f} ns a run")

    points, failures, settles, unsettled, cpu = [], [], [], [], 0.0
    for gain in gains:
        found, failed, run, run_cpu, settled, late = run_gain(corner, gain, order, corner.folder,
                                                              loose_bands=loose)
        cpu += run_cpu
        points += found
        failures += failed
        settles += settled
        unsettled += late
        say(f"run {run.deck.name}: {run_cpu:.0f} s CPU, {len(run.time)} time points, "
            f"{len(found) - len(late)} points measured, {len(late)} unsettled, {len(failed)} not measured")
        write_table(points, corner.folder / "osc_points.txt")

    for point in points:
        say(f"point gain {point.gain} band {point.band:2d} code {point.code:4d}: "
            f"{point.frequency / 1e9:.4f} GHz, {point.ring_ma:.3f} mA, settled {point.settle * 1e9:.2f} ns, "
            f"{point.cycles} cycles")
    for kind, (count, longest, least) in settle_summary(settles).items():
        say(f"settle after {kind} steps: {count} points, longest {longest * 1e9:.2f} ns, "
            f"least spare {least * 1e9:.2f} ns")
    for text in unsettled:
        say(f"unsettled: {text}")
    say(f"cpu_min = {cpu / 60:.3f}")
    if failures:
        raise MeasurementError("; ".join(failures))
    # An unsettled point enters the figures with its last cycles, and the
    # count of such points is a figure of its own, which a row holds to zero.
    result = figures(points, gains)
    for name in FIGURES:
        say(f"{name} = {result[name]:.4f}")
    say(f"unsettled_points = {len(unsettled)}")
    return 0


# ----------------------------------------------------------------------------
# Drift with held codes
# ----------------------------------------------------------------------------

DRIFT_TARGETS = {20: 5.0e9, 10: 2.5e9}
KREL_TARGET = 300e-6           # per DAC code, as the gain calibration aims
KREL_CODES = (256, 768)
SEARCH_CODE = 512
CAL_TEMP, CAL_VDD = -40, 0.70
HELD = ((125, 0.665), (125, 0.735))
EDGE_CODES = 16                # lock detection flags a code this close to either end
DRIFT_CODES = (1023, 768, 512, 256, 0)   # downward, as the bench steps


def target_code(points, band, target):
    """DAC code at which a band reaches target, by linear interpolation; None outside the range."""
    rows = sorted((point.code, point.frequency) for point in points if point.band == band)
    if len(rows) < 2:
        raise MeasurementError(f"band {band}: fewer than two codes measured")
    codes, frequencies = zip(*rows)
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasurementError(f"band {band}: the frequency does not rise with the code")
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    return float(np.interp(target, frequencies, codes))


def choose_gain(points, target):
    """Gain code whose K_rel at band 8 lies nearest the calibration's aim."""
    krel = {}
    for gain in sorted({point.gain for point in points}):
        table = {p.code: p.frequency for p in points if p.gain == gain and p.band == 8}
        krel[gain] = (table[KREL_CODES[1]] - table[KREL_CODES[0]]) / (KREL_CODES[1] - KREL_CODES[0]) / target
    gain = min(krel, key=lambda code: abs(krel[code] - KREL_TARGET))
    return gain, krel[gain]


def choose_band(points, target):
    """Band nearest the target at the search code."""
    table = {p.band: p.frequency for p in points if p.code == SEARCH_CODE}
    return min(table, key=lambda band: abs(table[band] - target))


def _measured(result):
    found, failed, run, cpu, _, unsettled = result
    if failed or unsettled:
        raise MeasurementError("; ".join(failed + unsettled))
    return found, cpu


def drift_main(argv):
    parser = argparse.ArgumentParser(description="codes chosen at -40 C, held at 125 C")
    parser.add_argument("--process", required=True, choices=("ss", "ff"))
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build" / "osc" / f"drift_{args.process}")
    corner = override(corners.from_limits(args.process, folder, cells=CELLS), CAL_TEMP, CAL_VDD)
    say(f"drift at {args.process} process: codes chosen at {CAL_TEMP} C, {CAL_VDD} V")
    cpu = 0.0

    # gain code from K_rel at band 8, as the calibration does
    slopes = []
    for gain in range(GAINS):
        found, run_cpu = _measured(run_gain(corner, gain, [(8, KREL_CODES[1]), (8, KREL_CODES[0])], folder,
                                            name=f"cal_krel_g{gain}"))
        slopes += found
        cpu += run_cpu

    # band search at the chosen gain code of each target
    chosen = {}
    searched = {}
    for ratio, target in DRIFT_TARGETS.items():
        gain, krel = choose_gain(slopes, target)
        if gain not in searched:
            searched[gain], run_cpu = _measured(run_gain(corner, gain, [(band, SEARCH_CODE) for band in range(BANDS)],
                                                         folder, name=f"cal_search_g{gain}"))
            cpu += run_cpu
        band = choose_band(searched[gain], target)
        chosen[ratio] = (gain, band)
        say(f"N = {ratio}: gain code {gain} (K_rel {krel * 1e6:.0f} ppm per code at band 8), band {band}")

    # the held codes, at the calibration point and hot at both supplies
    rows = []
    for temp, vdd in ((CAL_TEMP, CAL_VDD),) + HELD:
        held = override(corners.from_limits(args.process, folder / f"t{temp}_v{vdd}", cells=CELLS), temp, vdd)
        for ratio, (gain, band) in chosen.items():
            found, run_cpu = _measured(run_gain(held, gain, [(band, code) for code in DRIFT_CODES], held.folder,
                                                name=f"held_n{ratio}"))
            cpu += run_cpu
            code = target_code(found, band, DRIFT_TARGETS[ratio])
            inside = code is not None and EDGE_CODES <= code <= TOP_CODE - EDGE_CODES
            low, high = min(p.frequency for p in found), max(p.frequency for p in found)
            rows.append(inside)
            say(f"drift N = {ratio} at {temp} C {vdd} V: gain {gain} band {band}, {low / 1e9:.4f} to "
                f"{high / 1e9:.4f} GHz, target code {'none' if code is None else f'{code:.0f}'}, "
                f"{'inside' if inside else 'outside'} {EDGE_CODES} to {TOP_CODE - EDGE_CODES}")
    say(f"drift CPU {cpu / 60:.2f} min")
    return 0 if all(rows) else 1


# ----------------------------------------------------------------------------
# Tuning plot
# ----------------------------------------------------------------------------

def tuning_plot(folders, output, gain):
    """Frequency against DAC code for every band at one gain code, a panel a corner."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = []
    for folder in folders:
        points = [point for point in read_table(Path(folder) / "osc_points.txt") if point.gain == gain]
        if not points:
            raise MeasurementError(f"{folder}: no point at gain code {gain}")
        try:
            where = str(Path(folder).resolve().relative_to(ROOT))
        except ValueError:
            where = str(folder)
        tables.append((f"{Path(folder).name}\n{where}", points))
    figure, axes = plt.subplots(1, len(tables), figsize=(max(3.2 * len(tables), 6.4), 3.4), dpi=100, sharey=True)
    axes = np.atleast_1d(axes)
    colours = plt.get_cmap("viridis")
    for axis, (name, points) in zip(axes, tables):
        for band in range(BANDS):
            rows = sorted((point.code, point.frequency) for point in points if point.band == band)
            if rows:
                codes, frequencies = zip(*rows)
                axis.plot(codes, np.array(frequencies) / 1e9, marker="." if len(rows) > 2 else None,
                          linewidth=1, color=colours(band / (BANDS - 1)))
        for limit in (2.5, 5.0):
            axis.axhline(limit, color="grey", linewidth=0.5, linestyle="--")
        axis.set_title(name, fontsize=7)
        axis.set_xlabel("DAC code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("ring frequency (GHz)")
    figure.suptitle(f"Ring tuning, bands 0 to 15, gain code {gain}, schematic osc bench runs (table osc_points.txt)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_main(argv):
    parser = argparse.ArgumentParser(description="tuning plot from osc bench folders")
    parser.add_argument("output")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--gain", type=int, default=0)
    args = parser.parse_args(argv)
    tuning_plot(args.folders, args.output, args.gain)
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["plot"]:
        run_command(lambda: plot_main(sys.argv[2:]), "tuning plot")
    if sys.argv[1:2] == ["drift"]:
        run_command(lambda: drift_main(sys.argv[2:]), "drift run")
    run_command(main, "osc bench")
