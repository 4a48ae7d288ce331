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
then runs 90 reference cycles on transistors. The figures below are from the
clean-clone CI run of this release (`signoff run`, bench loop). At ff the
bench's first ring run stops with a time step too small at the 4 ps step
limit, so ff is open.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_tt, lock | peak-to-peak timing error, last 32 cycles | 10 ps | 5.19 ps | 3.92 ps | open |
| lock_tt_freq, lock_freq | 16-cycle mean frequency error | 100 ppm | 32.7 ppm | 7.6 ppm | open |
| spur | reference spur at 5.0 GHz from edge times | -35 dBc | -72.8 dBc | -79.2 dBc | open |
| power | supply power of the analog blocks, locked | 14 mW | 1.73 mW | | |

The loop chose band 9, gain code 2 and k_P 9/8 at tt (K_rel 309.9 ppm per
code, detector offset 20.4 ps) and band 11, gain code 3 and k_P 10/8 at ss
(K_rel 301.4 ppm per code, offset 31.0 ps). An earlier version of the bench
with a 70-cycle run and counts at dithered codes measured 15.2 ps at tt in
sign-off from a preset about 200 ppm off (note 2.17 of `doc/notes/loop.rst`).
The settling at tt in `doc/plots/lock_tt.png` is from the 70-cycle hand run
`build/dev_loop/tt5`, which `make plots` draws.

The oscillator bench (`flotik/oscbench.py`) runs the transistor bias, DAC,
loop filter, vtoi, ring and buffers, one transient a gain code, stepping the
band and DAC codes through pin drivers.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| osc_fmin | band 0 at code 0, highest over gain codes | max 2.5 GHz | 2.061 GHz | 2.073 GHz | 1.746 GHz |
| osc_fmax | band 15 at code 1023, lowest over gain codes | min 5.0 GHz | 6.674 GHz | 5.822 GHz | 7.387 GHz |
| osc_overlap | worst band-pair overlap | min 15% | 53.5% | 48.9% | 55.4% |
| osc_monotonic | smallest rise of a band's lowest frequency | min 1% | 3.56% | 3.33% | 4.10% |
| osc_linearity | spread of the local tuning gain | max 30% | 50.5% (missed) | 59.8% (missed) | 51.3% (missed) |

The figures are from the bench runs `build/osc/o2_tt`, `o2_ss` and `o2_ff`
(`signoff sim` of the osc bench) on the netlists of this release. The local
tuning gain falls towards the top code because the cell's swing grows with
its current, so osc_linearity is missed at every corner (pending).
The tuning curves are in `doc/plots/tuning.png`.

The block benches of the project's own rows ran through `signoff sim` at
each corner.

| row | bench and figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| vtoi_track | vtoi_sweep: largest distance of vr from vctl, codes 0 to 1023 | 1 code | 0.06 | 0.90 | 0.02 |
| vtoi_slope | vtoi_sweep: local slope's distance from 1 | 10% | 0.2% | 4.1% | 0.02% |
| gate_pulse | gate: shortest clkout pulse while the enable toggles | min 45% | 49.38% | 49.56% | 49.36% |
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

The CPU time of each bench, on one thread with the machine shared by other
simulations, is given below against its run limit.

| bench | CPU a corner | run limit |
|---|---|---|
| loop | 38.6 min at tt, 38.4 at ss (transistor run 29.6 and 28.7), under 1 at ff where it stops | 90 min |
| osc | 27.8 min at tt, 26.4 at ss, 42.0 at ff | 90 min |
| logic | 5 min (no corners) | 16 min |
| gate | 2 min | default |
| vtoi_sweep | under 0.5 min | default |

A whole `signoff run` needs some 200 CPU minutes (180 budgeted), and the loop
and osc benches are over their own budgets of 20 and 10 minutes a corner. The
planted band-leg fault is written but not entered, because it would rerun the
osc bench at three corners, another 96 CPU minutes. One clean-clone run of `.ci/run`
on this machine's 8 cores took 49 minutes and ended SIGNOFF OPEN, with the
planted accumulator fault caught.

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

What is open now, in short: the loop at ff, osc_linearity, the model and
every row it judges, the noise budget, the buffer, divider, DAC, pump, bias,
wake and drift benches, the flow, two planted faults, vtoi's offset under
mismatch and the CPU budget. The design review table is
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
