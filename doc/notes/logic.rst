.. ===========================================================================
.. logic.rst  Control logic design notes
.. ===========================================================================

=========================
Control logic notes
=========================

The items below were met while the control logic was written. Items 3 to 7
were found in Icarus runs of pll_ctrl around a behavioural loop written for
those runs (a frequency table by band, gain code and DAC code, 2 ps rms of
divider edge jitter and a flop as detector), which is not kept in the
project.

1. Floating input in the integral path testbench
================================================

The new ``average`` input of integ_path was left unconnected in
``tb/integ_path_tb.sv``, and Icarus warned of a dangling input that read as
z. The port now has a default value of 0, which Icarus, Verilator and Yosys
with read_slang accept. The co-simulation wrapper ties it to 0 and leaves
the new outputs open, so its two vectors are unchanged.

2. Reserved bits of the stored sets
===================================

The sets were first stored as written, 32 bits wide, so the reserved bits
30:28 read back whatever was written, and Verilator flagged them as unused
in the sequencer. They are now masked on write, and the set bus between the
register block and the sequencer is 29 bits wide.

3. Loss of lock after a frequency jump
======================================

A loss of lock first restarted the geared acquisition from the present
word. After a 1% jump of the ring the loss was flagged 2.8 us later, but the
gears never pulled the loop in, because a frequency error of 3,900 ppm or
more is far beyond the fourfold proportional step (720 ppm) and the
decisions average out while cycles slip. Acquisition ran out its 32 us
limit before a band search began. A loss of lock now starts a band search at
once, and the same jump relocked 13.5 us after the loss was flagged.

4. Lock declared late after a set restore
=========================================

With windows of 32 cycles, 4 sign changes in each and 4 windows in a row,
lock after a step back to a calibrated N took 514 cycles in the single gear.
In lock the integral word wanders by about half a code, and windows with
only 1 to 3 sign changes occurred. The windows are now 64 cycles with 4
changes and 2 windows in a row (128 cycles as before), and the same step
locked 130 cycles after the freeze ended.

5. Standby before the first mean
================================

A standby request taken less than 4,096 locked cycles after a calibration
held the latest integral word, which carries the ring noise that the mean
is meant to remove. Standby is now taken in LOCK only once a mean of the
present N is held, so the first standby after a calibration can wait up to
16.4 us.

6. Band search waiting for a lock count
=======================================

A change of N while locked left a 512-cycle lock count in flight, and band
search waited for it, which added 434 cycles to the search. The lock count
is now aborted when the sequencer leaves LOCK. The counter still drains the
gate through the divider domain, so the next window starts from a clean
gate.

7. Freeze time-out with a held word 500 ppm slow
================================================

With the held word moved 500 ppm slow in standby, k_P = 3/8 could not turn
the decision, and the freeze ran to its 256-cycle limit. The single gear
then rang for several microseconds. After a time-out the loop now goes on
in gears from the top gear, and it locked about 3 us after the exit. An exit
that ends on a sign change still goes on in the single gear.

8. New N on the edge that releases the dividers
===============================================

Leaving FAIL on a change of N set the new N and raised rstb on the same
edge, so the counter left reset while its modulus moved. FAIL now leaves
through PARK, where N is applied 6 cycles before the dividers are released.

9. Relock step too large at the top of the K_rel range
======================================================

The relock step was a fixed 3/8, so at K_rel = 450 ppm a code the frozen
loop carried 84 ppm of step and 28 ppm of modulator ripple, and the 16-cycle
error passed 100 ppm for the whole freeze. The relock step now comes from
the counted K_rel, the largest k_P with (k_P + 1) K_rel / 16 under 60 ppm,
and is kept in bits 30:28 of each stored set, which were reserved. Run
``build/logic/t12`` (case 12, K_rel 229 ppm, k_P = 3/8) kept the 16-cycle
error within 56.4 ppm from the reopening on.

10. Calibration failed on a reachable ring
==========================================

With bands 8% up and 0.6 times the typical gain, N = 10 ended in cal_fail
with cause 1 at band 3 and gain code 3. Band search ran only at the first
gain code, and each gain step moved the band's frequency about 6% down. Each
gain step is now followed by one 128-cycle count on the neighbouring band,
a target still outside the band moves the band, and band search counts over
128 cycles instead of 256. Run ``build/logic/t10`` (case 10) went through
gain codes 1, 2 and 3, moved the band from 3 to 5 and locked in 15.42 us.

11. Stored set held the preset after a short lock
=================================================

A set was refined only by a 4,096-cycle mean, so a step back to an N that
had locked for a shorter time restarted from the calibration preset, which
the final count resolves only to about 1,950 ppm. The first lock after a
calibration now stores the mean word of its first 256 cycles.

12. Clock output closed until phase lock after every wake
=========================================================

clkout_en waited for the end of the freeze and two lock windows, 2.4 to
9.7 us after a wake, although the frequency was within 100 ppm after
0.1 us. A 128-cycle count now starts with the ring and reopens the gate
when it agrees, 0.56 us after the wake in runs ``build/logic/try3`` and
``build/logic/t12``.

13. A cycle slip ended the freeze of a stale set
================================================

A held word 500 ppm slow cannot be held by the relock step, so the divider
slips, and the decision changes sign when the slip reaches half a reference
period, some 900 cycles after the wake. The freeze ended as if the phase
had been pulled in, and the single gear then drove the ring the wrong way
for 512 cycles with the reopened gate open, up to 3,017 ppm of 16-cycle
error (run ``build/logic/tG``, case 4). A held word 60 or 500 ppm fast
turned the decision once and was then taken by the single gear, with up to
546 ppm while the gate was open. The freeze now ends only when the
decision changes back within 64 cycles of its first change, and otherwise
the set is stale. In run ``build/logic/hA`` every offset of case 4 took the
stale path (after 846, 207 and 982 cycles at +60, +500 and -500 ppm, and at
the fixed count at -60 ppm), and the 16-cycle error while the gate was open
stayed within 546 ppm.

14. Fixed count shorter than the pull-in at the smallest relock step
====================================================================

With a fixed count of 4,000 cycles at every relock step, the high-gain ring
of case 9 (counted K_rel 382 ppm, relock step 1/8, 0.5 ns start-up delay and
a 40 ps decision offset) ran the freeze out after 4,001 cycles at N = 20 and
N = 10 with the phase still being pulled in, so a good held set was taken as
stale and calibrated again (run ``build/logic/t9``, 16-cycle error
-1,020 ppm during the band search). The pull-in runs at the relock step,
which is 1/8 for 320 to 450 ppm a code, so the count now scales with the
step: freeze_limit at 2/8, 1.5 times at 1/8, 0.75 times at 3/8 and above.
In run ``build/logic/tC`` the same case ended both freezes by the sign
change after 4,352 cycles and relocked within 100 ppm 0.108 us after the
wake.
