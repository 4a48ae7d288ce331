# ============================================================================
# dacbench.py  Integral DAC bench: carries under mismatch, bias kicks
# ============================================================================
"""DAC linearity over threshold-mismatch seeds, and the bias disturbance of code steps.

Run by signoff as the command bench dac, or by hand as
`python3 -m flotik.dacbench --corner ss [--seeds N] [--no-steps]`.
"""

import argparse
import math
import re
import time
import zlib
from pathlib import Path

import numpy as np

from flotik import corner as corners
from flotik import loopdeck, ngspice, plan
from flotik.corner import ROOT
from flotik.loopbench import run_command
from flotik.measure import MeasurementError

CELLS = ("bias", "cp", "dac", "lpf", "vtoi", "ring_cell", "ring_replica")
TOP_CODE = 1023
# The unary carries and the two largest binary carries. Every other carry
# of bits 5 and 6 swaps the same sources as 32 or 64 at another vctl.
CARRIES = (32, 64, 128, 256, 384, 512, 640, 768, 896)

# The loop's own pump setting while the DAC runs: the design kp, steered
# to the dump as after a down decision.
KP_CODE = 10

# ----------------------------------------------------------------------------
# Pin drivers
# ----------------------------------------------------------------------------
# The DAC bits leave one register on one reference edge. With no flow run
# yet, the flops' clock-to-output spread is taken as 1 ps a bit, d0 first
# and d9 last (9 ps in all), which makes the 511 to 512 carry dip before it
# rises. The pin drivers are those of every other control pin.
SKEW_PER_BIT = 1e-12

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
STEP_AT = 2e-9
READ_AFTER = 20e-9
STEP_STOP = STEP_AT + READ_AFTER + 0.5e-9
STEP_MAX_STEP = 50e-12
STEPS = {                      # name: (from code, to code)
    "step": (0, TOP_CODE),
    "carry": (511, 512),
    "settle": (0, 512),
}
# Ring frequency against its tail current, from the DC sensitivity runs
# of bias moves (12,000 ppm for 1.6% at tt, 7,000 for 1.0% at ss)
FREQ_PER_CURRENT = 0.75
# The load copy stands for the ring cell's tail reference at gain code 3
REFERENCE_DEVICES = ("Nref_fix", "Nref_ctl", "Nref_g0", "Nref_g1", "Nfold_diode")

MISMATCH_RUNS = 30
DNL_AGREEMENT = 0.01           # LSB, a seed's run with and without the pump and vtoi


def say(text):
    print(text, flush=True)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

