# ============================================================================
# divbench.py  Divider bench: counting range and margin over the ring's top
# ============================================================================
"""Divider chain counting bench at one corner, run by signoff or by hand."""

import argparse
from dataclasses import dataclass

import numpy as np

from flotik import corner as corners
from flotik import loopbench, measure, ngspice, oscbench
from flotik.corner import ROOT
from flotik.measure import MeasurementError

CELLS = ("outbuf", "div2", "divcnt")
MODULI = (5, 6, 7, 8, 9, 10)   # M = N/2

# ----------------------------------------------------------------------------
# Frequency sweep
# ----------------------------------------------------------------------------
F_START = 6.0e9
F_STEP = 0.75e9
F_FLOOR = 2.5e9                # lowest step tried below F_START when F_START miscounts
# The first output period after the release and one in steady counting.
# A third period repeated the second at every step and corner, and cost
# ff 231 s of CPU in place of some 150.
PERIODS = 2
# A lost or extra input edge moves an output period by a whole input period,
# and a late first edge after a release by a fraction of one.
PHASE_TOLERANCE = 0.4          # input periods, of an output period against N

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
RING_SWING = 0.3               # single-ended, high at vdd (the replica's low level)
SOURCE_OHMS = 100
EDGE = 20e-12
START = 0.3e-9                 # first segment
RESET_HOLD = 0.2e-9            # rstb source low, the modulus pins change in it
LEAD_CYCLES = 2                # release to the first output edge, and again after the last
# 20 steps a cycle gave the output periods of 40 within 0.01 input periods
# at a third less CPU, and 10 stopped with a time step too small. At ff the
# 8 ps step of 6 GHz stopped within 2 ns and 5 ps took no less CPU than
# 4 ps, so ff runs at 4 ps.
STEPS_A_CYCLE = 20
FF_MAX_STEP = 4e-12
JUNCTIONS_4 = "asej=3.68e-15 adej=3.68e-15 psej=3.8e-07 pdej=3.8e-07"  # four fins, as the cells give them

# ----------------------------------------------------------------------------
# Ring top run
# ----------------------------------------------------------------------------
TOP_BAND = 15
TOP_CODE = 1023
TOP_GAIN = 3
RING_STOP = 4.2e-9             # ring run, from standby with the codes held from the start

FIGURES = ("fmax_ghz", "ftop_ghz", "top_margin_pct", "cpu_s")


def say(text):
    print(text, flush=True)


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

@dataclass
class Segment:
    modulus: int
    start: float               # rstb source falls, modulus pins move
    release: float             # rstb source rises
    stop: float


def schedule(frequency, moduli=MODULI, periods=PERIODS):
    """One reset and count segment for each modulus, back to back."""
    segments = []
    start = START
    for modulus in moduli:
        release = start + RESET_HOLD
        stop = release + (2 * modulus * periods + 2 * LEAD_CYCLES) / frequency
        segments.append(Segment(modulus, start, release, stop))
        start = stop
    return segments


