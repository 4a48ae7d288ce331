=====================
vtoi design notes
=====================

vtoi forces vctl across R_V (1.2k*rscale, matched to R_F) and mirrors the
current in R_V 1:8 into Ndiode on vbc, so I(vbc) = vctl / R_V / 8. A
two-stage amplifier drives the gate of the PMOS output pair (Nforce and
Ncopy). The first stage is a folded cascode with a PMOS rvt input pair, so
its input range reaches down to vctl = 0, and the second stage is a PMOS
common source (Ncs) with an NMOS current sink (Nsink2). Nforce and Ncopy
each feed their load through a PMOS cascode whose gate is at vss, and a
matched 1:8 pair of sinks at the cascode sources carries a standing current,
so Nforce still conducts at code 0 while R_V and Ndiode carry almost
nothing. Figures are from ``signoff sim`` with signoff/dev_vtoi.toml and the
deck benches/vtoi_sweep.sp, unless a hand run is named.

Sections 2 to 5.9 record the first attempt, in which Ncs turned Nforce
fully off at code 0. The second attempt (section 6) changed the output
stage, the common source and the compensation, and sections 5.10 to 5.12
give its failures.

1. Ports
========

The ports are unchanged from the first cut and are listed below.

==========  =========  =====================================================
Port        Direction  Function
==========  =========  =====================================================
vdd, vss    supply     0.665 V to 0.735 V
en          input      high runs the block, low turns every branch off
vbn         input      bias unit gate from the bias cell (5 uA for 2 fins)
vctl        input      control voltage, 0 to 0.30 V
vbc         output     gate line of the ring's controlled references
==========  =========  =====================================================

2. Circuit
==========

2.1 Branches
------------

The branch currents follow from vbn and are given in the table below. The
fold sinks take their gate from a local line (nsink) with a long-channel
diode, so that their mismatch stays well inside the 2.5 uA that the input
pair can steer.

============================  ==============  ===============================
Branch                        Current         Set by
============================  ==============  ===============================
Tail of the input pair        5 uA            Ntail, 8 fins at pbias
Each fold sink                5 uA            Nsink_a and Nsink_b at nsink
Each cascode and mirror leg   2.5 uA          fold sink less half the tail
Second stage                  5 uA            Nsink2 at nbias
Cascode gate replicas         2.5 uA each     Ncasn_src, Ncasp_snk
Sink gate line                5 uA            Nsink_src into Nsink_dio
Nforce                        vctl / R_V      the loop
Ncopy                         Nforce / 8      fin ratio 64 to 8
============================  ==============  ===============================

2.2 Levels
----------

The fold nodes sit one replica drop (2.5 uA in 48k, about 0.12 V) above
vss, and the PMOS mirror drains one drop (2.5 uA in 50k) below vdd. Because
the bias current is a threshold over a resistor, both drops hold over the
resistor spread. The input pair is rvt in weak inversion (0.3 uA a fin),
whose Vsg of 0.26 V to 0.33 V leaves about 0.13 V on the input devices at
vctl = 0 and 0.16 V on the tail at vctl = 0.2455 V at ss.

2.3 Output devices
------------------

Nforce is pmos_sram, l = 40 nm, 64 fins. At ss and 125 C the sram flavour
gives the highest ratio of on current at Vsg = 0.55 V to leakage at
Vsg = 0.1 V (1,840 against 880 for rvt, hand runs), and the leakage at
code 0 sets how close to vdd drive has to go. 64 fins carry 294 uA at
vctl = 0.30 V at ss with drive at 0.14 V.

2.4 Compensation
----------------

A 30 fF Miller capacitor in series with 15k runs from drive to x (the
first-stage output). The resistor moves the right-half-plane zero of the
capacitor out of the crossover. The loop gain rises with Nforce's
transconductance, so the full-scale step at ff is the least damped case.

2.5 Standby
-----------

With en low, nbias is cleared to vss, pbias is parked at vdd, drive, x, tail
and vcasp are pulled to vdd, and pgate, vcasn and nsink are cleared to vss. Every
amplifier node then sits at a rail, the output pair is off, and vbc falls
through Ndiode.

2.6 Matching
------------

The threshold sigma of the devices that set the offset is given below
(sigma_vt1 / sqrt(nfin l / 20 nm) with sigma_vt1 = 30 mV).

