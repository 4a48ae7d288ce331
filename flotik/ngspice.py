# ============================================================================
# ngspice.py  Run an ngspice deck and check that it finished
# ============================================================================
"""Batch ngspice runs for the benches.

A run is judged finished only when its raw file reaches the stop time of
the transient: ngspice can abort an analysis and still exit with code 0.
Operating points run through operating_points, each point from a start
near its solution.
"""

import math
import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from flotik import rawfile
from flotik.measure import MeasurementError

# Log lines that void a run
FATAL = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
    r"no such command|unable to open input file|^undefined parameter|"
    r"too (few|many) parameters for subcircuit|could not find a valid modelname",
    re.IGNORECASE | re.MULTILINE,
)


# An operating point that KLU could not find, which Sparse 1.3 can
OPERATING_POINT = re.compile(r"op failed|operating point could not", re.IGNORECASE)
KLU_OPTION = re.compile(r"(?mi)^(\.options\b.*?)\s+klu\b")


def without_klu(deck_text):
    """The deck with the klu option taken out of its .options lines, or None if it has none."""
    changed, count = KLU_OPTION.subn(r"\1", deck_text)
    return changed if count else None


class SimulationError(RuntimeError):
    """An ngspice run that did not finish or whose log reports an error."""

    log_text = ""
    cpu_seconds = 0.0


@dataclass
class Run:
    name: str
    deck: Path
    log: Path
    raw: Path
    cpu_seconds: float
    wall_seconds: float
    plot: rawfile.Plot

    @property
    def time(self):
        return self.plot.scale

    def __getitem__(self, key):
        return self.plot[key]


def run(deck_text, folder, name, stop_time):
    """Write deck_text as folder/name.sp, run it in batch and read its raw file.

    The deck must write its own raw file as name.raw (for example with a
    .control block holding `write name.raw ...`) or leave that to ngspice's
    -r option, which this function passes.

    At ff some decks reach their operating point with Sparse 1.3 but not
    with KLU. Such a run is repeated once without the klu option, and the
    CPU time of both attempts is counted.
    """
    try:
        return _run_once(deck_text, folder, name, stop_time)
    except SimulationError as error:
        sparse = without_klu(deck_text)
        if sparse is None or not OPERATING_POINT.search(error.log_text):
            raise
        print(f"{name}: no operating point with KLU; repeated with Sparse 1.3", flush=True)
        repeated = _run_once(sparse, folder, name, stop_time)
        repeated.cpu_seconds += error.cpu_seconds
        return repeated


def _run_once(deck_text, folder, name, stop_time):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    raw = folder / f"{name}.raw"
    for stale in (log, raw):
        if stale.exists():
            stale.unlink()
    deck.write_text(deck_text)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    # No wall-clock limit: a deck ends at its own stop time, and a run that
    # hangs is stopped by the sign-off run limit of its bench.
    with open(log, "w") as handle:
        done = subprocess.run(
            ["ngspice", "-b", "-r", raw.name, deck.name],
            cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=_environment(folder),
        )
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if fatal:
        error = SimulationError(f"{name}: ngspice reported '{fatal.group(0).strip()}'; see {log}")
        error.log_text, error.cpu_seconds = text, cpu
        raise error
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with code {done.returncode}; see {log}")
    if not raw.exists():
        raise SimulationError(f"{name}: ngspice wrote no raw file; see {log}")

    plot = rawfile.read_raw(raw)
    time_axis = plot.scale
    if plot.names[0].lower() != "time" or len(time_axis) < 2:
        raise SimulationError(f"{name}: the raw file holds no transient; see {log}")
    if time_axis[-1] < stop_time * (1 - 1e-6):
        raise SimulationError(
            f"{name}: the transient stopped at {time_axis[-1]:.4g} s of {stop_time:.4g} s; see {log}")
    return Run(name, deck, log, raw, cpu, wall, plot)


