.. ===========================================================================
.. bias.rst  Bias cell design, branches, drift and start-up
.. ===========================================================================

==========================
Bias
==========================

1. Design
=========

The bias cell makes two gate lines from one core. vbp is the gate line of
the DAC and of the pump, which share it because the pump is ratio-locked to
the DAC. vbn biases the ring's fixed-part references, the replica amplifier
and vtoi. Each line has a branch of its own, so a step on one line does not
reach the core or the other line.

The core is a threshold-referenced loop. Rset carries the Vgs of Nref,
and Npdiode carries the Rset current, which holds within a few per cent
over temperature (section 5.2). The core's diode node drives only the
copies of the branches and carries a 2 pF hold capacitor.

The vbn branch is a PMOS copy of the core into an NMOS diode of 16 fins
at 40 uA, the same current density as before. Its 1 mS against a small
hold capacitor (1 pF) settles vbn quickly after the ring's own coupling.

The vbp branch is a regulated diode. Nrep, the DAC's reference device at
110 units, has its drain on x, where Nsinkx draws a 20 uA copy of the core.
x drives the source follower Nvbp, which holds vbp with its own 1/gm at
160 uA. A step of gate charge on vbp is then taken up by the follower in
a few ns, and the loop through Nrep sets only the DC level. Cx sets the
loop's dominant pole, because vbp itself carries the DAC's gate net.
Nrep has 10% more fins than the diode it replaces, because its drain sits
0.15 V below vdd and not at its gate.

en low holds core, x and vbp at vdd and clears bnode and mid. The core
starts through Nkick, fed from en through 500k and switched off by
Nkickoff once the loop runs. Standby keeps en high, so the bias stays on
in standby.

2. Ports and levels
===================

The ports are those of the earlier cell. The levels in the table below are
from DC runs of the cell at each corner with the load copies of
benches/bias_quick.sp (one DAC unit at 0.35 V of drain).

.. list-table::
   :header-rows: 1

   * - port
     - function
     - tt
     - ss
     - ff
   * - vbp
     - DAC and pump gate line
     - 0.379 V
     - 0.354 V
     - 0.410 V
   * - vbn
     - ring references, replica, vtoi
     - 0.321 V
     - 0.332 V
     - 0.311 V
   * - DAC unit on vbp
     -
     - 193 nA
     - 222 nA
     - 170 nA
   * - supply current
     -
     - 264 uA
     - 297 uA
     - 230 uA

vdd and vss are the supply, and en turns the bias on when high. The DAC unit
current is within 1% of the earlier cell's at tt and ss and 4% higher at
ff, and the supply power of 0.19 mW at tt is inside the 0.3 mW budget.

3. Benches
==========

3.1 Start-up bench
------------------

benches/bias_start.sp (bench bias, row bias_start) runs two copies of the
bias with its next stages side by side, wired as in pll.sp: DAC at code
512, pump at one unit, vtoi, and the ring with run low. One copy's supply
ramps from 0 to vdd in 1 ns and the other's in 1 us. Each supply has 10
ohm of output impedance, and en and the pin drivers (100 ohm and two
inverters) rise with the supply. A DAC unit on vbp and a fixed-part
reference of a ring cell on vbn are the load copies. start_ns is the
latest time, after the end of its ramp, at which either copy of either
supply leaves the 5% band around its mean over the last 50 ns.

3.2 DAC step run
----------------

``python3 -m flotik.biasbench step --corner C --folder build/bias/RUN`` runs
the analog loop of pll.sp (bias, dac, cp at kp = 0, lpf, vtoi, ring and
buffers, the divider in reset) at band 11 and gain code 3. run rises at
0.2 ns, the DAC pins step at 10 ns through the pin drivers, and a second
run holds the final code from the start. The ring's frequency over the 2 ns
on either side of 30 ns, and the bias and control lines at 30 ns, are
compared between the two runs, so that the ring's own start from standby
cancels.

4. Results
==========