=====================  ==================  ===========
Devices                Size                Sigma (mV)
=====================  ==================  ===========
Nin_ctl, Nin_fb        8 fins, l = 40 nm   7.5
Nsink_a, Nsink_b       8 fins, l = 160 nm  3.8
Nmir_a, Nmir_b         4 fins, l = 80 nm   7.5
Ncas_a, Ncas_b         4 fins, l = 40 nm   10.6
=====================  ==================  ===========

3. Bench
========

benches/vtoi_sweep.sp runs vtoi alone, fed by the transistor bias cell with en
raised through the two-inverter driver. vctl is driven through 100 ohm and
carries 2 fF of wire. vbc and vbn carry 2 fF of wire each and the ring's
own four ring_cell instances and its replica, at band 8 and gain code 3
with en and run high, so every reference device of the ring sits on them.
The cells form a static chain from a held input behind 100 ohm, so nothing
oscillates. The deck runs the following analyses in turn:

1. The operating point at vctl = 0 with en high, then with en low, without
   rshunt.
2. A DC sweep of vctl from 0 to 0.30 V in steps of 120 uV (half a code).
3. A transient that holds codes 8, 512 and 1023 and steps each up by four
   codes with 20 ps edges.

The figures are defined in the table below. A code is 240 uV, and code 1023
is 0.2455 V.

=================  ==========================================================
Figure             Definition
=================  ==========================================================
err_codes          largest abs(vr - vctl) from code 0 to 1023, in codes
slope_err_pct      largest abs(slope - 1) from code 0 to 1023, in percent
slope_min          smallest slope from code 0 to 1023
slope_min_030      smallest slope from 0 to 0.30 V
e_fs_codes         vr - vctl at code 1023, in codes
e_top_codes        vr - vctl at 0.30 V, in codes
vr0_mv             vr at vctl = 0, en high
iring0_ua          supply current of the ring's cells and replica at code 0
ictl_*_ua          that supply current above its value at code 0, at code
                   512, 1023 and 0.30 V
ictl_lin_pct       ictl at code 1023 against twice ictl at code 512
ictl_slope_low_*   smallest and largest slope of ictl over four codes from
                   code 0 to 64, against its slope from code 64 to 512
idd_*              vtoi supply current
over_*_pct         overshoot of vr after the four-code step
settle_*_ns        time for vr to stay within 10% of the four-code step
=================  ==========================================================

Each slope is taken over four codes (eight sweep points), so that solver
noise does not dominate. The ictl figures check the current law at the
bottom of the range directly, because vr tracks vctl whether or not the
current into vbc does once any current other than that in R_V flows
through Nforce.

4. Results
==========

4.1 Transfer
------------

The transfer figures at each corner and at the two crossings are listed
below. The targets are err_codes <= 1 and slope_err_pct <= 10.

=========================  =====  =====  =====  ============  ============
Figure                     tt     ss     ff     ss at -40 C   ff at 125 C,
                                                              0.665 V
=========================  =====  =====  =====  ============  ============
err_codes                  0.17   1.79   0.03   0.13          0.99
slope_err_pct              1.2    10.6   0.2    0.5           10.6
slope_min_030              0.988  0.894  0.998  0.995         0.894
e_fs_codes                 -0.02  -0.45  -0.01  -0.07         -0.22
e_top_codes                -0.09  -1.41  -0.02  -0.58         -0.40
vr0_mv                     0.040  0.430  0.008  0.032         0.238
ictl0_codes                0.26   3.14   0.04   0.14          4.30
ictl_slope_low_min         1.06   1.05   1.04   0.97          1.05
ictl_slope_low_max         1.12   1.13   1.07   1.00          1.16
=========================  =====  =====  =====  ============  ============

At ss and at the ff hot crossing the targets are missed at the bottom of
the range only. At ss vr is 0.43 mV (1.79 codes) at code 0, and the slope
over codes 0 to 4 is 0.894, while the error from code 64 upward stays
within 0.9 codes. Section 5.6 gives the cause.

The ictl rows were added with the second attempt and come from the same
netlist. The current into the ring at code 0 is 3 to 4 codes at ss and at
the ff hot crossing, more than vr alone shows, because Ncopy's drain sits
at vbc (39 mV) while Nforce's sits at vr. Over codes 0 to 64 the ring
current rises 4% to 16% faster per code than in mid range at every corner
but ss at -40 C, which the reference devices of the ring add in weak
inversion.

4.2 Operating points
--------------------

The levels at vctl = 0 with en high and with en low are listed below. Both
operating points converge without rshunt at every corner and crossing.

