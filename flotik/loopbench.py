# ============================================================================
# loopbench.py  Closed-loop bench of the transistor PLL at one corner
# ============================================================================
"""Closed transistor loop at N = 20, run by signoff or by `make loop`."""

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from flotik import corner as corners
from flotik import loopdeck, measure, ngspice, plan, rawfile
from flotik.corner import ROOT

N_RATIO = 20
GAIN_BAND = 8                  # band at which the gain code is chosen
KREL_CODES = (256, 768)
BAND_CODE = 512
BAND_EXPONENT = 0.75           # middle frequency against tail units (6 + band), fitted at tt
CODE_MARGIN = 128              # lock code at least this far from either end of the DAC
BAND_TRIES = 3
LOOP_CELLS = tuple(dict.fromkeys(corners.LEAF_CELLS + ("clkgate",)))

# ring runs from standby, each stepping the DAC code through its pins
RING_SETTLE = 3.5e-9           # after run, before the first window
DAC_SETTLE = 3.0e-9            # after a DAC step up to the upper K_rel code
RING_WINDOW = 1.5e-9
RING_DRIFT = 4e-3              # largest change between the halves of a window

# detector runs
DETECTOR_PERIOD = 2e-9
DETECTOR_FIRST = 1e-9
DETECTOR_COARSE = np.arange(-10, 75, 5) * 1e-12
DETECTOR_FINE = 11             # delays across a coarse bracket
DETECTOR_EARLY = -40e-12       # delays that set the decision before a fine sweep
DETECTOR_LATE = 80e-12
DETECTOR_SAMPLE = 0.75         # decision read this far into the cycle, in periods

# frequency counts and closed loop
FIRST_REF = 0.1e-9             # first reference edge, which loads the preset
# The sequencer raises rstb on the first reference edge and run on the next,
# so the dividers leave reset with their clock parked low and count from the
# ring's first edge. Its pins change a flop's clock-to-Q after the edge.
PIN_DELAY = 50e-12
RELEASE_AT = FIRST_REF + PIN_DELAY
RUN_AT = RELEASE_AT + plan.T_REF
COUNT_SETTLE = 3.5e-9          # after run, before the count window
COUNT_STOP = RUN_AT + 2.25 * plan.T_REF   # past the divider's second edge
COUNT_DRIFT = 1e-3             # largest change between the halves of a count window
STEADY_CYCLES = 4              # locked cycles before the phase step
LOOP_CYCLES = 50               # 4 steady, 14 to take the step, 32 held
HOLD_WINDOW = 32
FREQUENCY_WINDOW = 16


FIGURES = ("hold_ps", "freq_ppm", "spur_dbc", "power_mw", "offset_ps",
           "ring_cpu_s", "detector_cpu_s", "count_cpu_s", "loop_cpu_s", "bench_cpu_s")


def say(text):
    print(text, flush=True)


def print_figures(figures):
    for name in FIGURES:
        say(f"{name} = {figures[name]:.4f}")


