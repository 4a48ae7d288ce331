# ============================================================================
# modelbench.py  Behavioural loop model fitted at the corner
# ============================================================================
"""Model bench: block runs at the corner, the fit, and the loop model around pll_ctrl."""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from flotik import corner as corners
from flotik import cpbench, dacbench, fit, logicbench, loopbench, loopdeck, measure, ngspice, oscbench, plan
from flotik import rawfile, wakebench
from flotik.corner import ROOT
from flotik.logicbench import CTRL, HELD, NDIV, STATUS, Program, Stage
from flotik.measure import MeasurementError

CELLS = corners.LEAF_CELLS
RATIOS = tuple(plan.N_RANGE)

# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
REFERENCE_BAND = 8             # band of the K_rel points
BAND_GAIN = logicbench.FIRST_GAIN   # gain code of the band points, the one band search uses
PUSH_STEP = oscbench.PUSH_STEP
PUMP_CODES = (128, 512, 896)
WAKE_RATIOS = (20, 10)
# The model's run pin crosses mid level this long after the reference: the
# d_cosim delay of 10 ps and half of the bridge's 20 ps edge, 1 ps sensing.
MODEL_PIN_LAG = 21e-12

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
# Between reference edges the model's state changes only linearly, and a
# 1 ns step cap gave the same lock to the cycle as 200 ps at 13% less CPU.
MAX_STEP = 1e-9
MEAN_CYCLES = 4096
COLD_CYCLES = 6000             # longest wait for a cold lock
COLD_TAIL = 1700               # locked cycles kept after a cold lock, over the 5 us the row needs
OBSERVE_MARGIN = 400           # every relock runs this far past the freeze's fixed count
REACQUIRE_CYCLES = 6000
STALE_CYCLES = 9000            # a stale set runs the freeze out, then band search and calibration
STANDBY_REST = 32
SEQUENCE = 0x18

LOCK_WINDOW_PS = 10.0
LOCK_WINDOW_CYCLES = 32
LOCK_HOLD_US = 5.0
FREQUENCY_PPM = 100.0
FREQUENCY_CYCLES = 16
RESTARTS = (-1.0, 0.0, 1.0)    # first divider edge early, in output periods
PRESET_COUNTS = {20: ((1, -1.0), (-2, 1.0)), 10: ((-1, 1.0), (2, -1.0))}   # (counts off, restart)
KREL_ENDS = (200.5, 449.5)     # counted K_rel at the first gain code, just inside the accepted range
HELD_OFFSETS_PPM = (60.0, -60.0, 500.0, -500.0)
SUPPLY_STEP_MV = -1.0
FAST_RING_PPM = 50000.0

# linearised rows
PUMP_SPREAD = 0.10
FORCED_CODES = (128, 896)
NOISE_RATIOS = (20,)

LIMITS = {"cold_lock_us": 20.0, "relock_ns": 1000.0, "reopen_ns": 1000.0, "nstep_ns": 1000.0}


def say(text):
    print(text, flush=True)


class Ledger:
    """CPU of every run, by part."""

    def __init__(self):
        self.runs = []

    def add(self, name, part, seconds, simulated=0.0):
        self.runs.append((name, part, seconds, simulated))

    def part(self, name):
        return sum(seconds for _, part, seconds, _ in self.runs if part == name)

    def simulated(self, name):
        return sum(simulated for _, part, _, simulated in self.runs if part == name)

    @property
    def total(self):
        return sum(seconds for _, _, seconds, _ in self.runs)


# ----------------------------------------------------------------------------
# Ring table
# ----------------------------------------------------------------------------

def ring_visits(reference=REFERENCE_BAND, band_gain=BAND_GAIN):
    """Every band at code 0 and band_gain, then the reference band at every gain code at 0, 1023, 768 and 256.

    The codes go in the osc bench's order (code 0, a wake to the top, then
    down), and the gain codes step one leg at a time. The supply pushing
    pair closes the code 768 group.
    """
    visits = [oscbench.Visit(band_gain, band, 0, oscbench.SWEEP if band == reference else oscbench.EDGE_POINT)
              for band in reversed(range(fit.BANDS))]
    visits += [oscbench.Visit(gain, reference, 0) for gain in (0, 2, 3)]
    visits += [oscbench.Visit(gain, reference, 1023) for gain in (3, 2, 0, 1)]
    visits += [oscbench.Visit(gain, reference, 768) for gain in (1, 0, 2, 3)]
    visits.append(oscbench.Visit(3, reference, 768, oscbench.SWEEP, PUSH_STEP))
    visits += [oscbench.Visit(gain, reference, 256) for gain in (3, 2, 0, 1)]
    return visits


def ring_table(corner, folder, ledger):
    visits = ring_visits()
    outcome = oscbench.run_plan(corner, visits, folder, "ring_table", title="model bench ring table")
    run = outcome.run
    ledger.add(run.name, "ring", run.cpu_seconds)
    if outcome.failures:
        raise MeasurementError("ring table: " + "; ".join(outcome.failures))
    for text in outcome.unsettled:
        say(f"unsettled: {text}")
    table = {}
    for segment, point in outcome.points:
        if segment.supply == 0.0:
            table[(point.gain, point.band, point.code)] = point.frequency
    low = outcome.at(3, REFERENCE_BAND, 768).frequency
    high = outcome.at(3, REFERENCE_BAND, 768, PUSH_STEP).frequency
    pushing = oscbench.pushing_ppm_mv(low, high)
    say(f"schematic ring table {run.name}: {len(table)} points, {len(outcome.unsettled)} unsettled, "
        f"{run.cpu_seconds:.1f} s CPU, {segments_span(outcome) * 1e9:.1f} ns")
    oscbench.write_table([point for segment, point in outcome.points if segment.supply == 0.0],
                         folder / "model_ring_points.txt")
    return table, pushing, len(outcome.unsettled)