=======================  =======  =======  =======
Level                    tt       ss       ff
=======================  =======  =======  =======
drive, en high (mV)      548      535      551
x, en high (mV)          385      361      412
vbc, en high (mV)        39.3     38.9     56.7
supply, en high (uA)     30.1     31.5     28.3
drive, en low (mV)       700      665      735
vr, en low (uV)          0.11     10.3     0.003
vbc, en low (mV)         0.65     1.74     4.24
supply, en low (nA)      1.9      64.7     0.36
=======================  =======  =======  =======

4.3 Step response
-----------------

The response of vr to a four-code step at the vctl pin is given below. No
step rings, and the largest overshoot is 9.3% at full scale at the ff hot
crossing.

=========================  =====  =====  =====  ============  ============
Figure                     tt     ss     ff     ss at -40 C   ff at 125 C,
                                                              0.665 V
=========================  =====  =====  =====  ============  ============
overshoot, code 512 (%)    0      0      0      0             0.3
overshoot, code 1023 (%)   0      0.0    3.0    0             9.3
settling, code 8 (ns)      12.3   16.5   7.4    9.2           16.5
settling, code 512 (ns)    0.65   1.29   0.41   0.59          0.89
settling, code 1023 (ns)   0.47   0.99   0.24   0.51          0.62
=========================  =====  =====  =====  ============  ============

Near code 0 Nforce is in weak inversion, its transconductance falls with the
current, and the loop slows in proportion, so the step at code 8 takes 7 to
17 ns.

Hand runs of the loop gain, with the loop opened at the gate of Nin_fb
(closed at DC through an inductor) and 12 fF on vbc, gave the margins
below.

===================  ==========  =====================  ================
Corner and code      Crossover   Phase margin (deg)     Gain margin (dB)
===================  ==========  =====================  ================
ff, code 1023        4.5 GHz     58                     10.9
ff, code 512         3.6 GHz     76                     12.3
tt, code 1023        0.89 GHz    88                     23.0
tt, code 512         0.63 GHz    92                     24.3
ss, code 1023        0.28 GHz    67                     12.8
===================  ==========  =====================  ================

4.4 Mismatch
------------

Hand runs of the DC sweep with a seeded threshold offset on every vtoi
device (seeds 1 to 30, sigma as in section 2.6) found no railed seed at tt
or ss. The offset is large, with an rms of 83 codes (20 mV) at tt and 77
codes at ss, and the worst seed (17) sits 229 codes low at tt. A seed with
a negative offset has a dead zone of that size at the bottom, which was the
case for 17 of 30 seeds at tt and 14 of 30 at ss. Section 5.8 gives the
status.

4.5 Current law and power
-------------------------

A hand run of vtoi without the ring load compared 8 times Ncopy's current
with Nforce's. The ratio is 0.93 to 0.98 at code 10, 0.98 at code 512,
0.99 at code 1023 and 1.005 to 1.015 at 0.30 V over the three corners.
Ncopy's drain sits at vbc (0.09 V to 0.28 V) while Nforce's sits at vr, so
the drain voltages differ most at low codes. The controlled current of one
ring cell (ictl) is 7.2 uA at code 1023 at tt, and it rises 4.6% less than
linearly from code 512 to 1023 (3.8% at ff, 5.8% at ss).

The supply current is listed below. At full scale it is almost all the
forced current and its copy.

==========================  =====  =====  =====
Supply current (uA)         tt     ss     ff
==========================  =====  =====  =====
code 0                      30.1   31.5   28.3
code 1023                   259.6  300.7  228.0
0.30 V                      310.9  360.9  272.6
==========================  =====  =====  =====

At tt the block draws 21 uW at code 0 and 182 uW at code 1023.

4.6 CPU time
------------

Each run of the bench takes 17 to 22 s of CPU, of which the transient is
the larger part.

5. Design failures
==================

5.1 Output held below vdd
-------------------------

In the first cut drive was pulled up only through the input pair, so it
could not rise above the amplifier's tail and Nforce conducted at code 0
(vr of 42 mV to 46 mV at ss and ff). A second stage whose PMOS pulls drive
to vdd was added, so Nforce turns off.

5.2 Plain two-stage amplifier
-----------------------------

A PMOS pair with an NMOS mirror load followed by a common source reached a
DC gain of only about 130 at ss. The mirror had to sit at one slvt Vgs
(0.10 V at ss) to leave the inputs room at vctl = 0, and at that drain
voltage the mirror devices had little output resistance (gm/gds of about 13
at 125 C). err_codes was 9 at ss. The first stage became a folded cascode,
whose gain node sits near vdd - 0.3 V while the input drains stay at 0.13 V.