class Ledger:
    """CPU time of every run of the bench, by part."""

    PARTS = ("ring", "detector", "count", "loop")

    def __init__(self):
        self.runs = []

    def add(self, run, what, part):
        if part not in self.PARTS:
            raise ValueError(f"unknown part {part}")
        self.runs.append((run.name, part, run.cpu_seconds))
        say(f"{what}: {run.cpu_seconds:.1f} s CPU ({run.name})")

    def part(self, name):
        return sum(seconds for _, part, seconds in self.runs if part == name)

    @property
    def total(self):
        return sum(seconds for _, _, seconds in self.runs)

    def summary(self):
        parts = ", ".join(f"{name} {self.part(name):.0f} s" for name in self.PARTS)
        return f"{parts}; bench {self.total:.0f} s ({self.total / 60:.1f} min) over {len(self.runs)} runs"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def window_frequency(edges, start, length, tolerance=RING_DRIFT):
    """Mean frequency of the edges in a window; its two halves must agree within tolerance."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= start + length)]
    if len(inside) < 5:
        raise measure.MeasurementError(f"{len(inside)} edges between {start:.4g} s and {start + length:.4g} s")
    middle = len(inside) // 2
    first, second = inside[:middle + 1], inside[middle:]
    halves = [(len(part) - 1) / (part[-1] - part[0]) for part in (first, second)]
    if abs(halves[1] / halves[0] - 1) > tolerance:
        raise measure.MeasurementError(f"the frequency moved {(halves[1] / halves[0] - 1) * 1e6:.0f} ppm "
                                       f"across the window at {start:.4g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def decision_flip(delays, ups):
    """Index of the first decision after the single change of a monotonic delay sweep.

    A longer delay (divider later) must decide up, so the change goes from
    down to up on a rising sweep and from up to down on a falling one.
    """
    delays = np.asarray(delays, dtype=float)
    ups = np.asarray(ups, dtype=bool)
    if delays.ndim != 1 or len(delays) != len(ups) or len(delays) < 2:
        raise measure.MeasurementError("delays and decisions must be equal lists of at least 2")
    steps = np.diff(delays)
    rising = bool(np.all(steps > 0))
    if not rising and not np.all(steps < 0):
        raise measure.MeasurementError("the delays are not monotonic")
    changes = np.flatnonzero(ups[1:] != ups[:-1]) + 1
    if len(changes) == 0:
        raise measure.MeasurementError("the decision does not change across the delays")
    if len(changes) > 1:
        raise measure.MeasurementError("the decision changes more than once across the delays")
    flip = int(changes[0])
    if ups[flip] != rising:
        raise measure.MeasurementError("a longer divider delay decided down")
    return flip


def edges_at_target(edges, start, counted, target):
    """Divider edges after the ring's start, moved to where they fall with the ring at target, not at counted.

    A ring faster than the target by a fraction e brought each edge in by e
    times its time from the start, which is undone here.
    """
    edges = np.asarray(edges, dtype=float)
    if counted <= 0 or target <= 0:
        raise measure.MeasurementError("the counted and target frequencies must be positive")
    if len(edges) == 0 or np.any(edges <= start):
        raise measure.MeasurementError("every divider edge must follow the start")
    return start + (edges - start) * counted / target


def ring_edges(run):
    """Rising zero crossings of ringp - ringn.

    The outbuf's sharp edges carry about 1 ps of numerical timing error that
    beats with the step limit, against well under 0.1 ps at the ring's own
    differential crossing, so frequencies are counted on the ring, as the
    logic counts the divider and not clkout.
    """
    return measure.crossings(run.time, run["v(xpll.ringp)"] - run["v(xpll.ringn)"], 0.0, "rise")


def sweep_schedule(points):
    """Pin steps (time, gain, code), window starts and stop time of a ring run through points.

    The gain code stays the same through a run. A gain step with the ring
    running left its period alternating for more than 1.5 ns at ff (run ff.w1),
    so each gain code starts from standby in a run of its own.
    """
    if not points:
        raise ValueError("a ring run needs at least one point")
    if len({gain for gain, _ in points}) > 1:
        raise ValueError("a ring run holds one gain code")
    steps, windows = [], []
    previous = None
    when = 0.0
    for gain, code in points:
        if previous is None:
            settle = loopdeck.RUN_AT + RING_SETTLE
        elif code == previous:
            raise ValueError(f"DAC code {code} repeats the point before")
        else:
            settle = DAC_SETTLE
        steps.append((when, gain, code))
        windows.append(when + settle)
        when = windows[-1] + RING_WINDOW
        previous = code
    return steps, windows, when + 0.05e-9


@dataclass
class RingPoint:
    band: int
    gain: int
    code: int
    frequency: float


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

class Characterisation:
    """Ring runs from standby, each point measured over one window after a fixed settle."""

    def __init__(self, corner, folder, ledger, parts=None, extra=(), max_step=loopdeck.MAX_STEP):
        self.corner = corner
        self.max_step = max_step
        self.folder = folder
        self.parts = parts
        self.extra = extra
        self.ledger = ledger
        self.points = {}

    def measured(self, band, gain, code):
        return (band, gain, code) in self.points

    def sweep(self, band, points):
        """One ring run from standby through (gain code, DAC code) points at one band."""
        points = [point for point in points if not self.measured(band, *point)]
        if not points:
            return
        steps, windows, stop = sweep_schedule(points)
        name = f"ring_b{band}_" + "_".join(f"g{gain}c{code}" for gain, code in points)
        codes = loopdeck.Codes(band, points[0][0], 0, N_RATIO // 2, points[0][1])
        deck = loopdeck.ring_deck(self.corner, codes, stop, self.parts, self.extra, self.max_step,
                                  steps=steps if len(points) > 1 else None)
        run = ngspice.run(deck, self.folder, name, stop)
        edges = ring_edges(run)
        found = []
        for (gain, code), start in zip(points, windows):
            frequency = window_frequency(edges, start, RING_WINDOW)
            self.points[(band, gain, code)] = RingPoint(band, gain, code, frequency)
            found.append(f"gain {gain} code {code} {frequency / 1e9:.4f} GHz")
        self.ledger.add(run, f"ring run {run.name}: " + ", ".join(found), "ring")

    def frequency(self, band, gain, code):
        self.sweep(band, [(gain, code)])
        return self.points[(band, gain, code)].frequency

    def middle(self, band, gain):
        """Frequency at BAND_CODE, from a run there or from the K_rel runs either side."""
        low, high = KREL_CODES
        if not self.measured(band, gain, BAND_CODE) and self.measured(band, gain, low) \
                and self.measured(band, gain, high) and low + high == 2 * BAND_CODE:
            return (self.frequency(band, gain, low) + self.frequency(band, gain, high)) / 2
        return self.frequency(band, gain, BAND_CODE)

    def krel(self, band, gain):
        low, high = KREL_CODES
        f_low, f_high = self.frequency(band, gain, low), self.frequency(band, gain, high)
        middle = (f_low + f_high) / 2
        return (f_high - f_low) / (high - low) / middle

    def choose_gain(self, target_krel):
        # K_rel rises with the gain code by design, so the search starts from the
        # two middle codes and measures an outer code only when the target lies beyond.
        low, high = KREL_CODES
        for gain in (1, 2):
            self.sweep(GAIN_BAND, [(gain, low), (gain, high)])
        found = {gain: self.krel(GAIN_BAND, gain) for gain in (1, 2)}
        outer = 0 if found[1] > target_krel else 3 if found[2] < target_krel else None
        if outer is not None:
            self.sweep(GAIN_BAND, [(outer, low), (outer, high)])
            found[outer] = self.krel(GAIN_BAND, outer)
        ordered = [found[gain] for gain in sorted(found)]
        if np.any(np.diff(ordered) <= 0):
            for gain in range(4):
                self.sweep(GAIN_BAND, [(gain, low), (gain, high)])
            found.update({gain: self.krel(GAIN_BAND, gain) for gain in range(4)})
        for gain in sorted(found):
            say(f"gain code {gain}: K_rel {found[gain] * 1e6:.1f} ppm per code at band {GAIN_BAND}")
        return min(found, key=lambda gain: abs(found[gain] - target_krel)), found

    def choose_band(self, gain, target, krel):
        """The band whose middle frequency lies nearest the target, predicted from GAIN_BAND and run.

        A band is taken once its run puts the lock code inside the DAC range
        with CODE_MARGIN to spare. Otherwise the next band towards the target
        is run, at most BAND_TRIES bands in all.
        """
        band = predicted_band(self.middle(GAIN_BAND, gain), target)
        for _ in range(BAND_TRIES):
            code = lock_code(self.middle(band, gain), target, krel)
            say(f"band {band}: lock code {code:.1f} at gain code {gain}")
            if CODE_MARGIN <= code <= plan.DAC_CODES - 1 - CODE_MARGIN:
                return band
            band += 1 if code > BAND_CODE else -1
            if not 0 <= band <= 15:
                break
        raise measure.MeasurementError(f"no band within {BAND_TRIES} runs puts the lock code inside the DAC range")


def predicted_band(middle, target, band=GAIN_BAND, exponent=BAND_EXPONENT):
    """Band whose middle frequency, scaled from `band` by its tail units, lies nearest the target."""
    if middle <= 0 or target <= 0:
        raise measure.MeasurementError("the frequencies must be positive")
    scaled = [middle * ((6 + trial) / (6 + band)) ** exponent for trial in range(16)]
    return int(np.argmin(np.abs(np.array(scaled) - target)))


def lock_code(middle, target, krel):
    """DAC code at which a band of this middle frequency reaches the target, the control being multiplicative."""
    if middle <= 0 or krel <= 0:
        raise measure.MeasurementError("the middle frequency and K_rel must be positive")
    return BAND_CODE + (target - middle) / (krel * middle)


# ----------------------------------------------------------------------------
# Detector offset
# ----------------------------------------------------------------------------

def _detector_sweep(corner, folder, name, delays, ledger, parts, extra):
    """Decisions and the mean source-to-input skew of div against ref, one cycle a delay."""
    ref = DETECTOR_FIRST + DETECTOR_PERIOD * np.arange(len(delays))
    stop = ref[-1] + DETECTOR_PERIOD
    # Both integration methods have stopped a detector run with a time step too
    # small (trap at tt, gear at ff), each where the other ran, so a failed
    # run is repeated once with gear.
    for method in ("trap", "gear"):
        deck = loopdeck.detector_deck(corner, list(ref), list(ref + delays), DETECTOR_PERIOD, stop, parts, extra,
                                      method=method)
        try:
            run = ngspice.run(deck, folder, name, stop)
            break
        except ngspice.SimulationError as error:
            if method == "gear" or "timestep too small" not in str(error).lower():
                raise
            say(f"{name}: {error}; repeated with gear")
    half = corner.vdd / 2
    ref_in = measure.crossings(run.time, run["v(ref)"], half, "rise")
    div_in = measure.crossings(run.time, run["v(div)"], half, "rise")
    ref_in, measured = measure.pair_edges(ref_in, div_in)
    if len(measured) != len(delays):
        raise measure.MeasurementError(f"{name}: {len(measured)} detector cycles of {len(delays)}")
    ups = np.interp(ref_in + DETECTOR_SAMPLE * DETECTOR_PERIOD, run.time, run["v(up)"]) > half
    ledger.add(run, f"detector run {name}", "detector")
    return ups, float(np.mean(measured - delays))


def detector_offset(corner, folder, ledger, parts=None, extra=()):
    """Divider-minus-reference delay at the detector's inputs where its decision flips.

    The SR latch keeps its state when the StrongARM barely resolves, so the
    flip from down to up lies later than the flip from up to down. Both are
    found, on a rising and a falling sweep, and the offset is their middle.
    """
    coarse = np.concatenate([DETECTOR_COARSE, DETECTOR_COARSE[::-1]])
    ups, _ = _detector_sweep(corner, folder, "detector_coarse", coarse, ledger, parts, extra)
    count = len(DETECTOR_COARSE)
    rising = DETECTOR_COARSE[decision_flip(DETECTOR_COARSE, ups[:count]) - 1:][:2]
    falling = DETECTOR_COARSE[::-1][decision_flip(DETECTOR_COARSE[::-1], ups[count:]) - 1:][:2]

    up_sweep = np.linspace(*rising, DETECTOR_FINE)
    down_sweep = np.linspace(*falling, DETECTOR_FINE)
    fine = np.concatenate([[DETECTOR_EARLY], up_sweep, [DETECTOR_LATE], down_sweep])
    ups, skew = _detector_sweep(corner, folder, "detector_fine", fine, ledger, parts, extra)
    if ups[0] or not ups[DETECTOR_FINE + 1]:
        raise measure.MeasurementError("detector_fine: the setting cycles decided the wrong way")
    to_up = decision_flip(up_sweep, ups[1:DETECTOR_FINE + 1])
    to_down = decision_flip(down_sweep, ups[DETECTOR_FINE + 2:])
    late = (up_sweep[to_up - 1] + up_sweep[to_up]) / 2 + skew
    early = (down_sweep[to_down - 1] + down_sweep[to_down]) / 2 + skew
    offset = (late + early) / 2
    say(f"detector decision offset {offset * 1e12:.2f} ps at the inputs (down to up at {late * 1e12:.2f} ps, "
        f"up to down at {early * 1e12:.2f} ps, div path {skew * 1e12:.2f} ps behind ref from the sources)")
    return float(offset)


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def aligned_start(div_edges, lead, earliest):
    """First reference source edge, `lead` ahead of a divider edge from the second on, not before earliest."""
    div_edges = np.asarray(div_edges, dtype=float)
    if len(div_edges) < 2:
        raise measure.MeasurementError(f"{len(div_edges)} divider edges, at least 2 needed to align")
    candidates = div_edges[1:] - lead
    later = candidates[candidates >= earliest]
    if len(later) == 0:
        raise measure.MeasurementError(f"no divider edge leaves room for the reference after {earliest * 1e9:.3f} ns")
    return float(later[0])


def reference_edges(first, count, step_at=None, step=0.0):
    edges = first + plan.T_REF * np.arange(count)
    if step_at is not None:
        edges[step_at:] += step
    return list(edges)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="corner of the limits file, when not run by signoff")
    parser.add_argument("--folder", default=None, help="run folder, when not run by signoff")
    args = parser.parse_args(argv)

    corner = corners.from_environment()
    if corner is None:
        folder = Path(args.folder or ROOT / "build" / "loop" / args.corner)
        corner = corners.from_limits(args.corner, folder, cells=LOOP_CELLS)
    if not loopdeck.COSIM_LIBRARY.exists():
        raise FileNotFoundError(f"{loopdeck.COSIM_LIBRARY} is missing: run make build first")
    print_figures(close_loop(corner, corner.folder))
    say("step_err_pct is not printed: the model comparison does not exist yet")
    return 0


def count_window(edges, start, stop, tolerance=COUNT_DRIFT):
    """Mean frequency of the edges from start to stop and the change between its halves."""
    frequency = window_frequency(edges, start, stop - start, tolerance)
    inside = np.asarray(edges)[(edges >= start) & (edges <= stop)]
    middle = len(inside) // 2
    halves = [(len(part) - 1) / (part[-1] - part[0]) for part in (inside[:middle + 1], inside[middle:])]
    return frequency, halves[1] / halves[0] - 1


def pin_changes(run, names, after, level):
    """Names of the pins whose voltage crosses level after the given time."""
    return pin_changes_between(run, names, after, np.inf, level)


def pin_changes_between(run, names, start, stop, level):
    """Names of the pins whose voltage crosses level between start and stop."""
    keep = (run.time > start) & (run.time < stop)
    changed = []
    for name in names:
        trace = run[f"v({name})"][keep]
        if np.any(trace > level) and np.any(trace < level):
            changed.append(name)
    return changed


def close_loop(corner, folder, parts=None, extra=(), cycles=LOOP_CYCLES, label="transistor",
               max_step=loopdeck.MAX_STEP):
    """Characterise, align and run the closed loop; return its figures."""
    target = N_RATIO * plan.F_REF
    ledger = Ledger()
    own_before = time.process_time()
    say(f"loop bench at {corner.name}: {corner.process} {corner.vdd} V {corner.temp} C, N = {N_RATIO}")

    # gain code and band from ring runs, kp from K_rel at the gain band
    ring = Characterisation(corner, folder, ledger, parts, extra, max_step)
    gain, krels = ring.choose_gain(plan.KREL_TARGET)
    krel = krels[gain]
    band = ring.choose_band(gain, target, krel)
    middle = ring.middle(band, gain)
    slope = krel * middle
    kp = plan.kp_code(krel)
    # the pump adds kp/16 of a DAC unit on average, so the preset leaves that out
    code = lock_code(middle, target, krel) - kp / 16
    say(f"chosen: band {band}, gain code {gain}, K_rel {krel * 1e6:.1f} ppm per code, kp {kp}/8, "
        f"code {code:.2f} from the ring runs")

    offset = detector_offset(corner, folder, ledger, parts, extra)

    # One frequency count on the loop deck at the ring runs' code, the loop
    # held open, pump off and integral frozen. The DAC holds its code from
    # the operating point, so the count needs only the ring's own start. It
    # also releases the divider, which shows where its edges fall after reset.
    scale = 2 ** plan.FRACTION_BITS
    word = int(round(code)) * scale
    release = RELEASE_AT
    stop = COUNT_STOP
    timing = loopdeck.LoopTiming(reference_edges(FIRST_REF, int(stop / plan.T_REF) + 1), release, stop, stop,
                                 freeze=True, run_at=RUN_AT)
    dac_pins = loopdeck._code_names("d", 10)
    saves = ["v(xpll.ringp)", "v(xpll.ringn)", "v(vctl)", "v(ref)", "v(div)"] + [f"v({pin})" for pin in dac_pins]
    deck = loopdeck.loop_deck(corner, loopdeck.Codes(band, gain, 0, N_RATIO // 2), word, timing,
                              saves=saves, parts=parts, extra=extra, max_step=max_step)
    align = ngspice.run(deck, folder, "count", stop)
    moved = pin_changes(align, dac_pins, 0.0, corner.vdd / 2)
    if moved:
        raise measure.MeasurementError(f"count: DAC pins {' '.join(moved)} changed during a count at one code")
    start = RUN_AT + COUNT_SETTLE
    counted, drift = count_window(ring_edges(align), start, stop)
    ledger.add(align, f"count run: {counted / 1e9:.5f} GHz at code {word // scale} with the pump off, "
                      f"{(counted / target - 1) * 1e6:.0f} ppm from the target, from {start * 1e9:.2f} ns, "
                      f"halves {drift * 1e6:+.0f} ppm apart", "count")
    # The count lies within a code or two of the target, where the ring
    # runs' chord slope is good to about a tenth of a code.
    preset = int(round((word / scale + (target - slope * kp / 16 - counted) / slope) * scale))
    if not 16 * scale <= preset <= 1007 * scale:
        raise ngspice.SimulationError(f"the counted lock code {preset / scale:.1f} is outside the DAC range")
    say(f"preset code {preset / scale:.3f} from the count")
    codes = loopdeck.Codes(band, gain, kp, N_RATIO // 2)

    # where the divider's edges fall after reset, from the count
    head = reference_edges(FIRST_REF, 2)
    div_edges = measure.crossings(align.time, align["v(div)"], corner.vdd / 2, "rise")
    div_edges = div_edges[div_edges > RUN_AT]
    if len(div_edges) < 2:
        raise ngspice.SimulationError(f"count: the divider made {len(div_edges)} edges after reset")
    div_edges = edges_at_target(div_edges, RUN_AT, counted, target)
    say(f"divider released at {release * 1e9:.3f} ns and run at {RUN_AT * 1e9:.3f} ns, first edges at the "
        f"target frequency {', '.join(f'{t * 1e9:.4f}' for t in div_edges[:2])} ns")

    # delay from the reference source to the detector's ref input
    ref_cross = measure.crossings(align.time, align["v(ref)"], corner.vdd / 2, "rise")
    delays = [ref_cross[ref_cross > edge][0] - edge for edge in head]
    ref_delay = float(np.mean(delays))

    # closed loop: the reference placed at the detector's offset ahead of the
    # divider, so the loop starts locked, then the phase step. The divider's
    # first edge follows the ring's first edge, and its second ends a period
    # stretched by the ring's start, so the reference is aligned from the
    # second edge on.
    first = aligned_start(div_edges, ref_delay + offset, head[-1] + plan.T_REF / 2 + 2 * plan.REF_EDGE)
    edges = head + reference_edges(first, cycles + 1, STEADY_CYCLES, plan.PHASE_STEP)
    stop = first + (cycles - 0.5) * plan.T_REF
    # the preset is loaded until the first aligned edge closes the loop
    timing = loopdeck.LoopTiming(edges, release, first - plan.T_REF / 4, stop, run_at=RUN_AT)
    say(f"reference path delay {ref_delay * 1e12:.1f} ps and detector offset {offset * 1e12:.1f} ps "
        "taken out of the aligned edges")
    say(f"{label} loop run: {cycles} reference cycles from the first aligned edge, {plan.PHASE_STEP * 1e12:.0f} ps "
        f"reference phase step at cycle {STEADY_CYCLES}, stop {stop * 1e9:.1f} ns, DAC held at code "
        f"{preset // scale} until {(FIRST_REF + plan.T_REF / 2) * 1e9:.2f} ns")
    dac_pins = loopdeck._code_names("d", 10)
    saves = ["v(ref)", "v(div)", "v(clkout)", "v(vctl)", "v(up)", "i(vdda)"] + [f"v({pin})" for pin in dac_pins]
    loop = ngspice.run(loopdeck.loop_deck(corner, codes, preset, timing, saves=saves, parts=parts, extra=extra,
                                          max_step=max_step),
                       folder, "loop", stop)
    ledger.add(loop, f"{label} loop run finished ({loop.wall_seconds:.0f} s wall)", "loop")
    # The modulator's first change can come no earlier than the second
    # reference edge, so no pin may move before it.
    moved = pin_changes_between(loop, dac_pins, 0.0, FIRST_REF + plan.T_REF, corner.vdd / 2)
    if moved:
        raise measure.MeasurementError(f"loop: DAC pins {' '.join(moved)} changed before the logic's first "
                                       "change of code")

    # measure
    half = corner.vdd / 2
    ref_edges = measure.crossings(loop.time, loop["v(ref)"], half, "rise")
    div_edges = measure.crossings(loop.time, loop["v(div)"], half, "rise")
    out_edges = measure.crossings(loop.time, loop["v(clkout)"], half, "rise")
    ref_edges = ref_edges[ref_edges > head[-1] + plan.T_REF / 2]
    paired, error = measure.pair_edges(ref_edges, div_edges)
    hold = measure.peak_to_peak(error, HOLD_WINDOW)
    frequency = measure.mean_frequency_error_ppm(out_edges, plan.T_REF, N_RATIO, ref_edges, FREQUENCY_WINDOW)
    window = ref_edges[-HOLD_WINDOW - 1], ref_edges[-1]
    spur = measure.reference_spur_dbc(out_edges[(out_edges >= window[0]) & (out_edges <= window[1])], plan.T_REF)
    power = measure.supply_power(loop.time, corner.vdd, loop["i(vdda)"], *window)

    np.savetxt(folder / "ring_points.txt",
               [(point.band, point.gain, point.code, point.frequency) for point in ring.points.values()],
               fmt=["%d", "%d", "%d", "%.6e"], header="band, gain code, DAC code, frequency (Hz) from the ring runs")
    np.savetxt(folder / "timing_error.txt", np.column_stack([paired, error]),
               header=f"reference edge (s), divider minus reference (s); detector offset {offset:.4e} s; "
                      f"phase step {plan.PHASE_STEP:.4e} s")
    say("timing error per cycle (ps): " + " ".join(f"{value * 1e12:.1f}" for value in error))
    # The divider's first period after reset is partial, so the first
    # decision is left out of the start's alignment.
    before = error[paired < edges[len(head) + STEADY_CYCLES]][1:] - offset
    say(f"timing error before the step from the second cycle, from the offset: {before.min() * 1e12:.2f} to "
        f"{before.max() * 1e12:.2f} ps")
    own = time.process_time() - own_before
    say(f"CPU time: {ledger.summary()}; the bench's own Python {own:.0f} s")
    say(f"figures from the {label} loop run {loop.deck.name} at {corner.name}")
    return {"hold_ps": hold * 1e12, "freq_ppm": abs(frequency), "spur_dbc": spur, "power_mw": power * 1e3,
            "offset_ps": offset * 1e12, "ring_cpu_s": ledger.part("ring"), "detector_cpu_s": ledger.part("detector"),
            "count_cpu_s": ledger.part("count"), "loop_cpu_s": loop.cpu_seconds, "bench_cpu_s": ledger.total,
            "error_ps": error * 1e12}


def run_command(entry, what):
    """Run a bench entry point; a failed simulation or measurement exits with 1."""
    try:
        sys.exit(entry())
    except (ngspice.SimulationError, measure.MeasurementError, rawfile.RawFileError, FileNotFoundError,
            ValueError) as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_command(main, "loop bench")