def segments_span(outcome):
    return outcome.segments[-1].stop


# ----------------------------------------------------------------------------
# Pump and DAC step
# ----------------------------------------------------------------------------

def pump_points(corner, folder, kp, ledger):
    """Steered step over kp/8 DAC steps at PUMP_CODES, and the DAC step, at operating points."""
    labels, settings = cpbench.point_settings(PUMP_CODES, (kp,))
    driven = loopdeck._code_names("d", 10) + ["up", "upb"]
    body = "\n".join([loopdeck._head(corner, "model bench pump against the DAC step", [corner.netlist])]
                     + dacbench.indexed_pins(corner.vdd, settings, driven) + cpbench.blocks(True)) + "\n"
    points = dacbench.solve(body, labels, {"vctl": "v(vctl)"}, folder, "pump")
    ledger.add("pump", "pump", points.cpu_seconds)
    vctl = {label: points.values[label]["vctl"] for label in labels}
    errors, step = cpbench.ratio_errors(vctl, PUMP_CODES, (kp,))
    ratios = fit.pump_ratio({code: errors[code, kp] for code in PUMP_CODES})
    say(f"schematic pump run pump: kp {kp}/8, DAC step {step * 1e6:.2f} uV a code, ratio "
        + ", ".join(f"{ratio:.4f} at code {code}" for code, ratio in ratios.items())
        + f", {points.cpu_seconds:.1f} s CPU")
    return ratios, step


# ----------------------------------------------------------------------------
# Wake
# ----------------------------------------------------------------------------

def wake_runs(corner, folder, ring, ledger):
    """Start delay for the model from a transistor wake at each N, with the fitted codes held."""
    delays = {}
    for ratio in WAKE_RATIOS:
        kept = fit.calibrated(ring, ratio)
        codes = loopdeck.Codes(kept.band, kept.gain, 0, ratio // 2, int(round(kept.code)))
        text, stop = wakebench.deck(corner, ratio, codes=codes)
        run = ngspice.run(text, folder, f"wake_n{ratio}", stop)
        ledger.add(run.name, "wake", run.cpu_seconds)
        found = wakebench.judge(run.time, {name: run[name] for name in wakebench.SAVES}, corner.vdd, ratio)
        if found["edge_error"] != 0:
            raise MeasurementError(f"{run.name}: the first divider period held {found['edges']} ring edges, "
                                   f"first from ring edge {found['first_edge']}")
        running = found["freq_ghz"] * 1e9
        delays[ratio] = fit.start_delay(found["second_div_ns"] * 1e-9, ratio, running, MODEL_PIN_LAG)
        say(f"schematic wake run {run.name}: band {codes.band} gain {codes.gain} code {codes.dac}, ring start "
            f"{found['start_ns']:.3f} ns, second divider edge {found['second_div_ns']:.3f} ns, running "
            f"{running / 1e9:.5f} GHz ({(running / (ratio * plan.F_REF) - 1) * 1e6:+.0f} ppm from the target "
            f"at the fitted code), model start delay {delays[ratio] * 1e9:.3f} ns, {run.cpu_seconds:.1f} s CPU")
    return delays


# ----------------------------------------------------------------------------
# Model deck
# ----------------------------------------------------------------------------

@dataclass
class Blocks:
    """The fitted model's parameters other than the ring table."""
    unit: float                # DAC unit current into R_F
    volts_per_code: float
    r_filter: float
    c_filter: float
    pump: dict                 # code: delivered pump unit over the DAC unit

    @property
    def tau(self):
        return self.r_filter * self.c_filter


def _replace(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"the logic bench's deck holds {count} lines matching {pattern!r}, not one")
    return changed


def model_deck(title, ring, blocks, stages, stop, raw_name):
    """The logic bench's loop model with the fitted DAC, pump, filter and tuning in place of the design values."""
    text = logicbench.logic_deck(title, ring, stages, stop, raw_name)
    code = f"v(vctl) / {blocks.volts_per_code:.6e}"
    table = ", ".join(f"{value}, {ratio:.6f}" for value, ratio in sorted(blocks.pump.items()))
    text = _replace(text, r"^bdac 0 vctl i = \S+ \*", f"bdac 0 vctl i = {blocks.unit:.6e} *")
    text = _replace(text, r"^bpump 0 vctl i = \S+ \*",
                    f"bratio pumpratio 0 v = pwl({code}, {table})\n"
                    f"bpump 0 vctl i = {blocks.unit:.6e} * v(pumpratio) *")
    text = _replace(text, r"^rfilter vctl 0 \S+$", f"rfilter vctl 0 {blocks.r_filter:.6g}")
    text = _replace(text, r"^cfilter vctl 0 \S+$", f"cfilter vctl 0 {blocks.c_filter:.6g}")
    text = _replace(text, r"v\(vctl\) / [0-9.e+-]+\)", f"{code})")
    text = _replace(text, r"^tran 10p (\S+) 0 \S+$", rf"tran 10p \1 0 {MAX_STEP:.3e}")
    return text.replace("generated by flotik.logicbench", "generated by flotik.modelbench")


@dataclass
class ModelRun:
    result: logicbench.Result
    program: Program
    stages: list

    @property
    def trace(self):
        return self.result.trace


def run_model(folder, name, ring, blocks, program, stages, ledger):
    """One model run to the end of its program. A wait that times out stops the run early, which is kept."""
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "logic_program.hex").write_text(program.text())
    stop = logicbench.FIRST_EDGE + (program.cycles + 64) * plan.T_REF
    deck = model_deck(f"Flotik model bench {name} ({ring.name} ring)", ring, blocks, stages, stop, f"{name}.raw")
    run = ngspice.run(deck, run_folder, name, 0.0)
    trace = logicbench.read_trace(run.log)
    if trace.end is None:
        raise ngspice.SimulationError(f"{name}: the program did not reach its end by {stop:.4g} s")
    bad = [entry for entry in trace.writes + trace.reads if entry[3]]
    if bad:
        raise ngspice.SimulationError(f"{name}: pslverr on {bad}")
    finished = run.time[-1]
    if finished < logicbench.edge_time(trace.end) - plan.T_REF:
        raise ngspice.SimulationError(f"{name}: the raw file ends at {finished:.4g} s, before the program")
    edges = logicbench.divider_edges(run.time, run["v(div)"], run["v(ring_i)"], run["v(ring_q)"])
    ledger.add(name, "model", run.cpu_seconds, finished)
    say(f"model run {name}: {finished * 1e6:.2f} us in {run.cpu_seconds:.1f} s CPU "
        f"({run.cpu_seconds / (finished * 1e6):.2f} s/us), program end at cycle {trace.end}")
    for cycle, step in trace.timeouts:
        say(f"model run {name}: '{program.steps[step]}' timed out at cycle {cycle}")
    return ModelRun(logicbench.Result(name, trace, edges, finished, run.cpu_seconds), program, stages)


