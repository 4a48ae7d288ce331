.. ===========================================================================
.. design_review.rst  Faults found in the Flotik plan and their cover
.. ===========================================================================

==========================
Flotik design review table
==========================

1. Findings
===========

The plan was reviewed from the requirements alone, before any circuit was
drawn, by working concrete cases through it. Each finding below has the case
that fails, its severity, the fix taken into the design and the test or run
that covers it. A cover that belongs to a part not built yet is marked as not
run, and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The loop was sized with the detector linearised at 1 ps, while the
       loop's own jitter at the detector is about 3 ps, and with the full
       unipolar pump step. The bandwidth came out at 3 to 5 MHz with 3 to
       7 dB of peaking.
     - serious
     - The symmetric step a = k_P K_rel / 2 is sized at 3 ps. The bandwidth
       row is the -3 dB point of the jitter transfer. a = 180 ppm with
       K_I = 2 gives 9.6 MHz and 1.3 dB.
     - The loop bench sets k_P from the measured K_rel for a = 180 ppm.
       The model bench iterates σ_t and the -3 dB bandwidth to a fixed
       point at every N and corner (rows bw_low, bw_high, peaking), and
       ``tests/test_loopmodel.py`` checks the loop equations and the
       iteration against cases solved by hand with the unipolar step. At
       the noise budget's estimate the fixed point runs to σ_t of 67 to
       112 ps, so bw_low and peaking are missed (pending, noise notes
       section 3).
   * - R2
     - NMOS tail gates driven straight from vctl did not tune below a
       threshold, so the two-code calibration measured half the live slope
       and the bandwidth ran past 15 MHz.
     - serious
     - vtoi forces vctl across R_V, matched to R_F, and mirrors that current
       into the controlled legs, so control is linear from code 0. k_P is
       set in eighths from the measured K_rel.
     - vtoi is built and used by every loop run. Row osc_linearity is met
       at every corner. The model bench runs the bandwidth rows with the
       pump ratio at plus and minus 10% and the lock code forced to 128
       and 896.
   * - R3
     - An acquisition gear with the integral step equal to the proportional
       step limit-cycled, and a preset one count off took 15 to 80 us to
       pull in.
     - serious
     - Gears keep a >= 8 beta and a - 2 D beta >= 0.7 a. A last count at the
       chosen gain code fixes the preset, and the ring and dividers restart
       on a reference edge.
     - The model bench's cold lock at N = 10, 14 and 20, with the preset
       one and two counts off and the start phase swept at N = 10 and 20
       (row cold_lock): 10.8, 17.0 and 10.8 us at tt, ss and ff (hand
       runs g2_tt, g2_ss and g2_ff), with the twofold gear running on
       until the lock rule holds (model notes 5.7). Logic bench case 1
       checks the gears and the aligned restart.
   * - R4
     - On exit from standby the ring restarted at an arbitrary phase, the
       freeze ended early and the 16-cycle mean stayed above 100 ppm for 5
       to 27 us.
     - serious
     - Defined ring state and aligned restart, integral frozen until the
       first sign change with k_P at 3/8, k_P changes compensated in the
       integral word, loss of lock masked meanwhile.
     - integ_path compensates k_P changes (its testbench checks both
       directions). The wake bench meets wake_start and wake_edges at every
       corner. The model bench's relocks at N = 10 and 20 with the restart
       swept over two output periods run past the freeze's fixed count: a
       restart one output period late on top of the measured start of 0.37
       to 0.47 ns runs the freeze out, so row relock is missed (pending,
       model notes 5.5).
   * - R5
     - Loss of lock judged from runs of one decision sign could not see a
       frequency error above 0.8%, so a change of N while locked kept lock
       asserted at 10% error.
     - serious
     - The frequency counter runs while locked, and a change of N starts
       from stored codes or from band search.
     - Not built yet (lock_detect, freq_count). Rows logic_bench,
       logic_cases and nstep have not run.
   * - R6
     - The CPU table did not close: 128 oscillator transients, a loop run
       equal to its limit and a step that did not settle in 100 cycles.
     - serious
     - One oscillator transient per gain code, loop rows first, a 45 minute
       limit for the loop bench and a loop that settles a 20 ps step in
       about 50 cycles.
     - The loop bench prints the CPU time of its transistor run, and the
       README gives it.

