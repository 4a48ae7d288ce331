=====================
Source and drain junctions
=====================

The kit's BSIM-CMG model cards leave their junction section empty, so the
model's default junction capacitances apply (about 0.5 fF a square micron
of area and 0.5 fF a micron of edge at zero bias), and a device carries
junction capacitance only where its instance line gives the junction area
and edge. Without them a node that only joins two devices in a stack had
the 0.15 fF of its wire load alone, and at ff such nodes moved 0.4 to
0.6 V within one 4 ps step and stopped transients (doc/notes/loop.rst
2.18). The ring's outputs missed some 14 fF against 36 fF of load.

Every FinFET in spice/ therefore gives its source and drain junctions, in
proportion to its fins::

    asej={K*ja} adej={K*ja} psej={K*jp} pdej={K*jp}     (K = nfin)
    .param ja=0.92e-15 jp=95n

One fin's source or drain region is taken as 27 nm (the fin pitch) by
34 nm (the space between two gates at the 54 nm gate pitch, less the 20 nm
gate): 0.92e-15 square metres, and 95 nm of edge away from the gate (two
34 nm sides and one 27 nm end). Regions shared between neighbouring
fingers are counted once for each device, which overstates a folded
layout's junctions a little. At 0.35 V of reverse bias a fin then carries
0.046 fF, almost all of it from the edge; the area term is about 1% of it.
These figures are estimates of the geometry, not extracted values; the
extracted layout replaces them.

A single-device AC run at tt (nmos_lvt, 10 and 20 fins, drain at 0.35 V,
1 GHz) gave a drain capacitance of 0.0113 fF a fin without junctions (the
gate overlap) and added 0.0457 fF for 100 nm of edge whatever the number
of fins, which is why the edge is scaled by the fin count in each line.

tests/test_junctions.py checks that every FinFET in spice/ carries the
four junction parameters with its own fin count.
