# ============================================================================
# noise.py  Phase noise and random jitter budget of the Flotik loop
# ============================================================================
"""Phase noise and random jitter of the loop, estimated from the schematic.

The ring's noise follows the linear time-variant model of Hajimiri and Lee
("A general theory of phase noise in electrical oscillators", the sections
on the impulse sensitivity function). One transient of the ring on the
transistor bias gives the impulse sensitivity function (ISF) of the nodes
of one stage from small charge kicks, and the same run gives that stage's
node voltages at 16 points of a cycle, where every device of the stage is
run alone through .noise. The control path and the cells' own tail
references come from .noise of the bias, DAC, pump, loop filter, vtoi and
the ring's references at the lock point. The loop's linearised transfers
of flotik.loopmodel then shape every source.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate from simulated
sensitivities and device noise, never a measured random jitter.

Run by hand as `python3 -m flotik.noise --corner ss --plot FILE`.
"""

import argparse
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from flotik import corner as corners
from flotik import loopmodel, ngspice, oscbench, plan
from flotik.corner import ROOT
from flotik.measure import MeasurementError

BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# Kicks
# ----------------------------------------------------------------------------
# Stage 2 stands for all four: its inputs and outputs carry only the next
# stage, whereas stage 4 also drives both buffers. The cell's outp port is
# ring node s2n and its outn port s2p.
STAGE = "xring.xstage2"
CELL_NODES = {
    "outp": "xring.s2n", "outn": "xring.s2p", "inp": "xring.s1n", "inn": "xring.s1p",
    "src": f"{STAGE}.src", "tail": f"{STAGE}.tail", "gate_base": f"{STAGE}.gate_base",
    "gate_b0": f"{STAGE}.gate_b0", "gate_b1": f"{STAGE}.gate_b1", "gate_b2": f"{STAGE}.gate_b2",
    "gate_b3": f"{STAGE}.gate_b3", "runs": f"{STAGE}.runs", "vload": "xring.vload",
}
# Nodes whose ISF is measured, with the number of kicks and the step of
# their phase in kicks (coprime with the count, so the phases cover the
# cycle). outn is kicked as a check of the differential symmetry.
KICKED = (("outp", 16, 5), ("outn", 8, 3), ("src", 8, 3), ("tail", 8, 3))
MIN_KICKS = 20
MIN_NODE_KICKS = 6
# The output node holds about 60 fF at ss (a 1.2 fC probe kick moved it by
# 20 mV) and swings 0.3 V, so 1% of its swing charge is 0.18 fC. The src and
# tail kicks carry the same charge.
KICK_CHARGE = 0.18e-15
KICK_WIDTH = 4e-12             # triangular pulse, base
SETTLE = 2.0e-9                # run to the first clean window
CLEAN_PERIODS = 4              # unkicked periods before the first kick
TAIL_PERIODS = 1.5             # after the last kick
EXCLUDE = 0.4                  # periods after a kick left out of the fit
DRIFT_ORDER = 3                # polynomial of the slow period drift
ISF_MAX_STEP = oscbench.MAX_STEP
# The differential crossings of the four stages, both directions
CROSSING_PAIRS = (("ringp", "ringn"), ("xring.s1p", "xring.s1n"), ("xring.s2n", "xring.s2p"),
                  ("xring.s3p", "xring.s3n"))
REFERENCE_CLASS = 4            # rising crossing of stage 2's outp - outn: phase 0
HARMONICS = {"outp": 5, "src": 2, "tail": 2}

# ----------------------------------------------------------------------------
# Device noise
# ----------------------------------------------------------------------------
SAMPLES = 16                   # bias points a cycle
# Devices of the cell that switch with the cycle. The cleared and preset
# devices are off while run is high, and the reference devices sit at DC
# and are counted in the control deck.
CYCLE_DEVICES = ("Npair_p", "Npair_n", "Ncross_p", "Ncross_n", "Nload_p", "Nload_n",
                 "Ntail_base", "Ntail_b0", "Ntail_b1", "Ntail_b2", "Ntail_b3", "Nsw_tail")
NOISE_SWEEP = "dec 5 1e3 1e10"
NOISE_POINTS = 36
# the white level is read here, where flicker has fallen away
WHITE_AT = 1e10

# ----------------------------------------------------------------------------
# Control path
# ----------------------------------------------------------------------------
SENSE_NODE = "xring.xstage1.gate_base"
LOCAL_PREFIX = "xring.xstage1."
PUMP_PREFIX = "xcp."
SENSE_CODES = 32               # codes either side of the lock code for the sensitivity
# The pump is steered into R_F half the time in lock, so its noise counts half.
PUMP_SHARE = 0.5
STAGES = 4

# ----------------------------------------------------------------------------
# Loop sources
# ----------------------------------------------------------------------------
REFERENCE_FLOOR = -150.0       # dBc/Hz at f_ref
QUANTISATION_VARIANCE = 1 - 2 / math.pi
# Timing noise of the divider chain, the divider buffer and the detector,
# referred to the detector input, and of the clkout buffer at the output.
# Each CMOS stage is taken as sqrt(kT/C) over its slew, C = 2 fF and a slew
# of vdd over 15 ps, for 12 stages before the detector (divider buffer,
# div2, the counter's retiming and the detector's input) and 3 behind the
# ring (clkout buffer and gate). No simulation makes these two figures.
EDGE_CAPACITANCE = 2e-15
EDGE_TIME = 15e-12
DIVIDER_STAGES = 12
BUFFER_STAGES = 3

LOW, HIGH = 100e3, 100e6       # random jitter band
PLOT_RANGE = (10e3, 1e9)
SIGMA_GRID_TOP = 2.5e9         # detector input variance integrated to here

SOURCES = ("ring", "tail reference", "control", "quantisation", "modulator", "reference",
           "divider and detector", "output buffer")


def say(text):
    print(text, flush=True)


@dataclass
class OperatingPoint:
    n_ratio: int
    band: int
    gain: int
    code: int
    krel: float                # relative tuning gain a DAC code


# ----------------------------------------------------------------------------
# Crossings and the ISF fit
# ----------------------------------------------------------------------------

