# ============================================================================
# swaps.py  Close the loop on behavioural blocks, then swap in transistors
# ============================================================================
"""Development runs of the loop with some blocks behavioural.

Stage 0 has every block behavioural (model/behavioural.sp), and each later
stage swaps one more block for its transistors in the order of SWAP_ORDER.
The last stage (7) is the whole transistor loop of the loop bench.
"""

import argparse
import math
import re
from pathlib import Path

from flotik import corner as corners
from flotik import loopbench, loopdeck
from flotik.corner import ROOT

# The behavioural ring reads vctl through the behavioural vtoi's vbc, so vtoi
# and the ring are swapped together.
SWAP_ORDER = ["bbpd", "bias", "dac", "cp", "ring", "outbuf", "divider"]
LEAVES = {"ring": ["vtoi", "ring_cell", "ring_replica"], "divider": ["div2", "divcnt"]}
BEHAVIOURAL_PARTS = {"ring": ["vtoi", "ring"]}
PARENTS = {"ring": "ring.sp", "divider": "divider.sp"}
BEHAVIOURAL = ROOT / "model" / "behavioural.sp"
OSCILLATOR = ROOT / "build" / "model" / "qosc.osdi"


def _behavioural_blocks():
    text = BEHAVIOURAL.read_text()
    blocks = {name: body for body, name in re.findall(r"(?ms)^(\.subckt (\w+) .*?^\.ends \2)\s*$", text)}
    parameters = {}
    for line in re.findall(r"(?m)^\.param (beh_.*)$", text):
        for word in line.split():
            name, value = word.split("=", 1)
            parameters[name] = value
    return blocks, parameters


def compose(stage, folder, parameters=None, phase=0.0, name="stage_netlist.sp", model=False):
    """Netlist and includes for a stage: the first `stage` blocks of SWAP_ORDER are transistors.

    The swap stages keep a behavioural ring at f_out with a counting divider,
    so the loop bench's ring runs can count it. The model (stage 0 with
    model set) turns its ring at f_out/N behind a passing divider and takes
    the behavioural clock gate. parameters overrides the behavioural file's
    beh_ values, and phase is the oscillator's starting angle in radians.
    """
    if model and stage:
        raise ValueError("the model has no transistor block")
    transistors = set(SWAP_ORDER[:stage])
    behavioural, defaults = _behavioural_blocks()
    values = {**defaults, **(parameters or {})}
    unknown = set(values) - set(defaults)
    if unknown:
        raise ValueError(f"no behavioural parameter {' '.join(sorted(unknown))}")
    lines = [f".param {key}={value}" for key, value in values.items()]
    renamed = {} if model else {"ring": "ring_full", "divider": "divider_count"}
    for block in SWAP_ORDER:
        if block in transistors:
            for leaf in LEAVES.get(block, [block]):
                lines.append((ROOT / "spice" / f"{leaf}.sp").read_text())
            continue
        for part in BEHAVIOURAL_PARTS.get(block, [block]):
            source = renamed.get(part, part)
            lines.append(behavioural[source].replace(f" {source} ", f" {part} ", 1)
                         .replace(f".ends {source}", f".ends {part}"))
    lines.append((ROOT / "spice" / "lpf.sp").read_text())
    lines.append(behavioural["clkgate"] if model else (ROOT / "spice" / "clkgate.sp").read_text())
    netlist = Path(folder) / name
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("\n".join(lines) + "\n")
    parts = [netlist] + [ROOT / "spice" / PARENTS[block] for block in ("ring", "divider") if block in transistors]
    parts.append(ROOT / "spice" / "pll.sp")
    extra = [".control", f"pre_osdi {OSCILLATOR}", ".endc"]
    if "ring" not in transistors:
        extra.append(f".ic v(xpll.xring.i)={math.cos(phase):.12f} v(xpll.xring.q)={math.sin(phase):.12f}")
    return parts, extra


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stage", type=int, required=True, help=f"0 to {len(SWAP_ORDER)}")
    parser.add_argument("--cycles", type=int, default=loopbench.LOOP_CYCLES)
    args = parser.parse_args(argv)

    folder = ROOT / "build" / "swaps" / f"{args.corner}_stage{args.stage}"
    corner = corners.from_limits(args.corner, folder, cells=())
    parts, extra = compose(args.stage, folder)
    swapped = ", ".join(SWAP_ORDER[:args.stage]) or "none"
    loopbench.say(f"stage {args.stage}: transistor blocks {swapped}")
    # The behavioural ring's frequency follows the time step (trapezoidal phase
    # error), so its stages run at a step fine enough to make that negligible.
    step = loopdeck.MAX_STEP if args.stage > SWAP_ORDER.index("ring") else 0.5e-12
    figures = loopbench.close_loop(corner, folder, parts, extra, args.cycles, label=f"stage {args.stage}",
                                   max_step=step)
    loopbench.print_figures(figures)
    return 0


if __name__ == "__main__":
    loopbench.run_command(main, "swap run")
