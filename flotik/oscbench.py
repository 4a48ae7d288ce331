# ============================================================================
# oscbench.py  Ring tuning bench over band, DAC and gain codes
# ============================================================================
"""Ring frequency over band, DAC code and gain code at one corner, in one transient.

Run by signoff as the command bench osc, or by hand as
`python3 -m flotik.oscbench --corner ss [--temp T] [--vdd V]`.
`python3 -m flotik.oscbench sweep --corner tt` runs every band's ends and
the sweep codes at every gain code, and
`python3 -m flotik.oscbench plot OUTPUT FOLDER... [--gain G]` draws the
tuning curves from the tables that runs left in their folders.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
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
# Start at code 0, where vbc holds its operating point, wake vtoi with the
# step to the top code, then step down. A step down to code 0 would leave
# vbc to the diode's falling current for tens of ns at ss, and a step up
# overshoots: from code 0 to 128 vbc had not settled after 7 ns at ss, and
# points after steps up to codes 768 and 896 failed (run build/exp/probe_ss).
CODE_ORDER = (0, 1023, 896, 768, 640, 512, 384, 256, 128)
# One-bit steps around the four gain codes
GRAY = (0, 1, 3, 2)

# Supply pushing point
PUSH_GAIN, PUSH_BAND, PUSH_CODE = 2, 11, 512
PUSH_STEP = 5e-3

# Stimulus timing
EDGE = 20e-12
SOURCE_OHMS = 100
RUN_RISE = 0.1e-9
# The logic's output flops share one clock and are alike, so the pins differ
# by the flop's rise against fall clock-to-Q: 46.9 ps against 45.4 ps for
# DFFHQNx1 at 0.72 fF and 5 ps clock slew (kit's RVT TT library). A rising
# pin therefore leaves its source 1.5 ps after a falling one; the pin
# drivers add the rest, each into its own pin's load.
FLOP_SKEW = 1.5e-12
SUPPLY_RAMP = 0.1e-9
# 50 steps a cycle at 5 GHz. At ff, 5 ps and 6 ps stopped with a time step
# too small in the first nanosecond, so every corner runs at 4 ps. KLU
# also stopped once at ff at 4 ps, after a singular matrix in the replica
# amplifier, so the ff process runs on ngspice's default solver.
MAX_STEP = 4e-12
SPARSE_PROCESSES = ("ff",)

# Settling allowances, from the step to the point's first counted window.
# After a band or gain step the ring and the replica settle within a few
# cycles, so these are counted in slow periods of the point, with a floor.
# A step down by one band, or a gain step that only switches a leg off,
# settles faster than its opposite. Each of these two allowances is at
# least 15% above the longest settle of its kind over tt, ss and ff (1.03
# and 0.97 ns at band 0, 0.55 and 0.72 ns above band 7, runs t2_tt, t2_ss,
# t3_tt, t3_ss and the sign-off runs of commit 2bfd12c). The first
# allowance also covers the tail of the wake from standby: at 4.4 ns the
# far step after the first point of the drift bench's hot run at ff
# settled only after 2.63 ns (run build/signoff/dr_ff).
FIRST_SETTLE = 5e-9               # from standby
NEAR_PERIODS = (2.0, 0.8e-9)      # band code moved up by one, at most two bits
DOWN_PERIODS = (2.1, 0.65e-9)     # band code moved down by one, at most two bits
FAR_PERIODS = (3.0, 1.4e-9)       # any other band step, with or without a gain step
# A gain step switches a reference leg onto the fold node, whose charge
# kicks the period by up to 6% at code 256 (run sw1_tt).
GAIN_PERIODS = (2.5, 1.0e-9)      # gain code moved by one bit, a leg switched on
RELEASE_PERIODS = (2.1, 0.85e-9)  # gain code moved by one bit, a leg switched off
SUPPLY_SETTLE = 1.5e-9         # supply raised by PUSH_STEP
# vtoi's output device is off at code 0 and its drive node slews for
# several ns before vbc moves, so the step out of code 0 waits longest.
# A step up out of a code under UP_FROM waits as long, because the drive
# node starts nearly as low (5.4 ns from code 64 at ff, 125 C, 0.665 V).
WAKE_SETTLE = 7e-9
UP_SETTLE = 4.5e-9             # any DAC step up, from code UP_FROM or more
UP_FROM = 128
# A 128-code step moves the frequency by 2 to 4%. vtoi's diode alone sets
# vbc, and its current falls with the code, so the lower codes settle
# more slowly (0.7 ns time constant at code 896, 2 ns at code 128, ss).
DAC_SETTLE = ((640, 2.8e-9), (384, 4.5e-9), (256, 6.3e-9), (0, 9.5e-9))  # (lowest code, allowance)
# Fitted below the slowest of the tt, ss and ff tables of the ring with
# 25 fF loads at every gain code, band and code. Band 0 at code 0 runs 5.6%
# above it at ff, and every other point by 5% or more.
SLOW_BAND0 = 1.55e9            # band 0 at code 0
BAND_EXPONENT = 0.80           # frequency against tail units (6 + band)
CODE_SPAN = (0.30, 0.36, 0.39, 0.44)   # rise from code 0 to the top code, by gain code


@dataclass(frozen=True)
class Precision:
    """Settling test of one class of points: every later value within these of the later mean."""
    period: float              # relative
    vload: float               # volts, window mean of the replica's vload
    vbc: float                 # volts, window mean of vbc
    cycles: float              # periods that the settled windows must span


# The sweep points set the local slopes, whose 128-code steps are 2 to 4%
# of the frequency, so they are held to 0.2%. The other bands only enter
# the overlap and the band step, where 0.5% moves no figure by more than
# a tenth of its margin. A period window runs from a zero crossing of one
# stage's differential output to its next crossing in the same direction.
# The four stages give eight crossings a period, so the first window starts
# at most an eighth of a period after the point has settled.
PHASES = 8
SWEEP = Precision(period=2e-3, vload=2e-3, vbc=1e-3, cycles=2)
EDGE_POINT = Precision(period=5e-3, vload=5e-3, vbc=2e-3, cycles=1.5)
MIN_CYCLES = SWEEP.cycles


def window_count(cycles, phases=PHASES):
    """Windows, one every 1/phases of a period, that together span cycles periods."""
    return math.ceil(phases * (cycles - 1) - 1e-9) + 1


FIGURES = ("fmin_ghz", "fmax_ghz", "overlap_pct", "band_step_pct", "krel_spread_pct")


def say(text):
    print(text, flush=True)


# ----------------------------------------------------------------------------
# Point plan
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Visit:
    gain: int
    band: int
    code: int
    precision: Precision = SWEEP
    supply: float = 0.0        # volts above the corner's supply


@dataclass
class Segment:
    band: int
    code: int
    start: float
    stop: float
    kind: str = "near"
    precision: Precision = SWEEP
    gain: int = 0
    supply: float = 0.0


def needed(full_gains=(0,)):
    """{code: {band: gains}} of the points the rows read.

    Every band's two ends at the full_gains, and bands 0, 7 and 15 at
    every sweep code and every gain code.
    """
    plan = {}
    for code in SWEEP_CODES:
        bands = plan.setdefault(code, {})
        for band in SWEEP_BANDS:
            bands[band] = set(range(GAINS))
        if code in (0, TOP_CODE):
            for band in range(BANDS):
                bands.setdefault(band, set()).update(full_gains)
    return plan


def _near(previous, band, gain):
    """True when a step from previous to band at gain would be a near step."""
    if previous is None:
        return False
    bits = bin(band ^ previous.band).count("1")
    return abs(band - previous.band) == 1 and bits < 3 and gain == previous.gain


def _legs_on(before, after):
    """Count the gain legs that a step from gain code before to after switches on."""
    return bin(after & ~before).count("1")


def _gain_order(gains, current, near_in=False, following=None):
    """The gains of one band in Gray order round the cycle, either way.

    A band reached by a near step (near_in) keeps the gain code current it
    arrives with, and a band whose next band follows by a near step ends on
    one of following, the gain codes that band needs. Otherwise the order
    switches as few legs on as it can, since a gain step that only switches
    legs off settles faster.
    """
    best = None
    for cycle in (GRAY, GRAY[::-1]):
        for start in range(len(cycle)):
            order = [gain for gain in cycle[start:] + cycle[:start] if gain in gains]
            cost = (following is not None and order[-1] not in following,
                    near_in and order[0] != current,
                    sum(_legs_on(before, after) for before, after in zip(order, order[1:])),
                    bin(order[0] ^ current).count("1"))
            if best is None or cost < best[0]:
                best = (cost, order)
    return best[1]


def _band_order(bands, previous):
    """A group's bands, downwards where it holds more than the sweep bands.

    A step down by one band settles in about half the time of a step up
    (0.1 to 0.5 ns against 0.6 to 1.0 ns above band 4, runs of commit
    2bfd12c). A group of the sweep bands alone starts at the end nearer the
    band the run is on.
    """
    bands = sorted(bands)
    if len(bands) > len(SWEEP_BANDS):
        return bands[::-1]
    if previous is not None and abs(previous.band - bands[-1]) < abs(previous.band - bands[0]):
        return bands[::-1]
    return bands


def point_order(full_gains=(0,), push=True):
    """Visits in run order.

    The DAC code moves only between groups, in CODE_ORDER, and at each band
    the gain code goes round the Gray cycle, so most steps move one pin.
    The supply pushing pair at band 11 and gain code 2 closes the group of
    code 512, and the supply returns with the next DAC step.
    """
    plan = needed(full_gains)
    visits = []
    for code in CODE_ORDER:
        bands = _band_order(plan[code], visits[-1] if visits else None)
        for place, band in enumerate(bands):
            previous = visits[-1] if visits else None
            current = previous.gain if previous else 0
            near_in = previous is not None and previous.code == code and _near(previous, band, current)
            following = None
            if place + 1 < len(bands) and _near(Visit(0, band, code), bands[place + 1], 0):
                following = plan[code][bands[place + 1]]
            for gain in _gain_order(plan[code][band], current, near_in, following):
                precision = SWEEP if band in SWEEP_BANDS else EDGE_POINT
                visits.append(Visit(gain, band, code, precision))
        if push and code == PUSH_CODE:
            visits += [Visit(PUSH_GAIN, PUSH_BAND, PUSH_CODE, SWEEP),
                       Visit(PUSH_GAIN, PUSH_BAND, PUSH_CODE, SWEEP, PUSH_STEP)]
    return visits


def slow_period(band, code, gain=0):
    """Longest period expected at a point, for the length of its segment."""
    frequency = SLOW_BAND0 * ((6 + band) / 6) ** BAND_EXPONENT * (1 + CODE_SPAN[gain] * code / TOP_CODE)
    return 1 / frequency


def step_kind(previous, visit):
    if previous is None:
        return "first"
    if visit.code != previous.code:
        if previous.code < UP_FROM and visit.code > previous.code:
            return "wake"
        return "dac" if visit.code < previous.code else "up"
    if visit.supply != previous.supply:
        return "supply"
    if visit.band != previous.band:
        if _near(previous, visit.band, visit.gain):
            return "near" if visit.band > previous.band else "near down"
        return "far"
    if visit.gain != previous.gain:
        return "gain" if _legs_on(previous.gain, visit.gain) else "gain down"
    raise ValueError(f"two visits in a row at gain {visit.gain} band {visit.band} code {visit.code}")


def allowance(kind, code, period=0.0):
    """Settling allowance of a point reached by a step of this kind, at the point's slow period."""
    if kind == "dac":
        return next(settle for lowest, settle in DAC_SETTLE if code >= lowest)
    if kind in ("near", "near down", "far", "gain", "gain down"):
        periods, floor = {"near": NEAR_PERIODS, "near down": DOWN_PERIODS, "far": FAR_PERIODS,
                          "gain": GAIN_PERIODS, "gain down": RELEASE_PERIODS}[kind]
        return max(periods * period, floor)
    return {"first": FIRST_SETTLE, "wake": WAKE_SETTLE, "up": UP_SETTLE, "supply": SUPPLY_SETTLE}[kind]


