.. ===========================================================================
.. logic.rst  Control logic datasheet
.. ===========================================================================

=========================
Flotik control logic
=========================

1. Design
=========

The control logic (``rtl/pll_ctrl.sv``) runs on the 250 MHz reference clock.
Only the divider-clock half of the frequency counter runs on ``div``. It
starts the bias and the ring, finds the band by counting, calibrates the gain
code and k_P, presets the integral word, releases both dividers and then,
one reference edge later, the ring, and acquires in gears. It detects lock and loss
of lock, holds the codes through standby and keeps a stored code set for
every N. After a standby exit or a step to a calibrated N the clock output
reopens on a short frequency count, before phase lock. Reset is asynchronous and active low, and every output is defined
while ``rst_n`` is low. Note that a reset while locked drops clkout_en and
run on the same instant, so the clkout gate can pass one cut pulse. The
cores' clock domain must therefore be held in reset together with the PLL.

The modules are listed in the table below.

=============  ==============================================================
module         function
=============  ==============================================================
pll_ctrl       top, output registers and forced codes
ctrl_seq       sequencer: cold start, standby, aligned restart, N changes
freq_count     divider edges over W reference cycles, synchronised gate
band_search    four-step binary search of the band code
gain_cal       gain code, K_rel, k_P and integral preset, failure causes
integ_path     integral word, gears, modulator, mean of 4,096 locked cycles
lock_detect    lock from the decision sequence, loss of lock
ctrl_regs      APB3 registers and the stored code sets
=============  ==============================================================

2. Ports
========

The ports of ``pll_ctrl`` are given in the table below.

=========  =====  =====  ====================================================
port       dir    width  function
=========  =====  =====  ====================================================
clk        in     1      reference clock, 250 MHz
rst_n      in     1      asynchronous reset, active low
up         in     1      detector decision, taken on the falling edge of clk
div        in     1      divider output, f_out / N
psel       in     1      APB3 select
penable    in     1      APB3 enable
pwrite     in     1      APB3 write
paddr      in     8      APB3 byte address, word aligned
pwdata     in     32     APB3 write data
prdata     out    32     APB3 read data, zero while psel is low
pready     out    1      APB3 ready, always high (no wait states)
pslverr    out    1      APB3 error
en         out    1      bias, DAC and vtoi on
run        out    1      ring, buffers, detector and pump on
rstb       out    1      divider reset, active low
band       out    4      band code
gain       out    2      gain code
kp         out    6      proportional step in eighths of a DAC unit
m          out    4      counter modulus N / 2
dac        out    10     integral DAC code
clkout_en  out    1      clkout gate enable
locked     out    1      lock status
cal_fail   out    1      calibration failed
=========  =====  =====  ====================================================

3. Registers
============

Every register is 32 bits wide at a word-aligned byte address. Transfers
complete in the access phase with no wait state. ``pslverr`` is asserted for
an unmapped address, for a write to a read-only register and for a write of
an N that is not even or lies outside 10 to 20, and such a write changes
nothing. Reserved bits read as zero. The register map is given in the table
below (RW read and write, RO read only, W1 write one to act, W1C write one
to clear).

