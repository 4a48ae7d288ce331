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
detection and standby with held codes. It opens the clock output through a
glitch-free gate once the loop is locked after a cold start, and after a
standby exit or a step to a calibrated N as soon as a 128-cycle count
agrees with the target. In standby the bias, DAC,
vtoi and the ring's replica and tail references stay on, so the ring leaves
its defined state within 0.07 ns of run.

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

Every figure below comes from the schematic (no layout exists), from the
loop model, or from the logic against the behavioural model, and names the
run that made it. The tables are from the clean-clone sign-off run of
commit 808cc7a (`HOME= CI=true bash .ci/run` on 8 cores, 48
minutes), which ended SIGNOFF OPEN. Random jitter, phase noise,
σ_t, bandwidth and peaking are estimates from the noise budget (device
noise from .noise and the ring's impulse sensitivity from charge kicks,
`flotik/noise.py`), and are labelled so. No noiseless run's jitter is
given as random jitter. The rows are those of the specification and of the
project's own configuration (`signoff/flotik.toml`).

The closed transistor loop at N = 20 is run by the loop bench
(`flotik/loopbench.py`). It measures the ring with one run a gain code,
predicts the band and checks it with one run, counts the open loop once for
the integral preset, and measures the detector's decision offset. It then
starts the loop locked at that offset, with the DAC's pins held at the
preset code from the operating point, and runs 50 reference cycles on
transistors with a 10 ps reference phase step at cycle 4. The whole
transistor loop runs at every corner. The bench then fits the behavioural
loop (`model/behavioural.sp`) to what it measured and runs it on the same
preset, pins, integral path and reference edges, and compares the two
timing-error responses cycle by cycle (row agreement, loop notes
section 4).

The figures are from that run's loop bench at each corner.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| lock_tt, lock: hold, last 32 cycles (ps) | 10 | 2.93 | 5.16 | 3.26 |
| lock_tt_freq, lock_freq: 16-cycle frequency error (ppm) | 100 | 27.4 | 1.5 | 0.5 |
| spur (dBc) | -35 | -75.7 | -68.4 | -53.9 |
| power (mW), row at tt | 14 | 2.01 | 2.30 | 1.85 |
| agreement: model against transistors after the phase step (%) | 20 | 28.9 | 33.9 | 53.7 |
| detector offset (ps), no row |  | 26.1 | 39.6 | 18.4 |

The settling at tt in `doc/plots/lock_tt.png` is from run `tt.w2`
(`python3 -m flotik.loopbench --corner tt --folder build/loop/tt.w2`), made
on the pump before its first switches.

Standby keeps the bias, the DAC, vtoi and the ring's replica and tail
references on, so a wake switches only the cells' tails, the buffers, the
dividers, the detector and the pump. The wake bench (`flotik/wakebench.py`)
runs the whole `pll.sp` from standby with held codes at N = 20 and N = 10,
with rstb released one reference cycle before run as the logic does.

The figures are from that run's wake bench.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| wake_start: run to the first ring edge, worst N (ns) | 0.3 | 0.064 | 0.064 | 0.056 |
| wake_edges: ring edges in the first divider period minus N | 0 | 0 | 0 | 0 |

The oscillator bench (`flotik/oscbench.py`) runs the transistor bias, DAC,
loop filter, vtoi, ring and buffers in one transient over the points its
rows read: every band's two ends at gain code 0, and bands 0, 7 and 15 at
every 128 codes at every gain code. `make osc-sweep CORNER=C` runs the full
sweep over every gain code. At tt, ss and ff it settled every point and
gave the bench's figures within 0.7 points of spread (runs sweep_tt,
sweep_ss and sweep_ff, doc/notes/ring.rst section 4.2).

The figures are from that run's osc bench.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| osc_fmin (GHz) | max 2.5 | 1.945 | 1.989 | 1.689 |
| osc_fmax (GHz) | min 5.0 | 6.327 | 5.840 | 6.734 |
| osc_overlap (%) | min 15 | 56.0 | 53.4 | 57.1 |
| osc_monotonic (%) | min 1 | 3.52 | 3.32 | 3.98 |
| osc_linearity (%) | max 30 | 7.6 | 27.6 | 14.1 |
| osc_settled (points) | 0 | 0 | 0 | 0 |
| supply pushing, band 11, code 512, gain code 2 (ppm/mV), no row |  | 429 | 785 | 311 |