def segment_length(kind, visit):
    """Allowance, an eighth of a period to the first window, the point's cycles and an eighth to spare."""
    period = slow_period(visit.band, visit.code, visit.gain)
    return allowance(kind, visit.code, period) + (visit.precision.cycles + 2 / PHASES) * period


def schedule(visits):
    """Contiguous segments for the visits in order."""
    segments = []
    start = RUN_RISE
    previous = None
    for visit in visits:
        kind = step_kind(previous, visit)
        length = segment_length(kind, visit)
        segments.append(Segment(visit.band, visit.code, start, start + length, kind, visit.precision,
                                visit.gain, visit.supply))
        start += length
        previous = visit
    return segments


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _bits(value, width):
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def pin_driver(name, levels, times):
    """One code pin as the logic drives it: flop edges of 20 ps, 100 ohm and two inverters.

    levels[k] holds from times[k]. A rising edge leaves FLOP_SKEW after a
    falling one.
    """
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            time += FLOP_SKEW if level else 0.0
            points += [(time, points[-1][1]), (time + EDGE, level)]
    text = _pwl([(time, "{vdd}" if level else "0") for time, level in points])
    return [f"v{name}_src {name}_src 0 {text}",
            f"r{name}_src {name}_src {name}_in {SOURCE_OHMS}",
            f"x{name}_inv1 {name}_in {name}_mid vddb 0 bench_inv",
            f"x{name}_inv2 {name}_mid {name} vddb 0 bench_inv"]