.. list-table::
   :header-rows: 1
   :widths: 7 13 14 8 10 8 40

   * - address
     - register
     - field
     - bits
     - reset
     - access
     - function
   * - 0x00
     - CTRL
     - start
     - 0
     - 0
     - RW
     - 1 starts the PLL, 0 stops it and turns the bias off
   * -
     -
     - standby
     - 1
     - 0
     - RW
     - 1 requests standby, 0 requests the exit
   * -
     -
     - recal
     - 2
     - 0
     - W1
     - recalibrates the present N from band search
   * -
     -
     - clear_sets
     - 3
     - 0
     - W1
     - clears the valid bit of every stored set
   * - 0x04
     - NDIV
     - n
     - 4:0
     - 20
     - RW
     - division ratio N, even, 10 to 20
   * - 0x08
     - TARGET_LOW
     - step_10, step_12, step_14
     - 9:0, 19:10, 29:20
     - 180 each
     - RW
     - target proportional step a for N = 10, 12 and 14, in ppm
   * - 0x0c
     - TARGET_HIGH
     - step_16, step_18, step_20
     - 9:0, 19:10, 29:20
     - 180 each
     - RW
     - target proportional step a for N = 16, 18 and 20, in ppm
   * - 0x10
     - GEAR
     - x4_cycles
     - 9:0
     - 256
     - RW
     - reference cycles in the fourfold gear
   * -
     -
     - x2_cycles
     - 19:10
     - 256
     - RW
     - reference cycles in the twofold gear
   * -
     -
     - top_gear
     - 21:20
     - 2
     - RW
     - first gear after a cold start (0 single, 1 twofold, 2 or 3 fourfold)
   * -
     -
     - acquire_limit
     - 31:24
     - 32
     - RW
     - acquisition time-out in units of 256 reference cycles
   * - 0x14
     - LOCK
     - length
     - 6:0
     - 64
     - RW
     - lock window L in reference cycles
   * -
     -
     - changes
     - 12:8
     - 4
     - RW
     - sign changes K needed in each window
   * -
     -
     - windows
     - 19:16
     - 2
     - RW
     - consecutive windows needed for lock
   * - 0x18
     - SEQUENCE
     - settle
     - 7:0
     - 16
     - RW
     - settle cycles before each calibration count
   * -
     -
     - freeze_limit
     - 19:8
     - 4000
     - RW
     - longest integral freeze and loss-of-lock mask after a restart from a
       held set, in reference cycles at a relock step of 2/8, scaled for
       the other steps (section 8). A freeze that runs out marks the set
       stale
   * - 0x1c
     - SEARCH
     - search_code
     - 9:0
     - 128
     - RW
     - DAC code held during band search
   * -
     -
     - first_gain
     - 13:12
     - 1
     - RW
     - gain code during band search and the first calibration trial
   * - 0x20
     - KREL_RANGE
     - krel_min
     - 9:0
     - 200
     - RW
     - lowest accepted K_rel, in ppm per DAC code
   * -
     -
     - krel_max
     - 25:16
     - 450
     - RW
     - highest accepted K_rel, in ppm per DAC code
   * - 0x24
     - STATUS
     - locked
     - 0
     - 0
     - RO
     - copy of the locked output
   * -
     -
     - cal_fail
     - 1
     - 0
     - RO
     - copy of the cal_fail output
   * -
     -
     - standby
     - 2
     - 0
     - RO
     - the sequencer is in standby
   * -
     -
     - mean_valid
     - 3
     - 0
     - RO
     - a mean over 4,096 locked cycles is held for the present N
   * -
     -
     - calibrating
     - 4
     - 0
     - RO
     - band search or gain calibration is running
   * -
     -
     - cause
     - 11:8
     - 0
     - RO
     - failure cause (section 6)
   * -
     -
     - state
     - 16:12
     - 0
     - RO
     - sequencer state (section 4)
   * -
     -
     - loss_seen
     - 31
     - 0
     - W1C
     - loss of lock was flagged since the last clear
   * - 0x28
     - CODES
     - band, gain, kp, dac, m
     - 3:0, 5:4, 11:6, 21:12, 25:22
     - 0
     - RO
     - codes at the output pins
   * - 0x2c
     - CALIBRATION
     - krel
     - 9:0
     - 0
     - RO
     - measured K_rel of the chosen gain code, in ppm per DAC code
   * -
     -
     - preset_code
     - 25:16
     - 0
     - RO
     - DAC code of the integral preset
   * - 0x30
     - COUNTS
     - count_low, count_high
     - 11:0, 27:16
     - 0
     - RO
     - 256-cycle counts of the chosen gain code at DAC codes 256 and 768
   * - 0x34
     - LAST_COUNTS
     - count_last, count_final
     - 11:0, 27:16
     - 0
     - RO
     - result of the latest count of any length (the 128-cycle relock check
       included), and the final 512-cycle calibration count
   * - 0x38
     - WORD
     - word, mean
     - 15:0, 31:16
     - 0
     - RO
     - integral word (10 DAC bits over 6 fraction bits) and its latest
       4,096-cycle mean
   * - 0x3c
     - HELD
     - held
     - 15:0
     - 0
     - RW
     - word held through standby, loaded into the integral word at once when
       written in standby
   * - 0x40
     - FORCE
     - enable
     - 3:0
     - 0
     - RW
     - force band (bit 0), gain (bit 1), kp (bit 2) and dac (bit 3)
   * -
     -
     - band, gain, kp, dac
     - 7:4, 9:8, 15:10, 25:16
     - 0
     - RW
     - forced codes
   * - 0x44 to 0x58
     - SET10 to SET20
     - word
     - 15:0
     - 0
     - RW
     - integral word of N = 10 + (address - 0x44) / 2, taken at k_P = 0
   * -
     -
     - kp, gain, band
     - 21:16, 23:22, 27:24
     - 0
     - RW
     - calibrated codes of that N
   * -
     -
     - relock_kp
     - 30:28
     - 0
     - RW
     - relock step in eighths of a DAC unit (section 6), where 0 is taken
       as 1
   * -
     -
     - valid
     - 31
     - 0
     - RW
     - the set holds a calibration

