# ============================================================================
# loopbench.py  Closed-loop bench of the transistor PLL at one corner
# ============================================================================
"""Closed transistor loop at N = 20, run by signoff or by `make loop`."""

import argparse
import json
import re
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
MODEL_OSCILLATOR = ROOT / "build" / "model" / "qosc.osdi"
START_FILE = "loop_start.json"  # the transistor loop's start, for the model run


FIGURES = ("hold_ps", "freq_ppm", "spur_dbc", "power_mw", "offset_ps",
           "ring_cpu_s", "detector_cpu_s", "count_cpu_s", "loop_cpu_s", "bench_cpu_s")


def say(text):
    print(text, flush=True)


def print_figures(figures, names=FIGURES, run=None):
    for name in names:
        say(f"{name} = {figures[name]:.4f}" + (f"  ({run})" if run else ""))


class Ledger:
    """CPU time of every run of the bench, by part."""

    PARTS = ("ring", "detector", "count", "loop", "model")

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

    def summary(self, names=PARTS[:4]):
        parts = ", ".join(f"{name} {self.part(name):.0f} s" for name in names)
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


@dataclass
class DetectorFlips:
    late: float                # divider delay at which a down decision flips to up
    early: float               # divider delay at which an up decision flips to down

    @property
    def offset(self):
        return (self.late + self.early) / 2


def loop_flips(errors, ups, parked):
    """The detector's flip points as the loop's own decisions show them.

    Each cycle's decision is taken with its timing error and the decision
    before it (parked before the first). The down-to-up flip lies between
    the largest error that stayed down and the smallest that turned up, and
    the up-to-down flip between the smallest that stayed up and the largest
    that turned down, as the detector runs find them on their sweeps.
    """
    errors = np.asarray(errors, dtype=float)
    ups = np.asarray(ups, dtype=bool)
    if errors.ndim != 1 or errors.shape != ups.shape or len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("the errors and decisions must be equal lists of numbers")
    before = np.concatenate([[bool(parked)], ups[:-1]])
    stayed_down, turned_up = errors[~before & ~ups], errors[~before & ups]
    stayed_up, turned_down = errors[before & ups], errors[before & ~ups]
    if not (len(stayed_down) and len(turned_up) and len(stayed_up) and len(turned_down)):
        raise measure.MeasurementError("the loop's decisions do not flip both ways after a run of each")
    late = (stayed_down.max() + turned_up.min()) / 2
    early = (stayed_up.min() + turned_down.max()) / 2
    return DetectorFlips(float(late), float(early))


def loop_decisions(run, paired, vdd):
    """Each aligned edge's decision as up for more than half of its cycle, and the parked one before the first.

    Near its flip points the transistor detector can leave up high for only
    part of a cycle before it falls back, so the pump's charge over the
    cycle, and not the level at one time, is taken as the decision.
    """
    ups = []
    for edge in paired:
        stop = min(edge + plan.T_REF, run.time[-1])
        if stop - edge < plan.T_REF / 4:
            raise measure.MeasurementError(f"the run ends {(stop - edge) * 1e9:.2f} ns after a reference edge")
        keep = (run.time >= edge) & (run.time <= stop)
        ups.append(np.trapezoid(run["v(up)"][keep], run.time[keep]) / (stop - edge) > vdd / 2)
    parked = float(np.interp(paired[0] - 0.1e-9, run.time, run["v(up)"])) > vdd / 2
    return np.array(ups), parked

def steady_cycles(run, paired, error, vdd, count=STEADY_CYCLES):
    """Mean DAC code, share of the cycle spent up, and timing error gained, for each cycle before the step."""
    pins = loopdeck._code_names("d", 10)
    rows = []
    for k in range(count - 1):
        keep = (run.time >= paired[k]) & (run.time <= paired[k + 1])
        span = run.time[keep][-1] - run.time[keep][0]
        code = sum((1 << (9 - index)) * (run[f"v({pin})"][keep] > vdd / 2) for index, pin in enumerate(pins))
        up = run["v(up)"][keep] > vdd / 2
        rows.append([float(np.trapezoid(code, run.time[keep]) / span), float(np.trapezoid(up, run.time[keep]) / span),
                     float(error[k + 1] - error[k])])
    return rows


