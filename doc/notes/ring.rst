.. ===========================================================================
.. ring.rst  Ring oscillator design and tuning results
.. ===========================================================================

==========================
Ring oscillator
==========================

1. Design
=========

The ring is four ring_cell stages and a one-fifth-scale replica half cell
(ring_replica). The replica sets the PMOS load gate (vload) so that the low
level of a fully switched output sits 0.3 V below vdd. Each cell sums a
fixed part (vbn, 10 uA) and a controlled part (vbc, scaled by the gain code)
in a local reference, folds the sum up and mirrors it onto gate_base. Every
tail leg, the 6-unit base leg and the band legs of 1, 2, 4 and 8 units,
takes gate_base, so the control moves every band by the same fraction.

With run low the loads and tails are off, outp is held high, outn is held
low and every node has a DC level, so the ring starts with one pending edge
when run rises.

2. Sizes
========

The sizes that set the range are listed below. The reasons are beside each
device in the netlists.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - Npair_p, Npair_n
     - 160 fins
     - low Vgs keeps the tail out of triode at the ss top
   * - Ncross_p, Ncross_n
     - 60 fins
     - gain at the crossing above 1.4 with the wider pair
   * - Nload_p, Nload_n
     - 120 fins
     - larger loads lower the cell gain and stall the ring at band 15
   * - Cout_p, Cout_n
     - 36 fF
     - band 15 at code 1023 near 5.5 GHz at ss
   * - tail unit
     - 10 fins, l = 40 nm
     - 25 uA at tt and code 0 (Nref_diode 4 fins)
   * - replica
     - one fifth of the cell
     - same current density as the cell

3. Tuning bench
===============

``flotik/oscbench.py`` is the command bench osc. It runs bias, dac, lpf,
vtoi, the ring and both outbuf instances as pll.sp wires them, with the clock
root and a 4-fin inverter for the div2 clock input as loads. en, run and every
code pin are driven from 100 ohm sources with 20 ps edges through two
inverters. en is high from the operating point, because the bias needs more
than 100 ns to settle and the sequencer raises en long before run. run rises
at 0.1 ns, so the ring starts from its standby state.

One transient is run for each gain code. Every band is measured at DAC codes
1023 and 0, and bands 0, 7 and 15 at every 128 codes in between. The DAC
code starts at 1023 and steps down 8 times a run, and each group of codes
runs upward from band 0, so each band is measured at the same time after its
DAC step at every code.
Each point's window opens once every later period lies within 0.2% of the
mean of the periods after it, and every later cycle mean of vload and vbc
within 2 mV and 1 mV of theirs (vbc is not waited for at code 0, where it
lies below the reference threshold). A point with fewer than 3 such periods
fails the bench. The step limit is 4 ps (50 steps a cycle at 5 GHz), and 2.5 ps at
ff.

The figures are defined as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - fmin_ghz
     - band 0 at code 0, highest over the gain codes
   * - fmax_ghz
     - band 15 at code 1023, lowest over the gain codes
   * - overlap_pct
     - (f(b, 1023) - f(b + 1, 0)) / (f(b, 1023) - f(b, 0)), worst band and gain code
   * - band_step_pct
     - f(b + 1, 0) / f(b, 0) - 1, smallest band and gain code
   * - krel_spread_pct
     - largest over smallest df/dcode between neighbouring sweep codes, minus one, worst of bands 0, 7, 15 and every gain code

For one N the loop locks at one frequency, so K_rel at the lock code is the
local slope over that frequency, and its spread over the lock codes is the
spread of df/dcode.

``python3 -m flotik.oscbench plot doc/plots/tuning.png build/osc/final/tt build/osc/final/ss build/osc/final/ff --gain 0``
draws the tuning curves from the point tables that three runs left in their
folders.

4. Results
==========

The osc bench gave the figures below with vtoi.sp of 21:56. The tt and ff
runs started at code 0 and stepped upward, with common parked at vdd in
standby. The ss runs used the final netlist and point order, as two runs
of two gain codes each. CPU time is the sum of the ngspice runs of a corner.

