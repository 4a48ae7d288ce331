.. ===========================================================================
.. ring.rst  Ring oscillator design and tuning results
.. ===========================================================================

==========================
Ring oscillator
==========================

1. Design
=========

The ring is four ring_cell stages and a one-fifth-scale replica half cell
(ring_replica). The replica sets the PMOS load gate (vload) so that the low
level of a fully switched output sits 0.3 V below vdd. Each cell sums a
fixed part (vbn, 8 uA at tt) and a controlled part (vbc, scaled by the
gain code) in a local reference, folds the sum up and mirrors it onto
gate_base. Every tail leg, the 6-unit base leg and the band legs of 1, 2, 4
and 8 units, takes gate_base, so the control moves every band by the same
fraction.

The reference devices run in weak inversion, so the tail current is linear
in the DAC code only if their sources, drains and the fold pair hold still.
The enable switch under the reference is wide enough that common moves by
under 2 mV, the reference devices are long against DIBL, and the fold
pair works in weak inversion, where sum falls by little as the current
rises (note 6.12).

The ring's frequency rises with its current by less than the first power
(note 6.9), so a tail current that is linear in the DAC code still gives
a df/dcode that falls towards code 1023. vtoi's diode on vbc is therefore
20 nm long against the 80 nm reference devices. The controlled current
then rises a little faster than vctl, which offsets most of that
curvature (note 6.16).

The replica, its amplifier and every cell's tail reference run on en, so
vbn, vbc, gate_base and the amplifier's output (vrep) hold their operating
levels in standby. run switches only the cells' tails, through a series
switch between the pair and the tail legs, and the load gates, which the
replica parks at vdd and connects to vrep. At rest the ring's output sits
at its low level on ringp and at vdd on ringn, with one pending edge in the
last stage, so ringp rises one stage delay after run (note 6.20).

2. Sizes
========

The sizes that set the range are listed below. The reasons are beside each
device in the netlists.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - Npair_p, Npair_n
     - 160 fins
     - low Vgs keeps the tail out of triode at the ss top
   * - Ncross_p, Ncross_n
     - 60 fins
     - gain at the crossing above 1.4 with the wider pair
   * - Nload_p, Nload_n
     - 120 fins
     - larger loads lower the cell gain and stall the ring at band 15
   * - Cout_p, Cout_n
     - 22 fF
     - about 36 fF with the junctions of the 341 fins on each output, band 15 at code 1023 near 5.5 GHz at ss
   * - tail unit
     - 10 fins, l = 40 nm
     - 25 uA at tt and code 0 (Nref_diode 4 fins)
   * - Nref_fix
     - 10 fins, l = 160 nm
     - fixed part, long so that the fall of sum leaves it flat
   * - Nref_ctl, Nref_g0, Nref_g1
     - 8, 2 and 3 fins, l = 80 nm
     - gain codes of 8, 10, 11 and 13 fins, 1.6 times the first gate area on vbc
   * - Nsel_en
     - 128 fins
     - under 2 mV drop, no source degeneration of the reference
   * - Nfold_diode, Nfold_copy
     - 64 fins, l = 80 nm
     - weak inversion, sum falls by 40 to 50 mV over the range
   * - replica
     - one fifth of the cell
     - same current density as the cell
   * - Ndiode (vtoi)
     - 20 fins, l = 20 nm
     - controlled current slightly faster than vctl, K_rel of the top gain code near 300 ppm per code at ss

3. Tuning bench
===============

``flotik/oscbench.py`` is the command bench osc. It runs bias, dac, lpf,
vtoi, the ring and both outbuf instances as pll.sp wires them, with the clock
root and a 4-fin inverter for the div2 clock input as loads. en is held high
behind 100 ohm from the operating point, because the bias needs more than
100 ns to settle and the sequencer raises en long before run. run and every
band, gain and DAC pin are driven as the logic drives them: a source with
20 ps edges, 100 ohm and two bench inverters. The logic's output flops are
alike and share the reference clock, so the pins differ by the flop's rise
against fall clock-to-Q, 46.9 ps against 45.4 ps for DFFHQNx1 at 0.72 fF
in the kit's RVT TT library. A rising pin therefore leaves its source
1.5 ps after a falling one, and each inverter pair drives its own pin's
load.

3.1 Points
----------

One transient at each corner steps the DAC code only between groups, in the
order 0, 1023, 896 and down by 128 codes to 128, and steps band and gain
code within a group. Each row is read from the points below.

.. list-table::
   :header-rows: 1

   * - row
     - points it reads
   * - osc_fmin
     - band 0 at code 0, every gain code
   * - osc_fmax
     - band 15 at code 1023, every gain code
   * - osc_overlap, osc_monotonic
     - every band at codes 0 and 1023, gain code 0
   * - osc_linearity
     - bands 0, 7 and 15 at every 128 codes, every gain code
   * - osc_settled
     - every point above and the pushing pair

Gain code 0 stands for the other gain codes in the overlap and the band
step. At code 0 the controlled legs carry no current, so a band's lowest
frequency does not depend on the gain code, and a higher gain code only
raises the top of each band. The overlap (f(b, 1023) - f(b + 1, 0)) /
(f(b, 1023) - f(b, 0)) then grows with the gain code, and the band step
f(b + 1, 0) / f(b, 0) stays the same. The bench checks both from bands 0,
7 and 15: their code 0 points must agree across the gain codes within the
edge precision, and their code 1023 points must not fall below gain code
0. Otherwise the bench fails. In runs c25_tt, c25_ss and c25_ff, which
measured every band at every gain code, gain code 0 gives the worst overlap
by 8 points or more at each corner, and the smallest band step of any gain
code lies within 0.003 points of gain code 0's.

The run closes with the supply pushing at band 11, code 512 and gain code
2, the point of the hand figure: the same point at the corner's supply and
5 mV above it, both the ring's and the other blocks' supplies raised
through their sources in 0.1 ns. osc.pushing_ppm_mv is the change per mV
in ppm. No row reads it.

3.2 Settling and frequency
--------------------------

A period window runs from a zero crossing of one stage's differential
output to its next crossing in the same direction. The four stages cross
zero eight times a period, so the first window starts within an eighth of
a period of the settle. A point has settled once every later window's
period lies within a tolerance of the mean of the later windows, and every
later window mean of vload and vbc within its tolerance of theirs (vbc is
not waited for at code 0, where it lies below the reference threshold).
The settled windows must span the cycles of the point's class, and the
frequency and the ring current are taken over the last windows that span
them, because the test cannot see a tail as slow as its own window (note
6.13). A point that falls short is counted in osc.unsettled_points and
enters the figures with its last windows.

.. list-table::
   :header-rows: 1

   * - class
     - points
     - period
     - vload
     - vbc
     - cycles
   * - sweep
     - bands 0, 7 and 15 at every code, and the pushing pair
     - 0.2%
     - 2 mV
     - 1 mV
     - 2
   * - edge
     - the other bands at codes 0 and 1023
     - 0.5%
     - 5 mV
     - 2 mV
     - 1.5

Each point's segment is a settling allowance, then its cycles and a quarter
of a period, all at the slowest frequency expected at that band, code and
gain code (5% or more below every point of the tables in tests/cases).
After a band or gain step the ring settles in a few cycles at the low
bands, so those allowances are counted in slow periods. In the high bands
the replica loop sets the time instead: after a step into band 15, vload
rings with a period near 0.7 ns and the ring period carries a tail of
0.1% to 0.5% for about 1.2 ns, so each allowance has a floor in ns. A gain
step switches a reference leg onto the fold node, whose charge kicks the
period by up to 6% at code 256. The DAC allowances are those of note 6.13.

.. list-table::
   :header-rows: 1

   * - step
     - allowance
   * - first point, band 0 at code 0 from standby
     - 5.0 ns
   * - band code up by one, at most two bits
     - 2.0 periods, at least 0.8 ns
   * - band code down by one, at most two bits
     - 2.1 periods, at least 0.65 ns
   * - any other band step, with or without the gain code
     - 3.0 periods, at least 1.4 ns
   * - gain code by one bit, a leg switched on
     - 2.5 periods, at least 1.0 ns
   * - gain code by one bit, legs switched off only
     - 2.1 periods, at least 0.85 ns
   * - any step up out of a code under 128 (code 0 to 1023 here, 64 to
       959 in the drift bench)
     - 7.0 ns
   * - 128 codes down to code 640 and above
     - 2.8 ns
   * - 128 codes down to codes 512 and 384
     - 4.5 ns
   * - 128 codes down to code 256
     - 6.3 ns
   * - 128 codes down to code 128
     - 9.5 ns
   * - any other step up, from code 128 or more (no osc bench visit)
     - 4.5 ns
   * - supply raised by 5 mV
     - 1.5 ns

The deck uses a 4 ps step limit (50 steps a cycle at 5 GHz) at every
corner, and the KLU solver at tt and ss (note 6.10). Two stops are
repeated once on the other solver, and any other stop fails the bench. A
KLU run that stops with a time step too small is repeated on Sparse 1.3,
because a held-code run of the drift case at ss, -40 C and 0.70 V stopped
so at a DAC step (run r4_drift_ss). A Sparse 1.3 run whose operating point
fails is repeated on KLU, because the operating point of gain code 0 at ff
failed on Sparse 1.3 with the bias of note 6.18 and converged on KLU
(run r4_ff_g0). The CPU time of both attempts is counted.

3.3 Figures and the full sweep
------------------------------

The figures are defined as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - fmin_ghz
     - band 0 at code 0, highest over the gain codes
   * - fmax_ghz
     - band 15 at code 1023, lowest over the gain codes
   * - overlap_pct
     - (f(b, 1023) - f(b + 1, 0)) / (f(b, 1023) - f(b, 0)), worst band and gain code
   * - band_step_pct
     - f(b + 1, 0) / f(b, 0) - 1, smallest band and gain code
   * - krel_spread_pct
     - largest over smallest df/dcode between neighbouring sweep codes, minus one, worst of bands 0, 7, 15 and every gain code
   * - pushing_ppm_mv
     - f at 5 mV above the supply over f at the supply, minus one, in ppm per mV

For one N the loop locks at one frequency, so K_rel at the lock code is the
local slope over that frequency, and its spread over the lock codes is the
spread of df/dcode.

``make osc-sweep CORNER=tt`` runs every band's ends at every gain code in
the same transient (``python3 -m flotik.oscbench sweep``), which the notes
and the tuning plots use. Its figures read the overlap and band step of
every gain code.

