.. ===========================================================================
.. logicbench.rst  Control logic closed around the loop model
.. ===========================================================================

=========================
Logic bench design notes
=========================

1. Bench
========

The logic bench (``python3 -m flotik.logicbench``, signoff bench ``logic``)
runs the whole of ``pll_ctrl`` in d_cosim, built by Verilator, inside an
ngspice deck of the loop. The wrapper ``tb/pll_ctrl_cosim.sv`` holds the
logic, an APB3 driver that plays a program of register writes, reads and
waits, and a trace. Every run writes its program to ``logic_program.hex`` in
its own folder, and the trace lines (one per reference cycle, plus every
APB transfer) come back in the ngspice log. The deck stops when the program
ends, so a run takes only as long as the logic needs.

The model around the logic contains the elements in the table below. Each
is plain ngspice, with every bridge delay set.

===========  ================================================================
element      model
===========  ================================================================
reference    250 MHz pulse with 20 ps edges behind 100 ohm and 2 fF
detector     d_dff that samples the divider at the reference mid level plus
             the ring case's decision offset
pump         k_P / 8 DAC units into vctl while up is high and run is high
DAC          I_u times the code, with I_u = 200 nA
filter       R_F = 1.2 kohm and C_F = 400 fF from vctl to ground
ring         f_out = f_band(gain, band) (1 + K_rel(gain) code_eff), with
             code_eff = V(vctl) / (I_u R_F), from the ring case's table
divider      phase in cycles in ``model/ring_model.va``, output at f_out / N
bias         ring held until 200 ns after en rises
===========  ================================================================

The ring stops while run is low, or while en has not been high for 200 ns,
and the divider is held while rstb is low. When both are released, the ring
starts after the case's start-up delay from the restart angle of the
present stage, and the first divider edge comes one divider period later.
The program can move a stage number, which selects a frequency offset and a
restart angle from a table in the deck, so offsets and restart phases are
applied in standby or while locked without timing the deck by hand.

2. Ring cases
=============

Each ring case in ``tests/cases/logic_*.toml`` holds the band frequency at
DAC code 0 for every gain and band code, K_rel for every gain code, the
start-up delay and the decision offset. The rings are listed below
(frequencies at band 15 and code 1023, and at band 0 and code 0, over the
gain codes).

==========  ==============  ===============  ====================  =======  ======
ring        top (GHz)       bottom (GHz)     K_rel (ppm/code)      delay    offset
==========  ==============  ===============  ====================  =======  ======
typical     6.13 to 6.29    1.21 to 1.45     230, 300, 370, 440    0.3 ns   20 ps
slow        4.96 to 5.23    1.08 to 1.31     140, 180, 240, 300    0.5 ns   25 ps
fast        11.7 to 12.0    2.03 to 2.45     360, 470, 560, 650    0.2 ns   15 ps
short       4.58 to 4.70    0.90 to 1.09     230, 300, 370, 440    0.3 ns   20 ps
high_gain   7.00 to 7.27    1.21 to 1.45     368, 480, 592, 704    0.5 ns   40 ps
low_gain    5.79 to 6.27    1.30 to 1.57     138, 180, 222, 264    0.3 ns   20 ps
short_lock  6.03 to 6.20    1.17 to 1.41     250, 320, 390, 460    0.2 ns   15 ps
reopen      5.98 to 6.25    1.23 to 1.48     200, 260, 320, 380    0.3 ns   20 ps
stale       6.06 to 6.22    1.19 to 1.44     230, 300, 370, 440    0.3 ns   25 ps
==========  ==============  ===============  ====================  =======  ======

At the gain code that calibration keeps, the slow ring reaches 5.0 GHz only
at band 15 near code 970. The fast ring reaches 2.5 GHz at band 0 from code
57 at gain code 0 and from code 174 at gain code 1, which calibration keeps.
The short ring cannot reach 5.0 GHz in any band. The high-gain ring has
1.6 times the typical tuning gain, counted as about 385 ppm a code at gain
code 1, the top of the accepted range, where the relock step is 1/8. The
low-gain ring has the typical bands 8% up and 0.6 times the typical gain,
so the N = 10 target lies just under the edge of band 4 and calibration
steps the gain code from 1 to 3. The first band search ends on band 3,
which at gain code 3 would need code 1,056. The reopen ring counts 229 ppm a code
at gain code 1, where the relock step is 3/8 and step and ripple together
come closest to 60 ppm.

3. Cases
========

