* ============================================================================
* bias.sp  Current bias with separate vbp and vbn branches
* ============================================================================

.subckt bias vdd vss en vbn vbp
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* ----------------------------------------------------------------------------
* Core, 20 uA
* ----------------------------------------------------------------------------
* Rset carries the Vgs of Nref, so I = Vgs/R. Nref runs at 2.4 uA a fin,
* near moderate inversion, where Vgs falls with temperature by a smaller
* share than in weak inversion. The core's diode node drives only the two
* branch copies, so a step on vbp or vbn does not reach it.
Npdiode  core  core  vdd   vdd pmos_lvt l=1600n nfin=400 asej={400*ja} adej={400*ja} psej={400*jp} pdej={400*jp} ; 100 DAC units at 200 nA
Npmirror bnode core  vdd   vdd pmos_lvt l=1600n nfin=400 asej={400*ja} adej={400*ja} psej={400*jp} pdej={400*jp} ; copy of the diode, biases Nref
Nref     bnode anode vss   vss nmos_lvt l=40n   nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}      ; 8 fins, Vgs near 0.31 V at tt, flatter over temperature
Nfollow  core  bnode anode vss nmos_lvt l=40n   nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; 64 fins, low Vgs leaves Npmirror its drain room at ss, -40 C
Rset     anode vss {16.5k*rscale}                                                                               ; 16.5k, 20 uA at tt with the higher Vgs
Ccore    core  vdd {2p*cscale}                                                                                  ; holds the core against the branches' gate coupling

* ----------------------------------------------------------------------------
* vbn branch, 40 uA
* ----------------------------------------------------------------------------
Npvbn    vbn   core  vdd   vdd pmos_lvt l=1600n nfin=800 asej={800*ja} adej={800*ja} psej={800*jp} pdej={800*jp} ; 200 DAC units
Nnvbn    vbn   vbn   vss   vss nmos_lvt l=40n   nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp}  ; eight vbn units at 5 uA, 1 mS against the ring's coupling
Cvbn     vbn   vss {1p*cscale}                                                                                  ; 1 pF, 2 ns with the diode and the ring's gates

* ----------------------------------------------------------------------------
* vbp branch
* ----------------------------------------------------------------------------
* Nrep is the DAC's reference device at 100 units. Its drain x drives the
* follower Nvbp, which holds vbp against the DAC's and the pump's gate
* charge with its own 1/gm. Cx sets the loop's dominant pole, because vbp
* carries the DAC's gate net and cannot.
Npmid    mid   core  vdd   vdd pmos_lvt l=1600n nfin=400 asej={400*ja} adej={400*ja} psej={400*jp} pdej={400*jp} ; 20 uA copy of the core
Nnmid    mid   mid   vss   vss nmos_lvt l=320n  nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp}    ; sink gate line, long against DIBL
Nsinkx   x     mid   vss   vss nmos_lvt l=320n  nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp}    ; 20 uA into Nrep at 0.25 V more drain than Nnmid
Nrep     x     vbp   vdd   vdd pmos_lvt l=1600n nfin=440 asej={440*ja} adej={440*ja} psej={440*jp} pdej={440*jp} ; 110 DAC units, as the diode of 100 at its lower drain voltage
Nvbp     vdd   x     vbp   vss nmos_slvt l=20n  nfin=256 asej={256*ja} adej={256*ja} psej={256*jp} pdej={256*jp} ; follower, 160 uA, low Vgs leaves Nrep its drain room
Nsinkp   vbp   mid   vss   vss nmos_lvt l=320n  nfin=128 asej={128*ja} adej={128*ja} psej={128*jp} pdej={128*jp} ; 160 uA, eight sink units
Cx       x     vdd {0.5p*cscale}                                                                                ; dominant pole of the vbp loop
Cvbp     vbp   vdd {2p*cscale}                                                                                  ; local hold of the DAC and pump gate line
Cmid     mid   vss {1p*cscale}                                                                                  ; holds the sink line against vbp's coupling

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
Nkick    core  kick  anode vss nmos_lvt l=20n   nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; pulls core down and Rset up until Nref conducts
Nkickoff kick  bnode vss   vss nmos_lvt l=40n   nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp}  ; pulls kick low once the loop runs
Rkick    en    kick  {500k*rscale}

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
Noffp    core  en    vdd   vdd pmos_lvt l=20n   nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; holds core at vdd
Noffn    bnode enb   vss   vss nmos_lvt l=20n   nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; keeps Nfollow off, vbn then falls through its own diode
Noffmid  mid   enb   vss   vss nmos_lvt l=20n   nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; turns both sinks off
Noffx    x     en    vdd   vdd pmos_lvt l=20n   nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; lifts the follower's gate
Noffvbp  vbp   en    vdd   vdd pmos_lvt l=20n   nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; holds vbp at vdd
Ninvp    enb   en    vdd   vdd pmos_lvt l=20n   nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}   ; minimum inverter
Ninvn    enb   en    vss   vss nmos_lvt l=20n   nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}   ; minimum inverter

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cbnode bnode vss {0.15f*cscale*wire}
Canode anode vss {0.15f*cscale*wire}
Ckick  kick  vss {0.15f*cscale*wire}
Cenb   enb   vss {0.15f*cscale*wire}
Ccorew core  vss {0.15f*cscale*wire}
Cmidw  mid   vss {0.15f*cscale*wire}
Cxw    x     vss {0.15f*cscale*wire}
.ends bias
