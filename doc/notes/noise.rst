.. ===========================================================================
.. noise.rst  Phase noise and random jitter budget
.. ===========================================================================

==============================
Phase noise and random jitter
==============================

Every figure in this note is an estimate from the schematic. ngspice has
no periodic noise analysis and the kit's devices are silent in transient,
so no transient run gives a random jitter.

1. Method
=========

1.1 Loop equations
------------------

``flotik/loopmodel.py`` writes the loop at the reference rate. The
detector is linearised at the rms timing error σ_t at its input,
K_PD = sqrt(2/π)/σ_t. The steered pump is unipolar, so about the locked
mean it is a symmetric step a = r (k_P/8) K_rel / 2, and the integral step
is β = K_I K_rel / 64. The decision steers the pump for the cycle after
it and reaches the DAC D = 1 cycles later, so G(z) = a + β z^-D / (1 - z^-1)
and H(z) = P K_PD G / (z - 1 + P K_PD G). P(z) is the phase that a
relative frequency step held for one cycle adds, T with no control pole
and the sampled response of R_F C_F otherwise. The bandwidth is the -3 dB
point of |H| and the peaking its largest value below f_ref / 2. σ_t and the
bandwidth are iterated to a fixed point, within 0.1% of σ_t and at most
60 iterations, and a loop that does not settle raises.

With a = 180 ppm, K_I = 2, K_rel = 300 ppm, σ_t = 3 ps and no control pole
these equations give 10.45 MHz and 1.5 dB, against the 9.6 MHz and 1.3 dB
of the continuous approximation in the architecture (section 4.2).

1.2 Ring
--------

The ring's noise follows the linear time-variant model of Hajimiri and Lee
("A general theory of phase noise in electrical oscillators", the sections
on the impulse sensitivity function). One transient of the osc bench's
deck (bias, DAC, loop filter, vtoi, ring and both buffers, the codes on
their pins through the pin drivers) runs the ring at the lock point and
pushes 40 charge kicks into stage 2. Stage 2 stands for all four stages,
because its nodes carry only the next stage. Stage k runs (k - 2)/8 of a
period behind it, up to the swap of its outputs, which moves no average
over the cycle. The kicks are listed below.

.. list-table::
   :header-rows: 1

   * - node
     - kicks
     - use
   * - outp
     - 16
     - output ISF, five harmonics
   * - outn
     - 8
     - the same ISF half a cycle on, and a check of the symmetry
   * - src
     - 8
     - pair source ISF, two harmonics
   * - tail
     - 8
     - tail node ISF, two harmonics

Each kick is a triangle of 0.18 fC over 4 ps, about 1% of the output node's
swing charge (60 fF and 0.3 V at ss). A kick follows the one before by
(1 + p/K) periods, so each node's kicks step round the cycle, and the sign
of the charge alternates from kick to kick. The ring is still settling
after its start from standby, and the alternating sign removes that slow
drift from the mean of the ISF, which sets the flicker upconversion. The
crossing times of all four stages in both directions are fitted with one
period, a cubic drift in time and a phase step at each kick, leaving out
the crossings within 0.4 periods after a kick.

The node voltages of stage 2 are read at 16 points of the last clean
cycle before the first kick. Each of the 12 switching devices (pair,
cross pair, loads, the tail legs and the tail switch) then runs alone
through .noise at each point, its terminals held at those voltages and
its drain current read through a current-controlled source, so its total
and flicker densities come out separately. A device's noise leaves its
drain and enters its source, so its ISF is Γ_source - Γ_drain. The white
part adds <Γ² S_white> over the cycle and the flicker part adds
<Γ sqrt(S_flicker)>², and both are taken four times, once for each stage.

1.3 Control path and tail references
------------------------------------

The bias, DAC, pump, loop filter, vtoi and the ring in standby run
through .noise at the lock code, with gate_base of stage 1 as the output.
Standby keeps vbn, vbc and every cell's tail reference at its operating
level. The devices of stage 1's own reference are that cell's tail
reference and the rest are shared by all four cells. gate_base moves by
the chord over 32 codes either side of the lock code, and with the
measured K_rel that gives the relative frequency per volt. Shared noise
moves every cell and counts once. A cell's own reference moves a quarter
of the ring and the four are independent, so it counts a quarter. The
pump is steered into R_F half the time and its noise counts half. The
same deck with run high, the ring at its DC balance (folder run_high_ss),
gave the same gate_base noise and chord at ss within 0.1%.

1.4 Loop sources
----------------

The sources that the loop adds are listed below.

.. list-table::
   :header-rows: 1

   * - source
     - model
   * - quantisation
     - the sign detector's residual, variance 1 - 2/π of a ±1 output, white at f_ref, through H / K_PD
   * - modulator
     - one DAC step for one cycle, white phase of K_rel T / sqrt 12 a cycle, through 1 - H
   * - reference
     - -150 dBc/Hz at 250 MHz, through H
   * - divider and detector
     - sqrt(kT/C) over the slew for 12 CMOS stages at 2 fF and 15 ps edges, referred to the detector input, through H
   * - output buffer
     - the same for 3 stages, white at the output

The last two are stated estimates from no simulation. The sampled sources
are taken up to f_ref / 2, and the ring and control path above it pass
through the loop with a zero-order hold. The random jitter is integrated
from 100 kHz to 100 MHz, and σ_t at the detector from 1 kHz to 2.5 GHz.

2. Results
==========

The figures below are from runs f_ss, f_tt and f_ff
(``python3 -m flotik.noise --corner C``), at 5.0 GHz and N = 20, with the
lock point found by the loop bench's ring runs and R_F C_F as the control
pole.

