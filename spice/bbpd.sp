* ============================================================================
* bbpd.sp  StrongARM bang-bang detector with SR hold latch
* ============================================================================

.subckt bbpd vdd vss en ref div divb up upb
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* ----------------------------------------------------------------------------
* StrongARM latch, evaluates while ref is high
* ----------------------------------------------------------------------------
Ntail  tail  ref   gated vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} ; fast tail, sets the regeneration current
Nen    gated en    vss   vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} ; stops evaluation while en is low
Nptail tail  en    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; parks the tail at vdd while en is low, so it has a DC level
Ninp   nodep div   tail  vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; input pair, div side
Ninn   noden divb  tail  vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; input pair, divb side
Nlatp  outp  outn  nodep vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; cross-coupled NMOS
Nlatn  outn  outp  noden vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; cross-coupled NMOS
Nplatp  outp  outn  vdd   vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; cross-coupled PMOS
Nplatn  outn  outp  vdd   vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; cross-coupled PMOS
Nprstp  outp  ref   vdd   vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; precharge
Nprstn  outn  ref   vdd   vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; precharge
Nprsip  nodep ref   vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; precharge, clears the previous decision
Nprsin  noden ref   vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; precharge, clears the previous decision

* ----------------------------------------------------------------------------
* SR latch, holds the decision while the StrongARM precharges
* ----------------------------------------------------------------------------
* outn falls when div is still low at the edge, which sets up. Both gates
* are three-input NANDs, the spare input of the up side tied high, so outp
* and outn see the same load. en low forces upb high and up low.
Npupa  up   outn vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; NAND3 pull-up, set input
Npupb  up   upb  vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; NAND3 pull-up, feedback
Nupa  up   outn upm1 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; NAND3 stack, set input on top as on the other side
Nupb  upm1 upb  upm2 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; NAND3 stack, feedback
Nupc  upm2 vdd  vss  vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; NAND3 stack, spare input held on
Npdna  upb  outp vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; NAND3 pull-up, reset input
Npdnb  upb  up   vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; NAND3 pull-up, feedback
Npdnc  upb  en   vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; NAND3 pull-up, en
Ndna  upb  outp dnm1 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; NAND3 stack, reset input
Ndnb  dnm1 up   dnm2 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; NAND3 stack, feedback
Ndnc  dnm2 en   vss  vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; NAND3 stack, en
Npdm2  dnm2 en   vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; parks the stack node at vdd while en is low, so it has a DC level
Npum2  upm2 vdd  vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; held off, matches the load of Npdm2 on the up side

* The stack nodes carry the junctions of their devices. With the wire load
* alone and no junctions, div kicked tail above vdd and its fall when ref
* rose stopped the transient at ff.
Ctail  tail  vss {0.15f*cscale*wire}
Cgated gated vss {0.15f*cscale*wire}
Cnodep nodep vss {0.15f*cscale*wire}
Cnoden noden vss {0.15f*cscale*wire}
Coutp  outp  vss {0.15f*cscale*wire}
Coutn  outn  vss {0.15f*cscale*wire}
Cupm1  upm1  vss {0.15f*cscale*wire}
Cupm2  upm2  vss {0.15f*cscale*wire}
Cdnm1  dnm1  vss {0.15f*cscale*wire}
Cdnm2  dnm2  vss {0.15f*cscale*wire}
.ends bbpd
