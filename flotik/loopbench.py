# ============================================================================
# loopbench.py  Closed-loop bench of the transistor PLL at one corner
# ============================================================================
"""Closed transistor loop at N = 20, run by signoff or by `make loop`."""

import argparse
import sys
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
LOOP_CELLS = tuple(dict.fromkeys(corners.LEAF_CELLS + ("clkgate",)))

# ring start
SETTLE_STOP = 12e-9            # settle run from standby
SETTLE_AVERAGE = 2e-9          # sliding window of the settle test
SETTLE_TOLERANCE = 2e-3        # relative frequency
SETTLE_TAIL = 2e-9             # final frequency of the settle run
RING_WINDOW = 1.5e-9           # frequency window of a ring run
RING_DRIFT = 4e-3              # largest change between the halves of a window

# detector runs
DETECTOR_PERIOD = 2e-9
DETECTOR_FIRST = 1e-9
DETECTOR_COARSE = np.arange(-20, 62.5, 2.5) * 1e-12
DETECTOR_FINE = 11             # delays across a coarse bracket
DETECTOR_EARLY = -40e-12       # delays that set the decision before a fine sweep
DETECTOR_LATE = 80e-12
DETECTOR_SAMPLE = 0.75         # decision read this far into the cycle, in periods

# closed loop
FIRST_REF = 0.1e-9             # first reference edge, which loads the preset
RELEASE_PHASE = 0.625          # divider reset release, in periods after a reference edge
COUNT_STOP = 14e-9
COUNT_TOLERANCE = 1e-3         # settle test of the count runs
COUNT_TAIL = 4e-9
STEADY_CYCLES = 4              # locked cycles before the phase step
LOOP_CYCLES = 72               # 4 steady, about 36 to take the step, 32 held
HOLD_WINDOW = 32
FREQUENCY_WINDOW = 16


FIGURES = ("hold_ps", "freq_ppm", "spur_dbc", "power_mw", "offset_ps", "loop_cpu_s", "bench_cpu_s")


def say(text):
    print(text, flush=True)


def print_figures(figures):
    for name in FIGURES:
        say(f"{name} = {figures[name]:.4f}")


