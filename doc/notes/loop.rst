.. ===========================================================================
.. loop.rst  Closing the loop and swapping in transistors
.. ===========================================================================

=====================================
Loop closure and block swap notes
=====================================

1. Method
=========

The loop was closed first with every block behavioural
(``model/behavioural.sp``: a Verilog-A quadrature oscillator at f_out, an
XSPICE flip-flop as detector, ideal pump and DAC currents, a counting
divider) and the integral path in d_cosim. The loop bench's own model
(section 4) turns its oscillator at f_out/N instead. ``python3 -m flotik.swaps --stage K`` then swaps
the first K blocks of bbpd, bias, dac, cp, ring (with vtoi), outbuf and
divider for their transistors, and stage 7 is the loop bench itself. Each stage runs
the same characterisation, alignment and loop as the loop bench.

The stages ran at tt while the bench itself was still changing, so each row
names the bench state it ran with. The hold figure is the peak-to-peak
timing error over the last 32 cycles of the run, and a short run can end
while the loop is still settling from the step.

.. list-table::
   :header-rows: 1

   * - stage
     - transistor blocks
     - cycles
     - hold (ps)
     - bench state and outcome
   * - 0
     - none
     - 60
     - 1.9
     - before the frequency count and the aligned reference; locked
   * - 1
     - bbpd
     - 40
     - 29.4
     - first stopped with a time step too small (note 2.3); with minbreak it
       locked at the detector's offset (note 2.6) and was still settling
   * - 2
     - and bias
     - 60
     - 6.0
     - locked at the detector's offset
   * - 3
     - and dac
     - 60
     - 13.5
     - still settling from the step at the end of the run
   * - 4
     - and cp
     - 60
     - 15.5
     - still settling from the step at the end of the run
   * - 5
     - and vtoi and ring
     - 60
     - 4.6
     - with the frequency count and the aligned reference; locked
   * - 6
     - and outbuf
     - 60
     - 10.2
     - locked near cycle 36 and holding, the first cycles of the window
       still rising
   * - 7
     - and divider
     - 150
     - README
     - the loop bench itself

Every run of the loop bench starts the IP from standby. en is high from the
operating point, and run rises through the bench's pin driver (100 ohm and
two inverters from a source with 20 ps edges), as the sequencer drives it,
at 0.2 ns in the ring runs. In the count and loop runs rstb rises first, at
0.15 ns, and run one reference cycle later, at 4.15 ns (note 2.26).
clkout_en follows run by 0.2 ns. The DAC pins go through the
same driver (note 2.24), and the other static pins are held behind 100 ohm.
No deck injects charge into the IP or uses rshunt. The runs of one corner
are listed below in the order the bench makes them.

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - result
   * - gain
     - ring deck at band 8 from standby, one run for gain code 1 and one for
       gain code 2, each at code 256 and then, stepped through the DAC pins,
       at code 768
     - frequency over a 1.5 ns window after each settle (3.5 ns after run,
       3 ns after the DAC step), whose halves must agree within 0.4%, and
       K_rel of each gain code
   * - outer gain
     - as gain, at gain code 0 or 3, only when the target K_rel lies outside
       gain codes 1 and 2
     - K_rel of the outer gain code
   * - band
     - ring deck at code 512 in the band predicted from band 8 by the tail
       units, (6 + band)^0.75
     - the band, once its lock code lies 128 codes inside the DAC range,
       else the next band towards the target (three bands at most)
   * - detector_coarse, detector_fine
     - bbpd alone, ref through the reference path, div through a copy of the
       divider's output stage with divb between its inverters, 2 ns cycles,
       5 ps coarse steps from -10 to 70 ps
     - delays at which the decision flips from down to up and from up to
       down, and the offset halfway between
   * - count
     - loop deck at the ring runs' whole code with the pump off and the
       integral frozen, the DAC held at that code from the operating point,
       13.15 ns in all
     - frequency from 3.5 ns after run to the end, the preset from the ring
       runs' slope, the divider's edges after run and the delay of the
       reference path
   * - loop
     - loop deck, 50 reference cycles from the first aligned edge, 10 ps
       reference step at cycle 4, the DAC held at the preset's whole code
       from the operating point
     - the figures

The ring and count runs time the ring's differential crossing
(ringp - ringn). The loop run's figures come from clkout.

2. Failures and fixes
=====================

The notes below are kept in the order they were met.

2.1 Behavioural ring frequency moved with the time step
-------------------------------------------------------

With the transistor detector in place, the loop settled about 300 ppm away
from the frequency that the ring runs had measured at the same code. The
Verilog-A oscillator at 5 GHz was integrated by the trapezoidal rule at a
4 ps step in the ring runs and at much finer steps near the detector's
edges in the loop, and the rule's phase error, (omega h)^2 / 12, is 1,300 ppm
at 4 ps. The behavioural stages now run at a 0.5 ps step limit, where the
error is 20 ppm. The transistor loop and its ring runs share one step limit
(4 ps), so their numerical error is common.

2.2 Hard switching in the behavioural pump stopped the run
----------------------------------------------------------

The behavioural pump first switched its current with a comparison of up and
upb, and the run stopped with a time step too small at the detector's edge.
The pump now steers with a tanh of up minus upb, which keeps the current
continuous.

2.3 Time step too small at logic events
---------------------------------------

Runs with the behavioural divider stopped at about 135 ns with a time step of
1e-24 s, at the divider's or the run source's branch. Breakpoints of the
reference source and the bridges' events fell closer together than ngspice's
default break spacing. The decks set minbreak = 10 fs.

2.4 Operating point of the transistor loop did not converge
------------------------------------------------------------

With the transistor ring in standby and vtoi idle, the operating point
failed (node voltages NaN) even through the transient fallback. The decks
place 10 Gohm from every node to ground (rshunt), which draws at most 70 pA
and lets the operating point converge. The decks no longer use rshunt
(note 2.12).

2.5 Ring runs measured the ring while it was still starting
-----------------------------------------------------------

The first ring runs started the ring from standby and timed it from 0.8 to
2 ns. The loop then ran 12% faster than the ring runs had said, because the
replica's amplifier and the local tail references take 3 to 5 ns to settle
after run rises. The ring runs and the loop now start with run high at the
operating point and a 5 fC charge kick into the first stage, and the ring
runs time the ring from 2 to 4 ns, by which time it is within 200 ppm of its
final frequency. The kick has since been removed (note 2.11).