5.3 Triode cascode in the PMOS mirror
-------------------------------------

With four-fin mirror devices and a 60k replica drop, the output cascode of
the PMOS mirror was left with 0.06 V and the first-stage gain fell to 35 to
60 at ss. The mirror devices were made denser (two fins), so pgate sits
lower and each cascode keeps 0.12 V to 0.18 V. The common source was sized
to the same current density, so x sits at the level of pgate.

5.4 Leakage of the output device
--------------------------------

With lvt and then rvt output devices, leakage at ss and 125 C kept vr at
0.6 mV to 2.4 mV at code 0, because the second stage leaves saturation
before drive reaches vdd. In the same amplifier the sram flavour lowered vr
at code 0 at ss from 0.57 mV (rvt) to 0.46 mV, and the later changes to
0.30 mV.

5.5 Standby operating point at ff
---------------------------------

The operating point with en low did not converge at ff (-40 C). The tail,
fold, mirror and gain nodes were held only by devices that were all off.
Each node now has a switch to a rail (item 2.5). The switches on x and
pgate are sram, because the leakage of lvt switches at ss and 125 C shifted
the first stage by about 0.2 codes.

5.6 Code 0 and the top at ss
----------------------------

At ss and 125 C the subthreshold slope of the output device is about
90 mV a decade, so drive must come within about 0.1 V of vdd before
Nforce carries less than a code's current. There Ncs leaves saturation and
the gain of the second stage falls from about 20 to 3, and vr settles at
0.43 mV at code 0. At the top the tail loses headroom and Nsink2 runs at
0.14 V to 0.17 V. A tail of lower current density moved the error at code
1023 from -1.15 to -0.84 codes in the earlier sizing. A larger or smaller
systematic offset trades the two ends against each other and does not meet
both targets, as the hand runs below of the present sizing show.

==============================  ==========  ===============
Common source against sink      err_codes   slope_err_pct
==============================  ==========  ===============
4 fins, 5 uA (chosen)           1.79        10.6
7 fins, 7.5 uA                  1.27        13.5
9 fins, 10 uA                   1.39        12.7
==============================  ==========  ===============

The slope sets the tuning gain at low codes, while any real die carries an
offset of tens of codes (section 4.4), so the sizing with the better slope
was kept. Meeting both needs more first-stage gain at 125 C than the folded
cascode gives (about 100), because any second stage moves x by tens of
millivolts between code 0 and code 1023.

5.7 Class-AB second stage
-------------------------

A class-AB second stage was tried and not kept. A floating pair (slvt, with
replica stacks) sat in each leg of the PMOS mirror, and Ncs and an NMOS
output device took their gates from the two ends of the pair, so the pull
down turned off as drive rose. At ss it gave err_codes 1.11 and
slope_err_pct 9.4. Its balance rested on the match between the slvt pair
and the lvt output devices over temperature, and the crossings showed it.
At ff, 125 C and 0.665 V vr sat 3.4 codes above vctl at code 0, at ss and
-40 C the four-code step at code 1023 overshot by 33%, and the standby
current at ss rose to 99 nA through the slvt pair.

5.8 First stage railed under mismatch
-------------------------------------

With a seeded threshold offset on every device (sigma as in section 2.6),
hand runs of the DC sweep at tt over seeds 1 to 10 railed the first stage
of the earlier sizing in seeds 2, 6 and 10 (vr held at 309, 252 and 213 mV
whatever vctl was). Its fold sinks were two fins at l = 40 nm (15 mV sigma)
at 5 uA each, and its mirror two fins at l = 40 nm, while the input pair
can steer only 2.5 uA, so a sink or mirror offset of about 2 sigma left no
stable state near balance. The sinks were moved to their own gate line at
8 fins and l = 160 nm and the mirror to 4 fins at l = 80 nm. No seed of 30
then railed at tt or ss. The cost at ss was 0.5 codes of err_codes at
code 0 (1.26 before).

