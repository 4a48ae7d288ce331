# ============================================================================
# logicbench.py  Control logic closed around the loop model
# ============================================================================
"""pll_ctrl in d_cosim against the behavioural loop, one case after another."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from flotik import measure, ngspice, plan, rawfile
from flotik.corner import ROOT

LIBRARY = ROOT / "build" / "logic" / "pll_ctrl_cosim.so"
RING_MODEL = ROOT / "build" / "logic" / "ring_model.osdi"
CASE_FOLDER = ROOT / "tests" / "cases"
RINGS = ("typical", "slow", "fast", "short", "high_gain", "low_gain", "short_lock", "reopen", "stale")
MISSES = CASE_FOLDER / "logic_misses.toml"
RESET_TB = ROOT / "tb" / "pll_ctrl_reset_tb.sv"
# every module of the logic, without the integral path's own co-simulation top
RESET_RTL = [path for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name != "integ_path_cosim.sv"]

VLOGIC = 0.7
FIRST_EDGE = 10e-9             # first reference edge, after the power-on reset
POWER_ON = 5e-9
EDGE_DELAY = 10e-12            # reference source to its mid level
# The time step is free between edges. The PULSE source puts breakpoints on
# every reference edge, where the step drops to a few ps.
MAX_STEP = 200e-12

# The ring state turns at f_out / N / HARMONIC, and the divider is its
# HARMONIC-th multiple.
HARMONIC = 8

LOCK_WINDOW_PS = 10.0          # timing error peak-to-peak, locked
LOCK_WINDOW_CYCLES = 256
FREQUENCY_PPM = 100.0          # 16-cycle mean frequency error, locked
FREQUENCY_CYCLES = 16


def say(text):
    print(text, flush=True)


# ----------------------------------------------------------------------------
# Ring cases
# ----------------------------------------------------------------------------

@dataclass
class Ring:
    name: str
    band_ghz: list             # [gain][band] at DAC code 0
    krel_ppm: list             # [gain]
    start_delay: float
    offset: float

    def frequency(self, gain, band, code):
        return self.band_ghz[gain][band] * 1e9 * (1 + self.krel_ppm[gain] * 1e-6 * code)


def load_ring(path):
    """A ring case from tests/cases/logic_*.toml, checked for shape and sign."""
    path = Path(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    try:
        bands = [[float(value) for value in row] for row in data["band_ghz"]]
        krel = [float(value) for value in data["krel_ppm"]]
        ring = Ring(str(data["name"]), bands, krel, float(data["start_delay_ns"]) * 1e-9,
                    float(data["offset_ps"]) * 1e-12)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path.name}: {error!r}") from None
    if len(bands) != 4 or any(len(row) != 16 for row in bands) or len(krel) != 4:
        raise ValueError(f"{path.name}: band_ghz must be 4 rows of 16 and krel_ppm 4 values")
    if any(value <= 0 for row in bands for value in row) or any(value <= 0 for value in krel):
        raise ValueError(f"{path.name}: frequencies and gains must be positive")
    if ring.start_delay < 0 or ring.offset < 0:
        raise ValueError(f"{path.name}: start delay and offset must not be negative")
    return ring


# ----------------------------------------------------------------------------
# Driver program
# ----------------------------------------------------------------------------

OPERATIONS = {"end": 0, "wait": 1, "write": 2, "read": 3, "until": 4, "stage": 5, "reset": 6, "mark": 7,
              "poll": 8, "since": 9}

# status bits of the wrapper's output vector
STATUS_BITS = {"en": 0, "run": 1, "rstb": 2, "clkout_en": 29, "locked": 30, "cal_fail": 31}
FIELDS = {"en": (0, 1), "run": (1, 1), "rstb": (2, 1), "band": (3, 4), "gain": (7, 2), "kp": (9, 6),
          "m": (15, 4), "dac": (19, 10), "clkout_en": (29, 1), "locked": (30, 1), "cal_fail": (31, 1),
          "stage": (32, 4)}


def encode(operation, address=0, count=0, data=0):
    """One 64-bit program word: operation, address or bit, count, data."""
    if operation not in OPERATIONS:
        raise ValueError(f"unknown operation {operation!r}")
    if not (0 <= address < 256 and 0 <= count < (1 << 20) and 0 <= data < (1 << 32)):
        raise ValueError(f"{operation}: address {address}, count {count} or data {data} out of range")
    return (OPERATIONS[operation] << 60) | (address << 52) | (count << 32) | data


class Program:
    """APB and stage steps of one run, with the longest time each may take."""

    def __init__(self):
        self.words = []
        self.steps = []
        self.cycles = 0

    def _add(self, word, text, cycles):
        self.words.append(word)
        self.steps.append(text)
        self.cycles += cycles

    def wait(self, cycles):
        self._add(encode("wait", count=cycles), f"wait {cycles} cycles", cycles)

    def write(self, address, data):
        self._add(encode("write", address, data=data), f"write {data:#x} to {address:#04x}", 4)

    def read(self, address):
        self._add(encode("read", address), f"read {address:#04x}", 4)

    def until(self, name, value, limit):
        self._add(encode("until", STATUS_BITS[name], limit, int(value)), f"wait for {name} = {int(value)}", limit)

    def poll(self, address, bit, value, limit):
        """Read a register until one bit equals value; the matching read is traced."""
        self._add(encode("poll", address, limit, (int(value) << 5) | bit),
                  f"poll {address:#04x} for bit {bit} = {int(value)}", limit)

    def since(self, cycles):
        """Wait until cycles have passed since the last write completed; at once if they have."""
        self._add(encode("since", count=cycles), f"wait until {cycles} cycles after the last write", cycles)

    def stage(self, number):
        self._add(encode("stage", data=number), f"stage {number}", 1)

    def reset(self, cycles):
        self._add(encode("reset", count=cycles), f"reset for {cycles} cycles", cycles)

    def mark(self, number):
        self._add(encode("mark", data=number), f"mark {number}", 1)

    def text(self):
        if len(self.words) >= 1023:
            raise ValueError("the program holds more than 1023 steps")
        return "".join(f"{word:016x}\n" for word in self.words + [encode("end")])


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------

@dataclass
class Trace:
    cycle: np.ndarray          # cycle number of each status line
    status: np.ndarray         # output vector without the done bit
    up: np.ndarray
    reset: np.ndarray
    reads: list = field(default_factory=list)      # (cycle, address, data, error)
    writes: list = field(default_factory=list)
    marks: dict = field(default_factory=dict)      # mark number: cycle
    timeouts: list = field(default_factory=list)   # (cycle, program step)
    end: int = None

    def field(self, name):
        low, width = FIELDS[name]
        return (self.status >> low) & ((1 << width) - 1)

    def at(self, name, cycle):
        index = int(np.searchsorted(self.cycle, cycle))
        index = min(index, len(self.cycle) - 1)
        return int(self.field(name)[index])

    def first(self, name, value, start=0, stop=None):
        """First cycle at or after start (and before stop) where the field equals value, or None."""
        values = self.field(name)
        keep = (self.cycle >= start) & (self.cycle < (stop if stop is not None else self.cycle[-1] + 1))
        found = np.flatnonzero(keep & (values == value))
        return int(self.cycle[found[0]]) if found.size else None


LINE = re.compile(r"@ ([swrmtex]) (.*)$")


def read_trace(path):
    """Parse the wrapper's records ('@ ' to the end of a line) from an ngspice log.

    A progress message of ngspice without its own line end can stand before
    a record, so records are found anywhere in a line. A garbled record, a
    missing cycle or an empty trace raises ValueError.
    """
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    cycles, status, up, reset = [], [], [], []
    trace = Trace(None, None, None, None)
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if "@" not in line:
            continue
        match = LINE.search(line)
        if not match:
            raise ValueError(f"{path.name} line {number}: cannot read {line!r}")
        kind, fields = match.group(1), match.group(2).split()
        try:
            if kind == "s":
                cycles.append(int(fields[0]))
                status.append(int(fields[1], 16))
                up.append(int(fields[2]))
                reset.append(int(fields[3]))
            elif kind in "wr":
                entry = (int(fields[0]), int(fields[1], 16), int(fields[2], 16), int(fields[3]))
                (trace.writes if kind == "w" else trace.reads).append(entry)
            elif kind == "m":
                trace.marks[int(fields[1])] = int(fields[0])
            elif kind == "t":
                trace.timeouts.append((int(fields[0]), int(fields[1])))
            elif kind == "e":
                trace.end = int(fields[0])
            else:
                raise ValueError("the driver met an unknown operation")
        except (IndexError, ValueError) as error:
            raise ValueError(f"{path.name} line {number}: {error}") from None
    if not cycles:
        raise ValueError(f"{path.name} holds no status line")
    gaps = np.flatnonzero(np.diff(cycles) != 1)
    if gaps.size:
        raise ValueError(f"{path.name}: status lines jump from cycle {cycles[gaps[0]]} to {cycles[gaps[0] + 1]}")
    trace.cycle = np.array(cycles)
    trace.status = np.array(status, dtype=np.int64) & ((1 << 36) - 1)
    trace.up = np.array(up)
    trace.reset = np.array(reset)
    return trace


def divider_edges(time, div, ring_i, ring_q, harmonic=HARMONIC):
    """Rising divider edges, placed by the ring state's phase.

    Between reference edges the time step grows to MAX_STEP, far longer than
    the divider's own transition, so a crossing of v(div) alone can be a
    whole step off. Each crossing is moved to where the interpolated phase
    of the state, times harmonic, passes its multiple of 2 pi.
    """
    time = np.asarray(time, dtype=float)
    coarse = measure.crossings(time, div, 0.5, "rise")
    phase = np.unwrap(harmonic * np.arctan2(np.asarray(ring_q, dtype=float), np.asarray(ring_i, dtype=float)))
    edges = []
    for edge in coarse:
        index = int(np.searchsorted(time, edge))
        low, high = max(index - 3, 0), min(index + 3, time.size - 1)
        target = 2 * np.pi * np.round(np.interp(edge, time, phase) / (2 * np.pi))
        found = np.flatnonzero((phase[low:high] < target) & (phase[low + 1:high + 1] >= target))
        if found.size != 1:
            raise measure.MeasurementError(f"divider edge at {edge:.6g} s has no single phase crossing")
        first = low + int(found[0])
        share = (target - phase[first]) / (phase[first + 1] - phase[first])
        edges.append(time[first] + share * (time[first + 1] - time[first]))
    return np.array(edges)


def edge_time(cycle):
    """Reference edge (mid level) on which the driver counts cycle."""
    return FIRST_EDGE + EDGE_DELAY + (cycle - 1) * plan.T_REF


def edge_cycle(seconds):
    return int(round((seconds - FIRST_EDGE - EDGE_DELAY) / plan.T_REF)) + 1


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@dataclass
class Stage:
    drift_ppm: float = 0.0     # ring frequency offset
    restart: float = 0.0       # output periods by which the first divider edge is early


def _bus(prefix, width):
    return [f"{prefix}{index}" for index in reversed(range(width))]


def _table(variable, values):
    points = ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(values))
    return f"pwl({variable}, {points})"


def _code(bits):
    """Sum of thresholded bits, most significant first."""
    width = len(bits)
    return " + ".join(f"{1 << (width - 1 - index)}*(v({bit}) > {VLOGIC / 2})" for index, bit in enumerate(bits))


PORT = re.compile(r"VL_DATA\((\d*),(\w+),(\d+),(\d+)\)")
PORT_BITS = {
    "codes": ["en", "run", "rstb", "b0", "b1", "b2", "b3", "g0", "g1", "kp0", "kp1", "kp2", "kp3", "kp4", "kp5",
              "m0", "m1", "m2", "m3", *[f"d{index}" for index in range(10)]],
    "bench": ["stage0", "stage1", "stage2", "stage3", "done"],
}


def output_nodes(library=LIBRARY):
    """Output nodes in the order of the built library, most significant bit of each port first.

    vlnggen scans the ports in the order of Verilator's class header, which
    is not the order of the source, so the order is read back from the build.
    """
    header = Path(library).parent / f"{Path(library).stem}_obj_dir" / "outputs.h"
    if not header.exists():
        raise FileNotFoundError(f"{header} is missing: build the library with make logic-build")
    nodes = []
    for _, port, msb, lsb in PORT.findall(header.read_text()):
        if port not in PORT_BITS or int(lsb) != 0 or int(msb) != len(PORT_BITS[port]) - 1:
            raise ValueError(f"{header}: unexpected port {port}[{msb}:{lsb}]")
        nodes += list(reversed(PORT_BITS[port]))
    if sorted(nodes) != sorted(sum(PORT_BITS.values(), [])):
        raise ValueError(f"{header} does not list every output port")
    return nodes


def logic_deck(title, ring, stages, stop, raw_name, library=LIBRARY, model=RING_MODEL):
    """The loop model around pll_ctrl_cosim, ending when the driver program does."""
    stages = list(stages) + [Stage()] * (16 - len(stages))
    volts_per_code = plan.volts_per_code()
    outputs = output_nodes(library)
    bands = [value for row in ring.band_ghz for value in row]
    offset = max(ring.offset, 1e-12)
    lines = [
        f"{title}",
        "* " + "=" * 76,
        "* generated by flotik.logicbench",
        "* " + "=" * 76,
        "",
        "* ---- reference and power-on reset ----",
        f"vrefsrc refsrc 0 pulse(0 {VLOGIC} {FIRST_EDGE:.6e} 20p 20p {plan.T_REF / 2 - 20e-12:.6e} {plan.T_REF:.6e})",
        f"rrefsrc refsrc ref {plan.REF_SOURCE_OHMS}",
        "cref ref 0 2f",
        "* Verilator applies an asynchronous reset only on its falling edge, so",
        "* the power-on reset starts high and falls before it is released.",
        f"vpor por 0 pwl(0 {VLOGIC} 1n {VLOGIC} 1.02n 0 {POWER_ON:.6e} 0 {POWER_ON + 20e-12:.6e} {VLOGIC})",
        "",
        "* ---- logic ----",
        ".model sense adc_bridge (in_low={0} in_high={0} rise_delay=1p fall_delay=1p)".format(VLOGIC / 2),
        ".model sense_div adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)",
        f".model drive dac_bridge (out_low=0 out_high={VLOGIC} out_undef={VLOGIC / 2} input_load=1f"
        " t_rise=20p t_fall=20p)",
        f".model logic d_cosim simulation=\"{library}\" delay=10p",
        "aref [ref por] [clk_d por_d] sense",
        "adiv [div] [div_d] sense_div",
        "acosim [por_d div_d late clk_d] [" + " ".join(f"{name}_d" for name in outputs) + "] logic",
        "adrive [" + " ".join(f"{name}_d" for name in outputs) + "] [" + " ".join(outputs) + "] drive",
        "",
        "* ---- detector ----",
        "* A bridge sees its input only at time points, up to a step late. The",
        "* tick source puts a breakpoint just after the reference crosses mid",
        "* level and one at the decision point, so the flop samples the divider",
        "* exactly there and the reference edge is never seen late.",
        f"vtick tick 0 pulse(0 {VLOGIC} {FIRST_EDGE + EDGE_DELAY + 0.5e-12:.6e} {offset - 0.5e-12:.4e} 20p"
        f" {plan.T_REF / 2 - EDGE_DELAY - offset:.6e} {plan.T_REF:.6e})",
        "rtick tick 0 1meg",
        f".model sense_offset adc_bridge (in_low={VLOGIC / 2} in_high={VLOGIC / 2}"
        f" rise_delay={offset + 1.5e-12:.4e} fall_delay={offset + 1.5e-12:.4e})",
        ".model detector d_dff (clk_delay=15p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)",
        "asample [ref] [sample_d] sense_offset",
        "adetect div_d sample_d null null early late detector",
        "adecision [late] [up] drive",
        "",
        "* ---- bias and ring start ----",
        f".model bias_start adc_bridge (in_low={VLOGIC / 2} in_high={VLOGIC / 2} rise_delay=200n fall_delay=1p)",
        f".model ring_start adc_bridge (in_low={VLOGIC / 2} in_high={VLOGIC / 2}"
        f" rise_delay={max(ring.start_delay, 1e-12):.4e} fall_delay=1p)",
        "abias [en] [en_ready_d] bias_start",
        "aring [run] [run_ready_d] ring_start",
        "aready [en_ready_d run_ready_d] [en_ready run_ready] drive",
        f"bhold hold 0 v = 1 - (v(en_ready) > {VLOGIC / 2}) * (v(run_ready) > {VLOGIC / 2})"
        f" * v(rstb) / {VLOGIC}",
        "",
        "* ---- DAC, pump and filter ----",
        f"bdac 0 vctl i = {plan.UNIT_CURRENT:.6e} * (" + " + ".join(
            f"{1 << (9 - index)}*v(d{9 - index})" for index in range(10)) + f") / {VLOGIC}",
        f"bkp kpcode 0 v = {_code(_bus('kp', 6))}",
        "* The pump is off while run is low.",
        f"bpump 0 vctl i = {plan.UNIT_CURRENT:.6e} * v(kpcode) / 8 * v(up) / {VLOGIC} * v(run) / {VLOGIC}",
        f"rfilter vctl 0 {plan.R_FILTER:.6g}",
        "cfilter vctl 0 400f",
        "",
        "* ---- ring table ----",
        f"bgain gaincode 0 v = {_code(_bus('g', 2))}",
        f"bband bandcode 0 v = {_code(_bus('b', 4))}",
        f"bmod modulus 0 v = max({_code(_bus('m', 4))}, 1)",
        f"bstage stagecode 0 v = {_code(_bus('stage', 4))}",
        f"bfband fband 0 v = {_table('16 * v(gaincode) + v(bandcode)', bands)}",
        f"bkrel krel 0 v = 1e-6 * {_table('v(gaincode)', ring.krel_ppm)}",
        f"bdrift drift 0 v = 1e-6 * {_table('v(stagecode)', [stage.drift_ppm for stage in stages])}",
        f"brestart restart 0 v = {_table('v(stagecode)', [stage.restart for stage in stages])}",
        f"bfdiv fdiv 0 v = v(fband) * (1 + v(krel) * v(vctl) / {volts_per_code:.6e}) * (1 + v(drift))"
        " / (2 * v(modulus))",
        "bangle angle 0 v = 2 * pi * v(restart) / (2 * v(modulus))",
        "",
        "* ---- ring and divider ----",
        f".model ring_divider ring_model harmonic={HARMONIC}",
        "nring fdiv hold angle ring_i ring_q armed div ring_divider",
        "",
        "* The ring model has no DC path until hold and fdiv are up.",
        ".nodeset v(hold)=1 v(fdiv)=0.25",
        ".options method=trap minbreak=1e-14",
        "",
        "* The transient is started from the control section, so that batch mode",
        "* does not run it a second time, and stops when the program ends.",
        ".control",
        f"pre_osdi {model}",
        "set num_threads=1",
        "stop when v(done) > 0.35",
        f"tran 10p {stop:.6e} 0 {MAX_STEP:.3e}",
        f"write {raw_name} v(div) v(ring_i) v(ring_q) v(fdiv) v(vctl) v(done)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------------

CTRL, NDIV, STATUS, CODES, CALIBRATION, WORD, HELD = 0x00, 0x04, 0x24, 0x28, 0x2C, 0x38, 0x3C
START, STANDBY, RECAL, CLEAR_SETS = 1, 2, 4, 8
STANDBY_BIT = 2                # STATUS.standby
FIRST_GAIN = 1
SEARCH_CODE = 128
KREL_RANGE = (200, 450)
FREEZE_LIMIT = 4000            # reset value of SEQUENCE.freeze_limit
WAKE_BLANK = 8
RELOCK_BUDGET_PPM = 60         # relock step plus the modulator's ripple
CHECK_WINDOW = 128             # reference cycles of the count that reopens clkout
RELOCK_GRACE = 512             # cycles from the end of a freeze to lock, or the set is stale
RETURN_CYCLES = 64             # a crossing must be followed by a change back within these cycles


def set_address(n_ratio):
    return 0x44 + 2 * (n_ratio - 10)


def relock_kp(krel_ppm):
    """Relock step in eighths for a counted K_rel: the largest k from 1 to 7 with (k + 1) K_rel / 16 under budget."""
    krel = round(krel_ppm)
    steps = [step for step in range(2, 8) if (step + 1) * krel < 16 * RELOCK_BUDGET_PPM]
    return max(steps, default=1)


def freeze_cycles(relock, limit=FREEZE_LIMIT):
    """Fixed count of the freeze at a relock step: freeze_limit at 2/8, scaled by about 3 / (k_P + 1)."""
    if relock == 1:
        return limit + limit // 2
    if relock == 2:
        return limit
    return limit - limit // 4


def set_relock_kp(value):
    """Relock step of a stored set word (bits 30:28), where 0 reads as 1 as in the sequencer."""
    return ((value >> 28) & 7) or 1


def status_fields(value):
    return {"locked": value & 1, "cal_fail": (value >> 1) & 1, "standby": (value >> 2) & 1,
            "mean_valid": (value >> 3) & 1, "calibrating": (value >> 4) & 1, "cause": (value >> 8) & 15,
            "state": (value >> 12) & 31, "loss_seen": (value >> 31) & 1}


def measured_krel(ring, gain):
    """K_rel as calibration counts it, between codes 256 and 768 against their mean frequency."""
    krel = ring.krel_ppm[gain] * 1e-6
    return krel / (1 + 512 * krel)


def stored_set(ring, n_ratio):
    """The code set a calibration of this ring would store for N, as written to SETnn.

    The band is band search's choice at the first gain code and the search
    code. Each gain step towards the K_rel range (counted as calibration
    counts it) is followed by the neighbouring band test of the second
    search pass, and a target still outside codes 16 to 1007 moves the band
    on in that direction. The word is the DAC code of the exact frequency at
    k_P = 0, and bits 30:28 hold the relock step.
    """
    target = n_ratio * plan.F_REF
    band = 0
    for bit in (8, 4, 2, 1):
        if ring.frequency(FIRST_GAIN, band | bit, SEARCH_CODE) <= target:
            band |= bit
    gain = FIRST_GAIN
    while measured_krel(ring, gain) * 1e6 < KREL_RANGE[0] and gain < 3:
        gain += 1
        if band < 15 and ring.frequency(gain, band + 1, SEARCH_CODE) <= target:
            band += 1
    while measured_krel(ring, gain) * 1e6 > KREL_RANGE[1] and gain > 0:
        gain -= 1
        if band > 0 and ring.frequency(gain, band, SEARCH_CODE) > target:
            band -= 1

    def code_at(band):
        return (target / (ring.band_ghz[gain][band] * 1e9) - 1) / (ring.krel_ppm[gain] * 1e-6)

    while code_at(band) > 1007 and band < 15:
        band += 1
    while code_at(band) < 16 and band > 0:
        band -= 1
    code = code_at(band)
    if not 0 <= code <= 1023:
        raise ValueError(f"ring {ring.name} cannot reach N = {n_ratio} in band {band} at gain code {gain}")
    word = round(code * 64)
    kp = plan.kp_code(measured_krel(ring, gain))
    relock = relock_kp(measured_krel(ring, gain) * 1e6)
    return (1 << 31) | (relock << 28) | (band << 24) | (gain << 22) | (kp << 16) | word


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Result:
    name: str
    trace: Trace
    div_edges: np.ndarray
    stop: float
    cpu: float

    def reads(self, address, after=0):
        """APB reads of address at or after a cycle, polls included."""
        return [entry for entry in self.trace.reads if entry[1] == address and entry[0] >= after]

    def timing_error(self, start, stop):
        """Divider minus reference edge (s) for the reference edges of cycles start to stop."""
        edges = np.array([edge_time(cycle) for cycle in range(start, stop)])
        inside = self.div_edges[(self.div_edges > edges[0] - plan.T_REF)
                                & (self.div_edges < edges[-1] + plan.T_REF)]
        if inside.size < 2:
            raise measure.MeasurementError(f"{self.name}: no divider edges in cycles {start} to {stop}")
        return measure.pair_edges(edges, inside)[1]

    def frequency_error(self, start, stop):
        """16-cycle mean frequency error (ppm) of the divider for every window ending in cycles start to stop."""
        edges = np.array([edge_time(cycle) for cycle in range(start - FREQUENCY_CYCLES, stop)])
        ends, errors = measure.frequency_error_ppm(self.div_edges, plan.T_REF, 1, edges, FREQUENCY_CYCLES)
        return np.array([edge_cycle(end) for end in ends]), errors


class CaseStopped(Exception):
    """A wait of the program timed out, so the case cannot run to its end."""


def load_misses(path):
    """Listed misses {(case, check): reason} from a TOML file of [[miss]] tables; a garbled entry raises ValueError."""
    path = Path(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    misses = {}
    for entry in data.get("miss", []):
        try:
            key = (int(entry["case"]), str(entry["check"]))
            reason = str(entry["reason"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path.name}: {error!r}") from None
        if not reason.strip():
            raise ValueError(f"{path.name}: case {key[0]} check {key[1]} has no reason")
        misses[key] = reason
    return misses


class Bench:
    def __init__(self, folder, library=LIBRARY, model=RING_MODEL, listed=None):
        self.folder = Path(folder)
        self.library = library
        self.model = model
        self.listed = dict(listed or {})
        self.misses = []
        self.failures = []
        self.errors = []
        self.cases_done = 0
        self.cpu = 0.0
        self.simulated = 0.0
        self.figures = {}
        self.case = None

    def check(self, condition, cycle, text, key=None):
        """Record a failed check, or a listed miss when (case, key) is in the list of misses."""
        if not condition:
            if key is not None and (self.case, key) in self.listed:
                self.misses.append((self.case, key, cycle, text))
                say(f"MISS case {self.case} cycle {cycle}: {text} (listed: {self.listed[(self.case, key)]})")
            else:
                self.failures.append((self.case, cycle, text))
                say(f"FAIL case {self.case} cycle {cycle}: {text}")
        return bool(condition)

    def run(self, name, ring, program, stages=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "logic_program.hex").write_text(program.text())
        stop = FIRST_EDGE + (program.cycles + 64) * plan.T_REF
        deck = logic_deck(f"Flotik logic bench {name} ({ring.name} ring)", ring, stages, stop, f"{name}.raw",
                          self.library, self.model)
        run = ngspice.run(deck, folder, name, 0.0)
        trace = read_trace(run.log)
        if trace.end is None:
            raise ngspice.SimulationError(f"{name}: the program did not reach its end by {stop:.4g} s")
        if any(entry[3] for entry in trace.writes + trace.reads):
            bad = [entry for entry in trace.writes + trace.reads if entry[3]]
            raise ngspice.SimulationError(f"{name}: pslverr on {bad}")
        finished = run.time[-1]
        if finished < edge_time(trace.end) - plan.T_REF:
            raise ngspice.SimulationError(f"{name}: the raw file ends at {finished:.4g} s, before the program")
        div_edges = divider_edges(run.time, run["v(div)"], run["v(ring_i)"], run["v(ring_q)"])
        self.cpu += run.cpu_seconds
        self.simulated += finished
        say(f"run {name}: {finished * 1e6:.2f} us in {run.cpu_seconds:.1f} s CPU "
            f"({run.cpu_seconds / (finished * 1e6):.2f} s/us), program end at cycle {trace.end}")
        if trace.timeouts:
            cycle, step = trace.timeouts[0]
            self.check(False, cycle, f"{name}: '{program.steps[step]}' timed out and ended the run")
            raise CaseStopped(name)
        return Result(name, trace, div_edges, finished, run.cpu_seconds)

    # ------------------------------------------------------------------------
    # Common checks
    # ------------------------------------------------------------------------

    def closed_until_lock(self, result, start, stop, reopens=()):
        """clkout_en rules over cycles start to stop.

        clkout_en may be high while locked is low only from a rise within
        REOPEN_CYCLES after one of the reopens (wake or N step writes), and
        it is low on every cycle where band, gain or m moves or the ring
        stops, and on the cycle before.
        """
        trace = result.trace
        window = (trace.cycle >= start) & (trace.cycle < stop)
        cycles = trace.cycle[window]
        gate = trace.field("clkout_en")[window]
        early = (gate == 1) & (trace.field("locked")[window] == 0)
        rises = np.flatnonzero(early & ~np.concatenate(([False], early[:-1])))
        good = True
        for index in rises:
            cycle = int(cycles[index])
            if not any(reopen < cycle <= reopen + REOPEN_CYCLES for reopen in reopens):
                good = self.check(False, cycle, f"{result.name}: clkout_en high while not locked")
                break
        moved = trace.field("run")[window][1:] < trace.field("run")[window][:-1]
        for name in ("band", "gain", "m"):
            values = trace.field(name)[window]
            moved = moved | (values[1:] != values[:-1])
        bad = np.flatnonzero(moved & ((gate[1:] == 1) | (gate[:-1] == 1)))
        cycle = int(cycles[bad[0] + 1]) if bad.size else stop
        return self.check(bad.size == 0, cycle, f"{result.name}: clkout_en high while a code moved or the ring "
                          "stopped") and good

    def open_error(self, result, label, start, stop, limit_ppm, key=None):
        """Worst 16-cycle error (ppm) while clkout_en is first high in cycles start to stop, or None."""
        trace = result.trace
        opened = trace.first("clkout_en", 1, start, stop)
        if opened is None:
            return None
        closed = trace.first("clkout_en", 0, opened, stop)
        ends, frequency = result.frequency_error(opened, closed if closed is not None else stop)
        gate = np.array([trace.at("clkout_en", int(end)) for end in ends])
        if not np.any(gate == 1):
            return None
        worst = float(np.max(np.abs(frequency[gate == 1])))
        self.check(worst <= limit_ppm, stop, f"{result.name} {label}: 16-cycle error {worst:.1f} ppm with clkout_en "
                   f"high (limit {limit_ppm:.0f} ppm)", key)
        return worst

    def reopen_time(self, result, label, wake, stop, key="reopen"):
        """Time from wake to clkout_en high, held to 1 us, with the 16-cycle error within 100 ppm from then to stop."""
        closed = result.trace.first("clkout_en", 0, wake, stop)
        opened = result.trace.first("clkout_en", 1, closed, stop) if closed is not None else None
        if not self.check(opened is not None, wake, f"{result.name} {label}: clkout_en never reopened", key):
            return None
        seconds = (opened - wake) * plan.T_REF
        self.check(seconds <= REOPEN_LIMIT_US * 1e-6, opened, f"{result.name} {label}: clkout_en reopened "
                   f"{seconds * 1e6:.3f} us after the wake (limit {REOPEN_LIMIT_US} us)", key)
        worst = self.open_error(result, label, opened, stop, FREQUENCY_PPM, key)
        say(f"  {label}: clkout_en reopened {seconds * 1e6:.3f} us after cycle {wake}, 16-cycle error within "
            f"{worst:.1f} ppm while open")
        self.figures["reopen_worst_us"] = max(self.figures.get("reopen_worst_us", 0.0), seconds * 1e6)
        return seconds

    def settled(self, result, label, start, stop):
        """Timing error within the lock window and 16-cycle error within 100 ppm over cycles start to stop."""
        error = result.timing_error(start, stop) * 1e12
        spread = float(np.ptp(error))
        ends, frequency = result.frequency_error(start + FREQUENCY_CYCLES, stop)
        worst = float(np.max(np.abs(frequency)))
        self.check(spread <= LOCK_WINDOW_PS, stop, f"{result.name} {label}: timing error {spread:.2f} ps "
                   f"peak-to-peak over cycles {start} to {stop} (limit {LOCK_WINDOW_PS} ps)")
        self.check(worst <= FREQUENCY_PPM, stop, f"{result.name} {label}: 16-cycle error reaches {worst:.1f} ppm "
                   f"over cycles {start} to {stop} (limit {FREQUENCY_PPM} ppm)")
        say(f"  {label}: timing error {np.mean(error):.2f} ps mean, {spread:.2f} ps peak-to-peak, "
            f"16-cycle error within {worst:.1f} ppm")
        return spread, worst

    def lock_time(self, result, label, start, limit_us):
        """Cycle of the first lock after start (after locked has fallen, if it was high); the limit is in us."""
        fall = result.trace.first("locked", 0, start)
        cycle = None if fall is None else result.trace.first("locked", 1, fall)
        if not self.check(cycle is not None, start, f"{result.name} {label}: never locked"):
            return None
        seconds = (cycle - start) * plan.T_REF
        self.check(seconds <= limit_us * 1e-6, cycle, f"{result.name} {label}: locked after {seconds * 1e6:.2f} us "
                   f"(limit {limit_us} us)")
        say(f"  {label}: locked {seconds * 1e6:.2f} us after cycle {start}")
        return cycle

    def relock_time(self, result, label, wake, stop, key="relock"):
        """Time from wake until the 16-cycle error stays within 100 ppm to stop.

        The first window starts once the ring runs again after the wake, since
        a stopped ring leaves no edges to count.
        """
        trace = result.trace
        stopped = trace.first("run", 0, wake)
        restart = trace.first("run", 1, stopped) if stopped is not None else None
        if restart is None:
            self.check(False, wake, f"{result.name} {label}: the ring did not restart after cycle {wake}")
            return None
        ends, frequency = result.frequency_error(restart + FREQUENCY_CYCLES + 8, stop)
        outside = np.flatnonzero(np.abs(frequency) > FREQUENCY_PPM)
        if outside.size and outside[-1] == len(frequency) - 1:
            self.check(False, stop, f"{result.name} {label}: 16-cycle error {frequency[-1]:.1f} ppm at the end", key)
            return None
        settled = int(ends[0]) if outside.size == 0 else int(ends[outside[-1]]) + 1
        seconds = (settled - wake) * plan.T_REF
        say(f"  {label}: within {FREQUENCY_PPM:.0f} ppm {seconds * 1e6:.3f} us after cycle {wake}, "
            f"worst {np.max(np.abs(frequency)):.1f} ppm")
        return seconds

    def freeze_end(self, result, label, wake, relock=None):
        """First cycle with k_P off the relock step after the restart that follows wake, or None."""
        return self.freeze(result, label, wake, relock)[0]

    def freeze(self, result, label, wake, relock=None):
        """End and cause of the freeze at k_P = relock after wake.

        The cause is 'sign change' when the traced decision changes past the
        sequencer's blank and changes back within RETURN_CYCLES, and the
        freeze then ends two cycles after the change back. A first change
        that is not followed by another within RETURN_CYCLES ends it
        RETURN_CYCLES + 2 cycles after that change ('no return'), and
        otherwise it ends one cycle after the fixed count of the relock step
        ('freeze_limit'), whichever comes first. A check count that
        disagrees ends it earlier, which the caller judges. With relock None
        the step is taken from the kp pins at the restart, which must read 1
        to 7 eighths.
        """
        trace = result.trace
        stopped = trace.first("run", 0, wake)
        restart = trace.first("run", 1, stopped) if stopped is not None else None
        if restart is None:
            self.check(False, wake, f"{result.name} {label}: the ring did not restart after cycle {wake}")
            return None, None
        kp = trace.field("kp")
        after = trace.cycle >= restart
        if relock is None and 1 <= trace.at("kp", restart) <= 7:
            relock = trace.at("kp", restart)
        if not self.check(trace.at("kp", restart) == relock, restart,
                          f"{result.name} {label}: k_P is {trace.at('kp', restart)}/8 at the restart, "
                          f"not the relock step {relock}/8"):
            return None, None
        left = np.flatnonzero(after & (kp != relock))
        end = int(trace.cycle[left[0]]) if left.size else None
        # A change traced in cycle c reaches the sequencer on edge c + 1 and
        # the pins on c + 2. The blank runs out on edge restart + 8.
        changes = np.flatnonzero(trace.up[1:] != trace.up[:-1]) + 1
        seen = trace.cycle[changes][trace.cycle[changes] >= restart + WAKE_BLANK - 1]
        expected, cause = restart + freeze_cycles(relock) + 1, "freeze_limit"
        if seen.size:
            first = int(seen[0])
            back = seen[(seen > first) & (seen <= first + RETURN_CYCLES)]
            held = (int(back[0]) + 2, "sign change") if back.size else (first + RETURN_CYCLES + 2, "no return")
            if held[0] <= expected:
                expected, cause = held
        if not self.check(end == expected, restart, f"{result.name} {label}: freeze at k_P = {relock}/8 ended at "
                          f"cycle {end}, the {cause} ends it at {expected} (restart at {restart})"):
            return None, None
        say(f"  {label}: freeze and mask for {end - restart} cycles at k_P = {relock}/8, ended by the {cause}")
        self.figures["freeze_longest_cycles"] = max(self.figures.get("freeze_longest_cycles", 0), end - restart)
        return end, cause


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

COLD_LIMIT_US = 20.0
COLD_SECOND_PASS_US = 16.0     # cold lock with a second band search
RELOCK_LIMIT_US = 1.0
REOPEN_LIMIT_US = 1.0
REOPEN_CYCLES = 250            # wake to clkout_en, 1 us
CHECK_PPM = 2e6 / CHECK_WINDOW # error bound of a check count within one of its target
COLD_CYCLES = 5500             # longest wait for a cold lock
STALE_CYCLES = freeze_cycles(1) + COLD_CYCLES  # longest wait for a lock after a stale set
WARM_CYCLES = 6400             # longest wait for a lock from a stored set, freeze included
SETTLE_CYCLES = 512            # locked cycles before the next event
OBSERVE_CYCLES = 1500          # cycles after the freeze that the relock must hold
CLOSE_CYCLES = 8               # request to locked low
RESTARTS = (-1.0, 0.0, 1.0)    # first divider edge early, in output periods
HELD_OFFSETS = (60.0, -60.0, 500.0, -500.0)
MEAN_CYCLES = 4096
JUMP_PPM = 20000.0


def write_cycle(result, address, data, after=0):
    for cycle, found, value, _ in result.trace.writes:
        if found == address and value == data and cycle >= after:
            return cycle
    raise ValueError(f"{result.name}: no write of {data:#x} to {address:#04x} after cycle {after}")


def warm_start(program, ring, n_ratio, extra_sets=()):
    """Write the code sets, then start at n_ratio; the sequencer restores the set instead of searching."""
    for n in (n_ratio, *extra_sets):
        program.write(set_address(n), stored_set(ring, n))
    program.write(NDIV, n_ratio)
    program.write(CTRL, START)
    program.until("locked", 1, WARM_CYCLES)


def standby_cycle(program, stage=None, rest=200, observe=OBSERVE_CYCLES, relock=2):
    """Standby entry, an optional model stage change while stopped, and the wake.

    The sequencer may hold a request until it has a 4,096-cycle mean, so the
    wait for the ring to stop allows for that. loss_seen is cleared before
    the wake and STATUS is read after the next lock. The run goes on for
    observe cycles after that lock and at least 64 cycles past the fixed
    count of the relock step, so the end of every freeze and the relock
    after it are seen.
    """
    program.write(CTRL, START | STANDBY)
    program.poll(STATUS, STANDBY_BIT, 1, MEAN_CYCLES + 256)
    if stage is not None:
        program.stage(stage)
    program.wait(rest)
    program.read(HELD)
    program.read(STATUS)
    program.write(STATUS, 1 << 31)
    program.write(CTRL, START)
    program.until("locked", 1, STALE_CYCLES)
    program.wait(observe)
    program.since(freeze_cycles(relock) + 64)
    program.read(STATUS)


def relock_check(bench, result, label, wake, stop, key="relock"):
    """Relock time from wake held to 1 us; the worst is kept as relock_worst_us."""
    seconds = bench.relock_time(result, label, wake, stop, key)
    if seconds is not None:
        bench.figures["relock_worst_us"] = max(bench.figures.get("relock_worst_us", 0.0), seconds * 1e6)
        bench.check(seconds <= RELOCK_LIMIT_US * 1e-6, wake, f"{result.name} {label}: 16-cycle error within "
                    f"{FREQUENCY_PPM:.0f} ppm only {seconds * 1e6:.3f} us after the wake (limit {RELOCK_LIMIT_US} us)",
                    key)
    return seconds


def wake_writes(result):
    """Cycles of the writes that end a standby (CTRL = START after a standby request)."""
    wakes, asleep = [], False
    for cycle, address, data, _ in result.trace.writes:
        if address == CTRL:
            if data == START | STANDBY:
                asleep = True
            elif data == START and asleep:
                wakes.append(cycle)
                asleep = False
    return wakes


def case_cold_lock(bench, rings):
    stopped = []
    for ring, n_ratio in ((rings["typical"], 20), (rings["fast"], 10), (rings["slow"], 20)):
        try:
            cold_lock(bench, ring, n_ratio)
        except CaseStopped as error:
            stopped.append(str(error))
    if stopped:
        raise CaseStopped(", ".join(stopped))


def cold_lock(bench, ring, n_ratio):
    program = Program()
    program.wait(4)
    program.write(NDIV, n_ratio)
    program.write(CTRL, START)
    program.until("locked", 1, COLD_CYCLES)
    program.wait(SETTLE_CYCLES)
    program.read(STATUS)
    program.read(CODES)
    program.read(CALIBRATION)
    result = bench.run(f"cold_{ring.name}_{n_ratio}", ring, program)
    start = write_cycle(result, CTRL, START)
    end = result.trace.end
    lock = bench.lock_time(result, f"cold lock N = {n_ratio}", start, COLD_LIMIT_US)
    bench.closed_until_lock(result, 0, end)
    bench.check(result.trace.at("m", end - 1) == n_ratio // 2, end, f"{result.name}: m is not {n_ratio // 2}")
    if lock is not None:
        bench.figures[f"cold_{ring.name}_{n_ratio}_us"] = (lock - start) * plan.T_REF * 1e6
        bench.check(result.trace.first("locked", 0, lock) is None, lock,
                    f"{result.name}: locked fell after the cold lock")
        bench.settled(result, "after lock", end - LOCK_WINDOW_CYCLES, end - 1)
    codes = result.reads(CODES)[-1][2]
    calibration = result.reads(CALIBRATION)[-1][2]
    say(f"  codes: band {codes & 15}, gain {(codes >> 4) & 3}, kp {(codes >> 6) & 63}, dac {(codes >> 12) & 1023}, "
        f"K_rel {calibration & 1023} ppm (ring {ring.krel_ppm[(codes >> 4) & 3]:.0f}), "
        f"preset code {(calibration >> 16) & 1023}")


def case_calibration_failure(bench, rings):
    ring = rings["short"]
    program = Program()
    program.wait(4)
    program.write(NDIV, 20)
    program.write(CTRL, START)
    program.until("cal_fail", 1, COLD_CYCLES)
    program.wait(64)
    program.read(STATUS)
    program.write(CTRL, 0)
    program.wait(16)
    program.read(STATUS)
    program.write(NDIV, 10)
    program.write(CTRL, START)
    program.until("locked", 1, COLD_CYCLES)
    program.wait(LOCK_WINDOW_CYCLES + 16)
    result = bench.run("calibration_failure", ring, program)
    trace = result.trace
    start = write_cycle(result, CTRL, START)
    failed = trace.first("cal_fail", 1, start)
    stopped = write_cycle(result, CTRL, 0)
    if bench.check(failed is not None, start, f"{result.name}: cal_fail never rose"):
        say(f"  cal_fail {(failed - start) * plan.T_REF * 1e6:.2f} us after the start")
    status = status_fields(result.reads(STATUS)[0][2])
    say(f"  status after the failure: {status}")
    bench.check(status["cal_fail"] == 1 and status["cause"] == 1, result.reads(STATUS)[0][0],
                f"{result.name}: cal_fail {status['cal_fail']} with cause {status['cause']}, "
                "expected cause 1 (too slow)")
    bench.check(trace.first("clkout_en", 1, 0, stopped) is None, stopped,
                f"{result.name}: clkout_en opened before the failure was cleared")
    bench.check(trace.first("locked", 1, 0, stopped) is None, stopped, f"{result.name}: locked rose on a ring that "
                "cannot reach the target")
    off = status_fields(result.reads(STATUS)[1][2])
    bench.check(trace.at("en", stopped + 8) == 0 and off["cal_fail"] == 0, stopped + 8,
                f"{result.name}: start = 0 did not turn the PLL off (en {trace.at('en', stopped + 8)}, status {off})")
    restart = write_cycle(result, CTRL, START, stopped)
    lock = bench.lock_time(result, "lock at N = 10 after the failure", restart, COLD_LIMIT_US)
    bench.closed_until_lock(result, 0, trace.end)
    if lock is not None:
        bench.settled(result, "after lock", trace.end - LOCK_WINDOW_CYCLES, trace.end - 1)


def case_standby(bench, rings):
    ring = rings["typical"]
    relock = set_relock_kp(stored_set(ring, 20))
    program = Program()
    warm_start(program, ring, 20)
    program.wait(4096 + 200)
    program.read(STATUS)
    stages = [Stage()]
    for index, restart in enumerate(RESTARTS, 1):
        stages.append(Stage(restart=restart))
        program.read(WORD)
        standby_cycle(program, stage=index)
    result = bench.run("standby", ring, program, stages)
    trace = result.trace
    bench.check(status_fields(result.reads(STATUS)[0][2])["mean_valid"] == 1, result.reads(STATUS)[0][0],
                f"{result.name}: no 4,096-cycle mean after {4096 + 200} locked cycles")
    requests = [cycle for cycle, address, data, _ in trace.writes if address == CTRL and data == START | STANDBY]
    wakes = wake_writes(result)
    words = result.reads(WORD)
    helds = result.reads(HELD)
    for index, (request, wake) in enumerate(zip(requests, wakes)):
        label = f"restart {RESTARTS[index]:+.1f} periods"
        mean_word = words[index][2] >> 16
        held = helds[index][2] & 0xFFFF
        dac = trace.field("dac")
        before = (trace.cycle >= request - 4096) & (trace.cycle < request)
        during = (trace.cycle > request + CLOSE_CYCLES + 4) & (trace.cycle < wake)
        locked_mean = float(np.mean(dac[before])) * 64
        standby_mean = float(np.mean(dac[during])) * 64
        say(f"  {label}: mean word {mean_word}, held {held}, DAC mean x 64 over the last 4,096 cycles "
            f"{locked_mean:.1f}, in standby {standby_mean:.1f}")
        if index == 0:
            bench.check(held == mean_word, request, f"{result.name} {label}: held word {held} is not the "
                        f"4,096-cycle mean {mean_word}")
            bench.check(abs(held - locked_mean) <= 4, request, f"{result.name} {label}: held word {held} is "
                        f"{held - locked_mean:+.1f} LSB from the DAC mean of the last 4,096 locked cycles")
        bench.check(abs(standby_mean - held) <= 4, wake, f"{result.name} {label}: DAC in standby averages "
                    f"{standby_mean:.1f}, held word {held}")
        stopped = (trace.cycle > request + CLOSE_CYCLES) & (trace.cycle <= wake)
        for name in ("run", "rstb", "clkout_en", "locked"):
            bench.check(np.all(trace.field(name)[stopped] == 0), request,
                        f"{result.name} {label}: {name} high in standby")
        bench.check(np.all(trace.field("en")[stopped] == 1), request, f"{result.name} {label}: bias off in standby")
        end, cause = bench.freeze(result, label, wake, relock)
        bench.check(cause == "sign change", wake, f"{result.name} {label}: the freeze ended by {cause}", "freeze")
        stop = (end if end is not None else wake) + OBSERVE_CYCLES
        relock_check(bench, result, label, wake, stop)
        bench.reopen_time(result, label, wake, stop)
        status = status_fields(result.reads(STATUS, wake)[0][2])
        bench.check(status["loss_seen"] == 0, wake, f"{result.name} {label}: loss_seen set after the relock")
        bench.settled(result, label, stop - LOCK_WINDOW_CYCLES, stop)
    bench.closed_until_lock(result, 0, trace.end, wakes)


def case_held_offset(bench, rings):
    ring = rings["typical"]
    stored = stored_set(ring, 20)
    relock = set_relock_kp(stored)
    # The mean word of a lock at the first frequency, at the calibrated k_P
    first_mean = (stored & 0xFFFF) - 4 * ((stored >> 16) & 63)
    program = Program()
    warm_start(program, ring, 20)
    program.wait(SETTLE_CYCLES)
    # A stale set is calibrated again at its offset, so every standby writes
    # HELD with the mean of the first frequency, and the ring moves by each
    # offset from that frequency.
    stages = [Stage()] + [Stage(drift_ppm=offset) for offset in HELD_OFFSETS]
    for index in range(1, len(stages)):
        program.write(CTRL, START | STANDBY)
        program.poll(STATUS, STANDBY_BIT, 1, MEAN_CYCLES + 256)
        program.stage(index)
        program.write(HELD, first_mean)
        program.wait(200)
        program.read(HELD)
        program.write(STATUS, 1 << 31)
        program.write(CTRL, START)
        program.until("locked", 1, STALE_CYCLES)
        program.wait(SETTLE_CYCLES)
        program.since(freeze_cycles(relock) + 64)
        program.read(STATUS)
    result = bench.run("held_offset", ring, program, stages)
    trace = result.trace
    helds = [data & 0xFFFF for _, _, data, _ in result.reads(HELD)]
    if helds != [first_mean] * len(HELD_OFFSETS):
        raise ValueError(f"{result.name}: held words {helds} are not {first_mean}, so the offsets are not as set")
    wakes = wake_writes(result)
    for offset, wake in zip(HELD_OFFSETS, wakes):
        label = f"held word {offset:+.0f} ppm"
        end, cause = bench.freeze(result, label, wake, relock)
        stale = status_fields(result.reads(STATUS, wake)[0][2])["loss_seen"] == 1
        say(f"  {label}: {'stale path' if stale else 'relock'}")
        bench.check(stale, wake, f"{result.name} {label}: the set was not taken as stale (freeze ended by {cause})")
        lock = bench.lock_time(result, label, end if end is not None else wake, COLD_LIMIT_US)
        if lock is None:
            continue
        worst = bench.open_error(result, label, wake, lock, CHECK_PPM)
        if worst is not None:
            say(f"  {label}: 16-cycle error within {worst:.1f} ppm while clkout_en was high before the lock")
        stop = min(lock + SETTLE_CYCLES, trace.end - 1)
        bench.settled(result, label, stop - LOCK_WINDOW_CYCLES, stop)
    bench.closed_until_lock(result, 0, trace.end, wakes)


def case_n_step(bench, rings):
    ring = rings["typical"]
    program = Program()
    warm_start(program, ring, 20, extra_sets=(18,))
    program.wait(SETTLE_CYCLES)
    program.write(NDIV, 18)
    program.until("locked", 0, 64)
    program.until("locked", 1, STALE_CYCLES)
    program.wait(OBSERVE_CYCLES)
    program.since(freeze_cycles(set_relock_kp(stored_set(ring, 18))) + 64)
    program.write(CTRL, START | CLEAR_SETS)
    program.wait(4)
    program.write(NDIV, 20)
    program.until("locked", 0, 64)
    program.until("locked", 1, COLD_CYCLES)
    program.wait(SETTLE_CYCLES)
    result = bench.run("n_step", ring, program)
    trace = result.trace
    step = write_cycle(result, NDIV, 20)
    first = write_cycle(result, NDIV, 18, step + 1)
    for label, n_ratio, limit_us in (("step to N = 18 from its set", 18, RELOCK_LIMIT_US),
                                     ("step to N = 20 with no set", 20, COLD_LIMIT_US)):
        step = write_cycle(result, NDIV, n_ratio, step + 1)
        fall = trace.first("locked", 0, step)
        bench.check(fall is not None and fall - step <= CLOSE_CYCLES, step,
                    f"{result.name} {label}: locked still high {CLOSE_CYCLES} cycles after the step (fell at {fall})")
        lock = bench.lock_time(result, label, step, COLD_LIMIT_US)
        if lock is None:
            continue
        bench.check(trace.at("m", lock) == n_ratio // 2, lock, f"{result.name} {label}: m is {trace.at('m', lock)}")
        stop = min(lock + OBSERVE_CYCLES, trace.end - 1)
        if n_ratio == 18:
            end, cause = bench.freeze(result, label, step, set_relock_kp(stored_set(ring, 18)))
            bench.check(cause == "sign change", step, f"{result.name} {label}: the freeze ended by {cause}", "freeze")
            stop = min((end if end is not None else lock) + OBSERVE_CYCLES, trace.end - 1)
            seconds = relock_check(bench, result, label, step, stop)
            if seconds is not None:
                bench.figures["relock_n_step_us"] = seconds * 1e6
            bench.reopen_time(result, label, step, stop)
        bench.settled(result, label, stop - LOCK_WINDOW_CYCLES, stop)
    bench.closed_until_lock(result, 0, trace.end, [first])


def case_uncalibrated(bench, rings):
    ring = rings["slow"]
    program = Program()
    warm_start(program, ring, 20)
    program.wait(SETTLE_CYCLES)
    program.write(NDIV, 16)
    program.until("locked", 0, 64)
    program.until("locked", 1, COLD_CYCLES)
    program.wait(SETTLE_CYCLES)
    result = bench.run("uncalibrated", ring, program)
    trace = result.trace
    step = write_cycle(result, NDIV, 16)
    lock = bench.lock_time(result, "step to N = 16 with no set", step, COLD_LIMIT_US)
    stop = lock if lock is not None else trace.end
    window = (trace.cycle >= step) & (trace.cycle < stop)
    bench.check(np.all(trace.field("clkout_en")[window][CLOSE_CYCLES:] == 0), step,
                f"{result.name}: clkout_en opened between the step and the new lock")
    bands = sorted(set(trace.field("band")[window].tolist()))
    bench.check(len(bands) >= 3, step, f"{result.name}: only bands {bands} were visited, no band search")
    say(f"  bands visited after the step: {bands}")
    if lock is not None:
        bench.check(trace.at("m", lock) == 8, lock, f"{result.name}: m is {trace.at('m', lock)}")
        bench.settled(result, "after lock", trace.end - LOCK_WINDOW_CYCLES, trace.end - 1)


def case_frequency_jump(bench, rings):
    ring = rings["typical"]
    program = Program()
    warm_start(program, ring, 20)
    program.wait(SETTLE_CYCLES)
    program.write(STATUS, 1 << 31)
    program.read(STATUS)
    program.stage(1)
    program.until("locked", 0, 4 * SETTLE_CYCLES)
    program.read(STATUS)
    program.until("locked", 1, COLD_CYCLES)
    program.wait(SETTLE_CYCLES)
    result = bench.run("frequency_jump", ring, program, [Stage(), Stage(drift_ppm=JUMP_PPM)])
    trace = result.trace
    jump = trace.first("stage", 1)
    fall = trace.first("locked", 0, jump)
    before = status_fields(result.reads(STATUS)[0][2])
    after = status_fields(result.reads(STATUS)[1][2])
    limit = 2 * SETTLE_CYCLES + 64
    bench.check(before["loss_seen"] == 0, jump, f"{result.name}: loss_seen set before the jump")
    if bench.check(fall is not None and fall - jump <= limit, jump,
                   f"{result.name}: locked still high {limit} cycles after a {JUMP_PPM:.0f} ppm jump"):
        say(f"  loss of lock {fall - jump} cycles after the jump")
    bench.check(after["loss_seen"] == 1, jump, f"{result.name}: loss_seen not set after the jump")
    if fall is not None:
        lock = bench.lock_time(result, "relock after the jump", fall, COLD_LIMIT_US)
        if lock is not None:
            bench.settled(result, "after relock", trace.end - LOCK_WINDOW_CYCLES, trace.end - 1)
    bench.closed_until_lock(result, 0, trace.end)


def case_reset_and_standby(bench, rings):
    ring = rings["typical"]
    program = Program()
    warm_start(program, ring, 20)
    program.write(CTRL, START | STANDBY)
    program.poll(STATUS, STANDBY_BIT, 1, MEAN_CYCLES + 256)
    program.wait(32)
    program.mark(1)
    program.reset(8)
    program.wait(4)
    program.read(CTRL)
    program.read(STATUS)
    program.read(set_address(20))
    warm_start(program, ring, 20)
    program.wait(256)
    program.write(CTRL, 0)
    program.wait(8)
    program.write(CTRL, CLEAR_SETS)
    program.write(CTRL, START)
    program.wait(300)
    program.write(CTRL, START | STANDBY)
    program.poll(STATUS, STANDBY_BIT, 1, COLD_CYCLES + MEAN_CYCLES + 256)
    program.wait(100)
    program.read(STATUS)
    program.write(CTRL, START)
    program.until("locked", 1, STALE_CYCLES)
    program.wait(LOCK_WINDOW_CYCLES + 16)
    program.since(freeze_cycles(set_relock_kp(stored_set(ring, 20))) + 64)
    result = bench.run("reset_standby", ring, program)
    trace = result.trace

    # reset during standby
    reset = trace.marks[1]
    bench.check(trace.at("run", reset) == 0, reset, f"{result.name}: not in standby when reset was asserted")
    after = reset + 2
    for name in ("en", "run", "rstb", "clkout_en", "locked", "cal_fail", "dac", "kp"):
        bench.check(trace.at(name, after) == 0, after, f"{result.name}: {name} is {trace.at(name, after)} in reset")
    bench.check(trace.at("m", after) == 10, after, f"{result.name}: m is {trace.at('m', after)} in reset")
    ctrl, status, stored = (result.reads(address, reset)[0][2] for address in (CTRL, STATUS, set_address(20)))
    bench.check(ctrl == 0 and status == 0 and stored == 0, after,
                f"{result.name}: registers after reset CTRL {ctrl:#x}, STATUS {status:#x}, SET20 {stored:#x}")
    restart = write_cycle(result, CTRL, START, reset)
    bench.lock_time(result, "warm start after reset", restart, COLD_LIMIT_US)

    # standby requested during calibration
    start = write_cycle(result, CTRL, START, restart + 8)
    request = write_cycle(result, CTRL, START | STANDBY, start)
    wake = write_cycle(result, CTRL, START, request)
    searching = len(set(trace.field("band")[(trace.cycle > start) & (trace.cycle < request)].tolist())) > 1
    bench.check(searching and trace.first("locked", 1, start, request) is None, request,
                f"{result.name}: the standby request did not fall in the band search")
    lock = bench.lock_time(result, "cold lock with standby requested", start, COLD_LIMIT_US)
    stopped = trace.first("run", 0, lock or request)
    bench.check(stopped is not None and stopped < wake, request, f"{result.name}: standby requested during "
                "calibration never stopped the ring")
    status = status_fields(result.reads(STATUS, wake - 8)[0][2])
    bench.check(status["standby"] == 1, wake, f"{result.name}: not in standby before the wake ({status})")
    if stopped is not None and lock is not None:
        say(f"  standby entered {(stopped - request) * plan.T_REF * 1e6:.2f} us after the request, "
            f"{(stopped - lock) * plan.T_REF * 1e6:.2f} us after the lock")
    relock = bench.lock_time(result, "wake after standby during calibration", wake, COLD_LIMIT_US)
    bench.closed_until_lock(result, 0, trace.end, [wake])
    if relock is not None:
        bench.settled(result, "after lock", trace.end - LOCK_WINDOW_CYCLES, trace.end - 1)




SUPPLY_PPM = 507.0             # ring pushing for 1 mV of supply
COOL_PPM = 50000.0             # ring 5% fast after a standby that cooled the die
SHORT_LOCK_CYCLES = 1024       # locked cycles at the new N before stepping away


def case_high_gain(bench, rings):
    ring = rings["high_gain"]
    for n_ratio in (20, 10):
        program = Program()
        program.wait(4)
        program.write(NDIV, n_ratio)
        program.write(CTRL, START)
        program.until("locked", 1, COLD_CYCLES)
        standby_cycle(program, relock=set_relock_kp(stored_set(ring, n_ratio)))
        program.read(CALIBRATION)
        program.read(set_address(n_ratio))
        result = bench.run(f"high_gain_{n_ratio}", ring, program)
        trace = result.trace
        label = f"relock N = {n_ratio}"
        krel = result.reads(CALIBRATION)[-1][2] & 1023
        stored = result.reads(set_address(n_ratio))[-1][2]
        relock = set_relock_kp(stored)
        say(f"  {label}: counted K_rel {krel} ppm, relock step {relock}/8 "
            f"({relock * krel / 16:.1f} ppm plus {krel / 16:.1f} ppm of ripple)")
        bench.check(375 <= krel <= 450, 0, f"{result.name}: counted K_rel {krel} ppm is not at the top of the range")
        bench.check(relock == relock_kp(krel), 0, f"{result.name}: relock step {relock}/8 for K_rel {krel} ppm, "
                    f"expected {relock_kp(krel)}/8")
        wake = wake_writes(result)[0]
        end, cause = bench.freeze(result, label, wake, relock)
        bench.check(cause == "sign change", wake, f"{result.name} {label}: the freeze ended by {cause}", "freeze")
        stale = status_fields(result.reads(STATUS, wake)[0][2])["loss_seen"] == 1
        bench.check(not stale, wake, f"{result.name} {label}: the held set was taken as stale", "stale")
        stop = (end if end is not None else wake) + OBSERVE_CYCLES
        relock_check(bench, result, label, wake, stop)
        bench.reopen_time(result, label, wake, stop)
        lock = trace.first("locked", 1, wake)
        if lock is not None:
            stop = max(stop, lock + LOCK_WINDOW_CYCLES)
            bench.settled(result, label, stop - LOCK_WINDOW_CYCLES, stop)
        bench.closed_until_lock(result, 0, trace.end, [wake])


def case_low_gain(bench, rings):
    ring = rings["low_gain"]
    program = Program()
    program.wait(4)
    program.write(NDIV, 10)
    program.write(CTRL, START)
    program.until("locked", 1, COLD_CYCLES)
    program.wait(LOCK_WINDOW_CYCLES + 16)
    program.read(STATUS)
    program.read(CODES)
    program.read(CALIBRATION)
    result = bench.run("low_gain_10", ring, program)
    trace = result.trace
    start = write_cycle(result, CTRL, START)
    lock = bench.lock_time(result, "cold lock N = 10 with a second band search", start, COLD_SECOND_PASS_US)
    if lock is not None:
        bench.figures["cold_low_gain_10_us"] = (lock - start) * plan.T_REF * 1e6
    bench.check(trace.first("cal_fail", 1, start) is None, start, f"{result.name}: calibration failed")
    codes = result.reads(CODES)[-1][2]
    band, gain = codes & 15, (codes >> 4) & 3
    searched = 0
    for bit in (8, 4, 2, 1):
        if ring.frequency(FIRST_GAIN, searched | bit, SEARCH_CODE) <= 10 * plan.F_REF:
            searched |= bit
    say(f"  first band search at gain code {FIRST_GAIN}: band {searched}; locked at band {band}, gain code {gain}, "
        f"K_rel {result.reads(CALIBRATION)[-1][2] & 1023} ppm")
    bench.check(gain != FIRST_GAIN and band != searched, start, f"{result.name}: band {band} at gain code {gain}, "
                "so the second band search did not move the band")
    bench.closed_until_lock(result, 0, trace.end)
    if lock is not None:
        bench.settled(result, "after lock", trace.end - LOCK_WINDOW_CYCLES, trace.end - 1)


def case_short_lock(bench, rings):
    ring = rings["short_lock"]
    program = Program()
    warm_start(program, ring, 20)
    program.wait(256)
    program.write(NDIV, 18)
    program.until("locked", 0, 64)
    program.until("locked", 1, COLD_CYCLES)
    program.wait(SHORT_LOCK_CYCLES)
    program.read(CALIBRATION)
    program.read(set_address(18))
    program.write(NDIV, 20)
    program.until("locked", 0, 64)
    program.until("locked", 1, STALE_CYCLES)
    program.wait(256)
    program.write(NDIV, 18)
    program.until("locked", 0, 64)
    program.until("locked", 1, STALE_CYCLES)
    program.wait(OBSERVE_CYCLES)
    program.since(freeze_cycles(set_relock_kp(stored_set(ring, 18))) + 64)
    program.read(STATUS)
    result = bench.run("short_lock", ring, program)
    trace = result.trace
    first = write_cycle(result, NDIV, 18)
    away = write_cycle(result, NDIV, 20, first)
    back = write_cycle(result, NDIV, 18, away)
    lock = trace.first("locked", 1, trace.first("locked", 0, first))
    locked_cycles = away - lock if lock is not None else 0
    bench.check(lock is not None and locked_cycles < MEAN_CYCLES, away, f"{result.name}: {locked_cycles} locked "
                "cycles at N = 18 before the step away, not a short lock")
    preset = (result.reads(CALIBRATION)[-1][2] >> 16) & 1023
    stored = result.reads(set_address(18))[-1][2]
    krel = measured_krel(ring, (stored >> 22) & 3)
    exact = stored_set(ring, 18)
    same = (exact >> 22) & 63 == (stored >> 22) & 63
    error = ((stored & 0xFFFF) - (exact & 0xFFFF)) / 64 * krel * 1e6 if same else float("nan")
    say(f"  set of N = 18 after {locked_cycles} locked cycles: word {stored & 0xFFFF} (preset {preset << 6}), "
        f"{error:+.1f} ppm from the exact word at k_P = 0")
    bench.check((stored & 0xFFFF) != preset << 6, away, f"{result.name}: the set of N = 18 still holds the "
                "calibration preset")
    label = "step back to N = 18"
    end, cause = bench.freeze(result, label, back, set_relock_kp(stored))
    bench.check(cause == "sign change", back, f"{result.name} {label}: the freeze ended by {cause}", "freeze")
    stop = min((end if end is not None else back) + OBSERVE_CYCLES, trace.end - 1)
    seconds = relock_check(bench, result, label, back, stop)
    if seconds is not None:
        bench.figures["relock_short_lock_us"] = seconds * 1e6
    bench.reopen_time(result, label, back, stop)
    bench.check(status_fields(result.reads(STATUS)[-1][2])["loss_seen"] == 0, back,
                f"{result.name}: loss_seen set after the steps")
    bench.settled(result, label, stop - LOCK_WINDOW_CYCLES, stop)
    bench.closed_until_lock(result, 0, trace.end, [away, back])


def case_reopen(bench, rings):
    ring = rings["reopen"]
    relock = set_relock_kp(stored_set(ring, 20))
    program = Program()
    warm_start(program, ring, 20)
    standby_cycle(program, relock=relock)
    result = bench.run("reopen", ring, program)
    trace = result.trace
    wake = wake_writes(result)[0]
    label = "standby exit"
    end, cause = bench.freeze(result, label, wake, relock)
    bench.check(cause == "sign change", wake, f"{result.name} {label}: the freeze ended by {cause}", "freeze")
    stop = min(wake + freeze_cycles(relock) + OBSERVE_CYCLES, trace.end - 1)
    bench.reopen_time(result, label, wake, stop)
    relock_check(bench, result, label, wake, stop)
    bench.check(status_fields(result.reads(STATUS, wake)[0][2])["loss_seen"] == 0, wake,
                f"{result.name}: loss_seen set after the wake")
    bench.settled(result, label, stop - LOCK_WINDOW_CYCLES, stop)
    bench.closed_until_lock(result, 0, trace.end, [wake])


def case_stale(bench, rings):
    ring = rings["stale"]
    program = Program()
    warm_start(program, ring, 20)
    stages = [Stage(), Stage(drift_ppm=-SUPPLY_PPM), Stage(drift_ppm=COOL_PPM)]
    standby_cycle(program, stage=1, observe=SETTLE_CYCLES)
    standby_cycle(program, stage=2, observe=SETTLE_CYCLES)
    result = bench.run("stale", ring, program, stages)
    trace = result.trace
    wakes = wake_writes(result)
    for (label, opens), wake in zip((("supply 1 mV low", True), ("ring 5% fast", False)), wakes):
        held_band = trace.at("band", wake)
        moved = np.flatnonzero((trace.cycle > wake) & (trace.field("band") != held_band))
        if not bench.check(moved.size > 0, wake, f"{result.name} {label}: no band search after the wake"):
            continue
        stale = int(trace.cycle[moved[0]])
        status = status_fields(result.reads(STATUS, wake)[0][2])
        bench.check(status["loss_seen"] == 1, wake, f"{result.name} {label}: loss_seen not set")
        lock = bench.lock_time(result, label, stale, COLD_LIMIT_US)
        stop = lock if lock is not None else trace.end
        opened = trace.first("clkout_en", 1, wake, stop)
        if opens:
            closed = trace.first("clkout_en", 0, opened, stop) if opened is not None else None
            say(f"  {label}: clkout_en {'never opened' if opened is None else f'open from cycle {opened} to {closed}'}"
                f", band search from cycle {stale} ({(stale - wake) * plan.T_REF * 1e6:.2f} us after the wake)")
            bench.check(opened is None or (closed is not None and closed <= stale), stale,
                        f"{result.name} {label}: clkout_en still high when the band search began")
            if opened is not None:
                bench.open_error(result, label, wake, stale, CHECK_PPM)
        else:
            say(f"  {label}: band search from cycle {stale} ({(stale - wake) * plan.T_REF * 1e6:.2f} us after the wake)")
            bench.check(opened is None, opened or wake, f"{result.name} {label}: clkout_en opened on a ring 5% fast")
        if lock is not None:
            end = min(lock + SETTLE_CYCLES, trace.end - 1)
            bench.settled(result, label, end - LOCK_WINDOW_CYCLES, end)
    bench.closed_until_lock(result, 0, trace.end, wakes)


CASES = [
    (1, "cold lock at N = 20 and N = 10", case_cold_lock),
    (2, "calibration failure", case_calibration_failure),
    (3, "standby and relock, restart phase varied", case_standby),
    (4, "held word 60 and 500 ppm off", case_held_offset),
    (5, "N step from a stored set and with none", case_n_step),
    (6, "step to an uncalibrated N", case_uncalibrated),
    (7, "frequency jump while locked", case_frequency_jump),
    (8, "reset in standby, standby during calibration", case_reset_and_standby),
    (9, "relock on a high-gain ring at N = 20 and N = 10", case_high_gain),
    (10, "calibration through a second band search", case_low_gain),
    (11, "N step after a short lock", case_short_lock),
    (12, "reopening time after a standby exit", case_reopen),
    (13, "stale held sets after standby", case_stale),
]


# ----------------------------------------------------------------------------
# Reset test and main
# ----------------------------------------------------------------------------

def reset_test(folder):
    """Icarus reset test of the whole logic; returns its reset_unknown count."""
    if not RESET_TB.exists():
        raise FileNotFoundError(f"{RESET_TB} is missing")
    image = Path(folder) / "pll_ctrl_reset_tb.vvp"
    sources = [str(path) for path in RESET_RTL]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *sources, str(RESET_TB)],
                   check=True, cwd=ROOT)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (Path(folder) / "pll_ctrl_reset_tb.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^\s*reset_unknown\s*=\s*(\d+)\s*$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or len(found) != 1:
        raise ValueError(f"the reset test ended with code {done.returncode} and printed reset_unknown "
                         f"{len(found)} times; see {folder}/pll_ctrl_reset_tb.log")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=None, help="run folder, when not run by signoff")
    parser.add_argument("--case", type=int, action="append", help="run only these case numbers")
    args = parser.parse_args(argv)

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "runs")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for needed in (LIBRARY, RING_MODEL):
        if not needed.exists():
            raise FileNotFoundError(f"{needed} is missing: run make logic-build first")
    rings = {name: load_ring(CASE_FOLDER / f"logic_{name}.toml") for name in RINGS}

    listed = load_misses(MISSES)
    for (number, key), reason in sorted(listed.items()):
        say(f"listed miss: case {number} check {key}: {reason}")
    bench = Bench(folder, listed=listed)
    for number, title, function in CASES:
        if args.case and number not in args.case:
            continue
        bench.case = number
        say(f"case {number}: {title}")
        try:
            function(bench, rings)
        except CaseStopped:
            continue
        except (ngspice.SimulationError, measure.MeasurementError, rawfile.RawFileError, ValueError,
                IndexError) as error:
            bench.errors.append((number, str(error)))
            say(f"ERROR case {number}: {error}")
            continue
        bench.cases_done += 1

    unknown = reset_test(folder)
    microseconds = bench.simulated * 1e6
    colds = [value for name, value in bench.figures.items() if name.startswith("cold_")]
    if colds:
        bench.figures["cold_worst_us"] = max(colds)
    for name, value in sorted(bench.figures.items()):
        say(f"{name} = {value:.3f}")
    say(f"cpu_s = {bench.cpu:.1f}")
    if microseconds > 0:
        say(f"cpu_per_us = {bench.cpu / microseconds:.3f}")
        say(f"simulated_us = {microseconds:.1f}")
    say(f"failures = {len(bench.failures)}")
    say(f"misses = {len(bench.misses)}")
    say(f"cases = {bench.cases_done}")
    say(f"reset_unknown = {unknown}")
    for number, cycle, text in bench.failures:
        say(f"failed: case {number} cycle {cycle}: {text}")
    for number, key, cycle, text in bench.misses:
        say(f"listed miss: case {number} cycle {cycle}: {text} ({listed[(number, key)]})")
    seen = {(number, key) for number, key, _, _ in bench.misses}
    for number, key in sorted(set(listed) - seen):
        if not args.case or number in args.case:
            say(f"listed miss not seen: case {number} check {key}")
    if bench.errors:
        for number, text in bench.errors:
            say(f"bench error: case {number}: {text}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FileNotFoundError, subprocess.CalledProcessError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