2.6 Detector decision point lies about 10 ps after the reference edge
---------------------------------------------------------------------

With the transistor detector, the loop locked with the divider edge about
10 to 13 ps behind the reference edge: the latch's decision point lies after
the reference threshold crossing by the delay of its clock path. This is a
static phase offset, which sets where the loop locks and not how well it
holds, so it was kept. The bench now measures it (note 2.13).

2.7 Transistor vtoi ahead of the behavioural ring
-------------------------------------------------

Swapping vtoi alone left the behavioural ring reading the transistor vbc, an
NMOS gate voltage of about 0.35 V, as a control voltage of some 1,400 codes,
so the ring ran at 5.6 to 5.7 GHz whatever the code. The behavioural ring
takes vctl through the behavioural vtoi's vbc, so vtoi and the ring are now
swapped together.

2.8 Reference aligned at its source instead of the detector
-----------------------------------------------------------

The first aligned loop runs started 20 ps off, although the divider edges of
the alignment run and the loop run agreed within 0.5 ps. The reference was
aligned at its source, and the two bench inverters and 100 ohms delay it by
about 20 ps on the way to the detector. The bench now measures that delay in
the alignment run and takes it out of the aligned edges.

2.9 A 20 ps step needs more than 100 cycles without noise
---------------------------------------------------------

With the detector offset added to the step, the loop met a phase error of
about 30 ps, slewed through it at the proportional rate and overshot by about
18 ps, because the integral path gathers more than the proportional step
while the phase slews. A noiseless bang-bang loop slews through any error
above a^2 T / beta (about 14 ps here) instead of responding linearly. At
100 cycles the error was still falling through 9.4 ps in the last 32 cycles,
so the loop bench runs 150 cycles.

2.10 Ring runs and the open-loop count disagreed by 400 ppm
-----------------------------------------------------------

With the transistor buffers in place, the open loop counted 370 to 460 ppm
faster than the ring runs had put the same code, while with behavioural
buffers the two agreed within 50 ppm. The buffers' inputs are AC coupled and
bias themselves through 100 kOhm, which may take longer to settle than the
4 ns ring runs. No run has checked this cause yet. The ring runs still
choose the gain code and the band and give K_rel, and an open-loop count of
16 ns on the loop's own deck fixes the preset. The count now follows its own
settle test (note 2.14).

2.11 Ring runs start from standby
---------------------------------

The charge kick of note 2.5 and the start with run high at the operating
point were removed, since no run then started the ring from its own standby
state. Every run now raises run through the pin driver, and the first ring
run of a corner (12 ns) measures when the ring has settled. At tt the 2 ns
windows stayed within 0.2% of the final frequency from 3.3 to 4.3 ns after
run, depending on the circuit state of the run, and at ss from 2.7 to 3.8 ns.
Every later ring run measures its frequency in a 1.5 ns window from that
time, and a run whose window halves differ by more than 0.4% stops the
bench. A tolerance tighter than 0.2% is not usable on 2 ns windows (note
2.15).

2.12 Operating point without rshunt
-----------------------------------

Without rshunt the operating point of the standby IP failed wherever a node
was left between off devices. Each node was found by comparing the
operating points with rshunt at 10 and 100 Gohm and then giving groups of
the nodes that moved a 10 Gohm path to ground, one group at a time.

.. list-table::
   :header-rows: 1

   * - corner and deck
     - node with no DC path while run is low
     - fix
   * - tt, ring run (kp = 0)
     - cp sum, every source switch off
     - Nsum_off in cp.sp parks sum while en is low
   * - ff, ring run at gain code 1
     - ring_cell and ring_replica ctl1 behind the open gain switch, and
       common behind Nsel_en
     - Nrest_g0, Nrest_g1 and Nclear_common in ring_cell.sp and
       ring_replica.sp
   * - ff, ring run at gain code 1
     - bbpd dnm1 and dnm2, the NAND3 stack below the off feedback device
     - Npdm2 in bbpd.sp parks dnm2 while en is low
   * - ff, ring run at gain code 1, with common parked at vdd instead
     - ring sum (the folded PMOS diode carries no current), bbpd tail and
       cp tail, all three together
     - the ring returned to Nclear_common, Nptail in bbpd.sp and Ntail_off
       in cp.sp park the two tails

With these the operating point of every deck converges at tt, ss and ff.

2.13 Detector decision offset
-----------------------------

The bench measures the detector's offset at its corner with two short runs
of bbpd.sp alone. The SR latch keeps its state when the StrongARM barely
resolves, so the flip from down to up lies 1 to 3.5 ps later than the flip
from up to down, and the offset is taken halfway between. With an ideal
complementary divb the offset came out at 8.8 ps at tt, but the loop run
from that start settled 12 ps later, at 21 ps. At the divider's output div
trails divb by one inverter delay, and the detector compares the two. The
div driver of the detector runs now copies that stage (two 2-fin inverters
with divb between them), which gives 20.2 ps at tt and 31.0 ps at ss.

Both integration methods stopped a detector run with a time step too small
near the first reference edge or a close decision (trap at tt, gear at ff),
each where the other method ran through. A detector run that stops this way
is repeated once with gear.

2.14 Count run started before the DAC had settled
-------------------------------------------------

The d pins come from the logic's bridges, which hold an undefined level at
the operating point, so the DAC and vctl take 4 to 6 ns after run to settle,
against 3 to 4 ns for the ring itself. The first count, timed from the ring's
settle time, read 2361 ppm fast at tt where the settled ring ran 2900 ppm
fast, and the loop run from that preset ran 600 ppm fast, so the timing error
drifted by 140 ps in 70 cycles. The counts now make their own settle test,
and a second count at the corrected code gives the local slope, because the
first correction is 10 to 40 codes and the chord's slope can be off by 5%.

2.15 Numerical edge error at clkout
-----------------------------------

The outbuf's edges at clkout carry about 1 ps of timing error that repeats
every four or five ring cycles, a beat between the ring period and the 4 ps
step limit. Single periods at clkout then vary by up to 0.5% and 2 ns windows
by up to 0.07%, while the ring's own differential crossing varies by under
0.01%. The ring and count runs therefore time ringp - ringn.

2.16 Time step too small at ff
------------------------------

With the operating point found, the first ring run at ff stopped with a time
step too small 5.8 ns after run, while the run was taking 4 ps steps and the
ring was running. Gear stopped at 1.3 ns, and a 1 ohm en source and a tighter
reltol did not help. The same run at a 2 ps step limit ran through, but at
that limit the whole bench would need about twice its CPU time, past its run
limit, and a hand run of it at ff was ended before its loop run. The bench
therefore keeps the 4 ps limit and reports the stop as its failure at ff. The
osc bench met the same stop at the outbuf input latch, which is where the
cause is looked for.

