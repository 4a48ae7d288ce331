# ============================================================================
# ngspice.py  Run an ngspice deck and check that it finished
# ============================================================================
"""Batch ngspice runs for the benches.

A run is judged finished only when its raw file reaches the stop time of
the transient: ngspice can abort an analysis and still exit with code 0.
"""

import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from flotik import rawfile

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


def run(deck_text, folder, name, stop_time, minutes=45):
    """Write deck_text as folder/name.sp, run it in batch and read its raw file.

    The deck must write its own raw file as name.raw (for example with a
    .control block holding `write name.raw ...`) or leave that to ngspice's
    -r option, which this function passes.

    At ff some decks reach their operating point with Sparse 1.3 but not
    with KLU. Such a run is repeated once without the klu option, and the
    CPU time of both attempts is counted.
    """
    try:
        return _run_once(deck_text, folder, name, stop_time, minutes)
    except SimulationError as error:
        sparse = without_klu(deck_text)
        if sparse is None or not OPERATING_POINT.search(error.log_text):
            raise
        print(f"{name}: no operating point with KLU; repeated with Sparse 1.3", flush=True)
        repeated = _run_once(sparse, folder, name, stop_time, minutes)
        repeated.cpu_seconds += error.cpu_seconds
        return repeated


def _run_once(deck_text, folder, name, stop_time, minutes):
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
    with open(log, "w") as handle:
        try:
            done = subprocess.run(
                ["ngspice", "-b", "-r", raw.name, deck.name],
                cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                timeout=minutes * 60, env=_environment(folder),
            )
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {minutes} minutes; see {log}") from None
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
