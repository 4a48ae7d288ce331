* ============================================================================
* dac.sp  10-bit segmented current DAC into vctl
* ============================================================================

.subckt dac vdd vss en vbp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vctl
.param ja=0.92e-15 jp=95n ; one fin's source or drain junction: area and edge away from the gate (doc/junctions.rst)

* ----------------------------------------------------------------------------
* Gate line
* ----------------------------------------------------------------------------
* The sources sit on their own gate net so that en can shut them off without
* touching vbp, which the charge pump also uses.
Ngatepass gate en  vbp vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; passes vbp, 0.3 V overdrive, settles 6 pF in ns
Ngateoff  gate en  vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; holds the sources off while en is low

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
Ninv9p  d9n d9  vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; 96 fins of switch gate
Ninv9n  d9n d9  vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; 96 fins of switch gate
Ninv8p  d8n d8  vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; 120 fins of switch gate
Ninv8n  d8n d8  vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; 120 fins of switch gate
Ninv7p  d7n d7  vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; four element switches and the buffer
Ninv7n  d7n d7  vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; four element switches and the buffer
Nbuf7p  d7t d7n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; three element switches
Nbuf7n  d7t d7n vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; three element switches
Ninv6p  d6n d6  vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv6n  d6n d6  vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv5p  d5n d5  vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv5n  d5n d5  vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv4p  d4n d4  vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv4n  d4n d4  vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv3p  d3n d3  vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv3n  d3n d3  vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv2p  d2n d2  vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv2n  d2n d2  vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv1p  d1n d1  vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv1n  d1n d1  vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv0p  d0n d0  vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive
Ninv0n  d0n d0  vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; minimum, one pair to drive

* ----------------------------------------------------------------------------
* Current sources
* ----------------------------------------------------------------------------
* A unit is 4 fins at l = 1.6 um, 16 times the area of the 400 nm unit for
* the same 200 nA, which holds the unary carries near 0.5 LSB of mismatch.
Nsrc6 s6 gate vdd vdd pmos_lvt l=1600n nfin=256 asej={256*ja} adej={256*ja} psej={256*jp} pdej={256*jp} ; 64 units
Nsrc5 s5 gate vdd vdd pmos_lvt l=1600n nfin=128 asej={128*ja} adej={128*ja} psej={128*jp} pdej={128*jp} ; 32 units
Nsrc4 s4 gate vdd vdd pmos_lvt l=1600n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; 16 units
Nsrc3 s3 gate vdd vdd pmos_lvt l=1600n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp}  ; 8 units
Nsrc2 s2 gate vdd vdd pmos_lvt l=1600n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp}  ; 4 units
Nsrc1 s1 gate vdd vdd pmos_lvt l=1600n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp}   ; 2 units
Nsrc0 s0 gate vdd vdd pmos_lvt l=1600n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}   ; 1 unit
Nele1 e1 gate vdd vdd pmos_lvt l=1600n nfin=512 asej={512*ja} adej={512*ja} psej={512*jp} pdej={512*jp} ; 128 units
Nele2 e2 gate vdd vdd pmos_lvt l=1600n nfin=512 asej={512*ja} adej={512*ja} psej={512*jp} pdej={512*jp} ; 128 units
Nele3 e3 gate vdd vdd pmos_lvt l=1600n nfin=512 asej={512*ja} adej={512*ja} psej={512*jp} pdej={512*jp} ; 128 units
Nele4 e4 gate vdd vdd pmos_lvt l=1600n nfin=512 asej={512*ja} adej={512*ja} psej={512*jp} pdej={512*jp} ; 128 units
Nele5 e5 gate vdd vdd pmos_lvt l=1600n nfin=512 asej={512*ja} adej={512*ja} psej={512*jp} pdej={512*jp} ; 128 units
Nele6 e6 gate vdd vdd pmos_lvt l=1600n nfin=512 asej={512*ja} adej={512*ja} psej={512*jp} pdej={512*jp} ; 128 units
Nele7 e7 gate vdd vdd pmos_lvt l=1600n nfin=512 asej={512*ja} adej={512*ja} psej={512*jp} pdej={512*jp} ; 128 units

* ----------------------------------------------------------------------------
* First switches
* ----------------------------------------------------------------------------
* The source output conductance is 0.2% per 10 mV, so every source must see
* the same drain voltage. Each source therefore meets one saturated PMOS with
* its gate at 0 V and the same current density (32 units a fin at l = 20 nm),
* whose Vsg fixes the drain near 0.38 V (0.46 V at ss) whatever follows.
Nout6 m0   d6n s6 vdd pmos_lvt l=320n  nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} ; 64 units, density match
Ndmp6 vss  d6  s6 vdd pmos_lvt l=320n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} ; dump, copy of Nout6 on the true bit
Nout5 m0   d5n s5 vdd pmos_lvt l=320n  nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} ; 32 units, density match
Ndmp5 vss  d5  s5 vdd pmos_lvt l=320n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} ; dump, copy of Nout5 on the true bit
Nout4 m0   d4n s4 vdd pmos_lvt l=320n  nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; 16 units, density match by length
Ndmp4 vss  d4  s4 vdd pmos_lvt l=320n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} ; dump, copy of Nout4 on the true bit
Nout3 m0   d3n s3 vdd pmos_lvt l=320n  nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; 8 units, density match by length
Ndmp3 vss  d3  s3 vdd pmos_lvt l=320n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} ; dump, copy of Nout3 on the true bit
Nout2 m0   d2n s2 vdd pmos_lvt l=320n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; 4 units, density match by length
Ndmp2 vss  d2  s2 vdd pmos_lvt l=320n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, copy of Nout2 on the true bit
Nout1 m0   d1n s1 vdd pmos_lvt l=640n  nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; 2 units, density match by length
Ndmp1 vss  d1  s1 vdd pmos_lvt l=640n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, copy of Nout1 on the true bit
Nout0 m0   d0n s0 vdd pmos_lvt l=1280n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; 1 unit, density match by length
Ndmp0 vss  d0  s0 vdd pmos_lvt l=1280n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} ; dump, copy of Nout0 on the true bit