2.17 Preset off by 200 ppm in a sign-off run
--------------------------------------------

A sign-off run at tt, on netlists that differed from run tt5 only by two
standby park devices, measured a hold of 15.2 ps against 3.9 ps. Its second
count, at code 485.562, read 294 ppm slow, and the loop from the preset it
gave ran about 200 ppm fast, so the integral took some 40 cycles to take the
error out and the step had not settled when the hold window began. Each
count covers about ten nanoseconds, and at a code with a fraction the
modulator dithers the DAC between two codes at the reference rate, so a
count can read up to a third of a code off. The counts now run at whole
codes, and the transistor run is 90 cycles, so the hold window starts 54
cycles after the step.

2.18 Time step too small at ff, found
-------------------------------------

The stops of note 2.16 were traced by saving every node and reading the
last steps before each stop. Each time a node with almost no capacitance
was moving by 0.4 to 0.6 V within one 4 ps step: the outbuf's cross-coupled
pair as it latched, the clkgate NAND stack node, the detector's tail, the
div2 master node and the bench's clock root. Several of these had first been
kicked 45 to 95 mV above vdd by their neighbours. The kit's models carry no
source or drain diffusion capacitance, so such nodes hold only their 0.15 fF
wire load. The fixes, in order:

1. The outbuf pair went from 3 to 1 fin, so it no longer latches.
2. The stack nodes of clkgate, bbpd and div2 carry 0.04 fF of diffusion for
   each fin on them besides their wire load.
3. Every deck sets trtol=1, which XSPICE already sets in the decks with
   d_cosim. At ff the settle run that had stopped at the clock root at
   2.28 ns then ran through with 2% more time points. chgtol=1e-16 also
   ran through, with 20% more points. Gear, xmu, a looser reltol and a
   larger itl4 had not helped.

KLU found no operating point for one ff ring deck that Sparse 1.3 solved,
so a run whose operating point fails under KLU is repeated once with
Sparse 1.3 and both CPU times are counted.

2.19 CPU time of the bench
--------------------------

The bench now runs 72 reference cycles on transistors (4 before the step,
about 36 to take it and the 32 of the hold window), solves with KLU (25 to
35% less CPU than Sparse 1.3 on the same deck), and reads the divider's first edges after reset from the second count run,
which releases the divider at the time the loop run will, so the separate
alignment run is gone. The divider's edges are scaled from the second
count's frequency to the target, because at the preset the ring runs at the
target. At tt (run tt.s1, seven simulations on the machine) the transistor
run took 1,053 CPU seconds and the whole bench 1,354, against 1,775 and
2,317 in the last sign-off run.

Below 15 CPU minutes the transistor run is out of reach for now. Of its CPU
94% is device evaluation. It takes one 4 ps step at a time (50 steps a 5 GHz
cycle, the kit's rule for frequency) with 4.2 Newton iterations a step on
some 600 devices, and 72 cycles are the least that take the 20 ps step and
still leave the 32-cycle hold window. An 8 ps step limit stopped with a
time step too small, and a looser reltol or vntol left the iterations a
step unchanged (12,616 to 12,897 for the same 12 ns).

2.20 Hold lost on the ring of attempt 3
---------------------------------------

The ring's third linearity attempt (gain codes of 8, 9, 11 and 12 fins in
place of 8, 10, 11 and 13) met osc_linearity, but the loop bench on it did
not hold. At tt (run tt.f1, gain code 2, kp 9/8) the timing error left the
step at 2.1 ps a cycle, three times the proportional step, went 21 ps past
the offset and came back only by cycle 60, a hold of 17.8 ps. At ss (run
ss.f1, gain code 3) it rose through the offset and kept rising to 86 ps,
a hold of 14.3 ps. The same bench on attempt 2 held at every corner (runs
tt.s6, ss.s7 and ff.s6), and the two rings differ only in Nref_g0, so
attempt 2 was restored. The cause was not found in the time of these runs.
Gain code 2 is the same devices in both rings (Nref_ctl and Nref_g1), and
on attempt 2 the bench chose gain code 1 at tt and gain code 2 at ss,
where the error also went 5 ps past the offset and the 16-cycle frequency
error was 78 ppm. The fault therefore most likely lies with the upper gain
codes, through Nsel_g1, in both rings. A hand run of the bench on
attempt 2 with the gain code forced to 2 at tt (run tt.g2, kp 9/8) then
gave a hold of 14.4 ps against 6.0 ps at gain code 1 (run tt.f2), which
confirms it. The bench's own choice keeps the rows met at tt, ss and ff,
but a loop at gain code 2 or 3 does not settle within the run, so the
upper gain codes were left open then. Tracing vbc and the
tail current through a step at gain code 2 is the next step.

2.21 Overshoot at gain code 2 traced to the DAC's binary dumps
--------------------------------------------------------------

The gain code was not the cause at tt. The two tt loops that lost their hold
(runs tt.f1 and tt.g2) had locked at 479.8, just below the carry at 480
where six binary bits change, while gain code 2 at tt with presets of 485.7
to 505.4 (runs tt3, tt5 and tt.s1) held within 3.9 to 4.9 ps.

In run tt.g2 the loop's vctl fell about 2 mV below its new level at each
change of the DAC code between 479 and 480, in either direction, and took
about 1 ns to return. The mean of vctl over a cycle with such a change was
110.38 to 110.43 mV when the code fell to 479 and 110.74 to 110.77 mV when
it rose to 480, against 110.82 mV at 479 and 111.05 mV at 480 without a
change, a loss of 1.2 to 1.8 codes for one cycle. The timing error gained
4.1 to 4.7 ps in the first kind of cycle, 1.9 to 2.0 ps in the second and
0.4 to 0.7 ps in cycles that stayed at 480. Fitted over these cycles, the
timing error per cycle moved by 5.6 ps per mV of mean vctl, or 320 ppm per
code, against the 311.6 ppm per code of the ring runs, so the ring and vtoi
followed vctl as planned and the extra slew came from vctl itself.