A version sized further for matching was built and not kept. It had 64-fin
input devices, fold sinks of 24 fins at l = 160 nm at 7.5 uA, a 10 uA tail,
and a mirror and common source at l = 160 nm. Over 12 seeds at tt the worst
offset was 45 codes, and the nominal sweep met both targets at every corner
and crossing except slope_err_pct at ff, 125 C and 0.665 V (11.2). The
larger fold and mirror capacitances and the doubled input transconductance
broke the compensation, however. vr oscillated at 47 mV peak to peak at
code 512 at tt, and loop-gain hand runs of the variants showed a second
crossover near 10 GHz at ff that a larger Miller capacitor did not remove.

5.9 Dead zone under mismatch (open)
-----------------------------------

The offset of the present sizing is about 20 mV rms (section 4.4), and
every negative offset leaves a dead zone at the bottom, because Nforce
stays off until vctl exceeds the offset. Larger input and mirror devices
need the compensation reworked first (section 5.8). Removing the dead zone
altogether needs a small standing current in Nforce with a matching 1:8
sink on vbc, which would end the full turn-off at code 0 that this design
keeps.

Section 6 records the second attempt at this item. The dead zone is still
open, and the cause is set out in sections 5.10 and 6.5.

5.10 Standing current drawn from vr
-----------------------------------

A sink on vr (32 fins at l = 160 nm on nbias, about 20 uA when saturated)
with a 1:8 sink on vbc (4 fins) was meant to keep Nforce conducting at code
0. At code 0 vr is 0 V, so the sink on vr has no drain voltage and carries
nothing. Below about 0.1 V it works in triode as a conductance beside R_V,
while the sink on vbc takes its whole share. The slope of the ring current
then stays under half its mid-range value up to code 63 at ss and code 74
to 75 at tt and ff, and at code 96 at ss the ring current is 34 codes'
worth (ictl_slope_low_min 0.024, 0.0014 and 0.00005 at ss, tt and ff). vr
itself met the targets better than attempt 1 at ss (err_codes 1.68,
slope_err_pct 9.6), which is why the ictl figures were added to the bench.
The sinks were removed, and section 6.2 gives the form of the standing
current that was kept.

5.11 Larger common source
-------------------------

Ncs at 20 fins and l = 160 nm with Nsink2 at 3 fins (7.5 uA) met
slope_err_pct at ss (9.6) with err_codes 1.77. With the 30 fF and 15k
compensation vr oscillated at ff (phase margin -19 degrees at code 1023).
The larger gate of Ncs on x is the likely cause. A 75 fF capacitor with 6k
restored margins of 53 to 80 degrees, but the steps at codes 512 and 1023
settled 1.6 to 2.5 times slower and the gain margin at the ff hot crossing
fell from 14.3 dB to 6.5 dB. The sizing was not kept.

5.12 Copy mismatch at the standing current
------------------------------------------

With the cascoded output of section 6.2 and the sinks at l = 160 nm (6 to
17 uA at code 0), the mismatch hand runs gave dead zones in the ring
current of 10 to 45 codes in seeds whose input offset was small or positive
(seeds 7, 8 and 9 at tt). A weak Ncopy leaves the copy sink more than its
share, and the difference must be made up by the code current before any of
it reaches vbc, so the dead zone scales with the standing current. The
sinks were moved from l = 160 nm to l = 320 nm, which halves the standing
current and lowers their mismatch, and those seeds fell to 1.5 to 26 codes.
The error at ss rose from 0.81 to 0.90 codes.

6. Second attempt
=================

6.1 Aim
-------

What must be zero at code 0 is the current into R_V, and with it the
current into vbc, not the current in Nforce. A standing current in Nforce
that is taken out before R_V, and again 1:8 before Ndiode, keeps the output
device conducting, so drive need not come within 0.1 V of vdd at ss and the
amplifier keeps its gain and speed at code 0. A full turn-off of Nforce
(section 5.6) cannot give that at ss and 125 C. The first form of the
standing current failed (section 5.10), and the form below was kept.

6.2 Output stage
----------------

Nforce and Ncopy drain into local nodes (force and copy), and each feeds
its load through a PMOS cascode whose gate is at vss. A sink on each of
those nodes takes the standing current from nbias, 1:8 like the output
pair. At code 0 the cascodes are off, and force and copy sit at 6 mV to
113 mV, each set by the ratio of an output device to its sink. The sinks
then work in triode, but at equal drain voltage, so they still match. At
0.30 V the cascode needs force at 0.42 V at ss, which leaves Nforce 0.25 V,
so Nforce was widened from 64 to 96 fins. The devices that changed from
attempt 1 are listed below.

