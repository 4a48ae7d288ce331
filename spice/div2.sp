* ============================================================================
* div2.sp  TSPC divide-by-two with static reset
* ============================================================================

.subckt div2 vdd vss clk rstb q qb
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* master, transparent while clk is low
* Reset holds x high as well as qb, so y is discharged whenever clk is high.
* A release while clk is high then leaves qb alone, and the first toggle is
* the first rising edge after a low phase. With qb alone held, y stayed
* precharged and the slave pulled qb low at the release itself, which cost
* the first divider period one input period (doc/notes/divider.rst).
Nm1p  mid   qb    vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; two in series, 2 fins keep the x rise short
Nm2p  x     clk   mid vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; same as Nm1p
Nm1n  x     qb    xr  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; one fin loads qb less
Nrxn  xr    rstb  vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; cuts the x pull-down in reset, 2 fins keep most of the drive of Nm1n
Nrxp  x     rstb  vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; holds x high in reset, minimum

* precharged evaluate stage
Npre  y     clk   vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; precharges y within the low half of the clock
Nev1  y     x     ev  vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; two-high stack, 2 fins to discharge y quickly
Nev2  ev    clk   vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; same as Nev1

* slave, qb evaluates while clk is high
Nsp   qb    y     vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; balances the three-high stack below
Nsn1  qb    clk   sa  vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; clock device at the output, least charge sharing
Nsn2  sa    y     sb  vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; same as Nsn1
Nrcut sb    rstb  vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; opens the qb pull-down in reset, same as Nsn1
Nrset qb    rstb  vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; holds qb high in reset, one fin keeps qb light

* output
Noutp q     qb    vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; drives the divcnt clock inverter and 1 fF
Noutn q     qb    vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; same as Noutp

* Without the junctions of its devices mid rose 95 mV above vdd at ff and
* its fall stopped the transient.
Cmid  mid   vss {0.15f*cscale*wire}
Cx    x     vss {0.15f*cscale*wire}
Cxr   xr    vss {0.15f*cscale*wire}
Cy    y     vss {0.15f*cscale*wire}
Cev   ev    vss {0.15f*cscale*wire}
Csa   sa    vss {0.15f*cscale*wire}
Csb   sb    vss {0.15f*cscale*wire}
.ends div2