def _environment(folder):
    """signoff points SPICE_USERINIT_DIR at its own start-up file; elsewhere write one."""
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        pdk = environment.get("PDK_ROOT", "/opt/pdk")
        (Path(folder) / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
# ngspice starts every op from zero, where Newton diverges on the kit's
# BSIM-CMG (it carries no voltage limiting) and gmin stepping takes some
# 450 iterations. Each point is therefore a circuit of its own with a
# .nodeset from a nearby solution, sourced in turn by one driver deck, and
# Newton alone converges in under ten iterations. A point with no
# start, or one that Newton misses, is solved by stepping and polished by
# Newton from there. The transient operating point stays off, since its
# end state need not be a DC solution.
#
# The bias core's loop is nearly flat, and at the default reltol Newton
# stopped with vbp 68 uV off (0.75 LSB at code 1023). Only reltol 1e-6
# lands it within 2 nV of reltol 1e-9, and a looser reltol with any abstol
# over 1 pA still left vbp 0.1 uV off. At 1e-6 the other tests need room.
# A bench supply's current carries a few pA of rounding noise (ss and ff),
# hence abstol 0.1 nA, and the pump's leakage-held middle nodes move by
# some 10 uV an iteration, hence vntol 10 uV. At code 0 with vtoi those
# nodes and vbc creep for over 100 iterations before they pass (ff), so
# the polish, which starts on the solution, may take 500.

DIRECT = "optran 1 0 0 0 0 0"
# stepping without the plain Newton from zero, then the whole ladder
STEPPING = ("optran 0 1 1 0 0 0", "optran 1 1 1 0 0 0")
PRECISION = ".options reltol=1e-6 abstol=1e-10 vntol=1e-5"
POLISH_ITERATIONS = 500
END_MARK = "bench_end"
PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)
SOLUTION_LINE = re.compile(r"^(\S+) = ([-+0-9.eE]+|-?nan|-?inf)$", re.IGNORECASE)


@dataclass
class OperatingPoints:
    values: dict               # label: {vector: value}
    solutions: dict            # label: {node: volts}
    rescued: list              # labels that needed stepping
    cpu_seconds: float


def joined_points(*parts):
    """One OperatingPoints of several runs over different points."""
    joined = OperatingPoints({}, {}, [], 0.0)
    for part in parts:
        joined.values.update(part.values)
        joined.solutions.update(part.solutions)
        joined.rescued += part.rescued
        joined.cpu_seconds += part.cpu_seconds
    return joined


