==========================================================
Bias, detector, charge pump, DAC and loop filter: failures
==========================================================

Each note gives a first-cut circuit that did not work, the cause and the fix.
Figures are from ``signoff sim`` with signoff/dev_pump.toml or from hand runs
of the same cells on the kit's models.

1. Bias with the vbn diode as the narrow device
===============================================

The first bias was a beta multiplier whose narrow device was the vbn diode.
The vbn unit runs 2.5 uA a fin, which is moderate inversion, so the
difference of the two gate voltages grew with the current and I_u R_F moved
by -5% and +7.5% over the resistor spread. The core was moved into weak
inversion (0.3 uA a fin, 8 to 1) and vbn got its own branch. I_u R_F then
held within 0.6%.

2. PTAT bias and DAC headroom at ss
===================================

The weak-inversion beta multiplier is PTAT, so I_u rose to 316 nA at ss and
full-scale vctl reached 0.33 V on a 0.665 V supply. The DAC sources and their
switches could not both stay saturated, and the LSB fell to 245 nA with carry
steps of -82 LSB. The bias was changed to a threshold-referenced loop
(I = Vgs/R). I_u is now 208, 200 and 186 nA at ss, tt and ff, full-scale vctl
is 0.20 to 0.25 V, and I_u R_F moves by +1.8% and -1.6% over the resistor
spread because Vgs follows the current logarithmically.

3. Bias off state
=================

With vbp pulled to vdd, the drain of Nref floated up and Nfollow drew 3.8 uA
through the vbp pull-up at ff. The power-down device was moved from vbn to
that node. vbn now falls through its own diode and is at 77 mV 180 ns after
en falls (tt), and the off current is 2.4 nA at tt and 62 nA at ss.

4. DAC drain voltages
=====================

The unary tree first used PMOS switches with their gates at 0 V. In this kit
the source output conductance is 0.2% per 10 mV at every length from 1.6 um to
6.4 um, and each path left the source drains at a different voltage, so the
511 to 512 step was -9 LSB at tt. Every source now meets one saturated PMOS
first switch at the same current density (32 units a fin at 320 nm), whose
Vsg fixes the drain. The elements that join N1, M1 and N3 directly have an
always-on first switch of the same size, the later switches are wide slvt
devices, and the direct paths pass through an always-on node M0 so that they
end at the same level as the tree. The static steps at the carries are now
within 0.13, 0.30 and 0.08 LSB at tt, ss and ff.

5. DAC gate-net kicks
=====================

The dump switches first pulled their source drains to vss. A 0.4 V drain swing
couples through Cgd into the 6 pF gate net, which settles through the bias in
about 20 ns, and a transient bench with 8 ns a code read carry errors of 4 to
10 LSB. The binary dumps now share a resistor sized so that all 127 units sit
at the on level, and the unary dump is a density-matched PMOS. The same
transient still read -1.7 LSB at the 895 to 896 step 6 ns after the change,
so the bench measures the static steps by operating points, and the settling
within one reference period is an open point.

6. Charge pump headroom and leakage
===================================

The steering pair was first 800 nm long. At kp = 63 it needed 0.6 V of Vsg for
1.6 uA and starved the sources (-17% at tt, -46% at ss). At 100 nm the tail
stays at 0.39 V at tt and 0.40 V at ss. The unused kp sources were first left
open, and at 125 C their select switches leaked about 16 nA into I_P (+14% at
kp = 8). Unused sources are now dumped to vss.

7. Detector offset
==================

The detector decides correctly for port skews beyond about 10 ps, but its
decision flips between +7.4 ps and +9.3 ps of div delay after ref, measured
at the 50% points of the ports (tt). The StrongARM integrates the div and divb
difference over the first picoseconds of evaluation, after the tail turns on,
so its sampling instant lies about 8 ps after the 50% point of ref. This
offset is above the 0.5 ps target and is not yet fixed. It can be cancelled by
a matched delay on the reference path ahead of the latch, or by a clock path
whose sampling instant matches the data path's threshold.

8. DAC under threshold mismatch
===============================

A hand run at tt drew a threshold offset for every DAC device with sigma
sigma_vt1 / sqrt(nfin l / 20 nm) (seeds 1 to 10) and measured the steps at
the carries 32, 64 and 128 to 896 by static operating points. The worst DNL
was 0.46 to 1.10 LSB, over 0.5 LSB in nine seeds, and seed 6 stepped by
-0.10 LSB at 767 to 768. The hand estimate of 0.44 LSB at tt counted only the
unit sources, and which other devices add the rest has not been found yet.
This stays open until the DAC bench runs the mismatch seeds.