def settled_offset(rows, f_zero, krel_zero, pump_codes, period=plan.T_REF, ratio=N_RATIO):
    """Mean of the ring's frequency over each steady cycle less the fitted law at that cycle's mean code.

    A cycle that gains de of timing error ran at N / (T + de), and its mean
    code is the DAC's plus the share spent up times the pump's step.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) == 0 or not np.all(np.isfinite(rows)):
        raise measure.MeasurementError("the steady cycles must be rows of code, share up and error gained")
    ran = ratio / (period + rows[:, 2])
    law = f_zero * (1 + krel_zero * (rows[:, 0] + rows[:, 1] * pump_codes))
    return float(np.mean(ran - law))


def detector_offset(corner, folder, ledger, parts=None, extra=()):
    """Divider-minus-reference delays at the detector's inputs where its decision flips.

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
    return DetectorFlips(float(late), float(early))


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


def loop_timing_error(run, half, last_head):
    """Reference crossings at the detector from the first aligned edge, and each one's divider-minus-reference delay."""
    ref_edges = measure.crossings(run.time, run["v(ref)"], half, "rise")
    div_edges = measure.crossings(run.time, run["v(div)"], half, "rise")
    ref_edges = ref_edges[ref_edges > last_head + plan.T_REF / 2]
    paired, error = measure.pair_edges(ref_edges, div_edges)
    return ref_edges, paired, error


def write_timing_error(path, paired, error, offset, step=plan.PHASE_STEP):
    np.savetxt(path, np.column_stack([paired, error]),
               header=f"reference edge (s), divider minus reference (s); detector offset {offset:.4e} s; "
                      f"phase step {step:.4e} s")


def reference_edges(first, count, step_at=None, step=0.0):
    edges = first + plan.T_REF * np.arange(count)
    if step_at is not None:
        edges[step_at:] += step
    return list(edges)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="corner of the limits file, when not run by signoff")
    parser.add_argument("--folder", default=None, help="run folder, when not run by signoff")
    parser.add_argument("--model-only", metavar="SAVED", default=None,
                        help="run only the model against the transistor run saved in this folder, same corner")
    args = parser.parse_args(argv)

    corner = corners.from_environment()
    if corner is None:
        suffix = ".model" if args.model_only else ""
        folder = Path(args.folder or ROOT / "build" / "loop" / (args.corner + suffix))
        corner = corners.from_limits(args.corner, folder, cells=LOOP_CELLS)
    for needed in (loopdeck.COSIM_LIBRARY, MODEL_OSCILLATOR):
        if not needed.exists():
            raise FileNotFoundError(f"{needed} is missing: run make build first")
    if args.model_only:
        saved = Path(args.model_only).resolve()
        if saved == Path(corner.folder).resolve():
            raise ValueError("the model must run in a folder of its own, not in the saved run's")
        figures = model_loop(corner, corner.folder, saved)
        print_figures(figures, MODEL_FIGURES, f"model run model_loop against the transistor run in {saved}")
        return 0
    figures = close_loop(corner, corner.folder)
    print_figures(figures, FIGURES[:-1], "transistor run loop")
    model = model_loop(corner, corner.folder, corner.folder)
    print_figures(model, MODEL_FIGURES, "model run model_loop against the transistor run loop")
    say(f"bench_cpu_s = {figures['bench_cpu_s'] + model['model_cpu_s']:.4f}  (every run of the bench, transistor "
        "and model)")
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

    flips = detector_offset(corner, folder, ledger, parts, extra)
    offset = flips.offset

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
    saves = list(loopdeck.RING_SAVES) + ["v(ref)", "v(div)"] + [f"v({pin})" for pin in dac_pins]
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
    start_state = {"corner": corner.name, "band": band, "gain": gain, "kp": kp, "modulus": N_RATIO // 2,
                   "preset": preset, "krel": krel, "middle": middle, "count_code": word // scale,
                   "counted": counted, "offset": offset, "late": flips.late, "early": flips.early, "ref_delay": ref_delay, "first": first,
                   "ref_edges": edges, "release": release, "load_until": timing.load_until, "stop": stop,
                   "run_at": RUN_AT, "cycles": cycles, "max_step": max_step}
    (folder / START_FILE).write_text(json.dumps(start_state, indent=1) + "\n")
    np.savetxt(folder / "ring_points.txt",
               [(point.band, point.gain, point.code, point.frequency) for point in ring.points.values()],
               fmt=["%d", "%d", "%d", "%.6e"], header="band, gain code, DAC code, frequency (Hz) from the ring runs")
    dac_pins = loopdeck._code_names("d", 10)
    saves = ["v(ref)", "v(div)", "v(clkout)", "v(up)", "i(vdda)"] + [f"v({pin})" for pin in dac_pins]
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
    ref_edges, paired, error = loop_timing_error(loop, half, head[-1])
    out_edges = measure.crossings(loop.time, loop["v(clkout)"], half, "rise")
    hold = measure.peak_to_peak(error, HOLD_WINDOW)
    frequency = measure.mean_frequency_error_ppm(out_edges, plan.T_REF, N_RATIO, ref_edges, FREQUENCY_WINDOW)
    window = ref_edges[-HOLD_WINDOW - 1], ref_edges[-1]
    spur = measure.reference_spur_dbc(out_edges[(out_edges >= window[0]) & (out_edges <= window[1])], plan.T_REF)
    power = measure.supply_power(loop.time, corner.vdd, loop["i(vdda)"], *window)

    write_timing_error(folder / "timing_error.txt", paired, error, offset)
    # what the model takes from this run; without flip points the model
    # part fails on its own, after the figures of this run
    start_state["steady"] = steady_cycles(loop, paired, error, corner.vdd)
    ups, parked = loop_decisions(loop, paired, corner.vdd)
    try:
        in_loop = loop_flips(error, ups, parked)
        start_state.update({"loop_late": in_loop.late, "loop_early": in_loop.early})
        say(f"the loop's own decisions flip down to up at {in_loop.late * 1e12:.2f} ps and up to down at "
            f"{in_loop.early * 1e12:.2f} ps (run loop), against {flips.late * 1e12:.2f} and "
            f"{flips.early * 1e12:.2f} ps in the detector runs")
    except measure.MeasurementError as failure:
        say(f"no flip points from the loop's decisions: {failure}")
    (folder / START_FILE).write_text(json.dumps(start_state, indent=1) + "\n")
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

