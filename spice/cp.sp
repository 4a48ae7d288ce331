* ============================================================================
* cp.sp  Proportional current, steered to vctl or dump
* ============================================================================

.subckt cp vdd vss en vbp kp5 kp4 kp3 kp2 kp1 kp0 up upb vctl dump
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* ----------------------------------------------------------------------------
* Weighted sources, 16 fins at l = 6.4 um a DAC unit
* ----------------------------------------------------------------------------
* Each weight is a fin count at one length, with the DAC unit's fins to
* length, and 16 times its area so that kp's mismatch stays within the row.
Nsrc5 s5 vbp vdd vdd pmos_lvt l=6400n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} ; 4 units
Nsrc4 s4 vbp vdd vdd pmos_lvt l=6400n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; 2 units
Nsrc3 s3 vbp vdd vdd pmos_lvt l=6400n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} ; 1 unit
Nsrc2 s2 vbp vdd vdd pmos_lvt l=6400n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}   ; 1/2 unit
Nsrc1 s1 vbp vdd vdd pmos_lvt l=6400n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}   ; 1/4 unit
Nsrc0 s0 vbp vdd vdd pmos_lvt l=6400n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}   ; 1/8 unit

* ----------------------------------------------------------------------------
* Code and enable switches
* ----------------------------------------------------------------------------
Nsel5 sum kp5n s5 vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; 0.8 uA, under 5 mV drop
Nsel4 sum kp4n s4 vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, 0.4 uA
Nsel3 sum kp3n s3 vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, 0.2 uA
Nsel2 sum kp2n s2 vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, 0.1 uA
Nsel1 sum kp1n s1 vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, 50 nA
Nsel0 sum kp0n s0 vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, 25 nA
Nena  tail enb sum vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; opens the whole source while en is low
Nsum_off sum enb vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; parks sum at vss while en is low, so it has a DC level with kp = 0
Ntail_off tail enb vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; parks the tail at vss while en is low, when both steering switches are off

* Unused bits are dumped to vss, so their sources stay saturated, take no
* charge from the tail when kp changes, and cannot leak into I_P when hot.
Ndis5 s5 kp5n vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, unused bit
Ndis4 s4 kp4n vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, unused bit
Ndis3 s3 kp3n vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, unused bit
Ndis2 s2 kp2n vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, unused bit
Ndis1 s1 kp1n vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, unused bit
Ndis0 s0 kp0n vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, unused bit

Ninv5p kp5n kp5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninv5n kp5n kp5 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninv4p kp4n kp4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninv4n kp4n kp4 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninv3p kp3n kp3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninv3n kp3n kp3 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninv2p kp2n kp2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninv2n kp2n kp2 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninv1p kp1n kp1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninv1n kp1n kp1 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninv0p kp0n kp0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninv0n kp0n kp0 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static code bit
Ninvep enb  en  vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static enable
Ninven enb  en  vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static enable

* ----------------------------------------------------------------------------
* Steering pair
* ----------------------------------------------------------------------------
* Both switches are long, so each stays saturated with its gate at 0 V and
* holds the tail near 0.35 V whichever side conducts. The tail then carries
* no charge from one decision to the next.
Nup   vctl upb tail vdd pmos_lvt l=100n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; keeps the 1.6 uA of kp = 63 within the source headroom
Ndown dump up  tail vdd pmos_lvt l=100n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; mirror of Nup, so both sides match

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cs5   s5   vss {0.15f*cscale*wire}
Cs4   s4   vss {0.15f*cscale*wire}
Cs3   s3   vss {0.15f*cscale*wire}
Cs2   s2   vss {0.15f*cscale*wire}
Cs1   s1   vss {0.15f*cscale*wire}
Cs0   s0   vss {0.15f*cscale*wire}
Csum  sum  vss {0.15f*cscale*wire}
Ctail tail vss {0.15f*cscale*wire}
Ckp5n kp5n vss {0.15f*cscale*wire}
Ckp4n kp4n vss {0.15f*cscale*wire}
Ckp3n kp3n vss {0.15f*cscale*wire}
Ckp2n kp2n vss {0.15f*cscale*wire}
Ckp1n kp1n vss {0.15f*cscale*wire}
Ckp0n kp0n vss {0.15f*cscale*wire}
Cenb  enb  vss {0.15f*cscale*wire}
.ends cp