9. Quick detector deck at ff
============================

The operating point of benches/bbpd_quick.sp failed at ff (-40 C, 0.735 V)
with a singular matrix at node ld. The deck loaded up and upb with the gates
of two long PMOS devices whose sources met at ld, a node with no other
connection, so at ff their leakage was too small to define it. Both devices
now have source and drain on vss and load the detector by their gates
alone. The deck then ran at tt, ss and ff (signoff/dev_quick.toml).

10. Charge lost at DAC code changes
===================================

The binary dumps shared one resistor (Rbdump, 16 kOhm) sized so that all
127 binary units sat at the on level. At code 480 only 31 units were
dumped, so their source drains sat near 0.10 V against 0.42 V when on.
Every bit that turned on first recharged its drain and its junctions from
its own current, and that charge was missing from vctl. A change between
479 and 480 turned on about 32 units either way, and with the junctions a
held word of 479.5 ran 3.6 codes low (runs g2_c479h and g1_c479h, loop
deck at tt, pump off, modulator running). The integral path then had
several times its planned gain near such a code, and the loop went 19 to
106 ps past its offset after the 20 ps step (doc/notes/loop.rst 2.21).

Each binary dump is now a copy of its output switch on the true bit, so a
source drain holds its on level whichever way the bit steers. The same held
word then ran 0.08 codes low (runs f1_c479, f1_c480, f1_c479.5). The
unary elements at the carries of d7 to d9 still lose charge (2.6 codes at
512 in runs f1_c511, f1_c511.5 and f1_c512), which the DAC bench must
show and the segmentation must mend.

11. DAC and pump benches
========================

The DAC bench (``flotik/dacbench.py``) and the pump bench
(``flotik/cpbench.py``) give every FinFET of the netlist a threshold
offset of sigma_vt1 / sqrt(nfin l / 20 nm), drawn from the seed and the
device's subcircuit and name, and measure each seed by operating points.
The DAC pins are driven through the two-inverter pin driver behind
100 ohm, and the bias is the transistor cell.

A DC sweep of the codes fell into gmin stepping at every point however
finely it was cut, and so does every operating point, at some 0.3 s each
with the bias, DAC and loop filter and 1.1 s with the pump and vtoi on
vctl. The seeds therefore run without the pump and vtoi, and the worst
seed is run again with them, which sets the printed figure. At tt the two
gave the same 1.2694 LSB, and the steps of one seed differed by under
1e-5 LSB. An operating point can also fail within a deck and succeed from
a fresh start (seed 8 at code 768 at tt), so every point starts with no
plot and a point that prints nothing is run again in a deck of its own.
A transient with 60 ns a code and reltol 1e-4 missed the operating
points by up to 0.06 LSB at tt, so it was not used.

12. DAC under mismatch
======================

The DAC bench gave a worst carry of 1.269 LSB at tt (seed 19, 511 to
512), 1.215 LSB at ss (seed 9, 767 to 768) and 1.804 LSB at ff (seed 19,
511 to 512), with 17 of 30 seeds over 0.5 LSB at tt (``signoff sim`` dac
at each corner, schematic). The nominal DAC is within 0.12 LSB at tt and
0.30 LSB at ss. A 1 mV offset on one 128-unit element moves its current by
1.64% at tt, so the sources run at gm/I = 16.4 /V (a lone unit gave 11.3 at ss
and 22.6 at ff) and a unary carry (128 units against 127) has a sigma of 0.44 LSB at
tt, as case C1 estimated. A Monte Carlo of the unit sources alone puts
the worst of 30 seeds at 1.25 LSB (median) at tt and 1.68 LSB at ff,
which the bench confirms.

A unit of 16 fins at 6.4 um (16 times the area, same fins to length) was
proposed and run in review with a 128-fin Ngatepass: 0.815 LSB at ss and
0.513 LSB at ff over the seeds that converged. At ss part of the error is
systematic (the step at 768 is negative in 16 seeds), because a source
with its drain at 0.46 V is only 20 mV above saturation and the first
switches' own offsets move the source drains. The ss carries must first
be mended at nominal devices, path by path through N1, M1 and N3, then
the sources need more drain room at ss or the first switches more area,
and only then can the unit be sized (16 fins at 6.4 um, or 4 unary bits
of 64 units at that unit if ff still has no margin). The bench prints the
nominal worst carry beside the seeds for this (0.122 LSB at 767 to 768
at tt). dac_dnl stays open.