def supply_source(name, node, segments):
    """The IP's supply source, raised by each segment's supply offset over SUPPLY_RAMP."""
    points = [(0.0, 0.0)]
    for segment in segments:
        if segment.supply != points[-1][1]:
            points += [(segment.start, points[-1][1]), (segment.start + SUPPLY_RAMP, segment.supply)]
    if len(points) == 1:
        return [f"{name} {node} 0 {{vdd}}"]
    return [f"{name} {node} 0 " + _pwl([(time, f"{{vdd+{offset:g}}}") for time, offset in points])]


STAGES = (("ringp", "ringn"), ("xring.s1p", "xring.s1n"), ("xring.s2p", "xring.s2n"), ("xring.s3p", "xring.s3n"))
SAVES = tuple(f"v({node})" for pair in STAGES for node in pair) + ("v(xring.vload)", "v(vbc)", "i(vring)")
CODE_PINS = (("b", 4, "band"), ("g", 2, "gain"), ("d", 10, "code"))


def deck(corner, segments, stop, max_step=MAX_STEP, saves=SAVES, title="osc bench"):
    times = [0.0] + [segment.start for segment in segments]
    lines = [
        f"* {title}, {len(segments)} points",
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
        "* supplies: vring feeds the ring alone, vddb the bench",
        *supply_source("vdda", "vdd", segments),
        *supply_source("vring", "vdd_ring", segments),
        "vddb vddb 0 {vdd}",
        "",
        "* enable held, run through the pin driver",
        "ven_src en_src 0 {vdd}",
        f"ren_src en_src en {SOURCE_OHMS}",
        *pin_driver("run", [0, 1], [0.0, RUN_RISE]),
        "",
        "* band, gain and DAC codes, held from each point's start",
    ]
    for prefix, width, field in CODE_PINS:
        values = [getattr(segments[0], field)] + [getattr(segment, field) for segment in segments]
        for index in range(width):
            lines += pin_driver(f"{prefix}{width - 1 - index}", [_bits(value, width)[index] for value in values],
                                times)

    lines += [
        "",
        "* control path and ring, wired as in pll.sp",
        "xbias   vdd 0 en vbn vbp bias",
        "xdac    vdd 0 en vbp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vctl dac",
        "xlpf    0 vctl dump lpf",
        "xvtoi   vdd 0 en vbn vctl vbc vtoi",
        "xring   vdd_ring 0 en run vbn vbc b3 b2 b1 b0 g1 g0 ringp ringn ring",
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
        OPTIONS + ("" if corner.process in SPARSE_PROCESSES else " klu"),
        f".tran 1p {stop:.6e} 0 {max_step:.3e}",
        ".save " + " ".join(saves),
        ".end",
    ]
    return "\n".join(lines) + "\n"


