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
glitch-free gate only once the loop is locked. In standby the bias, DAC,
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

Every figure below comes from the schematic (no layout exists) or from the
logic against the behavioural model, and names the run that made it.
RESULTS_SOURCE Random jitter and phase noise have not been estimated yet,
and no figure here is one. The rows are those of the specification and of
the project's own configuration (`signoff/flotik.toml`).

The closed transistor loop at N = 20 is run by the loop bench
(`flotik/loopbench.py`). It measures the ring with one run a gain code,
predicts the band and checks it with one run, counts the open loop once for
the integral preset, and measures the detector's decision offset. It then
starts the loop locked at that offset, with the DAC's pins held at the
preset code from the operating point, and runs 50 reference cycles on
transistors with a 10 ps reference phase step at cycle 4. The whole
transistor loop runs at every corner.

LOOP_TABLE

The settling at tt in `doc/plots/lock_tt.png` is from run `tt.w2`
(`python3 -m flotik.loopbench --corner tt --folder build/loop/tt.w2`).

Standby keeps the bias, the DAC, vtoi and the ring's replica and tail
references on, so a wake switches only the cells' tails, the buffers, the
dividers, the detector and the pump. The wake bench (`flotik/wakebench.py`)
runs the whole `pll.sp` from standby with held codes at N = 20 and N = 10,
with rstb released one reference cycle before run as the logic does.

WAKE_TABLE

The oscillator bench (`flotik/oscbench.py`) runs the transistor bias, DAC,
loop filter, vtoi, ring and buffers in one transient over the points its
rows read: every band's two ends at gain code 0, and bands 0, 7 and 15 at
every 128 codes at every gain code. `make osc-sweep CORNER=C` runs the full
sweep over every gain code.

OSC_TABLE

The block benches run on the transistor netlists at each corner. The DAC
and pump benches loop over the mismatch seeds 1 to 30.

BLOCK_TABLE

The logic bench (`flotik/logicbench.py`) closes a behavioural loop in
ngspice around the whole pll_ctrl through d_cosim and runs eight
self-checking cases on four ring tables. The Icarus reset test of pll_ctrl
leaves no output bit unknown.

LOGIC_TABLE

CPU_TEXT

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

What is open now, in short: the model and every row it judges (agreement,
cold lock, relock, bandwidth, peaking), the noise budget and the jitter row,
the buffer bench, the flow and its two rows, the DAC's DNL under mismatch,
the pump ratio at ss, one unsettled point of the drift bench at ff, the
DAC gate net's kick at ss, two planted faults, the wire-load report, the
crossings, vtoi's offset under mismatch and the CPU budget. The design review table is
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
| flotik/ | Python package: measurements, decks, and the loop, osc, wake, band-order, drift, div, dac, cp, bias step, gate and logic benches |
| signoff/ | flotik.toml, the locked limits copy, pending |
| tests/ | pytest cases, cases/ written here, fixtures/ from elsewhere, faults/ planted patches |
| doc/ | design review table, logic datasheet section, design notes, plots |