The thirteen cases and what each checks are given in the table below. A
failed check prints its case, the reference cycle and the values. Lock is
judged from the locked output and then from the model, where the timing
error must stay within 10 ps peak-to-peak and the 16-cycle frequency error
within 100 ppm over the last 256 cycles that a lock is observed. The relock
time runs from the wake request until the 16-cycle error stays within
100 ppm up to 1,500 cycles after the freeze ends, and it is held to the
specification's 1 us. The reopening time runs from the wake request or the
step to the rise of clkout_en, and it is held to 1 us with the 16-cycle
error within 100 ppm while the gate is open. Every run that restarts from a
held set goes on for 1,500 cycles after the next lock (512 where the set is
expected to be stale) and at least 64 cycles past the fixed count of the
freeze, with the program's ``since`` step, which waits until a number of
cycles after the last register write.

After every restart from a held word or a stored set the freeze at the
relock step is held to the sequencer's rule, read from the kp pins and the
traced decision. Its first change counts from the seventh cycle after the
restart on. The freeze must end two cycles after the next change when that
comes within 64 cycles, 66 cycles after the first change when none does,
or one cycle after the fixed count of its relock step (6,000, 4,000 or
3,000 cycles at 1/8, 2/8 or 3/8 and above), whichever comes first. The bench computes the
relock step from the counted K_rel as the sequencer does.

Every case holds clkout_en to the gate rules. It may be high while locked
is low only from a rise within 1 us of a standby exit or a step to a
calibrated N, and it must be low on every cycle where band, gain or m moves
or the ring stops, and on the cycle before.

====  ===============================  ========================================
case  run                              checks
====  ===============================  ========================================
1     cold lock, typical N = 20, fast  locked within 20 us of start, clkout_en
      N = 10, slow N = 20              low until lock, m, lock window
2     short ring at N = 20, then       cal_fail with cause 1 (too slow), no
      start = 0 and N = 10             lock and no clkout_en, off after
                                       start = 0, then a lock at N = 10
3     typical N = 20, 4,096 locked     held word equal to the 4,096-cycle
      cycles, three standby exits      mean and to the DAC mean, the DAC
      with the restart phase at -1, 0  dithers the held word in standby, run,
      and +1 output periods            rstb, clkout_en and locked low in
                                       standby, freeze rule, relock and
                                       reopening within 1 us, no loss
4     typical N = 20, the ring moved   freeze rule, stale path for every
      +60, -60, +500 and -500 ppm      offset, lock regained within 20 us of
      from its first frequency in      the freeze end, 16-cycle error within
      standby                          1.6% while clkout_en is high
5     typical N = 20 with a set for    locked low within 8 cycles of each
      N = 18, step to 18, clear the    step, freeze rule, relock and
      sets, step to 20                 reopening within 1 us at N = 18, lock
                                       at N = 20 within 20 us, m
6     slow N = 20, step to N = 16      clkout_en low from the step to the new
      with no set                      lock, three or more bands visited, m
7     typical N = 20, ring moved       locked low within 1,088 cycles,
      +20,000 ppm while locked         loss_seen set, lock regained
8     typical N = 20, reset in         outputs and registers at reset values,
      standby, then a cold start with  warm start after reset, standby
      standby requested during the     entered after the lock, relock after
      band search                      the wake, gate rules
9     high-gain ring, cold start,      counted K_rel 375 to 450 ppm, relock
      standby exit, at N = 20 and      step from it, freeze ended by the sign
      N = 10                           change, no stale path, relock and
                                       reopening within 1 us
10    low-gain ring, cold start at     lock within 16 us, no cal_fail, gain
      N = 10                           code and band both moved from the first
                                       band search
11    short-lock ring, N = 20, step    fewer than 4,096 locked cycles at 18,
      to 18 with no set, 1,024 locked  set of 18 off the calibration preset,
      cycles, step to 20, step back    freeze rule, relock and reopening
      to 18                            within 1 us from the set
12    reopen ring, N = 20, standby     reopening within 1 us with the
      exit                             16-cycle error within 100 ppm from then
                                       on, freeze rule, relock within 1 us
13    stale ring, N = 20, standby      band search after each wake, loss_seen
      exit with the ring 507 ppm slow  set, clkout_en closed before the band
      (1 mV of supply), then with the  search (slow) or never opened (fast),
      ring 5% fast                     lock regained within 20 us
====  ===============================  ========================================

Cases 3 to 8, 11, 12 and 13 start from a code set written to the SET
registers and computed from the ring table as calibration computes it
(band search's band at the first gain code, the gain code whose K_rel,
counted as calibration counts it, is in range, with the neighbouring band
tests after each gain step, k_P for a = 180 ppm, the relock step and the
exact word at k_P = 0), so they begin like a relock instead of a cold start.
The sequencer takes a standby request only once it holds a 4,096-cycle
mean, so each program polls STATUS.standby instead of timing the request.
Case 4 writes HELD in each standby with the mean of the first frequency,
because a stale set is calibrated again at its offset.

Every wait of a program has a limit in cycles. A wait that runs out ends the
run, counts as a failed check and keeps its case out of ``cases``, because
the steps after it assume that the wait was met.