def operating_points(body, points, vectors, folder, name, starts=None):
    """The vectors at every point, each solved from its start, or rescued when it has none or Newton misses.

    body is the deck shared by the points, title first and no .end. points
    maps each label to the lines that fix that point, vectors maps a
    vector's name to its expression, and starts maps a label to node
    voltages to start from.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shared = folder / f"{name}.body"
    shared.write_text(body.rstrip() + "\n")
    starts = starts or {}
    values, solutions, cpu = {}, {}, 0.0

    first = [label for label in points if starts.get(label)]
    if first:
        found, solved, seconds = _driver(shared, points, first, vectors, starts, DIRECT, folder, name)
        values.update(found)
        solutions.update(solved)
        cpu += seconds

    rescued = [label for label in points if label not in values]
    stepped = {}
    for tier, mode in enumerate(STEPPING):
        left = [label for label in rescued if label not in stepped]
        if left:
            _, solved, seconds = _driver(shared, points, left, vectors, {}, mode, folder,
                                         f"{name}_rescue" + (f"{tier}" if tier else ""))
            stepped.update(solved)
            cpu += seconds
    if rescued:
        polish = [label for label in rescued if label in stepped]
        if polish:
            found, solved, seconds = _driver(shared, points, polish, vectors, stepped, DIRECT, folder,
                                             f"{name}_polish", POLISH_ITERATIONS)
            values.update(found)
            solutions.update(solved)
            cpu += seconds

    missing = [label for label in points if label not in values]
    if missing:
        raise SimulationError(f"{name}: no operating point at {', '.join(missing)}; see {folder / name}_rescue.log")
    return OperatingPoints(values, solutions, rescued, cpu)


def point_circuit(shared, lines, start, precise=True, iterations=None):
    """One point: the shared deck, the lines that fix the point and a .nodeset on every started node."""
    options = [PRECISION + (f" itl1={iterations}" if iterations else "")] if precise else []
    text = [f"* point of {shared.name}", f".include {shared}", *lines] + options
    text += [f".nodeset v({node})={volts:.12g}" for node, volts in start.items()]
    return "\n".join(text + [".end"]) + "\n"


def driver_deck(circuits, vectors, mode):
    """Source each (label, circuit file, solution file) in turn, solve it and print its vectors."""
    lines = [f"* {len(circuits)} operating points", ".control", "set numdgt=12"]
    for label, circuit, solution in circuits:
        # destroy leaves no plot, so a point whose op fails prints nothing
        lines += [f"source {circuit}", mode, "destroy all", "op", f"print all > {solution}"]
        for vector, expression in vectors.items():
            lines += [f"let {label}_{vector} = {expression}", f"print {label}_{vector}"]
        lines.append("remcirc")
    return "\n".join(lines + [f'echo "{END_MARK} = 1"', ".endc", ".end"]) + "\n"


def _driver(shared, points, labels, vectors, starts, mode, folder, name, iterations=None):
    circuits = []
    for label in labels:
        circuit = folder / f"{name}_{label}.cir"
        circuit.write_text(point_circuit(shared, points[label], starts.get(label, {}), mode == DIRECT, iterations))
        circuits.append((label, circuit, folder / f"{name}_{label}.op"))
    text, returncode, cpu = _batch(driver_deck(circuits, vectors, mode), folder, name)
    found = printed_points(text, labels, vectors, name, returncode)
    unexpected = (FALLBACK if mode == DIRECT else TRANSIENT_OP).search(text)
    if unexpected:
        raise SimulationError(f"{name}: ngspice reported '{unexpected.group(0)}' where it was switched off; "
                              f"see {folder / name}.log")
    solved = {label: read_solution(Path(solution).read_text(), str(solution))
              for label, _, solution in circuits if label in found}
    return found, solved, cpu


def _batch(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, env=_environment(folder))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log.read_text(errors="replace"), done.returncode, cpu


def printed_points(text, labels, vectors, name="run", returncode=0):
    """{label: {vector: value}} of the points that printed every vector.

    A point whose op failed prints nothing, and ngspice then exits with
    code 1 although the control block runs to its end, so the end mark
    and the printed values decide.
    """
    wanted = {f"{label}_{vector}": (label, vector) for label in labels for vector in vectors}
    printed, ended = {}, False
    for key, value in PRINTED.findall(text):
        if key == END_MARK:
            ended = True
        elif key in wanted:
            if key in printed:
                raise MeasurementError(f"{name}: {key} printed twice")
            printed[key] = float(value)
    if not ended:
        raise SimulationError(f"{name}: the control block did not reach its end (exit code {returncode})")
    found = {}
    for label in labels:
        keys = [f"{label}_{vector}" for vector in vectors]
        if all(key in printed for key in keys):
            found[label] = {vector: printed[f"{label}_{vector}"] for vector in vectors}
    return found


def read_solution(text, name="solution"):
    """Node voltages of a `print all` listing; branch currents and device nodes (with #) are left out."""
    nodes = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SOLUTION_LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"{name}:{number}: unreadable line {line.strip()!r}")
        node, value = match.groups()
        if "#" in node:
            continue
        volts = float(value)
        if not math.isfinite(volts):
            raise MeasurementError(f"{name}:{number}: {node} = {value}")
        nodes[node] = volts
    if not nodes:
        raise MeasurementError(f"{name} holds no node voltage")
    return nodes