DEVICE = re.compile(r"^\s*N\S*\s", re.IGNORECASE)
LENGTH = re.compile(r"\bl=([0-9.eE+-]+)([a-zA-Z]*)")
FINS = re.compile(r"\bnfin=(\d+)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def length_metres(text):
    match = LENGTH.search(text)
    if not match:
        raise ValueError(f"no length in '{text.strip()}'")
    unit = match.group(2).lower()
    if unit not in SCALE:
        raise ValueError(f"length unit '{unit}' in '{text.strip()}'")
    return float(match.group(1)) * SCALE[unit]


def with_mismatch(netlist, seed, sigma_vt1):
    """The netlist with a drawn threshold offset on every FinFET, in file order.

    Each device gets sigma_vt1 / sqrt(nfin l / 20 nm), drawn from a
    generator seeded with the seed and the device's subcircuit and name, so
    a device keeps its draw when other devices are added or removed.
    """
    lines = []
    block = ""
    for line in netlist.splitlines():
        opening = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if opening:
            block = opening.group(1).lower()
        if DEVICE.match(line):
            device = line.split()[0].lower()
            generator = np.random.default_rng([seed, zlib.crc32(f"{block}/{device}".encode())])
            body, comment = (line.split(";", 1) + [""])[:2]
            fins = FINS.search(body)
            if not fins:
                raise ValueError(f"no nfin in '{line.strip()}'")
            area = int(fins.group(1)) * length_metres(body) / 20e-9
            offset = generator.normal(0.0, sigma_vt1 / math.sqrt(area))
            line = f"{body.rstrip()} delvtrand={offset:.6e}" + (f" ;{comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

def code_bits(code):
    return dict(zip(loopdeck._code_names("d", 10), loopdeck.bits(code, 10)))


def static_pins(vdd, pins):
    """Pins held behind 100 ohm."""
    lines = []
    for name, level in pins.items():
        lines += [f"v{name}_src {name}_src 0 {level * vdd:.6g}",
                  f"r{name}_src {name}_src {name} {plan.REF_SOURCE_OHMS}"]
    return lines


def dac_pins_step(vdd, start, stop, at):
    """DAC pins stepping from one code to another, bit k SKEW_PER_BIT later than bit k - 1."""
    lines = []
    before, after = code_bits(start), code_bits(stop)
    for index, name in enumerate(reversed(list(before))):
        edge = at + index * SKEW_PER_BIT
        low, high = before[name] * vdd, after[name] * vdd
        points = ["0 %.6g" % low, f"{edge:.6e} {low:.6g}", f"{edge + plan.REF_EDGE:.6e} {high:.6g}"]
        lines += [*loopdeck._pwl(name, points), *loopdeck._through_inverters(name)]
    return lines


def blocks(ring=False, load=True):
    """The control path as pll.sp wires it, the ring in standby as the load of vbn and vbc.

    Without load the pump and vtoi are left out, so only the bias, DAC and
    loop filter remain.
    """
    kp = " ".join(loopdeck._code_names("kp", 6))
    dac = " ".join(loopdeck._code_names("d", 10))
    lines = [
        "xbias vdd 0 en vbn vbp bias",
        f"xdac  vdd 0 en vbp {dac} vctl dac",
        "xlpf  0 vctl dump lpf",
    ]
    if load:
        lines += [f"xcp   vdd 0 run vbp {kp} up upb vctl dump cp", "xvtoi vdd 0 en vbn vctl vbc vtoi"]
    if ring:
        lines += ["xring vdd 0 en ring_en vbn vbc b3 b2 b1 b0 g1 g0 ringp ringn ring",
                  "xcopy vmeter 0 vbn vbc ring_reference_copy"]
    lines += [f"c{net} {net} 0 {{2f*cscale*wire}}" for net in ("vctl", "vbn", "vbp") + (("vbc",) if load else ())]
    nets = ["dump", "en", *loopdeck._code_names("d", 10)]
    if load:
        nets += ["up", "upb", "run", *loopdeck._code_names("kp", 6)]
    if ring:
        nets += ["ringp", "ringn", "ring_en", *loopdeck._code_names("b", 4), *loopdeck._code_names("g", 2)]
    lines += [f"c{net} {net} 0 {{1f*cscale*wire}}" for net in nets]
    return lines


def head(corner, title, netlist, ring=False):
    parts = [netlist] + ([ROOT / "spice" / "ring.sp"] if ring else [])
    text = loopdeck._head(corner, title, parts)
    if ring:
        text += "\n".join(reference_copy(Path(netlist).read_text()) + ["vmeter vmeter 0 {vdd}", ""])
    return text


def reference_copy(netlist):
    """A copy of one ring cell's tail reference at gain code 3, its diode on its own supply."""
    cell = re.search(r"(?ims)^\.subckt\s+ring_cell\b.*?^\.ends", netlist)
    if not cell:
        raise ValueError("the netlist holds no ring_cell")
    body = cell.group(0)
    params = re.findall(r"(?im)^\.param\s.*$", body)
    found = {}
    for line in body.splitlines():
        tokens = line.split(";")[0].split()
        if tokens and tokens[0] in REFERENCE_DEVICES:
            found[tokens[0]] = " ".join(tokens[5:])
    missing = [name for name in REFERENCE_DEVICES if name not in found]
    if missing:
        raise ValueError(f"ring_cell has no {', '.join(missing)}")
    return [
        ".subckt ring_reference_copy vmeter vss vbn vbc",
        *(line.split(";")[0] for line in params),
        f"Nfix  sum vbn vss vss {found['Nref_fix']}",
        f"Nctl  sum vbc vss vss {found['Nref_ctl']}",
        f"Ng0   sum vbc vss vss {found['Nref_g0']}",
        f"Ng1   sum vbc vss vss {found['Nref_g1']}",
        f"Ndiode sum sum vmeter vmeter {found['Nfold_diode']}",
        "Csum sum vss {0.15f*cscale*wire}",
        ".ends ring_reference_copy",
    ]


# ----------------------------------------------------------------------------
# Operating-point runs
# ----------------------------------------------------------------------------
# Every point is its own operating point, with the pin sources following
# one index source through tables (ngspice.operating_points). The nominal
# devices are solved by stepping with the pump and vtoi on vctl, and every
# seed starts from that solution at the same point without them, since
# they make a point four times dearer. The worst seed is rerun with the
# full load from its own solution, the pump's and vtoi's nodes from the
# nominal one.


def indexed_pins(vdd, settings, driven=None):
    """Pin sources that take settings[i][pin] (0 or 1) while the source vindex is at i.

    The driven pins (the DAC bits unless named) go through the two-inverter
    driver, the other pins straight behind 100 ohm. vindex itself is set by
    each point (index_line).
    """
    driven = set(loopdeck._code_names("d", 10) if driven is None else driven)
    lines = []
    for pin in settings[0]:
        levels = [point[pin] * vdd for point in settings]
        if len(set(levels)) == 1:
            table = f"{levels[0]:.6g}"
        else:
            table = "pwl(v(index), " + ", ".join(f"{index}, {level:.6g}" for index, level in enumerate(levels)) + ")"
        lines.append(f"b{pin}_src {pin}_src 0 v = {table}")
        if pin in driven:
            lines += loopdeck._through_inverters(pin)
        else:
            lines.append(f"r{pin}_src {pin}_src {pin} {plan.REF_SOURCE_OHMS}")
    return lines


def index_line(index):
    return [f"vindex index 0 {index}"]


def dac_settings(codes, extra=None):
    settings = []
    for code in codes:
        point = dict(extra or {})
        point.update(code_bits(code))
        settings.append(point)
    return settings


def control_settings(ring=False, load=True):
    """en and run high, kp at the design value, the pump steered to the dump."""
    pins = {"en": 1}
    if load:
        pins.update({"run": 1, "up": 0, "upb": 1})
        pins.update(zip(loopdeck._code_names("kp", 6), loopdeck.bits(KP_CODE, 6)))
    if ring:
        pins["ring_en"] = 0
        pins.update(zip(loopdeck._code_names("b", 4), loopdeck.bits(11, 4)))
        pins.update(zip(loopdeck._code_names("g", 2), loopdeck.bits(3, 2)))
    return pins


def dnl_body(corner, netlist, codes, load=True):
    settings = dac_settings(codes, control_settings(load=load))
    lines = [head(corner, "DAC carries at operating points", netlist)]
    return "\n".join(lines + indexed_pins(corner.vdd, settings) + blocks(load=load)) + "\n"


def merged_starts(*sources):
    """Start of each label from its node voltages in the sources, a later source overriding an earlier one."""
    starts = {}
    for source in sources:
        for label, nodes in source.items():
            starts.setdefault(label, {}).update(nodes)
    return starts


def cut_starts(starts, nodes):
    """The starts with only the nodes that each label's circuit has."""
    return {label: {node: volts for node, volts in start.items() if node in nodes.get(label, ())}
            for label, start in starts.items()}


class SeedStarts:
    """Starts of the seeds' points from the nominal solution of the fully loaded circuit.

    The unloaded circuit lacks the pump's and vtoi's nodes. The first seed
    starts from the whole nominal solution, and ngspice ignores the nodes it
    lacks, so its own solutions give the node list that later seeds are cut
    to. A loaded rerun starts from the seed's own solution, with vtoi's and
    the pump's nodes taken from the nominal one.
    """

    def __init__(self, nominal):
        self.nominal = nominal
        self.nodes = None
        self.solutions = {}

    def unloaded(self):
        return self.nominal if self.nodes is None else cut_starts(self.nominal, self.nodes)

    def record(self, seed, solutions):
        self.solutions[seed] = solutions
        if self.nodes is None:
            self.nodes = {label: set(nodes) for label, nodes in solutions.items()}

    def loaded(self, seed):
        return merged_starts(self.nominal, self.solutions[seed])


def point_lines(labels, subset=None):
    """The index line of each label, or of a subset of the labels, at its place in the whole list."""
    return {label: index_line(index) for index, label in enumerate(labels) if subset is None or label in subset}


def solve(body, labels, vectors, folder, name, starts=None, subset=None):
    """Operating points of the labelled indices, or of a subset of the labels, with a line of what they took.

    Every point also prints its own index, which must be the one its label
    was given, so a point can never report another point's circuit.
    """
    points = point_lines(labels, subset)
    found = ngspice.operating_points(body, points, {**vectors, "index": "v(index)"}, folder, name, starts)
    check_indices(found.values, labels, name)
    for values in found.values.values():
        del values["index"]
    say(f"{name}: {len(points)} points, {len(found.rescued)} by stepping, {found.cpu_seconds:.1f} s")
    return found


def check_indices(values, labels, name="run"):
    """Each label's printed index against its place in labels."""
    for label, printed in values.items():
        expected = labels.index(label)
        if abs(printed["index"] - expected) > 1e-6:
            raise MeasurementError(f"{name}: point {label} ran at index {printed['index']:g}, not {expected}")


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def dnl_codes(carries=CARRIES):
    codes = [0]
    for carry in carries:
        codes += [carry - 1, carry]
    return codes + [TOP_CODE]


def carry_dnl(vctl, carries=CARRIES):
    """Step at each carry less one end-point LSB, in LSB."""
    if vctl.get(0) is None or vctl.get(TOP_CODE) is None:
        raise MeasurementError("the end points are missing")
    lsb = (vctl[TOP_CODE] - vctl[0]) / TOP_CODE
    if not lsb > 0:
        raise MeasurementError(f"the DAC does not rise: {lsb:.4g} V a code")
    steps = {}
    for carry in carries:
        if carry - 1 not in vctl or carry not in vctl:
            raise MeasurementError(f"code {carry - 1} or {carry} is missing")
        steps[carry] = (vctl[carry] - vctl[carry - 1]) / lsb - 1
    return steps, lsb


def worst(figures):
    """Key and value of the largest magnitude; the first of equals."""
    if not figures:
        raise MeasurementError("nothing to judge")
    key = max(figures, key=lambda item: abs(figures[item]))
    return key, figures[key]


def seed_dnl(corner, netlist_text, seed, folder, carries=CARRIES, load=False, starts=None):
    """Carry steps of one seed, seed 0 with no offsets; without load the pump and vtoi are left off vctl.

    starts maps each point's label to the node voltages it starts from.
    Returns the steps, the LSB and the operating points.
    """
    codes = dnl_codes(carries)
    path = Path(folder) / f"cells_seed{seed}.spice"
    path.write_text(with_mismatch(netlist_text, seed, corner.params["sigma_vt1"] if seed else 0.0))
    name = f"dnl_seed{seed}" + ("_load" if load else "")
    labels = [f"c{code}" for code in codes]
    points = solve(dnl_body(corner, path, codes, load=load), labels, {"vctl": "v(vctl)"}, folder, name, starts)
    steps, lsb = carry_dnl({code: points.values[f"c{code}"]["vctl"] for code in codes}, carries)
    return steps, lsb, points


# ----------------------------------------------------------------------------
# Steps on the bias lines
# ----------------------------------------------------------------------------

STEP_SAVES = ("v(vctl)", "v(vbn)", "v(vbp)", "v(vbc)", "i(vmeter)")


def step_deck(corner, start, stop, start_nodes=None):
    """A code step; start_nodes, the operating point of the start code, seeds the transient's own."""
    vdd = corner.vdd
    lines = [head(corner, f"DAC step {start} to {stop}", corner.netlist, ring=True)]
    lines += static_pins(vdd, control_settings(ring=True)) + dac_pins_step(vdd, start, stop, STEP_AT) + blocks(ring=True)
    lines += [f".nodeset v({node})={volts:.12g}" for node, volts in (start_nodes or {}).items() if node != "index"]
    lines += ["", ".options method=trap klu",
              f".tran 1p {STEP_STOP:.6e} 0 {STEP_MAX_STEP:.3e}",
              ".save " + " ".join(STEP_SAVES), ".end"]
    return "\n".join(lines) + "\n"


FINAL_VECTORS = {"vctl": "v(vctl)", "vbn": "v(vbn)", "vbp": "v(vbp)", "ring": "-i(vmeter)"}


def final_body(corner, codes):
    """The step decks' circuit at each code, for its settled values."""
    settings = dac_settings(codes, control_settings(ring=True))
    lines = [head(corner, "DAC step end points", corner.netlist, ring=True)]
    return "\n".join(lines + indexed_pins(corner.vdd, settings) + blocks(ring=True)) + "\n"


def sample(time_axis, values, at):
    if at > time_axis[-1] or at < time_axis[0]:
        raise MeasurementError(f"no sample at {at:.4g} s")
    return float(np.interp(at, time_axis, values))


def step_figures(time_axis, signals, before, after, at=STEP_AT, read=READ_AFTER):
    """Disturbance READ_AFTER past the step against the settled values after it.

    before and after hold the operating points of the two codes (vctl, vbn,
    vbp, ring). The run must start at the first, which checks that the deck
    and the operating points describe one circuit.
    """
    start = {"vctl": signals["v(vctl)"][0], "vbn": signals["v(vbn)"][0], "ring": -signals["i(vmeter)"][0]}
    for name, value in start.items():
        scale = max(abs(before[name]), 1e-6)
        if abs(value - before[name]) > 1e-3 * scale:
            raise MeasurementError(f"{name} starts at {value:.6g}, the operating point gives {before[name]:.6g}")
    moment = at + read
    ring = -sample(time_axis, signals["i(vmeter)"], moment)
    vctl = sample(time_axis, signals["v(vctl)"], moment)
    return {
        "ring_ppm": (ring / after["ring"] - 1) * 1e6 * FREQ_PER_CURRENT,
        "current_ppm": (ring / after["ring"] - 1) * 1e6,
        "vbn_uv": (sample(time_axis, signals["v(vbn)"], moment) - after["vbn"]) * 1e6,
        "vbp_uv": (sample(time_axis, signals["v(vbp)"], moment) - after["vbp"]) * 1e6,
        "vctl_ppm": (vctl / after["vctl"] - 1) * 1e6,
    }


def extra_charge(time_axis, vctl, start, final, lsb, rc, at=STEP_AT, read=READ_AFTER):
    """Charge the DAC gave beyond an ideal step, in codes held for one reference period.

    The DAC current into R_F and C_F is v/R + C dv/dt, so against a current
    that steps to its final value at the step the excess is the area of
    v - final plus R C times the rise, which is zero for a clean step.
    """
    window = (time_axis >= at) & (time_axis <= at + read)
    if window.sum() < 3:
        raise MeasurementError("too few points after the step")
    times, values = time_axis[window], vctl[window]
    area = float(np.sum((final - (values[1:] + values[:-1]) / 2) * np.diff(times)))
    return (rc * (final - start) - area) / (lsb * plan.T_REF)


def filter_rc(netlist, corner):
    """R_F C_F of the lpf cell, from its Rfilter and Cfilter lines at the corner."""
    cell = re.search(r"(?ims)^\.subckt\s+lpf\b.*?^\.ends", netlist)
    found = {}
    for name, unit, scale in (("Rfilter", "k", corner.rscale), ("Cfilter", "f", corner.cscale)):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+){unit}\*[rc]scale\}}", cell.group(0) if cell else "")
        if not match:
            raise ValueError(f"no {name} in the lpf cell")
        found[name] = float(match.group(1)) * (1e3 if unit == "k" else 1e-15) * scale
    return found["Rfilter"] * found["Cfilter"]