OPTIONS = ".options method=trap minbreak=1e-14 abstol=1e-13"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def settled_index(values, tolerance, relative=True, minimum=3):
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


def period_windows(time, differentials, start, stop):
    """(start, end) of every period window inside (start, stop), ordered by end.

    A window runs from a zero crossing of one differential output to its
    next crossing in the same direction.
    """
    windows = []
    for differential in differentials:
        for direction in ("rise", "fall"):
            edges = crossings(time, differential, 0.0, direction)
            edges = edges[(edges > start) & (edges < stop)]
            windows += list(zip(edges[:-1], edges[1:]))
    windows.sort(key=lambda window: window[1])
    return np.array(windows, dtype=float).reshape(-1, 2)


def window_means(time, value, windows):
    """Mean of value over each (start, end) window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    return (np.interp(windows[:, 1], time, cumulative) - np.interp(windows[:, 0], time, cumulative)) \
        / (windows[:, 1] - windows[:, 0])


class Unsettled(MeasurementError):
    """A point whose period, vload or vbc had not settled by the end of its segment.

    It carries the frequency and ring current of the segment's last windows,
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
    settle: float              # from the code step to the first settled window
    cycles: int                # settled windows
    ring_ma: float


def measure_segment(time, differentials, vload, ring_current, segment, vbc=None, precision=None):
    """Frequency of one segment, where it settled, its settled windows and the time left after them.

    The point has settled at the start of the first period window after
    which every window's period stays within the precision's period
    tolerance of the mean of the later ones, and every window mean of vload
    (and of vbc, when given) within its tolerance of the later ones. The
    settled windows must span the precision's cycles, or Unsettled is
    raised, because the segment is then too short. The frequency and the
    ring current are taken over the last windows that span those cycles,
    and over the segment's last such windows for Unsettled.
    """
    precision = precision or segment.precision
    if np.ndim(differentials) == 1:
        differentials = [differentials]
    minimum = window_count(precision.cycles, 2 * len(differentials))
    windows = period_windows(time, differentials, segment.start, segment.stop)
    if len(windows) < minimum:
        raise MeasurementError(f"band {segment.band} code {segment.code}: {len(windows)} period windows "
                               f"between {segment.start:.4g} s and {segment.stop:.4g} s")
    periods = windows[:, 1] - windows[:, 0]
    first_period = settled_index(periods, precision.period, True, minimum)
    first_vload = settled_index(window_means(time, vload, windows), precision.vload, False, minimum)
    # At code 0 vbc sits below the reference threshold wherever it rests, and
    # the wake of the ring kicks it down, so it is not waited for there.
    first_vbc = 0
    if vbc is not None and segment.code > 0:
        first_vbc = settled_index(window_means(time, vbc, windows), precision.vbc, False, minimum)
    # The test below cannot see a slow exponential tail, which the early
    # settled windows still carry, so the frequency comes from the last ones.
    last = windows[-minimum:]
    frequency = 1 / periods[-minimum:].mean()
    span = np.array([[last[:, 0].min(), last[:, 1].max()]])
    current = window_means(time, ring_current, span)[0]
    if first_period is None or first_vload is None or first_vbc is None:
        raise Unsettled(f"gain {segment.gain} band {segment.band} code {segment.code}: the period, vload "
                        f"or vbc did not settle before {segment.stop:.4g} s", frequency, -current * 1e3)
    first = max(first_period, first_vload, first_vbc)
    if len(windows) - first < minimum:
        raise Unsettled(f"gain {segment.gain} band {segment.band} code {segment.code}: only "
                        f"{len(windows) - first} settled windows before {segment.stop:.4g} s",
                        frequency, -current * 1e3)
    # time the segment could lose and still hold its windows
    spare = segment.stop - windows[first + minimum - 1, 1]
    return frequency, windows[first, 0] - segment.start, len(windows) - first, -current * 1e3, spare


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