.. list-table::
   :header-rows: 1

   * - corner
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - CPU (min)
   * - tt
     - 2.052
     - 6.668
     - 52.9
     - 3.55
     - 43.7
     - 23.2
   * - ss
     - 2.073
     - 5.821
     - 48.9
     - 3.41
     - 58.7
     - 28.5
   * - ff
     - 1.741
     - 7.382
     - 54.8
     - 4.14
     - 39.7
     - 34.3

Every row is met at these corners except osc_linearity. The spread of the
local slope grows with the gain code, because df/dcode falls towards the top
code (note 6.9) and a higher gain code spans a wider current range. At ss
band 0, which is measured first after each DAC step, the slopes also
alternate by about 10% with the bits that the step toggles, because the DAC
has not fully recovered from its switching kick (bands 7 and 15, measured
later, vary smoothly). The spread of each gain code, worst of bands 0, 7
and 15, is listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - gain 0 (%)
     - gain 1 (%)
     - gain 2 (%)
     - gain 3 (%)
   * - tt
     - 15.7
     - 26.0
     - 32.8
     - 43.7
   * - ss
     - 32.5
     - 36.7
     - 43.6
     - 58.7
   * - ff
     - 11.7
     - 21.7
     - 29.6
     - 39.7

The band and code that N = 20 (5.0 GHz) needs are listed below for the gain
code whose K_rel at that band lies nearest 300 ppm per code. The band is the
one band search ends on at code 512, and the code is interpolated between
codes 0 and 1023 of that band.

.. list-table::
   :header-rows: 1

   * - corner
     - gain code
     - band
     - code
     - band range (GHz)
   * - tt
     - 1
     - 10
     - 441
     - 4.368 to 5.834
   * - ss
     - 3
     - 12
     - 452
     - 4.285 to 5.902
   * - ff
     - 0
     - 9
     - 555
     - 4.243 to 5.639

At tt the ring draws 1.87 mA at 5.0 GHz (band 8, code 1023, gain code 0),
1.31 mW against the 5.0 mW budget of ring and replica.

5. Crossings and drift
======================

The ss process at -40 C and 0.665 V was run with gain codes 0 and 3, which
hold the extremes of every figure (fmin is the same at every gain code,
fmax and overlap are worst at gain code 0 and the spread at gain code 3).
Its results are listed below.

.. list-table::
   :header-rows: 1

   * - case
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - CPU (min)
   * - ss, -40 C, 0.665 V
     - 2.235
     - 6.674
     - 44.7
     - 3.41
     - 38.5
     - 16.8

The ff process at 125 C and 0.665 V and the drift case C3 were not run.
``python3 -m flotik.oscbench --corner ff --temp 125 --vdd 0.665`` and
``python3 -m flotik.oscbench drift --process ss`` (and ``ff``) run them.

6. Design notes
===============

The notes below record circuits that did not work and the fix for each.

6.1 Split legs over the device budget
-------------------------------------

A fixed and a controlled device in every leg, each with its own gated gate
line, needed 44 devices a cell before the gain code was added, because every
band bit needs a complement inside the cell. The split was moved into a local
reference (fixed input from vbn, controlled inputs from vbc, summed and
mirrored to gate_base), so each leg is one device. Every leg still carries
the same controlled share.

6.2 Instance names starting with P
----------------------------------

ngspice reads an instance whose name starts with P as a coupled transmission
line, and the first netlist failed to parse. Every transistor, PMOS included,
is named with a leading N.

6.3 Bias switch in vtoi
-----------------------

The en switch in the vtoi bias branch was written with gate and source
swapped, so the PMOS bias line sat at vdd and the amplifier had no tail
current. With the terminals in order, vr follows vctl to within 1 mV at
DAC code 512.

6.4 Gain at the crossing
------------------------

With a plain triode PMOS load, the replica sets vload close to where the load
saturates at the full tail current. At the crossing each side carries half
the current through a much lower resistance, and the DC gain of the cell was
about 1.0 in band 7. A four-stage ring needs more than 1.41, so the ring
settled at the balanced point. A cross-coupled NMOS pair was added. The
cross pair carries no current once the cell has switched, so the replica
does without it.

