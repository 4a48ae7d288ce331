.. ===========================================================================
.. model.rst  Loop model fitted at the corner
.. ===========================================================================

========================
Model bench design notes
========================

1. Model
========

The model bench (``python3 -m flotik.modelbench``, signoff bench ``model``)
measures the blocks at its corner with short transistor runs of its own,
fits the loop model's parameters and runs the model around the whole
``pll_ctrl`` in d_cosim, built by Verilator. The model deck is the logic
bench's deck (``flotik.logicbench.logic_deck``) with the fitted values put
in place of the design values. Its elements are given in the table below.

===========  ================================================================
element      model
===========  ================================================================
ring         f_out = f_band(gain, band) (1 + K_rel(gain) code), with code =
             V(vctl) over the fitted DAC step, and the divider phase
             integrated in cycles in ``model/ring_model.va``
detector     d_dff that samples the divider at the reference plus the fitted
             decision offset
pump         k_P / 8 DAC units times the fitted pump ratio, a table over the
             code, into vctl while up and run are high
DAC          the fitted unit current times the code
filter       R_F and C_F of the lpf cell at the corner's rscale and cscale
start        the ring starts the fitted start delay after run, and its first
             divider edge comes a full count later
===========  ================================================================

2. Fit
======

Every parameter comes from a run of the bench's own at the corner, as
listed in the table below. Benches share no results.

=================  ===========================  ===========================================
parameter          run                          rule
=================  ===========================  ===========================================
f_band, K_rel      ``ring_table``, one          the line through the reference band (8)
                   transient of the osc         at codes 256 and 768 at each gain code;
                   bench's deck: every band at  the other bands scaled by their ratio to
                   code 0 and gain code 1, and  band 8 at code 0
                   band 8 at codes 0, 256, 768
                   and 1023 at every gain code
local K_rel        the same run                 chord slopes over codes 0 to 256 and 768
                                                to 1023 over their mean frequency, for
                                                the lock codes 128 and 896
pushing            the same run, band 8, gain   frequency change for 5 mV of supply
                   code 3, code 768
decision offset    ``detector_coarse``,         the loop bench's ``detector_offset``
                   ``detector_fine``
DAC step, pump     ``pump``, operating points   vctl step over codes 256 to 768, and the
ratio                                           steered step over k_P / 8 DAC steps at
                                                codes 128, 512 and 896, at the k_P that
                                                calibration keeps, nominal devices
start delay        ``wake_n20``, ``wake_n10``,  second divider edge after the reference,
                   the whole ``pll.sp`` waking  less N periods at the running frequency
                   with the fitted codes held   and the model's own 21 ps from reference
                                                to run; worst N
noise budget       ``flotik.noise.measure`` at  random jitter and the detector's σ_t,
                   the calibrated point of      every other N taken at the budget's own
                   N = 20                       rule of equal timing noise
=================  ===========================  ===========================================

The model's band, gain code, k_P and lock code for each N come from the
logic's own calibration rule on the fitted ring
(``flotik.logicbench.stored_set``).

3. Cases
========

The model runs are given in the table below. Lock times run from reset
release (the power-on reset at 5 ns). Cold lock ends where the timing
error stays within 10 ps peak-to-peak in every later 32-cycle window, and
at least 5 us of the run must follow. Relock runs from the wake or the N
step until the 16-cycle mean error stays within 100 ppm to the next event,
and every such observation lasts 400 cycles past the freeze's fixed count
at the ring's relock step. Reopening runs from the wake or the step until
clkout is open for good and within 100 ppm. A stale set misses when clkout
is still open after the last cycle whose 16-cycle error exceeds 100 ppm,
so that the stale path did not close it, or when the loop is not locked
with clkout open when the next step comes.

==============  ===============================================================
run             content
==============  ===============================================================
relock_n20      cold lock at N = 20; two standby exits with HELD written in
                standby (restart +1 period with the word 1 LSB high, restart
                -1 period with it 1 LSB low); steps to N = 10 (restart -1,
                set word 1 LSB low), to 20 (restart +1, the set the logic
                stored) and to 10 (restart +1, 1 LSB high); then seven steps
                onto stale sets, alternately at N = 20 and 10: set word
                +60, -60, +500 and -500 ppm and one code off, the ring moved
                by 1 mV of supply (the measured pushing) and 5% fast