def fine_crossings(time_axis, values, direction):
    """Zero crossings, each from the cubic through the four samples around it."""
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != values.shape or len(time_axis) < 4:
        raise MeasurementError("crossings need equal time and value series of at least 4 samples")
    below = values < 0
    if direction == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif direction == "fall":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise MeasurementError(f"direction must be rise or fall, not {direction!r}")
    found = []
    for i in index:
        if i < 1 or i + 2 >= len(time_axis):
            continue
        window = slice(i - 1, i + 3)
        origin = time_axis[i]
        scale = time_axis[i + 1] - time_axis[i]
        coefficients = np.polyfit((time_axis[window] - origin) / scale, values[window], 3)
        low, high = 0.0, 1.0
        low_value = np.polyval(coefficients, low)
        for _ in range(50):
            middle = (low + high) / 2
            if (np.polyval(coefficients, middle) < 0) == (low_value < 0):
                low, low_value = middle, np.polyval(coefficients, middle)
            else:
                high = middle
        found.append(origin + scale * (low + high) / 2)
    return np.array(found)


@dataclass
class PhaseFit:
    period: float
    steps: np.ndarray          # delay of every later crossing after each kick, s
    step_error: np.ndarray     # one-sigma of each step, s
    reference: np.ndarray      # unkicked time of the phase-0 crossing before each kick
    residual: float            # rms of the fit, s
    crossings: int


def fit_phase(classes, kicks, period_guess, start, stop, exclude=EXCLUDE, order=DRIFT_ORDER,
              reference_class=0):
    """Phase steps of the kicks from the crossing times of every class.

    classes is a list of crossing-time arrays, one a class (a stage and a
    direction), each once a period. Every crossing is modelled as

        t = o_class + T n + sum_k d_k ((t - t_mid) / t_span)^k + sum_{kicks before t} s_j

    with n its period count and k from 2 to order, and the crossings that fall within `exclude`
    periods after a kick are left out.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) == 0:
        raise MeasurementError("no kicks to fit")
    if np.any(np.diff(kicks) <= 0):
        raise MeasurementError("the kick times must rise")
    rows, times, labels = [], [], []
    first = None
    for label, series in enumerate(classes):
        series = np.asarray(series, dtype=float)
        series = series[(series >= start) & (series <= stop)]
        if len(series) < 3:
            raise MeasurementError(f"crossing class {label}: {len(series)} crossings between "
                                   f"{start:.4g} s and {stop:.4g} s")
        gaps = np.diff(series) / period_guess
        if np.any(np.abs(gaps - 1) > 0.25):
            raise MeasurementError(f"crossing class {label}: a crossing is missing or doubled")
        if first is None:
            first = series[0]
        # period count from the first crossing of the first class
        counts = np.round((series - first) / period_guess - (series[0] - first) / period_guess % 1)
        counts = counts - counts[0] + np.floor((series[0] - first) / period_guess + 0.5)
        for value, count in zip(series, counts):
            after = value - kicks
            if np.any((after > 0) & (after < exclude * period_guess)):
                continue
            rows.append((label, count, value >= kicks))
            times.append(value)
    labels = np.array([row[0] for row in rows])
    counts = np.array([row[1] for row in rows], dtype=float)
    later = np.array([row[2] for row in rows], dtype=float)
    times = np.array(times)
    middle, span = (times.max() + times.min()) / 2, (times.max() - times.min()) / 2

    def drift(when):
        when = np.asarray(when, dtype=float)
        return [((when - middle) / span) ** power for power in range(2, order + 1)]

    columns = [(labels == label).astype(float) for label in range(len(classes))]
    columns.append(counts)
    columns += drift(times)
    design = np.column_stack(columns + [later[:, j] for j in range(len(kicks))])
    known = len(classes) + 1 + (order - 1)
    if design.shape[0] <= design.shape[1] + 5:
        raise MeasurementError(f"{design.shape[0]} crossings for {design.shape[1]} unknowns")
    origin = times.mean()
    solution, _, rank, _ = np.linalg.lstsq(design, times - origin, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("the crossings do not fix every kick's step")
    residual = times - origin - design @ solution
    dof = design.shape[0] - design.shape[1]
    rms = math.sqrt(float(residual @ residual) / dof)
    covariance = np.linalg.inv(design.T @ design) * rms ** 2
    steps = solution[known:]
    errors = np.sqrt(np.diag(covariance)[known:])
    period = solution[len(classes)]
    weights = solution[len(classes) + 1:known]

    # phase-0 crossing just before each kick, as the run would have had it without that kick
    count = np.arange(counts.min() - 2, counts.max() + 3)
    model = solution[reference_class] + origin + period * count
    model = model + sum(weight * term for weight, term in zip(weights, drift(model)))
    references = []
    for index, kick in enumerate(kicks):
        before = (model + steps[:index].sum())[model + steps[:index].sum() <= kick]
        if len(before) == 0:
            raise MeasurementError(f"kick {index}: no phase-0 crossing before it")
        references.append(before[-1])
    return PhaseFit(period, steps, errors, np.array(references), rms, len(times))


@dataclass
class Isf:
    """ISF of one node per unit charge (rad/C), as Fourier coefficients over the phase."""
    node: str
    phases: np.ndarray         # kick phases, rad, from phase 0
    values: np.ndarray         # measured phase advance per charge, rad/C
    errors: np.ndarray
    cosines: np.ndarray        # a_0 .. a_n
    sines: np.ndarray          # b_0 (0) .. b_n
    residual: float            # rms of the Fourier fit, rad/C

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        orders = np.arange(len(self.cosines))
        return (self.cosines[None, :] * np.cos(np.outer(phase, orders))
                + self.sines[None, :] * np.sin(np.outer(phase, orders))).sum(axis=1).reshape(phase.shape)

    @property
    def dc(self):
        return float(self.cosines[0])

    @property
    def rms(self):
        return math.sqrt(self.cosines[0] ** 2 + 0.5 * float(np.sum(self.cosines[1:] ** 2 + self.sines[1:] ** 2)))


def fourier_isf(node, phases, values, harmonics, errors=None):
    """Least-squares Fourier series of an ISF from kicks at the given phases."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise MeasurementError(f"{node}: phases and values must be equal series")
    if len(phases) < max(MIN_NODE_KICKS, 2 * harmonics + 2):
        raise MeasurementError(f"{node}: {len(phases)} kicks cannot fix {harmonics} harmonics")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{node}: a kick's phase step is not finite")
    wrapped = np.mod(phases, 2 * math.pi)
    if np.max(np.diff(np.sort(np.concatenate([wrapped, [wrapped.min() + 2 * math.pi]])))) > math.pi / 2:
        raise MeasurementError(f"{node}: the kicks leave a quarter of the cycle uncovered")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    design = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError(f"{node}: the kick phases do not fix the series")
    residual = values - design @ solution
    cosines = np.concatenate([[solution[0]], solution[1::2]])
    sines = np.concatenate([[0.0], solution[2::2]])
    rms = math.sqrt(float(residual @ residual) / max(len(values) - design.shape[1], 1))
    return Isf(node, phases, values, np.zeros_like(values) if errors is None else np.asarray(errors),
               cosines, sines, rms)