============  ======================  ==========================================
Device        Size                    Role
============  ======================  ==========================================
Nforce        sram, 96 fins, 40 nm    drives force, 0.31 mA at 0.30 V at ss
Nforce_cas    lvt, 64 fins, 20 nm     passes the R_V current from force to vr
Nstand        lvt, 32 fins, 320 nm    standing current on force
Ncopy         sram, 12 fins, 40 nm    1:8 copy of Nforce
Ncopy_cas     lvt, 8 fins, 20 nm      1:8 copy of Nforce_cas, into vbc
Nstand_copy   lvt, 4 fins, 320 nm     1:8 copy of Nstand
Ncs_fine      lvt, 1 fin, 160 nm      sets the systematic offset
Ccomp, Rzero  60 fF, 13.5k            were 30 fF and 15k
============  ======================  ==========================================

The standing current at code 0 follows from how far drive sits below vdd,
and it is given in the table below with the level of force (hand operating
points).

=====================  =====  =====  =====  ============  ============
Level at code 0        tt     ss     ff     ss at -40 C   ff at 125 C,
                                                          0.665 V
=====================  =====  =====  =====  ============  ============
Nforce current (uA)    5.7    3.8    9.0    14.5          0.94
force (mV)             31     22     59     113           6.4
=====================  =====  =====  =====  ============  ============

With en low, nbias is cleared, so both sinks are off, drive is at vdd, and
force and copy fall to vss through the cascodes. The operating point with
en low converges without rshunt at every corner and crossing.

6.3 Transfer and step response
------------------------------

The sweep figures of the second attempt from ``signoff sim`` are listed
below. Every target is met at every corner and crossing.

=========================  =====  =====  =====  ============  ============
Figure                     tt     ss     ff     ss at -40 C   ff at 125 C,
                                                              0.665 V
=========================  =====  =====  =====  ============  ============
err_codes                  0.06   0.90   0.02   0.10          0.43
slope_err_pct              0.2    4.1    0.02   0.07          5.1
slope_min_030              0.998  0.959  1.000  0.995         0.949
e_fs_codes                 -0.06  -0.57  -0.02  -0.10         -0.37
e_top_codes                -0.13  -1.41  -0.03  -0.61         -0.55
vr0_mv                     0.015  0.217  0.002  0.016         0.104
ictl0_codes                0.10   1.51   0.01   0.05          3.39
ictl_slope_low_min         1.00   0.66   1.04   0.95          0.74
ictl_slope_low_max         1.13   1.20   1.10   1.01          1.22
ictl_lin_pct               -5.8   -6.7   -5.4   -3.1          -7.7
overshoot, code 1023 (%)   0      0      4.0    0             9.5
settling, code 8 (ns)      5.5    16.0   2.9    3.6           16.4
settling, code 512 (ns)    1.07   2.05   0.70   0.96          1.44
settling, code 1023 (ns)   0.78   1.61   0.46   0.83          0.96
=========================  =====  =====  =====  ============  ============

Against attempt 1 (section 4.1) the error at ss fell from 1.79 to 0.90
codes and the slope error from 10.6% to 4.1%, and the current into the
ring at code 0 from 3.1 to 1.5 codes at ss. At ss the ring current also
rises more slowly than in mid range over the first codes
(ictl_slope_low_min 0.66), so the current law there stays off by about a
code and a half. The step at code 8
settles two to three times faster at tt, ff and ss at -40 C, but not at
125 C, where the standing current is only 1 uA to 4 uA. The steps at codes
512 and 1023 settle 1.6 to 1.9 times slower, because of the larger Miller
capacitor. No step overshoots at code 512.

The levels with en high and en low at code 0 are listed below.

=======================  =======  =======  =======
Level                    tt       ss       ff
=======================  =======  =======  =======
drive, en high (mV)      421      470      404
vbc, en high (mV)        16.2     14.1     29.9
supply, en high (uA)     36.3     35.2     38.3
vr, en low (uV)          0.16     15.3     0.004
vbc, en low (mV)         0.75     2.49     4.21
supply, en low (nA)      1.9      70.4     0.36
=======================  =======  =======  =======

6.4 Stability
-------------

