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