# ----------------------------------------------------------------------------
# Measurements on a model run
# ----------------------------------------------------------------------------

def timing_settle(cycles, errors, window=LOCK_WINDOW_CYCLES, limit=LOCK_WINDOW_PS * 1e-12):
    """First cycle from which every later window of consecutive errors spans at most limit, or None.

    cycles must be consecutive. None when the last window fails or there
    are fewer errors than one window.
    """
    cycles = np.asarray(cycles)
    errors = np.asarray(errors, dtype=float)
    if cycles.size != errors.size or cycles.size < window or np.any(np.diff(cycles) != 1):
        raise MeasurementError("timing errors must be one a cycle over at least one window")
    spans = np.array([np.ptp(errors[index:index + window]) for index in range(errors.size - window + 1)])
    bad = np.flatnonzero(spans > limit)
    if bad.size == 0:
        return int(cycles[0])
    if bad[-1] == spans.size - 1:
        return None
    return int(cycles[bad[-1] + 1])


def frequency_settle(ends, errors_ppm, limit=FREQUENCY_PPM):
    """First window end from which every later 16-cycle error is within limit, or None if the last is not.

    A window with no error (nan, the ring stopped in it) is outside.
    """
    ends = np.asarray(ends)
    errors = np.abs(np.asarray(errors_ppm, dtype=float))
    if ends.size == 0 or ends.size != errors.size:
        raise MeasurementError("no frequency windows")
    bad = np.flatnonzero(~(errors <= limit))
    if bad.size == 0:
        return int(ends[0])
    if bad[-1] == ends.size - 1:
        return None
    return int(ends[bad[-1] + 1])


def open_off_frequency(cycles, gate, ends, errors_ppm, blind, limit=FREQUENCY_PPM):
    """Cycles at which the gate was open while the 16-cycle error ending there exceeded limit.

    Open cycles before blind, the first cycle with a whole window, count
    too, since no frequency can be shown there.
    """
    errors = dict(zip(np.asarray(ends).tolist(), np.abs(np.asarray(errors_ppm, dtype=float)).tolist()))
    found = []
    for cycle, value in zip(np.asarray(cycles).tolist(), np.asarray(gate).tolist()):
        if value and (cycle < blind or not errors.get(cycle, math.inf) <= limit):
            found.append(cycle)
    return found


def cycle_errors(result, start, stop):
    """(cycles, divider minus reference in s) for the reference edges of cycles start to stop."""
    edges = np.array([logicbench.edge_time(cycle) for cycle in range(start, stop)])
    inside = result.div_edges[(result.div_edges > edges[0] - plan.T_REF / 2)
                              & (result.div_edges < edges[-1] + plan.T_REF / 2)]
    if inside.size < 2:
        raise MeasurementError(f"{result.name}: no divider edges in cycles {start} to {stop}")
    paired, error = measure.pair_edges(edges, inside)
    cycles = np.array([logicbench.edge_cycle(edge) for edge in paired])
    # Each edge pairs with its nearest divider edge, so only a missing edge
    # leaves an error beyond half a period.
    if cycles.size != stop - start or np.any(np.abs(error) > 0.75 * plan.T_REF):
        raise MeasurementError(f"{result.name}: {stop - start - cycles.size} cycles in {start} to {stop} "
                               "have no divider edge")
    return cycles, error


def window_errors(div_edges, ends, cycles=FREQUENCY_CYCLES):
    """Frequency error (ppm) of the divider over the `cycles` reference cycles ending at each cycle in ends.

    A window's frequency is its divider periods over the time they span.
    A window whose edges stop more than 1.5 periods short of either end
    (the ring stopped, or ran far slower) gives nan.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    errors = np.full(len(ends), np.nan)
    for index, end in enumerate(ends):
        first, last = logicbench.edge_time(end - cycles), logicbench.edge_time(end)
        inside = div_edges[np.searchsorted(div_edges, first):np.searchsorted(div_edges, last, "right")]
        if inside.size < 2:
            continue
        period = (inside[-1] - inside[0]) / (inside.size - 1)
        slack = 1.5 * max(period, plan.T_REF)
        if inside[0] - first > slack or last - inside[-1] > slack:
            continue
        errors[index] = (plan.T_REF / period - 1) * 1e6
    return errors


def running_windows(result, start, stop):
    """16-cycle frequency error (ppm) for every window end in start to stop, nan where the ring stopped.

    A window counts from 8 cycles after a restart, when the divider has
    made its first edge, and must end 2 cycles before the ring stops.
    """
    trace = result.trace
    run = trace.field("run")
    stop = min(stop, int(trace.cycle[-1]) - 1)
    ends = np.arange(start, stop)
    errors = np.full(ends.size, np.nan)
    edges = np.flatnonzero(np.diff(np.concatenate([[0], run, [0]])))
    for rise, fall in zip(edges[::2], edges[1::2]):
        first = max(int(trace.cycle[rise]) + FREQUENCY_CYCLES + 8, start)
        last = min(int(trace.cycle[fall - 1]) - 1, stop)
        if last - first < 1:
            continue
        inside = (ends >= first) & (ends < last)
        errors[inside] = window_errors(result.div_edges, ends[inside])
    return ends, errors


def restart_after(trace, cycle):
    """First cycle with run high after the first cycle at or after `cycle` with run low."""
    stopped = trace.first("run", 0, cycle)
    return trace.first("run", 1, stopped) if stopped is not None else None


@dataclass
class Figure:
    """A case's figure: value, or a lower bound when the case never settled within its run."""
    case: str
    value: float
    bound: bool = False
    run: str = ""