Loop-gain hand runs (loop opened at the gate of Nin_fb and closed at DC
through an inductor, five cells' reference load on vbc) gave the margins
below.

=====================  ===========  ==========  ===========
Corner and vctl        Crossover    Phase       Gain
                                    margin      margin
=====================  ===========  ==========  ===========
tt, code 1023          0.56 GHz     92 deg      21.1 dB
ss, code 1023          0.17 GHz     66 deg      10.8 dB
ss, 0.30 V             0.13 GHz     70 deg      12.2 dB
ff, code 1023          3.98 GHz     56 deg      8.4 dB
ff, 0.30 V             3.76 GHz     55 deg      9.3 dB
ss at -40 C, 1023      0.60 GHz     101 deg     20.6 dB
ff at 125 C, 1023      0.27 GHz     57 deg      10.6 dB
ss, code 8             11 MHz       89 deg      32.0 dB
=====================  ===========  ==========  ===========

With the 30 fF and 15k of attempt 1 the cascoded output had 45 degrees and
7.4 dB at ff, code 1023, and the four-code step overshot by 19% at ff and
22% at the ff hot crossing. Rzero trades ff against the ff hot crossing.
With 45 fF, 10k gave 70 degrees at ff (0.30 V) and 21 degrees at ff hot
(code 1023), and 15k gave 47 and 56 degrees. 60 fF with 13.5k was kept.

6.5 Mismatch
------------

Hand runs of the DC sweep gave every vtoi device a seeded threshold offset
(delvtrand drawn with sigma 30 mV / sqrt(nfin l / 20 nm), seeds 1 to 10).
The offset is vr - vctl at code 512. The dead zone is the value of vctl, in
codes, below which the slope of vr (or of ictl) over four codes stays under
half its mid-range value. The results are listed below, with the sink of
section 5.10 for comparison.

====================================  ===========  ===========  ===========
Figure                                Attempt 1    Sink on vr   Attempt 2
                                      tt / ss      tt / ss      tt / ss
====================================  ===========  ===========  ===========
rms offset (mV)                       13.1 / 12.7  13.1 / 12.7  13.1 / 12.8
largest offset (mV)                   29.2 / 28.0  29.2 / 28.0  29.2 / 27.8
most negative offset (mV)             -24.2/-24.5  -24.2/-24.5  -24.2/-24.6
seeds with a dead zone in ictl        5 / 7        9 / 9        7 / 8
worst dead zone in vr (codes)         98.5 / 97.5  98.5 / 98.0  98.5 / 99.0
worst dead zone in ictl (codes)       98.5 / 97.5  194.5 / 180  97.5 / 101
====================================  ===========  ===========  ===========

The same runs of the second attempt at the two crossings are listed below.

====================================  ============  ============
Figure                                ss at -40 C   ff at 125 C,
                                                    0.665 V
====================================  ============  ============
rms offset (mV)                       12.8          13.4
largest offset (mV)                   28.8          27.7
most negative offset (mV)             -23.5         -26.2
seeds with a dead zone in ictl        7 of 10       5 of 10
worst dead zone in vr (codes)         95.0          106.0
worst dead zone in ictl (codes)       93.0          107.0
====================================  ============  ============

The worst dead zone is seed 10's in every column, and no seed railed the
first stage. The second attempt adds dead zones of 1.5 to 26 codes in the
ring current of seeds with small offsets (section 5.12), and leaves the
worst case as it was.

A negative input offset asks for vr below vss at the bottom of the range.
R_V returns to vss, so its current cannot go below zero, and no standing
current changes that. The dead zone can only be removed by an input offset
under one code, which needs a trim, or by a deliberate positive offset
larger than the spread, which leaves a floor instead.

6.6 Sizing runs
---------------

The nominal hand runs at ss that change attempt 1 in the devices named are
listed below.

============================================  =========  =============  ===========
Change                                        err_codes  slope_err_pct  e_top_codes
============================================  =========  =============  ===========
none (attempt 1)                              1.79       10.6           -1.41
sink on vr and 1:8 sink on vbc (5.10)         1.68       9.6            -1.62
Nforce and Ncopy at l = 60 nm, 96 and 12      1.81       10.8           -1.22
Nforce and Ncopy at l = 80 nm, 128 and 16     1.83       10.9           -1.15
all four cascodes and replicas at 80 nm       2.23       11.1           -2.05
Ncs 8 fins, l = 80 nm, Nsink2 2 fins          1.38       11.9           -1.91
Ncs 6 fins, l = 80 nm, Nsink2 2 fins          2.41       8.4            -0.27
Ncs 10 fins, l = 80 nm, Nsink2 3 fins         2.01       9.2            -0.84
Ncs 12 fins, l = 80 nm, Nsink2 3 fins         1.38       11.9           -1.90
Ncs 16 fins, l = 160 nm, Nsink2 3 fins        2.60       7.8            0.08
Ncs 20 fins, l = 160 nm, Nsink2 3 fins        1.77       9.6            -1.15
Ncs 22 fins, l = 160 nm, Nsink2 3 fins        1.45       11.1           -1.70
============================================  =========  =============  ===========

The runs of the cascoded output of section 6.2 at the sizes named are
listed below.

============================================  =========  =============  ===========
Output stage                                  err_codes  slope_err_pct  e_top_codes
============================================  =========  =============  ===========
Nforce 64 fins, sinks at 160 nm               1.01       3.2            -2.09
Nforce 96 fins, sinks at 160 nm               1.07       3.2            -1.05
Nforce 128 fins, sinks at 160 nm              1.12       3.2            -0.80
Nforce 96 fins, Ncs 5 fins                    1.37       7.2            -2.41
Nforce 96 fins, Ncs_fine, sinks at 160 nm     0.81       3.8            -1.46
Nforce 96 fins, Ncs_fine, sinks at 320 nm     0.90       4.1            -1.41
============================================  =========  =============  ===========

With a longer Nforce in attempt 1, drive stayed at 0.536 V to 0.538 V at
code 0, so the error there was set by the gain of the amplifier rather than
by the leakage of Nforce. Longer cascodes lowered the gain at ss. In
attempt 1 the error changed by 1.85 codes or more from code 0 to 1023 in
every sizing of the second stage, so err_codes could not come under 1 at
ss. The cascoded output cut that change to 1.25 to 1.5 codes.

6.7 Power and CPU time
----------------------

The supply current of the second attempt is listed below. The standing
current adds 4 uA to 10 uA at code 0 at tt, ss and ff, and the sinks add
13 uA to 15 uA at code 1023.

==========================  =====  =====  =====
Supply current (uA)         tt     ss     ff
==========================  =====  =====  =====
code 0                      36.3   35.2   38.3
code 1023                   273.9  315.9  241.2
0.30 V                      325.2  376.4  285.7
==========================  =====  =====  =====

At tt the block draws 25 uW at code 0 and 192 uW at code 1023. Each
``signoff sim`` run of the bench took 12 s to 16 s of CPU, and a hand run of
the DC sweep alone 2 s to 5 s.

6.8 Shorter Ndiode and the new bias
-----------------------------------

Ndiode went from 34 fins at 40 nm to 20 fins at 20 nm. The ring's
reference devices on vbc are 80 nm long, and the shorter diode makes the
ring's controlled current rise slightly faster than vctl, which offsets
the curvature of the ring's frequency against its current (ring notes
6.16 and 8.4). The current span of the ring is unchanged. The bias cell's
Nref went from 64 fins to 8, with Rset from 12k to 16.5k (ring note 6.18),
which changes vbn and vbp at ss and ff. Only the copy side sees Ndiode,
so vr is unchanged by it. The vtoi_sweep figures with both changes
(``signoff sim signoff/dev_ring4.toml vtoi_sweep``, runs r4_vtoi_tt, _ss
and _ff in build/osc4) are listed below against the same bench on the
netlists before both changes (runs j_vtoi_tt, _ss and _ff).