# ----------------------------------------------------------------------------
# ISF transient
# ----------------------------------------------------------------------------

def kick_plan(period):
    """(node, time, sign) of every kick in run order, and the stop time.

    Within each node's group the kicks follow each other by (1 + p/K)
    periods, so their phases step round the cycle by p/K. The sign of the
    charge alternates from kick to kick: the ring's slow settling then adds
    to the steps of neighbouring kicks with opposite signs of the ISF, and
    cancels from its mean, which sets the flicker upconversion.
    """
    kicks = []
    when = oscbench.RUN_RISE + SETTLE + CLEAN_PERIODS * period
    sign = 1
    for node, count, step in KICKED:
        spacing = (1 + step / count) * period
        for _ in range(count):
            kicks.append((node, when, sign))
            when += spacing
            sign = -sign
    return kicks, when + TAIL_PERIODS * period


def kick_source(name, node, kicks, charge=KICK_CHARGE, width=KICK_WIDTH):
    """A pwl current source that pushes sign * charge into node at each (time, sign), in triangles."""
    peak = 2 * charge / width
    points = ["0 0"]
    for start, sign in kicks:
        points += [f"{start:.6e} 0", f"{start + width / 2:.6e} {sign * peak:.6e}", f"{start + width:.6e} 0"]
    body = []
    for index in range(0, len(points), 8):
        body.append((f"{name} 0 {node} pwl(" if index == 0 else "+ ") + " ".join(points[index:index + 8]))
    body[-1] += ")"
    return body


def isf_deck(corner, point, kicks, stop, max_step=ISF_MAX_STEP):
    """The osc bench's deck at one point, with the kick sources and the saves the ISF needs."""
    segment = oscbench.Segment(point.band, point.code, oscbench.RUN_RISE, stop, "first",
                               oscbench.SWEEP, point.gain)
    saves = sorted({f"v({node})" for pair in CROSSING_PAIRS for node in pair}
                   | {f"v({node})" for node in CELL_NODES.values()})
    text = oscbench.deck(corner, [segment], stop, max_step=max_step, saves=saves,
                         title=f"ring ISF, N = {point.n_ratio}, band {point.band} gain {point.gain} "
                               f"code {point.code}, {len(kicks)} kicks")
    lines = ["", "* ISF kicks. These current sources are a bench stimulus on the ring's internal",
             "* nodes, used only by this measurement of the impulse sensitivity: each pushes",
             f"* {KICK_CHARGE * 1e15:.2f} fC of alternating sign in {KICK_WIDTH * 1e12:.0f} ps triangles into one node",
             "* of stage 2."]
    for node, _, _ in KICKED:
        lines += kick_source(f"ikick_{node}", CELL_NODES[node],
                             [(when, sign) for name, when, sign in kicks if name == node])
    if not text.endswith(".end\n"):
        raise ValueError("the osc deck does not end with .end")
    return text[:-len(".end\n")] + "\n".join(lines) + "\n.end\n"


@dataclass
class RingCycle:
    """ISFs of one stage and its node voltages over one unkicked cycle."""
    frequency: float
    isf: dict                  # node: Isf, for outp, src and tail
    voltages: list             # SAMPLES dicts of cell port: volts
    phases: np.ndarray         # phase of each sample, rad
    fit: PhaseFit
    symmetry: float            # rms of outn's kicks against outp's ISF half a cycle on, rad/C
    cpu_seconds: float = 0.0


def ring_cycle(run, kicks, period_guess, vdd):
    """ISFs and the cycle's bias points from the ISF run."""
    if len(kicks) < MIN_KICKS:
        raise MeasurementError(f"{len(kicks)} kicks, at least {MIN_KICKS} needed for the ISF")
    classes = []
    for positive, negative in CROSSING_PAIRS:
        differential = run[f"v({positive})"] - run[f"v({negative})"]
        for direction in ("rise", "fall"):
            classes.append(fine_crossings(run.time, differential, direction))
    times = np.array([when for _, when, _ in kicks])
    signs = np.array([sign for _, _, sign in kicks], dtype=float)
    start = oscbench.RUN_RISE + SETTLE
    stop = run.time[-1] - 0.2 * period_guess
    fit = fit_phase(classes, times + KICK_WIDTH / 2, period_guess, start, stop,
                    reference_class=REFERENCE_CLASS)
    phases = 2 * math.pi * ((times + KICK_WIDTH / 2 - fit.reference) / fit.period)
    # a later crossing is a phase lag, so the advance is minus the step
    advance = -2 * math.pi * fit.steps / fit.period / (signs * KICK_CHARGE)
    errors = 2 * math.pi * fit.step_error / fit.period / KICK_CHARGE
    nodes = np.array([node for node, _, _ in kicks])

    def chosen(name):
        return nodes == name

    out_phases = np.concatenate([phases[chosen("outp")], phases[chosen("outn")] - math.pi])
    out_values = np.concatenate([advance[chosen("outp")], advance[chosen("outn")]])
    out_errors = np.concatenate([errors[chosen("outp")], errors[chosen("outn")]])
    isf = {"outp": fourier_isf("outp", out_phases, out_values, HARMONICS["outp"], out_errors)}
    for name in ("src", "tail"):
        isf[name] = fourier_isf(name, phases[chosen(name)], advance[chosen(name)], HARMONICS[name],
                                errors[chosen(name)])
    alone = fourier_isf("outp", phases[chosen("outp")], advance[chosen("outp")], HARMONICS["outp"])
    symmetry = float(np.sqrt(np.mean((alone(phases[chosen("outn")] - math.pi) - advance[chosen("outn")]) ** 2)))

    # bias points over the last clean period before the first kick
    base = fit.reference[0] - fit.period
    sample_phases = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    sample_times = base + fit.period * np.arange(SAMPLES) / SAMPLES
    if sample_times[0] < start:
        raise MeasurementError("the clean cycle starts before the ring has settled")
    voltages = []
    for when in sample_times:
        levels = {port: float(np.interp(when, run.time, run[f"v({node})"])) for port, node in CELL_NODES.items()}
        levels.update({"vdd": vdd, "vss": 0.0})
        voltages.append(levels)
    return RingCycle(1 / fit.period, isf, voltages, sample_phases, fit, symmetry)


# ----------------------------------------------------------------------------
# Device noise at the cycle's bias points
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str