4. Sequencer states
===================

The sequencer (``ctrl_seq``) has the states below. Its outputs are decoded
from the state and registered once more at the pins, so every pin changes on
a rising edge of ``clk``. ``rstb`` rises one edge ahead of ``run``, in the
last cycle of the state that hands over to a running one (BIAS, PARK, or
STANDBY at its exit), and both fall on the same edge. The dividers thus
leave reset while the ring is stopped and their clock is parked low, and
their first clock edge is the ring's first edge. The state code is readable
in STATUS.

.. list-table::
   :header-rows: 1
   :widths: 6 10 12 36 36

   * - code
     - state
     - en run rstb
     - action
     - left when
   * - 0
     - OFF
     - 0 0 0
     - Every code is parked and the integral word is held at zero.
     - start is set. N is taken from NDIV.
   * - 1
     - BIAS
     - 1 0 0, rstb 1 in the last cycle
     - The bias cell starts for 50 cycles.
     - The time has passed, or start is cleared (to OFF).
   * - 2
     - RING
     - 1 1 1
     - The ring and both dividers start for 25 cycles with the DAC at the
       search code.
     - The time has passed. A valid stored set for N leads to PARK and
       otherwise band search follows.
   * - 3
     - SEARCH
     - 1 1 1
     - ``band_search`` sets the band, one bit in each of four steps of a
       128-cycle count.
     - The fourth count is done.
   * - 4
     - CAL
     - 1 1 1
     - ``gain_cal`` measures the gain code, tests the neighbouring band after
       every gain step, computes k_P, the relock step and the preset and
       stores the set for N.
     - Calibration ends (to PARK) or fails (to FAIL).
   * - 5
     - CLOSE
     - 1 1 1
     - clkout_en is low for 4 cycles, which closes the gate before the
       ring stops or a code moves.
     - The time has passed. The next state was chosen on entry.
   * - 6
     - PARK
     - 1 0 0, rstb 1 in the last cycle
     - The ring is stopped and the dividers are held in reset for 8 cycles
       while k_P is zero and the preset is loaded. A new N is applied in
       the second cycle and its stored set is read in the seventh.
     - The time has passed. ``rstb`` rises in the last cycle and ``run`` on
       the edge that leaves PARK.
   * - 7
     - ACQUIRE
     - 1 1 1
     - The loop runs in gears. The fourfold gear lasts x4_cycles. The
       twofold gear lasts x2_cycles and then until the lock rule holds,
       at most 1,023 cycles more, so phase left by the fourfold gear
       is pulled in at twice the single gear's rate. Then k_P and K_I
       return to single.
       After RELOCK the loop runs in the single gear and clkout_en stays
       high if the check count reopened it.
     - The lock rule holds in the single gear (to LOCK, after RELOCK only
       once the check count has agreed). The DAC code reaches an end or
       acquire_limit runs out (to a new band search, and to FAIL the second
       time). After RELOCK, no lock within 512 cycles, a check count that
       disagrees or a DAC code at an end is a stale set (to band search).
   * - 8
     - LOCK
     - 1 1 1
     - locked and clkout_en are high, and the counter checks the frequency
       continuously. The first lock after a calibration stores the mean of
       its first 256 cycles in the set of N, and every 4,096-cycle mean
       replaces it.
     - Loss of lock (to band search), a standby request once a mean is
       held, a change of N, recal or a stop. Each passes through CLOSE.
   * - 9
     - STANDBY
     - 1 0 0, rstb 1 in the last cycle
     - The ring and dividers are stopped. Band, gain and k_P keep their
       values and the modulator dithers the held word.
     - standby is cleared (to RELOCK, or to PARK if N was changed), recal
       (to RING) or start is cleared (to OFF).
   * - 10
     - RELOCK
     - 1 1 1
     - k_P is the relock step of the set and the integral word is frozen
       apart from the k_P compensation. Loss of lock is masked. A 128-cycle
       check count runs from the first cycle, and after a standby exit or a
       step to a calibrated N its agreement raises clkout_en.
     - The decision changes sign after the first 8 cycles and changes back
       within 64 cycles (to ACQUIRE in the single gear). No change back,
       the fixed count running out or a check count that disagrees is a
       stale set (through CLOSE to band search).
   * - 11
     - FAIL
     - 1 0 0
     - cal_fail is high and the cause is held in STATUS.
     - A change of N or recal (to PARK, then a stored set or band search),
       or start is cleared (to OFF).

