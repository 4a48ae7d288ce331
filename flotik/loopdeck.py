# ============================================================================
# loopdeck.py  ngspice decks of the Flotik loop benches
# ============================================================================
"""Decks for the loop bench: ring runs, detector runs and the closed loop.

Every deck includes the corner's header and netlist as signoff wrote them,
then the parents ring.sp, divider.sp and pll.sp from spice/.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from flotik import plan
from flotik.corner import ROOT

COSIM_LIBRARY = ROOT / "build" / "cosim" / "integ_path_cosim.so"
# One step limit for every run, so the ring runs and the loop share their
# numerical frequency error.
MAX_STEP = 4e-12

RUN_AT = 0.2e-9                # run source edge of the ring runs, ring leaves standby
# the ring pair is all that a ring run's frequency is read from
RING_SAVES = ("v(xpll.ringp)", "v(xpll.ringn)")
CLKOUT_EN_AFTER = 0.2e-9       # clkout gate source edge after run

# Clock skew across the logic's ten DAC flops, d9 first, in s. The flops'
# clock-to-Q spread at the pins' unequal loads comes from the bench driver
# itself, which drives each pin's own load.
DAC_SKEW = (5e-12, 4e-12, 4e-12, 3e-12, 3e-12, 2e-12, 2e-12, 1e-12, 1e-12, 0.0)

PLL_PORTS = ["vdd", "vss", "en", "run", "rstb", "ref",
             "b3", "b2", "b1", "b0", "g1", "g0",
             "kp5", "kp4", "kp3", "kp2", "kp1", "kp0",
             "m3", "m2", "m1", "m0",
             "d9", "d8", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0",
             "up", "upb", "div", "clkout", "vctl", "clkout_en"]


@dataclass
class Codes:
    band: int
    gain: int
    kp: int
    modulus: int
    dac: int = 0


def bits(value, width):
    """Most significant bit first."""
    if not 0 <= value < (1 << width):
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


# ----------------------------------------------------------------------------
# Port list of pll.sp
# ----------------------------------------------------------------------------

def pll_file(parts=None):
    found = [Path(part) for part in (parts or []) if Path(part).name == "pll.sp"]
    return found[-1] if found else ROOT / "spice" / "pll.sp"


def pll_ports(path=None):
    """Ports of .subckt pll, read from the file each time a deck is written."""
    text = Path(path or pll_file()).read_text()
    match = re.search(r"(?mi)^\.subckt\s+pll\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise ValueError(f"{path}: no .subckt pll")
    ports = " ".join(line.lstrip("+") for line in match.group(1).split("\n")).split()
    if ports != PLL_PORTS:
        raise ValueError(f"{path}: unexpected pll ports {' '.join(ports)}")
    return ports


# ----------------------------------------------------------------------------
# Common parts
# ----------------------------------------------------------------------------

def transistor_parts(corner):
    """The corner's cells as signoff wrote them, and the parents above them."""
    return [corner.netlist, ROOT / "spice" / "ring.sp", ROOT / "spice" / "divider.sp", ROOT / "spice" / "pll.sp"]


def _head(corner, title, parts):
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        *(f".include {part}" for part in (parts or transistor_parts(corner))),
        "",
        "* bench parts, outside the IP",
        ".subckt bench_inv a y vdd vss",
        "Nbp y a vdd vdd pmos_lvt l=20n nfin=4",
        "Nbn y a vss vss nmos_lvt l=20n nfin=4",
        ".ends bench_inv",
        ".subckt bench_nor2 a b y vdd vss",
        "Nbp1 mid a vdd vdd pmos_lvt l=20n nfin=4",
        "Nbp2 y b mid vdd pmos_lvt l=20n nfin=4",
        "Nbn1 y a vss vss nmos_lvt l=20n nfin=4",
        "Nbn2 y b vss vss nmos_lvt l=20n nfin=4",
        ".ends bench_nor2",
        ".subckt bench_nand2 a b y vdd vss",
        "Nbp1 y a vdd vdd pmos_lvt l=20n nfin=4",
        "Nbp2 y b vdd vdd pmos_lvt l=20n nfin=4",
        "Nbn1 y a mid vss nmos_lvt l=20n nfin=4",
        "Nbn2 mid b vss vss nmos_lvt l=20n nfin=4",
        ".ends bench_nand2",
        ".subckt divider_inv a y vdd vss",
        "Ndp y a vdd vdd pmos_lvt l=20n nfin=2",
        "Ndn y a vss vss nmos_lvt l=20n nfin=2",
        ".ends divider_inv",
        ".subckt clock_root a vdd vss",
        "Ncp y a vdd vdd pmos_lvt l=20n nfin=12",
        "Ncn y a vss vss nmos_lvt l=20n nfin=12",
        "Cy y vss 1f",
        ".ends clock_root",
        "",
        "* supplies: vdda feeds the IP alone, so its current is the IP's power",
        "vdda vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "",
    ])