``python3 -m flotik.oscbench plot doc/plots/tuning.png build/osc4/r4_tt_g0 build/osc4/r4_ss_g0 build/osc4/r4_ff_g0 --gain 0``
draws the tuning curves from the point tables that three runs left in their
folders. doc/plots/tuning_tt.png is drawn the same way from r4_tt_g2 with
``--gain 2``, the gain code nearest 300 ppm per code at tt.

3.4 Band order bench
--------------------

``flotik/bandorder.py`` is the command bench band_order. It runs the deck
of the osc bench and steps the band code from 0 to 15 at DAC code 1023 and
gain code 3, and prints band_order.step_pct, the smallest rise of a band's
frequency over the band below (row band_order, at least 1%). The ring's
frequency rises less than linearly with its tail current, and the less the
higher the current, so a band's share of the tail counts for least at the
top code and the top gain code. The tables of runs c25_tt, c25_ss and
c25_ff put the smallest steps there (3.36%, 3.24% and 3.62%, against 3.47%,
3.40% and 3.94% at code 0). Every point is held to the sweep precision, and
unsettled points are counted (row band_order_settled). The planted fault
band_swap (tests/faults/band_swap.patch) swaps the select lines of the two
lowest band legs, and the bench then finds band 2 below band 1.

4. Results
==========

The ring in spice/ is attempt 4 (section 8.4) with the bias of note 6.18
and load capacitors of 25 fF (note 6.19). The runs c25_tt, c25_ss and
c25_ff (build/osc/c25_<corner>, four gain codes in one run each) gave the
figures below on the earlier bench, which ran one transient a gain code
over every band's ends and the sweep codes with the code pins on PWL
sources (section 7.6). The runs r4_tt,
r4_ss and r4_ff are the same ring with 22 fF loads.

.. list-table::
   :header-rows: 1

   * - run
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - CPU (min)
   * - c25_tt
     - 1.910
     - 6.286
     - 55.2
     - 3.47
     - 6.3
     - 26.5
   * - c25_ss
     - 1.970
     - 5.924
     - 53.4
     - 3.40
     - 15.7
     - 26.0
   * - c25_ff
     - 1.637
     - 6.601
     - 54.7
     - 3.93
     - 12.1
     - 28.0
   * - r4_tt
     - 2.031
     - 6.652
     - 55.3
     - 3.48
     - 5.5
     - 24.2
   * - r4_ss
     - 2.101
     - 6.286
     - 53.9
     - 3.32
     - 16.2
     - 23.7
   * - r4_ff
     - 1.738
     - 6.959
     - 54.9
     - 3.98
     - 12.6
     - 25.8

Every osc row is met at tt, ss and ff, osc_linearity at ss by 14.3 points.
These runs were made before the DAC's dumps were mended (doc/notes/pump.rst
note 10). The sign-off run of the osc bench on the mended DAC gave the same
range figures within 0.01 GHz and spreads of 6.9%, 17.1% and 12.5%.
The spread of each gain code, worst of bands 0, 7 and 15, and K_rel of
band 7 between codes 256 and 768 (ppm per code) are listed below.

.. list-table::
   :header-rows: 1

   * - run
     - spread, gain 0 to 3 (%)
     - K_rel, gain 0 to 3
   * - c25_tt
     - 5.5, 3.1, 3.7, 6.3
     - 237, 283, 304, 345
   * - c25_ss
     - 14.7, 14.0, 15.7, 13.7
     - 218, 261, 281, 318
   * - c25_ff
     - 12.1, 9.5, 8.2, 6.1
     - 271, 324, 348, 394

The gain code nearest 300 ppm per code is gain code 2 at tt (304), gain
code 3 at ss (318) and gain code 1 at ff (324), where gain code 0 gives
271. The loads move K_rel by less than 1%.

4.1 One transient at tt
-----------------------

The lean bench of section 3 on the ring before note 6.20 (run l1_tt,
build/osc/l1_tt, floors of 0.35 to 0.7 ns) gave fmin 1.910 GHz, fmax
6.275 GHz, overlap 55.3% and a band step of 3.07%, with 11 points of band
15 unsettled, which carried the spread to 71.2%. The supply pushing at
band 11, code 512 and gain code 2 was 5.0543 GHz at 0.700 V and 5.0670 GHz
at 0.705 V, 503 ppm/mV (schematic, run l1_tt), and 506 ppm/mV in run
sw1_tt. On the ring of note 6.20 the bench does not settle (note 6.21),
and the figures of the sign-off runs at tt and ss are in section 4.3.

4.2 Full sweep at tt
--------------------

``make osc-sweep CORNER=tt`` ran once, as run sw1_tt (build/osc/sw1_tt,
ring before note 6.20, 214 points, 350 ns, 27.9 CPU minutes with the
machine full), with the first window test of section 7.7. Every point
passed that test, and it gave fmin 1.910 GHz, fmax 6.282 GHz, overlap
55.3%, band step 2.87%, spread 21.0% and pushing 505.8 ppm/mV. Under the
present test 10 of its points fall short and code 0 moves by 0.34% with
the gain code, so its band step and spread are not figures of the ring.
The sweep has not been rerun with the present allowances.

On the present netlists (the osc deck's blocks as in commit a103b9e, and
the visit order and allowances of section 9) ``make osc-sweep CORNER=tt`` ran as build/osc/sweep_tt
(214 points, 396.2 ns, 22.9 CPU minutes at a load of about 9 on 8 cores,
schematic). Every point settled, and it gave fmin 1.9449 GHz, fmax
6.3282 GHz, overlap 55.97%, band step 3.487%, spread 7.96% and pushing
429.5 ppm/mV, with code 0 moving by 0.059% over the gain codes. At ss and
ff (build/osc/sweep_ss and sweep_ff, the two run side by side on an
otherwise idle machine) every point settled, and the sweep gave the
figures below.

=====================  ==========  ==========  ==========
Figure                 tt          ss          ff
=====================  ==========  ==========  ==========
fmin (GHz)             1.9449      1.9892      1.6897
fmax (GHz)             6.3282      5.8403      6.7341
overlap (%)            55.97       53.29       57.16
band step (%)          3.487       3.318       3.976
spread (%)             7.96        27.86       14.79
pushing (ppm/mV)       429.5       779.0       307.0
CPU (min)              22.9        17.0        18.4  
=====================  ==========  ==========  ==========

5. Crossings and drift
======================

The crossings were run with ``--temp`` and ``--vdd`` on the ss and ff
corners: the ss crossing on the final ring (c25_xss, build/osc) and on
the same ring with 22 fF loads, and the ff crossing on the latter, each
gain code as its own run (build/osc4). The figures are listed below, with
those of the ring of attempt 3 before the junctions for comparison.

.. list-table::
   :header-rows: 1

   * - case
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - CPU (min)
   * - ss, -40 C, 0.665 V, 25 fF (c25_xss)
     - 2.317
     - 6.760
     - 55.9
     - 3.09
     - 12.5
     - 26.5
   * - ss, -40 C, 0.665 V, 22 fF (r4_xss_g0 to r4_xss_g3)
     - 2.472
     - 7.178
     - 56.0
     - 3.19
     - 12.7
     - 24.5
   * - ff, 125 C, 0.665 V (r4_xff_g0 to r4_xff_g3)
     - not measured
     - 5.943 (band 15 at code 1023, gain code 0)
     - not measured
     - not measured
     - not measured
     - 23.8
   * - ss, -40 C, 0.665 V, attempt 3, gain codes 0 and 3
     - 2.273
     - 7.108
     - 55.4
     - 3.22
     - 21.1
     - 13.9
   * - ff, 125 C, 0.665 V, attempt 3, gain codes 0 and 3
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - 13.7

At the ss crossing every row is met, fmin by 7.3% on the final ring (band
0 at code 0 at 2.317 GHz) and by only 1.1% with 22 fF loads (2.472 GHz).
The spread per gain code is 12.5%, 8.8%, 7.1% and 6.0%.

At the ff crossing 11, 8, 10 and 9 of the 53 points of gain codes 0 to 3
did not settle (33 at gain code 0 on the ring of attempt 3), so the bench
failed there. Bands 1, 2, 4, 6, 8 and 15 at code 0 and band 7 at some
sweep codes fail at every gain code. After a band step the period first
falls and then rises back over about 1.5 ns (band 7 at code 256 from 219 ps
to 281 ps, with 99 mV of differential swing), so the points run out of
segment before three cycles have settled. Band 0 at code 0 runs at 1.875
GHz and band 15 at code 1023 at 5.943 GHz or more, so the range itself
holds. The cause and the attempts are in note 6.17.

The drift case C3 was first run by hand (the osc bench's former drift
mode), which chooses the gain code by K_rel of band 8 and the band by band
search at code 512, for N = 20 (5.0 GHz) and N = 10 (2.5 GHz) at -40 C and
0.70 V. It then holds both and finds the DAC code that reaches the target
at the calibration point and at 125 C with 0.665 V and 0.735 V. The code
must lie between 16 and 1007. The results on the ring with 22 fF loads
(runs r4_drift_ss2 and r4_drift_ff) and at ss on the final ring (run
c25_drift_ss) are listed below.

.. list-table::
   :header-rows: 1

   * - process
     - N
     - gain code, band
     - code at -40 C, 0.70 V
     - code at 125 C, 0.665 V
     - code at 125 C, 0.735 V
   * - ss
     - 20
     - 2, 7
     - 430
     - none, band 7 tops out at 4.821 GHz
     - 954
   * - ss
     - 10
     - 0, 0
     - none, band 0 starts at 2.520 GHz
     - 757
     - 568
   * - ss, 25 fF
     - 20
     - 2, 8
     - 482
     - none, band 8 tops out at 4.768 GHz
     - 1001
   * - ss, 25 fF
     - 10
     - 0, 0
     - 222
     - none, band 0 tops out at 2.470 GHz
     - 855
   * - ff
     - 20
     - 1, 10
     - 473
     - 919
     - 790
   * - ff
     - 10
     - 0, 1
     - 672
     - 701
     - 602