2. Second review
================

A second reading of the plan and the specification, again with nothing
simulated, gave the cases below. Each is entered with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A binary 10-bit DAC with a few fins a unit swaps all 1,023 units at
       the 511 to 512 carry, so under the stated threshold mismatch its step
       there is several LSB off, and a loop locked at that carry cannot hold.
       The charge pump, about one unit, spreads as much and is not calibrated.
     - serious
     - The DAC's upper three bits are seven unary elements of 128 units, and
       every unit is 4 fins at 1.6 um. By hand, one sigma of the worst carry
       (128 units against 127) is 0.44 LSB at tt, 0.31 at ss and 0.59 at ff.
     - A hand run at tt with a threshold offset drawn for every DAC device
       (seeds 1 to 10, steps at the carries 32 to 896 by static operating
       points) gave a worst DNL of 0.46 to 1.10 LSB, over 0.5 LSB in nine
       seeds, and one step of -0.10 LSB at 767 to 768. The case holds. The
       DAC bench over seeds 1 to 30 (row dac_dnl) gives 1.269, 1.215 and
       1.804 LSB at tt, ss and ff (pending, with the unit proposal
       reviewed in section 6). The pump bench (row cp_ratio) gives 2.55%,
       6.64% and 3.12% with a first switch on every weight and no NMOS on
       the tail (pump notes 15).
   * - C2
     - After standby with the held word 60 ppm slow, the first decision is up
       and worth about 56 ppm, so the edge drifts late by 0.016 ps a cycle and
       the decision does not change sign for about 0.5 ms. The integral stays
       frozen and loss of lock is masked all that time.
     - serious
     - The freeze and the loss-of-lock mask must also end after a fixed count
       of cycles without a sign change, and acquisition then goes on in the
       normal gears. Held words 60 and 500 ppm off, both signs, are to be run.
     - Built in ctrl_seq: the freeze and the mask end at the first sign
       change after an 8-cycle blank or after freeze_limit cycles (4,095 by
       default), and a freeze that runs out continues in the single gear.
       Logic bench case 4 (held word 60 and 500 ppm off, both signs) holds
       every restart to that rule and regains lock in 1.3 to 19.0 us. The
       model bench steps onto sets 60 and 500 ppm off in both directions
       (row stale).
   * - C3
     - Calibrated at -40 C in a low band, the ring drifts as the die warms to
       125 C and the supply moves, and no range is reserved for it, so the
       DAC can saturate in normal operation.
     - serious
     - The ring's drift with band and gain codes held must be budgeted, by
       span or bias compensation.
     - Row drift holds at tt, ss and ff for N = 10 and 20, its bench's
       only N. The case fails at ss for N = 12 to 18, and cooling after a
       calibration fails as well (logic datasheet, section 7).
   * - C4
     - Standby freezes the latest integral word, which carries the ring's
       noise (about 63 ppm rms), so about one entry in four holds a word more
       than 44 ppm fast and the relock then misses 100 ppm for up to 2 us.
     - serious
     - Standby must hold the mean of the integral word over the last 4,096
       locked cycles, and the relock run must include the remaining error
       from the noise budget with both signs.
     - Built in integ_path: standby holds the mean of the last whole block
       of 4,096 locked cycles. Logic bench case 3 checks that the held word
       equals that mean and the DAC mean over the same cycles. The model
       bench's relocks write the held word off by the noise budget's rms
       error in both signs (row relock).
   * - C5
     - The core clock output is not gated during band search, calibration
       and ring restart, so cores set for 3 GHz can receive the first trial
       band's frequency and a cut pulse at the restart.
     - serious
     - The clkout buffer gets its own glitch-free enable, closed before any
       search, calibration or ring stop and opened after lock, and the logic
       bench checks that it stays closed.
     - Built: the transistor gate ``spice/clkgate.sp`` on the clkout
       buffer and ``clkout_en`` from ctrl_seq, high only in LOCK and low
       four reference cycles before run falls. The gate bench (rows
       gate_pulse and gate_edges) and logic bench cases 1, 2, 3 and 6
       cover it.

