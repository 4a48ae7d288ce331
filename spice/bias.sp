* ============================================================================
* bias.sp  Threshold-referenced current bias with start-up
* ============================================================================

.subckt bias vdd vss en vbn vbp
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* core loop, 20 uA a branch
* Rset carries the Vgs of Nref, so I = Vgs/R. Nref runs at 2.4 uA a fin,
* near moderate inversion, where Vgs falls with temperature by a smaller
* share than in weak inversion. From -40 C to 125 C the current then
* moves by -16% to +5% over ff, tt and ss in place of -34% to -19%, and
* the ring's drift at fixed codes shrinks with it.
Npdiode  vbp   vbp   vdd   vdd pmos_lvt l=1600n nfin=400 asej={400*ja} adej={400*ja} psej={400*jp} pdej={400*jp} ; 100 DAC units at 200 nA, sets vbp
Npmirror bnode vbp   vdd   vdd pmos_lvt l=1600n nfin=400 asej={400*ja} adej={400*ja} psej={400*jp} pdej={400*jp} ; copy of the diode, biases Nref
Nref     bnode anode vss   vss nmos_lvt l=40n   nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}      ; 8 fins, Vgs near 0.31 V at tt, flatter over temperature
Nfollow  vbp   bnode anode vss nmos_lvt l=40n   nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; 64 fins, low Vgs leaves Npmirror its drain room at ss, -40 C
Rset     anode vss {16.5k*rscale}                                                                               ; 16.5k, 20 uA at tt with the higher Vgs

* vbn output, 10 uA
Npvbn    vbn   vbp   vdd   vdd pmos_lvt l=1600n nfin=200 asej={200*ja} adej={200*ja} psej={200*jp} pdej={200*jp} ; 50 DAC units
Nnvbn    vbn   vbn   vss   vss nmos_lvt l=40n   nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}   ; two vbn units at 5 uA

* start-up
Nkick    vbp   kick  anode vss nmos_lvt l=20n   nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; pulls vbp down and Rset up until Nref conducts
Nkickoff kick  bnode vss   vss nmos_lvt l=40n   nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp}  ; pulls kick low once the loop runs
Rkick    en    kick  {500k*rscale}

* power-down
Noffp    vbp   en    vdd   vdd pmos_lvt l=20n   nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; holds vbp at vdd
Noffn    bnode enb   vss   vss nmos_lvt l=20n   nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; keeps Nfollow off, vbn then falls through its own diode
Ninvp    enb   en    vdd   vdd pmos_lvt l=20n   nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}   ; minimum inverter
Ninvn    enb   en    vss   vss nmos_lvt l=20n   nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}   ; minimum inverter

Cbnode bnode vss {0.15f*cscale*wire}
Canode anode vss {0.15f*cscale*wire}
Ckick  kick  vss {0.15f*cscale*wire}
Cenb   enb   vss {0.15f*cscale*wire}
.ends bias