def run_steps(corner, folder, nominal=None):
    """Figures of every step, and their CPU time.

    The ring's nodes of every end point start from code 0's solution, and
    the others from nominal, the carries' solutions at the same code, when
    given. The step runs' own operating points start from the end points.
    """
    codes = sorted({code for pair in STEPS.values() for code in pair})
    body = final_body(corner, codes)
    labels = [f"c{code}" for code in codes]
    first = solve(body, labels, FINAL_VECTORS, folder, "steps_op_first", subset=labels[:1])
    ring = {label: first.solutions[labels[0]] for label in labels[1:]}
    carries = {label: nodes for label, nodes in (nominal or {}).items() if label in labels}
    starts = {label: {node: volts for node, volts in nodes.items() if node != "index"}
              for label, nodes in merged_starts(ring, carries).items()}
    rest = solve(body, labels, FINAL_VECTORS, folder, "steps_op", starts, subset=labels[1:])
    finals = ngspice.joined_points(first, rest)
    settled = {code: finals.values[f"c{code}"] for code in codes}
    cpu = finals.cpu_seconds
    lsb = (settled[TOP_CODE]["vctl"] - settled[0]["vctl"]) / TOP_CODE
    rc = filter_rc(Path(corner.netlist).read_text(), corner)
    results = {}
    for name, (start, stop) in STEPS.items():
        deck = step_deck(corner, start, stop, finals.solutions[f"c{start}"])
        run = ngspice.run(deck, folder, f"step_{name}", STEP_STOP)
        cpu += run.cpu_seconds
        signals = {key: run[key] for key in STEP_SAVES}
        results[name] = step_figures(run.time, signals, settled[start], settled[stop])
        results[name]["charge_codes"] = extra_charge(run.time, signals["v(vctl)"], settled[start]["vctl"],
                                                  settled[stop]["vctl"], lsb, rc)
    return results, cpu


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def confirm_worst(per_seed, rerun, tolerance):
    """The worst seed as rerun with the full load, checked against its first run.

    per_seed maps a seed to (where, value) of its first run, and rerun(seed)
    gives (where, value, cpu) with the full load. Seeds are rerun from the
    worst down until a rerun agrees with its first run within tolerance; a
    seed whose rerun disagrees keeps its rerun value, since a first run can
    settle on a wrong operating point (seed 15 at tt put the kp = 10 point
    of the pump bench at the kp = 14 level). The figure is the largest of
    the reruns, and every seed below the agreeing one is no larger.
    """
    reruns, cpu = {}, 0.0
    for seed in sorted(per_seed, key=lambda item: -abs(per_seed[item][1])):
        where, value, seconds = rerun(seed)
        cpu += seconds
        reruns[seed] = (where, value)
        if abs(abs(value) - abs(per_seed[seed][1])) <= tolerance:
            break
    else:
        raise MeasurementError("no rerun agreed with its first run")
    seed = max(reruns, key=lambda item: abs(reruns[item][1]))
    return seed, reruns[seed], len(reruns), cpu


