* ============================================================================
* ring_cell.sp  Differential ring delay cell with banded tail
* ============================================================================

.subckt ring_cell vdd vss en run inp inn outp outn vbn vbc vload vlow b3 b2 b1 b0 g1 g0
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* ---------------------------------------------------------------------------
* Switching pair and loads
* ---------------------------------------------------------------------------
Npair_p  outn inp   src  vss nmos_lvt l=20n nfin=160 asej={160*ja} adej={160*ja} psej={160*jp} pdej={160*jp} ; 160 fins, low Vgs keeps the tail out of triode at the ss top
Npair_n  outp inn   src  vss nmos_lvt l=20n nfin=160 asej={160*ja} adej={160*ja} psej={160*jp} pdej={160*jp} ; matches Npair_p
Ncross_p outp outn  src  vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  ; 60 fins, gain at the crossing above 1.4 with the wider pair
Ncross_n outn outp  src  vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  ; matches Ncross_p
Nload_p  outp vload vdd   vdd pmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp}  ; 120 fins, lowers the vload that band 15 needs at ss
Nload_n  outn vload vdd   vdd pmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp}  ; matches Nload_p

* The load capacitors set most of the stage delay, so the wire load moves
* the frequency only a little. The 341 fins on each output add their
* junctions to these.
Cout_p   outp vss {25f*cscale}  ; 25 fF, band 0 at code 0 under 2.5 GHz at ss -40 C with 7% to spare
Cout_n   outn vss {25f*cscale}

* ---------------------------------------------------------------------------
* Tail legs
* ---------------------------------------------------------------------------
Ntail_base tail gate_base vss vss nmos_lvt l=40n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp}  ; 6 units of 10 fins, 25 uA a unit at tt
Ntail_b0   tail gate_b0   vss vss nmos_lvt l=40n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp} pdej={10*jp}  ; 1 unit
Ntail_b1   tail gate_b1   vss vss nmos_lvt l=40n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp}  ; 2 units
Ntail_b2   tail gate_b2   vss vss nmos_lvt l=40n nfin=40 asej={40*ja} adej={40*ja} psej={40*jp} pdej={40*jp}  ; 4 units
Ntail_b3   tail gate_b3   vss vss nmos_lvt l=40n nfin=80 asej={80*ja} adej={80*ja} psej={80*jp} pdej={80*jp}  ; 8 units

* ---------------------------------------------------------------------------
* Band leg gate lines
* ---------------------------------------------------------------------------
* A cleared line rests near one slvt threshold above vss, where the leg
* leaks under 0.1% of its on current. This saves an inverter for every bit.
Npass_b0  gate_b0 b0 gate_base vss nmos_lvt  l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; 1 fin, the line draws no static current
Nclear_b0 vss     b0 gate_b0   vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; 1 fin, discharges the line while b0 is low
Npass_b1  gate_b1 b1 gate_base vss nmos_lvt  l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as Npass_b0
Nclear_b1 vss     b1 gate_b1   vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as Nclear_b0
Npass_b2  gate_b2 b2 gate_base vss nmos_lvt  l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as Npass_b0
Nclear_b2 vss     b2 gate_b2   vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as Nclear_b0
Npass_b3  gate_b3 b3 gate_base vss nmos_lvt  l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as Npass_b0
Nclear_b3 vss     b3 gate_b3   vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as Nclear_b0