The step runs were made on the cell of section 1 (commit 7020afc). Each
figure below is the stepped run minus the held run, 20 ns after the step,
from the schematic. The ring's figure is its frequency over the 2 ns on either side
of that time, at band 11 and gain code 3.

.. list-table::
   :header-rows: 1

   * - corner, step (run)
     - ring (ppm)
     - vbn (uV)
     - vbp (uV)
     - DAC gate net (uV)
     - vctl (uV)
   * - tt, 0 to 512 (s3_tt)
     - +3.7
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - tt, 0 to 1023 (s3_tt)
     - -6.8
     - 0.0
     - 0.0
     - 0.0
     - -0.1
   * - tt, 511 to 512 (s3_tt)
     - +0.8
     - 0.0
     - 0.0
     - 0.0
     - +0.1
   * - ss, 0 to 512 (s2_ss)
     - +25.6
     - +0.1
     - +3.2
     - -8.8
     - +15.9
   * - ss, 0 to 1023 (s3_ss)
     - +22.8
     - +0.1
     - +2.0
     - -3.3
     - +13.5
   * - ss, 511 to 512 (s3_ss)
     - +62.9
     - 0.0
     - +6.4
     - -17.3
     - +31.4
   * - ff, 0 to 512 (s2_ff)
     - +2.8
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - ff, 0 to 1023 (s3_ff)
     - +29.2
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - ff, 511 to 512 (s3_ff)
     - +14.5
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - ss, 0 to 512, earlier cell (s0old_ss)
     - +1605
     - +549
     - -631
     - -716
     - +836

vbn moves by at most 0.1 uV at every corner and step. A DC run of one
ring cell (band 11, gain code 3) gives 11, 7 and 18 ppm of tail current per
microvolt of vbn at tt, ss and ff, so vbn's share of each figure is under
2 ppm. The ring side is met at tt. At ff every bias and control line is
within 0.1 uV and vbc within 1.8 uV, and the 29 ppm left after the step to
1023 is the ring's own settling after the change of its tail current. At
ss the rest follows the DAC's gate net, which section 5.1 explains.

The start-up bench gave the figures in the table below (signoff sim runs
in build/signoff/flotik.sim.bias, with five to nine other simulations on
the machine).

.. list-table::
   :header-rows: 1

   * - corner
     - vbp copy, 1 ns ramp (ns)
     - vbn copy, 1 ns ramp (ns)
     - 1 us ramp (ns)
     - start_ns
     - CPU (s)
   * - tt
     - 129.4
     - 126.5
     - 0
     - 129.4
     - 29
   * - ss
     - 135.7
     - 132.3
     - 0
     - 135.7
     - 27
   * - ff
     - 119.2
     - 117.3
     - 0
     - 119.2
     - 25

Both copies on the 1 us ramp are inside their 5% band before the ramp ends,
so the core and both branches start while the supply rises. At ff the
1 ns ramp stopped on trap with a time step too small near 0.3 V of supply,
so the deck integrates with gear.

vtoi_sweep on this cell gave 0.06, 0.94 and 0.02 codes (vtoi_track) and
0.20%, 4.35% and 0.02% (vtoi_slope) at tt, ss and ff, as on the earlier
cell (0.94 codes and 4.35% at ss).

5. Design notes
===============

5.1 vbp and vbn on the core's diode
-----------------------------------

In the earlier cell vbp was the core's own diode node. The DAC's gate net
joined it through its pass device, the pump's sources sat on it, and vbn
was mirrored from it. At ss, 20 ns after a DAC step from 0 to 512, vbp
was still 631 uV low, vbn 549 uV high and the ring 1,605 ppm fast (run
s0old_ss).

The fix gives vbn and vbp branches of their own from the core, a 1 mS
diode on vbn and a follower on vbp (section 1). With a 4 pF capacitor and
the 10 uA diode of the earlier vbn branch, vbn still moved 38 to 56 uV
after the step (runs s1_tt and s1_ss), from the ring's own references,
whose common node moves with vbc. The 40 uA diode and 1 pF took that to
0.1 uV (s2_ss).