def figures(points, gains=range(GAINS), edge_gains=None):
    """The five range figures from measured points.

    fmin    band 0 at code 0, highest over gain codes
    fmax    band 15 at the top code, lowest over gain codes
    overlap share of a band's range that the next band covers, worst pair
            over the edge gain codes
    step    rise of a band's lowest frequency over the band below, smallest,
            over the edge gain codes
    spread  largest over smallest local slope minus one, slopes between the
            sweep codes of bands 0, 7 and 15, worst band and gain code

    For one N the loop locks at one frequency, so K_rel at the lock code is
    the local slope over that frequency, and its spread over the DAC range
    is the spread of the slope.
    """
    table = _lookup(points)
    gains = list(gains)
    edge_gains = gains if edge_gains is None else list(edge_gains)
    if not gains or not edge_gains:
        raise MeasurementError("no gain code")
    fmin = max(_get(table, gain, 0, 0) for gain in gains)
    fmax = min(_get(table, gain, BANDS - 1, TOP_CODE) for gain in gains)

    overlaps, steps = [], []
    for gain in edge_gains:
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


def edge_premise(points, gains=range(GAINS), edge_gain=0, tolerance=EDGE_POINT.period):
    """Check that gain code 0 bounds the overlap and the band step, from the sweep bands.

    At code 0 the controlled legs carry no current, so every band's lowest
    frequency must agree across the gain codes within the edge precision,
    and a higher gain code must raise the top of each band. Pairs with an
    unsettled point are skipped. Returns the largest relative difference at
    code 0.
    """
    table = _lookup(points)
    # An unsettled point fails osc_settled by itself, so pairs holding one
    # are left out here.
    settled = {(point.gain, point.band, point.code) for point in points if point.cycles > 0}
    worst = 0.0
    for gain in gains:
        if gain == edge_gain:
            continue
        for band in SWEEP_BANDS:
            pairs = [(gain, band, code) for code in (0, TOP_CODE)] + [(edge_gain, band, code) for code in (0, TOP_CODE)]
            if not all(key in settled for key in pairs):
                continue
            low, base = _get(table, gain, band, 0), _get(table, edge_gain, band, 0)
            worst = max(worst, abs(low / base - 1))
            if _get(table, gain, band, TOP_CODE) < _get(table, edge_gain, band, TOP_CODE) * (1 - tolerance):
                raise MeasurementError(f"gain {gain} band {band}: the top code runs below gain code "
                                       f"{edge_gain}, so gain code {edge_gain} does not bound the overlap")
    if worst > tolerance:
        raise MeasurementError(f"code 0 moves by {worst * 100:.2f}% with the gain code, so gain code "
                               f"{edge_gain} does not stand for the others")
    return worst