==============================  ======  ======  ======
Figure                          tt      ss      ff
==============================  ======  ======  ======
err_codes, before               0.062   0.904   0.016
err_codes, now                  0.062   0.944   0.016
slope_err_pct, before           0.20    4.06    0.016
slope_err_pct, now              0.20    4.35    0.016
supply at code 1023 (uA), now   272.7   319.7   237.2
==============================  ======  ======  ======

Both rows stay met at every corner, err_codes at ss by 0.06 codes. The
vbc load of the deck still models the first reference sizing, so its
ictl figures do not describe the present ring.

6.9 A larger first stage against noise
--------------------------------------

The first stage's input noise moves the controlled current of every cell.
At ss it gives as much of the shared noise on the cells' gate_base as the
bias, 8.1 nV/√Hz at 10 MHz (noise run f_ss). Run a2_ss of the noise budget ran the first stage at four
bias units (every device of the folded cascode four times wider), with
Ccomp at 240 fF and Rzero at 3.4k. The ring's ISF transient then showed a
slow oscillation of the control path: gate_base swung from 0.320 to
0.398 V with a period near 10 ns. Rzero below the second stage's 1/gm most
likely put the compensation zero in the right half plane. The change was
not kept. A larger first stage needs its own stability runs (section 6.4)
at every corner before it can be tried again.