3. Review of the first closed loop
==================================

The first transistor loop was read as a design review (netlists, loop bench,
plots and a clean-clone CI log), with the ring's range measured at each
corner. Each fault below is entered with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - At ss band 15 at code 1023 reached only 4.66 to 4.81 GHz and barely
       tuned, and at ff band 0 at code 0 ran at 2.45 GHz at gain code 3.
     - serious
     - The ring was resized: 160-fin pair, 60-fin cross pair, tail unit
       halved to 25 uA. A second sizing of the local tail reference (wide
       enable switch, long reference devices, fold pair in weak inversion)
       took the compression out of the tail current, and a 20 nm vtoi
       output diode the rest of the curvature. With every junction in the
       netlists (doc/junctions.rst) the loads are 25 fF.
     - The osc bench at tt, ss and ff (runs c25_tt, c25_ss, c25_ff) meets
       every osc row, osc_linearity with 15.7% at ss, and at ss -40 C
       0.665 V (run c25_xss). At ff 125 C 0.665 V 8 to 11 points a gain
       code do not settle (pending crossings_run), and case C3 still fails
       at ss (pending drift_bench).
   * - L2
     - Every ring and loop run started the ring from its operating point
       with a charge kick, and the loop bench stopped at ff in its first
       ring run.
     - serious
     - Every ring and loop run raises run through a pin driver with 20 ps
       edges and no kick, with en high from the operating point. Measuring
       windows start after a settle time that each bench measures.
     - Loop and osc benches at tt, ss and ff. The ff stops were traced
       to nodes with almost no capacitance (note 2.18 of the loop notes):
       the outbuf pair no longer latches, every device now carries its
       source and drain junctions (doc/junctions.rst), and every deck sets
       trtol=1. The loop bench runs through at ff.
   * - L3
     - Every loop deck needed rshunt, because vtoi at vctl = 0 and the
       standby ring had nodes with no DC level.
     - moderate
     - DC levels in the circuits: vtoi ties every node while en is low, the
       ring rests its gain lines and clears common, outbuf parks outb and
       vg, bbpd parks its NAND3 stack and its tail, cp parks sum and tail.
       rshunt left every deck.
     - Every deck of the loop, osc, gate and vtoi benches converges at tt,
       ss and ff without rshunt. One ff ring deck found its operating point
       only with Sparse 1.3, not KLU, and such a run is repeated once with
       Sparse 1.3.
   * - L4
     - The loop locked 20 to 22 ps behind the reference but was aligned at
       0 ps, so it slewed 36 ps and spent some 45 cycles on the offset.
     - moderate
     - The loop bench measures the detector's decision offset with two
       short runs of bbpd.sp at its corner (26.5 ps at tt, 39.7 ps at ss,
       18.1 ps at ff with the junctions of L2) and aligns the reference
       there.
     - From the second cycle the timing error before the step stays within
       2.5 ps of the offset at tt, ss and ff (runs tt.j2, ss.j2, ff.j2).
   * - L5
     - CI took 33 minutes with only two loops running, against a 30-minute
       aim.
     - moderate
     - A 72-cycle transistor run from a locked start, KLU, the divider's
       alignment taken from the second count run, and every bench's CPU
       time printed.
     - The CI time and each bench's CPU time are in the README. The loop
       and osc benches are still over their CPU budgets (pending
       cpu_budget, with the analysis in note 2.19 of the loop notes).
   * - L6
     - vtoi's output device never turned off, so vr floored at 42 to 46 mV
       at ss and ff, and its slope was 0.24 over the lowest 100 codes.
     - serious
     - A two-stage amplifier whose second stage pulls drive to vdd, and a
       cascoded output with matched standing-current sinks, so the current
       into R_V and into the ring follows vctl from code 0.
     - vtoi_sweep at tt, ss and ff: vr within 0.90 codes of vctl and the
       local slope within 4.1% from code 0 to 1023 (rows vtoi_track and
       vtoi_slope).
   * - L7
     - At ss vtoi ran out of current at the top, 19% short at full scale.
     - serious
     - Nforce is 96 fins of the lowest-leakage device at l = 40 nm, and the
       amplifier keeps its headroom to vctl = 0.30 V.
     - vtoi_sweep at ss: the slope stays within 0.959 of 1 up to 0.30 V.
   * - L8
     - A clean-clone CI run on another machine timed out on the tt loop
       bench (transistor run over 37 CPU minutes).
     - serious
     - The transistor run starts locked and covers 72 cycles. The run limit
       is 75 minutes, twice the bench's CPU time at ff on a loaded machine.
     - The loop bench took 30.9 to 35.0 CPU minutes a corner in the hand
       runs of this release (transistor run 24.5 to 26.3), over the 20 and
       15 minutes of the architecture's budget (pending cpu_budget).

