* ============================================================================
* ring_replica.sp  Fifth-scale half-cell replica and load control
* ============================================================================

.subckt ring_replica vdd vss en run vbn vbc b3 b2 b1 b0 g1 g0 vload vlow
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* ---------------------------------------------------------------------------
* Replica half cell
* ---------------------------------------------------------------------------
* The half cell is a fifth of ring_cell, so its low level matches the ring's
* at a fifth of the current. It carries the cell's tail switch, held on,
* so its tail legs see the same drain voltage as the cell's.
Npair      half vdd   src  vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp}  ; a fifth of Npair_p, held fully on
Nload      half vrep  vdd  vdd pmos_lvt l=20n nfin=24 asej={24*ja} adej={24*ja} psej={24*jp} pdej={24*jp} ; a fifth of Nload_p
Nsw_tail   src  en    tail vss nmos_slvt l=20n nfin=24 asej={24*ja} adej={24*ja} psej={24*jp} pdej={24*jp} ; a fifth of Nsw_tail, held on

Ntail_base tail gate_base vss vss nmos_lvt l=40n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp} pdej={12*jp} ; 6 units of 2 fins, 5 uA a unit at tt
Ntail_b0   tail gate_b0   vss vss nmos_lvt l=40n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; 1 unit
Ntail_b1   tail gate_b1   vss vss nmos_lvt l=40n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}   ; 2 units
Ntail_b2   tail gate_b2   vss vss nmos_lvt l=40n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}   ; 4 units
Ntail_b3   tail gate_b3   vss vss nmos_lvt l=40n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} ; 8 units

* ---------------------------------------------------------------------------
* Band leg gate lines
* ---------------------------------------------------------------------------
Npass_b0   gate_b0 b0 gate_base vss nmos_lvt  l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as in ring_cell
Nclear_b0  vss     b0 gate_b0   vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as in ring_cell
Npass_b1   gate_b1 b1 gate_base vss nmos_lvt  l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as in ring_cell
Nclear_b1  vss     b1 gate_b1   vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as in ring_cell
Npass_b2   gate_b2 b2 gate_base vss nmos_lvt  l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as in ring_cell
Nclear_b2  vss     b2 gate_b2   vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as in ring_cell
Npass_b3   gate_b3 b3 gate_base vss nmos_lvt  l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as in ring_cell
Nclear_b3  vss     b3 gate_b3   vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as in ring_cell

* ---------------------------------------------------------------------------
* Local tail reference
* ---------------------------------------------------------------------------
Nref_fix   sum  vbn  common vss nmos_lvt l=160n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp} pdej={10*jp}  ; same reference as ring_cell
Nref_ctl   sum  vbc  common vss nmos_lvt l=80n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  ; same reference as ring_cell
Nref_g0    ctl0 vbc  common vss nmos_lvt l=80n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; same reference as ring_cell
Nsel_g0    sum  g0   ctl0   vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; same reference as ring_cell
Ninv_g0p   g0b  g0   vdd    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}   ; same reference as ring_cell
Ninv_g0n   g0b  g0   vss    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}   ; same reference as ring_cell
Nrest_g0   ctl0 g0b  common vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}   ; same reference as ring_cell
Nref_g1    ctl1 vbc  common vss nmos_lvt l=80n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}  ; same reference as ring_cell
Nsel_g1    sum  g1   ctl1   vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; same reference as ring_cell
Ninv_g1p   g1b  g1   vdd    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}   ; same reference as ring_cell
Ninv_g1n   g1b  g1   vss    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}   ; same reference as ring_cell
Nrest_g1   ctl1 g1b  common vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}   ; same reference as ring_cell
Nsel_en    common en vss    vss nmos_lvt l=20n nfin=128 asej={128*ja} adej={128*ja} psej={128*jp} pdej={128*jp}  ; same reference as ring_cell
Nfold_diode sum  sum  vdd    vdd pmos_lvt l=80n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; same reference as ring_cell
Nfold_copy  gate_base sum vdd vdd pmos_lvt l=80n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; same reference as ring_cell
Nref_diode gate_base gate_base vss vss nmos_lvt l=40n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; same reference as ring_cell
Nclear_base vss en gate_base vdd pmos_slvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; same reference as ring_cell
Nclear_common vss en common vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same reference as ring_cell

* ---------------------------------------------------------------------------
* Swing reference
* ---------------------------------------------------------------------------
* The drop is one bias unit across 60k, and the bias current scales as 1/R,
* so vref sits 0.3 V below vdd over the resistor spread.
Npass_bias gate_ota en vbn      vss nmos_lvt  l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; 1 fin, passes vbn to the amplifier bias
Nclear_bias vss     en gate_ota vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; 1 fin, stops the amplifier while en is low
Nvref      vref gate_ota vss vss nmos_lvt l=40n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}      ; one bias unit, 5 uA
Rvref      vdd  vref {60k*rscale}

