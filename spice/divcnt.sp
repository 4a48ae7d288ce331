* ============================================================================
* divcnt.sp  Programmable Johnson counter, modulus 5 to 10
* ============================================================================

.subckt divcnt vdd vss clk rstb m3 m2 m1 m0 div divb
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* ----------------------------------------------------------------------------
* Clock phases
* ----------------------------------------------------------------------------
Nckbp ckb   clk   vdd   vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} ; 12 pass-gate loads and Nckp
Nckbn ckb   clk   vss   vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} ; same as Nckbp
Nckp  ck    ckb   vdd   vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} ; 12 pass-gate loads, edges matched to ckb
Nckn  ck    ckb   vss   vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} ; same as Nckp

* ----------------------------------------------------------------------------
* Flops q1 to q6
* ----------------------------------------------------------------------------
* Reset pulls the slave storage node high, so q is low. This needs clk low
* during reset, which div2 provides, and it leaves no node floating at the
* operating point.

* q1
Nm1p   a1    ck    fb    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; master pass gate, open while clk is low
Nm1n   a1    ckb   fb    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; other half of the master pass gate
Ni1p   b1    a1    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pass gate and one inverter load
Ni1n   b1    a1    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ni1p
Ns1n   c1    ck    b1    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; slave pass gate, open while clk is high
Ns1p   c1    ckb   b1    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; other half of the slave pass gate
No1p   q1    c1    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, load is two pass gates and an inverter
No1n   q1    c1    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as No1p
Nr1    c1    rstb  vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; holds c1 high in reset, minimum

* q2
Nm2p   a2    ck    q1    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nm1p
Nm2n   a2    ckb   q1    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nm1n
Ni2p   b2    a2    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ni1p
Ni2n   b2    a2    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ni1n
Ns2n   c2    ck    b2    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ns1n
Ns2p   c2    ckb   b2    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ns1p
No2p   q2    c2    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as No1p
No2n   q2    c2    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as No1n
Nr2    c2    rstb  vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nr1

* q3
Nm3p   a3    ck    q2    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nm1p
Nm3n   a3    ckb   q2    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nm1n
Ni3p   b3    a3    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ni1p
Ni3n   b3    a3    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ni1n
Ns3n   c3    ck    b3    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ns1n
Ns3p   c3    ckb   b3    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ns1p
No3p   q3    c3    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as No1p
No3n   q3    c3    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as No1n
Nr3    c3    rstb  vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nr1

* q4
Nm4p   a4    ck    seg2  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nm1p
Nm4n   a4    ckb   seg2  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nm1n
Ni4p   b4    a4    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ni1p
Ni4n   b4    a4    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ni1n
Ns4n   c4    ck    b4    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ns1n
Ns4p   c4    ckb   b4    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ns1p
No4p   q4    c4    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as No1p
No4n   q4    c4    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as No1n
Nr4    c4    rstb  vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nr1

* q5
Nm5p   a5    ck    seg1  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nm1p
Nm5n   a5    ckb   seg1  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nm1n
Ni5p   b5    a5    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ni1p
Ni5n   b5    a5    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ni1n
Ns5n   c5    ck    b5    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ns1n
Ns5p   c5    ckb   b5    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ns1p
No5p   q5    c5    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as No1p
No5n   q5    c5    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as No1n
Nr5    c5    rstb  vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nr1

* q6
Nm6p   a6    ck    q5    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nm1p
Nm6n   a6    ckb   q5    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nm1n
Ni6p   b6    a6    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ni1p
Ni6n   b6    a6    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ni1n
Ns6n   c6    ck    b6    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ns1n
Ns6p   c6    ckb   b6    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Ns1p
No6p   q6    c6    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as No1p
No6n   q6    c6    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as No1n
Nr6    c6    rstb  vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; same as Nr1

