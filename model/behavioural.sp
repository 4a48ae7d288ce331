* ============================================================================
* behavioural.sp  Behavioural stand-ins with the transistor blocks' ports
* ============================================================================
* Each subcircuit carries the name and ports of the block it replaces, so a
* deck swaps a block by which file it includes. The ring's tuning law comes
* from the parameters beh_fzero and beh_krel, and one DAC code is
* beh_vcode volts on vctl.

.param beh_fzero=4.335e9 beh_krel=300e-6 beh_vcode=240e-6 beh_unit={200n/rscale}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
.subckt bias vdd vss en vbn vbp
Bvbn vbn vss v = v(en, vss) > v(vdd, vss) / 2 ? 0.33 : 0
Bvbp vbp vss v = v(en, vss) > v(vdd, vss) / 2 ? v(vdd, vss) - 0.33 : v(vdd, vss)
.ends bias

* ----------------------------------------------------------------------------
* Detector: a flip-flop on the reference edge
* ----------------------------------------------------------------------------
.subckt bbpd vdd vss en ref div divb up upb
.model beh_sense adc_bridge (in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model beh_flop d_dff (clk_delay=15p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model beh_drive dac_bridge (out_low=0 out_high=0.7 out_undef=0.35 input_load=1f t_rise=15p t_fall=15p)
Asense [ref div] [refd divd] beh_sense
Aflop divd refd null null early late beh_flop
Adrive [late early] [up upb] beh_drive
.ends bbpd

* ----------------------------------------------------------------------------
* Charge pump and DAC: ideal currents into vctl
* ----------------------------------------------------------------------------
.subckt cp vdd vss en vbp kp5 kp4 kp3 kp2 kp1 kp0 up upb vctl dump
Bcode code vss v = 32*(v(kp5)>0.35) + 16*(v(kp4)>0.35) + 8*(v(kp3)>0.35)
+ + 4*(v(kp2)>0.35) + 2*(v(kp1)>0.35) + (v(kp0)>0.35)
* tanh steering keeps the current continuous, which the time step control needs
Bvctl vss vctl i = beh_unit * v(code) / 8 * (0.5 + 0.5 * tanh(30 * v(up, upb)))
Bdump vss dump i = beh_unit * v(code) / 8 * (0.5 - 0.5 * tanh(30 * v(up, upb)))
Rcode code vss 1meg
.ends cp

.subckt dac vdd vss en vbp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vctl
Bvctl vss vctl i = beh_unit * (512*(v(d9)>0.35) + 256*(v(d8)>0.35) + 128*(v(d7)>0.35)
+ + 64*(v(d6)>0.35) + 32*(v(d5)>0.35) + 16*(v(d4)>0.35) + 8*(v(d3)>0.35)
+ + 4*(v(d2)>0.35) + 2*(v(d1)>0.35) + (v(d0)>0.35))
.ends dac

* ----------------------------------------------------------------------------
* Control to oscillator
* ----------------------------------------------------------------------------
* vbc carries vctl itself; the behavioural ring reads it as a code.
.subckt vtoi vdd vss en vbn vctl vbc
Bvbc vbc vss v = v(vctl, vss)
.ends vtoi

.subckt ring vdd vss en run vbn vbc b3 b2 b1 b0 g1 g0 p n
.model beh_ring qosc f_zero=1 krel=1 volts_per_code=1 n_ratio=1
Bctl ctl vss v = beh_fzero * (1 + beh_krel * v(vbc, vss) / beh_vcode) - 1
Nosc ctl i q beh_ring
.ic v(i)=1 v(q)=0
Bp p vss v = v(vdd, vss) - 0.15 + 0.15 * tanh(4 * v(i))
Bn n vss v = v(vdd, vss) - 0.15 - 0.15 * tanh(4 * v(i))
.ends ring

* ----------------------------------------------------------------------------
* Buffer and divider
* ----------------------------------------------------------------------------
.subckt outbuf vdd vss en inp inn out
Bout out vss v = v(vdd, vss) / 2 * (1 + tanh(40 * v(inp, inn)))
.ends outbuf

.subckt divider vdd vss clk rstb m3 m2 m1 m0 div divb
.model beh_sense adc_bridge (in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model beh_count d_fdiv (div_factor=20 high_cycles=10 i_count=0 rise_delay=10p fall_delay=10p)
.model beh_drive dac_bridge (out_low=0 out_high=0.7 out_undef=0.35 input_load=1f t_rise=15p t_fall=15p)
Asense [clk] [clkd] beh_sense
Acount clkd divd beh_count
Adrive [divd] [div] beh_drive
Bdivb divb vss v = v(vdd, vss) - v(div, vss)
.ends divider