At ss the DAC's own gate net is what remains. A step from 0 to 512 pulls
the gate net down by 1.77 mV within 0.5 ns, while vbp, held by the
follower, dips by 0.39 mV. The gate net then recovers through its pass
device with a time constant of about 4.5 ns (-1.09 mV at 2 ns, -152 uV at
10 ns, -8.8 uV at 20 ns), and vctl and the ring follow it. The carry from
511 to 512 first lifts the gate net by 7.1 mV and leaves it 17.3 uV low
after 20 ns. At tt and ff the same steps move the gate net by about 20 uV.
The gate net's kick and its recovery are set by the DAC's switches and its
pass device, so the ss figures of 23 to 63 ppm are open against the aim
of 20 ppm until the DAC's gate net is held locally.

5.2 Drift with temperature
--------------------------

With the flat bias the ring runs about 17% slower at 125 C and 0.665 V
than at -40 C and 0.70 V at the same codes at ss, so the codes chosen cold
leave the DAC range hot (ring notes, section 5). A PTAT share in the core
scales both the fixed part on vbn and the controlled part, which comes from
the DAC on vbp through vtoi. It was built as a weak-inversion pair at 1:8
density over a 20k resistor (3.5 uA a branch at tt), whose current Nptat
adds to Npdiode, with Rset raised to hold the tt current. Both attempts
were run with ``python3 -m flotik.oscbench drift`` (schematic), which has
no tt process. The table below lists the codes at 125 C and 0.665 V, and
the bias ratio is the DAC unit current at 125 C and 0.665 V over that at
-40 C and 0.70 V, from DC runs.

.. list-table::
   :header-rows: 1

   * - attempt (run)
     - bias ratio at ss, ff
     - ss, N = 20
     - ss, N = 10
     - ff, N = 20
     - ff, N = 10
   * - flat bias (c25_drift_ss, r4_drift_ff)
     - 0.96, 0.85
     - none, band 8 tops out at 4.768 GHz
     - none, band 0 tops out at 2.470 GHz
     - 919
     - 701
   * - 1: PTAT a third, Nptat 10 fins, Rset 21k (d1_ss)
     - 1.10, 1.07
     - none, band 8 tops out at 4.840 GHz
     - none, band 0 tops out at 2.494 GHz
     - not run
     - not run
   * - 2: PTAT five sixths, Nptat 36 fins, Rset 100k (d2_ss, d2_ff)
     - 1.48, 1.60
     - 975 (cold 567)
     - none, band 0 tops out at 2.497 GHz
     - 596 (cold 504)
     - 870 (cold 722)

The ring's frequency at ss follows the bias current only weakly: attempt 2
raised the current ratio by 54% and band 8's top hot by 6%, and band 0's
top by 1%. Attempt 2 leaves 48 codes at the top for N = 20 at ss, short of
64, and band 0 still cannot reach 2.5 GHz hot. It also moved vtoi's
systematic offset at ss from 0.94 to 1.26 codes (vtoi_track, limit 1), and
attempt 1 to 1.03 codes, because vtoi's amplifier is biased from vbn. The
osc bench did not run on either attempt. Neither is kept, and the cell
stays flat over temperature. Case C3 stays open at ss. What is left to
try is a band search at a quarter of full scale, or a cell whose
frequency follows its current more closely at ss, together with a vtoi
offset set for a bias that rises with temperature.

5.3 Noise on vbn
----------------

At ss the bias gave about 8 nV/√Hz of the noise on the ring cells'
gate_base at 10 MHz and 11 nV/√Hz at 1 MHz (Npdiode, Nnvbn, Npvbn and
Rset the largest, control run of noise run f_ss), nearly all of it
through vbn and the cells' fixed references. A larger Cvbn or Ccore
would filter it but slow the start, which has about 65 ns to spare at ss.
A filter of 4k and 12.5 pF at each cell's fixed reference (ring notes,
section 10, run a3_ss) left 3.2 nV/√Hz at 10 MHz, but its 55 pF took
vbn's start at ss to 818.6 ns (bias bench, row bias_start), and it was
taken out. The bias is unchanged.
