======================
Measurement code notes
======================

1. ASCII raw file cut inside its last number
============================================

The first reader counted the tokens in an ASCII value section and accepted the
file when the count matched the header. A file cut three to nine bytes from
its end still held the full count, because the last number had only lost
digits (``1.650970319464885e-05`` read as ``1.650970319464885e-0``), and a wrong
final value was returned without an error. ngspice ends every ASCII value
section with a line break, so the reader now rejects a section that does not
end on one.

2. Operating points that started from zero
==========================================

The DAC and pump benches solved each code of a mismatch seed as one op of
a deck that held every point, and ngspice starts every op from zero. The
kit's BSIM-CMG carries no voltage limiting, so Newton from zero, or from
the solution of another code, diverges to NaN, and every point fell into
gmin stepping at some 450 iterations. A point that dynamic gmin stepping
missed went on through true gmin and source stepping to ngspice's transient
operating point, which took 60 to 130 s and whose end state need not be a
DC solution, and a point that then printed nothing was run again alone. At
the default reltol of 1e-3 Newton can also stop short in the bias core,
whose loop is nearly flat. From the nominal start it stopped with vbp
68 uV off and vctl 0.75 LSB high at code 1023 on seed 2 at tt.

Each point is now a circuit of its own with a .nodeset on every node from
the nominal solution at the same point, and one driver deck sources the
points in turn (``ngspice.operating_points``). Newton alone runs at reltol
1e-6, which lands that bias case within 2 nV of reltol 1e-9, while a looser
reltol with any abstol over 1 pA still left vbp 0.1 uV off. At that reltol
the other tests need room. abstol is 0.1 nA because a bench supply current
carries a few pA of rounding noise at ss and ff, and vntol is 10 uV
because the pump's leakage-held middle nodes move by some 10 uV an
iteration. A seed's point then converges in four to ten iterations, and the
seeds' worst values move by under 0.001 LSB or 0.001 percentage points
between these settings and reltol 1e-5 alone. The nominal points, and a
point that Newton misses, are solved by gmin and source stepping and
polished by Newton from that solution, and the transient operating point is
switched off, so every printed value is a Newton solution. The polish may
take 500 iterations, because at code 0 with vtoi, vbc and the pump's
middle nodes crept for 114 to 129 before they passed (ff, on the pump's
reworked netlist).

Every printed point also carries its own index, which must match its
label, so a point can never report another point's circuit.

The figures and CPU time of the two benches are given below, before the
change from the clean-clone sign-off run of commit 2bfd12c with the pool
full, and after it from ``signoff sim`` of each bench at each corner with
the settings above, with a load average of 3.9 to 5.6 on the 8 cores
(schematic, 30 seeds). Every figure of both benches printed the same value
to four significant digits. The DAC step figures under 2 ppm move by up to
0.06 ppm with the tolerances, which is the end points' precision, and
differ by up to 0.6 ppm from the table of note 13 of the pump and DAC
failure notes, whose end points were solved at the default reltol.

==========================  =====================  =====================
Figure                      before (tt, ss, ff)    after (tt, ss, ff)
==========================  =====================  =====================
cp ratio_err_pct            6.65, 19.75, 7.42      6.649, 19.742, 7.421
dac dnl_lsb                 1.269, 1.215, 1.804    1.269, 1.215, 1.804
cp CPU (s)                  414, 217, 582          32, 21, 40
dac CPU (s)                 259, 248, 385          43, 43, 48
==========================  =====================  =====================

At tt the first run of seed 15 of the pump bench had put the kp = 10 point
at code 1023 at the kp = 14 level (+41.7%), and the seed was rerun with the
full load. From the nominal start it gives +5.11%. No other seed's worst
moved by more than 0.001 percentage points.