# ----------------------------------------------------------------------------
# Model of the same loop
# ----------------------------------------------------------------------------
# The behavioural oscillator turns at f_out/N, where the trapezoidal rule's
# phase error, (omega h)^2 / 12, is 3 ppm at the transistor deck's 4 ps
# step. Each model run prints the error it measured at the held code.
MODEL_STEP = 4e-12
# The detector's bridges see a crossing only at the next time point, and at
# 4 ps steps the model's flip points moved by up to 2 ps. The model run
# therefore takes a time point every 1 ps across the part of each cycle
# where ref and div cross at the detector.
MODEL_GUARD = (5e-12, 85e-12, 1e-12)
MODEL_CHECK = (0.3e-9, 4.0e-9)  # held code and pump off: the oscillator's own frequency
MODEL_FIGURES = ("step_err_pct", "step_err_cycle", "model_start_ps", "model_osc_ppm", "model_pump_ratio",
                 "model_krel_ppm", "model_cpu_s")


def guard_points(edges, start=MODEL_GUARD[0], stop=MODEL_GUARD[1], spacing=MODEL_GUARD[2]):
    """A source of 0 V with a corner every `spacing` from start to stop after each reference edge.

    Each corner is a breakpoint, so the model run takes time points there.
    """
    times = sorted({round(edge + offset, 15) for edge in edges
                    for offset in np.arange(start, stop + spacing / 2, spacing)})
    return loopdeck._pwl("guard", ["0 0"] + [f"{when:.9e} 0" for when in times if when > 0]) + \
        ["rguard guard_src 0 1k"]