C3 is met at ff, where the N = 20 code at 125 C and 0.665 V moved from
1007 (the limit, ring of attempt 3) to 919 with the bias of note 6.18. At
ss two cases fail. For N = 20 band 7 runs 17% to 18% slower at fixed codes
at 125 C and 0.665 V than at -40 C and 0.70 V (3.642 to 4.821 GHz against
4.386 to 5.857 GHz), against about 20% on the ring of attempt 3. A DC run
of one static cell (band 8, gain code 2) shows that the tail current at
fixed codes now holds within 2% over the same change, where it fell by 18%
with the first bias, so the rest is the cell's own frequency at a fixed
current. For N = 10 band 0 at code 0 runs at 2.520 GHz at -40 C and 0.70 V,
so 2.5 GHz is out of reach at the calibration point. With 25 fF loads
(note 6.19, run c25_drift_ss, 17.9 CPU minutes) the N = 10 code at the
calibration point is 222, but both N then fail at 125 C and 0.665 V: band
8 tops out at 4.768 GHz and band 0 at 2.470 GHz. The ring runs 17% slower
there at fixed codes, and a calibration code near mid-range leaves about
13% above it. Both remaining cases need a ring current that rises with
temperature by about the cell's own loss, or a band search at a quarter
of full scale, which leaves about 22% of range above the calibration
code. The ss run took 16.2 CPU minutes (r4_drift_ss2, after r4_drift_ss
stopped on KLU, section 3) and the ff run 14.7.

5.1 Drift bench
---------------

``flotik/driftbench.py`` is the command bench drift (row drift, at least
64 codes). At the corner's process it calibrates as the control logic
does out of reset, at -40 C and 0.70 V: band search at code 128 on gain
code 1, which keeps the highest band whose frequency there does not pass
N times 250 MHz, and the lock code interpolated between codes 128 and 768
of that band, for N = 20 and N = 10. K_rel between those codes must lie
within the logic's 200 to 450 ppm a code, or the bench fails, because the
logic would then move the gain code. It then holds band and gain code at
125 C and 0.665 V and measures the band at codes 64 and 959.
drift.spare_codes is the distance of the hot lock code from the nearer end
of the DAC range, worst N, interpolated between those two codes, so it is
64 or more exactly when the target lies between them. The three runs
(search, 16 points; lock, 2; held, 4) take some 50 ns.

6. Design notes
===============

The notes below record circuits that did not work and the fix for each.

6.1 Split legs over the device budget
-------------------------------------

A fixed and a controlled device in every leg, each with its own gated gate
line, needed 44 devices a cell before the gain code was added, because every
band bit needs a complement inside the cell. The split was moved into a local
reference (fixed input from vbn, controlled inputs from vbc, summed and
mirrored to gate_base), so each leg is one device. Every leg still carries
the same controlled share.

6.2 Instance names starting with P
----------------------------------

ngspice reads an instance whose name starts with P as a coupled transmission
line, and the first netlist failed to parse. Every transistor, PMOS included,
is named with a leading N.

6.3 Bias switch in vtoi
-----------------------

The en switch in the vtoi bias branch was written with gate and source
swapped, so the PMOS bias line sat at vdd and the amplifier had no tail
current. With the terminals in order, vr follows vctl to within 1 mV at
DAC code 512.

6.4 Gain at the crossing
------------------------

With a plain triode PMOS load, the replica sets vload close to where the load
saturates at the full tail current. At the crossing each side carries half
the current through a much lower resistance, and the DC gain of the cell was
about 1.0 in band 7. A four-stage ring needs more than 1.41, so the ring
settled at the balanced point. A cross-coupled NMOS pair was added. The
cross pair carries no current once the cell has switched, so the replica
does without it.

6.5 Start-up collapse
---------------------

In standby vload is parked at vdd and the outputs are held at vdd and near
vss. The tails came on faster than the replica amplifier pulled vload down,
every output fell to near vss, and the differential state was lost. In a
noiseless simulation the ring then stayed at the balanced point. The
amplifier tail was raised to 20 uA so that vload follows the tails.

6.6 Self-loaded frequency
-------------------------

Sized for about 3 mW, the self-loaded cells ran at 16 to 21 GHz in band 7.
A load capacitor on each output sets the stage delay instead, which also
makes the wire load a small part of the node capacitance.

6.7 Operating point without rshunt
----------------------------------

The loop decks needed ``.option rshunt=1e10`` to converge (L3). In the ring
two nodes had no DC path. With the gain bit low and vbc near 0 V, ctl0 and
ctl1 sit between two off NMOS devices, and at ff with gain code 0 the
operating point failed. With run low, the reference common node sits
between Nsel_en and the reference devices, all off, and the operating point
failed again at ff. A 1 GOhm resistor on either node made it converge, which
located each fault. Each gain bit now has a local inverter and an NMOS
(Nrest_g0, Nrest_g1) that ties ctlX to common while the bit is low, and a
1-fin pmos_slvt (Nclear_common) clears common while en is low. The clear
stops about one threshold above vss, so vbn keeps a small current in the
reference and the standby ring draws some 9 uA more at ss than with common
parked at vdd. Parking common at vdd was tried and dropped. sum then has no
DC level at ss and -40 C, and on wake common falls by the whole supply and
kicks vbc down by 176 mV at ss, which vtoi at code 0 does not restore for
several ns. The osc decks converge at tt, ss, ff and both crossings with no
simulator option.

6.8 Top band at ss
------------------

With 80-fin pairs and 50 uA tail units, band 15 at ss tuned only 11% over
the DAC range at gain code 0 against 21% at band 0, and reached 5.0 GHz at
code 1023 with an ideal vctl/R_V/8 current in place of vtoi. The tail node
fell to 0.22 V at full current, the pair left saturation and the replica
amplifier could no longer hold the low level. Larger loads (180 and 240 fins)
lowered the cell gain and stalled the ring at band 15. A smaller swing
(Rvref 40k and 45k) gave irregular periods. A 160-fin pair lifted the tail
node to 0.28 V and the span at band 15 to 17%. Halving the tail unit to
25 uA (Nref_diode from 2 to 4 fins) with the load capacitor from 62 fF to
31 fF raised the range from band 0 at code 0 to band 15 at code 1023 from
2.77 to 2.83 times at ss and halved the power. At the lower current density
band 0 at ff runs slower than at ss, so 36 fF leaves margin at both ends.

6.9 Frequency against tail current
----------------------------------

Frequency rises with tail current by less than the first power, because the
outputs do not reach the replica's low level at the lower bands (0.13 V of
swing at band 0 against 0.27 V set by the replica at ss) and the swing grows
with the current. df/dcode therefore falls towards code 1023 at every band.
The exponent between codes 0 and 1023 is about 0.77 at tt, 0.71 at ss and
0.92 at ff. Note 6.12 shows that the tail current itself was the larger
part of the first sizing's spread.

6.10 Outbuf latch and the time step
-----------------------------------

At ff, and at tt with a 5 ps step limit, the osc deck stopped with a time
step too small a few ns into the run, always where the outbuf latch
(Nlap, Nlan, Nlbp, Nlbn) flipped. The same deck with those four devices
commented out ran, and removing Nhold did not help. abstol, chgtol,
trtol, itl4, xmu and gear did not help either. The pair is now 1 fin and
no longer latches, and every corner runs at 4 ps with no retry. With KLU,
5 ps and 6 ps still stopped at ff in the first nanosecond, with ngspice
naming the input node of the en driver, so the limit stays at 4 ps. At
4 ps KLU stopped once at ff, 70 ns into run a3_ff_klu, after a singular
matrix at the drain of the replica amplifier's tail device. The same deck
ran past that point on Sparse 1.3, so the ff process keeps the default
solver.

6.11 vtoi wake from code 0
--------------------------

At code 0 the vtoi output device is off, and after a DAC step to code 128
its drive node slews for about 4 ns at tt before vbc moves, and vbc is still
rising 12 ns after the step at ss. The first bench runs, which started at
code 0 and stepped upward, measured band 15 at code 128 at the code 0
frequency, because the periods were steady and nothing had yet moved. The
bench now starts at the top code and steps the DAC code down, so vtoi never
leaves its off state during a run, and it also waits for vbc to settle at
every code above 0.

6.12 Compression of the tail current
------------------------------------

With the first sizing the tail current itself rose less than linearly with
the DAC code. A DC sweep of one static cell and the replica on the bias,
dac, lpf and vtoi blocks gave a spread of the current slope of 28.6% at tt,
39.2% at ss and 25.6% at ff (band 7, gain code 3), against a linear vctl.
Three causes were found. Nsel_en (4 fins) carried the whole reference
current, so common rose by 8 mV over the DAC range at gain code 3. The
reference devices run in weak inversion, where 8 mV of source
degeneration removes about a fifth of the current. sum falls by 30 to
65 mV as the current rises, and the 40 nm reference devices lose current
through DIBL. The fold diode and its copy see drain voltages that move
88 mV apart over the range. Nsel_en is now 128 fins (1.5 mV at most), the
fixed device is 160 nm long and the controlled devices 80 nm, and the fold
pair is 64 fins at 80 nm in weak inversion. The same sweep then gives
3.7%, 9.5% and 2.1%.

Longer controlled devices (160 nm, 24 fins in all) gave 2.2%, 8.1% and
0.6%, but put 4.5 times the first sizing's gate area on vbc. In short osc
runs at ss the slopes of band 7, measured about 5 ns after each DAC step,
then alternated by up to 8% with the DAC bits that the step toggled, where
the first sizing's were smooth. The controlled devices were therefore cut
to 80 nm (1.6 times the first gate area).

6.13 Settling after a DAC step
------------------------------

At ss a 128-code step moves the frequency by 2 to 4%, vctl settles within
2 ns, and the rest decays with a time constant near 0.7 ns at code 896 and
2 ns at code 128, because vbc is set by vtoi's diode, whose current falls
with the code. A step down to code 0 leaves the diode alone to discharge
vbc, and the frequency was still 0.7% off 8 ns after it. A step up out of
code 0 waits about 4.5 ns for vtoi's drive node before anything moves, and
at code 128 it was still 0.16% off 15 ns later. The settling test compares
each period with the mean of the later ones, so a tail as slow as its
window passes it while the frequency is still off by up to 0.3%. In the
first bench order, which ended with a step down to code 0, the slopes of
band 0 at ss alternated by 10 to 20% with the DAC bits that each step
toggled. The bench now starts at code 0, steps to code 1023 and then down,
gives each DAC step an allowance by its target code, and takes the
frequency from the last cycles of each point.

6.14 Weak oscillation at ff, 125 C and 0.665 V
----------------------------------------------

At the ff crossing the differential swing was 23 to 28 mV at bands 1 and 2,
code 0, and 78 mV at band 0, code 1023, where the periods wandered by 20%
(f_cross_ff_g0). At band 7 the swing was 168 mV and the periods still moved
by 10%. The outputs stay within 0.1 V of vdd, so the cell gain at the
crossing barely exceeds what four stages need, and the settling test fails.
The first sizing fails there in the same way. In a short run of bands 0 and
2 at gain code 0 on its netlists (build/osc3/q_ffhot_orig), 15 of 18 points
did not settle. No fix was made in the time of these runs. The cell gain at the crossing
must be raised at this corner, by a larger cross pair or a larger swing
reference, and both lower the frequency at ss, which Cout can restore.
Note 6.17 gives the cause found later and the attempts on the final ring.