* Each dump is a copy of its output switch on the true bit, so a source
* drain holds its on level whichever way the bit steers. A drain that swung
* to a dump level had to be recharged from its own source current whenever
* its bit turned on, and that charge was missing from vctl at every change
* of the DAC code.

* Element k reaches vctl when d9:d7 >= k. The d7 switches route each element
* to the node that decides the rest of its condition, N1 (d9 or d8), M1 (d9)
* or N3 (d9 and d8), so no separate decoder is needed.
Nsw1h m0   d7n e1 vdd pmos_lvt l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; 128 units, density match
Nsw1l n1   d7t e1 vdd pmos_lvt l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; 128 units, density match
Nsw2  n1   vss e2 vdd pmos_lvt l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; always on, sets the drain like the others
Nsw3h n1   d7n e3 vdd pmos_lvt l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; 128 units, density match
Nsw3l m1   d7t e3 vdd pmos_lvt l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; 128 units, density match
Nsw4  m1   vss e4 vdd pmos_lvt l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; always on, sets the drain like the others
Nsw5h m1   d7n e5 vdd pmos_lvt l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; 128 units, density match
Nsw5l n3   d7t e5 vdd pmos_lvt l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; 128 units, density match
Nsw6  n3   vss e6 vdd pmos_lvt l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; always on, sets the drain like the others
Nsw7h n3   d7n e7 vdd pmos_lvt l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; 128 units, density match
Nsw7l vss  d7t e7 vdd pmos_lvt l=320n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} ; dump, 128 units, density match

* ----------------------------------------------------------------------------
* Second and third switches
* ----------------------------------------------------------------------------
* These are wide, so N1, N3 and M1 stay at least 0.1 V below the first
* switches' sources and those stay saturated up to vctl = 0.33 V at ss.
Nswm0  vctl vss m0 vdd pmos_slvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; always on, puts the direct paths at the N1 and M1 level
Nswn1h vctl d8n n1 vdd pmos_slvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp}  ; up to three elements
Nswn1l m1   d8n n1 vss nmos_slvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} ; up to three elements, 0.3 V Vgs at ss
Nswn3h m1   d8n n3 vdd pmos_slvt l=20n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp} ; up to three elements
Nswn3l n3   d8n vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp}  ; dump to vss
Nswm1h vctl d9n m1 vdd pmos_slvt l=20n nfin=144 asej={144*ja} adej={144*ja} psej={144*jp} pdej={144*jp} ; up to four elements, 160 uA at ss
Nswm1l m1   d9n vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp}  ; dump to vss

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cgate gate vss {0.15f*cscale*wire}
Cd9n  d9n  vss {0.15f*cscale*wire}
Cd8n  d8n  vss {0.15f*cscale*wire}
Cd7n  d7n  vss {0.15f*cscale*wire}
Cd7t  d7t  vss {0.15f*cscale*wire}
Cd6n  d6n  vss {0.15f*cscale*wire}
Cd5n  d5n  vss {0.15f*cscale*wire}
Cd4n  d4n  vss {0.15f*cscale*wire}
Cd3n  d3n  vss {0.15f*cscale*wire}
Cd2n  d2n  vss {0.15f*cscale*wire}
Cd1n  d1n  vss {0.15f*cscale*wire}
Cd0n  d0n  vss {0.15f*cscale*wire}
Cs6   s6   vss {0.15f*cscale*wire}
Cs5   s5   vss {0.15f*cscale*wire}
Cs4   s4   vss {0.15f*cscale*wire}
Cs3   s3   vss {0.15f*cscale*wire}
Cs2   s2   vss {0.15f*cscale*wire}
Cs1   s1   vss {0.15f*cscale*wire}
Cs0   s0   vss {0.15f*cscale*wire}
Ce1   e1   vss {0.15f*cscale*wire}
Ce2   e2   vss {0.15f*cscale*wire}
Ce3   e3   vss {0.15f*cscale*wire}
Ce4   e4   vss {0.15f*cscale*wire}
Ce5   e5   vss {0.15f*cscale*wire}
Ce6   e6   vss {0.15f*cscale*wire}
Ce7   e7   vss {0.15f*cscale*wire}
Cn1   n1   vss {0.15f*cscale*wire}
Cn3   n3   vss {0.15f*cscale*wire}
Cm0   m0   vss {0.15f*cscale*wire}
Cm1   m1   vss {0.15f*cscale*wire}
.ends dac