def read_ring_points(path):
    """(band, gain code, DAC code) to frequency from a ring_points.txt the bench wrote."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != 4 or not np.all(np.isfinite(data)) or np.any(data[:, 3] <= 0):
        raise measure.MeasurementError(f"{path}: not rows of band, gain code, DAC code and a positive frequency")
    return {(int(band), int(gain), int(code)): float(frequency) for band, gain, code, frequency in data}


def read_timing_error(path):
    """Reference edges, timing errors, detector offset and phase step from a timing_error.txt the bench wrote."""
    path = Path(path)
    try:
        header = path.read_text().split("\n", 1)[0]
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    found = {name: re.search(rf"{name} (\S+) s", header) for name in ("detector offset", "phase step")}
    if not all(found.values()):
        raise measure.MeasurementError(f"{path}: the header gives no detector offset or phase step")
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path}: not rows of a reference edge and a timing error")
    return data[:, 0], data[:, 1], float(found["detector offset"].group(1)), float(found["phase step"].group(1))


def ring_law(points, band, gain, counted, count_code):
    """Frequency against DAC code at the loop's band and gain code, as f_zero (1 + k code).

    The slope is the ring runs' K_rel at the gain band times the band's
    middle frequency, as the bench's preset takes it, and the line passes
    through the count at its code:
        f(c) = f_count + K_rel f_mid (c - c_count)
    """
    low, high = KREL_CODES
    try:
        f_low, f_high = points[(GAIN_BAND, gain, low)], points[(GAIN_BAND, gain, high)]
        if (band, gain, BAND_CODE) in points:
            middle = points[(band, gain, BAND_CODE)]
        else:
            middle = (points[(band, gain, low)] + points[(band, gain, high)]) / 2
    except KeyError as missing:
        raise measure.MeasurementError(f"no ring point {missing}") from None
    krel = (f_high - f_low) / (high - low) / ((f_low + f_high) / 2)
    slope = krel * middle
    if not slope > 0 or not counted > 0:
        raise measure.MeasurementError("the ring's slope and the count must be positive")
    f_zero = counted - slope * count_code
    if not f_zero > 0:
        raise measure.MeasurementError(f"the ring's line reaches zero above code 0 ({f_zero:.4g} Hz)")
    return f_zero, slope / f_zero, krel


def cycle_response(times, errors, offset, step_time, period=plan.T_REF):
    """Timing error less the offset for each reference cycle from the step on, keyed by cycle number."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) == 0:
        raise measure.MeasurementError("the edges and errors must be equal lists")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors)) and np.isfinite(offset)):
        raise measure.MeasurementError("a timing error or edge is not a number")
    if np.any(np.diff(times) <= 0):
        raise measure.MeasurementError("the reference edges do not rise")
    position = (times - step_time) / period
    after = position > -0.5
    cycles = np.rint(position[after]).astype(int)
    if len(cycles) == 0:
        raise measure.MeasurementError("no reference edge at or after the step")
    if np.any(np.abs(position[after] - cycles) > 0.25):
        raise measure.MeasurementError("a reference edge lies off the reference period")
    if cycles[0] != 0 or np.any(np.diff(cycles) != 1):
        raise measure.MeasurementError("the response misses a cycle from the step on")
    return dict(zip(cycles.tolist(), (errors[after] - offset).tolist()))


def step_error_pct(transistor, model, step_time, step, period=plan.T_REF):
    """Largest cycle-by-cycle difference of two step responses as a share of the step, and its cycle.

    transistor and model are each (reference edges, timing errors, offset),
    and each response is taken from its own offset:
        e(k) = max | (t_T(k) - o_T) - (t_M(k) - o_M) | / |step|
    over every cycle k from the step to the end of the runs.
    """
    if not step:
        raise measure.MeasurementError("the phase step is zero")
    first = cycle_response(*transistor, step_time, period)
    second = cycle_response(*model, step_time, period)
    if set(first) != set(second):
        raise measure.MeasurementError(f"the responses cover {len(first)} and {len(second)} cycles after the step")
    differences = {cycle: abs(first[cycle] - second[cycle]) for cycle in first}
    worst = max(differences, key=differences.get)
    return differences[worst] / abs(step) * 100, worst


def oscillator_phase(time_axis, i, q):
    """Unwrapped angle of the behavioural oscillator in radians."""
    return np.unwrap(np.arctan2(q, i))


def mean_turn_rate(time_axis, angle, start, stop):
    """Mean frequency of an angle between two times, in Hz."""
    if not time_axis[0] <= start < stop <= time_axis[-1]:
        raise measure.MeasurementError(f"{start:.4g} to {stop:.4g} s lies outside the run")
    ends = np.interp([start, stop], time_axis, angle)
    return (ends[1] - ends[0]) / (2 * np.pi * (stop - start))


def pump_ratio(corner, folder, code, kp, ledger):
    """Steered step over kp/8 DAC steps at code, from operating points of the transistor bias, DAC, pump and filter."""
    from flotik import cpbench, dacbench
    labels, settings = cpbench.point_settings((code,), (kp,))
    driven = loopdeck._code_names("d", 10) + ["up", "upb"]
    body = "\n".join([loopdeck._head(corner, "pump against the DAC step at the loop's code", [corner.netlist])]
                     + dacbench.indexed_pins(corner.vdd, settings, driven) + cpbench.blocks(True)) + "\n"
    points = dacbench.solve(body, labels, {"vctl": "v(vctl)"}, folder, "model_pump")
    errors, _ = cpbench.ratio_errors({label: points.values[label]["vctl"] for label in labels}, (code,), (kp,))
    ledger.runs.append(("model_pump", "model", points.cpu_seconds))
    ratio = 1 + errors[code, kp] / 100
    say(f"pump ratio at code {code}, kp {kp}/8: {ratio:.4f} of kp/8 DAC steps ({points.cpu_seconds:.1f} s CPU, "
        "operating points model_pump)")
    return ratio


