* ============================================================================
* vtoi.sp  Control voltage to controlled-leg current
* ============================================================================

.subckt vtoi vdd vss en vbn vctl vbc
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* ---------------------------------------------------------------------------
* Enable and bias lines
* ---------------------------------------------------------------------------
Nen_p      enb    en     vdd    vdd pmos_lvt  l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; minimum inverter
Nen_n      enb    en     vss    vss nmos_lvt  l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; minimum inverter
Nbias_pass nbias  en     vbn    vss nmos_lvt  l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; passes vbn, gates draw no current
Nbias_clr  nbias  enb    vss    vss nmos_lvt  l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; clears every NMOS source while en is low

Nbias      pbias  nbias  vss    vss nmos_lvt  l=40n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; one bias unit, 5 uA
Nbias_load pbias  pbias  vdd    vdd pmos_lvt  l=40n  nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  ; PMOS gate line, 0.6 uA a fin
Nbias_off  pbias  en     vdd    vdd pmos_lvt  l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; parks pbias at vdd while en is low

* The cascode gates sit one resistor drop away from a replica of the cascode
* device. The bias current is a threshold over a resistor, so each drop
* holds near 0.12 V over process and resistor spread.
Ncasn_src  vcasn  pbias  vdd    vdd pmos_lvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; 2.5 uA
Ncasn_rep  vcasn  vcasn  casn_r vss nmos_lvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; replica of Ncas_a
Rcasn      casn_r vss    {48k*rscale}
Ncasp_snk  vcasp  nbias  vss    vss nmos_lvt  l=40n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; half a bias unit, 2.5 uA
Ncasp_rep  vcasp  vcasp  casp_r vdd pmos_lvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; replica of Npcas_a
Rcasp      vdd    casp_r {50k*rscale}

* The fold sinks have their own long-channel gate line, so their mismatch
* stays well inside the 2.5 uA that the input pair can steer.
Nsink_src  nsink  pbias  vdd    vdd pmos_lvt  l=40n  nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  ; 5 uA
Nsink_dio  nsink  nsink  vss    vss nmos_lvt  l=160n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  ; gate line of the fold sinks

* ---------------------------------------------------------------------------
* First stage, folded cascode
* ---------------------------------------------------------------------------
* vctl drives the diode side and vr the output side, so the loop through the
* common source and Nforce is negative.
Ntail      tail   pbias  vdd    vdd pmos_lvt  l=40n  nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  ; 5 uA, low density keeps it saturated at vctl = 0.30 V, ss
Nin_ctl    fold_a vctl   tail   vdd pmos_rvt  l=40n  nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  ; rvt for drain room at vctl = 0, weak inversion
Nin_fb     fold_b vr     tail   vdd pmos_rvt  l=40n  nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  ; matches Nin_ctl
Nsink_a    fold_a nsink  vss    vss nmos_lvt  l=160n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  ; 5 uA, 3.8 mV sigma
Nsink_b    fold_b nsink  vss    vss nmos_lvt  l=160n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  ; matches Nsink_a
Ncas_a     pgate  vcasn  fold_a vss nmos_lvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; holds fold_a near 0.13 V
Ncas_b     x      vcasn  fold_b vss nmos_lvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; matches Ncas_a
Nmir_a     mid_a  pgate  vdd    vdd pmos_lvt  l=80n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; 7.5 mV sigma, dense enough to leave the cascode room
Nmir_b     mid_b  pgate  vdd    vdd pmos_lvt  l=80n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; matches Nmir_a
Npcas_a    pgate  vcasp  mid_a  vdd pmos_lvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; low-voltage cascode
Npcas_b    x      vcasp  mid_b  vdd pmos_lvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; matches Npcas_a

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* Ncs_fine sets the systematic offset so that the error at ss stays within
* 0.9 codes. A fifth fin on Ncs would move it by about 0.8 codes.
Ncs        drive  x      vdd    vdd pmos_lvt  l=40n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; same density as the mirror, so x sits near pgate
Ncs_fine   drive  x      vdd    vdd pmos_lvt  l=160n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; about a fifth of one Ncs fin
Nsink2     drive  nbias  vss    vss nmos_lvt  l=40n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; one bias unit, 5 uA
Rzero      x      comp   {13.5k*rscale}                   ; lower favours ff, higher the ff hot crossing
Ccomp      comp   drive  {60f*cscale}                     ; 55 deg or more at code 1023 at every corner
Ndrive_off drive  en     vdd    vdd pmos_lvt  l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; turns the output devices off while en is low