Every state in which the ring runs also leaves through CLOSE when start is
cleared, N is changed or recal is written. A cold start therefore runs
OFF, BIAS, RING, SEARCH, CAL, PARK, ACQUIRE and LOCK.

5. Sequence timing
==================

The durations of the cold start are given below in reference cycles for one
gain trial and the default registers. A count takes its window plus about
8 cycles to return the gate through the divider clock domain, and each
division takes 13 cycles. The lock windows are counted through the gears,
so lock is normally declared as the single gear begins.

=============================================  =========  ==========
step                                           cycles     time (us)
=============================================  =========  ==========
bias start                                     51         0.20
ring start                                     26         0.10
band search, 4 x (settle 16, count 128)        616        2.46
gain trial, 2 x (settle 16, count 256)         590        2.36
k_P and interpolated code                      30         0.12
final count, settle 16 and count 512           545        2.18
park and aligned restart                       9          0.04
gears, 256 fourfold and 256 twofold            512        2.05
total                                          2,379      9.52
=============================================  =========  ==========

Each further gain trial adds its neighbouring band count (154 cycles) and
590 cycles, 2.98 us in all, and a band step after a target outside the band
adds 590 cycles. The twofold gear's extension adds nothing when the
lock rule holds at the end of its count, and at most 1,023 cycles
(4.09 us) when the phase is still being pulled in. The other sequences are
listed below.

====================================  ==============================================
sequence                              cycles
====================================  ==============================================
standby entry                         5 (CLOSE) after the request is taken in LOCK
standby exit to the first decision    1, since rstb rises on the next edge and run one later
standby exit to clkout_en             about 140 (the 128-cycle check count and its return)
freeze after standby exit             up to 6,000, 4,000 or 3,000 at a relock step of 1/8, 2/8 or 3/8 and more
first sign change to its return       at most 64, or the set is stale
freeze end to lock                    about 130, at most 512 or the set is stale
step to N with a stored set           5 (CLOSE), 9 (PARK), then as standby exit
step to N without a stored set        5 (CLOSE), 9 (PARK), then a cold start from RING
loss of lock detected                 at the end of the first 512-cycle count off
====================================  ==============================================

6. Calibration
==============

Band search holds the DAC at search_code and the gain code at first_gain,
and starts at band 8. Each step sets one bit, waits ``settle`` cycles and
counts divider edges over 128 reference cycles. The bit is kept when the
count is at most 128, so the search ends on the highest band that does not
exceed N times the reference at the search code. One count is 0.8% of the
frequency, against at least 15% of overlap between neighbouring bands. Note
that the count target is the window length for every N, because the
divider output is at the reference frequency in lock.

The gain calibration counts 256 cycles at DAC codes 256 and 768, which gives
count_low and count_high. The relative tuning gain is

   K_rel = (count_high - count_low) / (512 x count_mid) = 15625 (count_high - count_low) / (4 (count_high + count_low)) ppm per code.

A K_rel below krel_min steps the gain code up and one above krel_max steps it
down. The search never reverses, so at most four trials are made. A gain
step moves every band by about 6%, so each step is followed by a second
band search pass over the neighbouring band before the next trial. After a
step up, one 128-cycle count at the search code on the band above keeps
that band when the count is at most 128. After a step down, the same count
on the present band moves the band down when it exceeds 128.

With the gain code accepted, k_P = round(16 a / K_rel) in eighths, clamped
to 1 to 63, with a from the TARGET register of N. The integral code is
interpolated to where the 256-cycle count would be 256, then a 512-cycle
count at that code corrects it by 256 (512 - count_final) / (count_high -
count_low) codes. The preset word is that code over six zero fraction bits.
Divisions are sequential, one quotient bit a cycle, and round to nearest.

A code outside 16 to 1007 at the accepted gain code moves the band one step
towards the target and repeats the trial, in one direction only. At band
15 (target too high) or band 0 (too low) the next gain code in the helpful
direction is tried once, unless the gain search has already passed it, and
calibration fails only when that trial does not hold the target either.