* ----------------------------------------------------------------------------
* Length select
* ----------------------------------------------------------------------------
* The loop runs through q1, then q2 and q3 when m3 is high, then q4 when m1
* is high, then q5. That is j = 2 + 2*m3 + m1 flops, and M = 2j + m0. m2
* serves as the complement of m3, which holds for every code from 5 to 10.
Nt1n   seg2  m3    q3    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; passes q3 when m3 is high, static select
Nt1p   seg2  m2    q3    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; other half of the q3 pass gate
Nt2n   seg2  m2    q1    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; passes q1 when m3 is low
Nt2p   seg2  m3    q1    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; other half of the q1 pass gate
Nt3n   seg1  m1    q4    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; passes q4 when m1 is high
Nt3p   seg1  m1b   q4    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; other half of the q4 pass gate
Nt4n   seg1  m1b   seg2  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; passes seg2 when m1 is low
Nt4p   seg1  m1    seg2  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; other half of the seg2 pass gate
Nibp   m1b   m1    vdd   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static select, minimum
Nibn   m1b   m1    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static select, minimum

* ----------------------------------------------------------------------------
* Feedback
* ----------------------------------------------------------------------------
* fb = not (q5 or (m0 and q6)). With m0 high, q6 joins the loop and its
* all-ones state is skipped, so q1 is high for j of the 2j + 1 cycles.
Nf1n   fb    q5    vss   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; one pass-gate load, minimum
Nf2n   fb    m0    fn    vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; two in series match Nf1n
Nf3n   fn    q6    vss   vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; same as Nf2n
Nf1p   fp    q5    vdd   vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; in series with Nf2p or Nf3p
Nf2p   fb    m0    fp    vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; same as Nf1p
Nf3p   fb    q6    fp    vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; same as Nf1p

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* div is q1 through two inverters, so no decode logic sits between the clock
* and its edges. div trails divb by one inverter delay.
Nd1p   divb  q1    vdd   vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; detector input and 1 fF of wire
Nd1n   divb  q1    vss   vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; same as Nd1p
Nd2p   div   divb  vdd   vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; same load as divb
Nd2n   div   divb  vss   vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; same as Nd2p

Cckb   ckb   vss {0.15f*cscale*wire}
Cck    ck    vss {0.15f*cscale*wire}
Ca1    a1    vss {0.15f*cscale*wire}
Cb1    b1    vss {0.15f*cscale*wire}
Cc1    c1    vss {0.15f*cscale*wire}
Cq1    q1    vss {0.15f*cscale*wire}
Ca2    a2    vss {0.15f*cscale*wire}
Cb2    b2    vss {0.15f*cscale*wire}
Cc2    c2    vss {0.15f*cscale*wire}
Cq2    q2    vss {0.15f*cscale*wire}
Ca3    a3    vss {0.15f*cscale*wire}
Cb3    b3    vss {0.15f*cscale*wire}
Cc3    c3    vss {0.15f*cscale*wire}
Cq3    q3    vss {0.15f*cscale*wire}
Ca4    a4    vss {0.15f*cscale*wire}
Cb4    b4    vss {0.15f*cscale*wire}
Cc4    c4    vss {0.15f*cscale*wire}
Cq4    q4    vss {0.15f*cscale*wire}
Ca5    a5    vss {0.15f*cscale*wire}
Cb5    b5    vss {0.15f*cscale*wire}
Cc5    c5    vss {0.15f*cscale*wire}
Cq5    q5    vss {0.15f*cscale*wire}
Ca6    a6    vss {0.15f*cscale*wire}
Cb6    b6    vss {0.15f*cscale*wire}
Cc6    c6    vss {0.15f*cscale*wire}
Cq6    q6    vss {0.15f*cscale*wire}
Cseg2  seg2  vss {0.15f*cscale*wire}
Cseg1  seg1  vss {0.15f*cscale*wire}
Cm1b   m1b   vss {0.15f*cscale*wire}
Cfb    fb    vss {0.15f*cscale*wire}
Cfn    fn    vss {0.15f*cscale*wire}
Cfp    fp    vss {0.15f*cscale*wire}
.ends divcnt
