* ============================================================================
* behavioural.sp  Behavioural stand-ins with the transistor blocks' ports
* ============================================================================
* Each subcircuit carries the name and ports of the block it replaces, so a
* deck swaps a block by which file it includes. One DAC code is beh_vcode
* volts on vctl. The ring runs at f_out/N and the divider passes its edge
* on, so the oscillator's trapezoidal phase error stays small at the loop's
* step limit. divider_count divides a transistor ring's clock by N instead.
* The loop bench writes these parameters from its fit at each corner.

.param beh_fzero=4.335e9 beh_krel=300e-6 beh_vcode=240e-6 beh_unit={200n/rscale}
.param beh_ratio=20 beh_pump=1 beh_early=20p beh_late=22p beh_sense=1p

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
.subckt bias vdd vss en vbn vbp
Bvbn vbn vss v = v(en, vss) > v(vdd, vss) / 2 ? 0.33 : 0
Bvbp vbp vss v = v(en, vss) > v(vdd, vss) / 2 ? v(vdd, vss) - 0.33 : v(vdd, vss)
.ends bias

* ----------------------------------------------------------------------------
* Detector: flops at the measured flip points
* ----------------------------------------------------------------------------
.subckt bbpd vdd vss en ref div divb up upb
* Two flops sample div at the measured flip points, beh_early (up to down)
* and beh_late (down to up) after the reference edge, and a JK flop keeps
* the last decision between them, as the transistor latch does. While en
* is low no edge is decided, so the pump keeps the parked decision.
.model beh_sense adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay={beh_sense} fall_delay={beh_sense})
.model beh_early_clock adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay={beh_sense+beh_early}
+ fall_delay={beh_sense+beh_early})
.model beh_late_clock adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay={beh_sense+beh_late}
+ fall_delay={beh_sense+beh_late})
.model beh_flop d_dff (clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model beh_after d_buffer (rise_delay=3p fall_delay=3p input_load=1e-15)
.model beh_gate d_and (rise_delay=1p fall_delay=1p input_load=1e-15)
.model beh_keep d_jkff (clk_delay=10p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model beh_drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=15p t_fall=15p)
Asense [div] [divd] beh_sense
Aearly_clock [ref] [early_clock] beh_early_clock
Alate_clock [ref] [late_clock] beh_late_clock
Aearly divd early_clock null null early null beh_flop
Alate divd late_clock null null null late beh_flop
Aenable [en] [enabled] beh_sense
Aafter late_clock after_clock beh_after
Agate [after_clock enabled] keep_clock beh_gate
Akeep late early keep_clock null null decided undecided beh_keep
Adrive [decided undecided] [up upb] beh_drive
.ends bbpd

* ----------------------------------------------------------------------------
* Charge pump and DAC: ideal currents into vctl
* ----------------------------------------------------------------------------
.subckt cp vdd vss en vbp kp5 kp4 kp3 kp2 kp1 kp0 up upb vctl dump
* beh_pump is the steered step over kp/8 DAC steps at the kept kp
Bcode code vss v = 32*(v(kp5)>v(vdd)/2) + 16*(v(kp4)>v(vdd)/2) + 8*(v(kp3)>v(vdd)/2)
+ + 4*(v(kp2)>v(vdd)/2) + 2*(v(kp1)>v(vdd)/2) + (v(kp0)>v(vdd)/2)
Bon on vss v = 0.5 + 0.5 * tanh(30 * (v(en, vss) - v(vdd, vss) / 2))
* tanh steering keeps the current continuous, which the time step control needs
Bvctl vss vctl i = beh_unit * beh_pump * v(code) / 8 * v(on) * (0.5 + 0.5 * tanh(30 * v(up, upb)))
Bdump vss dump i = beh_unit * beh_pump * v(code) / 8 * v(on) * (0.5 - 0.5 * tanh(30 * v(up, upb)))
Rcode code vss 1meg
Ron on vss 1meg
.ends cp

.subckt dac vdd vss en vbp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vctl
Bvctl vss vctl i = beh_unit * (512*(v(d9)>v(vdd)/2) + 256*(v(d8)>v(vdd)/2) + 128*(v(d7)>v(vdd)/2)
+ + 64*(v(d6)>v(vdd)/2) + 32*(v(d5)>v(vdd)/2) + 16*(v(d4)>v(vdd)/2) + 8*(v(d3)>v(vdd)/2)
+ + 4*(v(d2)>v(vdd)/2) + 2*(v(d1)>v(vdd)/2) + (v(d0)>v(vdd)/2))
.ends dac

* ----------------------------------------------------------------------------
* Control to oscillator
* ----------------------------------------------------------------------------
* vbc carries vctl itself; the behavioural ring reads it as a code.
.subckt vtoi vdd vss en vbn vctl vbc
Bvbc vbc vss v = v(vctl, vss)
.ends vtoi

* The oscillator turns at f_out/N: ctl + 1 is that frequency in Hz, with
* the module's own tuning parameters at 1. Its phase is set by .ic on i and q.
.subckt ring vdd vss en run vbn vbc b3 b2 b1 b0 g1 g0 p n
.model beh_ring qosc f_zero=1 krel=1 volts_per_code=1 n_ratio=1
Bctl ctl vss v = beh_fzero * (1 + beh_krel * v(vbc, vss) / beh_vcode) / beh_ratio - 1
Nosc ctl i q beh_ring
Bp p vss v = v(vdd, vss) - 0.15 + 0.15 * tanh(4 * v(i))
Bn n vss v = v(vdd, vss) - 0.15 - 0.15 * tanh(4 * v(i))
.ends ring

* The swap stages' ring turns at f_out itself, for a counting divider.
.subckt ring_full vdd vss en run vbn vbc b3 b2 b1 b0 g1 g0 p n
.model beh_ring qosc f_zero=1 krel=1 volts_per_code=1 n_ratio=1
Bctl ctl vss v = beh_fzero * (1 + beh_krel * v(vbc, vss) / beh_vcode) - 1
Nosc ctl i q beh_ring
Bp p vss v = v(vdd, vss) - 0.15 + 0.15 * tanh(4 * v(i))
Bn n vss v = v(vdd, vss) - 0.15 - 0.15 * tanh(4 * v(i))
.ends ring_full

* ----------------------------------------------------------------------------
* Buffer and divider
* ----------------------------------------------------------------------------
.subckt outbuf vdd vss en inp inn out
Bout out vss v = v(vdd, vss) / 2 * (1 + tanh(40 * v(inp, inn)))
.ends outbuf

* Behind the ring at f_out/N the divider passes each clock edge on.
.subckt divider vdd vss clk rstb m3 m2 m1 m0 div divb
Bdiv div vss v = v(clk, vss)
Bdivb divb vss v = v(vdd, vss) - v(div, vss)
.ends divider

* Behind a transistor ring the divider counts N clock edges.
.subckt divider_count vdd vss clk rstb m3 m2 m1 m0 div divb
.model beh_sense adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model beh_count d_fdiv (div_factor={beh_ratio} high_cycles={beh_ratio/2} i_count=0 rise_delay=10p fall_delay=10p)
.model beh_drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=15p t_fall=15p)
Asense [clk] [clkd] beh_sense
Acount clkd divd beh_count
Adrive [divd] [div] beh_drive
Bdivb divb vss v = v(vdd, vss) - v(div, vss)
.ends divider_count

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
.subckt clkgate vdd vss en clken clk out
Bout out vss v = v(clk, vss) * (0.5 + 0.5 * tanh(30 * (v(clken, vss) - v(vdd, vss) / 2)))
.ends clkgate