cold_n10,       cold lock from reset
cold_n14
cold_n20_cp1,   cold lock with the preset +1 and -2 counts off (N = 20) and -1
cold_n20_cm2,   and +2 counts off (N = 10), the restart phase -1 or +1 period;
cold_n10_cm1,   the ring runs that many counts fast through band search and
cold_n10_cp2    calibration and returns while the ring is parked
relock_k200,    the ring's K_rel scaled so that calibration counts 200.5 and
relock_k450     449.5 ppm a code at the first gain code: cold lock at N = 20,
                then steps to N = 10 (restart -1, set word 1 LSB low) and to
                20 (restart +1, 1 LSB high)
==============  ===============================================================

Standby is taken only once a 4,096-cycle mean is held for the present N,
and a stale set clears that mean, so the relocks at N = 10 and the stale
sets are steps between calibrated N with sets written through the SET
registers. A step restarts the ring as a standby exit does. The held word
is off by the noise budget's rms error of a 4,096-cycle mean, sqrt(2)
σ_t over the window, which is below one fraction LSB, so one LSB is used.

The bandwidth rows are the linearised loop (``flotik.loopmodel``) at the
noise budget's fixed point for every N at its calibrated point, with the
pump ratio 10% high and low, and with the lock code forced to 128 and 896
at the local K_rel there.

4. Results
==========

The fitted parameters at each corner are given in the table below, from
the schematic runs of ``signoff sim signoff/flotik.toml model --corner tt``
(tt), and of ``python3 -m flotik.modelbench --corner C --folder
build/model/R`` with R = ss3 and ff2.

==============================================  ==========  ==========  ==========
parameter                                       tt          ss          ff
==============================================  ==========  ==========  ==========
K_rel at gain code 1 (ppm a code)               332.2       302.7       394.0
local K_rel, code 128 and 896, gain code 1      312, 242    282, 198    365, 282
f_band, band 0 to 15, gain code 1 (GHz)         1.94, 5.03  1.98, 4.74  1.68, 5.20
decision offset (ps)                            26.14       39.55       18.42
start delay, worst N (ns)                       0.416       0.365       0.468
DAC step (uV a code)                            227.80      215.91      232.27
pump ratio at codes 128, 512, 896               1.001,      0.995,      1.002,
                                                1.000,      0.990,      1.002,
                                                0.995       0.969       0.999
pushing (ppm/mV)                                467         701         351
wake at the fitted codes, N = 20 and 10 (ppm)   -3897,      -899,       -4191,
                                                +10854      +3249       +11501
==============================================  ==========  ==========  ==========

The figures of the model runs main_tt, main_ss and main_ff are given in
the table below, with the run that gave each worst figure. Apart from the
stale count they equal those of the earlier runs tt, ss3 and ff2. The bandwidth, peaking, σ_t and jitter
are estimates from the noise budget's fixed point.

==================  =======  ==============  ==============  ==============
figure              limit    tt              ss              ff
==================  =======  ==============  ==============  ==============
cold_lock_us        20       13.89           20.95           12.77
                             (cold_n20_cm2)  (cold_n10_cp2)  (cold_n10_cp2)
relock_ns           1000     33076           32628           36128
                             (relock_k450)   (relock_k450)   (relock_k450)
reopen_ns           1000     25312           25304           33308
stale_misses        0        2 of 7          3 of 7          1 of 7
nstep_ns            1000     24696           24536           32680
bw_min_mhz          6        1.11            1.09            0.99
bw_max_mhz          15       1.61            1.81            1.40
peaking_db          2        10.19           9.81            11.85
sigma_t_ps                   78.0            67.1            112.3
rj_ps               5 (ss)   59.1            43.5            86.4
==================  =======  ==============  ==============  ==============

The relocks that met 1 us were those with the restart one period early:
108 ns after a standby exit and 164 ns after a step at every corner, with
the 16-cycle error within 42 to 84 ppm (84 on the K_rel 450 ring at tt), and clkout reopened 560 ns after
a standby exit and 616 ns after a step. Every relock with the restart one
period late ran out the freeze and searched the band again (section 5.5).
The cold locks without a preset offset took 8.0 to 8.1 us at every N and
corner.

The CPU of each part at each corner is given in the table below, in CPU
seconds. Two of the bench's own runs and other work shared the machine's 8
cores (load 4 to 6), so each figure is above the bench's time alone.

