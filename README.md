# Flotik

Flotik is a clock generator for the core clock of a many-core accelerator: a
hybrid bang-bang PLL on ASAP7 FinFETs that makes 2.5 to 5.0 GHz from a
250 MHz reference (N = 10 to 20, even), at 0.7 V +-5% and -40 to 125 C. The
proportional path is analog and the integral path is digital. A pump of
k_P/8 DAC units, mirrored from the DAC's own bias, is steered into the loop
resistor, so the calibration that measures the DAC step sets the bang-bang
step. The ring's control is multiplicative: each cell sums a fixed and a
controlled current in its own tail reference and mirrors the sum into every
band leg, so the control moves every band by the same fraction. A control
logic block (pll_ctrl) runs cold start, band search, gain calibration, lock
detection and standby with held codes, and opens the clock output through a
glitch-free gate only once the loop is locked.

```
 ref 250 MHz ──┬──────────────────────────────► pll_ctrl (APB3, sequencer, band search, gain calibration, integral path, lock)
               │                                  ▲ up  ▲ div   │ en run rstb band gain kp m dac[9:0] clkout_en
               ▼                                  │     │       ▼
          ┌────────┐ up/upb ┌──────┐ I_P  ┌───────┐ vctl ┌──────┐ vbc ┌────────────────┐ p/n  ┌────────┐ ┌─────────┐ clkout
 div/divb►│  bbpd  ├───────►│  cp  ├─────►│  lpf  ├─────►│ vtoi ├────►│ ring + replica ├──┬──►│ outbuf ├►│ clkgate ├──────►
          └────────┘        └──────┘  ┌──►│R_F C_F│      └──────┘     └────────────────┘  │   └────────┘ └─────────┘
               ▲               I_DAC  │   └───────┘                                       │   ┌────────┐  ┌──────┐  ┌────────┐
               │              ┌───────┴┐                                                  └──►│ outbuf ├─►│ div2 ├─►│ divcnt ├─► div/divb
               │              │  dac   │◄── dac[9:0]                                          └────────┘  └──────┘  └────────┘
               │              └────────┘          bias (start-up) feeds cp, dac, vtoi, ring, outbuf
               └────────────────────────────────────────────────────────────────────────────────────────────────────┘
```

## 1. Results

Every figure below comes from the schematic (no layout exists) or from the
logic against the behavioural model, and names the run that made it. The
rows are those of the specification and of the project's own configuration
(`signoff/flotik.toml`). Random jitter and phase noise have not been
estimated yet, and no figure here is one.

The closed transistor loop at N = 20 is run by the loop bench
(`flotik/loopbench.py`). It measures the ring at its corner, sets k_P for a
symmetric step of 180 ppm, counts the open loop for the integral preset,
measures the detector's decision offset with two short runs of the detector
alone, starts locked at that offset and applies a 20 ps reference phase step,
then runs 72 reference cycles on transistors. The figures below are from the
hand runs `build/dev_loop/tt.j2`, `ss.j2` and `ff.j2`
(`python3 -m flotik.loopbench --corner C --folder build/dev_loop/RUN`) on the
netlists and code of this release, every device with its junctions. The
clean-clone sign-off run below gave the same figures.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_tt, lock | peak-to-peak timing error, last 32 cycles | 10 ps | 3.22 ps | 160.6 ps (not met) | 5.69 ps |
| lock_tt_freq, lock_freq | 16-cycle mean frequency error | 100 ppm | 3.5 ppm | 1229 ppm (not met) | 12.6 ppm |
| spur | reference spur at 5.0 GHz from edge times | -35 dBc | -80.9 dBc | -75.0 dBc | -61.8 dBc |
| power | supply power of the analog blocks, locked | 14 mW | 1.74 mW | 2.01 mW | 1.60 mW |