def cell_devices(netlist_text, names=CYCLE_DEVICES, cell="ring_cell"):
    """Device lines of the cell in the netlist, and its .param lines."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", netlist_text)
    if not match:
        raise MeasurementError(f"no .subckt {cell} in the netlist")
    body = match.group(0)
    parameters = [line.split(";")[0].strip() for line in body.splitlines() if line.lower().startswith(".param")]
    devices = {}
    for line in body.splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0] in names:
            if len(fields) < 7:
                raise MeasurementError(f"unreadable device line {line!r}")
            devices[fields[0]] = Device(fields[0], *fields[1:6], " ".join(fields[6:]))
    missing = [name for name in names if name not in devices]
    if missing:
        raise MeasurementError(f"{cell} has no device {', '.join(missing)}")
    return [devices[name] for name in names], parameters


def device_deck(corner, devices, parameters, voltages):
    """Every device alone at its terminal voltages, its drain current read through a CCVS chain.

    One noise analysis a bias point gives each device's own contribution,
    total and flicker, at the chain's output.
    """
    lines = [f"* stage devices alone at {len(voltages)} bias points of the cycle", f".include {corner.header}",
             *parameters, ""]
    previous = "0"
    for index, device in enumerate(devices):
        first = voltages[0]
        for terminal in ("drain", "gate", "source", "bulk"):
            port = getattr(device, terminal)
            lines.append(f"v{terminal[0]}{index} {terminal[0]}{index} 0 dc {first[port]:.9g}")
        lines += [f"vm{index} dm{index} d{index} 0",
                  f"ndev{index} dm{index} g{index} s{index} b{index} {device.model} {device.parameters}",
                  f"hm{index} {previous} o{index} vm{index} 1"]
        previous = f"o{index}"
    lines += ["vin in 0 dc 0 ac 1", "rin in 0 1k", "", ".control", "set nobreak", "set width=2000", "set numdgt=8"]
    columns = " ".join(f"onoise_ndev{index} onoise_ndev{index}_1overf" for index in range(len(devices)))
    for sample, levels in enumerate(voltages):
        for index, device in enumerate(devices):
            for terminal in ("drain", "gate", "source", "bulk"):
                lines.append(f"alter v{terminal[0]}{index} dc={levels[getattr(device, terminal)]:.9g}")
        lines += ["destroy all", f"noise v({previous}) vin {NOISE_SWEEP} 1", "setplot noise1",
                  f'echo "table {sample}"', f"print frequency {columns}"]
    lines += ['echo "bench_end = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


TABLE_ROW = re.compile(r"^\d+\s+([-+0-9.eE]+(?:\s+[-+0-9.eE]+)+)\s*$")


def read_device_tables(text, samples, devices, points=NOISE_POINTS):
    """(frequencies, total, flicker) from the printed tables; total and flicker are [sample, device, frequency] in A^2/Hz."""
    if "bench_end = 1" not in text:
        raise MeasurementError("the device noise run did not reach its end")
    total = np.full((samples, devices, points), np.nan)
    flicker = np.full_like(total, np.nan)
    frequencies = None
    parts = re.split(r"(?m)^table (\d+)\s*$", text)
    found = set()
    for label, body in zip(parts[1::2], parts[2::2]):
        sample = int(label)
        if sample >= samples or sample in found:
            raise MeasurementError(f"noise table {sample} is unexpected or repeated")
        rows = []
        for line in body.splitlines():
            match = TABLE_ROW.match(line.strip())
            if match:
                rows.append([float(value) for value in match.group(1).split()])
            elif rows and line.strip() and not line.startswith("-"):
                break
        if len(rows) != points or any(len(row) != 1 + 2 * devices for row in rows):
            raise MeasurementError(f"noise table {sample}: {len(rows)} rows, {points} of {1 + 2 * devices} "
                                   "columns expected")
        table = np.array(rows)
        if frequencies is None:
            frequencies = table[:, 0]
        elif not np.allclose(frequencies, table[:, 0]):
            raise MeasurementError(f"noise table {sample}: another frequency grid")
        total[sample] = table[:, 1::2].T ** 2
        flicker[sample] = table[:, 2::2].T ** 2
        found.add(sample)
    if len(found) != samples:
        raise MeasurementError(f"{len(found)} noise tables of {samples}")
    if not (np.all(np.isfinite(total)) and np.all(total >= 0) and np.all(flicker <= total * (1 + 1e-6))):
        raise MeasurementError("a noise table holds a value that is not a density")
    return frequencies, total, flicker


def noise_run(text, folder, name):
    """A control-block ngspice run with no transient; it must reach its end mark."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, returncode, cpu = ngspice._batch(text, folder.resolve(), name)
    fatal = ngspice.FATAL.search(text)
    if fatal:
        raise ngspice.SimulationError(f"{name}: ngspice reported '{fatal.group(0).strip()}'; see {folder / name}.log")
    if "bench_end = 1" not in text:
        raise ngspice.SimulationError(f"{name}: the control block did not reach its end (exit code {returncode}); "
                                      f"see {folder / name}.log")
    return text, cpu


# ----------------------------------------------------------------------------
# Phase noise of the ring from the ISF and the device noise
# ----------------------------------------------------------------------------

def node_isf(cycle_isf, port, phases):
    """ISF of a cell port at the phases; outn is outp half a cycle on, the supplies are still."""
    if port in ("vdd", "vss"):
        return np.zeros_like(phases)
    if port == "outn":
        return cycle_isf["outp"](phases + math.pi)
    if port not in cycle_isf:
        raise MeasurementError(f"no ISF for port {port}")
    return cycle_isf[port](phases)