def seed_figures(corner, netlist_text, seeds):
    """Worst carry over the seeds, the worst seed rerun with the pump and vtoi on vctl."""
    steps, _, nominal_points = seed_dnl(corner, netlist_text, 0, corner.folder, load=True)
    cpu = nominal_points.cpu_seconds
    nominal = worst(steps)
    say(f"nominal devices: worst step at {nominal[0]}, {nominal[1]:+.4f} LSB")
    per_seed, starts = {}, SeedStarts(nominal_points.solutions)
    for seed in range(1, seeds + 1):
        steps, lsb, points = seed_dnl(corner, netlist_text, seed, corner.folder, starts=starts.unloaded())
        cpu += points.cpu_seconds
        starts.record(seed, points.solutions)
        carry, value = worst(steps)
        per_seed[seed] = (carry, value)
        say(f"seed {seed}: worst step at {carry}, {value:+.4f} LSB")

    def rerun(seed):
        steps, lsb, points = seed_dnl(corner, netlist_text, seed, corner.folder, load=True,
                                      starts=starts.loaded(seed))
        return (*worst(steps), points.cpu_seconds)

    seed, (carry, value), reruns, seconds = confirm_worst(per_seed, rerun, DNL_AGREEMENT)
    cpu += seconds
    return cpu, {"dnl_lsb": abs(value), "dnl_seed": seed, "dnl_code": carry,
                 "dnl_unloaded_lsb": abs(per_seed[seed][1]), "dnl_reruns": reruns,
                 "dnl_nominal_lsb": abs(nominal[1]), "dnl_nominal_code": nominal[0],
                 "lsb_uv": lsb * 1e6}, nominal_points.solutions