6.15 Drift case C3
------------------

At the ss process, band 7 chosen for N = 20 at -40 C and 0.70 V (code 550)
spans only 3.415 to 4.556 GHz at 125 C and 0.665 V, so 5.0 GHz is out of
reach. At fixed codes the ring runs about 20% slower there, while the DAC
range above the calibration code covers about 14% at 300 ppm per code. At
ff the drift is about 10%, and the N = 20 code moves from 527 to 1007, the
limit. Sizes cannot close a 20% drift with a 300 ppm per code DAC range.
Either the tail current must rise with temperature by about the ring's own
loss (a bias with a positive temperature coefficient for the ring's fixed
and controlled parts, in the bias cell), or the calibration must place the
code low in the range, band search at a quarter of full scale instead of
half, which leaves about 22% of range above it. Neither was built.
Note 6.18 gives the bias change that followed, and section 5 the drift on
the final ring.

6.16 Curvature after the junctions
----------------------------------

With the junctions on every device and Cout at 22 fF (runs j1_tt, j1_ss
and j1_ff, gain codes 0 to 3 each) the spread was 21.7% at tt, 30.6% at ss
and 22.6% at ff, worst at gain code 3 and band 15, so osc_linearity failed
at ss. In j1_ss at gain code 3 and band 15 the ring current rose 1.59 times
from code 0 to code 1023 and the frequency rose as its 0.70th power.

A DC run of one static cell and the replica on bias, dac, lpf and vtoi (ss,
band 15, gain code 3) split the rest. Between the first and the last
128-code step the slope of the tail current fell by 10%, that of the
reference current by 4% and that of vctl by 3%. Over the DAC range
gate_base rises by 37 mV while sum falls by 25 mV, and the tail node falls
by 29 mV while gate_base rises, so the fold mirror and the tail mirror
each lose a few per cent through their drain voltages. Sizes on those
mirrors moved little. The table below lists the spread of the tail-current
slope in the same DC run.

.. list-table::
   :header-rows: 1

   * - change
     - tail-current spread (%)
   * - none
     - 10.0
   * - tails and Nref_diode at 80 nm, fins doubled
     - 9.4
   * - Nfold_diode and Nfold_copy at 160 nm
     - 10.5
   * - vtoi's Ndiode at 80 nm, 68 fins
     - 12.4
   * - vtoi's Ndiode at 20 nm, 34 fins
     - 4.1 (slope rises by 3% over the range)
   * - vtoi's Ndiode at 20 nm, 17 fins
     - 4.3 (slope rises by 3% over the range)

A diode shorter than the references makes the mirror onto vbc expansive,
because its threshold falls by DIBL as its own Vgs rises, so the
controlled current grows a little faster than vctl. With 20 fins the
current span at gain code 3 is that of the 40 nm diode (1.58 against 1.59
times at ss). The expansion is larger where the devices are faster (the
slope rises by 7% over the range at ss, 13% at tt and 16% at ff in DC, band
15, gain code 0), and the ring's own curvature is largest at ss, so the
spread after the change is largest at ss (attempt 4, section 8.4).

6.17 Cell gain at the ff crossing
---------------------------------

The bias current is the Vgs of a weak-inversion device over Rset, and it
falls with temperature. At ff, 125 C and 0.665 V it was 40% below its value
at tt, 25 C, so vref sat only 0.22 V below vdd. The replica then holds
vload near 0.48 V at band 0, and the load devices run with Vsg near
0.18 V, in weak inversion. A load in weak inversion carries half the tail
current at a drop of a few thermal voltages, so at the crossing the
outputs sit within 0.04 V of vdd and the load resistance is low. A DC run
of one static cell with both inputs at a common level and 2 mV apart, at
the level where the outputs return it, gave a differential gain of 1.46
at band 0 and 1.52 at band 2 (code 0), against the 1.41 that four stages
need.

The attempts are listed below. The DC gain is that of band 0 at code 0,
and the run is gain code 0 at ff, 125 C, 0.665 V, each with vtoi's 20 nm
diode.

.. list-table::
   :header-rows: 1

   * - change
     - DC gain
     - points not settled (of 53)
     - effect elsewhere
   * - none (f_cross_ff_g0, before the junctions)
     - 1.46
     - 33
     -
   * - bias Nref at 8 fins (note 6.18), run e1_xff_g0
     - 1.64
     - 11
     - ss, gain code 3, 14.7% spread (e1_ss_g3)
   * - the same and loads of 80 fins (replica 16), run e2_xff_g0
     - 1.81
     - 2 (band 2 and band 15 at code 0)
     - ss, gain code 3, 28.3% spread at band 15 (e2_ss_g3)
   * - the same bias, cross pair of 90 fins, run ex90_xff_g0
     - 1.82
     - 16
     - ss, gain code 3, 1 point not settled (ex90_ss_g3)
   * - the same bias, cross pair of 120 fins, run ex120_xff_g0
     - 2.05
     - 33
     - ss, gain code 3, 8 points not settled (ex120_ss_g3)

Smaller loads raise the gain because the loads then need a larger Vsg and
work in triode. At the ss top they also need a lower vload, which the
replica amplifier cannot reach (vload fell to 0.08 V with 40-fin loads),
and the tail node fell from 0.31 V to 0.27 V (60-fin loads), so band 15
compresses at ss. A larger cross pair raises the DC gain but the cell then
regenerates, and the periods wander at both corners. The bias change
alone is kept (section 5). The crossing stays open. A load whose current
does not fall into weak inversion at ff, 125 C, for example a load
biased from a swing reference that does not fall with temperature, is
the next step.

6.18 Temperature of the bias current
------------------------------------

A DC run of the bias cell alone gave the following drop of its current
from -40 C to 125 C: 29% at tt, 19% at ss and 34% at ff. In a DC run of one
static cell at the ss process (band 8, gain code 0, 0.70 V) the tail
current at code 0 fell from 373 uA at -40 C to 319 uA at 125 C, and vctl
at code 1023 from 0.268 V to 0.209 V, so both the fixed and the
controlled part follow the bias. The ring's own frequency at a fixed
current falls with temperature as well, which makes up the rest of the
20% of note 6.15.

Nref in bias.sp went from 64 fins to 8, Nfollow from 16 fins to 64 and
Rset from 12k to 16.5k. Nref then runs near moderate inversion, where its
Vgs falls with temperature by a smaller share of itself, and the bias
current from -40 C to 125 C moves by -12% at tt, +5% at ss and -16% at ff.
At tt, 25 C it is 2.7% lower than before (19.0 uA against 19.5 uA). The
wider Nfollow holds bnode low enough that Npmirror keeps some drain
voltage at ss, -40 C, 0.665 V, where the current is still 2% below its
value at 0 C. vtoi_sweep stays met at tt, ss and ff (section 5).

6.19 Load capacitors after the junctions
----------------------------------------

With the junctions of doc/junctions.rst the loads were first cut from 36 fF
to 22 fF, which made up for the 341 fins on each output at the estimate of
0.046 fF a fin. The junctions sit at reverse bias and carry less than that
estimate, so the ring ran 3% to 7% faster than before. Band 0 at code 0
then reached 2.472 GHz at the ss crossing (1.1% of margin) and 2.520 GHz
at ss, -40 C and 0.70 V, where the drift case needs 2.5 GHz. The loads are
now 25 fF. The ss crossing then has 7.3% of margin on fmin, band 15 at code
1023 at ss is 5.924 GHz, and the spread and K_rel moved by under 1 point
(runs c25_tt, c25_ss, c25_ff, c25_xss).

6.20 Wake from standby
----------------------

A wake from standby with held codes started the ring 0.87 ns after run at
tt (first rising edge) with first periods of 257, 232 and 209 ps against
200 ps. vload was parked at vdd and the replica amplifier, cleared in
standby, needed about 0.9 ns to pull it down, and run also kicked vbn and
vbc as the references' common node fell. The divider feed made a rising
edge when run rose, so the divider counted 21 clock edges for 20 ring
edges in its first period.

The replica, its amplifier and the cells' tail references now stay on in
standby. Each cell cuts its pair from the tail legs with a switch (Nsw_tail)
and the replica parks the ring's load gates at vdd, so the holds meet no
load current. The amplifier holds vrep and a 1 pF reservoir (Cres), which
gives the load gates their charge when run rises. The holds put each
output at a level of the running waveform, vdd or vlow (a stiff copy of
vref), and ring.sp places stages 1 to 3 with swapped pins, so the pending
edge is in the last stage and ringp makes the first edge, rising. The
outbuf parks its input below its trip point to match (doc/notes/outbuf.rst
note 5), and rstb rises one reference cycle ahead of run.

The wake bench (``flotik/wakebench.py``) gave the figures below, hand runs
build/wake/tt, ss and ff. Start runs from run's mid-rail crossing to the
ring's first edge, and the first divider edge is taken from the reference
edge on which run rises.

.. list-table::
   :header-rows: 1

   * - corner
     - start N = 20, 10 (ns)
     - edges N = 20, 10
     - first divider edge N = 20, 10 (ns)
     - running frequency N = 20, 10 (GHz)
   * - tt
     - 0.041, 0.063
     - 20, 10
     - 0.187, 0.231
     - 5.049, 2.540
   * - ss
     - 0.049, 0.064
     - 20, 10
     - 0.247, 0.295
     - 4.989, 2.513
   * - ff
     - 0.034, 0.055
     - 20, 10
     - 0.150, 0.196
     - 5.072, 2.560

run now moves vbn by under 0.7 mV and vbc by under 0.2 mV at every corner,
against 19.2 and 11.1 mV before (runs n_tt11, n_ss12, n_ff11 and
base_tt). The amplifier's output holds its level, but the ring's load
gates still leave vdd at each wake, because loads that conduct in standby
would fight the holds with about a tail current per held output.

The first periods are still long (317, 262 and 229 ps against 198 ps at
tt, band 11, run n_tt11), because the tail legs pull the outputs down before the loads
are fully on and the common source node settles over about 0.5 ns. The
second divider edge therefore comes about 0.4 ns after N running periods,
which the model takes from the bench.