6.5 Start-up collapse
---------------------

In standby vload is parked at vdd and the outputs are held at vdd and near
vss. The tails came on faster than the replica amplifier pulled vload down,
every output fell to near vss, and the differential state was lost. In a
noiseless simulation the ring then stayed at the balanced point. The
amplifier tail was raised to 20 uA so that vload follows the tails.

6.6 Self-loaded frequency
-------------------------

Sized for about 3 mW, the self-loaded cells ran at 16 to 21 GHz in band 7.
A load capacitor on each output sets the stage delay instead, which also
makes the wire load a small part of the node capacitance.

6.7 Operating point without rshunt
----------------------------------

The loop decks needed ``.option rshunt=1e10`` to converge (L3). In the ring
two nodes had no DC path. With the gain bit low and vbc near 0 V, ctl0 and
ctl1 sit between two off NMOS devices, and at ff with gain code 0 the
operating point failed. With run low, the reference common node sits
between Nsel_en and the reference devices, all off, and the operating point
failed again at ff. A 1 GOhm resistor on either node made it converge, which
located each fault. Each gain bit now has a local inverter and an NMOS
(Nrest_g0, Nrest_g1) that ties ctlX to common while the bit is low, and a
1-fin pmos_slvt (Nclear_common) clears common while en is low. The clear
stops about one threshold above vss, so vbn keeps a small current in the
reference and the standby ring draws some 9 uA more at ss than with common
parked at vdd. Parking common at vdd was tried and dropped. sum then has no
DC level at ss and -40 C, and on wake common falls by the whole supply and
kicks vbc down by 176 mV at ss, which vtoi at code 0 does not restore for
several ns. The osc decks converge at tt, ss, ff and both crossings with no
simulator option.

6.8 Top band at ss
------------------

With 80-fin pairs and 50 uA tail units, band 15 at ss tuned only 11% over
the DAC range at gain code 0 against 21% at band 0, and reached 5.0 GHz at
code 1023 with an ideal vctl/R_V/8 current in place of vtoi. The tail node
fell to 0.22 V at full current, the pair left saturation and the replica
amplifier could no longer hold the low level. Larger loads (180 and 240 fins)
lowered the cell gain and stalled the ring at band 15. A smaller swing
(Rvref 40k and 45k) gave irregular periods. A 160-fin pair lifted the tail
node to 0.28 V and the span at band 15 to 17%. Halving the tail unit to
25 uA (Nref_diode from 2 to 4 fins) with the load capacitor from 62 fF to
31 fF raised the range from band 0 at code 0 to band 15 at code 1023 from
2.77 to 2.83 times at ss and halved the power. At the lower current density
band 0 at ff runs slower than at ss, so 36 fF leaves margin at both ends.

6.9 Frequency against tail current
----------------------------------

Frequency rises with tail current by less than the first power, because the
outputs do not reach the replica's low level at the lower bands (0.13 V of
swing at band 0 against 0.27 V set by the replica at ss) and the swing grows
with the current. df/dcode therefore falls towards code 1023 at every band.

6.10 Outbuf latch and the time step
-----------------------------------

At ff, and at tt with a 5 ps step limit, the osc deck stopped with a time
step too small a few ns into the run, always where the outbuf latch
(Nlap, Nlan, Nlbp, Nlbn) flips. The same deck with those four devices
commented out runs, and removing Nhold does not help. abstol, chgtol,
trtol, itl4, xmu and gear did not help either. The osc bench runs ff at a
2.5 ps step limit and repeats any other run that stops this way once at
2.5 ps.

6.11 vtoi wake from code 0
--------------------------

At code 0 the vtoi output device is off, and after a DAC step to code 128
its drive node slews for about 4 ns at tt before vbc moves, and vbc is still
rising 12 ns after the step at ss. The first bench runs, which started at
code 0 and stepped upward, measured band 15 at code 128 at the code 0
frequency, because the periods were steady and nothing had yet moved. The
bench now starts at the top code and steps the DAC code down, so vtoi never
leaves its off state during a run, and it also waits for vbc to settle at
every code above 0.

