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
Nsrc2 s2 vbp vdd vdd pmos_lvt l=6400n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} ; 1/2 unit
Nsrc1 s1 vbp vdd vdd pmos_lvt l=6400n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; 1/4 unit
Nsrc0 s0 vbp vdd vdd pmos_lvt l=6400n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; 1/8 unit

* ----------------------------------------------------------------------------
* First switches
* ----------------------------------------------------------------------------
* The source output conductance is 0.2% per 10 mV, so every source must see
* the DAC's drain level. Each source meets a saturated PMOS with its gate at
* 0 V at the DAC's first-switch density (4 units a fin at l = 320 nm), so its
* drain sits where the DAC's do at every corner and moves by about a tenth
* of the tail's move. Each dump is a copy on the true bit, so a drain holds
* its level whichever way kp steers it.
Nsel5 tail kp5n s5 vdd pmos_lvt l=320n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; 4 units, density match
Ndmp5 vss  kp5  s5 vdd pmos_lvt l=320n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, copy of Nsel5 on the true bit
Nsel4 tail kp4n s4 vdd pmos_lvt l=640n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; 2 units, density match by length
Ndmp4 vss  kp4  s4 vdd pmos_lvt l=640n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, copy of Nsel4 on the true bit
Nsel3 tail kp3n s3 vdd pmos_lvt l=1280n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; 1 unit, density match by length
Ndmp3 vss  kp3  s3 vdd pmos_lvt l=1280n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, copy of Nsel3 on the true bit
Nsel2 tail kp2n s2 vdd pmos_lvt l=2560n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; 1/2 unit, density match by length
Ndmp2 vss  kp2  s2 vdd pmos_lvt l=2560n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, copy of Nsel2 on the true bit
Nsel1 tail kp1n s1 vdd pmos_lvt l=5120n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; 1/4 unit, density match by length
Ndmp1 vss  kp1  s1 vdd pmos_lvt l=5120n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, copy of Nsel1 on the true bit
Nsel0 tail kp0n s0 vdd pmos_lvt l=10240n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; 1/8 unit, density match by length
Ndmp0 vss  kp0  s0 vdd pmos_lvt l=10240n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, copy of Nsel0 on the true bit

* The kp bits are static, so minimum inverters serve.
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

* ----------------------------------------------------------------------------
* Steering pairs
* ----------------------------------------------------------------------------
* The dump sits near 0 V, so the tail swings between the pair's Vsg and vctl
* wherever vctl is above it, and each up decision first charges the tail and
* the first switches' drains (some 3 fF) from the step. The small pair is long
* so that its Vsg stays near the top of vctl for kp = 3 to 15, and the wide
* pair joins it from kp = 16 so that the tail stays under the first switches'
* knee up to kp = 63. No NMOS touches the tail, because an off 20 nm NMOS
* leaks some 2 nA at ss and 125 C, which is 2% of the relock step.
Nup    vctl upb   tail vdd pmos_lvt l=200n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; Vsg 0.20 V at kp = 3 and 0.31 V at kp = 15, ss
Ndown  dump up    tail vdd pmos_lvt l=200n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; mirror of Nup, so both sides match
Npark  dump en    tail vdd pmos_lvt l=200n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; copy of Ndown, steers to dump while en is low
Nupw   vctl upbw  tail vdd pmos_lvt l=40n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; carries most of kp = 16 to 63, Vsg 0.24 V at kp = 56, ss
Ndownw dump upw   tail vdd pmos_lvt l=40n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; mirror of Nupw

* The wide pair is enabled by kp5 or kp4. Both of its gates pass through a
* NAND2 so that its two edges keep the same delay, one gate after the small
* pair's.
Nwidep1 wide  kp5n vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static
Nwidep2 wide  kp4n vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static
Nwiden1 wide  kp5n wmid vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static
Nwiden2 wmid  kp4n vss  vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; static
Nupbp1  upbw  up   vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; one 2-fin gate to drive
Nupbp2  upbw  wide vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; holds Nupw off while wide is low
Nupbn1  upbw  up   umid vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; series pair, twice the fins for the rise delay
Nupbn2  umid  wide vss  vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; series pair
Nupp1   upw   upb  vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; copy of the upbw gate on upb
Nupp2   upw   wide vdd  vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; holds Ndownw off while wide is low
Nupn1   upw   upb  dmid vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; series pair
Nupn2   dmid  wide vss  vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; series pair

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cs5   s5   vss {0.15f*cscale*wire}
Cs4   s4   vss {0.15f*cscale*wire}
Cs3   s3   vss {0.15f*cscale*wire}
Cs2   s2   vss {0.15f*cscale*wire}
Cs1   s1   vss {0.15f*cscale*wire}
Cs0   s0   vss {0.15f*cscale*wire}
Ctail tail vss {0.15f*cscale*wire}
Cwide wide vss {0.15f*cscale*wire}
Cwmid wmid vss {0.15f*cscale*wire}
Cupbw upbw vss {0.15f*cscale*wire}
Cupw  upw  vss {0.15f*cscale*wire}
Cumid umid vss {0.15f*cscale*wire}
Cdmid dmid vss {0.15f*cscale*wire}
Ckp5n kp5n vss {0.15f*cscale*wire}
Ckp4n kp4n vss {0.15f*cscale*wire}
Ckp3n kp3n vss {0.15f*cscale*wire}
Ckp2n kp2n vss {0.15f*cscale*wire}
Ckp1n kp1n vss {0.15f*cscale*wire}
Ckp0n kp0n vss {0.15f*cscale*wire}
.ends cp