13. Bias kicks of DAC code steps
================================

The DAC bench steps the code at nominal devices with the bits skewed by
1 ps each, d0 first and d9 last, as one register's flops are taken to
give them. The ring's current is read through a copy of one cell's tail
reference at gain code 3 on vbn and vbc, with the ring itself in standby
as their load, and frequency is taken as 0.75 of the current's change.
With the bias of separate vbp and vbn branches, the figures 20 ns after
the step are as follows (schematic).

=====================================  ========  ========  ========
Figure                                 tt        ss        ff
=====================================  ========  ========  ========
0 to 1023, ring frequency (ppm)        -0.11     28.3      0.77
511 to 512, ring frequency (ppm)       0.41      75.1      0.20
0 to 512, DAC current (ppm)            0.21      143.5     0.24
511 to 512, extra charge (codes)       2.64      14.09     0.90
=====================================  ========  ========  ========

The extra charge is the charge the DAC gives beyond a clean step over the
20 ns, in codes held for one reference period. At tt the carry dips by 55
LSB at 0.5 ns, rises by 29 LSB at 1.2 ns and then decays from 1.5 LSB at
3 ns with a time constant of some 3.6 ns. The ss column is from the hand
run st0ss of the bench's step decks, made before the pump's weights were
enlarged (section 14), and the tt and ff columns from ``signoff sim``
(ff before, tt after that change).

At ss the 0 to 512 step pulls the DAC gate net down by about 1.2 mV
within 3 ns, the current overshoots by 1.2% and recovers with a time
constant of some 3.6 ns behind Ngatepass, while vbp itself moves under
0.4 mV. At tt the gate net does not move. With the sources on vbp directly
(run st1ss) the bias follower rang and the figures rose to 98.7, 166.3
and 230.2 ppm, and a 128-fin Ngatepass (run st2ss) gave 86.8, -15.4 and
219.1 ppm, so the 32-fin pass was kept. The kick itself must be removed
where it arises, and is open.

14. Pump ratio under mismatch
=============================

The pump bench holds the steered step at kp = 3, 6, 10, 14 and 56 eighths,
with vctl at code 0 and 1023, against kp/8 of the DAC step between codes
256 and 768, which the gain calibration measures. With the pump's weights
built from DAC units of 4 fins at 1.6 um and the eighth from 1 fin at
3.2 um, the nominal devices gave +4.1% at kp = 3, +3.2% at kp = 10 and
+1.0% at kp = 56 at code 0, and 1.4 to 1.8 points less at code 1023.
Over the 30 seeds at tt the worst was 12.1% (seed 13, code 0, kp = 6),
with 11.6%, 12.1%, 8.6%, 7.8% and 2.7% at kp = 3, 6, 10, 14 and 56
(``signoff sim`` cp at tt, schematic), so cp_ratio is missed by the small
weights, whose single fins carry the largest offsets.

The pump's weights were then built at 16 fins and 6.4 um a DAC unit
(64 fins for 4 units down to 2 fins for an eighth), the DAC unit's fins to
length at 16 times its area. The nominal errors hardly moved (+4.5% at
kp = 3, +3.7% at kp = 10 and +1.3% at kp = 56 at code 0, run
build/cp/nomx16), so the systematic part does not come from the weights.
It falls as kp rises, as the drain level of the pump's sources does: the
tail sits one Vsg of Nup above vctl, which is well below the 0.38 V at
which the DAC's first switches hold the DAC's source drains when I_P is
small. Over the 30 seeds the bench then gave the figures below
(``signoff sim`` cp at each corner, schematic, worst over seeds and codes).

==========  ========  ========  ========
kp          tt        ss        ff
==========  ========  ========  ========
3           6.6%      19.7%     7.4%
6           6.2%      7.6%      7.1%
10          4.9%      6.2%      7.2%
14          4.6%      6.0%      4.9%
56          2.0%      3.9%      2.1%
==========  ========  ========  ========

At ss the relock step of 3/8 misses at code 1023 (seed 5, -19.7%), where
vctl near 0.25 V leaves the pump's sources little drain room at 0.665 V
and 125 C. The drain level of the pump's sources must be held at the
DAC's, for example by a first switch of matched density on every weight
as in the DAC, with the steering pair sized so that the tail stays below
it over kp and vctl. Note 15 does this.

