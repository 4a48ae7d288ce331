* ============================================================================
* div2.sp  TSPC divide-by-two with static reset
* ============================================================================

.subckt div2 vdd vss clk rstb q qb

* master, transparent while clk is low
Nm1p  mid   qb    vdd vdd pmos_lvt l=20n nfin=2 ; two in series, 2 fins keep the x rise short
Nm2p  x     clk   mid vdd pmos_lvt l=20n nfin=2 ; same as Nm1p
Nm1n  x     qb    vss vss nmos_lvt l=20n nfin=1 ; one fin pulls x down alone and loads qb less

* precharged evaluate stage
Npre  y     clk   vdd vdd pmos_lvt l=20n nfin=2 ; precharges y within the low half of the clock
Nev1  y     x     ev  vss nmos_lvt l=20n nfin=2 ; two-high stack, 2 fins to discharge y quickly
Nev2  ev    clk   vss vss nmos_lvt l=20n nfin=2 ; same as Nev1

* slave, qb evaluates while clk is high
Nsp   qb    y     vdd vdd pmos_lvt l=20n nfin=2 ; balances the three-high stack below
Nsn1  qb    clk   sa  vss nmos_lvt l=20n nfin=2 ; clock device at the output, least charge sharing
Nsn2  sa    y     sb  vss nmos_lvt l=20n nfin=2 ; same as Nsn1
Nrcut sb    rstb  vss vss nmos_lvt l=20n nfin=2 ; opens the qb pull-down in reset, same as Nsn1
Nrset qb    rstb  vdd vdd pmos_lvt l=20n nfin=1 ; holds qb high in reset, one fin keeps qb light

* output
Noutp q     qb    vdd vdd pmos_lvt l=20n nfin=2 ; drives the divcnt clock inverter and 1 fF
Noutn q     qb    vss vss nmos_lvt l=20n nfin=2 ; same as Noutp

* Stack nodes add 0.04 fF of diffusion a fin, which the kit's models leave
* out. Without it mid rose 95 mV above vdd at ff and its fall stopped the
* transient.
Cmid  mid   vss {(0.16f + 0.15f*wire)*cscale} ; 4 fins
Cx    x     vss {0.15f*cscale*wire}
Cy    y     vss {0.15f*cscale*wire}
Cev   ev    vss {(0.16f + 0.15f*wire)*cscale} ; 4 fins
Csa   sa    vss {(0.16f + 0.15f*wire)*cscale} ; 4 fins
Csb   sb    vss {(0.16f + 0.15f*wire)*cscale} ; 4 fins
.ends div2