Three other forms were dropped. Series switches in the loads' sources
started the ring as fast but moved the running ring by -7.6% at ss (band
12, code 455) and +6.1% at tt band 0. Switches under each tail leg, with
a matched one under the reference diode, left the running ring within
0.5% (runs e16a, f_tt0 and f_ss12), but the wake lost the defined state.
With the legs' sources floating, their fall pulled gate_base down 57 mV
for 0.4 ns (run e5_tt). With keepers of under 1 uA on the sources the
tail rested near vss, both pair devices opened at the wake, the
differential output fell to 0.07 V and the divider missed an edge
(edge error 1 at tt, N = 20, run build/wake/feet_tt). With src also
precharged to vdd the sources still floated to 0.19 V, and the output
sat near zero for 0.6 ns before it grew (run e16b).

The change still moves the running ring a little. Against the ring before
it, on a deck of the wake bench's form with rstb and run rising together,
the period 4 to 6 ns after run changed as listed below (runs base_tt,
base_b0, old_ss and old_ff before, n_tt11, n_tt0, n_ss12 and n_ff11 after,
all in build/wake). The osc bench has not been rerun.

.. list-table::
   :header-rows: 1

   * - corner, band, gain code, DAC code
     - before (ps)
     - after (ps)
     - frequency
   * - tt, 11, 2, 480
     - 199.8
     - 198.1
     - +0.9%
   * - tt, 0, 2, 760
     - 399.9
     - 394.0
     - +1.5%
   * - ss, 12, 3, 455
     - 199.2
     - 200.4
     - -0.6%
   * - ff, 11, 1, 435
     - 200.5
     - 197.2
     - +1.7%

The tail switch sets most of it. With 160 fins the ring ran 1.2% fast at
tt (band 11) and matched at ss, and with 80 fins it ran 0.3% fast at tt
and 1.9% slow at ss, so 120 fins splits the two. At band 0 the period
also alternates by some 10 ps for the first 5 ns after the wake.

6.21 Running ring after the standby repair
------------------------------------------

On the ring of note 6.20 with the bias of separate vbp and vbn branches,
the osc bench's ring does not settle after band, gain or DAC steps. Its
period moves from cycle to cycle by about 1% at band 7 and code 0 (277 to
283 ps) and by up to 5% at band 11 (216 to 240 ps), vload by up to 14 mV
and vbc by up to 15 mV, and 118 of the 136 points stay unsettled (run
m1_tt, build/osc/m1_tt). The band order bench shows the same: 16 of 16
points unsettled at tt on these netlists (signoff sim band_order), against
none on the same bench with the new bias alone (3.392%, build/bo_tt of a
copy at the bias merge) and none on the ring before both (run b1_tt,
3.394%). The wake bench measured its periods 4 to 6 ns after run at fixed
codes, where no step precedes them. The cause is the reservoir on vrep,
and it is mended in note 6.22.

6.22 Damping of the replica loop
--------------------------------

The cause of note 6.21 is Cres. With 1 pF straight on vrep, the loop from
vrep through the replica load, the half node and the amplifier had too
little phase margin, and after every step of the replica's tail current
vrep and vload rang for several ns. A resistor in series with Cres
(Rres, 300 ohm) adds a zero to the loop and damps it. Cres still gives
the load gates their charge at the wake through Rres, whose time
constant with the 50 fF of load gates is 15 ps.

The piece was found by the band order bench at tt (16 points, schematic,
hand runs in build/scr) with one piece of the replica of note 6.20 put
back or changed at a time. The runs are listed below. A smaller Cres
kept the fault, so it is the loop's phase and not the slew of Cres.

.. list-table::
   :header-rows: 1

   * - change to the netlists of note 6.20
     - unsettled points
     - step_pct
     - run
   * - none
     - 16
     - not a figure
     - note 6.21
   * - replica before note 6.20 whole, with the vlow copy added
     - 0
     - 3.400
     - v6
   * - that replica with the replica's tail switch
     - 0
     - 3.312
     - w4
   * - amplifier at 8 fins and 20 uA
     - 13
     - 2.901
     - v1
   * - pass gate shorted, no park device
     - 14
     - 3.232
     - v3
   * - tail switch of every cell shorted
     - 16
     - 3.185
     - v4
   * - tail switch of the replica shorted
     - 11
     - 3.276
     - w3
   * - no Cres
     - 0
     - 3.310
     - w1
   * - no Cres, amplifier at 8 fins
     - 0
     - 3.314
     - w2
   * - Cres 250 fF
     - 11
     - 3.259
     - c1
   * - Cres 500 fF
     - 14
     - 3.383
     - c2
   * - Cres 1 pF behind 1 kohm
     - 0
     - 3.311
     - c3
   * - Cres 1 pF behind 300 ohm
     - 0
     - 3.316
     - c4

A deck of the band order bench's form that also saves the replica's
nodes (build/diag, run diag_old, first 13 ns, 37.6 s CPU, schematic) shows
the loop on the netlists of note 6.20. In band 0, before the first step,
the half node moves by 3.3 mV and vrep by 0.4 mV. After the step to band 4
at 10.9 ns the half node swings from 348 to 447 mV and vrep and vload by
15 mV over the next 2 ns, and still by 26 mV and 2.7 mV from 12.2 to
13 ns. The ring's period runs from 213 to 293 ps from cycle to cycle over
bands 2 to 4. The ringing decays over several ns, which a divider period
averages out.

The ring with Rres gave the figures below with ``signoff sim`` (schematic,
band_order and wake, tt, ss and ff). The wake starts within 2 ps of
those of note 6.20.

.. list-table::
   :header-rows: 1

   * - corner
     - band order step (%)
     - unsettled points
     - start N = 20, 10 (ns)
     - edges N = 20, 10
     - CPU (min)
   * - tt
     - 3.316
     - 0
     - 0.041, 0.065
     - 20, 10
     - 1.34 and 1.05
   * - ss
     - 3.025
     - 0
     - 0.049, 0.064
     - 20, 10
     - 1.29 and 0.97
   * - ff
     - 3.589
     - 0
     - 0.035, 0.057
     - 20, 10
     - 1.51 and 1.13

The lean osc bench ran on the same netlists at the three corners (runs
r1_tt, r1_ss and r1_ff in build/osc, ``python3 -m flotik.oscbench``,
schematic), with the figures below. Every point settled at every corner.
osc_linearity is not met at ss. The spread comes from band 15 at gain
codes 1 and 2, whose slopes alternate between 0.97 and 1.54 MHz a code
from one sweep code to the next, while bands 0 and 7 stay within 17%. A
point after a far step (code 896, 16 windows) lies about 0.5% below the
line of its neighbours, so a slow tail of the loop at the ss top is the
likely cause. It has not been mended. With 1 kohm in place of 300 ohm
the ss run (k1_ss, build/osc, 14 CPU minutes) left 4 points unsettled and
a spread of 480.8%, so a larger resistor is not the mend.

.. list-table::
   :header-rows: 1

   * - run
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - pushing_ppm_mv
     - unsettled
     - CPU (min)
   * - r1_tt
     - 1.944
     - 6.331
     - 55.6
     - 3.45
     - 7.4
     - 489.2
     - 0
     - 13.1
   * - r1_ss
     - 1.989
     - 5.848
     - 52.9
     - 3.30
     - 58.3
     - 802.0
     - 0
     - 13.3
   * - r1_ff
     - 1.689
     - 6.736
     - 56.9
     - 3.90
     - 10.6
     - 383.4
     - 0
     - 14.4

The drift bench ran at tt and ff (runs r1_tt and r1_ff in build/drift,
schematic, 2.5 and 2.9 CPU minutes). It leaves 180.8 and 365.7 codes
spare, but one point of each held run does not settle (band 1 at tt and
band 2 at ff, gain code 1, code 959 after the step up from code 64 at
125 C and 0.665 V). There vbc rises for some 4 ns, overshoots by 5 to
7 mV and is still falling when the segment ends, and vload follows it, so
the row drift_settled is not met. The ring before note 6.20 was not run
on this bench.

The allowance of a step up was set for steps out of code 128 or more,
and the drift bench steps up out of code 64, where vtoi's drive node
starts nearly as low as at code 0. A step up out of a code under 128 now
takes the 7 ns wake allowance. The drift bench at ff then left no point
unsettled and 375.9 codes spare (``signoff sim`` drift at ff, folder
build/signoff/flotik.sim.drift, schematic, 5.0 CPU minutes with the
machine loaded at 12).

6.23 Rres at 150 ohm
--------------------

With 300 ohm the osc bench at ss kept every point settled but gave a
tuning-gain spread of 58.3% (row osc_linearity, limit 30%; clean-clone
sign-off run of commit 40fabe0, with 7.4% at tt and 10.6% at ff). The
spread came from band 15 at gain codes 1 and 2, where points read up to
0.44% off their neighbours' curve. It is not a settling tail of the
bench: averaging four cycles a point in place of two gave 37.8%, and
doubling the allowances after DAC steps gave 53.5% (hand runs of the osc
bench at ss, build/osc/x_ss). At 300 ohm the loop's gain above its zero,
about the amplifier's gm times Rres times the half cell's gain, stays
near one, where the half node and the mirror add their phase, and band
15 at ss has the highest loop gain. The resistor was therefore swept at
ss (hand runs, build/osc/y_ss, schematic).

.. list-table::
   :header-rows: 1

   * - replica loop
     - osc_linearity at ss
   * - no Cres
     - 36.4%
   * - Cres behind 100 ohm
     - 30.0%
   * - Cres behind 150 ohm
     - 24.5%
   * - Cres behind 300 ohm
     - 58.3%

Rres is 150 ohm, on the ground side of Cres. On the vrep side the vtoi
sweep's operating point at ff failed (same sign-off run), and with the
resistor on the ground side it is met (0.016 codes, 0.015%). Without Cres
the wake was still met at tt, ss and ff (0.068, 0.066 and 0.057 ns), so
the reservoir is kept for the start's margin and not for its speed.

7. Run time
===========

7.1 Where the simulated time goes
---------------------------------

The osc bench is step-limited. Every run takes as many time points as the
simulated time over the step limit (37100 at 4 ps for 147.1 ns), and one
time point costs 9 to 13 ms of CPU at 4 ps. CPU time is therefore set by the
simulated time of a run and the step limit. Each point is a settling
allowance for its kind of step followed by four periods at the slowest
expected frequency. The split of one run is listed below.

.. list-table::
   :header-rows: 1

   * - part of a run
     - count
     - before (ns)
     - now (ns)
   * - first point, from standby
     - 1
     - 6.0
     - 6.0
   * - band step by one, at most two bits
     - 24
     - 14.4
     - 14.4
   * - other band steps
     - 20
     - 32.0
     - 24.0
   * - DAC steps to code 256 and above
     - 6
     - 14.4
     - 14.4
   * - DAC steps to codes 128 and 0
     - 2
     - 14.0
     - 14.0
   * - four slow periods a point
     - 53
     - 79.0
     - 74.2
   * - run
     -
     - 159.9
     - 147.1