def pushing_ppm_mv(low, high, step=PUSH_STEP):
    """Frequency change per mV of supply, in ppm of the lower supply's frequency."""
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= 0:
        raise MeasurementError(f"pushing from {low!r} and {high!r}")
    return (high / low - 1) * 1e6 / (step * 1e3)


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


def simulate(text, folder, name, stop):
    """One ngspice run of a deck, repeated once on the other solver after a known stop.

    At ss and -40 C a held-code deck stopped with a time step too small at
    a DAC step on KLU, and at ff the operating point of gain code 0 failed
    on Sparse 1.3 and converged on KLU. A KLU run that stops with a time
    step too small is repeated on Sparse 1.3, and a Sparse 1.3 run whose
    operating point fails is repeated on KLU. The CPU time of both
    attempts is counted.
    """
    try:
        return ngspice.run(text, folder, name, stop)
    except ngspice.SimulationError as error:
        sparse = ngspice.without_klu(text)
        if sparse is not None and "timestep too small" in str(error).lower():
            again, solver = sparse, "Sparse 1.3"
        elif sparse is None and ngspice.OPERATING_POINT.search(error.log_text):
            again, solver = with_klu(text), "KLU"
        else:
            raise
        say(f"{error}; repeated with {solver}")
        run = ngspice.run(again, folder, name, stop)
        run.cpu_seconds += error.cpu_seconds
        return run


@dataclass
class Outcome:
    """Every segment of one run: measured points, unsettled and failed ones, settle rows."""
    run: object
    segments: list
    points: list               # (segment, Point), unsettled ones with the frequency of their last windows
    settles: list              # (segment, settle, spare) of settled points
    unsettled: list
    failures: list

    @property
    def cpu_seconds(self):
        return self.run.cpu_seconds

    def at(self, gain, band, code, supply=0.0):
        for segment, point in self.points:
            if (segment.gain, segment.band, segment.code, segment.supply) == (gain, band, code, supply):
                return point
        raise MeasurementError(f"no point at gain {gain} band {band} code {code} supply +{supply * 1e3:g} mV")


def run_plan(corner, visits, folder, name, max_step=MAX_STEP, title="osc bench"):
    """One transient over the visits in order, every segment measured."""
    segments = schedule(visits)
    stop = segments[-1].stop
    run = simulate(deck(corner, segments, stop, max_step, title=title), folder, name, stop)
    differentials = [run[f"v({positive})"] - run[f"v({negative})"] for positive, negative in STAGES]
    outcome = Outcome(run, segments, [], [], [], [])
    for segment in segments:
        where = f"gain {segment.gain} band {segment.band} code {segment.code}"
        try:
            frequency, settle, cycles, current, spare = measure_segment(
                run.time, differentials, run["v(xring.vload)"], run["i(vring)"], segment, run["v(vbc)"])
        except Unsettled as error:
            outcome.unsettled.append(str(error))
            outcome.points.append((segment, Point(segment.gain, segment.band, segment.code, error.frequency,
                                                  segment.stop - segment.start, 0, error.ring_ma)))
            continue
        except MeasurementError as error:
            outcome.failures.append(f"{where}: {error}")
            continue
        outcome.points.append((segment, Point(segment.gain, segment.band, segment.code, frequency, settle,
                                              cycles, current)))
        outcome.settles.append((segment, settle, spare))
    return outcome