def ring_phase_psd(isf, phases, devices, total, flicker, frequencies, stages=STAGES):
    """One-sided S_phi (rad^2/Hz) of the ring from every stage's switching devices.

    A device's drain noise leaves its drain and enters its source, so its
    effective ISF is Gamma_source - Gamma_drain. White noise adds
    <(Gamma sqrt(S_white))^2> over the cycle and flicker, near the carrier,
    <Gamma sqrt(S_flicker)>^2, the upconversion through the ISF's mean.
    Also returns the per-device split.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    white_index = int(np.argmin(np.abs(frequencies - WHITE_AT)))
    omega = 2 * math.pi * frequencies
    split = {}
    psd = np.zeros_like(frequencies)
    for index, device in enumerate(devices):
        gamma = node_isf(isf, device.source, phases) - node_isf(isf, device.drain, phases)
        white = total[:, index, white_index] - flicker[:, index, white_index]
        thermal = np.mean(gamma ** 2 * white) * np.ones_like(frequencies)
        upconverted = np.mean(gamma[:, None] * np.sqrt(flicker[:, index, :]), axis=0) ** 2
        part = stages * (thermal + upconverted) / omega ** 2
        split[device.name] = (stages * thermal / omega ** 2, stages * upconverted / omega ** 2)
        psd = psd + part
    return psd, split


# ----------------------------------------------------------------------------
# Control path and tail references at the lock point
# ----------------------------------------------------------------------------

def _bits(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


def _pins(prefix, value, width):
    lines = []
    for index, bit in enumerate(_bits(value, width)):
        name = f"{prefix}{width - 1 - index}"
        lines += [f"v{name} {name}_src 0 {'{vdd}' if bit else '0'}", f"r{name} {name}_src {name} 100",
                  f"c{name} {name} 0 {{1f*cscale*wire}}"]
    return lines


def _alter_code(code, vdd):
    return [f"alter vd{9 - index} dc={vdd if bit else 0}" for index, bit in enumerate(_bits(code, 10))]


def control_deck(corner, point, kp):
    """The ring's bias, DAC, pump, loop filter and vtoi at the lock point, with the ring in standby.

    Standby keeps vbn, vbc and every cell's tail reference at its
    operating level, so gate_base carries the noise that moves the tail
    current while the ring runs. The pump's enable is held high, as run
    holds it in lock, and its decision steers it into R_F.
    """
    code = point.code
    low, high = code - SENSE_CODES, code + SENSE_CODES
    if low < 0 or high > plan.DAC_CODES - 1:
        raise MeasurementError(f"code {code} lies within {SENSE_CODES} codes of an end of the DAC")
    lines = [f"* control path noise at band {point.band} gain {point.gain} code {code} kp {kp}",
             f".include {corner.header}", f".include {corner.netlist}", f".include {ROOT / 'spice' / 'ring.sp'}", "",
             "vdda vdd 0 {vdd}", "ven_src en_src 0 dc {vdd} ac 1", "ren_src en_src en 100",
             "vrun_src run_src 0 0", "rrun_src run_src run 100",
             "vpump_src pump_src 0 {vdd}", "rpump_src pump_src pump_en 100",
             "vup_src up_src 0 {vdd}", "rup_src up_src up 100",
             "vupb_src upb_src 0 0", "rupb_src upb_src upb 100",
             "cen en 0 {1f*cscale*wire}", "crun run 0 {1f*cscale*wire}", "cpump pump_en 0 {1f*cscale*wire}",
             "cup up 0 {1f*cscale*wire}", "cupb upb 0 {1f*cscale*wire}"]
    lines += _pins("b", point.band, 4) + _pins("g", point.gain, 2) + _pins("d", code, 10) + _pins("kp", kp, 6)
    lines += ["", "xbias   vdd 0 en vbn vbp bias",
              "xcp     vdd 0 pump_en vbp kp5 kp4 kp3 kp2 kp1 kp0 up upb vctl dump cp",
              "xdac    vdd 0 en vbp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vctl dac",
              "xlpf    0 vctl dump lpf",
              "xvtoi   vdd 0 en vbn vctl vbc vtoi",
              "xring   vdd 0 en run vbn vbc b3 b2 b1 b0 g1 g0 ringp ringn ring",
              "xclkbuf vdd 0 run ringp ringn clkout outbuf",
              "xdivbuf vdd 0 run ringp ringn divclk outbuf",
              "cvctl   vctl   0 {2f*cscale*wire}", "cvbc    vbc    0 {2f*cscale*wire}",
              "cvbn    vbn    0 {2f*cscale*wire}", "cvbp    vbp    0 {2f*cscale*wire}",
              "cclkout clkout 0 {7f*cscale*wire}", "cdivclk divclk 0 {2f*cscale*wire}",
              "cdump   dump   0 {1f*cscale*wire}", "cringp  ringp  0 {1f*cscale*wire}",
              "cringn  ringn  0 {1f*cscale*wire}", "",
              # .noise needs Sparse 1.3, and the bias core's flat loop needs the tight reltol
              ngspice.PRECISION, "",
              ".control", "set numdgt=10",
              f"noise v({SENSE_NODE}) ven_src {NOISE_SWEEP} 1", "setplot noise1", "write control_noise.raw",
              "destroy all"]
    for label, value in (("high", high), ("low", low)):
        lines += _alter_code(value, corner.vdd)
        lines += ["op", f"let sense_{label} = v({SENSE_NODE})", f"print sense_{label}", "destroy all"]
    lines += ['echo "bench_end = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


SENSE_LINE = re.compile(r"^sense_(high|low) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def read_sense(text):
    """gate_base at the upper and lower sensitivity codes."""
    found = {}
    for label, value in SENSE_LINE.findall(text):
        if label in found:
            raise MeasurementError(f"sense_{label} printed twice")
        found[label] = float(value)
    if set(found) != {"high", "low"}:
        raise MeasurementError("the control run did not print gate_base at both sensitivity codes")
    if not found["high"] > found["low"]:
        raise MeasurementError(f"gate_base does not rise with the code ({found['low']} V to {found['high']} V)")
    return found["high"], found["low"]


def split_contributions(plot, local_prefix=LOCAL_PREFIX, pump_prefix=PUMP_PREFIX):
    """(frequencies, shared, pump, local) output PSDs (V^2/Hz) by device group from a noise1 plot."""
    names = {name.lower(): index for index, name in enumerate(plot.names)}
    bare = {}
    for name, index in names.items():
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        bare[key] = index
    devices = [key[len("onoise_"):] for key in bare
               if key.startswith("onoise_") and key != "onoise_spectrum"
               and any(f"{key}_{part}" in bare for part in ("1overf", "thermal", "id"))]
    if not devices or "onoise_spectrum" not in bare:
        raise MeasurementError("the control noise plot holds no device contributions")
    frequencies = np.asarray(plot.values[0], dtype=float).real
    groups = {"shared": 0.0, "pump": 0.0, "local": 0.0}
    for device in devices:
        density = np.asarray(plot.values[bare[f"onoise_{device}"]], dtype=float).real ** 2
        instance = device.split(".", 1)[1] if "." in device else device
        if instance.startswith(local_prefix):
            groups["local"] = groups["local"] + density
        elif instance.startswith(pump_prefix):
            groups["pump"] = groups["pump"] + density
        else:
            groups["shared"] = groups["shared"] + density
    total = np.asarray(plot.values[bare["onoise_spectrum"]], dtype=float).real ** 2
    summed = groups["shared"] + groups["pump"] + groups["local"]
    if not np.allclose(summed, total, rtol=0.02):
        raise MeasurementError("the device contributions do not add up to the output noise")
    return frequencies, groups["shared"], groups["pump"], groups["local"]


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def _interpolate(freqs, grid, values):
    """Log-log interpolation; outside the grid the end slopes carry on."""
    freqs = np.asarray(freqs, dtype=float)
    logs = np.log(np.maximum(values, 1e-300))
    grid_log = np.log(grid)
    inside = np.interp(np.log(freqs), grid_log, logs)
    low_slope = (logs[1] - logs[0]) / (grid_log[1] - grid_log[0])
    high_slope = (logs[-1] - logs[-2]) / (grid_log[-1] - grid_log[-2])
    below = np.log(freqs) < grid_log[0]
    above = np.log(freqs) > grid_log[-1]
    inside[below] = logs[0] + low_slope * (np.log(freqs[below]) - grid_log[0])
    inside[above] = logs[-1] + high_slope * (np.log(freqs[above]) - grid_log[-1])
    return np.exp(inside)


def edge_jitter(stages, temperature, vdd, capacitance=EDGE_CAPACITANCE, edge=EDGE_TIME):
    """sqrt(kT/C) over the slew for each CMOS stage, summed in power (s rms)."""
    kelvin = temperature + 273.15
    volts = math.sqrt(BOLTZMANN * kelvin / capacitance)
    return math.sqrt(stages) * volts / (vdd / edge)


@dataclass
class PointNoise:
    """The free-running sources of one operating point, as timing PSDs before the loop."""
    point: OperatingPoint
    frequency: float           # ring frequency of the ISF run
    grid: np.ndarray           # Hz
    ring_phase: np.ndarray     # S_phi of the switching devices, rad^2/Hz one-sided
    tail_frequency: np.ndarray  # S_y of the cells' own references, 1/Hz
    control_frequency: np.ndarray  # S_y of the shared control path, 1/Hz
    divider_sigma: float       # s rms a reference cycle at the detector input
    buffer_sigma: float        # s rms an output edge
    runs: list = field(default_factory=list)   # (name, CPU s)
    isf: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)  # device: (thermal, flicker) S_phi on the grid

    def timing(self, freqs, scale=1.0):
        """Free-running timing PSDs (s^2/Hz) of the ring, tail reference and control path."""
        omega = 2 * math.pi * np.asarray(freqs, dtype=float)
        ring = _interpolate(freqs, self.grid, self.ring_phase) / (2 * math.pi * self.frequency) ** 2
        tail = _interpolate(freqs, self.grid, self.tail_frequency) / omega ** 2
        control = _interpolate(freqs, self.grid, self.control_frequency) / omega ** 2
        return {"ring": ring * scale, "tail reference": tail * scale, "control": control * scale}


@dataclass
class Budget:
    """The noise budget of the measured operating points, by N.

    A loop at an N that was not measured takes the point of the nearest
    measured N with its free-running timing PSDs unchanged. That is the
    rule of equal ISF and equal device noise: the ring's L(f) then scales
    with f_out squared, and its timing jitter stays the same.
    """
    corner: str
    points: dict               # n_ratio: PointNoise

    def point(self, loop):
        if not self.points:
            raise MeasurementError("the budget holds no measured point")
        if loop.n_ratio in self.points:
            return self.points[loop.n_ratio]
        nearest = min(self.points, key=lambda n_ratio: (abs(n_ratio - loop.n_ratio), -n_ratio))
        return self.points[nearest]

    def timing_psd(self, loop, sigma_t, freqs):
        """Output timing PSD (s^2/Hz, one-sided) of every source at freqs."""
        freqs = np.asarray(freqs, dtype=float)
        if np.any(freqs <= 0):
            raise ValueError("the frequencies must be positive")
        noise = self.point(loop)
        period = loop.period
        sampled = freqs < loop.f_ref / 2
        shaped = np.where(sampled, loopmodel.ring_transfer(loop, sigma_t, freqs),
                          1 / (1 + loopmodel.continuous_gain(loop, sigma_t, freqs)))
        through = np.where(sampled, np.abs(loopmodel.jitter_transfer(loop, sigma_t, freqs)), 0.0)
        hold = np.abs(loopmodel.hold_phase(loop, np.exp(2j * np.pi * freqs * period)))
        result = {name: psd * np.abs(shaped) ** 2 for name, psd in noise.timing(freqs).items()}
        gain = loopmodel.detector_gain(sigma_t)
        result["quantisation"] = 2 * QUANTISATION_VARIANCE * period * (through / gain) ** 2
        modulator = 2 * period * (loop.krel * hold) ** 2 / 12 * np.abs(shaped) ** 2
        result["modulator"] = np.where(sampled, modulator, 0.0)
        reference = 2 * 10 ** (REFERENCE_FLOOR / 10) / (2 * math.pi * loop.f_ref) ** 2
        result["reference"] = reference * through ** 2
        result["divider and detector"] = 2 * period * noise.divider_sigma ** 2 * through ** 2
        result["output buffer"] = 2 * noise.buffer_sigma ** 2 / loop.f_out * np.ones_like(freqs)
        return result

    def output_psd(self, loop, sigma_t, freqs):
        """Phase noise at the output by source, dBc/Hz (an estimate). Sampled sources read -inf above f_ref / 2."""
        carrier = (2 * math.pi * loop.f_out) ** 2 / 2
        with np.errstate(divide="ignore"):
            return {name: 10 * np.log10(carrier * psd) for name, psd in self.timing_psd(loop, sigma_t, freqs).items()}

    def jitter_by_source(self, loop, sigma_t, low=LOW, high=HIGH, points=2000):
        freqs = np.geomspace(low, high, points)
        return {name: math.sqrt(_integral(freqs, psd)) for name, psd in self.timing_psd(loop, sigma_t, freqs).items()}

    def rj_seconds(self, loop, sigma_t, low=LOW, high=HIGH):
        """Random jitter at the output integrated from low to high, s rms (an estimate)."""
        return math.sqrt(sum(value ** 2 for value in self.jitter_by_source(loop, sigma_t, low, high).values()))

    def detector_sigma(self, loop, sigma_t, low=1e3, points=3000):
        """rms timing error at the detector input that the loop at sigma_t leaves (an estimate).

        The free-running sources reach it through 1 - H, the reference and
        the detector-input sources through 1 - H as well, and the
        quantisation through H / K_PD. The sampled sources are integrated
        to f_ref / 2, the continuous ones to SIGMA_GRID_TOP.
        """
        noise = self.point(loop)
        freqs = np.geomspace(low, SIGMA_GRID_TOP, points)
        period = loop.period
        sampled = freqs < loop.f_ref / 2
        shaped = np.abs(np.where(sampled, loopmodel.ring_transfer(loop, sigma_t, freqs),
                                 1 / (1 + loopmodel.continuous_gain(loop, sigma_t, freqs)))) ** 2
        through = np.where(sampled, np.abs(loopmodel.jitter_transfer(loop, sigma_t, freqs)), 0.0) ** 2
        free = sum(noise.timing(freqs).values())
        hold = np.abs(loopmodel.hold_phase(loop, np.exp(2j * np.pi * freqs * period)))
        sampled_free = 2 * period * (loop.krel * hold) ** 2 / 12 \
            + 2 * 10 ** (REFERENCE_FLOOR / 10) / (2 * math.pi * loop.f_ref) ** 2 \
            + 2 * period * noise.divider_sigma ** 2
        quantisation = 2 * QUANTISATION_VARIANCE * period * through / loopmodel.detector_gain(sigma_t) ** 2
        total = free * shaped + np.where(sampled, sampled_free * shaped + quantisation, 0.0)
        return math.sqrt(_integral(freqs, total))


def _integral(freqs, values):
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=float)
    if freqs.ndim != 1 or freqs.shape != values.shape or len(freqs) < 2 or np.any(np.diff(freqs) <= 0):
        raise MeasurementError("an integral needs rising frequencies and a value at each")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("a PSD holds a negative or non-finite value")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(freqs)))


def rms_jitter(freqs, level_dbc, f_out, low=LOW, high=HIGH, points=4000):
    """rms timing jitter (s) of a phase noise L(f) in dBc/Hz given on freqs, from low to high."""
    freqs = np.asarray(freqs, dtype=float)
    level_dbc = np.asarray(level_dbc, dtype=float)
    if freqs.ndim != 1 or freqs.shape != level_dbc.shape or len(freqs) < 2:
        raise MeasurementError("the phase noise needs a level at each frequency")
    if low < freqs[0] or high > freqs[-1]:
        raise MeasurementError("the phase noise does not cover the band")
    grid = np.geomspace(low, high, points)
    level = np.interp(np.log(grid), np.log(freqs), level_dbc)
    phase = 2 * 10 ** (level / 10)
    return math.sqrt(_integral(grid, phase)) / (2 * math.pi * f_out)


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def _record(ledger, name, cpu, what, runs):
    runs.append((name, cpu))
    if ledger is not None:
        ledger.add(_Spent(name, cpu), what, "noise")
    else:
        say(f"{what}: {cpu:.1f} s CPU ({name})")


@dataclass
class _Spent:
    name: str
    cpu_seconds: float


def measure_point(corner, folder, point, ledger=None, kp=None):
    """The ISF run, the stage's device noise and the control path noise at one operating point."""
    folder = Path(folder)
    label = f"n{point.n_ratio}"
    runs = []
    period = 1 / (point.n_ratio * plan.F_REF)
    kp = plan.kp_code(point.krel) if kp is None else kp

    kicks, stop = kick_plan(period)
    text = isf_deck(corner, point, kicks, stop)
    run = oscbench.simulate(text, folder, f"isf_{label}", stop)
    cycle = ring_cycle(run, kicks, period, corner.vdd)
    _record(ledger, run.name, run.cpu_seconds,
            f"ISF run {run.name}: {len(kicks)} kicks, ring {cycle.frequency / 1e9:.4f} GHz, crossing fit "
            f"{cycle.fit.residual * 1e15:.0f} fs rms over {cycle.fit.crossings} crossings", runs)
    say("ISF per unit charge (rad/fC): " + ", ".join(
        f"{node} rms {isf.rms * 1e-15:.4f} mean {isf.dc * 1e-15:+.4f} fit {isf.residual * 1e-15:.4f}"
        for node, isf in cycle.isf.items()) + f"; outn against outp half a cycle on {cycle.symmetry * 1e-15:.4f}")
    if abs(cycle.frequency * period - 1) > 0.02:
        raise MeasurementError(f"the ring ran at {cycle.frequency / 1e9:.4f} GHz, over 2% from "
                               f"{1 / period / 1e9:.2f} GHz at code {point.code}")

    devices, parameters = cell_devices(Path(corner.netlist).read_text())
    name = f"devices_{label}"
    text, cpu = noise_run(device_deck(corner, devices, parameters, cycle.voltages), folder, name)
    grid, total, flicker = read_device_tables(text, SAMPLES, len(devices))
    _record(ledger, name, cpu, f"device noise run {name}: {len(devices)} devices at {SAMPLES} bias points", runs)
    ring_phase, split = ring_phase_psd(cycle.isf, cycle.phases, devices, total, flicker, grid)

    name = f"control_{label}"
    text, cpu = noise_run(control_deck(corner, point, kp), folder, name)
    high, low = read_sense(text)
    from flotik import rawfile
    plot = rawfile.read_raw(Path(folder) / "control_noise.raw")
    (Path(folder) / "control_noise.raw").replace(Path(folder) / f"{name}.raw")
    control_grid, shared, pump, local = split_contributions(plot)
    if not np.allclose(control_grid, grid):
        raise MeasurementError("the control and device noise runs use different frequency grids")
    # relative frequency per volt of gate_base, every cell together
    sensitivity = point.krel * 2 * SENSE_CODES / (high - low)
    control_frequency = sensitivity ** 2 * (shared + PUMP_SHARE * pump)
    tail_frequency = sensitivity ** 2 * local / STAGES
    _record(ledger, name, cpu, f"control noise run {name}: gate_base {(high - low) / (2 * SENSE_CODES) * 1e6:.2f} "
                               f"uV a code, K_rel {point.krel * 1e6:.1f} ppm", runs)

    at = int(np.argmin(np.abs(grid - 1e6)))
    carrier = cycle.frequency ** 2 / grid[at] ** 2 / 2
    say(f"free-running L(1 MHz): switching devices {10 * math.log10(ring_phase[at] / 2):.1f} dBc/Hz, tail references "
        f"{10 * math.log10(tail_frequency[at] * carrier):.1f}, control path {10 * math.log10(control_frequency[at] * carrier):.1f}")
    divider = edge_jitter(DIVIDER_STAGES, corner.temp, corner.vdd)
    buffer = edge_jitter(BUFFER_STAGES, corner.temp, corner.vdd)
    return PointNoise(point, cycle.frequency, grid, ring_phase, tail_frequency, control_frequency, divider,
                      buffer, runs, cycle.isf, split), cycle