def modulus_bits(modulus):
    """m3 m2 m1 m0, most significant first."""
    if not 5 <= modulus <= 10:
        raise ValueError(f"modulus {modulus} is outside 5 to 10")
    return [(modulus >> bit) & 1 for bit in (3, 2, 1, 0)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _pwl(name, points):
    text = " ".join(f"{time:.9e} {value}" for time, value in points)
    return [f"v{name}_src {name}_src 0 pwl({text})"]


def _pin(name, levels, times, vdd_text="{vdd}"):
    """Static pin behind 100 ohm: levels[k] from times[k], 20 ps edges."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return _pwl(name, [(time, vdd_text if level else "0") for time, level in points]) + [
        f"r{name}_src {name}_src {name} {SOURCE_OHMS}"]


def _reset(segments):
    """rstb low from each segment's start to its release, through the two-inverter pin driver."""
    points = [(0.0, 0)]
    for segment in segments:
        points += [(segment.start, points[-1][1]), (segment.start + EDGE, 0),
                   (segment.release, 0), (segment.release + EDGE, 1)]
    return _pwl("rstb", [(time, "{vdd}" if level else "0") for time, level in points[1:]]) + [
        f"rrstb_src rstb_src rstb_in {SOURCE_OHMS}",
        "xrstb_inv1 rstb_in rstb_mid vddb 0 bench_inv",
        "xrstb_inv2 rstb_mid rstb vddb 0 bench_inv",
        "crstb_in rstb_in 0 {0.15f*cscale*wire}",
        "crstb_mid rstb_mid 0 {0.15f*cscale*wire}",
    ]


def max_step(corner, frequency):
    step = 1 / frequency / STEPS_A_CYCLE
    return min(step, FF_MAX_STEP) if corner.process == "ff" else step


def deck(corner, frequency, segments):
    """outbuf, div2 and divcnt as pll.sp wires them, fed by a ring-like source at frequency."""
    stop = segments[-1].stop
    high = corner.vdd
    centre = high - RING_SWING / 2
    times = [0.0] + [segment.start for segment in segments]
    lines = [
        f"* divider bench, {frequency / 1e9:.3f} GHz",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'divider.sp'}",
        "",
        "* bench driver, outside the IP",
        ".subckt bench_inv a y vdd vss",
        "Nbp y a vdd vdd pmos_lvt l=20n nfin=4",
        "Nbn y a vss vss nmos_lvt l=20n nfin=4",
        ".ends bench_inv",
        "",
        "* supplies: vdiv feeds the outbuf and the divider",
        "vdiv vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "",
        "* ring outputs, high at vdd and the replica's swing below, 100 ohm each side",
        f"vringp sp 0 sin({centre:.6f}  {RING_SWING / 2:.6f} {frequency:.9e} 0)",
        f"vringn sn 0 sin({centre:.6f} -{RING_SWING / 2:.6f} {frequency:.9e} 0)",
        f"rringp sp ringp {SOURCE_OHMS}",
        f"rringn sn ringn {SOURCE_OHMS}",
        "cringp ringp 0 {1f*cscale*wire}",
        "cringn ringn 0 {1f*cscale*wire}",
        "",
        "* run held high",
        "vrun_src run_src 0 {vdd}",
        f"rrun_src run_src run {SOURCE_OHMS}",
        "crun run 0 {1f*cscale*wire}",
        "",
        "* reset and modulus pins",
        *_reset(segments),
    ]
    for index, name in enumerate(("m3", "m2", "m1", "m0")):
        levels = [modulus_bits(segments[0].modulus)[index]]
        levels += [modulus_bits(segment.modulus)[index] for segment in segments]
        lines += _pin(name, levels, times)
    lines += [
        *[f"c{name} {name} 0 {{1f*cscale*wire}}" for name in ("rstb", "m3", "m2", "m1", "m0")],
        "",
        "* divider feed and divider, as in pll.sp",
        "xdivbuf vdd 0 run ringp ringn divclk outbuf",
        "cdivclk divclk 0 {2f*cscale*wire}",
        "xdiv vdd 0 divclk rstb m3 m2 m1 m0 div divb divider",
        "",
        "* detector inputs: 4-fin input pair gates and 1 fF each",
        "cdiv div 0 {1f*cscale*wire}",
        "cdivb divb 0 {1f*cscale*wire}",
        f"Nldiv tail_p div tail 0 nmos_lvt l=20n nfin=4 {JUNCTIONS_4}",
        f"Nldivb tail_n divb tail 0 nmos_lvt l=20n nfin=4 {JUNCTIONS_4}",
        "rlp vddb tail_p 10k",
        "rln vddb tail_n 10k",
        "rltail tail 0 2k",
        "",
        ".options method=trap minbreak=1e-14 klu",
        f".tran 1p {stop:.9e} 0 {max_step(corner, frequency):.3e}",
        ".save v(div) v(rstb) v(divclk)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

def input_phase(frequency, time):
    """Input periods elapsed at time, the source's own phase."""
    return frequency * np.asarray(time, dtype=float)


def count_segment(div_rises, segment, frequency, periods=PERIODS):
    """Input periods in each of the first output periods after the release, or None if too few edges.

    Output periods run between rising edges of div, and the first one starts
    at the first rising edge after the release.
    """
    rises = np.asarray(div_rises, dtype=float)
    rises = rises[(rises > segment.release) & (rises < segment.stop)]
    if rises.size < periods + 1:
        return None
    return np.diff(input_phase(frequency, rises[:periods + 1]))


def counts_exactly(counted, modulus):
    """Every output period holds 2M input periods."""
    if counted is None:
        return False
    counted = np.asarray(counted, dtype=float)
    return bool(np.all(np.abs(counted - 2 * modulus) < PHASE_TOLERANCE))


@dataclass
class Step:
    frequency: float
    counted: dict              # modulus: input periods of each output period, or None
    cpu: float

    @property
    def passed(self):
        return all(counts_exactly(counted, modulus) for modulus, counted in self.counted.items())

    def failures(self):
        return [modulus for modulus, counted in self.counted.items() if not counts_exactly(counted, modulus)]


def judge_step(time, div, vdd, frequency, segments):
    """Counts of one step's run from its div waveform."""
    rises = measure.crossings(time, div, vdd / 2, "rise")
    return {segment.modulus: count_segment(rises, segment, frequency) for segment in segments}


def run_step(corner, frequency, folder):
    segments = schedule(frequency)
    stop = segments[-1].stop
    run = ngspice.run(deck(corner, frequency, segments), folder, f"div_{frequency / 1e6:.0f}mhz", stop)
    step = Step(frequency, judge_step(run.time, run["v(div)"], corner.vdd, frequency, segments), run.cpu_seconds)
    for modulus, counted in step.counted.items():
        text = "no edges" if counted is None else " ".join(f"{value:.2f}" for value in counted)
        mark = "" if counts_exactly(counted, modulus) else "  miscount"
        say(f"{frequency / 1e9:.2f} GHz N = {2 * modulus}: {text}{mark}")
    say(f"{frequency / 1e9:.2f} GHz: {run.cpu_seconds:.1f} s CPU ({run.name})")
    return step


def sweep(measure_step, ceiling, start=F_START, step=F_STEP, floor=F_FLOOR):
    """Highest counting frequency of the steps, and whether the sweep ended on a miscount.

    The sweep rises from start until a step miscounts or a step reaches the
    ceiling. If start itself miscounts it falls instead, down to floor, and
    the first step that counts is the figure.
    """
    frequency = start
    if not measure_step(frequency).passed:
        while True:
            frequency = round(frequency - step, 3)
            if frequency < floor - 1:
                raise MeasurementError(f"the divider miscounts at every step from {floor / 1e9:.2f} GHz")
            if measure_step(frequency).passed:
                return frequency, True
    while frequency < ceiling:
        trial = round(frequency + step, 3)
        if not measure_step(trial).passed:
            return frequency, True
        frequency = trial
    return frequency, False


# ----------------------------------------------------------------------------
# Ring top
# ----------------------------------------------------------------------------

def ring_top(corner, folder):
    """The ring's own frequency at band 15, code 1023 and the top gain code, on the transistor control path."""
    segment = oscbench.Segment(TOP_BAND, TOP_CODE, oscbench.RUN_RISE, RING_STOP, "first", oscbench.SWEEP, TOP_GAIN)
    text = oscbench.deck(corner, [segment], RING_STOP)
    run = oscbench.simulate(text, folder, "ring_top", RING_STOP)
    frequency, settle, cycles, _, _ = oscbench.measure_segment(
        run.time, run["v(ringp)"] - run["v(ringn)"], run["v(xring.vload)"], run["i(vring)"], segment,
        run["v(vbc)"])
    say(f"ring top: {frequency / 1e9:.4f} GHz, settled {settle * 1e9:.2f} ns after run, {cycles} cycles, "
        f"{run.cpu_seconds:.1f} s CPU ({run.name})")
    return frequency, run.cpu_seconds


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="corner of the limits file, when not run by signoff")
    parser.add_argument("--folder", help="run folder, when not run by signoff")
    parser.add_argument("--reach", type=float, default=1.0,
                        help="sweep ceiling as a share of the ring's top (hand runs)")
    args = parser.parse_args(argv)

    corner = corners.from_environment()
    if corner is None:
        folder = args.folder or ROOT / "build" / "div" / args.corner
        corner = corners.from_limits(args.corner, folder, cells=tuple(dict.fromkeys(CELLS + oscbench.CELLS)))

    top, cpu = ring_top(corner, corner.folder)
    steps = []

    def measure_step(frequency):
        steps.append(run_step(corner, frequency, corner.folder))
        return steps[-1]

    fmax, miscounted = sweep(measure_step, top * args.reach)
    cpu += sum(step.cpu for step in steps)
    figures = {
        "fmax_ghz": fmax / 1e9,
        "ftop_ghz": top / 1e9,
        "top_margin_pct": (fmax / top - 1) * 100,
        "cpu_s": cpu,
    }
    for name in FIGURES:
        say(f"{name} = {figures[name]:.4f}")
    say(f"sweep_miscounted = {int(miscounted)}")
    return 0


if __name__ == "__main__":
    loopbench.run_command(main, "divider bench")