def lower_bound(case, value, limit, run):
    """A figure known only as a lower bound, which is kept only when it already breaks the limit."""
    if value <= limit:
        raise MeasurementError(f"{case}: not settled after {value:.4g}, which shows nothing against {limit}")
    return Figure(case, value, True, run)


def cold_lock(model, label, start_cycle, stop_cycle):
    """Reset release until the timing error stays within the window, with 5 us of run after it."""
    trace = model.trace
    restart = restart_after(trace, trace.first("run", 1, start_cycle))
    if restart is None:
        raise MeasurementError(f"{model.result.name} {label}: the loop never restarted after calibration")
    cycles, errors = cycle_errors(model.result, restart + 2, stop_cycle)
    settled = timing_settle(cycles, errors)
    origin = logicbench.POWER_ON
    if settled is None or (stop_cycle - settled) * plan.T_REF < LOCK_HOLD_US * 1e-6:
        reach = (logicbench.edge_time(stop_cycle) - origin) * 1e6
        if settled is None:
            return lower_bound(label, reach, LIMITS["cold_lock_us"], model.result.name)
        raise MeasurementError(f"{model.result.name} {label}: settled at cycle {settled}, less than "
                               f"{LOCK_HOLD_US} us before the run's end at cycle {stop_cycle}")
    value = (logicbench.edge_time(settled) - origin) * 1e6
    tail = errors[cycles >= settled]
    say(f"  model {model.result.name} {label}: cold lock {value:.2f} us (settled at cycle {settled}, restart "
        f"{restart}), then {np.ptp(tail) * 1e12:.2f} ps peak-to-peak about {np.mean(tail) * 1e12:.2f} ps")
    return Figure(label, value, False, model.result.name)


def relock(model, label, wake, stop):
    """Wake (or N step) until the 16-cycle error stays within 100 ppm to stop, in ns."""
    trace = model.trace
    restart = restart_after(trace, wake)
    if restart is None:
        raise MeasurementError(f"{model.result.name} {label}: the ring did not restart after cycle {wake}")
    ends, errors = running_windows(model.result, restart + FREQUENCY_CYCLES + 8, stop)
    settled = frequency_settle(ends, errors)
    if settled is None:
        return lower_bound(label, (stop - wake) * plan.T_REF * 1e9, LIMITS["relock_ns"], model.result.name), \
            ends, errors
    value = (settled - wake) * plan.T_REF * 1e9
    say(f"  model {model.result.name} {label}: within {FREQUENCY_PPM:.0f} ppm {value:.0f} ns after cycle {wake}, "
        f"worst {np.nanmax(np.abs(errors)):.1f} ppm, to cycle {stop}")
    return Figure(label, value, False, model.result.name), ends, errors


def reopen(model, label, wake, stop, ends, errors):
    """Wake until clkout is open for good and runs within 100 ppm to stop, in ns."""
    trace = model.trace
    restart = restart_after(trace, wake)
    if restart is None or trace.at("clkout_en", restart) != 0:
        raise MeasurementError(f"{model.result.name} {label}: clkout was not closed when the ring restarted")
    window = (trace.cycle >= restart) & (trace.cycle < stop)
    gate = trace.field("clkout_en")[window]
    if gate.size == 0 or gate[-1] != 1:
        return lower_bound(label, (stop - wake) * plan.T_REF * 1e9, LIMITS["reopen_ns"], model.result.name)
    closed = np.flatnonzero(gate == 0)
    opened = int(trace.cycle[window][closed[-1] + 1])
    settled = frequency_settle(ends, errors)
    if settled is None:
        return lower_bound(label, (stop - wake) * plan.T_REF * 1e9, LIMITS["reopen_ns"], model.result.name)
    first = trace.first("clkout_en", 1, restart, stop)
    value = (max(opened, settled) - wake) * plan.T_REF * 1e9
    say(f"  model {model.result.name} {label}: clkout first open {(first - wake) * plan.T_REF * 1e9:.0f} ns and "
        f"for good {(opened - wake) * plan.T_REF * 1e9:.0f} ns after the wake, running within "
        f"{FREQUENCY_PPM:.0f} ppm from {value:.0f} ns")
    return Figure(label, value, False, model.result.name)