4. Review of the architecture changes
=====================================

Three blocks changed in structure while the first loop was repaired: vtoi
got a second stage and a cascoded output, the clkout buffer got a gate
(``spice/clkgate.sp``), and the ring cell got rest devices on its gain lines
and a clear on its reference node. Each change was reviewed from the
specification and the architecture alone while it was designed, with hand
runs on the kit's models (real bias, DAC, loop filter and neighbouring
blocks, pins driven through 100 ohm, mismatch as a seeded threshold offset
of 30 mV / sqrt(nfin l / 20 nm), seeds 1 to 30). The table gives each fault
that a run showed.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Under mismatch the vtoi amplifier's input offset is 13 to 18 mV rms
       (some 55 to 76 codes). Every seed with a negative offset loses the
       bottom of the range, because the current into R_V cannot go below
       zero: 15 of 30 seeds had a dead zone of at least 16 codes, the worst
       250 codes. An earlier netlist also railed its first stage in 3 of 30
       seeds.
     - serious
     - Partly taken: the fold sinks and the mirror were lengthened, so no
       seed rails. The dead zone remains (worst 98 codes over seeds 1 to 10
       at tt and ss with the present netlist). It needs an offset below one
       code (a trim) or a deliberate, ratio-locked zero shift.
     - Open, listed in ``signoff/pending`` (vtoi_offset). The hand runs are
       recorded in ``doc/notes/vtoi.rst``.
   * - V2
     - At ss the current into the ring follows a proportional step slowly
       at low codes (50% after 5.2 ns at code 16, 1.4 ns at code 512),
       which adds one to two reference cycles of latency when the loop locks
       near the bottom of the range.
     - moderate
     - The standing current of the present output stage speeds up the
       low codes at tt and ff only (settling at code 8 in 5.5 ns at tt,
       16 ns at ss).
     - Open with V1. The model's bandwidth rows with the lock code forced
       to 128 have not run.
   * - V3
     - At ss, code 0, vr sat 0.43 mV above vctl (1.8 codes), so vr was not
       within one code of vctl.
     - minor
     - Cascoded output with matched standing-current sinks at the cascode
       sources: 0.90 codes at ss.
     - Row vtoi_track at tt, ss and ff.
   * - G1
     - If run and clkout_en fall together, the last clkout pulse is cut to
       37 ps of 101 ps, and a gate left open through a restart passes the
       ring's start-up cycles.
     - serious
     - ctrl_seq raises clkout_en only in LOCK and holds run high for four
       reference cycles (CLOSE) after clkout_en falls. An asynchronous
       reset while locked still drops both at once, so the cores' clock
       domain must be held in reset with the PLL.
     - Logic bench cases 1, 2, 3 and 6 check that clkout_en is low outside
       lock. The reset case is stated in ``doc/logic.rst``.
   * - G2
     - The gate bench's operating point failed at ff with default options,
       because outbuf's outb and vg nodes were set only by leakage in
       standby.
     - moderate
     - Two 1-fin pull-ups park them at vdd while en is low.
     - The gate bench converges at tt, ss and ff (rows gate_pulse and
       gate_edges).
   * - G3
     - The gate adds 56 devices to every transistor loop deck (about 12%),
       some two to three CPU minutes a corner.
     - moderate
     - Accepted. The loop bench's CPU time is printed at each corner and
       held under half of its run limit.
     - The loop bench's printed CPU time.
   * - K1
     - The ring's common node cleared through a slvt PMOS rests one
       threshold above vss in standby, so the reference leaks and the
       standby ring current at ss rises from 19 to 28 uA.
     - minor
     - Accepted. Parking common at vdd instead left sum with no DC level at
       ss -40 C and kicked vbc on wake. No row bounds standby current.
     - The note on the standby state in ``doc/notes/ring.rst``.
   * - K2
     - One intermediate pair of ring and vtoi netlists failed the standby
       operating point at ff (band 0, code 0), with vbc set only by
       leakage.
     - moderate
     - Gone with the final ring netlist. vbc at code 0 still rests on the
       diode's leakage, and the zero shift of V1 would give it a level.
     - The osc and loop benches converge at tt, ss and ff without rshunt.