def report(outcome):
    """Print every point, the settling of each kind of step and the unsettled points."""
    run = outcome.run
    say(f"run {run.deck.name}: {run.cpu_seconds:.0f} s CPU, {len(run.time)} time points, "
        f"{len(outcome.points) - len(outcome.unsettled)} points measured, {len(outcome.unsettled)} unsettled, "
        f"{len(outcome.failures)} not measured")
    for segment, point in outcome.points:
        supply = f" supply +{segment.supply * 1e3:g} mV" if segment.supply else ""
        say(f"point gain {point.gain} band {point.band:2d} code {point.code:4d}{supply}: "
            f"{point.frequency / 1e9:.4f} GHz, {point.ring_ma:.3f} mA, {segment.kind} step, "
            f"settled {point.settle * 1e9:.2f} ns, {point.cycles} windows")
    for kind, (count, longest, least) in settle_summary(outcome.settles).items():
        say(f"settle after {kind} steps: {count} points, longest {longest * 1e9:.2f} ns, "
            f"least spare {least * 1e9:.2f} ns")
    for text in outcome.unsettled:
        say(f"unsettled: {text}")


def bench_corner(args, bench="osc"):
    corner = corners.from_environment()
    if corner is None:
        folder = Path(args.folder or ROOT / "build" / bench / args.corner)
        corner = corners.from_limits(args.corner, folder, cells=CELLS)
    return override(corner, args.temp, args.vdd)


def _arguments(argv, description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt", help="corner of the limits file, when not run by signoff")
    parser.add_argument("--folder", default=None, help="run folder, when not run by signoff")
    parser.add_argument("--temp", type=float, default=None, help="temperature in place of the corner's")
    parser.add_argument("--vdd", type=float, default=None, help="supply in place of the corner's")
    return parser.parse_args(argv)


def main(argv=None, full_gains=(0,), name="osc"):
    """The osc bench: the points its rows read, and the supply pushing."""
    args = _arguments(argv, __doc__.split("\n")[0])
    corner = bench_corner(args)
    visits = point_order(full_gains)
    segments = schedule(visits)
    say(f"{name} at {corner.name}: {corner.process} {corner.vdd} V {corner.temp} C, {len(visits)} points, "
        f"every band's ends at gain codes {list(full_gains)}, {segments[-1].stop * 1e9:.1f} ns")

    outcome = run_plan(corner, visits, corner.folder, name)
    report(outcome)
    say(f"cpu_min = {outcome.cpu_seconds / 60:.3f}")
    if outcome.failures:
        raise MeasurementError("; ".join(outcome.failures))
    table = [point for segment, point in outcome.points if segment.supply == 0.0]
    write_table(table, corner.folder / "osc_points.txt")

    # An unsettled point enters the figures with its last windows, and the
    # count of such points is a figure of its own, which a row holds to zero.
    premise = edge_premise(table)
    say(f"largest move of a code 0 point with the gain code: {premise * 100:.3f}%")
    result = figures(table, range(GAINS), full_gains)
    low = outcome.at(PUSH_GAIN, PUSH_BAND, PUSH_CODE).frequency
    high = outcome.at(PUSH_GAIN, PUSH_BAND, PUSH_CODE, PUSH_STEP).frequency
    say(f"pushing at gain code {PUSH_GAIN}, band {PUSH_BAND}, code {PUSH_CODE}: {low / 1e9:.5f} GHz at "
        f"{corner.vdd:.3f} V, {high / 1e9:.5f} GHz at {corner.vdd + PUSH_STEP:.3f} V")
    for figure in FIGURES:
        say(f"{figure} = {result[figure]:.4f}")
    say(f"pushing_ppm_mv = {pushing_ppm_mv(low, high):.1f}")
    say(f"unsettled_points = {len(outcome.unsettled)}")
    return 0


def sweep_main(argv):
    """Every band's ends and the sweep codes at every gain code, for the notes."""
    return main(argv, full_gains=tuple(range(GAINS)), name="osc_sweep")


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
    if sys.argv[1:2] == ["sweep"]:
        run_command(lambda: sweep_main(sys.argv[2:]), "osc sweep")
    run_command(main, "osc bench")