=================  =======  =======  =======
part               tt       ss       ff
=================  =======  =======  =======
ring table         241      272      269
pump               8        4        8
detector           23       20       22
wake               83       81       114
noise budget       65       66       85
model runs         433      393      518
whole bench        865      847      1027
model loop (us)    453      458      507
=================  =======  =======  =======

5. Failures and fixes
=====================

The notes below are kept in the order they were met. Sections 5.1 to 5.4
are the bench's own and were mended; sections 5.5 to 5.9 are what the model
shows of the design, and stand as misses.

5.1 Band ratios move with the code
----------------------------------

The wake runs hold the codes that the fitted ring gives for exactly N times
the reference, and at tt the rings ran 3,897 ppm slow at N = 20 (band 13,
code 197) and 10,854 ppm fast at N = 10 (band 1, code 403), at ss 899 ppm
slow and 3,249 ppm fast, and at ff 4,191 ppm slow and 11,501 ppm fast (runs
wake_n20 and wake_n10 of section 4).
The fit scales every band from band 8 by its ratio at code 0, but the
relative tuning gain is not the same in every band: in the osc bench's
sweep the low bands gain about 17% more from code 256 to 768 than band 15.
The model's form holds one K_rel for each gain code, so this was not
mended. The model's lock codes at the low bands therefore lie some tens of
codes from the transistor ring's, while its own loop is consistent. Every
run prints the wake's frequency error, which shows the size of it.

5.2 Open gate at an N step taken as a reopening
-----------------------------------------------

On an N step the gate is still open from the lock at the old N when the
step is written, and the first reopening was read at the write. The
reopening, the stale check and the frequency windows now start where the
ring stops and restarts.

5.3 Frequency windows across a ring stop
----------------------------------------

A stale set sends the loop to band search, where the ring runs far slower
or stops, and the windows of ``measure.frequency_error_ppm`` stopped the
bench with edges that did not cover a window (run tt4). Windows are now
counted only where the ring runs, and a window with too few edges gives no
figure and counts as outside 100 ppm.

5.4 Wait for lock passed at once after a step
---------------------------------------------

The stale steps waited for ``locked`` right after the NDIV write, while the
old lock still held it high, so those steps were watched for under 70
cycles (run ss1). Each step now waits for ``locked`` to fall first.

5.5 Relock runs out the freeze after a late restart
---------------------------------------------------

The wake runs put the model's start delay at 0.42, 0.37 and 0.47 ns at tt,
ss and ff, against 0.3 ns in the plan, because the first ring periods run
long. With the restart phase one output period later the divider starts
0.62 ns (N = 20) or 0.82 ns (N = 10) behind. At the relock step of about
40 ppm (0.16 ps a cycle) the freeze then reaches its fixed count before the
decision changes sign, the set is taken as stale, the loop searches the
band again, and the 16-cycle error stays within 100 ppm only 23 to 36 us
after the wake, at every corner and at both ends of the K_rel range (runs
relock_n20, relock_k200 and relock_k450 of every corner). The relock row
stays missed until the logic or the ring's restart changes: the restart's
phase error must be pulled in within the fixed count.

A third attempt was run on a copy of the ring cell. In standby the tail
legs sit in triode with the tail node at vss, and when the tail switch
closes the charge they give up lifts gate_base and the band lines about
25 mV for some 0.4 ns, which holds the outputs low and stretches the first
periods. A 40 nm PMOS on each gate line, switched by a late run edge,
returns that charge. The wake bench then put the first divider period 0.01
to 0.11 ns over N running periods (0.10 to 0.29 ns before) with start and
edge rows held, and the model bench at ss (run ss1 of the copy) fitted a
start delay of 0.242 ns at N = 20 and 0.300 ns at N = 10. The N = 20 wakes
and the steps restarted one period early then relocked in 108 to 164 ns,
but the step to N = 10 restarted one period late, 0.70 ns behind, still
ran out the count, so relock stayed at 35.2 us and reopening at 25.3 us.
The copy also moved the running ring 0.06 to 0.33% and the tuning
linearity at tt from 7.6 to 9.0%. It is not landed, because the loop, osc
and model benches at every corner and a whole sign-off run were not made
on it. A one-period late restart at N = 10 needs the logic to take it up,
since the count covers a 0.3 ns start alone.

A copy of the logic with the fixed count doubled at every relock step
(8,000 cycles at 2/8) was run at tt (run freeze2_tt), but the model
bench's own program, whose waits are sized to the present count, timed
out in the relock run, so it gave no figure.

