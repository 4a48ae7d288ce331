* ============================================================================
* clkgate.sp  Glitch-free enable of the core clock output
* ============================================================================

.subckt clkgate vdd vss en clken clk out
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* ----------------------------------------------------------------------------
* Local clock
* ----------------------------------------------------------------------------
* The flops and the latch run on copies of clk one and two inverters late, so
* the latch always moves after the AND has seen clk fall.
Nkbp  gckb  clk   vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; drives the gck inverter and ten clock gates
Nkbn  gckb  clk   vss  vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; same as Nkbp
Nkp   gck   gckb  vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; drives ten clock gates
Nkn   gck   gckb  vss  vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; same as Nkp

* ----------------------------------------------------------------------------
* Synchroniser
* ----------------------------------------------------------------------------
* Two static flops that take clken on the falling edge of clk. Each keeper
* is an inverter and a transmission gate, so no node floats in standby. While
* en is low, pull-ups clear both master and slave, so a restart cannot reopen
* the gate from a value stored before the stop.

* first flop, master, open while clk is high
N1tn  a1    gck   clken vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; one fin, the keeper gate is off while it passes
N1tp  a1    gckb  clken vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1tn
N1ap  b1    a1    vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; drives the keeper and the slave gate
N1an  b1    a1    vss  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1ap
N1rp  b1    en    vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; reset, twice N1an so it wins at once
N1fp  f1    b1    vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; keeper, weak
N1fn  f1    b1    vss  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
N1kn  a1    gckb  f1   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
N1kp  a1    gck   f1   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp

* first flop, slave, open while clk is low
N1sn  c1    gckb  b1   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1tn
N1sp  c1    gck   b1   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1tn
N1rs  c1    en    vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; same as N1rp, resets q1 with clk high too
N1qp  q1    c1    vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; drives the second flop and a keeper
N1qn  q1    c1    vss  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1qp
N1hp  h1    q1    vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
N1hn  h1    q1    vss  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
N1jn  c1    gck   h1   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
N1jp  c1    gckb  h1   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp

* second flop, master
N2tn  a2    gck   q1   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1tn
N2tp  a2    gckb  q1   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1tn
N2ap  b2    a2    vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1ap
N2an  b2    a2    vss  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1ap
N2rp  b2    en    vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; same as N1rp
N2fp  f2    b2    vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
N2fn  f2    b2    vss  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
N2kn  a2    gckb  f2   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
N2kp  a2    gck   f2   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp

* second flop, slave
N2sn  c2    gckb  b2   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1tn
N2sp  c2    gck   b2   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1tn
N2rs  c2    en    vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; same as N1rs
N2qp  q2    c2    vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1qp
N2qn  q2    c2    vss  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1qp
N2hp  h2    q2    vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
N2hn  h2    q2    vss  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
N2jn  c2    gck   h2   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
N2jp  c2    gckb  h2   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp

* ----------------------------------------------------------------------------
* Latch, open while clk is low
* ----------------------------------------------------------------------------
* g itself feeds the keeper gate, as it is the true copy of l1. While en is
* low Nlrs clears the latch directly, not through an open pass gate.
Nltn  l1    gckb  q2   vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1tn
Nltp  l1    gck   q2   vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1tn
Nlip  l2    l1    vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; drives only the g inverter
Nlin  l2    l1    vss  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as Nlip
Nlrs  l2    en    vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; same as N1rp, holds g low in standby at any clk level
Nlkn  l1    gck   g    vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
Nlkp  l1    gckb  g    vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; same as N1fp
Ngp   g     l2    vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; drives the 15 fins of g within half a cycle
Ngn   g     l2    vss  vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; same as Ngp

* ----------------------------------------------------------------------------
* AND and driver
* ----------------------------------------------------------------------------
* clk sits on the top device of the stack, next to the output, so g, which
* only moves while clk is low, never starts or ends a pulse. Nsp holds the
* stack node high while the gate is closed, which also gives it a DC level.
Nacp  nd    clk   vdd  vdd pmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp}  ; fanout 4 into the driver, as in outbuf
Nagp  nd    g     vdd  vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; only holds nd high while the gate is closed
Nacn  nd    clk   ns   vss nmos_lvt l=20n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp} pdej={10*jp} ; series pair sized for the rise of out
Nagn  ns    g     vss  vss nmos_lvt l=20n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp} pdej={12*jp} ; static input, wider than Nacn to spare the clk load
Nsp   ns    g     vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp}  ; only holds ns
Nop   out   nd    vdd  vdd pmos_lvt l=20n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp} pdej={12*jp} ; 12-fin clock root and 7 fF, as the outbuf driver
Non   out   nd    vss  vss nmos_lvt l=20n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp} pdej={10*jp} ; see Nop

Cgckb  gckb  vss {0.15f*cscale*wire}
Cgck   gck   vss {0.15f*cscale*wire}
Ca1    a1    vss {0.15f*cscale*wire}
Cb1    b1    vss {0.15f*cscale*wire}
Cf1    f1    vss {0.15f*cscale*wire}
Cc1    c1    vss {0.15f*cscale*wire}
Cq1    q1    vss {0.15f*cscale*wire}
Ch1    h1    vss {0.15f*cscale*wire}
Ca2    a2    vss {0.15f*cscale*wire}
Cb2    b2    vss {0.15f*cscale*wire}
Cf2    f2    vss {0.15f*cscale*wire}
Cc2    c2    vss {0.15f*cscale*wire}
Cq2    q2    vss {0.15f*cscale*wire}
Ch2    h2    vss {0.15f*cscale*wire}
Cl1    l1    vss {0.15f*cscale*wire}
Cl2    l2    vss {0.15f*cscale*wire}
Cg     g     vss {0.15f*cscale*wire}
Cnd    nd    vss {0.15f*cscale*wire}
Cns    ns    vss {0.15f*cscale*wire}
.ends clkgate