The relock step is the largest k_P from 1 to 7 eighths for which
(k_P + 1) K_rel / 16 stays under 60 ppm, which is the relock step
k_P K_rel / 16 and the modulator's ripple of K_rel / 16 together. It is
stored in bit 30:28 of the set. The steps over the accepted range are
listed below.

==================  ===========  ===============================
K_rel (ppm/code)    relock k_P   step plus ripple (ppm)
==================  ===========  ===============================
200 to 239          3/8          50.0 to 59.8
240 to 319          2/8          45.0 to 59.8
320 to 450          1/8          40.0 to 56.3
==================  ===========  ===============================

Above 479 ppm a code even 1/8 exceeds 60 ppm, so krel_max must stay below
480.

The gears keep the ratio of a to beta, so a >= 8 beta holds in every gear
when it holds in the single gear, which needs k_P >= 4 (a >= K_rel / 4).
With krel_max at 450 ppm the default a of 180 ppm gives k_P >= 6. A gear is
skipped when its k_P would exceed 63.

Calibration fails with one of the causes below. cal_fail stays high and the
ring stays stopped until N is changed, recal is written or start is cleared.

=====  =====================================================================
cause  meaning
=====  =====================================================================
0      no failure
1      target above band 15 at the accepted gain code and at the next lower
       gain code
2      target below band 0 at the accepted gain code and at the next higher
       gain code
3      no gain code brings K_rel within krel_min to krel_max, or the count
       does not rise with the code
4      no lock within acquire_limit after a fresh band search
5      fewer than 16 divider edges in both calibration counts
=====  =====================================================================

7. Lock and loss of lock
========================

Lock is taken from the registered decision. The decision sequence is cut
into consecutive windows of L = 64 cycles (LOCK.length). Lock is declared in
ACQUIRE, in the single gear, once each of the last 2 windows (LOCK.windows)
held at least K = 4 sign changes (LOCK.changes). The window counts restart
on every entry to ACQUIRE. Since the windows are also counted in the
fourfold and twofold gears, lock can be declared on the first cycle of the
single gear. A loop that slews at a frequency error above the
proportional step changes sign at most once in a window, and the pull-in of
a 20 ps phase error at a = 180 ppm takes about 28 cycles of one sign.

In LOCK, loss of lock is flagged when either of these holds:

- a 512-cycle divider count more than 2 counts from 512 (about 3,900 ppm)
- an integral code (word bits 15:6) below 16 or above 1007

The counts run back to back while locked. A loss of lock sets
STATUS.loss_seen, drops locked and clkout_en, and starts a new band search,
because the frequency error is beyond what the bang-bang loop can pull in.
In RELOCK both conditions are masked, and in ACQUIRE an integral code at an
end starts a new band search. locked always means phase lock by the rule
above, and clkout_en is high in LOCK and, after a reopening, from the check
count to the lock.

A calibrated set follows temperature and supply only while the integral
code stays within 16 to 1007. At ss, sets calibrated at -40 C for N = 12
to 18 leave that range before the die reaches 125 C, and a set calibrated
warm leaves it as the die cools: one calibrated at 125 C and 0.665 V at
every N at ss, and one calibrated at 25 C and 0.70 V for N = 14 to 20 at
tt. Leaving it is a loss of lock by the second rule above.

8. Standby and changes of N
===========================

The integral path adds up the word over blocks of 4,096 cycles while the
sequencer is in LOCK and keeps the rounded mean of the last whole block. A
standby request is taken in LOCK once such a mean is held for the present N,
so the first standby after a calibration can wait up to 16.4 us after lock.
On entry the clkout gate closes, the mean is written to HELD and loaded into
the word, and 5 cycles later the ring stops and the dividers enter reset.
k_P keeps its calibrated value.

On exit both dividers leave reset on one reference edge and the ring starts
on the next, and k_P drops to the relock step of section 6. The integral
path adds 4 fraction LSBs to the word for every eighth of k_P lost, on the
same edge, and the DAC and the pump step together because the kp pin is
registered once more than the path input. The word stays frozen until the
decision changes sign, with the first 8 cycles blanked while the detector
restarts, and changes back within 64 cycles. The change back shows that the
relock step holds the phase at the crossing, so the held word is within the
step of the ring. The loop then continues in the single gear at the
calibrated k_P, with the same compensation in the other direction, so
a >= 8 beta holds again.