7.2 Changes
-----------

The slow-period model was refitted to the slowest of the tt, ss and ff
tables at every band and code (1.737 GHz at band 0 and code 0, exponent
0.80, a rise of 23% over the DAC range) and lowered by 11%. Band 15 at code
1023 is now allowed 5.2 GHz in place of 4.4 GHz. The settling allowance for
band steps of more than one band or more than two bits was cut from 1.6 ns
to 1.2 ns. The longest such step measured 0.9 ns at ss beyond what the four
slow periods leave. vctl is no longer saved. The point order, the step
limits and the settling test are unchanged, and every point of the runs
below passed the test with three or more settled cycles.

7.3 Limit of the present scheme
-------------------------------

The shortest run that would still give every point its measured settling
time and three periods is 98 ns at tt and 115 ns at ss. At the present
cost per time point that is about 18 CPU minutes at tt and 21 at ss, and
more at ff, where the 2.5 ps step limit costs about half as much again
per ns. A budget of
10 minutes cannot be reached by trimming the allowances alone.

A larger step limit does not help. A short deck (bands 15 and 0 at codes
1023 and 0) stopped with a time step too small at 8 ps at tt and at 4 ps at
ff, both at the outbuf latch (6.10).

7.4 Results of the first sizing
-------------------------------

The runs below used the first sizing and the schedule of 7.2. CPU time
is the sum of the four ngspice runs of a corner. The point tables are
``build/osc/o2_<corner>/spec/osc/<corner>/osc_points.txt``. The tables in
``tests/cases`` now come from the runs of section 4.

.. list-table::
   :header-rows: 1

   * - corner
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - CPU (min)
   * - tt
     - 2.061
     - 6.674
     - 53.5
     - 3.56
     - 50.5
     - 27.8
   * - ss
     - 2.073
     - 5.822
     - 48.9
     - 3.33
     - 59.8
     - 26.4
   * - ff
     - 1.746
     - 7.387
     - 55.4
     - 4.10
     - 51.3
     - 42.0

The spread of each gain code, worst of bands 0, 7 and 15, is listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - gain 0 (%)
     - gain 1 (%)
     - gain 2 (%)
     - gain 3 (%)
   * - tt
     - 19.1
     - 31.1
     - 39.2
     - 50.5
   * - ss
     - 28.7
     - 39.4
     - 45.4
     - 59.8
   * - ff
     - 20.6
     - 32.3
     - 40.0
     - 51.3

osc_linearity is missed at every corner, as in section 4, and the other four
rows are met.

7.5 KLU, two precisions and the start at code 0
-----------------------------------------------

The deck now uses KLU at tt and ss. On the first sizing and the old
schedule, the gain code 3 run at tt took 320 s for 37102 time points with
KLU, against 495 s for 37100 with Sparse 1.3 in o2_tt (8.6 against
13.3 ms a point). The 1-fin outbuf pair no longer latches, so ff no
longer starts at 2.5 ps and no run is repeated. A run that stops fails
the bench. KLU stopped at ff at 70 ns into a run at 4 ps, after a
singular matrix at the replica amplifier's tail, where Sparse 1.3 ran
the same deck through, so the ff process keeps the default solver.

The points other than the sweep points take two cycles at 0.5% (section 3),
which shortens 26 points a run by one slow period. The first, near and far
allowances were cut to the longest settle measured for each kind, and the
DAC allowances were set by target code from runs that held each code for
20 ns (note 6.13), which lengthened the steps to the low codes. A run is
now 149.3 ns and 37657 time points at every corner, against 147.1 ns and
37100 time points at tt and ss and 58800 at ff before.

The CPU time of a corner is listed below. The cost of a time point moved
between 7 and 15 ms with the load of the machine, which other sessions
shared, so runs made at different times differ by up to 1.5 times.

.. list-table::
   :header-rows: 1

   * - runs
     - CPU (min)
   * - a3_tt
     - 24.9
   * - a3_ss
     - 23.3
   * - a3_ff (default solver)
     - 27.3
   * - a2_tt, a2_ss, a2_ff (140.2 ns runs)
     - 31.1 / 30.0 / 32.1
   * - o2_tt, o2_ss, o2_ff (section 7.4)
     - 27.8 / 26.4 / 42.0

About 10 CPU minutes a corner is not reached. The run is set by 53 points
of three to four periods and 8 DAC steps whose settling at ss (note 6.13)
takes 3 to 11 ns each. One transient for all four gain codes, which steps
the gain code at every point, would need the DAC steps and the start from
standby once a corner instead of four times, about a fifth less simulated
time. A run limit of 45 minutes leaves twice the nominal time.

7.6 Static pins on PWL sources
------------------------------

The 18 code and enable pins were each driven through two bench inverters,
72 of the deck's 433 devices. They are now PWL sources with 20 ps edges
behind 100 ohm, and the deck holds 361 devices. The first allowance was
cut from 7.0 ns to 5.0 ns and the wake allowance from 9.0 ns to 7.0 ns,
because the least spare time over the twelve runs j1_tt, j1_ss and j1_ff
was 2.53 ns after the first point (ff, gain code 0) and 3.22 ns after the
wake (ss, gain code 2). A run is now 145.3 ns and about 36660 time points.

Shorter DAC allowances were tried as well (3.5 ns to codes 512 and 384,
4.5 ns to code 256 and 7.0 ns to code 128, a 139.0 ns run). On the
netlists of j1_ss (runs b1_ss_g0 and b1_ss_g3) band 0 at code 256 moved
by 0.11% and band 0 at code 128 by 0.07% against j1_ss, and the spread of
gain code 0 rose from 22.3% to 24.2%, so the DAC allowances were kept. The
other points moved by under 0.06% at the sweep precision.

The CPU time of a corner, the sum of its four runs, is listed below.

.. list-table::
   :header-rows: 1

   * - runs
     - deck
     - CPU (min)
     - ms a time point
   * - j1_tt, j1_ss, j1_ff
     - inverter drive, 149.3 ns
     - 32.8 / 25.9 / 28.8
     - 13.1 / 10.3 / 11.5
   * - r4_tt, r4_ss, r4_ff
     - PWL drive, 145.3 ns
     - 24.2 / 23.7 / 25.8
     - 9.9 / 9.7 / 10.6

The cost of a time point moves with the load of the machine by more than
the saving, and a corner still takes 20 to 30 CPU minutes against a budget
of about 10. The bench is step-limited, and the point plan leaves at most
about 15 ns of room a run (section 7.3). The osc [[bench]] keeps its limit
of 60 minutes for one corner, twice the nominal time, and each ngspice run
keeps its own limit of 25 minutes.

7.7 One transient over the rows' points
---------------------------------------

The osc bench now runs one transient a corner over the points of section
3.1: 136 points and 9 DAC steps, where the earlier bench ran four
transients of 53 points, each with its own start and 9 DAC steps. The DAC
allowances and the start are therefore paid once. The remaining time is
set by the band and gain steps, each of which the replica loop needs about
1 ns to settle at band 15, and by the point's cycles. The attempts are
listed below, each on the netlists of its day at tt.

.. list-table::
   :header-rows: 1

   * - run
     - plan
     - ns
     - time points
     - CPU (min), load
     - outcome
   * - sw1_tt
     - every gain code's band ends, first window test (three windows an eighth of a period apart)
     - 350.0
     - 88966
     - 27.9, load 7 to 8
     - every point passed that test, but code 0 moved by 0.34% with the gain code and the spread read 21.0%. Under the present test (section 3.2) 10 points fall short.
   * - l1_tt
     - lean plan, band and gain allowances of 2.0 to 3.0 periods with floors of 0.35 to 0.7 ns
     - 260.7
     - 66172
     - 21.1, load 8.5
     - 11 points of band 15 unsettled, code 0 of band 15 moved by 0.89% with the gain code, and the bench failed its gain code check
   * - m1_tt
     - floors raised to 0.8, 1.4 and 1.0 ns (section 3.2), on the ring of note 6.20
     - 292.4
     - 74124
     - 21.8, load 8.5
     - 118 of 136 points unsettled (note 6.21)

A run's CPU time is about 18 to 19 ms a time point with the machine full
(load 7 to 8.5 on 8 cores) and 464 devices, so the lean plan costs some
22 CPU minutes a corner in a full pool, 9 to 15 nominal by the kit's
ratio of 1.5 to 2.4. The budget of 10 minutes in a full pool is not met.
The band and gain steps take about 1 ns each at band 15 (the replica loop,
section 3.2), so the 135 steps of the plan need some 150 ns of settling
on their own, against about 100 ns that 10 minutes allows at 4 ps.

8. Linearity attempts
=====================

8.1 Attempt 1
-------------

The first sizing is recorded in section 7.4 (runs o2_tt, o2_ss, o2_ff).
osc_linearity was missed at every corner, with 50.5%, 59.8% and 51.3% at
tt, ss and ff.

8.2 Attempt 2
-------------

A DC sweep of one static cell on the real control path showed that the
tail current itself rose less than linearly with the DAC code (note 6.12).
Its causes were in the local reference, so the enable switch under it was
widened to 128 fins and the reference and fold devices were lengthened.
The fixed device was resized to 10 fins at 160 nm, which keeps the code 0
current within 4% of the first sizing's. The controlled devices became 8, 2
and 3 fins at 80 nm (gain codes of 8, 10, 11 and 13 fins), which keeps K_rel
near 300 ppm per code at the top gain code at ss and the lowest at ff.
The spread of the tail-current slope at gain code 3 (DC, band 7) fell from
28.6% to 3.7% at tt, from 39.2% to 9.5% at ss and from 25.6% to 2.1% at ff.
The rest of the spread is the cell's frequency against current (note 6.9).

The runs a2_tt, a2_ss and a2_ff used the bench before the start at code 0
(DAC code from 1023 down to 0, a DAC allowance of 3.6 ns and 7 ns into the
two lowest codes). a2f_ss is the same ring at ss on the bench of section 3.

.. list-table::
   :header-rows: 1

   * - run
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - CPU (min)
   * - a2_tt
     - 1.916
     - 6.567
     - 56.5
     - 3.47
     - 20.8
     - 31.1
   * - a2_ss
     - 1.975
     - 5.950
     - 53.7
     - 3.27
     - 29.6
     - 30.0
   * - a2_ff
     - 1.578
     - 7.047
     - 57.3
     - 4.11
     - 21.0
     - 32.1
   * - a2f_ss
     - 1.957
     - 5.953
     - 54.2
     - 3.40
     - 29.3
     - 24.0