.. list-table::
   :header-rows: 1

   * - corner
     - band, gain code, code
     - σ_t (ps)
     - bandwidth (MHz)
     - peaking (dB)
     - random jitter (ps)
   * - ss
     - 11, 3, 582
     - 45.3
     - 1.68
     - 8.1
     - 45.3
   * - tt
     - 10, 2, 586
     - 54.8
     - 1.51
     - 8.1
     - 54.8
   * - ff
     - 10, 1, 525
     - 84.3
     - 1.24
     - 10.2
     - 84.2

The free-running phase noise at 1 MHz of the three ring sources is given
below, before the loop.

.. list-table::
   :header-rows: 1

   * - corner
     - switching devices (dBc/Hz)
     - tail references (dBc/Hz)
     - control path (dBc/Hz)
   * - ss
     - -76.2
     - -69.7
     - -67.9
   * - tt
     - -74.6
     - -68.3
     - -67.0
   * - ff
     - -72.8
     - -66.3
     - -65.6

The table below splits the jitter at ss by source, at the fixed point and
with the loop held at the design's σ_t of 3 ps (10.46 MHz).

.. list-table::
   :header-rows: 1

   * - source
     - architecture budget (ps)
     - at 3 ps (ps)
     - at the fixed point (ps)
   * - ring, switching devices
     - 2.5
     - 3.38
     - 12.97
   * - tail references of the cells
     - (in the ring)
     - 6.99
     - 27.17
   * - control path
     - 1.0
     - 7.64
     - 33.22
   * - quantisation
     - 1.0
     - 0.81
     - 6.41
   * - modulator
     - 0.4
     - 0.31
     - 0.30
   * - reference
     - 0.3
     - 0.11
     - 0.06
   * - divider, buffers, detector
     - 0.5
     - 0.05
     - 0.04
   * - sum of squares
     - 3.0
     - 10.93
     - 45.29

The phase noise by source at ss is drawn in ``doc/plots/phase_noise_ss.png``.

At ss the output ISF has an rms of 0.0415 rad/fC and a mean of
0.0078 rad/fC, and outn's kicks lie within 0.0047 rad/fC rms of it half a
cycle on. The crossing fit leaves 17 fs rms over 354 crossings.

A kick of twice the charge (run v_q2 at ss) moved the output ISF's rms by
0.2% and the ring's jitter at 3 ps by 0.002 ps. A 2 ps step cap instead of
4 ps (run v_s2 at ss) moved the output ISF's rms by 0.4% and its mean by
10%, and the ring's jitter at 3 ps by 0.7%.

3. Design failure: the jitter row
=================================

The estimate misses the jitter row (5 ps) at every corner. The ring's own
switching devices come near their share (3.4 ps at σ_t = 3 ps against
2.5 ps in the architecture's budget), but each cell's tail
reference and the shared bias reach the tail legs through a mirror of 2.5
times the reference for every tail unit, 42 times at band 11. The
reference diode, the fold pair and the fixed reference device put about
20 nV/√Hz of white noise on gate_base, flat beyond 100 MHz, and flicker
below 1 MHz, while gate_base moves the ring by 0.85% a millivolt at ss.
At 3 ps the loop leaves 10.9 ps. The detector then sees about 11 ps, its
gain falls, and the fixed point settles near 45 ps with 1.7 MHz of
bandwidth and 8 dB of peaking, which also misses the bandwidth and
peaking rows. A filter on gate_base would sit inside the control path,
whose pole must stay well above the loop bandwidth, so the tail
references and the bias must be made quieter. No fix has been simulated
yet, and the row stays pending.

The budget of run f_ss was evaluated again with those two sources scaled
down, no simulation being run. Cut 32 times in power they leave 5.2 ps at
6.5 MHz and 2.4 dB, and cut 64 times 4.6 ps at 7.1 MHz and 2.3 dB. The
switching devices alone leave 4.1 ps at 7.9 MHz and 2.1 dB with the design
step of kp = 9/8, and 3.2 ps at 11.9 MHz and 1.1 dB with kp = 12/8, so the
proportional step must also be set for the σ_t that the loop really sees.

4. Limits of the estimate
=========================

The mean of the ISF comes from the kicks, and it is the least certain
figure. Runs v_q2 and v_s2 moved it by 8% and 10%, and leaving out 0.6 or
0.8 periods after each kick instead of 0.4 raised it by 20% to 70%. It
also disagrees with the DC chord. The tail legs' transconductance at the
16 bias points of run f_ss (an AC run, folder gm_ss) with the tail node's
ISF mean gives -4.1 per volt of gate_base, relative frequency, where the
chord over 64 codes gives +8.5. A response slower than the kick spacing
of about 1.3 periods, for example through the bias lines, cancels between
kicks of opposite sign and is not seen by the fit, which is one likely
cause. The tail references and the control path
therefore use the chord, and only the flicker of the switching devices
rests on the kicks' mean. That flicker lies 13 dB under their thermal
noise at 1 MHz at ss, so a mean three times larger would raise the
ring's own phase noise there by under 2 dB.

The replica's noise on vload is left out. Stage 4 also drives both buffers,
which stage 2 does not see. A budget for an N that was not measured takes
the nearest measured point with its free-running timing PSDs unchanged,
the rule of equal ISF and equal device noise, so the ring's L(f) scales
with f_out squared.

The transistor runs of one point cost 67 to 78 CPU seconds in runs f_ss,
f_tt and f_ff, with a load of four to five on the eight cores, nearly all
in the ISF transient of 14 ns at N = 20. The transient scales with the
period, so a point at N = 10 costs about twice as much.