In that run seed 15 put its kp = 10 point at code 1023 at the level of
kp = 14 without vtoi on vctl (41.7%), and at the right level with it.
The bench now reruns seeds with the full load from the worst down until a
rerun agrees with its first run, and takes the largest rerun.

15. Pump leakage and drain level
================================

The ss miss at kp = 3/8 was leakage on the steered path, not headroom.
Operating points of seed 5 at ss (hand run of the bench's deck) showed
the sources saturated with their drains at 0.16 to 0.24 V, while the off
NMOS devices on the path (the dump of each used weight and the parking
devices on sum and tail, one 20 nm fin each) leaked 0.9 to 6.3 nA at
125 C, some 17 nA of the 84 nA of kp = 3. At nominal devices each leaked
1.7 nA. The systematic +4.5% at tt came from the source drains, which sat
on the tail 0.15 to 0.25 V below the DAC's.

Each weight now meets a first switch at the DAC's density (4 units a fin
at 320 nm, the small weights by length up to 10.24 um) and a dump that is
its copy on the true bit, as in the DAC. No NMOS touches the tail. The
enable switch and the parking devices are removed. The sources run in
standby as well and en steers them to the dump through a weak device
beside Ndown, so their drains hold their level through a wake. The source drains now
sit at 0.43 to 0.48 V at ss, 0.41 to 0.44 V at tt and 0.385 to 0.41 V at
ff.

The long first switches load the tail with some 3 fF (1.6 fF for the
10.24 um one near its knee). Because the dump sits near 0 V, the tail
swings between the pair's Vsg and vctl wherever vctl is above that Vsg,
and each up decision first charges the swing from the step. With one
40 nm pair the relock step at code 1023 at ss lost 63% of its charge,
against 48% before. The pair was therefore split. A 200 nm pair carries
kp up to 15 (Vsg 0.20 V at kp = 3 at ss) and a wide 40 nm pair, gated by
kp5 or kp4 through NAND2s, joins it from kp = 16.

The bench figures are given below (``signoff sim`` cp at each corner,
schematic, runs kept as build/runs/cp_ss_c, cp_tt_c and cp_ff_c, and the
nominal devices from hand runs of the same deck in build/hand/v6_ss, v6_tt
and v6_ff). The loop bench ran beside the ff run.

=================================  ==========  ==========  ==========
Figure                             tt          ss          ff
=================================  ==========  ==========  ==========
nominal, worst at code 0 (%)       +0.24       -0.89       +0.30
nominal, worst at code 1023 (%)    -1.09       -5.08       -0.53
ratio_err_pct over 30 seeds (%)    2.55        6.64        3.12
worst seed                         10          4           13
worst code and kp                  1023, 3     1023, 14    0, 6
kp = 3 over the seeds (%)          2.55        4.94        3.08
bench CPU under that load (s)      223         149         483
machine load average               6           5           6
=================================  ==========  ==========  ==========

At code 1023 at ss most of the figure is the DAC's own output conductance,
about 26 uS there, so 2.5 to 3.3% of any step into vctl flows into the DAC.
The quick pump deck, which compares the pump with an 8-code DAC step at the
same code by ammeters, reads -1.1% at code 0, +0.2% at code 496 and +3.1%
at code 992 at ss, and within 1.02% at tt (``signoff sim`` cp_quick).
Gate tunnelling of the long first switches and of the 6.4 um sources takes
0.75 nA of kp = 3 at ss (0.9%).

The charge per up decision was read from hand transients (bias, DAC, loop
filter, vtoi and pump, up toggled every 4 ns through the pin drivers) as
the area under vctl against the DC step, in build/hand/dyn. The tt deck of
the pump before the change found its operating point only with gmin set to
1e-15. The figures are given below.

==============================  ==========  ===============  ==========
Case                            before      one 40 nm pair   split pair
==============================  ==========  ===============  ==========
ss, code 1023, kp = 3           -48%        -63%             -46%
ss, code 560, kp = 3            -6%         -11%             -5%
ss, code 560, kp = 10           -1%         -1%              -1%
tt, code 1023, kp = 3           -23%                         -24%
==============================  ==========  ===============  ==========

The first decisions after a wake were read the same way, with run rising
4 ns before the first up decision (build/hand/wake, ss, code 560,
kp = 3). Before the change the sources stopped in standby and the first
up decision lost 20% of its charge to their drains. With a standby
device as strong as Ndown, the tail sat 30 mV lower in standby and the
first decision lost 11%. A 2 um standby device held the tail within
5 mV when run rose, and the first two decisions lost 6%, as in steady
toggling, but the whole PLL then found no operating point at ff and
-40 C in the wake and loop decks (clean-clone sign-off run of commit
c88f63f), so the standby device stays a copy of Ndown.