The cause is in dac.sp. The binary dumps share Rbdump (16 kOhm), which holds
a dumped source drain at the on level only when all 127 binary units are
dumped. At code 480 only 31 units are dumped, so those drains sit near 0.10
V against 0.42 V when on. Every bit that turns on must first recharge its
drain and junctions from its own current, and that charge is missing from
vctl. A change between 479 and 480 turns on about 32 units whichever way it
goes. The first-order modulator changes the code 2 min(f, 1 - f) times a
cycle at a word fraction f, so with a charge of q code-cycles lost at each
change the mean output is the word minus 2 q min(f, 1 - f). Above q = 0.5
the mean falls as the word rises for f below one half, and for f above one
half the integral path has 1 + 2 q times its planned gain. The loop of tt.g2
slewed from 479.8 into that band, gathered several times the planned
integral and went 20 ps past the offset.

Short runs of the loop deck on the netlists with junctions measured q. Each
held the integral word (pump off, divider in reset) while the modulator ran
at the reference rate, at band 10 and tt, for 44 ns, and the means were
taken from 12 ns to the end. The results are listed below, where "fixed" is
the DAC change described below.

.. list-table::
   :header-rows: 1

   * - run
     - DAC
     - gain code
     - word
     - mean vctl (mV)
     - ring frequency (GHz)
   * - g2_c479
     - as built
     - 2
     - 479
     - 110.879
     - 5.169898
   * - g2_c480
     - as built
     - 2
     - 480
     - 111.110
     - 5.171494
   * - g2_c479h
     - as built
     - 2
     - 479.5
     - 110.173
     - 5.164916
   * - g1_c479h
     - as built
     - 1
     - 479.5
     - 110.174
     - 5.095401
   * - f1_c479
     - fixed
     - 2
     - 479
     - 110.715
     - 5.168641
   * - f1_c480
     - fixed
     - 2
     - 480
     - 110.946
     - 5.170249
   * - f1_c479.5
     - fixed
     - 2
     - 479.5
     - 110.849
     - 5.169571

At 479.5 the code changes once a cycle. As built, vctl lay 0.82 mV (3.6
codes) below the middle of its two whole-code values and the ring 1,140 ppm
below the middle of its two frequencies, so q is 3.6 code-cycles with the
junctions, against 1.2 to 1.8 in run tt.g2 without them. vctl at gain code 1
was the same within 1 uV, which places the loss ahead of vtoi and the ring.
The drains of the dumped bits swung between 0.10 and 0.42 V at each change,
vr followed vctl within 0.03 mV, and sum, common and ctl1 held their levels
within 0.05 mV. With the fix the drains moved by under 15 mV, vctl lay 0.02
mV above the middle (q = +0.08) and the ring 24 ppm above it. One code moved
the ring by 1.596 MHz as built and 1.608 MHz fixed, 309 and 311 ppm, against
a chord of 311.6 ppm per code between codes 256 and 768 in run tt.g2. Within
one cycle the ring took about 85% of a one-code change.

The swinging drains also couple into the DAC's gate net through Cgd (note 5
of the pump notes). At a whole code the built DAC's vctl fell by 0.19 mV
between 6 and 42 ns while the gate net rose by 0.12 mV, and the ring fell by
250 ppm between 8 and 44 ns. With the fix vctl rose by 0.04 mV over the same
time and the ring held within 30 ppm after 8 ns. The loop runs below drifted
by 1.1 to 1.5 ps a cycle before the step with either DAC, against the 0.7 ps
of the proportional step alone, so the preset error of note 2.17 has a
further cause that these runs did not find.

The fix makes each binary dump a copy of its output switch (pmos_lvt of the
same fins and length as Nout0 to Nout6), with its gate on the true bit and
its drain on vss, and removes Rbdump. A source drain then sits at the same
level whichever way its bit steers, as the unary dump and the pump's
steering pair already do. The loop bench was run on a copy of the project
with the gain code forced to 2 at tt, and once at ss with its own choice.
Runs tt.g2fix480 and tt.g2orig480 set the reference to 258.54 and 258.60 MHz
so that the preset at band 10 fell just below the 480 carry as in tt.g2. The
results are listed below.

.. list-table::
   :header-rows: 1

   * - run
     - DAC
     - band, preset code
     - largest error past the offset (ps)
     - hold (ps)
     - frequency error (ppm)
     - CPU, loop run (s)
   * - tt.g2 (no junctions)
     - as built
     - 10, 479.797
     - 20.3
     - 14.44
     - 31.9
     - 1416
   * - tt.g2base
     - as built
     - 9, 520.406
     - 19.0
     - 16.28
     - 181.4
     - 1523
   * - tt.g2fix
     - fixed
     - 9, 521.094
     - 5.3
     - 3.52
     - 11.2
     - 1600
   * - tt.g2orig480
     - as built
     - 10, 479.141
     - 106.0
     - 39.51
     - 91.3
     - 1382
   * - tt.g2fix480
     - fixed
     - 10, 479.703
     - 4.7
     - 2.88
     - 4.6
     - 1354
   * - ss.fix (ss, gain code 3)
     - fixed
     - 10, 527.500
     - 109.3
     - 47.30
     - 307.7
     - 1466

With the fix the loop took the step at both lock codes, went 4.7 and 5.3 ps
past the offset, against 6.5 ps at gain code 1 in run tt.f2, and held within
2.9 and 3.5 ps. As built, the loop of tt.g2orig480 locked at 479.1 and ran
106 ps past the offset. While its decisions were up and the word crossed
from 479 to 480, each change of code lost 2.5 to 4.1 codes for a cycle, and
over 16 cycles the mean vctl lay 0.6 mV (2.6 codes) below its level at 479,
so the ring stayed slow while the integral rose.

Run ss.fix, the bench's own choice at ss (band 10, gain code 3, preset
527.500) with the fix, did not hold. Its timing error rose by about 2 ps a
cycle for 65 cycles, to 109 ps past the offset, while the mean vctl of every
cycle stayed within 0.65 mV of its values before the step. Run ss.f1 of note
2.20, also at gain code 3, behaved the same way, with its error rising by
1.5 to 2 ps a cycle for 60 cycles while the mean vctl stayed between 90.04
and 90.62 mV. Two 120 ns runs of the same short deck at ss, band 10 and code
527 with the fix (ss_g3_c527 and ss_g1_c527) show why. At a fixed code vctl
fell by 0.47 mV (2 codes) and the ring by 940 ppm from the window at 8 ns to
the window at 104 ns, at 80 ppm a cycle at first and still 11 ppm a cycle
after 88 ns, and the two gain codes agreed within 6 ppm at every window. The
integral moves the ring by at most 9 ppm a cycle, so the loop falls behind
this drift in its first cycles and the timing error runs away. The loss of
hold at ss is therefore a slow settling after run rises, in the DAC's output
and after it (vbc, sum and gate_base moved as well), and not a fault of the
gain code. Its source was not traced in these runs and it is open.