The block benches run on the transistor netlists at each corner. The DAC
and pump benches loop over the mismatch seeds 1 to 30, solving each point
by Newton from the nominal solution at the same point.

The figures are from that run's block benches. The divider's figures are
lower bounds, because its sweep ends at the first 0.75 GHz step at or above
the ring's own top.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| band_order: smallest band step at code 1023, gain code 3 (%) | min 1 | 3.31 | 3.02 | 3.57 |
| band_order_settled (points) | 0 | 0 | 0 | 0 |
| drift: spare DAC codes, calibrated at -40 C and 0.70 V, held at 125 C and 0.665 V, N = 10 and 20 | min 64 | 190 | 86 | 376 |
| drift_settled (points) | 0 | 0 | 0 | 0 |
| div_fmax (GHz, lower bound) | min 6.0 | 7.50 | 6.75 | 8.25 |
| div_top (%, lower bound) | min 0 | 6.5 | 5.5 | 8.9 |
| bias_start (ns) | 200 | 129.2 | 135.0 | 119.2 |
| dac_dnl, worst of 30 seeds (LSB) | 0.5 | 1.269 | 1.215 | 1.804 |
| cp_ratio, worst of 30 seeds (%) | 10 | 2.55 | 6.64 | 3.12 |
| vtoi_track (codes) | 1 | 0.06 | 0.94 | 0.02 |
| vtoi_slope (%) | 10 | 0.20 | 4.35 | 0.02 |
| gate_pulse (%) | min 45 | 49.00 | 49.23 | 49.03 |
| gate_edges (edges) | 0 | 0 | 0 | 0 |

A calibrated set follows temperature and supply only while the integral
code stays within 16 to 1007. At ss, sets calibrated at -40 C for N = 12
to 18 leave that range before the die reaches 125 C, and a set calibrated
warm leaves it as the die cools: one calibrated at 125 C and 0.665 V at
every N at ss, and one calibrated at 25 C and 0.70 V for N = 14 to 20 at
tt. Leaving it raises loss of lock and a new band search with clkout
closed.