The bench prints ``failures``, ``misses``, ``cases`` (cases whose runs all
reached the end of their programs) and ``reset_unknown`` from the Icarus
reset test ``tb/pll_ctrl_reset_tb.sv``, together with the CPU time per
simulated microsecond. A check that fails and is listed, by its case and
key, in ``tests/cases/logic_misses.toml`` is printed as a listed miss with
the reason from that file and is counted in ``misses`` instead of
``failures``. The bench prints the list when it starts, and a listed miss
that does not occur. A missing library, a run that stops before its program
ends, a trace that cannot be read or an APB error stops the case and makes
the bench exit with status 1.

4. Results
==========

The figures below come from a whole run of ``signoff sim
signoff/flotik.toml logic`` at commit 1ab3f8b, with the reset values of
every register. The outcome of each case is given in the table below. Lock
times run from the start write, relock, reopening and wake times from the
wake request or the step.

====  ===========================================  ==========================
case  figures                                      outcome
====  ===========================================  ==========================
1     cold lock 9.54 us (typical, N = 20), 9.53    met
      us (fast, N = 10) and 11.87 us (slow,
      N = 20, gain code moved once)
2     cal_fail 7.69 us after start, cause 1, then  met
      lock at N = 10 in 9.54 us
3     freezes of 3,438, 2,068 and 698 cycles at    met
      2/8 ended by a held crossing, relock
      0.108 us and reopening 0.560 us after
      every wake, 16-cycle error within 46.4 ppm
      while open
4     stale path at every offset: no return after  met
      846 (+60 ppm), 207 (+500) and 982 cycles
      (-500), the fixed count at -60 ppm, lock
      9.24 us after each band search began
5     relock at N = 18 0.164 us and reopening      met
      0.616 us after the step, freeze of 2,250
      cycles, lock at N = 20 with no set 9.39 us
      after the step
6     bands 0, 8, 12, 13, 14 and 15 with           met
      clkout_en low, lock at N = 16 after
      12.33 us
7     loss of lock 523 cycles after a 20,000 ppm   met
      jump, loss_seen set, relock in 9.24 us
8     outputs and registers at reset values, warm  met
      start after reset in 9.11 us, standby
      entered 16.41 us after the lock, lock
      8.78 us after the wake
9     counted K_rel 389 and 388 ppm, relock step   met
      1/8, freezes of 4,353 cycles ended by a
      held crossing (fixed count 6,000), relock
      0.108 us and reopening 0.560 us at N = 20
      and N = 10, within 41.7 ppm while open
10    gain code 1 to 3, band 3 to 5, cold lock     met
      15.42 us
11    set of N = 18 after 1,034 locked cycles      met
      within 0.1 ppm of the exact word (preset
      1.8 codes off), relock 0.164 us and
      reopening 0.616 us after the step back
12    reopening 0.560 us after the wake, 16-cycle  met
      error within 56.4 ppm from then on at
      relock step 3/8, freeze of 1,682 cycles
13    507 ppm slow: gate open from 0.56 to 3.90    met
      us, band search 3.92 us after the wake;
      5% fast: gate never open, band search
      0.59 us after the wake; loss_seen set and
      lock 9.22 us after the search began in
      both
====  ===========================================  ==========================

The bench printed ``failures = 0``, ``misses = 0``, ``cases = 13`` and
``reset_unknown = 0`` after 846 s of CPU for 737 us of loop (1.15 s per
simulated microsecond), with a load average of about 5 on the 8 cores. The
worst cold lock is 15.42 us (case 10), the worst relock 0.164 us and the
worst reopening 0.616 us (steps to a calibrated N, which include the 13
cycles of CLOSE and PARK).

On a wake the first divider edge lags the reference by the ring's start-up
delay plus or minus the restart phase, and the frozen loop at the relock
step keeps the 16-cycle error within step plus ripple while it pulls that
error in. The freeze ends when the decision crosses and comes back, and the
single gear at the calibrated k_P starts from there without a frequency
step. The gate has been open since the check count, so locked follows the
pull-in while the cores already run.

5. Planted fault
================

With the integral accumulator's sign inverted in ``rtl/integ_path.sv`` (the
two branches of the integral step swapped) in a copy of the project, no case
reaches lock. After the gears of the typical cold start the DAC code runs
away from the preset of 145 to 158 to 164, the 16-cycle error stays at 5,700
to 7,300 ppm and the divider slips cycles, its timing error spanning the
whole reference period. A warm start freezes exactly as the correct logic
does, because the integral is frozen, and then the word walks the DAC away
from the target. Every case stops at its first wait for lock. A run of
cases 1, 3 and 12 on the repaired logic with the fault planted printed
``failures = 5`` and ``cases = 0`` after 210 s of CPU.