def load_start(folder):
    path = Path(folder) / START_FILE
    try:
        state = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    missing = {"corner", "band", "gain", "kp", "modulus", "preset", "count_code", "counted", "offset",
               "loop_late", "loop_early", "steady",
               "ref_edges", "release", "load_until", "stop", "run_at", "first"} - set(state)
    if missing:
        raise measure.MeasurementError(f"{path}: no {' '.join(sorted(missing))}")
    return state


def model_loop(corner, folder, saved, max_step=MODEL_STEP):
    """Fit the behavioural loop to a transistor run of this corner, run it on the same start and step, compare."""
    from flotik import swaps
    own_before = time.process_time()
    ledger = Ledger()
    state = load_start(saved)
    if state["corner"] != corner.name:
        raise measure.MeasurementError(f"the transistor run in {saved} is at {state['corner']}, not {corner.name}")
    points = read_ring_points(Path(saved) / "ring_points.txt")
    transistor = read_timing_error(Path(saved) / "timing_error.txt")
    scale = 2 ** plan.FRACTION_BITS
    band, gain, kp, preset = state["band"], state["gain"], state["kp"], state["preset"]
    head = state.get("head", 2)
    edges = state["ref_edges"]
    step_time = edges[head + STEADY_CYCLES]
    if abs(transistor[3] - plan.PHASE_STEP) > 1e-15 or abs(edges[head + STEADY_CYCLES] - edges[head + STEADY_CYCLES - 1]
                                                          - plan.T_REF - plan.PHASE_STEP) > 1e-15:
        raise measure.MeasurementError("the transistor run's phase step is not the bench's")

    # fit
    f_zero, krel_zero, krel = ring_law(points, band, gain, state["counted"], state["count_code"])
    ratio = pump_ratio(corner, folder, preset // scale, kp, ledger)
    # The count ends while the ring still settles after run, so the law is
    # moved to the frequency that the locked cycles before the step ran at.
    shift = settled_offset(state["steady"], f_zero, krel_zero, kp / 8 * ratio)
    say(f"the transistor loop's cycles before the step ran {shift / f_zero * 1e6:+.1f} ppm from the law through "
        f"the count (run loop)")
    f_zero, krel_zero = f_zero + shift, krel_zero * f_zero / (f_zero + shift)
    # The detector takes its flip points from the transistor loop's own
    # decisions, which lie later than the detector runs' (notes on the loop).
    flips = DetectorFlips(state["loop_late"], state["loop_early"])
    start_offset = state["offset"]
    if flips.late < flips.early:
        raise measure.MeasurementError("the detector's down-to-up flip lies before its up-to-down flip")
    # Both flip points are delays after the div sense delay, which must keep
    # every bridge delay above zero.
    sense = 1e-12 + max(0.0, -flips.early)
    parameters = {"beh_fzero": f"{f_zero:.9e}", "beh_krel": f"{krel_zero:.9e}", "beh_ratio": str(N_RATIO),
                  "beh_pump": f"{ratio:.6f}", "beh_early": f"{flips.early:.6e}", "beh_late": f"{flips.late:.6e}",
                  "beh_sense": f"{sense:.6e}"}
    say(f"model fit at {corner.name}: f = {f_zero / 1e9:.6f} GHz (1 + {krel_zero * 1e6:.3f} ppm x code) from the count "
        f"({state['counted'] / 1e9:.5f} GHz at code {state['count_code']}) and K_rel {krel * 1e6:.1f} ppm per code "
        f"at band {GAIN_BAND}; f at the preset {(f_zero * (1 + krel_zero * preset / scale)) / 1e9:.5f} GHz; "
        f"pump {ratio:.4f} x {kp}/8 DAC units; detector flips at {flips.early * 1e12:.2f} and "
        f"{flips.late * 1e12:.2f} ps")

    codes = loopdeck.Codes(band, gain, kp, state["modulus"])
    half = corner.vdd / 2
    oscillator = ["v(xpll.xring.i)", "v(xpll.xring.q)"]

    # Alignment: the same deck up to the first aligned edge. No edge is
    # decided before it, so the oscillator's start angle shifts every
    # divider edge alike, and one run finds the angle that puts the first
    # aligned edge at the offset.
    stop = state["first"] + 0.5e-9
    timing = loopdeck.LoopTiming(edges[:head], state["release"], state["load_until"], stop, run_at=state["run_at"])
    parts, extra = swaps.compose(0, folder, parameters, 0.0, name="model_netlist.sp", model=True)
    extra += guard_points(edges[:head])
    align = ngspice.run(loopdeck.loop_deck(corner, codes, preset, timing, saves=["v(ref)", "v(div)"] + oscillator,
                                           parts=parts, extra=extra, max_step=max_step), folder, "model_align", stop)
    ledger.add(align, "model alignment run", "model")
    angle = oscillator_phase(align.time, align["v(xpll.xring.i)"], align["v(xpll.xring.q)"])
    held = mean_turn_rate(align.time, angle, *MODEL_CHECK) * N_RATIO
    expected = f_zero * (1 + krel_zero * (preset // scale))
    osc_ppm = (held / expected - 1) * 1e6
    ref_cross = measure.crossings(align.time, align["v(ref)"], half, "rise")
    ref_delay = float(np.mean([ref_cross[ref_cross > edge][0] - edge for edge in edges[:head]]))
    div_cross = measure.crossings(align.time, align["v(div)"], half, "rise")
    aim = state["first"] + ref_delay + start_offset
    nearest = div_cross[np.argmin(np.abs(div_cross - aim))]
    rate = mean_turn_rate(align.time, angle, nearest - 1e-9, nearest)
    if abs(nearest - aim) > 0.5 / rate:
        raise measure.MeasurementError("model_align: no divider edge within half a period of the aim")
    phase = float(-2 * np.pi * rate * (aim - nearest))
    say(f"model oscillator at code {preset // scale}: {held / 1e9:.6f} GHz, {osc_ppm:+.2f} ppm from the fit "
        f"(run model_align); reference path {ref_delay * 1e12:.1f} ps; start angle {phase:.4f} rad moves the "
        f"divider edge by {(aim - nearest) * 1e12:.2f} ps")

    # the loop on the model, every edge and pin as in the transistor run
    timing = loopdeck.LoopTiming(edges, state["release"], state["load_until"], state["stop"], run_at=state["run_at"])
    parts, extra = swaps.compose(0, folder, parameters, phase, name="model_netlist.sp", model=True)
    extra += guard_points(edges)
    saves = ["v(ref)", "v(div)"]
    loop = ngspice.run(loopdeck.loop_deck(corner, codes, preset, timing, saves=saves, parts=parts, extra=extra,
                                          max_step=max_step), folder, "model_loop", state["stop"])
    ledger.add(loop, f"model loop run finished ({loop.wall_seconds:.0f} s wall)", "model")
    _, paired, error = loop_timing_error(loop, half, edges[head - 1])
    write_timing_error(Path(folder) / "model_timing_error.txt", paired, error, start_offset)

    # compare, each response from the offset its start was aligned at
    model = (paired, error, start_offset)
    share, cycle = step_error_pct(transistor[:3], model, step_time, plan.PHASE_STEP)
    ours, theirs = cycle_response(*model, step_time), cycle_response(*transistor[:3], step_time)
    rows = [(k, theirs[k] * 1e12, ours[k] * 1e12, (ours[k] - theirs[k]) * 1e12) for k in sorted(ours)]
    np.savetxt(Path(folder) / "step_response.txt", rows, fmt=["%d", "%.4f", "%.4f", "%.4f"],
               header="cycle from the step; timing error less the detector offset (ps): transistor run loop, "
                      "model run model_loop, model less transistor")
    before = {}
    for name, (times, errors, offset) in (("transistor", transistor[:3]), ("model", model)):
        # the first cycle's divider period is partial in the transistor run, so it is left out of both
        values = (np.asarray(errors)[np.asarray(times) < step_time][1:] - offset) * 1e12
        before[name] = values
        say(f"{name} timing error before the step, from the offset: {values.min():.2f} to {values.max():.2f} ps")
    say("model less transistor per cycle from the step (ps): " + " ".join(f"{row[3]:.1f}" for row in rows))
    own = time.process_time() - own_before
    say(f"model CPU time: {ledger.summary(('model',))}; "
        f"the model part's own Python {own:.0f} s")
    return {"step_err_pct": share, "step_err_cycle": cycle, "model_start_ps": float(np.max(np.abs(before["model"]))),
            "model_osc_ppm": osc_ppm, "model_pump_ratio": ratio, "model_krel_ppm": krel * 1e6,
            "model_cpu_s": ledger.total + own}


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