def stale_miss(model, label, wake, stop):
    """True when the run did not take the stale path, or was not locked and open at stop.

    A set that is off by less than the check count's resolution passes the
    check and opens clkout. The stale path must then close it again, so a
    run misses when clkout stayed open through its last cycle off frequency.
    """
    trace = model.trace
    restart = restart_after(trace, wake)
    if restart is None:
        raise MeasurementError(f"{model.result.name} {label}: the ring did not restart after cycle {wake}")
    blind = restart + FREQUENCY_CYCLES + 8
    ends, errors = running_windows(model.result, blind, stop)
    stopped = trace.first("run", 0, wake)
    window = (trace.cycle >= stopped) & (trace.cycle <= ends[-1])
    off = open_off_frequency(trace.cycle[window], trace.field("clkout_en")[window], ends, errors, blind)
    final = trace.at("locked", stop - 1) == 1 and trace.at("clkout_en", stop - 1) == 1
    reads = [entry for entry in model.result.reads(STATUS, wake) if entry[0] <= stop + 16]
    status = logicbench.status_fields(reads[-1][2]) if reads else {}
    gate = trace.field("clkout_en")
    closed_after = bool(off) and bool(np.any(gate[(trace.cycle > off[-1]) & (trace.cycle < stop)] == 0))
    miss = (bool(off) and not closed_after) or not final
    if off:
        found = dict(zip(ends.tolist(), errors.tolist()))
        say(f"  model {model.result.name} {label}: clkout open from cycle {off[0]} (restart {restart}) at "
            f"{found.get(off[0], float('nan')):.0f} ppm, last such cycle {off[-1]}")
    say(f"  model {model.result.name} {label}: clkout open off frequency in {len(off)} cycles"
        + (f" from cycle {off[0]}" if off else "") + f", locked and open at the end: {final}, "
        f"loss_seen {status.get('loss_seen', '?')}, worst 16-cycle error {np.nanmax(np.abs(errors)):.0f} ppm"
        + (f", closed again after it: {closed_after}" if off else "") + ": "
        + ("MISS" if miss else "stale path taken or output never opened off frequency"))
    return miss


# ----------------------------------------------------------------------------
# Programs
# ----------------------------------------------------------------------------

def set_value(ring, n_ratio, word):
    """The set calibration would store for N on this ring, with its word replaced."""
    return (logicbench.stored_set(ring, n_ratio) & ~0xFFFF) | (int(round(word)) & 0xFFFF)


def cold_start(program, n_ratio):
    program.write(NDIV, n_ratio)
    program.write(CTRL, logicbench.START)
    program.read(SEQUENCE)


def freeze_count(ring, limit=None):
    """The freeze's fixed count on this ring, at the relock step its counted K_rel gives."""
    kept = fit.calibrated(ring, 20)
    relock = logicbench.relock_kp(logicbench.measured_krel(ring, kept.gain) * 1e6)
    limit = logicbench.FREEZE_LIMIT if limit is None else limit
    if hasattr(logicbench, "freeze_cycles"):
        return logicbench.freeze_cycles(relock, limit)
    return limit


def standby_exit(program, stage, held, observe, relock_limit=REACQUIRE_CYCLES):
    """Standby, a stage change and a HELD write while stopped, the wake and the observation."""
    program.write(CTRL, logicbench.START | logicbench.STANDBY)
    program.poll(STATUS, logicbench.STANDBY_BIT, 1, MEAN_CYCLES + 256)
    program.stage(stage)
    program.write(HELD, int(round(held)) & 0xFFFF)
    program.wait(STANDBY_REST)
    program.read(HELD)
    program.write(CTRL, logicbench.START)
    program.wait(observe)
    program.until("locked", 1, relock_limit)
    program.read(STATUS)


def n_step(program, stage, n_ratio, observe, value=None):
    """A step to a calibrated N, from a written set or, with no value, from the one the logic stored."""
    program.stage(stage)
    if value is not None:
        program.write(logicbench.set_address(n_ratio), value)
    program.write(NDIV, n_ratio)
    program.wait(observe)
    program.until("locked", 1, REACQUIRE_CYCLES)
    program.read(STATUS)


def writes_of(trace, address, data=None):
    return [cycle for cycle, found, value, _ in trace.writes if found == address and (data is None or value == data)]


def wakes(trace):
    return writes_of(trace, CTRL, logicbench.START)[1:]


def check_freeze(model, ring, observe):
    """Every observation must outlast the freeze's fixed count, from SEQUENCE as the run read it."""
    reads = model.result.reads(SEQUENCE)
    if not reads:
        raise MeasurementError(f"{model.result.name}: SEQUENCE was not read")
    count = freeze_count(ring, (reads[0][2] >> 8) & 0xFFF)
    if count + 200 > observe:
        raise MeasurementError(f"{model.result.name}: a fixed count of {count} cycles leaves the {observe}-cycle "
                               "observations short of it")
    return count


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Results:
    cold: list = field(default_factory=list)
    relock: list = field(default_factory=list)
    reopen: list = field(default_factory=list)
    nstep: list = field(default_factory=list)
    stale: list = field(default_factory=list)      # (label, miss)
    extra: list = field(default_factory=list)      # cold locks of the scaled rings, printed only