5. Review of the control logic and the repaired ring
====================================================

The landing that built the control logic, the clkout gate and the repaired
ring was read as a design review, with short transistor decks of the wake
and of the DC sensitivity of the bias lines, and 36 scenarios run through
the logic bench on ring tables of their own. The plan's changes were then
reviewed on their own (P1 to P5). The table gives each fault, what was
done and the run that covers it. A cover marked as not run belongs to the
model bench, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - A wake with held codes started the ring 0.78 to 1.02 ns after run,
       because vload was parked at vdd and the replica amplifier's bias was
       cleared in standby.
     - serious
     - The replica, its amplifier and every cell's tail reference run on
       en and stay biased in standby. run switches only the cells' tails
       (a tail switch under the pair) and connects the load gates to the
       amplifier's held output (note 6.20 of the ring notes). The
       amplifier's reservoir is damped by 150 ohm in series, because
       without it the ring rang after every code step (notes 6.21 to
       6.23).
     - Wake bench (rows wake_start and wake_edges): the ring starts 0.041
       and 0.063 ns after run at N = 20 and 10 at tt, 0.049 and 0.064 at
       ss, 0.034 and 0.055 at ff. The model's relock and reopen are not
       run.
   * - M2
     - 1 mV on vbp moved the ring by some 12,000 ppm at tt, and the DAC's
       start step pulled vbp down 1 mV for some 45 ns, so the ss loop ran
       away (160.6 ps).
     - serious
     - vbp and vbn come from branches of their own: vbp from a regulated
       diode with a source follower, vbn from its own diode, the core
       node loaded only by the branch copies. The loop bench holds the
       DAC's pins at the preset code from the operating point.
     - Bias step runs (``flotik.biasbench step``): vbn moves at most
       0.1 uV 20 ns after any DAC step at every corner, against 549 uV
       before. At ss the DAC's own gate net still recovers with about
       4.5 ns behind its pass device, leaving the ring 23 to 63 ppm off
       after 20 ns (pending dac_gate_kick). Loop bench at ss: hold
       4.31 ps, 0.33 ppm (run ss.w2).
   * - M3
     - Supply pushing is about 507 ppm/mV at tt, so a 1 mV step exceeds
       the proportional step.
     - moderate
     - Recorded. A ring supply regulator is the fix, after the
       specification stands.
     - The osc bench prints osc.pushing_ppm_mv at band 11, code 512,
       gain code 2, at each corner.
   * - M4
     - At a wake the divider's clock made an edge before the ring, and
       the divider counted 21 edges for 20 ring edges.
     - moderate
     - The divider feed parks below its trip point in standby, rstb rises
       one reference cycle before run and both fall together, and div2
       holds its master high in reset, so a release in any clock phase
       cannot toggle it.
     - Wake bench at tt, ss and ff: exactly 20 and 10 ring edges in the
       first divider period (row wake_edges). Divider bench (rows
       div_fmax, div_top).
   * - M5
     - The DAC's pins were driven straight from dac_bridge, every bit in
       the same edge.
     - moderate
     - The loop, osc, dac and cp decks drive the DAC's pins through the
       bench's pin driver (100 ohm and two inverters) with a stated skew
       between bits.
     - Loop, osc, dac and cp benches.
   * - M6
     - Relock on a ring at the top of the accepted K_rel range reached
       100 ppm only after 5.9 us, with the relock step fixed at 3/8.
     - serious
     - The relock step is the largest k_P of 1 to 7 eighths with
       (k_P + 1) K_rel / 16 under 60 ppm, computed in gain_cal and kept in
       the stored set.
     - Logic bench case 9 (high-gain ring) relocks in 0.108 us at N = 20
       and 10. The model bench runs K_rel at 200 and 450 ppm a code (row
       relock, pending for the late restarts of R4).
   * - M7
     - Calibration failed on a reachable low-gain ring, because band
       search ran only at the first gain code.
     - serious
     - Every gain step is followed by a 128-cycle count on the
       neighbouring band, which moves the band while the target lies
       outside it.
     - Logic bench case 10 (low-gain ring, N = 10) calibrates through the
       second pass and locks in 15.4 us. The model's cold lock at every
       corner (row cold_lock).
   * - M8
     - A step to an N locked for under 4,096 cycles started from the
       calibration preset.
     - moderate
     - The first lock after a calibration stores the mean word of its
       first 256 locked cycles, and each 4,096-cycle mean refines it.
     - Logic bench case 11 relocks within 1 us after a short lock. The
       model bench prints nstep (stretch row).
   * - M9
     - clkout stayed closed 6.1 to 12.5 us after every standby exit.
     - serious
     - A 128-cycle check count starts with the ring after a standby exit
       or a step to a calibrated N, and clkout reopens when it agrees
       within one count.
     - Logic bench case 12 reopens 0.56 us after a wake. Row reopen of the
       model bench (pending with relock, model notes 5.5).
   * - M10
     - The band-leg fault ran only at a release, so CI never planted it.
     - moderate
     - A short band-order bench steps the band code at DAC code 1023 and
       gain code 3, and the fault is aimed at its row.
     - Row band_order at tt, ss and ff; the band_swap fault is planted by
       every sign-off run (-17.0% at tt by hand in a copy).
   * - M11
     - CI took 65 minutes, some 300 CPU minutes, against 180 budgeted.
     - serious
     - The transistor loop starts locked at the detector's offset and
       runs 50 cycles with a 10 ps step, with one gain run, a predicted
       band and one count ahead of it. The osc bench runs in one
       transient over the points its rows read.
     - Each bench's CPU in the README from the clean-clone CI run.
   * - P1
     - A reopen on a held set made stale by a supply move would run
       clkout off frequency.
     - serious
     - A freeze that ends without a crossing that the relock step holds,
       or a check count that disagrees, marks the set stale: clkout closes,
       loss_seen is set and band search runs again (logic datasheet,
       section 8).
     - Logic bench case 13 and the model bench's stale-set steps (row
       stale).
   * - P2
     - The relock step outlasts a 1,500-cycle relock run.
     - serious
     - A fixed count of 4,000 cycles at a relock step of 2/8, scaled to
       6,000 at 1/8 and 3,000 at 3/8 so that it covers the same restart
       error, then k_P back to its calibrated value. A flat 4,000 took a
       good set for stale on the high-gain ring (logic notes).
     - Every relock run of the model bench lasts past the fixed count at
       the ring's own relock step.
   * - P3
     - A second band search would take cold lock past 20 us.
     - serious
     - 128-cycle counts in both band passes.
     - The logic bench's worst cold lock is 15.4 us (low-gain ring). The
       model's cold lock (row cold_lock).
   * - P4
     - The two-run method at ss and ff loses the check of M2.
     - serious
     - The whole transistor loop at every corner.
     - Loop bench at tt, ss and ff, each a whole transistor run.
   * - P5
     - The model's cases need 270 to 415 us of model loop a corner.
     - moderate
     - Long cases at N = 10 and 20 only, cold lock alone at N = 14.
     - The model bench prints its CPU: 15.5 to 18.6 CPU minutes a corner
       for 450 to 510 us of model loop in the clean-clone sign-off run of
       commit 808cc7a, above the 15 minutes a corner in a full pool
       (pending cpu_budget).

