# ============================================================================
# swaps.py  Close the loop on behavioural blocks, then swap in transistors
# ============================================================================
"""Development runs of the loop with some blocks behavioural.

Stage 0 has every block behavioural (model/behavioural.sp), and each later
stage swaps one more block for its transistors in the order of SWAP_ORDER.
The last stage (7) is the whole transistor loop of the loop bench.
"""

import argparse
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
    parameters = re.findall(r"(?m)^\.param beh_.*$", text)
    return blocks, parameters


def compose(stage, folder):
    """Netlist and includes for a stage: the first `stage` blocks of SWAP_ORDER are transistors."""
    transistors = set(SWAP_ORDER[:stage])
    behavioural, parameters = _behavioural_blocks()
    lines = list(parameters)
    for block in SWAP_ORDER:
        if block in transistors:
            for leaf in LEAVES.get(block, [block]):
                lines.append((ROOT / "spice" / f"{leaf}.sp").read_text())
        else:
            lines += [behavioural[part] for part in BEHAVIOURAL_PARTS.get(block, [block])]
    lines.append((ROOT / "spice" / "lpf.sp").read_text())
    # the clock gate has no stand-in and stays transistors in every stage
    if "clkgate" not in behavioural and (ROOT / "spice" / "clkgate.sp").exists():
        lines.append((ROOT / "spice" / "clkgate.sp").read_text())
    netlist = Path(folder) / "stage_netlist.sp"
    netlist.write_text("\n".join(lines) + "\n")
    parts = [netlist] + [ROOT / "spice" / PARENTS[block] for block in ("ring", "divider") if block in transistors]
    parts.append(ROOT / "spice" / "pll.sp")
    extra = [".control", f"pre_osdi {OSCILLATOR}", ".endc"]
    if "ring" not in transistors:
        extra.append(".ic v(xpll.xring.i)=1 v(xpll.xring.q)=0")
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
