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

With run low the loads and tails are off, outp is held high, outn is held
low and every node has a DC level, so the ring starts with one pending edge
when run rises.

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
     - 36 fF
     - band 15 at code 1023 near 5.5 GHz at ss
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

3. Tuning bench
===============

``flotik/oscbench.py`` is the command bench osc. It runs bias, dac, lpf,
vtoi, the ring and both outbuf instances as pll.sp wires them, with the clock
root and a 4-fin inverter for the div2 clock input as loads. en, run and every
code pin are driven from 100 ohm sources with 20 ps edges through two
inverters. en is high from the operating point, because the bias needs more
than 100 ns to settle and the sequencer raises en long before run. run rises
at 0.1 ns, so the ring starts from its standby state.

One transient is run for each gain code. Every band is measured at DAC codes
1023 and 0, and bands 0, 7 and 15 at every 128 codes in between. A run
starts at code 0, where vbc holds its operating point, steps to code 1023
and then steps down by 128 codes to code 128, and each group of codes runs
upward from band 0, so each band is measured at the same time after its DAC
step at every code. A step down to code 0 is avoided because vbc is then
discharged only by vtoi's diode, whose current falls with vbc, and at ss
the frequency was still 0.7% off 8 ns after such a step (note 6.13).
A point has settled once every later period lies within a tolerance of the
mean of the periods after it, and every later cycle mean of vload and vbc
within its tolerance of theirs (vbc is not waited for at code 0, where it
lies below the reference threshold). The frequency and the ring current
are taken over the last settled cycles of the point, because the test
cannot see a tail as slow as its own window (note 6.13). A point with
fewer settled cycles than its class asks for fails the bench. The two
classes are listed below.

.. list-table::
   :header-rows: 1

   * - class
     - points
     - period
     - vload
     - vbc
     - cycles
   * - sweep
     - bands 0, 7 and 15 at every sweep code
     - 0.2%
     - 2 mV
     - 1 mV
     - 3
   * - edge
     - the other bands at codes 0 and 1023
     - 0.5%
     - 5 mV
     - 2 mV
     - 2

The sweep points set the local slopes. A 128-code step moves the frequency
by 2 to 4%, so 0.03% on each point keeps every slope within 2% and the
spread within 3 points. The edge points only enter the overlap and the band
step. Replayed on the same raw files (tt and ss, gain code 0), the edge
settings changed no frequency by more than 0.1% against the sweep settings,
which moves the overlap by under 1 point against a margin above 30 and the
band step by under 0.2 point against a margin above 2.

Each point's segment is a settling allowance for its kind of step and
room for its cycles plus one at the slowest expected frequency. The
allowances are listed below. The DAC allowances leave band 0 at ss and
gain code 3, the slowest case, within about 0.03% of its settled frequency
over its last cycles, as measured in runs that held each code for 20 ns.
The bench prints, for every kind of step, the longest settle and the least
spare time of any point, which show how much each allowance holds in hand.

.. list-table::
   :header-rows: 1

   * - step
     - allowance (ns)
   * - first point, band 0 at code 0 from standby
     - 7.0
   * - band code by one, at most two bits
     - 0.6
   * - any other band step
     - 1.0
   * - code 0 to code 1023, vtoi leaves its off state
     - 9.0
   * - 128 codes down to code 640 and above
     - 2.8
   * - 128 codes down to codes 512 and 384
     - 4.5
   * - 128 codes down to code 256
     - 6.3
   * - 128 codes down to code 128
     - 9.5

The deck uses the KLU solver and a 4 ps step limit (50 steps a cycle at
5 GHz) at every corner. A run that stops fails the bench.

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

For one N the loop locks at one frequency, so K_rel at the lock code is the
local slope over that frequency, and its spread over the lock codes is the
spread of df/dcode.

``python3 -m flotik.oscbench plot doc/plots/tuning.png build/osc/f2_tt build/osc/f2_ss build/osc/f2_ff --gain 0``
draws the tuning curves from the point tables that three runs left in their
folders.

4. Results
==========