def _options(stop, max_step, method="trap"):
    # Reference edges and logic events can fall closer than the default
    # break spacing, which stops the run with a time step too small. trtol=1
    # is what XSPICE sets in the loop decks, and without it the ff ring runs
    # stopped at the first fast edges. KLU factors these matrices faster than
    # Sparse 1.3 at the same results. The looser abstol, vntol and chgtol
    # and noopiter take about 10% off and move ring edges by under 0.1 ps.
    return [f".options method={method} minbreak=1e-14 trtol=1 klu",
            ".options abstol=1e-10 vntol=1e-5 chgtol=1e-13 noopiter",
            f".tran 1p {stop:.9e} 0 {max_step:.3e}"]


# ----------------------------------------------------------------------------
# Pin drivers
# ----------------------------------------------------------------------------

def _pwl(name, points):
    body = []
    for index in range(0, len(points), 6):
        body.append((f"v{name}_src {name}_src 0 pwl(" if index == 0 else "+ ") + " ".join(points[index:index + 6]))
    body[-1] += ")"
    return body


def _through_inverters(name):
    """100 ohms of source impedance and two inverters, as the sequencer drives a pin."""
    return [
        f"r{name}_src {name}_src {name}_in {plan.REF_SOURCE_OHMS}",
        f"x{name}_inv1 {name}_in {name}_mid vddb 0 bench_inv",
        f"x{name}_inv2 {name}_mid {name} vddb 0 bench_inv",
    ]


def _control(name, rise=None, high=False):
    """A control pin held behind 100 ohm, or rising with a 20 ps edge at `rise` through the driver."""
    if rise is None:
        return [f"v{name}_src {name}_src 0 {'{vdd}' if high else '0'}",
                f"r{name}_src {name}_src {name} {plan.REF_SOURCE_OHMS}"]
    return _pwl(name, ["0 0", f"{rise:.9e} 0", f"{rise + plan.REF_EDGE:.9e} {{vdd}}"]) + _through_inverters(name)