def measure(corner, folder, points, ledger=None):
    """Budget of the operating points at the corner; any failed run raises.

    Each point costs one ISF transient (about 14 ns of the osc bench's
    deck at N = 20, about 1 CPU minute alone, and twice as long at N = 10)
    and two short noise runs. ledger, when given, is an object with
    add(run, what, part), called with part "noise" for every run.
    """
    if not points:
        raise ValueError("no operating point to measure")
    measured = {}
    for point in points:
        if point.n_ratio in measured:
            raise ValueError(f"two points at N = {point.n_ratio}")
        measured[point.n_ratio], _ = measure_point(corner, Path(folder), point, ledger)
    return Budget(corner.name, measured)


# ----------------------------------------------------------------------------
# Hand entry
# ----------------------------------------------------------------------------

def lock_point(corner, folder, n_ratio=20):
    """Band, gain code, lock code and K_rel found as the loop bench finds them, from its ring runs."""
    from flotik import loopbench
    ledger = loopbench.Ledger()
    ring = loopbench.Characterisation(corner, folder, ledger, parts=None)
    target = n_ratio * plan.F_REF
    gain, krels = ring.choose_gain(plan.KREL_TARGET)
    krel = krels[gain]
    band = ring.choose_band(gain, target, krel)
    kp = plan.kp_code(krel)
    code = loopbench.lock_code(ring.middle(band, gain), target, krel) - kp / 16
    say(f"lock point from the ring runs: band {band}, gain code {gain}, code {code:.1f}, "
        f"K_rel {krel * 1e6:.1f} ppm, kp {kp}/8; ring runs {ledger.total:.0f} s CPU")
    return OperatingPoint(n_ratio, band, gain, int(round(code)), krel), ledger.total