The swing itself remains. Near the top of vctl the relock step delivers
half (ss) to three quarters (tt) of its DC charge per decision, with the
pump before this change and after it alike, so the cp_ratio row, which is
taken from operating points, does not show it. A dump held at vctl would
remove it.

The wake and loop benches were run with the new pump (``signoff sim``,
schematic). The wake bench gave 0.0642, 0.064 and 0.0559 ns to the first
edge at tt, ss and ff with no extra edge, as before. The loop bench
(kp 10/8 at tt and 9/8 at ss and ff, codes 525 to 586) gave the
figures below, against the clean-clone sign-off run of the pump before
this change. The timing error follows the same course after the 10 ps
step at every corner, and at ss its peak after the step is about 1 ps
higher, which sets the hold. The tt and ff runs used the pump with the
strong standby device, which is off from run onwards, and with it the ss
hold was 5.16 ps.

==========================  ======  ======  ======  ======  ======  ======
Figure                      tt      tt      ss      ss      ff      ff
                            before  after   before  after   before  after
==========================  ======  ======  ======  ======  ======  ======
hold, last 32 cycles (ps)   2.70    2.93    4.16    5.07    4.41    3.26
frequency error (ppm)       10.4    27.4    9.6     4.7     24.4    0.5
spur (dBc)                  -78.6   -75.7   -70.0   -72.9   -51.7   -53.9
power (mW)                  2.01    2.01    2.30    2.30    1.85    1.85
==========================  ======  ======  ======  ======  ======  ======

16. DAC with a thermometer decoder (not kept)
=============================================

The fourth attempt on dac_dnl followed the order of design review D1 to
D9. The seven elements of 128 units reached vctl through shared second
switches, so each path carried its own current through its own number of
switches and sat at its own level (N3 at 0.228 V and M0 at 0.210 V at code
768 at ss). A 320 nm first switch isolates its source drain from that node
only about seven times, so the step at 768 was -0.53 LSB at ss with
nominal devices, and an slvt first switch left it at -0.52 LSB. The
levels of the paths, not the drain room, set the error.

The DAC was rebuilt with six binary bits and a thermometer decoder of
d9:d6 over 15 elements of 64 units, each element with its own slvt switch
pair onto vctl and vss, on the 16-fin, 6.4 um unit behind a 128-fin gate
pass. A decoder of NAND and NOR gates left stack nodes with no DC level at
ff and -40 C (operating points failed at codes 896 to 1023), so it was
built of multiplexers, which drive every node at every code (D9). Three
decoded bits gave 0.538 LSB at ff. The DAC bench then gave the figures
below (``signoff sim`` dac and bias at each corner, schematic).

=====================================  ==========  ==========  ==========
Figure                                 tt          ss          ff
=====================================  ==========  ==========  ==========
worst carry over 30 seeds (LSB)        0.233       0.200       0.317
worst carry, nominal devices (LSB)     0.010       0.020       0.009
0 to 1023, ring 20 ns after (ppm)      -339        -1966       -145
511 to 512, ring 20 ns after (ppm)     1.15        2.17        0.72
bias_start (ns)                        174.5       174.1       170.2
=====================================  ==========  ==========  ==========

The row was met, but the DAC was not kept. Each code step moves the drains
of the switched sources by the difference between the vctl and vss
switch levels, and the 16-fold gate net couples that in and recovers
through the pass device and vbp's follower with about 14 ns at ss. The osc
bench, whose points follow 128-code steps within 3 to 10 ns, then read
osc_linearity at 39.8% at ss (limit 30, 27.6% with the DAC kept), because
band 15 at code 1023 came 0.18% low right after the step out of code 0
(``signoff sim`` osc at ss on a merge of both, schematic). The loop at ss
gave 5.17 ps of hold, 19.4 ppm and a -65.5 dBc spur, and the DAC grew from
70 to 177 devices in every bench that carries it. A 640 uA vbp follower
with a 512-fin pass cut the 0 to 1023 figure to -438 ppm at ss but made
the bias start-up deck stop at ff with a time step too small. The gate
net's recovery from a code step must be mended, for example with the vss
switch held at the vctl switch's level, before this DAC can land. With
four thermometer bits every multiple of 64 is a carry, and the DAC bench
must then read them all, as the hand runs of this attempt did.