The fix does not cover the carries of d7 to d9, where the unary tree
reroutes whole elements. With the fix, a word of 511.5 (run f1_c511.5,
against f1_c511 and f1_c512 at the whole codes) put the mean vctl 0.60 mV
(2.6 codes) below the middle of its two whole-code values. In each change
vctl swung by up to 14 mV for about 2 ns, the gate net moved by 2 mV, and m0
moved by 85 mV between its levels at the two codes, so a loop that locks
near 512, and likely near the other multiples of 128, is still exposed
(open). spice/dac.sp now has the change (doc/notes/pump.rst note 10).

2.22 Loss of hold at ss after the start of the DAC
--------------------------------------------------

With every junction in the netlists (doc/junctions.rst) and the DAC as it
was, the bench at tt (run tt.j1, band 9, gain code 1) drifted 1.3 ps a
cycle before the step and held only 21.8 ps, with the ring about 400 ppm
below the frequency of its own count run. With the DAC's dumps mended
(note 2.21), the bias of note 6.18 of the ring notes and 25 fF ring loads,
the bench held at tt on gain code 2 (run tt.j2, 3.22 ps, 3.5 ppm) and at
ff (run ff.j2, 5.69 ps, 12.6 ppm), but at ss (run ss.j2, gain code 3, kp
9/8) it held the offset for the four cycles before the step and then ran
away at up to 5.8 ps a cycle, a hold of 160.6 ps and 1,229 ppm.

An 80 ns run of the same deck with the count run's codes (run ssdbg, band
11, gain code 3, code 562, pump off) saved the bias lines. In the
operating point the integral path's outputs sit at their reset value, so
the DAC starts at code 0 and steps to the preset on the first reference
edges. That step pulled vbp and the DAC gate net down by 1.0 mV within
3 ns, and they came back with a time constant of some 45 ns. vctl fell by
0.9% from 6 ns to 80 ns and the ring by 1,800 ppm. In the loop the
integral path at its tracking gear (K_I = 2, about 9 ppm a cycle) moved no
faster than this drift, so the proportional step could not hold the phase
after the 20 ps step. The same deck with the DAC pins carried at the
preset while it is loaded (run ssdbg2) gave the same start, because the
co-simulated logic's outputs take their first values after the operating
point, so that change was dropped.

The recovery of the bias lines is a property of the bias cell (about 9 pF
on vbp and the DAC gate net against one 20 uA diode), and the same step
occurs wherever the DAC code moves far at once, for example at the end of
a band search or after standby. It is open (pending lock and lock_freq at
ss): the bias needs a faster vbp, or the DAC's gate net a local hold that a
code step cannot move, and the bench's start should have the DAC at its
preset before the loop closes.

2.23 DAC held at its preset from the operating point
----------------------------------------------------

The integral path's bridges take their first values only after the
operating point, so the DAC cannot start at the preset through the logic
alone (note 2.22). In the real sequence the DAC sits at the count's code
through the final count, long before the loop closes, so the bench now
starts it there. The first stage of each DAC pin's driver is a two-input
gate in place of the first inverter: a NOR with hold for a one of the
preset's whole code and a NAND with holdb for a zero, followed by the
second inverter. hold is high (holdb low) from the operating point, so the
pins sit at the whole code and vbp, the DAC's gate net and vctl are
settled at that code from time 0. The logic loads the preset on the first
reference edge at 0.1 ns, and its modulator, which starts with its phase
at zero, puts out the same whole code. hold falls at 2.1 ns, half a
cycle later, so the logic takes over with both gate inputs equal and no
pin moves. The bench checks this: a count run fails if any DAC pin crosses
mid-rail, and the loop run fails if one does before the second reference
edge, where the modulator may first change the code.

With the hold, the ss loop on the netlists of run ss.j2 held (run ss.a2,
band 11, gain code 3, kp 9/8, preset 567.625): the timing error stayed
within -1.8 to -1.2 ps of the offset before the step, went 7 ps past it
after the 10 ps step and held within 4.95 ps over the last 32 cycles, with
a 16-cycle frequency error of 4.1 ppm. The bias branches and the ring
biased in standby came afterwards, and the runs of section 3 are on them.
The bias branches alone do not cure the start. A hand run of the bench at
ss on those netlists with hold and holdb tied inactive, so the pins follow
the logic from the operating point (run ss.nohold), counted with its two
halves 319 ppm apart, falling, against 34 ppm rising in run ss.w2 with the
hold. Its loop drifted 0.5 to 3 ps a cycle before and after the step and
ended 52 ps past the offset, a hold of 27.1 ps and 144.7 ppm, where run
ss.w2 held within 4.31 ps and 0.3 ppm.

2.24 DAC pins through the pin drivers
-------------------------------------

The DAC's ten pins were driven straight from the dac_bridge, with every bit
in one ideal edge. Every DAC pin now goes through the bench's pin driver,
100 ohm and two stages of 4-fin devices (the gate of note 2.23 and an
inverter), as the other control pins do, so each pin's edge depends on its
own load. The DAC's dump switches put between 16 and 256 fins of long gate
on d6 to d0, against 2 to 8 fins of inverter on d9 to d7. The logic's
flops are clocked from one leaf of the reference clock tree, and until the
flow gives its own figure the bench takes a clock skew of 5 ps across the
ten flops, set as d_buffer delays of 5, 4, 4, 3, 3, 2, 2, 1, 1 and 0.1 ps
for d9 to d0 between the logic and the bridges (d_buffer needs a delay
above zero). In run tt.a1 the code dithered between 475 and 476, and the
pins d2, d1 and d0 crossed mid-rail 33.0 to 35.0 ps after the reference
source's edge, within 1.6 ps of one another.

2.25 Lean bench and its CPU time
--------------------------------

The bench ran 72 transistor cycles with a 20 ps step and characterised the
ring with seven to nine ring runs of its own, two detector runs and two
counts of 14 ns. It now runs only what sets the start:

1. One ring run a gain code at band 8 from standby measures codes 256 and
   768, stepping the DAC pins, for gain codes 1 and 2 and for gain code 0
   or 3 when the target lies beyond. Each run saves an operating point and
   a start against two runs. A run that also stepped the gain code (1 to
   2 at code 256) with the ring running left its period alternating by up
   to 18 ps from one cycle to the next 1.5 to 3 ns after the step at ff
   (run ff.w1, on the ring that stays biased in standby), so the gain code
   is not stepped within a run.