class Ledger:
    """CPU time of every run of the bench."""

    def __init__(self):
        self.runs = []

    def add(self, run, what):
        self.runs.append((run.name, run.cpu_seconds))
        say(f"{what}: {run.cpu_seconds:.1f} s CPU ({run.name})")

    @property
    def total(self):
        return sum(seconds for _, seconds in self.runs)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def settle_time(edges, start, tolerance=SETTLE_TOLERANCE, average=SETTLE_AVERAGE, tail=SETTLE_TAIL):
    """Time after start from which every `average`-long window of edges keeps
    its frequency within tolerance of the frequency over the last `tail`."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 4 or not np.all(np.diff(edges) > 0):
        raise measure.MeasurementError("the settle test needs at least 4 increasing edges")
    final_edges = edges[edges >= edges[-1] - tail]
    if len(final_edges) < 3:
        raise measure.MeasurementError(f"fewer than 3 edges in the last {tail:g} s")
    final = (len(final_edges) - 1) / (final_edges[-1] - final_edges[0])

    ends = np.searchsorted(edges, edges + average)
    starts = np.flatnonzero(ends < len(edges))
    if len(starts) == 0:
        raise measure.MeasurementError(f"the edges span less than {average:g} s")
    frequency = (ends[starts] - starts) / (edges[ends[starts]] - edges[starts])
    outside = np.flatnonzero(np.abs(frequency / final - 1) > tolerance)
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first >= len(starts) or edges[first] > edges[-1] - tail - average:
        raise measure.MeasurementError(f"the frequency did not settle within {tolerance:g} before "
                                       f"{edges[-1] - tail - average:.4g} s")
    return float(edges[first] - start)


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


def release_time(earliest, first=FIRST_REF, period=plan.T_REF, phase=RELEASE_PHASE):
    """The first release at `phase` of a reference period, after one edge at least, not before earliest."""
    cycles = max(1, int(np.ceil((earliest - first) / period - phase)))
    return first + (cycles + phase) * period


def edges_at_target(edges, release, counted, target):
    """Divider edges after a release, moved to where they fall with the ring at target, not at counted.

    A ring faster than the target by a fraction e brought each edge in by e
    times its time from the release, which is undone here.
    """
    edges = np.asarray(edges, dtype=float)
    if counted <= 0 or target <= 0:
        raise measure.MeasurementError("the counted and target frequencies must be positive")
    if len(edges) == 0 or np.any(edges <= release):
        raise measure.MeasurementError("every divider edge must follow the release")
    return release + (edges - release) * counted / target


def ring_edges(run):
    """Rising zero crossings of ringp - ringn.

    The outbuf's sharp edges carry about 1 ps of numerical timing error that
    beats with the step limit, against well under 0.1 ps at the ring's own
    differential crossing, so frequencies are counted on the ring, as the
    logic counts the divider and not clkout.
    """
    return measure.crossings(run.time, run["v(xpll.ringp)"] - run["v(xpll.ringn)"], 0.0, "rise")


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
    def __init__(self, corner, folder, ledger, parts=None, extra=(), max_step=loopdeck.MAX_STEP):
        self.corner = corner
        self.max_step = max_step
        self.folder = folder
        self.parts = parts
        self.extra = extra
        self.ledger = ledger
        self.points = {}
        self.settle = None

    def _ring_run(self, band, gain, code, stop, name):
        codes = loopdeck.Codes(band, gain, 0, N_RATIO // 2, code)
        deck = loopdeck.ring_deck(self.corner, codes, stop, self.parts, self.extra, self.max_step)
        run = ngspice.run(deck, self.folder, name, stop)
        return run, ring_edges(run)

    def measure_settle(self, band, gain, code):
        """A long ring run from standby sets the start of every later window."""
        run, edges = self._ring_run(band, gain, code, SETTLE_STOP, f"settle_b{band}_g{gain}_c{code}")
        self.settle = settle_time(edges, loopdeck.RUN_AT)
        self.ledger.add(run, f"settle run: ring within {SETTLE_TOLERANCE * 1e6:.0f} ppm of its final frequency "
                             f"{self.settle * 1e9:.3f} ns after run")
        frequency = window_frequency(edges, loopdeck.RUN_AT + self.settle, RING_WINDOW)
        self.points[(band, gain, code)] = RingPoint(band, gain, code, frequency)

    def frequency(self, band, gain, code):
        key = (band, gain, code)
        if self.settle is None:
            self.measure_settle(band, gain, code)
        if key not in self.points:
            start = loopdeck.RUN_AT + self.settle
            run, edges = self._ring_run(band, gain, code, start + RING_WINDOW + 0.05e-9,
                                        f"ring_b{band}_g{gain}_c{code}")
            frequency = window_frequency(edges, start, RING_WINDOW)
            self.points[key] = RingPoint(band, gain, code, frequency)
            self.ledger.add(run, f"ring run {run.name}: {frequency / 1e9:.4f} GHz")
        return self.points[key].frequency

    def krel(self, band, gain):
        low, high = KREL_CODES
        f_low, f_high = self.frequency(band, gain, low), self.frequency(band, gain, high)
        middle = (f_low + f_high) / 2
        return (f_high - f_low) / (high - low) / middle

    def choose_gain(self, target_krel):
        # K_rel rises with the gain code by design, so the search starts from the
        # two middle codes and measures an outer code only when the target lies beyond.
        found = {gain: self.krel(GAIN_BAND, gain) for gain in (1, 2)}
        if found[1] > target_krel:
            found[0] = self.krel(GAIN_BAND, 0)
        elif found[2] < target_krel:
            found[3] = self.krel(GAIN_BAND, 3)
        ordered = [found[gain] for gain in sorted(found)]
        if np.any(np.diff(ordered) <= 0):
            found.update({gain: self.krel(GAIN_BAND, gain) for gain in range(4)})
        for gain in sorted(found):
            say(f"gain code {gain}: K_rel {found[gain] * 1e6:.1f} ppm per code at band {GAIN_BAND}")
        return min(found, key=lambda gain: abs(found[gain] - target_krel))

    def choose_band(self, gain, target):
        """Binary search of the band code on the frequency at the middle code, as the logic does."""
        band = 0
        for bit in (8, 4, 2, 1):
            trial = band | bit
            if self.frequency(trial, gain, BAND_CODE) <= target:
                band = trial
        # the search ends on the highest band still at or below the target at the middle code;
        # take the next band up when the target sits nearer its middle
        candidates = [band] + ([band + 1] if band < 15 else [])
        return min(candidates, key=lambda b: abs(self.frequency(b, gain, BAND_CODE) - target))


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
    ledger.add(run, f"detector run {name}")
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


def close_loop(corner, folder, parts=None, extra=(), cycles=LOOP_CYCLES, label="transistor",
               max_step=loopdeck.MAX_STEP):
    """Characterise, align and run the closed loop; return its figures."""
    target = N_RATIO * plan.F_REF
    ledger = Ledger()
    say(f"loop bench at {corner.name}: {corner.process} {corner.vdd} V {corner.temp} C, N = {N_RATIO}")

    # characterise
    # At ff the first ring run stops with a time step too small at the 4 ps
    # step limit. A 2 ps limit runs through but doubles the CPU time past the
    # bench's run limit, so the stop is reported as the bench's failure.
    ring = Characterisation(corner, folder, ledger, parts, extra, max_step)
    ring.measure_settle(GAIN_BAND, 1, KREL_CODES[0])
    gain = ring.choose_gain(plan.KREL_TARGET)
    band = ring.choose_band(gain, target)
    krel = ring.krel(band, gain)
    low, high = KREL_CODES
    f_low, f_high = ring.frequency(band, gain, low), ring.frequency(band, gain, high)
    slope = (f_high - f_low) / (high - low)
    kp = plan.kp_code(krel)
    # the pump adds kp/16 of a DAC unit on average, so the preset leaves that out
    code = low + (target - f_low) / slope - kp / 16
    if not 16 <= code <= 1007:
        raise ngspice.SimulationError(f"the lock code {code:.1f} at band {band} is outside the DAC range")
    vctl = (code + kp / 16) * plan.volts_per_code()
    say(f"chosen: band {band}, gain code {gain}, K_rel {krel * 1e6:.1f} ppm per code, kp {kp}/8, "
        f"preset code {code:.2f}, vctl {vctl * 1e3:.1f} mV")
    say(f"characterisation CPU time {ledger.total:.0f} s")

    offset = detector_offset(corner, folder, ledger, parts, extra)

    # frequency counts: the loop held open, pump off and integral frozen, first
    # at the chord's code and then at the code it points to, so the preset
    # rests on this deck and on the local slope between the two counts
    def count_run(word, name, release=None):
        stop = COUNT_STOP if release is None else max(COUNT_STOP, release + 1.5 * plan.T_REF)
        timing = loopdeck.LoopTiming(reference_edges(FIRST_REF, int(stop / plan.T_REF) + 1), release,
                                     stop, stop, freeze=True)
        saves = ["v(xpll.ringp)", "v(xpll.ringn)", "v(vctl)"] + ([] if release is None else ["v(ref)", "v(div)"])
        deck = loopdeck.loop_deck(corner, loopdeck.Codes(band, gain, 0, N_RATIO // 2), word, timing,
                                  saves=saves, parts=parts, extra=extra, max_step=max_step)
        run = ngspice.run(deck, folder, name, stop)
        edges = ring_edges(run)
        # The DAC leaves an undefined code at the operating point and settles
        # more slowly than the ring, so each count waits for its own settle test.
        settle = settle_time(edges, loopdeck.RUN_AT, tolerance=COUNT_TOLERANCE, tail=COUNT_TAIL)
        start = loopdeck.RUN_AT + max(settle, ring.settle)
        counted = window_frequency(edges, start, edges[-1] - start)
        ledger.add(run, f"count run {name}: {counted / 1e9:.5f} GHz at code {word / 64:.3f} with the pump off, "
                        f"{(counted / target - 1) * 1e6:.0f} ppm from the target, from {start * 1e9:.2f} ns "
                        f"(within {COUNT_TOLERANCE * 1e6:.0f} ppm {settle * 1e9:.3f} ns after run)")
        return counted, settle, run

    # The counts run at whole codes. A fraction would set the modulator
    # dithering the DAC, and a count over a few reference cycles then reads
    # up to a third of a code (about 100 ppm) off.
    scale = 2 ** plan.FRACTION_BITS
    first_word = int(round(code)) * scale
    first_count, first_settle, _ = count_run(first_word, "count1")
    second_word = int(round(first_word / scale + (target - slope * kp / 16 - first_count) / slope)) * scale
    if not 16 * scale <= second_word <= 1007 * scale:
        raise ngspice.SimulationError(f"the counted lock code {second_word / scale:.1f} is outside the DAC range")
    # The second count also releases the divider, which shows where its
    # edges fall after reset. The ring must have settled by then.
    release = release_time(loopdeck.RUN_AT + max(first_settle, ring.settle))
    second_count, second_settle, align = count_run(second_word, "count2", release)
    if abs(second_word - first_word) >= scale:
        local = (second_count - first_count) / ((second_word - first_word) / scale)
        if not 0.5 < local / slope < 2:
            raise measure.MeasurementError(f"the counts give a slope of {local / 1e6:.3f} MHz per code against "
                                           f"{slope / 1e6:.3f} MHz from the ring runs")
    else:
        local = slope
    preset = int(round((second_word / scale + (target - local * kp / 16 - second_count) / local) * scale))
    if not 16 * scale <= preset <= 1007 * scale:
        raise ngspice.SimulationError(f"the counted lock code {preset / scale:.1f} is outside the DAC range")
    say(f"preset code {preset / scale:.3f} from the counts, local slope {local / 1e6:.4f} MHz per code "
        f"({(local / slope - 1) * 100:+.1f}% from the ring runs' chord)")
    codes = loopdeck.Codes(band, gain, kp, N_RATIO // 2)
    if loopdeck.RUN_AT + second_settle > release:
        raise measure.MeasurementError(f"count2: the ring settled {second_settle * 1e9:.3f} ns after run, later "
                                       f"than the divider release at {release * 1e9:.3f} ns")

    # where the divider's edges fall after reset, from the second count
    head = reference_edges(FIRST_REF, int(round((release - FIRST_REF) / plan.T_REF - RELEASE_PHASE)) + 1)
    div_edges = measure.crossings(align.time, align["v(div)"], corner.vdd / 2, "rise")
    div_edges = div_edges[div_edges > release]
    if len(div_edges) < 2:
        raise ngspice.SimulationError(f"count2: the divider made {len(div_edges)} edges after reset")
    div_edges = edges_at_target(div_edges, release, second_count, target)
    say(f"divider released at {release * 1e9:.3f} ns, first edges at the target frequency "
        f"{', '.join(f'{t * 1e9:.4f}' for t in div_edges[:2])} ns")

    # delay from the reference source to the detector's ref input
    ref_cross = measure.crossings(align.time, align["v(ref)"], corner.vdd / 2, "rise")
    delays = [ref_cross[ref_cross > edge][0] - edge for edge in head]
    ref_delay = float(np.mean(delays))

    # closed loop: the reference placed at the detector's offset ahead of the
    # divider, so the loop starts locked, then the phase step
    first = div_edges[1] - plan.T_REF - ref_delay - offset
    if first < head[-1] + plan.T_REF / 2 + 2 * plan.REF_EDGE:
        raise ngspice.SimulationError(f"align: the first divider edge at {first * 1e9:.3f} ns leaves no room for the "
                                      "reference to move")
    edges = head + reference_edges(first, cycles + 1, STEADY_CYCLES, plan.PHASE_STEP)
    stop = first + (cycles - 0.5) * plan.T_REF
    timing = loopdeck.LoopTiming(edges, release, release, stop)
    say(f"reference path delay {ref_delay * 1e12:.1f} ps and detector offset {offset * 1e12:.1f} ps "
        "taken out of the aligned edges")
    say(f"{label} loop run: {cycles} reference cycles from the first aligned edge, {plan.PHASE_STEP * 1e12:.0f} ps "
        f"reference phase step at cycle {STEADY_CYCLES}, stop {stop * 1e9:.1f} ns")
    loop = ngspice.run(loopdeck.loop_deck(corner, codes, preset, timing, parts=parts, extra=extra,
                                          max_step=max_step),
                       folder, "loop", stop)
    ledger.add(loop, f"{label} loop run finished ({loop.wall_seconds:.0f} s wall)")

    # measure
    half = corner.vdd / 2
    ref_edges = measure.crossings(loop.time, loop["v(ref)"], half, "rise")
    div_edges = measure.crossings(loop.time, loop["v(div)"], half, "rise")
    out_edges = measure.crossings(loop.time, loop["v(clkout)"], half, "rise")
    ref_edges = ref_edges[ref_edges > release]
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
               header=f"reference edge (s), divider minus reference (s); detector offset {offset:.4e} s")
    say("timing error per cycle (ps): " + " ".join(f"{value * 1e12:.1f}" for value in error))
    # The divider's first period after reset is partial, so the first
    # decision is left out of the start's alignment.
    before = error[paired < edges[len(head) + STEADY_CYCLES]][1:] - offset
    say(f"timing error before the step from the second cycle, from the offset: {before.min() * 1e12:.2f} to "
        f"{before.max() * 1e12:.2f} ps")
    say(f"CPU time: loop run {loop.cpu_seconds:.0f} s, bench {ledger.total:.0f} s over {len(ledger.runs)} runs")
    say(f"figures from the {label} loop run {loop.deck.name} at {corner.name}")
    return {"hold_ps": hold * 1e12, "freq_ppm": abs(frequency), "spur_dbc": spur, "power_mw": power * 1e3,
            "offset_ps": offset * 1e12, "loop_cpu_s": loop.cpu_seconds, "bench_cpu_s": ledger.total,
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