6. Review of the DAC unit proposal
==================================

The DAC bench over 30 seeds missed dac_dnl, and a larger unit (16 fins at
6.4 um, 16 times the area, in the DAC and the pump) was proposed. It was
reviewed before it was built by working its cases by hand and by short
runs of the DAC bench, the bias start-up and a lone source unit. The
table gives the findings. On them, only the pump took the new unit, and
the DAC was left as it is.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With the larger unit the DAC bench gave 0.815 LSB at ss (seed 21,
       767 to 768), 16 of 30 seeds over 0.5 LSB, part of it systematic.
       The sources sit 20 mV above their saturation point at ss, and the
       first switches' offsets add about 0.2 LSB by hand.
     - serious
     - Remove the systematic ss carry first, give the sources more drain
       room or the first switches more area, then size the unit.
     - DAC bench at ss (row dac_dnl, pending). The systematic carry came
       from the paths' levels; a thermometer decoder with a switch pair
       an element took it to 0.02 LSB nominal (pump notes 16).
   * - D2
     - At ff the larger unit leaves no margin: 0.513 LSB over 24 seeds.
     - serious
     - Four unary bits at the same unit rather than more area, at about
       60 devices.
     - DAC bench at ff (pending dac_dnl). Built with 107 more devices:
       0.317 LSB at ff, not kept for D11.
   * - D3
     - The larger gate net behind the 32-fin pass device reaches 5% of
       its current only 227 to 270 ns after the supply ramp.
     - serious
     - A 128-fin pass device (129 to 158 ns).
     - Bias start-up bench, once the DAC's unit changes.
   * - D4
     - Scaling the vbp reference device with the unit makes the vbp
       follower loop oscillate (290 to 354 mV peak to peak).
     - serious
     - Keep the reference device at its present size.
     - Bias start-up and step runs with the unit that lands.
   * - D5
     - The larger unit's carry error 20 ns after 511 to 512 rises from 0
       to 0.11 LSB at tt.
     - minor
     - None. It is below the modulator's own dither.
     - DAC bench step figures.
   * - D6
     - A higher overdrive at the same area leaves 5 to 10 mV of
       saturation margin at ss.
     - no fault
     - None. Area or unary bits are the lever.
     - Lone-unit runs.
   * - D7
     - With the new unit every pump weight is a fin count at one length.
     - no fault
     - The pump takes the new unit.
     - cp bench: 6.65% at tt, 7.42% at ff, 19.7% at ss at kp = 3/8 with
       these weights; 2.55%, 6.64% and 3.12% once every weight has a first
       switch (pump notes 15).
   * - D8
     - Four unary bits cost about 9% of the loop deck's CPU.
     - minor
     - Accept if D2 needs them.
     - Each bench's printed CPU.
   * - D9
     - With the larger unit the DAC bench's operating point failed at ff
       in 6 of 30 seeds.
     - serious
     - Find the node that loses its DC level.
     - DAC bench at ff, every seed. The stack nodes of a gate decoder had
       none; a decoder of multiplexers found every point (pump notes 16).
   * - D10
     - Rotating the seven unary elements reduces the carry's sigma only
       to 0.75 times and puts a carry kick on vctl every cycle.
     - no fault
     - Not built.
     - None needed.
   * - D11
     - The DAC of D1, D2 and D9 meets dac_dnl, but its 16-fold gate net
       recovers from a code step with about 14 ns at ss: 1966 ppm 20 ns
       after 0 to 1023, and the osc bench read osc_linearity at 39.8% at ss.
     - serious
     - Not kept. Hold the vss switch at the vctl switch's level, or mend
       the recovery otherwise, before it lands.
     - Osc bench at ss on that DAC (pump notes 16); pending dac_dnl and
       dac_gate_kick.