2. The band is predicted from band 8's middle frequency by the tail units,
   (6 + band)^0.75, against exponents of 0.72 and 0.70 in runs tt.a1 and
   ss.a2, and one ring run confirms it. K_rel at band 8 sets k_P.
3. One count at the ring runs' whole code gives the preset from the ring
   runs' slope. The correction is one to five codes, so the chord slope
   is good to a tenth of a code, while a second count two codes away gave
   a slope 18% off (run tt.a1, counts of 5 to 9 ns with 150 to 300 ppm of
   drift between their halves).
4. The detector's coarse sweep takes 5 ps steps from -10 to 70 ps.
5. The loop runs 50 cycles: 4 before a 10 ps step, 14 to take it at the
   proportional slew of 0.72 ps a cycle, and the 32 of the hold window.

The operating point of the standby IP costs 1,100 to 1,500 Newton
iterations (dynamic gmin stepping after a singular matrix at
xpll.xgate.gckb, xpll.clkraw, xpll.xdivbuf.vg and others), some 8 to 11
CPU seconds a run, so each run saved also saves an operating point.
abstol=1e-10, vntol=1e-5, chgtol=1e-13 and noopiter took 3.6% of the
transient iterations off a 2 ns ring run (1,617 against 1,677) and made no
difference to its operating point within the machine's noise.

2.26 Divider released ahead of the ring
---------------------------------------

The sequencer now raises rstb one reference cycle before run, so the
dividers leave reset while the ring is stopped and their clock is parked
low (doc/logic.rst). The count and loop runs follow that order: rstb rises
50 ps after the first reference edge (0.15 ns), as a flop's output would,
and run one cycle later (4.15 ns). The divider's first edge then comes
about 0.17 ns after run, and its second ends a first period stretched by
the ring's start, 4.297 ns at ff and 4.102 ns at ss against 4 ns (runs
ff.w2 and ss.w1). Those two runs aligned the reference one period ahead
of the second edge, as the bench did when the divider was released with
the ring running, found no room before it and stopped ahead of their loop
runs. The reference is now aligned on the second divider edge itself.

3. Results
==========

The runs below are the bench as it now stands, on the netlists with the
bias branches and the ring biased in standby, at N = 20. Every figure is
from the schematic. The CPU times were taken with other simulations on the
machine, at load averages of 5.5 to 7.1 on 8 cores for tt and ss, close to
a full pool, and 4.2 to 5.4 for ff. No run was made on an idle machine.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - run
     - tt.w2
     - ss.w2
     - ff.w3
   * - band, gain code, kp
     - 10, 2, 10/8
     - 11, 3, 9/8
     - 10, 1, 9/8
   * - K_rel at band 8 (ppm per code)
     - 300.6
     - 309.7
     - 325.1
   * - detector offset (ps)
     - 26.14
     - 39.55
     - 18.42
   * - count from the target, at the ring runs' code (ppm)
     - -309
     - -1075
     - -200
   * - preset code
     - 586.422
     - 584.984
     - 525.062
   * - timing error before the step, from the offset (ps)
     - -0.52 to 0.25
     - -0.06 to 1.33
     - -1.06 to 0.76
   * - hold, last 32 cycles (ps)
     - 2.69
     - 4.31
     - 3.07
   * - frequency error, last 16 cycles (ppm)
     - 2.7
     - 0.3
     - 33.6
   * - reference spur (dBc)
     - -80.3
     - -69.6
     - -52.9
   * - power (mW)
     - 2.01
     - 2.30
     - 1.85
   * - CPU, ring runs (s)
     - 155
     - 228
     - 204
   * - CPU, detector runs (s)
     - 22
     - 22
     - 22
   * - CPU, count (s)
     - 93
     - 99
     - 79
   * - CPU, loop run (s)
     - 1312
     - 1264
     - 1179
   * - CPU, bench (min)
     - 26.4
     - 26.9
     - 24.7

The loop starts locked at every corner, takes the 10 ps step at the
proportional slew and goes 3.7 ps (tt), 7.4 ps (ss) and 2.3 ps (ff) past
the offset before it holds. The loop run is 80% of the bench. With the
machine near a full pool the bench took 26.4 and 26.9 CPU minutes a
corner, under the 35 of the budget and the 30 of the specification, so
the whole transistor loop runs at every corner. At the 1.5 to 2.4 times
that a full pool costs, these stand for about 11 to 18 minutes alone,
against the 15 of the budget. The plot of run tt.w2 is
doc/plots/lock_tt.png.

4. Model against the transistor loop
====================================

4.1 Model run
-------------

After its transistor loop run the bench fits the behavioural loop to what
it measured at the same corner and runs it on the same start and phase
step. The model deck is the loop deck itself, with the same bench pins,
pin drivers, held DAC pins, reference edges and integral path in d_cosim,
and with every analog block taken from ``model/behavioural.sp``. Its
oscillator turns at f_out/N, where the trapezoidal rule's phase error is
3 ppm at the 4 ps step limit, and the divider passes its edge on. The fit
is listed below.

.. list-table::
   :header-rows: 1

   * - block
     - law
     - taken from
   * - ring and vtoi
     - f(c) = f_count + K_rel f_mid (c - c_count) + d_f, c the code on vctl
     - K_rel at band 8 from the ring runs, f_mid of the chosen band, the
       count at c_count, and d_f from the transistor loop's cycles before
       the step (4.3)
   * - DAC
     - one unit of 200 nA / rscale a code into R_F
     - the code on the pins
   * - pump
     - kp/8 units times r, steered by up and upb, off while run is low
     - r from operating points of the transistor bias, DAC, pump, filter
       and vtoi at the preset's code and the kept kp, as the cp bench
       takes it (0.9999 at tt, 0.9919 at ss)
   * - detector
     - two flops sample div at the flip points after each reference edge,
       and a JK flop keeps the last decision between them
     - the flip points of the transistor loop's own decisions (4.3)

The timing error is the same in both runs: the rising mid-rail crossing
of div minus that of ref, both at the detector's pins, for every
reference edge from the first aligned one. The model's oscillator starts
at the angle that puts its divider edge at the transistor run's start,
found by a short run of the same deck up to the first aligned edge. No
decision is taken before that edge, so the angle moves every divider edge
alike. Both responses are taken from the detector offset that the
transistor run was aligned at, and the bench prints the timing error of
each run before the step as the check of the common start. The figure is

    step_err_pct = max over k of |e_T(k) - e_M(k)| / 10 ps x 100,