The spread of each gain code is listed below.

.. list-table::
   :header-rows: 1

   * - run
     - gain 0 (%)
     - gain 1 (%)
     - gain 2 (%)
     - gain 3 (%)
   * - a2_tt
     - 13.8
     - 17.0
     - 18.9
     - 20.8
   * - a2_ss
     - 17.8
     - 23.2
     - 24.0
     - 29.6
   * - a2_ff
     - 13.1
     - 17.0
     - 18.1
     - 21.0
   * - a2f_ss
     - 22.0
     - 25.3
     - 25.3
     - 29.3

8.3 Attempt 3
-------------

The cell's frequency rises with the tail current by an exponent near 0.7
at ss. Short runs at ss and gain code 3 (bands 0 and 7 at every sweep code)
tried the sizes that set the swing and the cell gain, and none lowered the
spread. They are listed below, each against the same run of attempt 2
(27.5% and 23.2% at bands 0 and 7).

.. list-table::
   :header-rows: 1

   * - change
     - band 0 (%)
     - band 7 (%)
   * - Rvref 70k, a larger swing
     - 29.4
     - 24.3
   * - controlled devices at 40 nm, 4, 1 and 2 fins (0.44 times the first gate area on vbc)
     - 33.1
     - 27.6

On the earlier bench, a cross pair of 90 fins, loads of 90 fins and Rvref
50k also left the spread of band 7 within two points of the same run. In DC,
80 nm tails and a 240-fin pair moved the tail-current spread at ss by under
half a point.

Because the cell's curvature could not be moved by sizes, attempt 3
narrows the gain-code steps. Nref_g0 and Nref_g1 became 1 and 3 fins, so
the gain codes are 8, 9, 11 and 12 fins. The top code at ss then lands at
the 300 ppm per code that the loop needs instead of 321, and its smaller
current span lowers its spread. The lowest code is unchanged, so ff keeps
gain code 0 at 299 ppm per code. The runs are a3_tt, a3_ss and a3_ff
(section 4).

.. list-table::
   :header-rows: 1

   * - run
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - CPU (min)
   * - a3_tt
     - 1.913
     - 6.566
     - 56.5
     - 3.58
     - 20.7
     - 24.9
   * - a3_ss
     - 1.957
     - 5.953
     - 54.2
     - 3.41
     - 27.6
     - 23.3
   * - a3_ff
     - 1.577
     - 7.045
     - 57.4
     - 4.11
     - 20.8
     - 27.3

Attempt 3 met osc_linearity at every corner with 1.8 points more margin
at ss than attempt 2 on the same bench, and every other row with the
margins of attempt 2, but it was not kept. The loop bench on it lost its
hold at tt and ss (note 2.20 of the loop notes), while the same bench on
attempt 2 held at all three corners, so the ring in spice/ is attempt 2.

8.4 Attempt 4
-------------

The junctions of section 6.16 left the ring at 30.6% at ss. The DC runs of
note 6.16 showed that the tail current compresses by 10% at band 15 and
that the cell's frequency rises as the 0.70th power of its current, and
that sizes on the fold and tail mirrors move the first by under a point.
Attempt 4 leaves the ring alone and shortens vtoi's diode on vbc from
40 nm (34 fins) to 20 nm (20 fins), which makes the controlled current
rise a little faster than vctl and holds K_rel. Runs d_tt_g0 to d_ff_g3
(build/osc4) used the bench of section 3 on the ring with the first bias.

.. list-table::
   :header-rows: 1

   * - runs
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - CPU (min)
   * - j1_tt (before)
     - 2.028
     - 6.761
     - 57.7
     - 3.49
     - 21.7
     - 32.8
   * - j1_ss (before)
     - 2.087
     - 6.203
     - 54.8
     - 3.22
     - 30.6
     - 25.9
   * - j1_ff (before)
     - 1.635
     - 7.139
     - 58.2
     - 4.14
     - 22.6
     - 28.8
   * - d_tt
     - 2.027
     - 6.691
     - 55.4
     - 3.42
     - 6.0
     - 26.2
   * - d_ss
     - 2.086
     - 6.174
     - 54.0
     - 3.15
     - 18.1
     - 23.6
   * - d_ff
     - 1.634
     - 7.019
     - 55.0
     - 4.05
     - 14.7
     - 26.4

The spread of each gain code and K_rel of band 7 (ppm per code) are listed
below.

.. list-table::
   :header-rows: 1

   * - runs
     - spread, gain 0 to 3 (%)
     - K_rel, gain 0 to 3
   * - d_tt
     - 6.0, 2.9, 3.4, 5.4
     - 237, 283, 305, 345
   * - d_ss
     - 17.4, 18.1, 13.9, 15.1
     - 217, 259, 279, 316
   * - d_ff
     - 14.7, 12.3, 11.5, 9.6
     - 284, 338, 363, 410

osc_linearity is met at every corner with 12 points of margin at ss, and
the other rows keep their margins. At ff the slopes now rise towards code
1023 at band 0, where the ring is nearly linear in its current, and fall
at band 15. No further attempt was needed for the linearity. The ring in
spice/ is attempt 4 with the bias of note 6.18 (section 4).

9. Run time of the one-transient bench
======================================

9.1 Where the CPU goes
----------------------

The osc bench at commit 2bfd12c ran 292.4 ns in 74124 time points, so all
but about 1000 of its time points sit at the 4 ps step limit. Slices of the
same deck at tt (build/exp/A to H, 8 ns at code 512) took 3.41 Newton
iterations a time point on its 471 devices: the ring 229, the DAC 70, vtoi 41, the two
outbufs 38, the bias 21 and the bench's pin drivers, clock root and
divider inverter 72. The settings below were tried on those slices.

.. list-table::
   :header-rows: 1

   * - slice
     - change
     - iterations a time point
     - outcome
   * - A
     - none
     - 3.41
     -
   * - B
     - DAC pins held behind 100 ohm, no pin drivers
     - 4.62
     - 40 devices fewer, 35% more iterations
   * - D
     - every code pin held behind 100 ohm
     - 5.10
     - 68 devices fewer, 50% more iterations
   * - E, F
     - abstol 1e-12, or abstol 1e-10 with vntol 1e-5 and chgtol 1e-13
     - 3.41, 3.38
     - frequency within 1 ppm, no gain
   * - G, H
     - trap damping xmu 0.45 and 0.3
     - 3.55, 3.52
     - frequency up 0.46% and 1.9%

The cost of a time point is therefore fixed by the devices in the path and
the pin drivers, and the CPU time follows the simulated time. Summed over
the 136 points of the sign-off runs, the pushing pair included, the longest
settle of tt, ss and ff is 135 ns and the point's cycles at the slowest
corner 88 ns. With no margin at all, a run would still need about 223 ns,
0.76 of the present run.

9.2 Changes
-----------

The DAC code order is unchanged. A run stepping the code up from 0 to 128
and on to 1023 was tried (build/exp/probe_ss): after 7 ns vbc had not settled at
code 128 at ss, and the points after the steps up to codes 768 and 896
failed their test, because a step up overshoots.

The following changes were made to the point plan and the allowances.

* The pushing pair closes the group of code 512, so the step up to code 512
  (4.5 ns) is gone and the supply returns with the step to code 384.
* The groups at codes 0 and 1023 run downwards from band 15. A step down by
  one band settled in 0.10 to 0.55 ns above band 7, against 0.6 to 1.0 ns
  for a step up, and has its own allowance of 2.1 slow periods with a
  floor of 0.65 ns.
* At each band the gain codes go round the Gray cycle so that one step
  switches a leg on and two switch legs off. A step that only switches a
  leg off settled within 0.97 ns at band 0 and 0.72 ns above, and has its
  own allowance of 2.1 slow periods with a floor of 0.85 ns.

Each new allowance is at least 15% above the longest settle of its kind
over tt, ss and ff. The first, band, gain, DAC, wake and supply
allowances, the step limit, the tolerances and the settling test are
unchanged. A first allowance of 4.4 ns, 20% above the longest first settle
of the osc, drift and band order benches (3.65 ns), was tried and dropped:
the drift bench's hot run at ff (build/signoff/dr_ff) then left its second point
unsettled, because the wake from standby still settles after the first
point.

9.3 Results
-----------

The runs are listed below. CPU time is the ngspice run's, on a machine
that other sessions shared, with the load (1-minute average on 8 cores)
at start and end. No run was made on an idle machine.

.. list-table::
   :header-rows: 1

   * - runs
     - plan
     - ns
     - time points
     - CPU (s), tt / ss / ff
     - load
   * - sign-off runs of commit 2bfd12c
     - before
     - 292.4
     - 74124
     - 1164 / 1116 / 1325
     - full pool
   * - build/signoff/t2_tt, build/osc/t2_ss
     - new order, allowances as before
     - 289.5
     - 73497
     - 870 / 858 / -
     - 10.4 to 13.3
   * - build/signoff/t3_tt, t3_ss, t3_ff
     - section 9.2 with a first allowance of 4.4 ns
     - 278.1
     - 70653
     - 760 / 761 / 838
     - 2.6 to 8.7
   * - build/signoff/f_tt, f_ss, f_ff
     - section 9.2
     - 278.7
     - 70803
     - 782 / 766 / 844
     - 2.5 to 5.0

Every point of every run above settled. The figures of the final runs
against the sign-off runs are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - fmin_ghz
     - 1.9442 to 1.9447
     - 1.9892 to 1.9892
     - 1.6885 to 1.6894
   * - fmax_ghz
     - 6.3295 to 6.3273
     - 5.8390 to 5.8404
     - 6.7350 to 6.7341
   * - overlap_pct
     - 55.73 to 55.98
     - 53.07 to 53.45
     - 56.95 to 57.14
   * - band_step_pct
     - 3.434 to 3.523
     - 3.257 to 3.320
     - 3.909 to 3.976
   * - krel_spread_pct
     - 10.78 to 7.64
     - 24.50 to 27.60
     - 10.45 to 14.11
   * - pushing_ppm_mv
     - 478.5 to 428.9
     - 735.0 to 784.9
     - 372.0 to 310.8

