==========================
Clock output and its gate
==========================

1. Design
=========

The core clock leaves the IP through the clkout outbuf and a gate cell,
clkgate, which starts and stops it without a cut pulse. The outbuf output
(clkraw) is both the clock of the gate and the input of its AND. The divider
feed has its own outbuf and no gate, so the divider clock runs whenever run
is high and carries no gate load.

The ports of clkgate are listed below.

========  =========  ======================================================
Port      Direction  Function
========  =========  ======================================================
vdd, vss  supply
en        input      pll run. Low clears the gate and holds clkout low.
clken     input      pll clkout_en from the logic. High opens the gate.
clk       input      clkraw, the free-running output of the clkout outbuf
out       output     clkout, into the core clock root (12-fin inverter, 7 fF)
========  =========  ======================================================

2. Operation
============

clken is synchronised by two static master-slave flops that sample on the
falling edge of clk. The second flop feeds a latch that is open while clk is
low, and the latch output g drives the bottom device of a NAND whose top
device is clk. The output inverter turns the NAND into the AND of clk and g.
While clk is low the NAND output is high whatever g does, and g can move only
in that phase, so every clkout pulse is a whole clkraw pulse.

The flops and the latch run on local copies of clk one inverter (gckb) and
two inverters (gck) late. The latch therefore opens only after the NAND has
seen clk fall, and g moves at least three gate delays later. The flops hand
their value to the latch early in the low phase, so the latch closes on a
stable input. It holds back a late change of the second flop, such as a slow
resolution after a near-miss sample, until the next low phase. Each keeper is
an inverter and a pass gate, so every storage node regenerates.

clken is taken at a sampling instant 1.5 to 6 ps ahead of the clkraw falling
edge (section 5). The first pulse passed is the one that rises after the
next falling edge, so clkout starts 1.6 to 2.6 periods after clken crosses
half supply and stops with the same latency. A near-miss sample leaves the
first flop close to one period to resolve (182 ps at 5.5 GHz, less the
delays of the two flops), and clkout_en changes only a few times for each
lock.

3. Standby and restart
======================

While en is low the outbuf parks clkraw low, and 2-fin pull-ups set the
master and slave storage nodes of both flops, so q1 and q2 are low whatever
the phase of clk. Another pull-up (Nlrs) clears the latch, so g is low. Nsp
holds the NAND stack node at vdd, and clkout is low. Every node of the cell
has a driven DC level in this state. With en high and clk still, the storage
nodes are driven by their keepers and hold whichever state the operating
point finds.

After run rises the gate stays closed until clken is high and has passed
both flops, so no value stored before a stop can reopen it. The gate cannot
guard a stop by itself, because the outbuf cuts the pulse in progress as it
parks and g can only fall while clk is low. The gate closes at most three
clk periods after clkout_en falls (1.2 ns at 2.5 GHz), so the logic must
drive clkout_en in the order given below.

=============================================  ==============================
Sequencer state                                clkout_en
=============================================  ==============================
locked                                         high
band search, gain calibration, change of N     low
ahead of run falling                           low at least 4 ns (one
                                               reference cycle) earlier
run low, and from restart until lock           low
=============================================  ==============================

4. Connection in pll.sp
=======================

The pll subcircuit gains clkout_en as its last port, driven by the logic.

.. code-block:: spice

   .subckt pll vdd vss en run rstb ref
   + ...
   + up upb div clkout vctl clkout_en

   xclkbuf vdd vss run ringp ringn clkraw                       outbuf
   xgate   vdd vss run clkout_en clkraw clkout                  clkgate
   xdivbuf vdd vss run ringp ringn divclk                       outbuf

clkraw carries 1 fF of wire as a net between blocks, and clkout_en 1 fF as an
input from the logic.

5. Gate bench
=============

flotik/gatebench.py drives the pins of the two outbuf instances and the gate
as pll.sp connects them. The ring is a differential 5.0 GHz sine, high at vdd
and low 0.3 V below, behind 100 ohm and 1 fF on each side. run and
clkout_en come through two 2-fin inverters from 100 ohm sources with 20 ps
edges. clkout drives 7 fF and a 12-fin inverter, and the divider feed drives
2 fF and a div2.

run rises at 1 ns. The gate is held open from 6.0 to 10.4 ns for duty, delay
and power, and stays closed for the closed power. clkout_en is then opened
for 4 cycles and closed for 4 cycles, 32 times, each time 1/32 of a period
later in phase. Last, run stops 1.8 ns after clkout_en has fallen and
restarts with the gate closed, and the gate is opened 5 ns after the restart.

Edges are taken at half supply. Each clkout pulse must copy one clkraw pulse,
with both edges within 10% of a period of the median gate delay. The ideal
gated clock passes the clkraw pulses that rise between the second falling
edges after the sampling of each opening and each closing. One sampling
instant, searched over one period around the clkraw falling edge, must fit
the whole run, and within 5 ps of it either sampling edge is ideal. Every
missing or extra pulse counts as two edges, and every crossing of 10% or 90%
of vdd without its crossing of 50% counts as one more. The bench passes when
the edge count is 0 and the shortest clkout pulse, high or low within an open
window, is at least 45% of the period.

The results at 5.0 GHz are given below. Duty, delay and power are taken over
10 cycles with the gate open. Delay runs from the input crossing to the
clkout rise, and the gate delay from the clkraw rise. Power holds both outbuf
instances, the gate and the clock root, closed power the clkout outbuf and
the gate alone.