The loop chose band 11 at every corner, gain code 2 and k_P 10/8 at tt,
gain code 3 and k_P 9/8 at ss, and gain code 1 and k_P 9/8 at ff, with
detector offsets of 26.5, 39.7 and 18.1 ps. The upper gain codes now
settle: the overshoot seen before at gain code 2 came from charge lost in
the DAC's binary dumps at code changes, now mended (note 2.21 of
`doc/notes/loop.rst`). At ss the loop held the offset before the step and
then ran away: the DAC's step from code 0 to the preset at the start of the
run pulls the bias lines down by 1 mV, they recover with a time constant
of some 45 ns, and the tracking gear of the integral path cannot follow
that drift (note 2.22, run `ssdbg`). The ss figures met before were taken
on netlists without junctions; lock and lock_freq are open at ss. The
settling at tt in `doc/plots/lock_tt.png` is from run `tt.j2`, drawn by
`python3 -m flotik.plots build/dev_loop/tt.j2 doc/plots tt`.

The oscillator bench (`flotik/oscbench.py`) runs the transistor bias, DAC,
loop filter, vtoi, ring and buffers, one transient a gain code, stepping the
band and DAC codes through their pins.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| osc_fmin | band 0 at code 0, highest over gain codes | max 2.5 GHz | 1.910 GHz | 1.970 GHz | 1.637 GHz |
| osc_fmax | band 15 at code 1023, lowest over gain codes | min 5.0 GHz | 6.286 GHz | 5.921 GHz | 6.601 GHz |
| osc_overlap | worst band-pair overlap | min 15% | 55.2% | 53.3% | 54.7% |
| osc_monotonic | smallest rise of a band's lowest frequency | min 1% | 3.47% | 3.40% | 3.94% |
| osc_linearity | spread of the local tuning gain | max 30% | 6.9% | 17.1% | 12.5% |
| osc_settled | points not settled within their segments | 0 | 0 | 0 | 0 |

The figures are from the osc bench of the clean-clone sign-off run of
this release (below). The hand runs `build/osc/c25_tt`, `c25_ss` and
`c25_ff` (`python3 -m flotik.oscbench --corner C --folder build/osc/RUN`),
made before the DAC's dumps were mended, gave the same figures within
0.01 GHz and 1.4 points of spread. Every device carries its source and
drain junctions (`doc/junctions.rst`), the ring's loads are 25 fF, a
20 nm vtoi output diode straightens the tuning curve, and the bias current
holds within 2% over temperature (`doc/notes/ring.rst`). At ss -40 C and
0.665 V every osc row is met (run `c25_xss`, fmin 2.317 GHz). At ff 125 C
0.665 V 8 to 11 points a gain code do not settle within their segments,
and the drift case C3 fails at ss (pending). The tuning curves are in
`doc/plots/tuning.png` (gain code 0 at tt, ss and ff) and
`doc/plots/tuning_tt.png` (gain code 2 at tt), drawn from the hand runs.

The block benches of the project's own rows ran through `signoff sim` on
the netlists of this release at each corner.

| row | bench and figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| vtoi_track | vtoi_sweep: largest distance of vr from vctl, codes 0 to 1023 | 1 code | 0.06 | 0.94 | 0.02 |
| vtoi_slope | vtoi_sweep: local slope's distance from 1 | 10% | 0.2% | 4.4% | 0.02% |
| gate_pulse | gate: shortest clkout pulse while the enable toggles | min 45% | 49.00% | 49.23% | 49.03% |
| gate_edges | gate: extra or missing clkout edges | 0 | 0 | 0 | 0 |

The logic bench (`flotik/logicbench.py`) closes a behavioural loop in
ngspice (a Verilog-A ring at f_out/N from a ring table, behavioural
detector, pump, DAC and vtoi) around the whole pll_ctrl through d_cosim, and
runs eight self-checking cases on four ring tables (typical, slow-like,
fast-like and one whose top band cannot reach 5.0 GHz). Its last run gave
failures = 0 and cases = 8, with cold lock in 11.6 to 13.9 us, relock within
100 ppm 0.11 us after a standby exit, and calibration failure reported with
its cause. The Icarus reset test of pll_ctrl leaves no output bit unknown.