The moves come from the new order and not from the shorter allowances.
Runs t2_tt and t2_ss, which changed the order alone, moved the spread by
-3.0 and +3.1 points and the pushing by -51 and +45 ppm/mV, and the
final runs differ from them by under 0.2 points and 5 ppm/mV. No run
changed the order alone at ff. Single sweep points moved by up to 0.14%
at tt and ss and 0.20% at ff, and band ends by up to 0.26%, within the
sweep and edge precisions of section 3.2. The spread, a ratio of slopes
taken over 2 to 4% steps, therefore carries 3 to 4 points of schedule
noise, and at ss it now has 2.4 points of margin. The pushing pair
followed a step up from code 128 before, whose settling had not ended
(both points 0.2% higher at ss, the lower point 0.03% lower at ff), and
now follows 26 ns at code 512.

The drift and band order benches share the allowances. Neither takes a
step of the new kinds, so their decks are unchanged by this work. The drift
bench at ff (build/signoff/dr2_ff) left no point unsettled, with the step
up out of code 64 now given the wake allowance, and gave 375.9 spare
codes in 159 s of CPU at a load of 4.2 to 4.7. Its far step after the
first point of the hot run still has only 0.03 ns to spare. The band
order bench at ss (build/signoff/bo2_ss) gave 3.0172% with no point
unsettled, as in the sign-off run, in 82 s of CPU at a load of 4.0 to
5.5, where the same deck took 132 s in the full pool.

9.4 Limit
---------

The run is 4.7% shorter and has 4.5% fewer time points. A corner took
12.8 to 14.1 CPU minutes at a load of about 4 to 5, against a budget of
10 in a full pool, where the band order deck above cost 1.6 times as much
as at that load. The 136 points need about 223 ns even with no margin on
any allowance (section 9.1), so the budget cannot be met by the schedule
while the point plan, the settling precisions, the step limit and the
devices in the deck stand.

9.5 Shorter DAC and supply allowances
-------------------------------------

The osc bench was run at tt, ss and ff on commit ef96357 with the load of
other benches on the machine (build/runs/base_tt, base_ss and base_ff,
schematic, 278.7 ns, 70803 time points). Every point settled, and the
figures matched those of section 9.3. The longest settle of each step
kind over the three runs is given below against its allowance.

.. list-table::
   :header-rows: 1

   * - step
     - longest settle over tt, ss and ff (ns)
     - longest settle over its allowance
   * - gain code, a leg switched on
     - 1.24
     - 0.99 (band 7, code 0, ss)
   * - any other band step
     - 1.67
     - 0.92 (band 0, code 768, ss)
   * - step up out of code 0
     - 6.34
     - 0.91 (ss)
   * - band code down by one
     - 1.04
     - 0.87 (band 0, code 1023, ss)
   * - 128 codes down, to 896, 768, 640
     - 2.41, 2.38, 2.34
     - 0.86 (code 896, ss)
   * - gain code, legs switched off only
     - 0.96
     - 0.86 (band 0, code 1023, ss)
   * - 128 codes down, to 512, 384, 256, 128
     - 2.28, 2.89, 3.86, 5.83
     - 0.51, 0.64, 0.61, 0.61 (ss)
   * - supply raised by 5 mV
     - 0.61
     - 0.41
   * - first point, from standby
     - 2.17
     - 0.43 (ff)

Only the lower DAC steps, the supply step and the first point hold more
than 15% over their longest settle. The first allowance also covers the
tail of the wake, which the drift bench needs (section 9.2), so it was
kept. The osc bench was then given its own allowances of 3.4, 4.5 and
6.8 ns for the steps down to codes 512 and 384, 256 and 128, and 0.75 ns
for the supply step, 15% above the settles above, which cut the run to
271.3 ns and 68940 time points. Runs build/runs/trim_tt and trim_ss
(schematic) left no point unsettled, but the figures moved.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, before
     - tt, shorter
     - ss, before
     - ss, shorter
   * - fmin_ghz, fmax_ghz
     - 1.9447, 6.3273
     - 1.9447, 6.3273
     - 1.9892, 5.8404
     - 1.9892, 5.8404
   * - overlap_pct, band_step_pct
     - 55.979, 3.5233
     - 55.979, 3.5233
     - 53.45, 3.3198
     - 53.45, 3.3198
   * - krel_spread_pct
     - 7.635
     - 7.949
     - 27.599
     - 32.828
   * - pushing_ppm_mv
     - 428.9
     - 496.2
     - 784.9
     - 693.8
   * - unsettled_points
     - 0
     - 0
     - 0
     - 0
   * - CPU (min)
     - 17.87
     - 15.05
     - 18.09
     - 14.58

At ss six points after the shorter DAC steps ran 0.04% to 0.13% faster
(band 15 at codes 512, 384 and 128, band 0 at code 256), within the
sweep precision, and the spread rose past the 30% of row osc_linearity.
The upper pushing point moved by 0.05%, which moved the pushing by 91
ppm/mV. The settling test passes while a slow tail still carries a
tenth of its period tolerance (note 6.13), and a spread of 2 to 4% steps
magnifies that, so an allowance cannot be cut to a margin over the
measured settle alone. The change was taken out, and ff was not run
with it. The CPU difference above comes mostly from the machine's load
(about 4 during the runs before and about 2 during the shorter runs),
since the time points fell by only 2.6%.

No allowance of the present schedule can therefore be shortened without
moving a figure, and the osc bench stays at about 18 CPU minutes a corner
at that load. The drift bench was not rerun.

10. Random jitter attempts
==========================

The first noise budget (noise notes, section 2) put the random jitter at
ss near 45 ps at the loop's fixed point (row jitter, 5 ps). Each cell's
tail reference mirrors its 10 uA about 42 times into the tail at band 11,
and its shot noise, with that of the bias on vbn and of vtoi on vbc,
reached the legs through gate_base at about 24 nV/√Hz at 10 MHz. The
attempts below were measured with the noise budget at ss, at the lock
point of run f_ss (band 11, gain code 3, code 582, K_rel 309 ppm),
through the budget's own measure and report functions. The figures are
estimates from the schematic, and the jitter at 3 ps is with the loop
held at σ_t = 3 ps. No attempt is kept, and the row stays pending.

.. list-table::
   :header-rows: 1

   * - attempt
     - run
     - random jitter (ps)
     - σ_t (ps), bandwidth (MHz), peaking (dB)
     - at 3 ps: ring, tail references, control (ps)
     - row that failed
   * - none
     - f_ss
     - 45.29
     - 45.34, 1.68, 8.07
     - 3.38, 6.99, 7.64
     -
   * - 1
     - a1_ss
     - 30.45
     - 30.49, 2.09, 6.73
     - 3.47, 2.47, 7.64
     - drift_settled at ff
   * - 2
     - a2_ss
     - none, the ISF run failed
     -
     -
     - none run
   * - 3, with 1
     - a3_ss
     - 22.82
     - 22.87, 2.46, 5.84
     - 3.47, 2.63, 6.06
     - bias_start at ss

Attempt 1 ran each cell's whole reference at eight times the current in
eight times the fins (Nref_fix 80, Nref_ctl 64, Nref_g0 16, Nref_g1 24,
Nsel_g0 and Nsel_g1 16, Nsel_en 1024, the fold pair 512 and Nref_diode 32
fins), so the tail legs copied 0.3125 of a reference a unit with the
densities and levels unchanged. The replica kept its reference, because
only its densities must match. The cell's own reference noise fell by
9 dB, as its current rose, and the power rose by about 0.4 mW at tt
(hand figure). The osc bench at ss met every osc row, though the spread's
margin fell to 1.7 points, and the wake, vtoi sweep and bias benches met
theirs (figures below), but the drift bench at ff left one point
unsettled: band 2 at code 64 after the far step from band 13 in the hot held run, where
the bench found no settled window in its 2.63 ns
(build/signoff/flotik.sim.drift, 361.8 spare codes). That step had 0.03 ns to spare
before (section 9.3), and the present ring still meets it (375.9 spare
codes, no point unsettled). vbc settled within 0.05 mV there, so the
slower part is the period or vload. By hand estimate the eightfold gate
area on vbc also lowers the proportional path's pole at low codes, where
Ndiode carries little current. The change was taken out.

Attempt 2 ran vtoi's first stage at four bias units, with Ccomp four
times larger and Rzero a quarter. The ISF run failed, because the control
path oscillated (vtoi notes, section 6.9). The vtoi was restored.

Attempt 3 added to attempt 1 a filter of 4k and 12.5 pF between vbn and
each cell's fixed reference, a pole at 3.2 MHz. The fixed part carries no
signal of the loop, so the proportional path vctl, vbc, gate_base was
untouched, and the bias noise on gate_base fell from 7.9 to 3.2 nV/√Hz at
10 MHz. The resistors added 6.0 nV/√Hz of each cell's own noise at 1 MHz,
below the pole. The four capacitors, though, take about 19 pC from vbn at
power-up, which the 40 uA vbn branch delivers only in some 0.5 us, and the
bias bench at ss gave 818.6 ns for the vbn copy (row bias_start, 200 ns).
With about 1 pF in all, which vbn charges in time, the same pole needs
some 200k a cell, whose noise far exceeds that of vbn. The filter was
taken out. On attempt 3 the osc bench at ss met every osc row (27.55%
spread, pushing 947 ppm/mV), and the wake bench gave 0.068 and 0.070 ns
at ss and ff with no edge error.

The benches on attempt 1 gave the figures below (signoff sim, schematic),
against the present ring in section 9.3, the README's sign-off run and,
for the drift bench, a run of the present ring made beside them.

.. list-table::
   :header-rows: 1

   * - bench and figure
     - corner
     - attempt 1
     - before
   * - osc fmin_ghz, fmax_ghz
     - ss
     - 1.9942, 5.8525
     - 1.9892, 5.8404
   * - osc overlap_pct, band_step_pct
     - ss
     - 53.02, 3.400
     - 53.45, 3.320
   * - osc krel_spread_pct, unsettled_points
     - ss
     - 28.26, 0
     - 27.60, 0
   * - osc pushing_ppm_mv
     - ss
     - 837.2
     - 784.9
   * - wake start_ns, edge_error
     - ss, ff
     - 0.0682, 0 and 0.0700, 0
     - 0.064, 0 and 0.056, 0
   * - vtoi_sweep err_codes, slope_err_pct
     - ss
     - 0.943, 4.35
     - 0.944, 4.35
   * - bias start_ns
     - ss
     - 137.5
     - 135.7
   * - drift spare_codes, unsettled_points
     - ff
     - 361.8, 1
     - 375.9, 0

The osc bench was not run at ff on attempt 1. Evaluated again with no
simulation, the budget of run a3_ss meets the jitter row only with the
control path's noise also cut about four times in power and a target a
near 360 ppm (4.9 ps at 11.8 MHz and 0.7 dB). The noise notes (section
2.1) give what the present ring needs.
