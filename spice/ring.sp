* ============================================================================
* ring.sp  Four-stage differential ring with replica load control
* ============================================================================

.subckt ring vdd vss en run vbn vbc b3 b2 b1 b0 g1 g0 p n

* ---------------------------------------------------------------------------
* Stages
* ---------------------------------------------------------------------------
* The first stage takes the last outputs crossed, which makes the inversion.
* en keeps the replica and every tail reference biased, and run starts and
* stops the stages. A cell at rest holds its outp pin low and its outn pin
* high, so stages 1 to 3 are placed with both pin pairs swapped and rest
* with their p output high. Only stage 4 then disagrees with its inputs,
* and its p output (ringp) makes the ring's first edge, rising, one stage
* delay after run.
Xstage1 vdd vss en run p   n   s1n s1p vbn vbc vload vlow b3 b2 b1 b0 g1 g0 ring_cell
Xstage2 vdd vss en run s1n s1p s2n s2p vbn vbc vload vlow b3 b2 b1 b0 g1 g0 ring_cell
Xstage3 vdd vss en run s2n s2p s3n s3p vbn vbc vload vlow b3 b2 b1 b0 g1 g0 ring_cell
Xstage4 vdd vss en run s3p s3n p   n   vbn vbc vload vlow b3 b2 b1 b0 g1 g0 ring_cell

* ---------------------------------------------------------------------------
* Load control
* ---------------------------------------------------------------------------
Xreplica vdd vss en run vbn vbc b3 b2 b1 b0 g1 g0 vload vlow ring_replica

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
Cs1p   s1p   vss {1f*cscale*wire}
Cs1n   s1n   vss {1f*cscale*wire}
Cs2p   s2p   vss {1f*cscale*wire}
Cs2n   s2n   vss {1f*cscale*wire}
Cs3p   s3p   vss {1f*cscale*wire}
Cs3n   s3n   vss {1f*cscale*wire}
Cvload vload vss {1f*cscale*wire}
Cvlow  vlow  vss {1f*cscale*wire}

.ends ring