def bench_corner(args, cells=CELLS):
    corner = corners.from_environment()
    if corner is None:
        folder = ROOT / "build" / "dac" / (args.folder or args.corner)
        corner = corners.from_limits(args.corner, folder, cells=cells)
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="corner of the limits file, when not run by signoff")
    parser.add_argument("--folder", help="run folder under build/dac, when not run by signoff")
    parser.add_argument("--seeds", type=int, help="seeds 1 to N in place of the corner's mismatch_runs")
    parser.add_argument("--no-steps", action="store_true", help="leave out the step runs")
    parser.add_argument("--no-dnl", action="store_true", help="leave out the mismatch seeds")
    args = parser.parse_args(argv)
    corner = bench_corner(args)
    seeds = args.seeds or int(corner.params["mismatch_runs"])
    netlist_text = Path(corner.netlist).read_text()

    started = time.process_time()
    cpu = 0.0
    figures = {}
    nominal = None
    if not args.no_dnl:
        seconds, found, nominal = seed_figures(corner, netlist_text, seeds)
        cpu += seconds
        figures.update(found)

    if not args.no_steps:
        results, seconds = run_steps(corner, corner.folder, nominal)
        cpu += seconds
        figures.update({
            "step_ppm": results["step"]["ring_ppm"],
            "step_vbn_uv": results["step"]["vbn_uv"],
            "carry_ppm": results["carry"]["ring_ppm"],
            "carry_vbn_uv": results["carry"]["vbn_uv"],
            "carry_charge_codes": results["carry"]["charge_codes"],
            "settle_ppm": results["settle"]["vctl_ppm"],
            "settle_vbp_uv": results["settle"]["vbp_uv"],
        })
    figures["cpu_s"] = cpu + time.process_time() - started
    for name, value in figures.items():
        say(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    run_command(main, "dac bench")