class Cases:
    def __init__(self, folder, ring, blocks, held_lsb, pushing, ledger):
        self.folder = folder
        self.ring = ring
        self.blocks = blocks
        self.held_lsb = held_lsb
        self.pushing = pushing
        self.ledger = ledger
        self.results = Results()

    def held(self, ring, n_ratio):
        kept = fit.calibrated(ring, n_ratio)
        return kept, fit.held_word(kept.code, kept.kp, fit.ratio_at(self.blocks.pump, kept.code))

    def run(self, name, ring, program, stages):
        return run_model(self.folder, name, ring, self.blocks, program, stages, self.ledger)

    def relock_run(self):
        """Cold lock at N = 20, standby exits, N steps to 10 and back, then steps onto stale sets.

        Standby is taken only once a 4,096-cycle mean is held for the
        present N, and a stale set clears the mean, so the relocks at N = 10
        and the stale sets come from steps with stored sets, which restart
        as a standby exit does.
        """
        ring = self.ring
        kept, exact = self.held(ring, 20)
        observe = freeze_count(ring) + OBSERVE_MARGIN
        program = Program()
        cold_start(program, 20)
        program.until("locked", 1, COLD_CYCLES)
        stages = [Stage()]
        labels = []
        for restart, sign in ((1.0, 1), (-1.0, -1)):
            stages.append(Stage(restart=restart))
            standby_exit(program, len(stages) - 1, exact + sign * self.held_lsb, observe)
            labels.append(("relock", f"N = 20 standby, restart {restart:+.0f}, held {sign * self.held_lsb:+d} LSB"))
        for n_ratio, restart, sign in ((10, -1.0, -1), (20, 1.0, 0), (10, 1.0, 1)):
            stages.append(Stage(restart=restart))
            word = fit.calibrated(ring, n_ratio).code * 64 + sign * self.held_lsb
            n_step(program, len(stages) - 1, n_ratio, observe, set_value(ring, n_ratio, word) if sign else None)
            text = f"set word {sign * self.held_lsb:+d} LSB" if sign else "the set the logic stored"
            labels.append(("step", f"N step to {n_ratio}, restart {restart:+.0f}, {text}"))
        stale = [(offset, 0.0, f"set word {offset:+.0f} ppm") for offset in HELD_OFFSETS_PPM]
        stale.append((None, 0.0, "set word one code off"))
        stale.append((0.0, self.pushing * SUPPLY_STEP_MV,
                      f"supply {SUPPLY_STEP_MV:+.0f} mV ({self.pushing * SUPPLY_STEP_MV:+.0f} ppm)"))
        stale.append((0.0, FAST_RING_PPM, "ring 5% fast"))
        for index, (offset, drift, text) in enumerate(stale):
            n_ratio = 20 if index % 2 == 0 else 10
            found = fit.calibrated(ring, n_ratio)
            shift = 64 if offset is None else offset / (fit.lock_krel(ring, found.gain, found.code) * 1e6) * 64
            stages.append(Stage(drift_ppm=drift))
            program.stage(len(stages) - 1)
            program.write(logicbench.set_address(n_ratio), set_value(ring, n_ratio, found.code * 64 + shift))
            program.write(NDIV, n_ratio)
            program.until("locked", 0, 64)
            program.until("locked", 1, STALE_CYCLES)
            program.wait(64)
            program.read(STATUS)
            labels.append(("stale", f"N step to {n_ratio}, {text}"))
        if len(stages) > 16:
            raise ValueError("a model run holds at most 16 stages")
        model = self.run("relock_n20", ring, program, stages)
        check_freeze(model, ring, observe)
        self.judge(model, 20, labels)

    def judge(self, model, n_ratio, labels):
        trace = model.trace
        start = writes_of(trace, CTRL, logicbench.START)[0]
        events = wakes(trace) + writes_of(trace, NDIV)[1:]
        events = sorted(events)
        requests = writes_of(trace, CTRL, logicbench.START | logicbench.STANDBY)
        if len(events) != len(labels) or not requests:
            raise MeasurementError(f"{model.result.name}: {len(events)} wakes and steps for {len(labels)} cases")
        self.results.cold.append(cold_lock(model, f"cold lock N = {n_ratio}", start,
                                           trace.first("run", 0, requests[0])))
        for index, ((kind, label), event) in enumerate(zip(labels, events)):
            stop = events[index + 1] if index + 1 < len(events) else trace.end
            later = [cycle for cycle in requests if cycle > event]
            stop = min([stop] + later)
            if kind == "stale":
                self.results.stale.append((label, stale_miss(model, label, event, stop)))
                continue
            figure, ends, errors = relock(model, label, event, stop)
            self.results.relock.append(figure)
            if kind == "step":
                self.results.nstep.append(figure)
            self.results.reopen.append(reopen(model, label, event, stop, ends, errors))

    def scaled_run(self, counted_ppm):
        """A ring of K_rel at an end of the accepted range: a cold lock at N = 20, then N steps with sets."""
        ring = fit.scaled_ring(self.ring, counted_ppm)
        observe = freeze_count(ring) + OBSERVE_MARGIN
        program = Program()
        cold_start(program, 20)
        program.until("locked", 1, COLD_CYCLES)
        program.wait(COLD_TAIL)
        stages = [Stage()]
        labels = []
        for index, (n_ratio, restart) in enumerate(((10, -1.0), (20, 1.0))):
            kept, exact = self.held(ring, n_ratio)
            sign = -1 if index % 2 == 0 else 1
            stages.append(Stage(restart=restart))
            n_step(program, len(stages) - 1, n_ratio, observe,
                   set_value(ring, n_ratio, kept.code * 64 + sign * self.held_lsb))
            labels.append(f"K_rel {counted_ppm:.0f} ppm, N step to {n_ratio} restart {restart:+.0f} "
                          f"set word {sign * self.held_lsb:+.0f} LSB")
        model = self.run(f"relock_k{counted_ppm:.0f}", ring, program, stages)
        trace = model.trace
        check_freeze(model, ring, observe)
        steps = writes_of(trace, NDIV)[1:]
        self.results.extra.append(cold_lock(model, f"cold lock N = 20, K_rel {counted_ppm:.0f} ppm",
                                            writes_of(trace, CTRL, logicbench.START)[0], steps[0]))
        for index, (label, step) in enumerate(zip(labels, steps)):
            stop = steps[index + 1] if index + 1 < len(steps) else trace.end
            figure, _, _ = relock(model, label, step, stop)
            self.results.relock.append(figure)

    def cold_run(self, n_ratio, counts=0, restart=0.0):
        """Cold lock from reset with the preset off by a number of counts and the start phase moved.

        The ring runs `counts` counts fast through band search and
        calibration, and returns while the ring is parked, so the preset is
        that far off the ring that the loop then acquires.
        """
        program = Program()
        cold_start(program, n_ratio)
        program.until("run", 1, 256)
        program.until("run", 0, COLD_CYCLES)
        program.stage(1)
        program.until("locked", 1, COLD_CYCLES)
        program.wait(COLD_TAIL)
        stages = [Stage(drift_ppm=counts * fit.COUNT_PPM), Stage(restart=restart)]
        name = f"cold_n{n_ratio}" + (f"_c{counts:+d}".replace("+", "p").replace("-", "m") if counts else "")
        model = self.run(name, self.ring, program, stages)
        moved = model.trace.first("stage", 1)
        if moved is None or model.trace.at("run", moved) != 0 or restart_after(model.trace, moved - 1) is None:
            raise MeasurementError(f"{name}: the preset stage did not fall in the park after calibration")
        label = f"cold lock N = {n_ratio}" + (f", preset {counts:+d} counts, restart {restart:+.0f}" if counts else "")
        self.results.cold.append(cold_lock(model, label, writes_of(model.trace, CTRL, logicbench.START)[0],
                                           model.trace.end))


