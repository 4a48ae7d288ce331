* ============================================================================
* bbpd.sp  StrongARM bang-bang detector with SR hold latch
* ============================================================================

.subckt bbpd vdd vss en ref div divb up upb

* ----------------------------------------------------------------------------
* StrongARM latch, evaluates while ref is high
* ----------------------------------------------------------------------------
Ntail  tail  ref   gated vss nmos_lvt l=20n nfin=8 ; fast tail, sets the regeneration current
Nen    gated en    vss   vss nmos_lvt l=20n nfin=8 ; stops evaluation while en is low
Nptail tail  en    vdd   vdd pmos_lvt l=20n nfin=1 ; parks the tail at vdd while en is low, so it has a DC level
Ninp   nodep div   tail  vss nmos_lvt l=20n nfin=4 ; input pair, div side
Ninn   noden divb  tail  vss nmos_lvt l=20n nfin=4 ; input pair, divb side
Nlatp  outp  outn  nodep vss nmos_lvt l=20n nfin=4 ; cross-coupled NMOS
Nlatn  outn  outp  noden vss nmos_lvt l=20n nfin=4 ; cross-coupled NMOS
Nplatp  outp  outn  vdd   vdd pmos_lvt l=20n nfin=4 ; cross-coupled PMOS
Nplatn  outn  outp  vdd   vdd pmos_lvt l=20n nfin=4 ; cross-coupled PMOS
Nprstp  outp  ref   vdd   vdd pmos_lvt l=20n nfin=2 ; precharge
Nprstn  outn  ref   vdd   vdd pmos_lvt l=20n nfin=2 ; precharge
Nprsip  nodep ref   vdd   vdd pmos_lvt l=20n nfin=1 ; precharge, clears the previous decision
Nprsin  noden ref   vdd   vdd pmos_lvt l=20n nfin=1 ; precharge, clears the previous decision

* ----------------------------------------------------------------------------
* SR latch, holds the decision while the StrongARM precharges
* ----------------------------------------------------------------------------
* outn falls when div is still low at the edge, which sets up. Both gates
* are three-input NANDs, the spare input of the up side tied high, so outp
* and outn see the same load. en low forces upb high and up low.
Npupa  up   outn vdd  vdd pmos_lvt l=20n nfin=2 ; NAND3 pull-up, set input
Npupb  up   upb  vdd  vdd pmos_lvt l=20n nfin=2 ; NAND3 pull-up, feedback
Nupa  up   outn upm1 vss nmos_lvt l=20n nfin=4 ; NAND3 stack, set input on top as on the other side
Nupb  upm1 upb  upm2 vss nmos_lvt l=20n nfin=4 ; NAND3 stack, feedback
Nupc  upm2 vdd  vss  vss nmos_lvt l=20n nfin=4 ; NAND3 stack, spare input held on
Npdna  upb  outp vdd  vdd pmos_lvt l=20n nfin=2 ; NAND3 pull-up, reset input
Npdnb  upb  up   vdd  vdd pmos_lvt l=20n nfin=2 ; NAND3 pull-up, feedback
Npdnc  upb  en   vdd  vdd pmos_lvt l=20n nfin=2 ; NAND3 pull-up, en
Ndna  upb  outp dnm1 vss nmos_lvt l=20n nfin=4 ; NAND3 stack, reset input
Ndnb  dnm1 up   dnm2 vss nmos_lvt l=20n nfin=4 ; NAND3 stack, feedback
Ndnc  dnm2 en   vss  vss nmos_lvt l=20n nfin=4 ; NAND3 stack, en
Npdm2  dnm2 en   vdd  vdd pmos_lvt l=20n nfin=1 ; parks the stack node at vdd while en is low, so it has a DC level
Npum2  upm2 vdd  vdd  vdd pmos_lvt l=20n nfin=1 ; held off, matches the load of Npdm2 on the up side

* The kit's models carry no source or drain diffusion capacitance (no
* junction area, cfs = 0), so the stack nodes add 0.04 fF for each fin on
* them. With the wire load alone, div kicked tail above vdd and its fall
* when ref rose stopped the transient at ff.
Ctail  tail  vss {(0.68f + 0.15f*wire)*cscale} ; 17 fins
Cgated gated vss {(0.64f + 0.15f*wire)*cscale} ; 16 fins
Cnodep nodep vss {(0.36f + 0.15f*wire)*cscale} ; 9 fins
Cnoden noden vss {(0.36f + 0.15f*wire)*cscale} ; 9 fins
Coutp  outp  vss {0.15f*cscale*wire}
Coutn  outn  vss {0.15f*cscale*wire}
Cupm1  upm1  vss {0.15f*cscale*wire}
Cupm2  upm2  vss {0.15f*cscale*wire}
Cdnm1  dnm1  vss {0.15f*cscale*wire}
Cdnm2  dnm2  vss {0.15f*cscale*wire}
.ends bbpd