| row | figure | limit | value |
|---|---|---|---|
| logic_bench | failed checks | 0 | 0 |
| logic_cases | cases run to the end | min 8 | 8 |
| logic_reset | output bits unknown after reset | 0 | 0 |

The CPU time of each bench, on one thread with the machine shared by six
to eight other simulations, is given below against its run limit.

| bench | CPU a corner | run limit |
|---|---|---|
| loop | 32.1 min at tt, 30.9 at ss, 35.0 at ff (transistor run 25.5, 24.5 and 26.3) | 75 min |
| osc | 26.5 min at tt, 26.0 at ss, 28.0 at ff | 60 min |
| logic | 6 min (no corners) | 16 min |
| gate | 1.2 to 2.1 min | default |
| vtoi_sweep | under 0.5 min | default |

A whole `signoff run` needs some 200 CPU minutes (180 budgeted), and the
loop and osc benches are over their own budgets of 20 and 10 minutes a
corner (pending cpu_budget). The planted band-leg fault is entered to run
at a release only, because it reruns the osc bench at three corners, some
80 CPU minutes more. Planted by hand at tt on gain code 0 it gave a band
step of -22.9% against the 1% of osc_monotonic.

A clean-clone run of `.ci/run` (`HOME= CI=true bash .ci/run`) on this
machine's 8 cores, of the commit that carries these netlists and benches,
took 39 minutes: pytest 279 passed, the integral-path testbench 33 passed,
the reset test left no bit unknown, and sign-off ended SIGNOFF OPEN (17 of
34 spec items passed, every failure pending) with the planted accumulator
fault caught. Its loop bench took 29.6, 28.0 and 34.5 CPU minutes at tt,
ss and ff and its osc bench 25.8, 23.1 and 28.1.

## 2. Commands

The main job closes the transistor loop at N = 20 at one corner and prints
its figures:

```
make loop CORNER=tt
```

The tests build everything from source, run pytest and the logic
testbenches, then run sign-off whole:

```
make test
```

`.ci/run` installs what the project uses and runs `make test`.

## 3. Sign-off

`signoff` is a tool the project needs: it runs every bench of
`signoff/flotik.toml` at the corners of the locked limits file and holds each
figure to its row. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, `signoff/pending`, which holds every row not met yet and every cell,
bench and fault not built yet, each with its reason.

What is open now, in short: the loop's hold at ss, the ring's ff-hot
crossing and the drift case C3 at ss, the model and every row it judges,
the noise budget, the buffer, divider, DAC, pump, bias, wake and drift
benches, the flow, two planted faults, vtoi's offset under mismatch and the
CPU budget. The design review table is
`doc/design_review.rst`, the logic's registers and sequences are in
`doc/logic.rst`, and the failures met in design are in `doc/notes/`.

## 4. Tools

The machine provides ngspice 45 (with OSDI and d_cosim), OpenVAF, Verilator,
Icarus Verilog, Yosys and the ASAP7 kit under `$PDK_ROOT`. `.ci/run`
installs the Python packages from PyPI (numpy, pytest) and the Debian
packages it calls. The plots use matplotlib, the optional `plot` extra.

## 5. Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, and the parents ring.sp, divider.sp and pll.sp |
| benches/ | ngspice decks of the blocks |
| rtl/, tb/ | SystemVerilog logic, its co-simulation builds, testbenches and the reset test |
| model/ | Verilog-A oscillators and behavioural blocks |
| flotik/ | Python package: measurements, decks, loop, osc, gate and logic benches |
| signoff/ | flotik.toml, the locked limits copy, pending |
| tests/ | pytest cases, cases/ written here, fixtures/ from elsewhere, faults/ planted patches |
| doc/ | design review table, logic datasheet section, design notes, plots |