5.6 Stale sets reopen off frequency
-----------------------------------

The stale misses in section 4 are those of runs main_tt, main_ss and
main_ff, counted by the rule of section 3, which passes a run whose
clkout the stale path closed again. Counted as any open cycle off
frequency, the earlier runs tt, ss3 and ff2 missed 5, 5 and 4 of 7. The
sets still missed are those whose clkout stayed open, at 105 to 109 ppm
for a set 60 ppm high, whose freeze ended on a held crossing, and for
several hundred cycles for a set one code off at ss and a supply 1 mV low
at N = 10 at every corner.

The 128-cycle check that reopens clkout resolves about 7,800 ppm, so a set
500 ppm off, one code off or 1 mV of supply off passes it, and clkout runs
320 to 680 ppm off for 90 to 1,300 cycles, until the freeze's end or a
cycle slip takes the stale path (run relock_n20 of every corner). At tt a
set 60 ppm off also reopened, at 105 ppm for 521 cycles. The 5% fast ring
is caught by the check, and the set 60 ppm low runs out the freeze with
clkout closed.

No repair has been tried. A count cannot tell these sets from a good one
within the reopen row's 1 us. 128 reference cycles of divider edges resolve
1/128, and even the ring's own edges over the same time (2,560 at N = 20)
would resolve only 390 ppm. A set off by more than the relock step but by
less than the count's resolution shows only as a missing held crossing,
which cannot come sooner than the restart's phase error over the step
allows (0.3 ns at 0.16 ps a cycle is about 1,900 cycles, 7.5 us). Reopening
within 1 us and keeping clkout closed on every such set are therefore in
conflict in the present architecture, and the stale row needs a finer
measurement at the restart, such as a phase reading finer than one output
period.

5.7 Cold lock with the preset two counts off
--------------------------------------------

With N = 10 and the preset two counts high, the gears take the frequency
in about 500 cycles, but the loop leaves the twofold gear before it dithers
and the single gear then pulls the rest in at about 0.7 ps a cycle, so the
timing error settled only 20.95 us after reset release at ss (run ss3,
cold_n10_cp2), 10.75 us at tt and 12.77 us at ff. Three changes to the
twofold gear were run at ss on the same case.

=========================================  ===========  ================  ====================================
twofold gear                               cold lock    run               outcome
=========================================  ===========  ================  ====================================
1,023 cycles instead of 256                18.01 us     x2long_ss         met, but every lock flag comes
                                                                          3.1 us later, so the logic bench's
                                                                          low-gain case would pass 16 us
256 cycles, then on to the first sign      28.64 us     g1_ss             handed over at the phase crossing,
change, at most 1,023 more                                                where the frequency error is
                                                                          largest, and the single gear rang
                                                                          for 4,500 cycles with the integral
                                                                          swinging 20 codes
256 cycles, then on until the lock rule    17.01 us     g2_ss             kept
holds, at most 1,023 more
=========================================  ===========  ================  ====================================

In the kept form the gear runs its 256 cycles and hands over at once
whenever the loop already dithers, so every other cold lock of run g2_ss
stayed at 8.0 to 8.5 us and the logic bench's worst cold lock at 15.42 us
(logic run g2, 13 cases, no failures). In cold_n10_cp2 the lock rule did
not hold within the extension, and the single gear took over at its end,
1,537 cycles after the gears began.

5.8 Bandwidth from the noise budget
-----------------------------------

The noise budget puts the free-running ring at -65 to -67 dBc/Hz at 1 MHz
from 5 GHz, led by the cells' tail references and the control path, and
its fixed point at σ_t of 59 to 112 ps. The linearised bandwidth then
falls to 1.0 to 1.6 MHz with 6 to 12 dB of peaking at every N (runs of
section 4). The loop is sized for σ_t = 3 ps. The figures are the
budget's estimates from the schematic, taken as they came.

5.9 CPU
-------

A corner took 847 to 1,027 CPU seconds beside other work (section 4): the
ring table about 250, the wake runs 83 to 114, the noise budget 65 to 85
and the model runs 430 to 520 for 450 to 510 us of loop, at 0.9 to 1.0
CPU seconds per simulated microsecond. That is above the 15 minutes a
corner that the model has in a full pool. The stale sets take about a
third of the model's time, because each runs past the freeze's fixed count
and through a new band search, and the relocks that run out the freeze add
as much again.
