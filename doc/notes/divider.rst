=========================
Divider and buffer notes
=========================

1. Dynamic counter flops at the fast cold corner
================================================

The first divcnt used C2MOS flops with the reset device on the slave output.
With the clock parked low in reset, every slave had one stack node held only
by two off devices. At ff (0.735 V, -40 C) the operating point of the whole
divider returned NaN on every node and the transient never started, although
divcnt alone and a flat copy of div2 and divcnt converged. Shunting those
stack nodes with 1 GOhm made it converge, which located the fault. The flops
are now pass-gate master-slave flops whose reset pulls the slave storage node
high. In reset no node is left floating, and the same deck converges at every
corner with no simulator option.

2. Output buffer duty cycle under mismatch
==========================================

With an output stage of 10 fins per side the clock output ran at 48.6% duty
at ss and 5 GHz, because the weaker PMOS at ss delays the rising edge into
the 12-fin load. The output PMOS was raised to 12 fins. A hand run of 30
threshold-mismatch seeds at ss (delvtrand with sigma 30 mV / sqrt(nfin) on
every outbuf device) then gave a worst duty of 46.1%, only 0.1% inside the
limit. The input inverters contributed most of it, because the latch and the
next stage see their drive imbalance even though the feedback resistor
removes their offset. The input inverters were raised to 6 fins, the latch
to 3, the first driver stage to 4 and the coupling capacitors to 15 fF. The
same 30 seeds then gave 47.6% to 51.1% (worst error 2.4%). This hand run is
not the sign-off mismatch bench.

3. Divider bench
================

The divider bench (``flotik/divbench.py``, signoff bench div) measures how
fast the divider chain counts and compares it with the ring's own top
frequency at the same corner.

The ring top comes from one run of the osc bench's deck (transistor bias,
DAC, loop filter, vtoi, ring and both outbuf instances) with band 15, DAC
code 1023 and gain code 3 held from the start and run rising at 0.1 ns.
The run lasts 4.2 ns, and the frequency is taken over the last three cycles
once the period (0.2%), vload and vbc have settled by the osc bench's test.

The divider runs drive the divider feed as pll.sp wires it: the outbuf,
div2 and divcnt, with 2 fF on divclk and 1 fF on half. The ring is a
differential sine at the step's frequency, high at vdd and 0.3 V below
(the replica's low level), behind 100 ohm and 1 fF on each side. run is
held high behind 100 ohm, m3 to m0 come from 100 ohm sources with 20 ps
edges, and rstb comes from a 100 ohm source with 20 ps edges through two
4-fin inverters. div and divb each carry 1 fF and a 4-fin NMOS gate, the
load of the detector's input pair.

One transient is run for each frequency step. It takes N = 10, 12, ..., 20
in turn. rstb is held low for 0.2 ns while the modulus pins move, then
released, and each of the first two output periods, from the first rising
edge of div after the release, must hold exactly N input periods (within
0.4 of an input period, counted on the source's phase). The sweep starts at
6.0 GHz and rises in steps of 0.75 GHz until a step miscounts at some N or
a step reaches the ring top. If 6.0 GHz miscounts, it falls by the same
step down to 2.5 GHz. The bench prints the figures below.

======================  ======================================================
Figure                  Meaning
======================  ======================================================
div.fmax_ghz            highest step at which every N counted
div.ftop_ghz            ring top frequency
div.top_margin_pct      (fmax / ftop - 1) x 100
div.sweep_miscounted    1 if the sweep ended on a miscount, 0 if at the ring top
div.cpu_s               CPU time of every run
======================  ======================================================

When sweep_miscounted is 0 the chain was not driven past the first step at
or above the ring top, so fmax_ghz and top_margin_pct are lower bounds.

The results of ``signoff sim signoff/flotik.toml div --corner C`` on the
schematic are given below. The machine carried seven or eight other
simulations during every run.

===================  ======  ======  ======
Figure               tt      ss      ff
===================  ======  ======  ======
ring top (GHz)       7.003   6.529   7.409
fmax (GHz)           7.50    6.75    7.50
top margin (%)       7.10    3.38    1.23
steps run            3       2       3
sweep miscounted     0       0       0
CPU (s)              116.0   80.8    173.5
===================  ======  ======  ======

Hand runs with the ceiling raised (``python3 -m flotik.divbench --corner C
--reach R``, folders build/div/reach_tt, reach_ss and reach_ff) show how far
the chain counts. At ss it first missed at 9.00 GHz, where the first period
at N = 14 held 13.34 input periods because its first edge came late, so the
chain counts to 8.25 GHz, 26.4% over the ring top. At tt (reach 1.6) and ff
(reach 1.5) it counted every step to 11.25 GHz, 60.7% and 51.8% over the
ring top.

The same bench checking three output periods in place of two gave the same
figures and took 157.0, 101.5 and 231.3 s of CPU. In its tt run every
third period equalled the second.

4. First divider period after a release with the clock high
============================================================

The first bench run at tt (``python3 -m flotik.divbench --corner tt``,
folder build/div/tt, steps of 0.5 GHz, three periods) counted 17.06 input
periods in the first output period at N = 18 and 6.5 GHz. rstb had been
released 58 ps after a rising edge of divclk, while the clock was still
high. At four other N and steps the first period fell 0.11 to 0.37 input
periods short, with its first edge late.

div2 held only qb high in reset. The master output x was then low, so y
stayed precharged through the high phase, and a release while divclk was
high let the slave pull qb low at once. half rose at the release, out of
step with the clock, and the counter lost one input period. Reset now also
cuts the pull-down of x (Nrxn) and holds x high (Nrxp), so y is discharged
whenever divclk is high in reset and nothing moves until the next low
phase. The first toggle is the first rising edge of divclk after a low
phase that follows the release. The same step then counted every N exactly
(build/div/fix1_tt), as did every step of section 3. A release with divclk
parked low, which is the standby exit's order, behaves as before: x falls
after the release and the first rising edge of divclk is the first toggle.
A hand deck of the divider alone at N = 20 (clock through two inverters,
rstb released 1 ns before a 5 GHz clock starts, folders build/div/park)
gave the first div edge on the first rising clock edge and two periods of
exactly 20 edges at tt, ss and ff, with the clock parked low and with it
parked high.

5. Gate bench operating point with the reset devices
====================================================

With Nrxn and Nrxp in div2, the gate bench's operating point at ff failed
through gmin and source stepping and then in the transient operating
point (clean-clone sign-off run of commit 40fabe0), while the same deck
with the earlier div2 met both gate rows. The bench tied the divider's
rstb to its supply, so at the operating point the divide-by-two's dynamic
nodes had no defined state. The bench now drives rstb through its pin
driver as the logic does, low at the operating point and rising 0.5 ns
ahead of run, falling with run. The gate rows are then met at ff (49.03%,
0 edge errors) and tt (49.00%, 0 edge errors).

The divider bench's ring-top run also failed in that sign-off run,
because the osc bench's deck now takes the gain code from each segment.
It passes the gain code in its segment, and met div_fmax and div_top at
ff (8.25 GHz, 8.93%) by signoff sim.