# ----------------------------------------------------------------------------
# Linearised rows
# ----------------------------------------------------------------------------

def linear_rows(ring, blocks, local, budget):
    """Bandwidth, peaking and sigma_t at the fixed point for every N and the spread cases, and the jitter."""
    from flotik import loopmodel

    rows, errors = [], []
    for n_ratio in RATIOS:
        kept = fit.calibrated(ring, n_ratio)
        ratio = fit.ratio_at(blocks.pump, kept.code)
        cases = [("calibrated", fit.lock_krel(ring, kept.gain, kept.code), ratio)]
        cases += [(f"pump {scale:+.0%}", fit.lock_krel(ring, kept.gain, kept.code), ratio * (1 + scale))
                  for scale in (PUMP_SPREAD, -PUMP_SPREAD)]
        cases += [(f"lock code {code}", local[(kept.gain, code)], fit.ratio_at(blocks.pump, code))
                  for code in FORCED_CODES]
        for label, krel, pump in cases:
            loop = loopmodel.Loop(krel=krel, kp=kept.kp, pump_ratio=pump, n_ratio=n_ratio, tau=blocks.tau)
            try:
                point = loopmodel.fixed_point(loop, budget)
            except loopmodel.LoopError as error:
                errors.append(f"N = {n_ratio} {label}: {error}")
                say(f"model linearised N = {n_ratio} {label}: no fixed point ({error})")
                continue
            rows.append((n_ratio, label, point.sigma_t, point.bandwidth, point.peaking))
            say(f"model linearised N = {n_ratio} {label}: band {kept.band} gain {kept.gain} kp {kept.kp}/8, "
                f"K_rel {krel * 1e6:.1f} ppm, pump {pump:.3f}, sigma_t {point.sigma_t * 1e12:.2f} ps, "
                f"-3 dB {point.bandwidth / 1e6:.2f} MHz, peaking {point.peaking:.2f} dB "
                f"({point.iterations} iterations, noise budget estimate)")
    loop = nominal_loop(ring, blocks, 20)
    sigma = loopmodel.fixed_point(loop, budget).sigma_t
    return rows, budget.rj_seconds(loop, sigma), errors


def nominal_loop(ring, blocks, n_ratio):
    from flotik import loopmodel

    kept = fit.calibrated(ring, n_ratio)
    return loopmodel.Loop(krel=fit.lock_krel(ring, kept.gain, kept.code), kp=kept.kp,
                          pump_ratio=fit.ratio_at(blocks.pump, kept.code), n_ratio=n_ratio, tau=blocks.tau)


def noise_budget(corner, folder, ring, ledger):
    """The noise budget's transistor runs at the calibrated point of N = 20.

    The budget gives every other N the same free-running timing noise (its
    rule of equal ISF and device noise), which the jitter row at 5.0 GHz
    does not need and which saves a second ISF run.
    """
    from flotik import noise

    points = []
    for n_ratio in NOISE_RATIOS:
        kept = fit.calibrated(ring, n_ratio)
        points.append(noise.OperatingPoint(n_ratio, kept.band, kept.gain, int(round(kept.code)),
                                           fit.lock_krel(ring, kept.gain, kept.code)))
    return noise.measure(corner, Path(folder) / "noise", points, ledger=PartLedger(ledger))


class PartLedger:
    """The noise budget's ledger calls, add(run, what, part), into the bench's own."""

    def __init__(self, ledger):
        self.ledger = ledger

    def add(self, run, what, part):
        self.ledger.add(run.name, part, run.cpu_seconds)
        say(f"schematic noise run {run.name}: {what}, {run.cpu_seconds:.1f} s CPU")