The model bench (`flotik/modelbench.py`) measures the blocks at the
corner with its own short transistor runs (a ring table of every band at
code 0 and K_rel at every gain code, the pump ratio and DAC step, the
detector's decision offset, and wakes at N = 20 and 10), fits the model
(`flotik/fit.py`), and runs the loop model: the Verilog-A ring and divider
at f_out/N, behavioural detector, pump, DAC and filter, and pll_ctrl through
Verilator. Cold lock runs at N = 10, 14 and 20 and with the preset one and
two counts off, relocks at N = 10 and 20 with the restart swept over two
output periods and K_rel at the fit and at 200 and 450 ppm a code, and
steps onto stale sets. The bandwidth rows come from the loop equations
(`flotik/loopmodel.py`) at the fixed point of σ_t and bandwidth with the
noise budget, at every N and with the pump at plus and minus 10% and the
lock code at 128 and 896. The phase noise by source at ss is drawn in
`doc/plots/phase_noise_ss.png` (run build/noise/f_ss, an estimate).

The figures are from that run's model bench, except cold lock, which is
from the clean-clone sign-off run of commit 29f1018 (SIGNOFF OPEN, 31 of
42 spec items, both planted faults caught), after the twofold gear was
extended; that run gave the same relock, reopening and stale figures.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| cold_lock: worst N, presets off, band search and calibration (us) | 20 | 10.79 | 17.01 | 10.84 |
| relock: worst N, restart swept, K_rel ends (ns) | 1000 | 33076 | 32628 | 36128 |
| reopen: standby exit to clkout open within 100 ppm (ns), own row | 1000 | 25312 | 25304 | 33308 |
| stale: stale-set steps not closed by the stale path (runs), own row | 0 | 2 | 3 | 1 |
| nstep: step between calibrated N (ns), stretch | 1000 | 24696 | 24536 | 32680 |
| bw_low: lowest -3 dB bandwidth over N (MHz), estimate | min 6 | 1.11 | 1.09 | 0.99 |
| bw_high: highest -3 dB bandwidth over N (MHz), estimate | 15 | 1.61 | 1.81 | 1.40 |
| peaking (dB), estimate | 2 | 10.19 | 9.81 | 11.85 |
| sigma_t at the detector, fixed point (ps), estimate, no row |  | 78.0 | 67.1 | 112.3 |
| jitter: random jitter at 5.0 GHz (ps rms), estimate, row at ss | 5 | 59.1 | 43.5 | 86.4 |

The noise budget puts most of the jitter in each ring cell's tail
reference and in the shared bias and vtoi, whose noise reaches every tail
through a mirror of some 42 times. The loop was sized for 3 ps at the
detector, so at the estimated noise its fixed point runs to tens of
picoseconds and a bandwidth near 1 MHz (noise notes section 3, ring notes
section 10). Relock and reopening are missed for the
reasons given in the model notes, section 5, and in `signoff/pending`.

The logic bench (`flotik/logicbench.py`) closes a behavioural loop in
ngspice around the whole pll_ctrl through d_cosim and runs thirteen
self-checking cases on nine ring tables, among them a high-gain ring's
relock, a low-gain ring that needs the second band pass, an N step after a
short lock, the reopening time and stale sets after a supply change. The
Icarus reset test of pll_ctrl leaves no output bit unknown.

The figures are from that run's logic bench and reset test.

| row | limit | value |
|---|---|---|
| logic_bench: failed checks | 0 | 0 |
| logic_cases: cases run to the end | min 8 | 13 |
| logic_reset: output bits unknown after reset | 0 | 0 |

The CPU time of each bench in the clean-clone CI run of commit f95fe7f
(`HOME= CI=true bash .ci/run` on 8 cores, 38 minutes, SIGNOFF OPEN with
31 of 42 spec items), as each bench printed it, with eight benches sharing
the 8 cores, is given below against its run limit. The bias and vtoi sweep
decks print no CPU time.

| bench | tt | ss | ff | run limit (min) |
|---|---|---|---|---|
| loop | 25.4 | 26.2 | 27.5 | 60 |
| model | 14.3 | 14.6 | 16.4 | 40 |
| osc | 17.4 | 17.1 | 16.3 | 40 |
| wake | 1.2 | 1.1 | 1.2 | 10 |
| band_order | 1.5 | 1.5 | 1.7 | 10 |
| drift | 2.9 | 3.4 | 3.1 | 10 |
| div | 1.6 | 0.8 | 2.1 | 10 |
| dac | 0.8 | 0.8 | 1.0 | 10 |
| cp | 0.5 | 0.4 | 1.2 | 10 |
| gate | 1.7 | 1.8 | 1.9 | 10 |
| logic | 11.5 (no corners) |  |  | 25 |

The benches that print their CPU time took 219.0 CPU minutes together in
that run. The whole `.ci/run`, with the installs, the tests, the bias and
vtoi sweep decks and the planted faults' reruns, took 246.4 CPU minutes
(user 244.5 and system 1.9, by `time`), against about 240 for a whole
sign-off run with the pool full (pending cpu_budget). No bench was timed
alone on an idle machine. A full pool costs 1.5 to 2.4 times a bench's own
CPU, so each bench's nominal CPU is at most its worst figure here divided
by 1.5, which gives (minutes, against half the run limit): loop 18.3 of
30, model 11.0 of 20, osc 11.6 of 20, wake 0.8 of 5, band_order 1.1 of 5,
drift 2.3 of 5, div 1.4 of 5, dac 0.7 of 5, cp 0.8 of 5, gate 1.2 of 5,
logic 7.7 of 12.5.
The planted faults of the band legs and the accumulator's sign were both
caught. The doubled pump source (`tests/faults/cp_doubled.patch`) is not
entered, because at the estimated noise no model row that is met moves
past its limit (pending fault_cp_doubled).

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

What is open now, in short: the agreement of model and transistors,
relock, reopening and stale sets, the bandwidth, peaking and
jitter rows at the estimated noise, the doubled-pump fault,
the buffer bench, the flow and its two rows, the DAC's DNL under mismatch,
the DAC gate net's kick at ss, the pump's charge loss near the top of vctl,
the flow's planted fault, the wire-load report, the crossings, vtoi's offset
under mismatch and the CPU budget. The design review table is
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
| flotik/ | Python package: measurements, decks, the loop equations, the noise budget, the model's fit, and the loop, model, osc, wake, band-order, drift, div, dac, cp, bias step, gate and logic benches |
| signoff/ | flotik.toml, the locked limits copy, pending |
| tests/ | pytest cases, cases/ written here, fixtures/ from elsewhere, faults/ planted patches |
| doc/ | design review table, logic datasheet section, design notes, plots |