* ---------------------------------------------------------------------------
* Standby levels
* ---------------------------------------------------------------------------
* With en low every amplifier node is tied to a rail and no branch conducts.
* The switches on x and pgate are sram, because at ss, 125 C the leakage of
* an lvt switch unbalances the first stage by about 0.2 codes.
Ntail_off  tail   en     vdd    vdd pmos_lvt  l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; lifts tail, the inputs then hold both folds at vdd
Nx_off     x      en     vdd    vdd pmos_sram l=40n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; holds Ncs off
Ncasp_off  vcasp  en     vdd    vdd pmos_lvt  l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; turns both PMOS cascodes off
Npgate_clr pgate  enb    vss    vss nmos_sram l=40n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; turns the mirror on, so mid_a and mid_b sit at vdd
Ncasn_clr  vcasn  enb    vss    vss nmos_lvt  l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; turns both NMOS cascodes off
Nsink_clr  nsink  enb    vss    vss nmos_lvt  l=20n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; turns the fold sinks off

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* Nforce and Ncopy carry a standing current that the sinks on their drains
* take back out, so the amplifier keeps control at code 0 while R_V and
* Ndiode carry almost nothing. The cascodes have their gates at vss and
* are off at code 0. force and copy then sit at 6 mV to 113 mV, where each
* is set by a 1:8 pair, so the sinks work in triode at equal drain voltage
* and still match. A sink on vr or vbc would have no drain voltage there.
* With en low the sinks and Nforce are off, and force and copy fall to vss
* through the cascodes. The output pair stays sram, which has the lowest
* leakage for its on current at ss, 125 C.
Nforce     force  drive  vdd    vdd pmos_sram l=40n  nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp} ; 0.31 mA at 0.30 V at ss with 0.25 V across it
Nforce_cas vr     vss    force  vdd pmos_lvt  l=20n  nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} ; gate at vss, lowest Vsg at 0.30 V
Nstand     force  nbias  vss    vss nmos_lvt  l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; 1 to 15 uA at code 0, long for matching
Ncopy      copy   drive  vdd    vdd pmos_sram l=40n  nfin=12 asej={12*ja} adej={12*ja} psej={12*jp} pdej={12*jp} ; 1:8 copy of Nforce
Ncopy_cas  vbc    vss    copy   vdd pmos_lvt  l=20n  nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}  ; 1:8 copy of Nforce_cas
Nstand_copy copy  nbias  vss    vss nmos_lvt  l=320n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; 1:8 copy of Nstand
* Ndiode is shorter than the 80 nm references on vbc, so the ring's
* controlled current rises slightly faster than vctl. This offsets the
* ring's frequency, which rises as about the 0.7th power of its current at
* ss, and cuts the spread of df/dcode from 30% to 18% at ss.
Ndiode     vbc    vbc    vss    vss nmos_lvt  l=20n  nfin=20 asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp} ; 20 fins at 20 nm, about 0.75 uA a fin at DAC code 1023
Rv         vr     vss    {1.2k*rscale}

* ---------------------------------------------------------------------------
* Local wire loads
* ---------------------------------------------------------------------------
Cenb       enb    vss    {0.15f*cscale*wire}
Cnbias     nbias  vss    {0.15f*cscale*wire}
Cnsink     nsink  vss    {0.15f*cscale*wire}
Cpbias     pbias  vss    {0.15f*cscale*wire}
Cvcasn     vcasn  vss    {0.15f*cscale*wire}
Ccasn_r    casn_r vss    {0.15f*cscale*wire}
Cvcasp     vcasp  vss    {0.15f*cscale*wire}
Ccasp_r    casp_r vss    {0.15f*cscale*wire}
Ctail      tail   vss    {0.15f*cscale*wire}
Cfold_a    fold_a vss    {0.15f*cscale*wire}
Cfold_b    fold_b vss    {0.15f*cscale*wire}
Cpgate     pgate  vss    {0.15f*cscale*wire}
Cx         x      vss    {0.15f*cscale*wire}
Cmid_a     mid_a  vss    {0.15f*cscale*wire}
Cmid_b     mid_b  vss    {0.15f*cscale*wire}
Ccomp_w    comp   vss    {0.15f*cscale*wire}
Cdrive     drive  vss    {0.15f*cscale*wire}
Cvr        vr     vss    {0.15f*cscale*wire}
Cforce     force  vss    {0.15f*cscale*wire}
Ccopy      copy   vss    {0.15f*cscale*wire}

.ends vtoi