* A copy of vref, at ten times the current, for the standby holds of the
* ring outputs. The leakage of the off loads pulled a copy at one unit up
* by 0.19 V, and the amplifier's own reference would move with it.
Nvlow      vlow gate_ota vss vss nmos_lvt l=40n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp}  ; ten bias units, 50 uA
Rvlow      vdd  vlow {6k*rscale}

* ---------------------------------------------------------------------------
* Load amplifier
* ---------------------------------------------------------------------------
* vrep falls when the replica low level falls below vref. The amplifier and
* Cres hold vrep at its operating level in standby. The ring's load gates
* (vload) sit at vdd while run is low and take their charge from Cres when
* it rises, which moves vrep by about 17 mV. The amplifier, at eight times
* its first current, restores it within about 0.4 ns.
* Cres alone on vrep left the loop through the replica's half node with
* too little phase margin, and the ring's period rang for several ns after
* every band or DAC step. Rres in series with Cres damps it and still
* passes the wake's charge to the load gates in a few ps. Rres sits on the
* ground side, because with it on vrep the vtoi sweep's operating point
* at ff failed.
Nota_half  mirror half     ota_tail vss nmos_slvt l=40n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; slvt, inputs near 0.37 V at ss
Nota_ref   vrep   vref     ota_tail vss nmos_slvt l=40n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; matches Nota_half
Nota_load  mirror mirror   vdd      vdd pmos_lvt  l=40n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; 64 fins, mirror load
Nota_copy  vrep   mirror   vdd      vdd pmos_lvt  l=40n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; matches Nota_load
Nota_tail  ota_tail gate_ota vss    vss nmos_lvt  l=40n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; 32 bias units, 160 uA
Nstandby   vrep   en       vdd      vdd pmos_lvt  l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; 2 fins, parks vrep while the bias is off
Cres       vrep   res      {1p*cscale}                                                                             ; 20 times the ring's load gates
Rres       res    vss      {150*rscale}                                                                            ; 150 ohm, a zero that damps the replica loop, below the 300 that left band 15 ringing at ss

* ---------------------------------------------------------------------------
* Ring load gates
* ---------------------------------------------------------------------------
Nrunbp     runb   run      vdd      vdd pmos_lvt  l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}      ; drives the 48-fin pass gate
Nrunbn     runb   run      vss      vss nmos_lvt  l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}      ; same as Nrunbp
Npassp     vload  runb     vrep     vdd pmos_lvt  l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  ; 48 fins, the loads turn on with the tails
Npassn     vload  run      vrep     vss nmos_lvt  l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp}  ; same as Npassp
Npark      vload  run      vdd      vdd pmos_lvt  l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}      ; 4 fins, turns the ring loads off while run is low

* ---------------------------------------------------------------------------
* Local wire loads
* ---------------------------------------------------------------------------
Chalf      half      vss {0.15f*cscale*wire}
Ctail      tail      vss {0.15f*cscale*wire}
Csrc       src       vss {0.15f*cscale*wire}
Cgate_base gate_base vss {0.15f*cscale*wire}
Cgate_b0   gate_b0   vss {0.15f*cscale*wire}
Cgate_b1   gate_b1   vss {0.15f*cscale*wire}
Cgate_b2   gate_b2   vss {0.15f*cscale*wire}
Cgate_b3   gate_b3   vss {0.15f*cscale*wire}
Csum       sum       vss {0.15f*cscale*wire}
Cctl0      ctl0      vss {0.15f*cscale*wire}
Cctl1      ctl1      vss {0.15f*cscale*wire}
Cg0b       g0b       vss {0.15f*cscale*wire}
Cg1b       g1b       vss {0.15f*cscale*wire}
Ccommon    common    vss {0.15f*cscale*wire}
Cgate_ota  gate_ota  vss {0.15f*cscale*wire}
Cvref      vref      vss {0.15f*cscale*wire}
Cvlow      vlow      vss {0.15f*cscale*wire}
Cmirror    mirror    vss {0.15f*cscale*wire}
Cota_tail  ota_tail  vss {0.15f*cscale*wire}
Cvrep      vrep      vss {0.15f*cscale*wire}
Cres_node  res       vss {0.15f*cscale*wire}
Crunb      runb      vss {0.15f*cscale*wire}

.ends ring_replica