over every cycle k from the step to the end of the run. The bench writes
``model_timing_error.txt`` and ``step_response.txt`` (both responses and
their difference a cycle) to its folder. ``python3 -m flotik.loopbench
--corner C --model-only SAVED --folder F`` runs the model part alone
against a transistor run saved in SAVED.

4.2 Attempts at tt
------------------

Every attempt below ran against the transistor run tt.d1 (band 10, gain
code 2, kp 10/8, preset 586.406, detector offset 26.14 ps). The worst
cycle is counted from the step.

.. list-table::
   :header-rows: 1

   * - run
     - model
     - step_err_pct
     - worst cycle
     - model CPU (s)
   * - tt.m1
     - flip points of the detector runs, law through the count, 4 ps
     - 68.4
     - 29
     - 87
   * - tt.m2
     - flip points of the loop's own decisions
     - 44.9
     - 11
     - 82
   * - tt.m3
     - and the model's div edge kept 25 ps wide, so it is timed between
       time points
     - 40.2
     - 11
     - 113
   * - tt.m4
     - and the law moved to the cycles before the step
     - 28.4
     - 38
     - 76
   * - tt.m7
     - as tt.m4 at a 1 ps step limit
     - 26.7
     - 14
     - 312
   * - tt.m8
     - as tt.m4 at 4 ps with a time point every 0.5 ps where ref and div
       cross
     - 35.3
     - 43
     - 161
   * - tt.m9
     - as tt.m8 with a time point every 1 ps
     - 28.9
     - 14
     - 125

4.3 Findings
------------

The detector in the loop flips later than in the detector runs. Taken
over a whole cycle, the transistor loop's decisions flip from down to up
at 29.58 ps and from up to down at 27.89 ps in run tt.d1, against 27.39
and 24.89 ps in its detector runs, and at 46.10 and 43.39 ps in run ss.d1
against 40.55 and 38.55 ps. Near these points the latch often leaves up
high for 1.5 to 2 ns of the cycle and then falls back, so the pump gets a
part of its step. Running the detector runs at the loop's 4 ns period
moved the offset by 0.5 ps, and loading up and upb with the transistor
pump and bias moved it by under the fine sweep's 0.5 ps step, so neither
is the cause, which was not found. The transistor loop therefore does not
start at its own flip points, and before the step it drifts up by about
0.3 ps a cycle. With the detector runs' flip points the model held at the
offset and disagreed by 6.8 ps in the hold (run tt.m1).

The count ends while the ring still settles after run (its halves 59 ppm
apart at tt). The cycles before the step ran 40 ppm (tt) and 19 ppm (ss)
above the law through the count, measured from their timing error, DAC
code and share of the cycle spent up, and the model takes that shift.
These cycles are not part of the figure.

An XSPICE bridge sees a crossing only at the next time point. At 4 ps
steps the model's own decisions flipped at 27.26 and 27.24 ps where 29.58
and 27.89 ps were asked (run tt.m5), at a 1 ps step limit at 29.17 and
27.52 ps (tt.m7), and with a time point every 1 ps from 5 to 85 ps after
each reference edge at about 29.6 and 28.0 ps (tt.m8, 0.5 ps spacing).
The bench keeps the 4 ps limit with those time points, which costs about
half the CPU of the 1 ps limit.

What remains is the settling slope and the phase of the hold's limit
cycle. The model slews through the step about 0.2 ps a cycle faster and
is 2.9 ps ahead 14 cycles after it (tt.m9). A regression of each cycle's
frequency on its mean vctl in run tt.d1 gives 235 ppm a code, against
300 ppm in the model run and the ring runs' chord at band 8, and the ring
runs' DAC step shows the ring following vctl about 0.9 ns late. A
diagnostic model run with K_rel set to 235 ppm (tt.k1, not kept, since
that figure comes from the run the model is compared with) followed the
slew within 1.1 ps to cycle 21 and gave 25.8%, the rest being the limit
cycle. In the hold both loops dither over 2 to 3 ps with periods of 8 to
11 cycles, and a small difference in the decisions moves the two cycles
apart by up to their own swing.

The ring runs' DAC step from code 256 to 768 at band 8 also gives the
ring's mean delay behind vctl, the area between the two scaled step
responses: 0.65 ns at tt and 1.64 ns at ss. A first-order lag of that
size in the behavioural vtoi (runs tt.l1 and ss.l1) left the slope of the
settling unchanged and moved the hold's limit cycle, giving 35.3% at tt
and 31.1% at ss, so it was not kept. Over the cycles after the step the
transistor loop gains about 0.6 ps less in a cycle at code 587 than at
586, and the model 1.0 to 1.2 ps, so the transistor ring follows the
modulator's one-cycle code changes by only about half. The cause of that
(the DAC's charge at each change of d0, or the ring's small-signal
response) is the next thing to measure.

4.4 Results
-----------

The whole bench ran once at each corner through ``signoff sim`` (tt at
commit 5bbaa7e, whose model netlist is the same as that of 11df478, and
ss and ff at 11df478), one corner at a time beside other simulations at
load averages of 4.9 to 6.1 on 8 cores. Every figure is from the
schematic (transistor run loop) or the model (model run model_loop), as
named. The transistor figures equal those of runs tt.d1 and ss.d1.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss
     - ff
   * - hold, last 32 cycles (ps), transistor
     - 2.93
     - 5.16
     - 3.26
   * - frequency error, last 16 cycles (ppm), transistor
     - 27.4
     - 1.5
     - 0.5
   * - reference spur (dBc), transistor
     - -75.7
     - -68.4
     - -53.9
   * - power (mW), transistor
     - 2.01
     - 2.30
     - 1.85
   * - detector offset (ps), detector runs
     - 26.14
     - 39.55
     - 18.42
   * - flip points of the loop's decisions (ps), transistor
     - 27.89, 29.58
     - 43.39, 46.10
     - 18.48, 19.88
   * - model start before the step, from the offset (ps)
     - -1.55 to -0.55
     - -0.92 to 0.21
     - -0.77 to 0.92
   * - transistor start before the step, from the offset (ps)
     - -0.90 to -0.17
     - -0.31 to 1.10
     - -0.91 to 1.16
   * - oscillator error at the held code (ppm), model
     - -3.28
     - -3.28
     - -3.28
   * - pump ratio at the kept kp
     - 0.9999
     - 0.9919
     - 1.0017
   * - step_err_pct (limit 20)
     - 28.9
     - 33.9
     - 53.7
   * - worst cycle after the step
     - 14
     - 43
     - 11
   * - CPU, model part (s)
     - 115
     - 122
     - 109
   * - CPU, bench (min)
     - 26.1
     - 26.8
     - 28.0

