* ============================================================================
* outbuf.sp  Ring output to full-swing CMOS clock
* ============================================================================

.subckt outbuf vdd vss en inp inn out
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* ----------------------------------------------------------------------------
* Self-biased input pair
* ----------------------------------------------------------------------------
* Each input inverter is AC coupled and biased at its own trip point by Rfa
* or Rfb, which takes most of its threshold offset out of the duty cycle. The
* coupling corner, about 100 MHz, is far below the 2.5 GHz bottom of the range.
Cca   ina  inp  {15f*cscale}
Ccb   inb  inn  {15f*cscale}
Rfa   ina  outa {100k*rscale}
Rfb   inb  outb {100k*rscale}

Nap   outa ina  vdd vdd pmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp}  ; 6 fins for matching, twice the latch so the bias point is stable
Nan   outa ina  vg  vss nmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp}  ; same as Nap
Nbp   outb inb  vdd vdd pmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp}  ; twin of Nap, keeps the pair symmetric
Nbn   outb inb  vg  vss nmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp}  ; same as Nbp

* Cross-coupled pair, a sixth of the input inverters, so its loop gain stays
* below one and it does not latch. It couples outa and outb, which averages
* the inp and inn crossings against an asymmetric ring waveform. A half-size
* pair latched, and its flips stopped the transient at ff with a time step
* too small (doc/notes/outbuf.rst).
Nlap  outa outb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; a sixth of Nap, loop gain under one
Nlan  outa outb vg  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; a sixth of Nan
Nlbp  outb outa vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; a sixth of Nbp
Nlbn  outb outa vg  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; a sixth of Nbn

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* While en is low the footer cuts the input stage current and Nhold parks
* outa high, so out is low. Npark pulls ina to about one slvt threshold,
* below the trip point by about half the coupled ring swing, because the
* ring rests at the low level of inp and its first edge rises. The first
* rising edge of out is then the ring's first edge, with no edge when en
* rises. Nholdb and Nvgh park outb and vg at vdd as well, because leakage
* alone set them in standby and the operating point at ff failed.
Nfoot vg   en   vss vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} ; wide, so the footer slows the falling edges little
Nhold outa en   vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; static hold, fights nothing while en is low
Nholdb outb en  vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; twin of Nhold, keeps the pair loads equal
Npark vss  en   ina vdd pmos_slvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; one fin against the 7 uA that Rfa passes from outa
Nvgh  vg   en   vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; one fin, only sets vg while the footer is off

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------
Ns2p  s2   outa vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; 4 fins hold its threshold offset near 15 mV
Ns2n  s2   outa vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; same as Ns2p
Ns3p  s3   s2   vdd vdd pmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp}  ; fanout 4 into the output stage
Ns3n  s3   s2   vss vss nmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp}  ; same as Ns3p
Ns4p  out  s3   vdd vdd pmos_lvt l=20n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp} pdej={12*jp} ; 12-fin clock root and 7 fF, 12:10 centres the duty at ss
Ns4n  out  s3   vss vss nmos_lvt l=20n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp} pdej={10*jp} ; see Ns4p

Cina  ina  vss {0.15f*cscale*wire}
Cinb  inb  vss {0.15f*cscale*wire}
Couta outa vss {0.15f*cscale*wire}
Coutb outb vss {0.15f*cscale*wire}
Cvg   vg   vss {0.15f*cscale*wire}
Cs2   s2   vss {0.15f*cscale*wire}
Cs3   s3   vss {0.15f*cscale*wire}
.ends outbuf