def held_error_lsb(budget, ring, blocks):
    """rms error of the held word in fraction LSBs from the budget's jitter, at least one LSB.

    A mean over MEAN_CYCLES of a loop that holds the phase within sigma_t
    is off in frequency by about sqrt(2) sigma_t over the window.
    """
    from flotik import loopmodel

    loop = nominal_loop(ring, blocks, 20)
    krel = loop.krel
    sigma = loopmodel.fixed_point(loop, budget).sigma_t
    error = math.sqrt(2) * sigma / (MEAN_CYCLES * plan.T_REF)
    return max(1, round(error / krel * 2 ** plan.FRACTION_BITS))


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def worst(figures, name):
    if not figures:
        raise MeasurementError(f"no case gave {name}")
    return max(figures, key=lambda figure: figure.value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="corner of the limits file, when not run by signoff")
    parser.add_argument("--folder", default=None, help="run folder, when not run by signoff")
    args = parser.parse_args(argv)
    corner = corners.from_environment()
    if corner is None:
        folder = Path(args.folder or ROOT / "build" / "model" / args.corner)
        corner = corners.from_limits(args.corner, folder, cells=CELLS)
    folder = Path(corner.folder)
    for needed in (logicbench.LIBRARY, logicbench.RING_MODEL):
        if not needed.exists():
            raise FileNotFoundError(f"{needed} is missing: run make build first")
    ledger = Ledger()
    started = time.process_time()
    say(f"model bench at {corner.name}: {corner.process} {corner.vdd} V {corner.temp} C")

    # block runs and the fit
    table, pushing, unsettled = ring_table(corner, folder, ledger)
    ring_fit = fit.fit_ring(table, REFERENCE_BAND, BAND_GAIN)
    for gain in range(fit.GAINS):
        say(f"fit gain code {gain}: f_band {ring_fit.band_ghz[gain][0]:.4f} to {ring_fit.band_ghz[gain][15]:.4f} GHz, "
            f"K_rel {ring_fit.krel[gain] * 1e6:.1f} ppm a code, local {ring_fit.local[(gain, 128)] * 1e6:.1f} at "
            f"128 and {ring_fit.local[(gain, 896)] * 1e6:.1f} at 896, code 0 {ring_fit.residual[gain] * 100:+.2f}% "
            "from the line")
    ledger_detector = loopbench.Ledger()
    offset = loopbench.detector_offset(corner, folder, ledger_detector).offset
    ledger.add("detector", "detector", ledger_detector.part("detector"))
    draft = fit.model_ring(f"fit_{corner.name}", ring_fit, 0.3e-9, offset)
    kept = fit.calibrated(draft, 20)
    ratios, step = pump_points(corner, folder, kept.kp, ledger)
    delays = wake_runs(corner, folder, draft, ledger)
    ring = fit.model_ring(f"fit_{corner.name}", ring_fit, max(delays.values()), offset)
    r_filter = plan.R_FILTER * corner.rscale
    c_filter = dacbench.filter_rc(Path(corner.netlist).read_text(), corner) / r_filter
    blocks = Blocks(step / r_filter, step, r_filter, c_filter, ratios)
    say(f"fit: detector offset {offset * 1e12:.2f} ps, start delay {ring.start_delay * 1e9:.3f} ns (worst N), "
        f"pushing {pushing:.0f} ppm/mV, DAC step {step * 1e6:.2f} uV")
    for n_ratio in RATIOS:
        found = fit.calibrated(ring, n_ratio)
        say(f"fit N = {n_ratio}: band {found.band}, gain {found.gain}, kp {found.kp}/8, lock code {found.code:.1f}")

    budget, failed = None, None
    try:
        budget = noise_budget(corner, folder, ring, ledger)
        held_lsb = held_error_lsb(budget, ring, blocks)
    except ImportError as error:
        failed = f"the loop equations or the noise budget are missing ({error})"
        held_lsb = 1
    except (MeasurementError, ngspice.SimulationError, RuntimeError) as error:
        failed = f"the noise budget failed: {error}"
        budget, held_lsb = None, 1
    if failed:
        say(f"no linearised rows and no jitter: {failed}")
    say(f"held word off by {held_lsb} LSB in both signs " + ("(noise budget estimate)" if budget else
                                                             "(no noise budget: one LSB)"))
    cases = Cases(folder, ring, blocks, held_lsb, pushing, ledger)
    cases.relock_run()
    cases.cold_run(10)
    cases.cold_run(14)
    for n_ratio, offsets in PRESET_COUNTS.items():
        for counts, restart in offsets:
            cases.cold_run(n_ratio, counts, restart)
    for counted in KREL_ENDS:
        cases.scaled_run(counted)

    results = cases.results
    figures = {}
    for name, found in (("cold_lock_us", results.cold), ("relock_ns", results.relock),
                        ("reopen_ns", results.reopen), ("nstep_ns", results.nstep)):
        figure = worst(found, name)
        figures[name] = figure.value
        say(f"{name}: worst {figure.case} ({'lower bound, ' if figure.bound else ''}model run {figure.run})")
    for figure in results.extra:
        say(f"scaled ring {figure.case}: {figure.value:.2f} us (model run {figure.run})")
    figures["stale_misses"] = sum(miss for _, miss in results.stale)
    say(f"stale_misses: {figures['stale_misses']} of {len(results.stale)} stale-set steps in model run relock_n20"
        + "".join(f"; missed: {label}" for label, miss in results.stale if miss))

    rows = []
    if budget is not None:
        rows, rj, errors = linear_rows(ring, blocks, ring_fit.local, budget)
        if errors:
            failed = "; ".join(errors)
    if rows:
        figures["bw_min_mhz"] = min(row[3] for row in rows) / 1e6
        figures["bw_max_mhz"] = max(row[3] for row in rows) / 1e6
        figures["peaking_db"] = max(row[4] for row in rows)
        figures["sigma_t_ps"] = max(row[2] for row in rows) * 1e12
        for name, index, pick in (("bw_min_mhz", 3, min), ("bw_max_mhz", 3, max), ("peaking_db", 4, max),
                                  ("sigma_t_ps", 2, max)):
            row = pick(rows, key=lambda item: item[index])
            say(f"{name}: N = {row[0]} {row[1]} (model, linearised at the noise budget's fixed point)")
        figures["rj_ps"] = rj * 1e12
        say("rj_ps is an estimate of the noise budget at N = 20 (5.0 GHz), not a simulated jitter")

    model_seconds = ledger.part("model")
    simulated = ledger.simulated("model") * 1e6
    own = time.process_time() - started
    figures["cpu_s"] = ledger.total + own
    figures["cpu_per_us"] = model_seconds / simulated
    for part in ("ring", "pump", "detector", "wake", "noise", "model"):
        figures[f"{part}_cpu_s"] = ledger.part(part)
    figures["model_us"] = simulated
    figures["ring_unsettled"] = unsettled
    for name, value in figures.items():
        say(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if failed:
        raise MeasurementError(failed)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, MeasurementError, rawfile.RawFileError, FileNotFoundError, ValueError,
            KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