def design_loop(corner, point):
    """The loop of the design at the point: kp from K_rel, the integral tracking gear, R_F C_F at the corner."""
    tau = plan.R_FILTER * corner.rscale * 400e-15 * corner.cscale
    return loopmodel.Loop(krel=point.krel, kp=plan.kp_code(point.krel), n_ratio=point.n_ratio, tau=tau)


def plot_budget(budget, loop, sigma_t, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    freqs = np.geomspace(*PLOT_RANGE, 400)
    levels = budget.output_psd(loop, sigma_t, freqs)
    total = 10 * np.log10(sum(10 ** (level / 10) for level in levels.values()))
    figure, axes = plt.subplots(figsize=(8, 5))
    for name in SOURCES:
        axes.semilogx(freqs, levels[name], label=name, linewidth=1.2)
    axes.semilogx(freqs, total, color="black", linewidth=2, label="total")
    axes.axvspan(LOW, HIGH, color="0.92", zorder=0)
    axes.set_xlim(*PLOT_RANGE)
    axes.set_ylim(-170, -50)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def report(budget, loop, corner_name, folder):
    """Fixed point, jitter by source and CPU, printed as figures."""
    found = loopmodel.fixed_point(loop, budget)
    parts = budget.jitter_by_source(loop, found.sigma_t)
    rj = budget.rj_seconds(loop, found.sigma_t)
    say(f"estimates from the schematic, run {folder}, corner {corner_name}, N = {loop.n_ratio}:")
    say(f"loop: a {loop.a * 1e6:.1f} ppm (kp {loop.kp}/8), beta {loop.beta * 1e6:.2f} ppm, K_rel "
        f"{loop.krel * 1e6:.1f} ppm, R_F C_F {loop.tau * 1e9:.3f} ns")
    for name in SOURCES:
        say(f"jitter_{name.replace(' ', '_')}_ps = {parts[name] * 1e12:.3f}")
    say(f"sigma_t_ps = {found.sigma_t * 1e12:.3f}")
    say(f"bandwidth_mhz = {found.bandwidth / 1e6:.3f}")
    say(f"peaking_db = {found.peaking:.3f}")
    say(f"fixed_point_iterations = {found.iterations}")
    say(f"rj_ps = {rj * 1e12:.3f}")
    design = budget.jitter_by_source(loop, plan.SIGMA_T)
    say(f"at the design sigma_t of {plan.SIGMA_T * 1e12:.0f} ps ({loopmodel.bandwidth_hz(loop, plan.SIGMA_T) / 1e6:.2f} "
        f"MHz): rj {budget.rj_seconds(loop, plan.SIGMA_T) * 1e12:.3f} ps, detector input "
        f"{budget.detector_sigma(loop, plan.SIGMA_T) * 1e12:.3f} ps; "
        + ", ".join(f"{name} {design[name] * 1e12:.3f}" for name in SOURCES))
    return found, parts, rj


def _shown(folder):
    try:
        return str(Path(folder).resolve().relative_to(ROOT))
    except ValueError:
        return str(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise budget of the loop at one corner (estimate)")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--plot", default=None, help="phase noise plot to write")
    parser.add_argument("--point", nargs=4, type=float, metavar=("BAND", "GAIN", "CODE", "KREL_PPM"),
                        help="operating point at N = 20 instead of the ring runs")
    args = parser.parse_args(argv)

    corner = corners.from_environment()
    if corner is None:
        folder = Path(args.folder or ROOT / "build" / "noise" / args.corner)
        corner = corners.from_limits(args.corner, folder)
    folder = Path(corner.folder)
    own_before = time.process_time()
    spent = 0.0
    if args.point:
        band, gain, code, krel = args.point
        point = OperatingPoint(20, int(band), int(gain), int(code), krel * 1e-6)
    else:
        point, spent = lock_point(corner, folder)
    budget = measure(corner, folder, [point])
    noise_cpu = sum(cpu for _, cpu in budget.points[20].runs)
    loop = design_loop(corner, point)
    found, _, _ = report(budget, loop, corner.name, folder)
    say(f"noise_cpu_s = {noise_cpu:.1f}")
    say(f"CPU: noise runs {noise_cpu:.0f} s, ring runs {spent:.0f} s, own Python {time.process_time() - own_before:.0f} s")
    if args.plot:
        title = (f"Phase noise at {loop.f_out / 1e9:.1f} GHz, {corner.name}, band {point.band} gain {point.gain} "
                 f"code {point.code}: estimate from the schematic\n(run {_shown(folder)}, loop at the fixed point "
                 f"sigma_t {found.sigma_t * 1e12:.2f} ps, {found.bandwidth / 1e6:.1f} MHz)")
        plot_budget(budget, loop, found.sigma_t, args.plot, title)
        say(f"plot {args.plot}")
    return 0


if __name__ == "__main__":
    from flotik.loopbench import run_command
    run_command(main, "noise budget")
