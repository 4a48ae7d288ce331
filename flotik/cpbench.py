# ============================================================================
# cpbench.py  Proportional step against the DAC step under mismatch
# ============================================================================
"""Pump current steered to vctl over kp and vctl, in DAC units, over threshold-mismatch seeds.

Run by signoff as the command bench cp, or by hand as
`python3 -m flotik.cpbench --corner ss [--seeds N]`.
"""

import argparse
import time
from pathlib import Path

from flotik import corner as corners
from flotik import dacbench, loopdeck
from flotik.corner import ROOT
from flotik.dacbench import say
from flotik.loopbench import run_command
from flotik.measure import MeasurementError

CELLS = ("bias", "cp", "dac", "lpf", "vtoi")

# vctl at both ends of the control range, with the pump's step on top.
# The middle of the range fell between the ends at nominal devices, so it
# is left out.
CODES = (0, 1023)
# The calibration measures the DAC step between a quarter and three
# quarters of full scale, so the pump is held to that step.
CAL_CODES = (256, 768)
# The relock step, both ends of the calibrated range (K_rel 450 and
# 200 ppm a code) and its middle, and the top acquisition gear
KP_CODES = (3, 6, 10, 14, 56)
REFERENCE_KP = 10
AGREEMENT = 0.1                # percentage points, a seed's run with and without vtoi


def point_settings(codes=CODES, kp_codes=KP_CODES):
    """Labelled pin settings: the pump on the dump at every code, then steered to vctl at each kp."""
    labels, settings = [], []

    def add(code, kp, up):
        point = {"en": 1, "run": 1, "up": up, "upb": 1 - up}
        point.update(zip(loopdeck._code_names("kp", 6), loopdeck.bits(kp, 6)))
        point.update(dacbench.code_bits(code))
        labels.append(label(code, kp, up))
        settings.append(point)

    for code in sorted(set(codes) | set(CAL_CODES)):
        add(code, REFERENCE_KP, 0)
    for code in codes:
        for kp in kp_codes:
            add(code, kp, 1)
    return labels, settings


def label(code, kp, up):
    return f"c{code}_k{kp}_u{up}"


def blocks(load):
    """bias, DAC, pump and loop filter as pll.sp wires them; with load also vtoi on vctl."""
    kp = " ".join(loopdeck._code_names("kp", 6))
    dac = " ".join(loopdeck._code_names("d", 10))
    lines = [
        "xbias vdd 0 en vbn vbp bias",
        f"xcp   vdd 0 run vbp {kp} up upb vctl dump cp",
        f"xdac  vdd 0 en vbp {dac} vctl dac",
        "xlpf  0 vctl dump lpf",
    ]
    nets = ["vctl", "vbn", "vbp"]
    if load:
        lines.append("xvtoi vdd 0 en vbn vctl vbc vtoi")
        nets.append("vbc")
    lines += [f"c{net} {net} 0 {{2f*cscale*wire}}" for net in nets]
    others = ["dump", "up", "upb", "en", "run", *loopdeck._code_names("kp", 6), *loopdeck._code_names("d", 10)]
    return lines + [f"c{net} {net} 0 {{1f*cscale*wire}}" for net in others]


def body(corner, netlist, load):
    _, settings = point_settings()
    driven = loopdeck._code_names("d", 10) + ["up", "upb"]
    lines = [loopdeck._head(corner, "pump against the DAC step", [netlist])]
    return "\n".join(lines + dacbench.indexed_pins(corner.vdd, settings, driven) + blocks(load)) + "\n"


def ratio_errors(vctl, codes=CODES, kp_codes=KP_CODES):
    """Steered step over kp/8 calibration DAC steps, less one, in percent, for each (code, kp)."""
    try:
        low, high = (vctl[label(code, REFERENCE_KP, 0)] for code in CAL_CODES)
    except KeyError as missing:
        raise MeasurementError(f"no calibration point {missing}") from None
    step = (high - low) / (CAL_CODES[1] - CAL_CODES[0])
    if not step > 0:
        raise MeasurementError(f"the DAC does not rise: {step:.4g} V a code")
    errors = {}
    for code in codes:
        for kp in kp_codes:
            try:
                steered = vctl[label(code, kp, 1)] - vctl[label(code, REFERENCE_KP, 0)]
            except KeyError as missing:
                raise MeasurementError(f"no point {missing}") from None
            errors[code, kp] = (steered / (kp / 8 * step) - 1) * 100
    return errors, step


def seed_errors(corner, netlist_text, seed, folder, load=False, starts=None):
    """Ratio errors of one seed, seed 0 with no offsets, and its operating points."""
    path = Path(folder) / f"cells_seed{seed}.spice"
    path.write_text(dacbench.with_mismatch(netlist_text, seed, corner.params["sigma_vt1"] if seed else 0.0))
    labels, _ = point_settings()
    name = f"cp_seed{seed}" + ("_load" if load else "")
    points = dacbench.solve(body(corner, path, load), labels, {"vctl": "v(vctl)"}, folder, name, starts)
    errors, step = ratio_errors({label: points.values[label]["vctl"] for label in labels})
    return errors, step, points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="corner of the limits file, when not run by signoff")
    parser.add_argument("--folder", help="run folder under build/cp, when not run by signoff")
    parser.add_argument("--seeds", type=int, help="seeds 1 to N in place of the corner's mismatch_runs")
    args = parser.parse_args(argv)
    corner = corners.from_environment()
    if corner is None:
        folder = ROOT / "build" / "cp" / (args.folder or args.corner)
        corner = corners.from_limits(args.corner, folder, cells=CELLS)
    seeds = args.seeds or int(corner.params["mismatch_runs"])
    netlist_text = Path(corner.netlist).read_text()

    started = time.process_time()
    errors, step, nominal = seed_errors(corner, netlist_text, 0, corner.folder, load=True)
    cpu = nominal.cpu_seconds
    (code, kp), value = dacbench.worst(errors)
    say(f"nominal devices: worst at code {code}, kp {kp}, {value:+.3f}%")
    per_seed, every, starts = {}, {}, dacbench.SeedStarts(nominal.solutions)
    for seed in range(1, seeds + 1):
        errors, step, points = seed_errors(corner, netlist_text, seed, corner.folder, starts=starts.unloaded())
        cpu += points.cpu_seconds
        starts.record(seed, points.solutions)
        where, value = dacbench.worst(errors)
        per_seed[seed] = (where, value)
        every[seed] = errors
        say(f"seed {seed}: worst at code {where[0]}, kp {where[1]}, {value:+.3f}%")

    def rerun(seed):
        errors, step, points = seed_errors(corner, netlist_text, seed, corner.folder, load=True,
                                           starts=starts.loaded(seed))
        every[seed] = errors
        return (*dacbench.worst(errors), points.cpu_seconds)

    seed, ((code, kp), value), reruns, seconds = dacbench.confirm_worst(per_seed, rerun, AGREEMENT)
    cpu += seconds
    figures = {"ratio_err_pct": abs(value), "ratio_seed": seed, "ratio_code": code, "ratio_kp": kp,
               "ratio_unloaded_pct": abs(per_seed[seed][1]), "ratio_reruns": reruns}
    for kp_code in KP_CODES:
        figures[f"kp{kp_code}_err_pct"] = max(abs(errors[code, kp_code]) for errors in every.values()
                                              for code in CODES)
    figures["cpu_s"] = cpu + time.process_time() - started
    for name, value in figures.items():
        say(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    run_command(main, "cp bench")