7. Run time
===========

7.1 Where the simulated time goes
---------------------------------

The osc bench is step-limited. Every run takes as many time points as the
simulated time over the step limit (37100 at 4 ps for 147.1 ns), and one
time point costs 9 to 13 ms of CPU at 4 ps. CPU time is therefore set by the
simulated time of a run and the step limit. Each point is a settling
allowance for its kind of step followed by four periods at the slowest
expected frequency. The split of one run is listed below.

.. list-table::
   :header-rows: 1

   * - part of a run
     - count
     - before (ns)
     - now (ns)
   * - first point, from standby
     - 1
     - 6.0
     - 6.0
   * - band step by one, at most two bits
     - 24
     - 14.4
     - 14.4
   * - other band steps
     - 20
     - 32.0
     - 24.0
   * - DAC steps to code 256 and above
     - 6
     - 14.4
     - 14.4
   * - DAC steps to codes 128 and 0
     - 2
     - 14.0
     - 14.0
   * - four slow periods a point
     - 53
     - 79.0
     - 74.2
   * - run
     -
     - 159.9
     - 147.1

7.2 Changes
-----------

The slow-period model was refitted to the slowest of the tt, ss and ff
tables at every band and code (1.737 GHz at band 0 and code 0, exponent
0.80, a rise of 23% over the DAC range) and lowered by 11%. Band 15 at code
1023 is now allowed 5.2 GHz in place of 4.4 GHz. The settling allowance for
band steps of more than one band or more than two bits was cut from 1.6 ns
to 1.2 ns. The longest such step measured 0.9 ns at ss beyond what the four
slow periods leave. vctl is no longer saved. The point order, the step
limits and the settling test are unchanged, and every point of the runs
below passed the test with three or more settled cycles.

7.3 Limit of the present scheme
-------------------------------

The shortest run that would still give every point its measured settling
time and three periods is 98 ns at tt and 115 ns at ss. At the present
cost per time point that is about 18 CPU minutes at tt and 21 at ss, and
more at ff, where the 2.5 ps step limit costs about half as much again
per ns. A budget of
10 minutes cannot be reached by trimming the allowances alone.

A larger step limit does not help. A short deck (bands 15 and 0 at codes
1023 and 0) stopped with a time step too small at 8 ps at tt and at 4 ps at
ff, both at the outbuf latch (6.10).

7.4 Results on the current netlists
-----------------------------------

The runs below used the present netlists and the schedule of 7.2. CPU time
is the sum of the four ngspice runs of a corner. The point tables are
``build/osc/o2_<corner>/spec/osc/<corner>/osc_points.txt``, and the tt,
ss and ff tables are kept in ``tests/cases``.

.. list-table::
   :header-rows: 1

   * - corner
     - fmin_ghz
     - fmax_ghz
     - overlap_pct
     - band_step_pct
     - krel_spread_pct
     - CPU (min)
   * - tt
     - 2.061
     - 6.674
     - 53.5
     - 3.56
     - 50.5
     - 27.8
   * - ss
     - 2.073
     - 5.822
     - 48.9
     - 3.33
     - 59.8
     - 26.4
   * - ff
     - 1.746
     - 7.387
     - 55.4
     - 4.10
     - 51.3
     - 42.0

The spread of each gain code, worst of bands 0, 7 and 15, is listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - gain 0 (%)
     - gain 1 (%)
     - gain 2 (%)
     - gain 3 (%)
   * - tt
     - 19.1
     - 31.1
     - 39.2
     - 50.5
   * - ss
     - 28.7
     - 39.4
     - 45.4
     - 59.8
   * - ff
     - 20.6
     - 32.3
     - 40.0
     - 51.3

osc_linearity is missed at every corner, as in section 4, and the other four
rows are met. The tuning plot was drawn from these tables with
``python3 -m flotik.oscbench plot doc/plots/tuning.png build/osc/o2_tt/spec/osc/tt build/osc/o2_ss/spec/osc/ss build/osc/o2_ff/spec/osc/ff --gain 0``.