The agreement row is missed at every corner. At tt and ff the model slews
through the step faster than the transistor loop (2.9 ps ahead at cycle
14 at tt, 5.4 ps at cycle 11 at ff, where the transistor loop goes on
falling for two cycles after the step), and at ss the two differ most in
the phase of the hold's limit cycle (3.4 ps at cycle 43 after 1 to 2.4 ps
through the settling).

5. CPU time of the bench
========================

5.1 Where the time goes
-----------------------

The time of each part of run tt.before (``build/signoff/tt.before``,
schematic, commit ef96357) is listed below. It ran alone beside a load
average of 2.6 to 4 on 8 cores.

.. list-table::
   :header-rows: 1

   * - part
     - runs
     - time points
     - CPU (s)
   * - ring runs
     - 3
     - 6,264
     - 146
   * - detector runs
     - 2
     - 30,869
     - 23
   * - count
     - 1
     - 3,373
     - 80
   * - transistor loop
     - 1
     - 52,343
     - 1,226
   * - model (pump points, alignment, loop)
     - 3
     - 72,726
     - 132
   * - bench
     - 10
     -
     - 1,606

The transistor loop is 76% of the bench, and 98.6% of its time points sit
at the 4 ps step limit. Every other part together is 24%, so no change
outside the loop run can take a quarter off. A copy of the count deck
with ``.options acct`` (run ``build/acct_count``) took 3.2 Newton
iterations a time point and spent 92% of its time loading the devices.
The deck holds 699 FinFETs, 621 in the IP and 78 in the bench's pin
drivers and clock root. The model loop run keeps only those 78, and it
costs 1.8 ms a time point against 23.4 ms for the transistor loop.

5.2 Cycles read by each figure
------------------------------

The loop run's 50 cycles are counted from the first aligned reference
edge, with the 10 ps step at cycle 4. Every cycle is read by at least one
figure, as listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - cycles read
   * - hold_ps (rows lock, lock_tt)
     - 18 to 49
   * - freq_ppm (rows lock_freq, lock_tt_freq)
     - 33 to 49
   * - spur_dbc, power_mw
     - 17 to 49
   * - step_err_pct (row agreement)
     - 4 to 49, worst at 18 in run tt.before
   * - model's shift of the ring law, start check
     - 0 to 3
   * - flip points of the loop's decisions
     - 0 to 49

The first cycles of a shorter run are the same as those of the 50-cycle
run, so the figures that a shorter run would give were taken from run
tt.before's own loop record cut at an earlier stop. The hold window then
reaches back into the settling after the step.

.. list-table::
   :header-rows: 1

   * - cycles
     - hold (ps)
     - frequency error (ppm)
     - spur (dBc)
   * - 50, as run
     - 2.93
     - 27.4
     - -75.7
   * - 49
     - 4.07
     - 42.2
     - -84.6
   * - 48
     - 4.84
     - 40.2
     - -83.1
   * - 46
     - 6.71
     - 0.4
     - -71.5
   * - 42
     - 8.98
     - 5.4
     - -79.3
   * - 38
     - 11.40
     - 28.5
     - -64.6

One cycle fewer moves the hold by 1.1 ps and the frequency error by
15 ppm, so the cycle count was kept. The ring runs' windows were not
shortened either. In run tt.before the ring's frequency at band 8 rose by
370 ppm over the last 0.5 ns of its 3.5 ns settle and by 190 ppm over the
next, so an earlier window would move K_rel and the preset.

5.3 Vectors saved
-----------------

Each run now saves only the vectors the bench reads: the ring pair in the
ring runs, the ring pair, ref, div and the DAC pins in the count, ref,
div, clkout, up, the supply current and the DAC pins in the loop, and ref
and div in the model loop. vctl, the unread clkout and supply current of
the ring runs and the model's oscillator and up are no longer written.
The loop's raw file fell from 7.12 to 6.70 MB.

The bench ran at tt before and after the change, each alone through
``signoff sim``, and at ss after it (runs tt.after and ss.after in
``build/signoff``, commit 735ca11). The ss figures before the change are
those of the last sign-off run, commit 808cc7a, whose loop bench,
netlists and model equal ef96357's. Every figure is from the schematic
(transistor run loop) or the model (model run model_loop).

.. list-table::
   :header-rows: 1

   * - quantity
     - tt.before
     - tt.after
     - ss.after
   * - hold, last 32 cycles (ps)
     - 2.9337
     - 2.9337
     - 5.1598
   * - frequency error, last 16 cycles (ppm)
     - 27.4377
     - 27.4377
     - 1.4512
   * - reference spur (dBc)
     - -75.6759
     - -75.6759
     - -68.3925
   * - power (mW)
     - 2.0126
     - 2.0126
     - 2.3026
   * - step_err_pct
     - 28.8795
     - 28.8795
     - 33.9197
   * - time points, transistor loop run
     - 52,343
     - 52,343
     - 52,350
   * - CPU, transistor loop run (s)
     - 1,226
     - 1,208
     - 1,060
   * - CPU, bench (s)
     - 1,606
     - 1,534
     - 1,441
   * - load average on 8 cores
     - 2.6 to 4
     - 1.0 to 3.0
     - 1.0 to 2.7

Every figure of tt.after equals that of tt.before to the printed digit,
as do the time points, so the change moved no result. The 4.5% less CPU
of tt.after follows the lighter load and not the change, which writes
about 1% less raw data and leaves the solver's work as it was. The ss figures equal those of the last sign-off run
(5.16 ps, 1.5 ppm, -68.4 dBc, 2.30 mW and 33.9%), where the bench took
32.7 CPU minutes with eight benches sharing the cores, against 24.0 here
on a light load.

The bench's CPU time is therefore not cut by a quarter at any corner. A
cut of that size would need the loop run's time point to cost less.
Fewer Newton iterations a point (3.2 in the count, against 2 at the
least) or fewer devices evaluated per point would do it, and both lie in
the netlists and the bench's pin drivers rather than in the bench's
windows.