* ---------------------------------------------------------------------------
* Local tail reference
* ---------------------------------------------------------------------------
* The fixed and controlled parts are summed here and mirrored to every leg
* through gate_base, so every leg carries the same controlled share.
* A deselected gain device sits between two off switches at code 0, and
* at ff its drain then has no DC level, so Nrest_g0 and Nrest_g1 tie it
* to common.
* The reference devices run in weak inversion, where 8 mV at common or the
* DIBL of a 40 nm device as sum falls bends the current by a fifth over the
* DAC range, so Nsel_en is wide and the reference devices are long.
Nref_fix    sum  vbn common vss nmos_lvt l=160n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp} pdej={10*jp}  ; 10 fins, 8 uA fixed part at tt, long so sum's fall leaves it flat
Nref_ctl    sum  vbc common vss nmos_lvt l=80n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  ; 8 fins, lowest gain code share, 80 nm against DIBL
Nref_g0     ctl0 vbc common vss nmos_lvt l=80n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; 2 fins, adds a quarter of Nref_ctl
Nsel_g0     sum  g0  ctl0   vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; 2 fins, series switch outside the tail path
Ninv_g0p    g0b  g0  vdd    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; minimum inverter, g0 is static
Ninv_g0n    g0b  g0  vss    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; minimum inverter, g0 is static
Nrest_g0    ctl0 g0b common vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; 1 fin, rests ctl0 on common while g0 is low
Nref_g1     ctl1 vbc common vss nmos_lvt l=80n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp}  ; 3 fins, adds three eighths of Nref_ctl
Nsel_g1     sum  g1  ctl1   vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; as Nsel_g0
Ninv_g1p    g1b  g1  vdd    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as Ninv_g0p
Ninv_g1n    g1b  g1  vss    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as Ninv_g0n
Nrest_g1    ctl1 g1b common vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; as Nrest_g0
Nsel_en     common en vss   vss nmos_lvt l=20n nfin=128 asej={128*ja} adej={128*ja} psej={128*jp} pdej={128*jp}  ; 128 fins, under 2 mV drop, no source degeneration of the reference
Nfold_diode sum  sum vdd    vdd pmos_lvt l=80n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; 64 fins, weak inversion keeps the fall of sum small
Nfold_copy  gate_base sum vdd vdd pmos_lvt l=80n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; 1:1 copy of Nfold_diode
Nref_diode  gate_base gate_base vss vss nmos_lvt l=40n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; 4 fins, one tail unit is 2.5 references
Nclear_base vss en gate_base vdd pmos_slvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}       ; 2 fins, clears every leg while the bias is off
Nclear_common vss en common vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}     ; 1 fin, gives common a DC level while en is low

* ---------------------------------------------------------------------------
* Run switches
* ---------------------------------------------------------------------------
* The tail references stay biased on en, so gate_base, vbn and vbc hold
* their operating levels in standby, and run only cuts the pair from the
* tail legs. The replica parks vload at vdd while run is low, so the loads
* are off and nothing fights the standby holds.
* Npre_src holds src at vdd in standby. When the switch closes it shares
* that charge with the tail legs' drains, which the legs have pulled to
* vss, so src lands near its operating level instead of near vss.
Nrun1p runb run  vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}    ; 4 fins, drives Nrun2 and Npre_src
Nrun1n runb run  vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}    ; same as Nrun1p
Nrun2p runs runb vdd vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}    ; 8 fins, drives the 120 fins of the tail switch
Nrun2n runs runb vss vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}    ; same as Nrun2p
Nsw_tail src runs tail vss nmos_slvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp}  ; slvt at about 0.3 V of Vgs, 160 fins sped the ring 1.2% at tt and 80 fins slowed it 1.9% at ss
Npre_src src runs vdd  vdd pmos_lvt  l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}      ; 4 fins, only charges src in standby

* ---------------------------------------------------------------------------
* Standby state
* ---------------------------------------------------------------------------
* With run low outp rests at the ring's low level (vlow from the replica)
* and outn at vdd. ring.sp places the stages so that the ring has one
* pending edge, at its output, and the buffers behind it rely on that.
Nset_p outp run vlow vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; 2 fins, holds outp against the leakage of the off loads
Nset_n outn run vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; 1 fin, holds outn at vdd

* ---------------------------------------------------------------------------
* Local wire loads
* ---------------------------------------------------------------------------
Ctail      tail      vss {0.15f*cscale*wire}
Csrc       src       vss {0.15f*cscale*wire}
Crunb      runb      vss {0.15f*cscale*wire}
Cruns      runs      vss {0.15f*cscale*wire}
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

.ends ring_cell