=======================  ======  ======  ======
Figure                   tt      ss      ff
=======================  ======  ======  ======
shortest pulse (%)       49.38   49.56   49.36
edge errors              0       0       0
sampling instant (ps)    -2.0    -5.0    -1.5
duty (%)                 50.59   50.41   50.56
delay (ps)               45.8    56.9    37.9
gate delay (ps)          13.1    19.2    9.4
power (uW)               113.8   100.9   139.6
gate alone (uW)          30.4    28.2    33.7
closed (uW)              41.9    36.0    53.8
CPU (s)                  105.8   111.5   110.5
=======================  ======  ======  ======

Without the gate, benches/outbuf_quick.sp gives 50.08% duty, 38.0 ps delay
and 98.7 uW at tt, and 49.66% duty and 46.5 ps at ss, with the same figures
before and after the standby change of note 1. The gate thus adds 7.8 ps of
delay and 15 uW at tt, and moves the ss duty from 49.66% to 50.41%. A hand
run of the same bench at ss with the ring at 5.5 GHz gave 0 edge errors, a
shortest pulse of 49.51% and 50.46% duty.

6. Notes
========

1. Operating point at ff

   The first clkgate cleared each master through a NAND with en and kept its
   latches with clocked inverters. With run low and clk parked low, the
   stack nodes of those NANDs and of the output NAND were held only by two
   off devices. At ff (0.735 V, -40 C) the operating point of the bench
   failed, the transient operating point included, although the cell alone
   converged. A 1 GOhm shunt on the output NAND stack node or on a master
   NAND stack node made it converge, which located the fault. The reset is
   now a pull-up on the storage nodes, each keeper is an inverter and a pass
   gate, and Nsp holds the output stack node while the gate is closed.

   The bench then converged at ff, but adding the latch pull-up (Nlrs) made
   it fail again, so the margin lay elsewhere. A 1 GOhm shunt on outb of the
   clkout outbuf made it converge, while shunts on vg or inb did not. In
   standby outbuf parked outa through Nhold, but outb, inb and vg were set
   only by leakage. outbuf now parks outb and vg at vdd as well (Nholdb and
   Nvgh, one fin each), which also gives outa and outb equal loads. Note
   that at ff the operating point of these decks, and of
   benches/outbuf_quick.sp with or without the change, is still found by
   ngspice's transient operating point after the gmin and source stepping
   fail. No simulator option is set.

2. Reset with clk high

   A DC run of the cell alone with en low and clk high left q1 and q2 high,
   because only the masters were cleared and the slaves were holding.
   The outbuf parks clk low in standby, so the pll never meets this state,
   but the slave storage nodes and the latch now have their own pull-ups,
   and the reset holds whatever the clock phase.

3. Cross-coupled pair and the time step

   With the cross-coupled pair at half the input inverters (3 fins), its
   loop gain was above one and the pair latched. Where it flipped within
   one step, ngspice stopped with a time step too small: the loop deck's
   ff settle run 5.9 ns after run at the 4 ps step limit, and the osc
   deck at ff and at tt with a 5 ps limit (note 6.10 of the ring notes).
   A 1-fin pair no longer latches, and the ff settle run (12 ns, KLU,
   4 ps limit) then ran through, as did a 2-fin pair. The 1-fin pair was
   kept, because it stays below a loop gain of one at every corner with
   margin. It still couples outa and outb, and the gate bench at ss
   (``signoff sim signoff/dev_gate.toml gate --corner ss``) gave 50.37%
   duty with the gate open against 50.41% with the 3-fin pair. At tt the
   ring deck's clkout duty moved from 50.38% to 51.50%, which the buffer
   bench under mismatch will judge.

4. NAND stack node and the time step

   With the outbuf pair mended, the loop deck's ring runs at ff still
   stopped with a time step too small, 1.24 ns into a run, where the gate
   first opens. Nsp holds the NAND stack node ns at vdd while the gate is
   closed, and when g rose, Nagn pulled ns from 45 mV above vdd to 0.17 V
   within one 4 ps step, with only the 0.15 fF wire load on the node. ns
   now carries 1 fF, the diffusion of its 23 fins and their wire, so it
   falls over several picoseconds. The same ff run then went through. ns
   only moves while clk is low, so the load does not reach a clkout edge.

5. Divider clock at the wake

   In standby the outbuf parked outa high and Rfa charged ina to vdd, so
   when run rose the input stage pulled outa down and divclk rose at once,
   68 to 127 ps after rstb crossed mid-rail. The divider counted that edge,
   21 clock edges for 20 ring edges in its first period, and with a ring
   that starts within 0.1 ns it also missed a ring edge while ina settled
   (run e1_tt, build/wake). Npark now pulls ina to about one slvt threshold
   while en is low, below the trip point by about half the coupled swing.
   The ring rests with ringp at its low level, so when en rises outa stays
   high, and the first ring edge, rising, lifts ina through the trip point.
   The first rising edge of divclk is then the ring's first edge, and rstb
   rises one reference cycle before run while divclk is low. The wake bench
   counted exactly N ring edges in the first divider period at tt, ss and
   ff for N = 20 and 10 (doc/notes/ring.rst note 6.20). While en is low
   Rfa passes some 4 uA from outa into Npark, an estimate from the levels.
   The gate bench gave the figures below on the changed outbuf, run by
   ``signoff sim`` at each corner.

   ===================  ======  ======  ======
   Figure               tt      ss      ff
   ===================  ======  ======  ======
   shortest pulse (%)   49.00   49.23   49.03
   edge errors          0       0       0
   duty (%)             50.95   50.75   50.92
   CPU (s)              186.7   171.6   183.3
   ===================  ======  ======  ======
