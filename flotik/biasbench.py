# ============================================================================
# biasbench.py  DAC code steps seen by the ring and the bias lines
# ============================================================================
"""Ring-side disturbance of a DAC code step, by hand at one corner.

`python3 -m flotik.biasbench step --corner ss --folder build/bias/RUN`
runs the analog loop of pll.sp with the divider in reset and the pump at
kp = 0, once with the DAC stepped and once held at the final code, and
compares the ring's frequency and the bias lines 20 ns after the step.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from flotik import corner as corners
from flotik import loopdeck, ngspice
from flotik.corner import ROOT
from flotik.loopbench import run_command
from flotik.measure import MeasurementError, crossings

STEPS = ((0, 512), (0, 1023), (511, 512))
BAND, GAIN = 11, 3
STEP_AT = 10e-9                # ring settled from standby by then
AFTER = 20e-9                  # disturbance read this long after the step
WINDOW = 2e-9                  # half width of the frequency window
STOP = STEP_AT + AFTER + WINDOW + 0.2e-9
SAVES = ("v(xpll.ringp)", "v(xpll.ringn)", "v(xpll.vbn)", "v(xpll.vbp)", "v(vctl)", "v(xpll.vbc)",
         "v(xpll.xdac.gate)")
LINES = ("vbn", "vbp", "vctl", "vbc", "xdac.gate")


def say(text):
    print(text, flush=True)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def dac_pins(before, after, step_at):
    """DAC pins: a changing bit through the pin driver, a steady one behind 100 ohm."""
    lines = []
    for index, (old, new) in enumerate(zip(loopdeck.bits(before, 10), loopdeck.bits(after, 10))):
        name = f"d{9 - index}"
        if old == new:
            lines += [f"v{name} {name}_src 0 {'{vdd}' if new else '0'}",
                      f"r{name} {name}_src {name} {loopdeck.plan.REF_SOURCE_OHMS}"]
            continue
        low, high = ("0", "{vdd}") if new else ("{vdd}", "0")
        lines += loopdeck._pwl(name, ["0 " + low, f"{step_at:.9e} {low}",
                                      f"{step_at + loopdeck.plan.REF_EDGE:.9e} {high}"])
        lines += loopdeck._through_inverters(name)
    return lines


def step_deck(corner, before, after, step_at=STEP_AT, stop=STOP, max_step=loopdeck.MAX_STEP):
    ports = loopdeck.pll_ports()
    lines = [loopdeck._head(corner, f"dac step {before} to {after}, band {BAND} gain {GAIN}", None)]
    lines += loopdeck._start(None)
    lines += loopdeck._control("ref")
    lines += loopdeck._static_codes("b", BAND, 4)
    lines += loopdeck._static_codes("g", GAIN, 2)
    lines += loopdeck._static_codes("kp", 0, 6)
    lines += loopdeck._static_codes("m", 10, 4)
    lines += dac_pins(before, after, step_at)
    lines += loopdeck._pll_instance(ports)
    lines += ["", *loopdeck._options(stop, max_step), ".save " + " ".join(SAVES), ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def window_frequency(time, differential, centre, half):
    """Mean frequency over the whole rising-edge periods inside centre +- half."""
    edges = crossings(time, differential, 0.0, "rise")
    inside = edges[(edges >= centre - half) & (edges <= centre + half)]
    if inside.size < 4:
        raise MeasurementError(f"{inside.size} ring edges between {(centre - half) * 1e9:.2f} "
                               f"and {(centre + half) * 1e9:.2f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def value_at(time, value, when):
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when * 1e9:.2f} ns lies outside the run")
    return float(np.interp(when, time, value))


@dataclass
class Disturbance:
    ppm: float                 # ring frequency, stepped run against the held run
    lines: dict                # bias and control lines, stepped minus held, volts


def compare(stepped, held, when, half=WINDOW):
    """The stepped run against the run held at the final code, at time when."""
    frequencies = []
    for run in (stepped, held):
        frequencies.append(window_frequency(run["time"], run["ringp"] - run["ringn"], when, half))
    lines = {name: value_at(stepped["time"], stepped[name], when) - value_at(held["time"], held[name], when)
             for name in LINES}
    return Disturbance(1e6 * (frequencies[0] / frequencies[1] - 1), lines), frequencies[1]


def _traces(run):
    traces = {"time": run.time, "ringp": run["v(xpll.ringp)"], "ringn": run["v(xpll.ringn)"]}
    for name in LINES:
        traces[name] = run[f"v({name})" if name == "vctl" else f"v(xpll.{name})"]
    return traces


# ----------------------------------------------------------------------------
# Hand run
# ----------------------------------------------------------------------------

def step_main(argv):
    parser = argparse.ArgumentParser(description="DAC code steps against a held code")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--steps", default=",".join(f"{a}:{b}" for a, b in STEPS))
    parser.add_argument("--bias", default=None, help="another bias.sp in place of spice/bias.sp, for comparison")
    args = parser.parse_args(argv)
    folder = Path(args.folder or ROOT / "build" / "bias" / f"step_{args.corner}")
    corner = corners.from_limits(args.corner, folder)
    if args.bias:
        cells = [Path(args.bias) if cell == "bias" else ROOT / "spice" / f"{cell}.sp" for cell in corners.LEAF_CELLS]
        corner.netlist.write_text("".join(path.read_text() + "\n" for path in cells))
    steps = [tuple(int(code) for code in text.split(":")) for text in args.steps.split(",")]
    say(f"dac steps at {corner.name}: band {BAND}, gain code {GAIN}, read {AFTER * 1e9:.0f} ns after the step")

    held_runs = {}
    cpu, worst = 0.0, 0.0
    for before, after in steps:
        if after not in held_runs:
            run = ngspice.run(step_deck(corner, after, after), folder, f"held_{after}", STOP, 20)
            cpu += run.cpu_seconds
            held_runs[after] = _traces(run)
        run = ngspice.run(step_deck(corner, before, after), folder, f"step_{before}_{after}", STOP, 20)
        cpu += run.cpu_seconds
        found, frequency = compare(_traces(run), held_runs[after], STEP_AT + AFTER)
        worst = max(worst, abs(found.ppm))
        moves = ", ".join(f"{name} {value * 1e6:+.1f} uV" for name, value in found.lines.items())
        say(f"step {before} to {after}: ring {frequency / 1e9:.4f} GHz held, {found.ppm:+.1f} ppm stepped; {moves}")
    say(f"worst_ppm = {worst:.2f}")
    say(f"cpu_min = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["step"]:
        run_command(lambda: step_main(sys.argv[2:]), "dac step run")
    raise SystemExit(f"usage: python3 -m flotik.biasbench step [--corner C] [--folder F]")