The ring of attempt 2 (section 8.2), which spice/ holds, gave the figures
below on the bench of section 3 (runs f2_tt, f2_ss and f2_ff, one bench
run a corner, ff on ngspice's default solver).

.. list-table::
   :header-rows: 1

   * - run
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - CPU (min)
   * - f2_tt
     - 1.913
     - 6.567
     - 56.5
     - 3.58
     - 22.1
     - 26.9
   * - f2_ss
     - 1.957
     - 5.953
     - 54.2
     - 3.40
     - 29.3
     - 26.2
   * - f2_ff
     - 1.577
     - 7.045
     - 57.4
     - 4.11
     - 21.7
     - 29.5

Every osc row is met at tt, ss and ff, osc_linearity at ss by 0.7 points.
The spread of each gain code, worst of bands 0, 7 and 15, is listed below.

.. list-table::
   :header-rows: 1

   * - run
     - gain 0 (%)
     - gain 1 (%)
     - gain 2 (%)
     - gain 3 (%)
   * - f2_tt
     - 15.1
     - 17.5
     - 18.8
     - 22.1
   * - f2_ss
     - 22.0
     - 25.3
     - 25.3
     - 29.3
   * - f2_ff
     - 14.4
     - 16.9
     - 19.0
     - 21.7

At tt the ring draws 1.84 mA at 4.97 GHz (band 14, code 0, gain code 0),
1.29 mW against the 5.0 mW budget of ring and replica (run a3_tt, whose
gain code 0 is the same devices).

The loop needs a gain code whose K_rel lies near 300 ppm per code. K_rel
of band 7 between codes 256 and 768, in ppm per code, is listed below for
each gain code.

.. list-table::
   :header-rows: 1

   * - run
     - gain 0
     - gain 1
     - gain 2
     - gain 3
   * - f2_tt
     - 248
     - 295
     - 317
     - 358
   * - f2_ss
     - 221
     - 264
     - 284
     - 322
   * - f2_ff
     - 299
     - 355
     - 381
     - 428

5. Crossings and drift
======================

The crossings and the drift case were run on the ring of attempt 3, with
``--temp`` and ``--vdd`` on the ss and ff corners, each gain code as its
own run. That ring differs from the kept one only in Nref_g0, so gain code
0 is the same devices, and gain code 3 is one fin lower. Their figures are
listed below.

.. list-table::
   :header-rows: 1

   * - case
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - CPU (min)
   * - ss, -40 C, 0.665 V, gain codes 0 and 3 (f_cross_ss_g0, f_cross_ss_g3)
     - 2.273
     - 7.108
     - 55.4
     - 3.22
     - 21.1
     - 13.9
   * - ff, 125 C, 0.665 V, gain codes 0 and 3 (f_cross_ff_g0, f_cross_ff_g3)
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - 13.7

At the ss crossing every row is met. Gain codes 1 and 2 were not run there,
because fmin is the same at every gain code, fmax and the overlap are worst
at gain code 0 and the spread at gain code 3. At the ff crossing 33 of the
53 points of gain code 0 and 29 of gain code 3 did not settle, because the
ring barely oscillates at the lower bands (note 6.14), so the bench failed.

The drift case C3 (``python3 -m flotik.oscbench drift --process ss`` and
``ff``) chooses the gain code by K_rel of band 8 and the band by band
search at code 512, for N = 20 (5.0 GHz) and N = 10 (2.5 GHz) at -40 C and
0.70 V. It then holds both and finds the DAC code that reaches the target
at the calibration point and at 125 C with 0.665 V and 0.735 V. The code
must lie between 16 and 1007. The results are listed below.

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
     - 550
     - none, band 7 tops out at 4.556 GHz
     - none, band 7 tops out at 4.737 GHz
   * - ss
     - 10
     - 0, 0
     - 284
     - none, band 0 tops out at 2.467 GHz
     - 918
   * - ff
     - 20
     - 1, 10
     - 527
     - 1007, at the limit
     - not run
   * - ff
     - 10
     - 0, 2
     - 403
     - not measured, band 2 did not settle
     - not run

C3 fails at both processes (note 6.15). The ss run took 17.8 CPU minutes.
The ff run stopped at the point that did not settle (note 6.14), so its
0.735 V cases were not run.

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