The freeze has a fixed count that scales with the relock step, so that it
covers about the same restart error at every step. The count is
freeze_limit at 2/8, half as much again at 1/8 and a quarter less at 3/8
and above, as the table below gives for the reset value of 4,000. The
restart error is the ring's start-up delay less the detector's decision
offset, plus the restart phase.

===========  ==============  =================  ==============================
relock k_P   K_rel (ppm)     fixed count        restart error covered (ps)
===========  ==============  =================  ==============================
1/8          320 to 450      6,000              480 to 675
2/8          240 to 319      4,000              480 to 638
3/8          200 to 239      3,000              450 to 538
===========  ==============  =================  ==============================

A start-up delay of 0.5 ns with a 40 ps decision offset at 385 ppm a code
needs about 4,200 cycles at 1/8, beyond a fixed 4,000.

From the first cycle after the exit a 128-cycle count checks the frequency.
A count within one of 128 agrees and raises clkout_en at once, about 140
cycles (0.56 us) after the exit, while the phase is still being pulled in.
The error is then bounded by the relock step and the ripple, and no error
above the count's resolution (2 counts, 1.6%) can reach the cores. The
reopening applies after a standby exit and after a step to a calibrated N.
A start from OFF with a valid set restores it the same way but keeps
clkout_en low until phase lock, as every cold start does.

The held set is taken as stale when any of these holds:

- the check count disagrees (at once, about 140 cycles after the exit)
- the decision changes sign and does not change back within 64 cycles
- the freeze runs to its fixed count with no sign change
- no lock within 512 cycles after the freeze ended, or a DAC code at an
  end in that time

A held word off by more than the relock step either never turns the
decision (the ring runs away from the reference) or turns it once and
drives the phase on past the crossing. A word far enough off makes the
divider slip half a reference period, which also changes the decision's
sign once. The second rule catches both, so the 16-cycle error while the
gate is open stays within the held word's error plus the relock step and
the ripple, and the integral never runs in the single gear on a slipped
cycle. The last rule is a backstop. A stale set drops clkout_en through
CLOSE, sets
STATUS.loss_seen and starts a band search and calibration at the present N,
as a loss of lock does. The acquisition does not start from the held band
and gain, because the size of the error is known only to the count's
resolution, far beyond the 720 ppm that the fourfold gear can pull in, and
because a supply or temperature change large enough to spoil the set also
moves K_rel, which calibration measures again.

Every calibration stores band, gain code, k_P, the relock step and the
preset (taken at k_P = 0) in the set of its N. The first lock after that
calibration replaces the preset by the mean word of its first 256 locked
cycles plus 4 k_P, and every new 4,096-cycle mean in LOCK replaces the
stored word by the mean plus 4 k_P. A later step to that N therefore starts
within the relock error even after a short lock. A write to NDIV while the
ring runs closes clkout and parks the ring. The new N is applied while the
dividers are in reset. A valid set of that N is loaded and the loop restarts
as after standby, and otherwise a cold start follows from RING.

9. Requests out of turn and reset
=================================

The cases below end in defined states.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - case
     - result
   * - reset during standby
     - Every register returns to its reset value and the sequencer to OFF.
       Every output to the analog blocks is low except m, which is 10. The stored sets are cleared, so
       the next start is a cold start with band search.
   * - standby requested during calibration or acquisition
     - Calibration and acquisition run to LOCK. Standby is entered once a
       4,096-cycle mean is held, and clkout is open in between.
   * - N changed during calibration
     - Calibration stops through CLOSE and PARK, and the new N starts from
       its stored set or from band search.
   * - start cleared in any state
     - clkout closes, the ring stops and the bias turns off (OFF).
   * - HELD written in standby
     - The word is loaded at once and held until the exit.

10. Verification
================

The logic was run through the tools below.

=====================================================  =====================================
run                                                    result
=====================================================  =====================================
``verilator --lint-only -Wall``, top pll_ctrl          no warning
``yosys read_slang``, ``synth -top pll_ctrl``          7,895 cells (1,051 flops), no latch
``tb/pll_ctrl_reset_tb.sv`` in Icarus 13               reset_unknown = 0
``make tb-integ``                                      33 passed, 0 failed
=====================================================  =====================================

The reset test holds rst_n low for 10 cycles with the reference, the divider
output and the decision running, releases it a third of a cycle after an
edge and reports every output bit still unknown 5 cycles later. It ends with
``reset_unknown = N`` and a non-zero exit when N is not zero.