def _clock(name, edges, period, invert=False):
    """Square wave with 20 ps edges behind the pin driver, rising at each edge."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = [f"0 {low}"]
    for edge in edges:
        points += [f"{edge:.9e} {low}", f"{edge + plan.REF_EDGE:.9e} {high}",
                   f"{edge + period / 2:.9e} {high}", f"{edge + period / 2 + plan.REF_EDGE:.9e} {low}"]
    return _pwl(name, points) + _through_inverters(name)


def _static_codes(prefix, value, width):
    """Code pins held behind 100 ohm."""
    lines = []
    for name, bit in zip(_code_names(prefix, width), bits(value, width)):
        lines += [f"v{name} {name}_src 0 {'{vdd}' if bit else '0'}",
                  f"r{name} {name}_src {name} {plan.REF_SOURCE_OHMS}"]
    return lines


def _code_names(prefix, width):
    return [f"{prefix}{width - 1 - index}" for index in range(width)]


def _held_dac(code, hold_until):
    """DAC pins driven by the logic, held at code from the operating point until hold_until.

    The first stage of each pin driver is a two-input gate instead of an
    inverter. hold (for a one) or holdb (for a zero) forces the pin to its
    bit of code until the logic's own output has reached the same code, so
    the DAC starts at code with its bias lines settled and the logic takes
    over without a change at the pin.
    """
    lines = [*_pwl("hold", ["0 {vdd}", f"{hold_until:.9e} {{vdd}}", f"{hold_until + plan.REF_EDGE:.9e} 0"]),
             f"rhold_src hold_src hold {plan.REF_SOURCE_OHMS}",
             *_pwl("holdb", ["0 0", f"{hold_until:.9e} 0", f"{hold_until + plan.REF_EDGE:.9e} {{vdd}}"]),
             f"rholdb_src holdb_src holdb {plan.REF_SOURCE_OHMS}",
             "chold hold 0 {1f*cscale*wire}",
             "choldb holdb 0 {1f*cscale*wire}"]
    for name, bit in zip(_code_names("d", 10), bits(code, 10)):
        gate = f"x{name}_gate {name}_in hold {name}_mid vddb 0 bench_nor2" if bit else \
            f"x{name}_gate {name}_in holdb {name}_mid vddb 0 bench_nand2"
        lines += [f"r{name}_src {name}_logic {name}_in {plan.REF_SOURCE_OHMS}", gate,
                  f"x{name}_inv2 {name}_mid {name} vddb 0 bench_inv"]
    return lines


def _pll_instance(ports):
    nodes = ["0" if port == "vss" else port for port in ports]
    lines = ["xpll " + " ".join(nodes[:6])]
    for start in range(6, len(nodes), 10):
        lines.append("+ " + " ".join(nodes[start:start + 10]))
    lines[-1] += " pll"
    return lines + [
        "cclkwire clkout 0 {5f*cscale*wire}",
        "xroot clkout vddb 0 clock_root",
    ]


def _start(release, run_at=RUN_AT):
    """en high from standby, rstb rising at release (or held low), run at run_at, then the clkout gate."""
    lines = [*_control("en", high=True), *_control("run", rise=run_at)]
    lines += _control("rstb") if release is None else _control("rstb", rise=release)
    return lines + _control("clkout_en", rise=run_at + CLKOUT_EN_AFTER)


# ----------------------------------------------------------------------------
# Ring runs
# ----------------------------------------------------------------------------

def _stepped_codes(prefix, width, steps):
    """Code pins taking each (time, value) of steps, the first from time 0.

    A bit that moves goes through the pin driver. A bit that never moves is
    held behind 100 ohm like any static pin, which saves the driver's
    devices.
    """
    lines = []
    for index, name in enumerate(_code_names(prefix, width)):
        levels = [bits(value, width)[index] for _, value in steps]
        if len(set(levels)) == 1:
            lines += [f"v{name} {name}_src 0 {'{vdd}' if levels[0] else '0'}",
                      f"r{name} {name}_src {name} {plan.REF_SOURCE_OHMS}"]
            continue
        points = [f"0 {'{vdd}' if levels[0] else '0'}"]
        for (when, _), before, after in zip(steps[1:], levels, levels[1:]):
            if before != after:
                points += [f"{when:.9e} {'{vdd}' if before else '0'}",
                           f"{when + plan.REF_EDGE:.9e} {'{vdd}' if after else '0'}"]
        lines += _pwl(name, points) + _through_inverters(name)
    return lines


def ring_deck(corner, codes, stop, parts=None, extra=(), max_step=MAX_STEP, steps=None):
    """The whole analog loop with the divider held in reset, the pump at kp = 0 and a fixed DAC code.

    steps, a list of (time, gain code, DAC code) from time 0, moves the gain
    and DAC pins through their drivers during the run instead.
    """
    ports = pll_ports(pll_file(parts))
    title = f"ring run band {codes.band} gain {codes.gain} code {codes.dac}" if steps is None else \
        f"ring run band {codes.band}, " + ", ".join(f"gain {gain} code {code}" for _, gain, code in steps)
    lines = [_head(corner, title, parts), *extra]
    lines += _start(None)
    lines += _control("ref")
    lines += _static_codes("b", codes.band, 4)
    if steps is None:
        lines += _static_codes("g", codes.gain, 2)
        lines += _static_codes("d", codes.dac, 10)
    else:
        lines += _stepped_codes("g", 2, [(when, gain) for when, gain, _ in steps])
        lines += _stepped_codes("d", 10, [(when, code) for when, _, code in steps])
    lines += _static_codes("kp", 0, 6)
    lines += _static_codes("m", codes.modulus, 4)
    lines += _pll_instance(ports)
    lines += ["", *_options(stop, max_step), ".save " + " ".join(RING_SAVES), ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Detector runs
# ----------------------------------------------------------------------------

def detector_deck(corner, ref_edges, div_edges, period, stop, parts=None, extra=(), max_step=MAX_STEP,
                  method="trap"):
    """The detector alone, ref and div each through a pin driver, loaded as in pll.sp."""
    lines = [_head(corner, "detector decision offset", parts), *extra]
    lines += _control("run", rise=RUN_AT)
    lines += _clock("ref", ref_edges, period)
    # The div driver copies the divider's output stage, 2-fin inverters with
    # divb between them, so div trails divb by one inverter delay.
    lines += [line.replace("div_mid", "divb").replace("bench_inv", "divider_inv")
              for line in _clock("div", div_edges, period)]
    lines += ["xbbpd vdd 0 run ref div divb up upb bbpd"]
    lines += [f"c{node} {node} 0 {{1f*cscale*wire}}" for node in ("run", "ref", "div", "divb", "up", "upb")]
    lines += ["", *_options(stop, max_step, method), ".save v(ref) v(div) v(up) v(upb)", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

@dataclass
class LoopTiming:
    ref_edges: list            # rising edges of the reference source
    release: float             # divider reset release
    load_until: float          # integral preset held until here
    stop: float
    freeze: bool = False       # integral word held (frequency count runs)
    run_at: float = RUN_AT     # run source edge
    hold_until: float = None   # DAC pins held at the preset's whole code until here


def _logic(codes, preset, timing, gear=0):
    """integ_path through d_cosim: clock and decision in through bridges, DAC code out.

    The generated model takes its first node as the top bit of each vector:
    in[28:0] = {preset[15:0], gear[1:0], kp[5:0], load, freeze, up, rst_n, clk}
    and out[9:0] = dac.
    """
    def level(bit):
        return "logic_one" if bit else "logic_zero"

    analog_in = [level(bit) for bit in bits(preset, 16)]
    analog_in += [level(bit) for bit in bits(gear, 2)]
    analog_in += [level(bit) for bit in bits(codes.kp, 6)]
    analog_in += ["cosim_load", level(timing.freeze), "up", "logic_one", "ref"]
    digital_in = [f"lin{index}" for index in range(len(analog_in))]
    digital_out = [f"lout{index}" for index in range(10)]
    skewed = [f"lskew{index}" for index in range(10)]
    skews = []
    for index, delay in enumerate(DAC_SKEW):
        # d_buffer needs a delay above zero
        delay = max(delay, 0.1e-12)
        skews += [f".model skew{index} d_buffer (rise_delay={delay:.3e} fall_delay={delay:.3e} input_load=1e-15)",
                  f"askew{index} {digital_out[index]} {skewed[index]} skew{index}"]
    return [
        "* integral path logic",
        f".model cosim_logic d_cosim simulation=\"{COSIM_LIBRARY}\" delay=10p",
        ".model to_logic adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p)",
        ".model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f"
        " t_rise=20p t_fall=20p)",
        f"vcosim_load cosim_load 0 pwl(0 {{vdd}} {timing.load_until:.9e} {{vdd}} {timing.load_until + 20e-12:.9e} 0)",
        "vlogic_one logic_one 0 {vdd}",
        "vlogic_zero logic_zero 0 0",
        f"abridge_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] to_logic",
        f"acosim [{' '.join(digital_in)}] [{' '.join(digital_out)}] cosim_logic",
        *skews,
        f"abridge_out [{' '.join(skewed)}] [{' '.join(name + '_logic' for name in _code_names('d', 10))}] to_analog",
    ]


def loop_deck(corner, codes, preset, timing, saves=None, parts=None, extra=(), max_step=MAX_STEP):
    """The closed loop on transistors with the integral path in d_cosim."""
    ports = pll_ports(pll_file(parts))
    lines = [_head(corner, f"closed loop band {codes.band} gain {codes.gain} kp {codes.kp} M {codes.modulus}", parts),
             *extra]
    lines += _start(timing.release, timing.run_at)
    lines += _static_codes("b", codes.band, 4)
    lines += _static_codes("g", codes.gain, 2)
    lines += _static_codes("kp", codes.kp, 6)
    lines += _static_codes("m", codes.modulus, 4)
    lines += _clock("ref", timing.ref_edges, plan.T_REF)
    lines += _logic(codes, preset, timing)
    hold_until = timing.hold_until if timing.hold_until is not None else timing.ref_edges[0] + plan.T_REF / 2
    lines += _held_dac(preset >> plan.FRACTION_BITS, hold_until)
    lines += _pll_instance(ports)
    saves = saves or ["v(ref)", "v(div)", "v(clkout)", "v(vctl)", "v(up)", "i(vdda)"]
    lines += ["", *_options(timing.stop, max_step), ".save " + " ".join(saves), ".end"]
    return "\n".join(lines) + "\n"