6. Failures and fixes
=====================

The notes below are kept in the order they were met.

6.1 Trace file crashed ngspice
------------------------------

The first wrapper wrote its trace with ``$fopen``, and ngspice ended with a
double free before the first cycle. The Verilator shim of d_cosim frees the
context that holds the file table at the end of ``Cosim_setup``. The trace
now goes through ``$display`` to the ngspice log, and ``$readmemh``, which
opens its file directly, still reads the program.

6.2 Output vectors over 31 bits
-------------------------------

The shim tests output bits with ``1 << i`` on an int, which fails above bit
31. The 37 output bits are split into ``codes[28:0]`` and ``bench[4:0]``, and
the bench reads the order of the two ports back from the generated
``outputs.h``, because vlnggen orders them as Verilator's header does.

6.3 Registers never reset
-------------------------

Calibration failed with cause 3 on the typical ring, with gain code 0 and DAC
code 0 during band search. The power-on reset was low from time zero, and
Verilator runs an asynchronous reset branch only on the falling edge, so
every register started at zero instead of its reset value. The power-on
reset now starts high and falls at 1 ns.

6.4 Transient run twice, raw file lost
--------------------------------------

With a ``.tran`` card and a control section, batch mode ran the transient
twice, and with ``-r`` the raw file written by the control section was
replaced by an empty one. The transient is started from the control
section, which writes the raw file and quits.

6.5 Ring phase moved with the time step
---------------------------------------

With the quadrature state at f_out / N, the locked timing error jumped by
7 ps at the same time in every run. The trapezoidal rule slows a rotation by
(omega h)^2 / 12, which is 2,000 ppm at the 100 ps step between edges, and
the error moves whenever the step pattern does. The state now turns at
f_out / (8 N) and the divider output is taken from the eighth harmonic of its
angle, which cuts the error by 64 at the same step.

6.6 Bridges sampled the reference late
--------------------------------------

A bridge sees its input only at time points. Inside the 20 ps reference
edge the points fell at 2 to 11 ps, so the detector sampled up to 10 ps late
and its decision point moved with the step pattern. A tick source now puts a
breakpoint 0.5 ps after the reference mid level and one at the decision
point, so the flop samples the divider there. The locked timing error
dropped from 11 ps to under 3 ps peak-to-peak.

6.7 Pump charged vctl in standby
--------------------------------

The detector reads the held divider as late in standby, so the pump pushed
k_P / 8 units into vctl until the wake. The pump is off while run is low, as
the circuit is.

6.8 Trace records split by ngspice messages
-------------------------------------------

Under signoff one trace record came out as ``@ s1 : condition met``, and the
bench stopped on an unreadable line in every case. ngspice writes its
messages past the C library's buffer, so they land wherever that buffer was
last flushed. The wrapper flushes after every record, and the reader finds a
record anywhere in a line (a progress message without a line end can stand
before it) and fails on any missing cycle.

6.9 Divider edges placed by the time step
-----------------------------------------

Away from the reference edges the step grows to 200 ps, while the divider
output switches in about 6 ps, so a crossing of v(div) could be a whole step
off and the divider seemed to stand still and then jump by 200 ps. The
bench now moves every crossing to where the interpolated phase of the ring
state passes its multiple of 2 pi. The detector itself was not affected,
because the tick source puts a time point at every decision.

6.10 Arming made an extra divider edge
--------------------------------------

The divider was first armed anywhere in the left half plane of its phase,
so after a restart near phase zero the output rose a quarter period later,
when arming met a high output. It is now armed only in the third quadrant,
where the output is low, and the first edge comes a full period after the
restart.

6.11 Ring model ran 114 ppm slow
--------------------------------

With the longer freeze, no warm start locked within its wait. The stored
set put the DAC at the exact code, yet the divider ran 60 ppm slow at
k_P = 3/8 with the decision late, where the model should have run 56 ppm
fast, so the phase error grew. The quadrature state still lost
(omega h)^2 / 12 to the trapezoidal rule, 114 ppm at the 200 ps step between
edges, and a 256-cycle freeze had hidden it because the gears took over. The
model now integrates the divider phase in cycles, which the rule does exactly
for a frequency that changes linearly, and pulls it to the restart angle
through a sine, so the nearest whole cycle is kept. The divider ran within
0.001 ppm of its commanded frequency after the change.

6.12 Held offsets were not the ones set
---------------------------------------

Case 4 moved the ring by each offset from its previous frequency, returning
to zero every second step, on the assumption that every standby held the
latest mean. The sequencer takes a standby request with the mean it already
holds, and no lock between the standbys lasted a whole 4,096-cycle block, so
every standby held the first mean and the second and fourth wakes restarted
on a held word with no offset. The ring now moves by each offset from its
first frequency, and the case stops with an error when the HELD reads
differ.

