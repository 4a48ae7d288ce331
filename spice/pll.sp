* ============================================================================
* pll.sp  Flotik analog loop: every analog block and its wiring
* ============================================================================
* Needs the leaf cells, ring.sp and divider.sp ahead of it. en powers the bias,
* DAC, vtoi and the ring's replica and tail references, which stay on in
* standby, and run starts the ring stages, buffers, detector and pump. rstb
* rises one reference cycle before run, while the divider clock is parked
* low, so the divider's first clock edge is the ring's first edge.

.subckt pll vdd vss en run rstb ref
+ b3 b2 b1 b0 g1 g0
+ kp5 kp4 kp3 kp2 kp1 kp0
+ m3 m2 m1 m0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ up upb div clkout vctl clkout_en

* ----------------------------------------------------------------------------
* Bias and control path
* ----------------------------------------------------------------------------
xbias  vdd vss en vbn vbp                                   bias
xbbpd  vdd vss run ref div divb up upb                       bbpd
xcp    vdd vss run vbp kp5 kp4 kp3 kp2 kp1 kp0 up upb vctl dump cp
xdac   vdd vss en vbp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vctl   dac
xlpf   vss vctl dump                                        lpf
xvtoi  vdd vss en vbn vctl vbc                              vtoi

* ----------------------------------------------------------------------------
* Oscillator, buffers and divider
* ----------------------------------------------------------------------------
xring   vdd vss en run vbn vbc b3 b2 b1 b0 g1 g0 ringp ringn ring
xclkbuf vdd vss run ringp ringn clkraw                       outbuf
xgate   vdd vss run clkout_en clkraw clkout                  clkgate
xdivbuf vdd vss run ringp ringn divclk                       outbuf
xdiv    vdd vss divclk rstb m3 m2 m1 m0 div divb            divider

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* 2 fF on the long control and clock lines
cvctl   vctl   vss {2f*cscale*wire}
cvbc    vbc    vss {2f*cscale*wire}
cvbn    vbn    vss {2f*cscale*wire}
cvbp    vbp    vss {2f*cscale*wire}
cclkout clkout vss {2f*cscale*wire}
cdivclk divclk vss {2f*cscale*wire}

* 1 fF between blocks
cref    ref    vss {1f*cscale*wire}
cup     up     vss {1f*cscale*wire}
cupb    upb    vss {1f*cscale*wire}
cdump   dump   vss {1f*cscale*wire}
cringp  ringp  vss {1f*cscale*wire}
cringn  ringn  vss {1f*cscale*wire}
cclkraw clkraw vss {1f*cscale*wire}
cdiv    div    vss {1f*cscale*wire}
cdivb   divb   vss {1f*cscale*wire}
cd9     d9     vss {1f*cscale*wire}
cd8     d8     vss {1f*cscale*wire}
cd7     d7     vss {1f*cscale*wire}
cd6     d6     vss {1f*cscale*wire}
cd5     d5     vss {1f*cscale*wire}
cd4     d4     vss {1f*cscale*wire}
cd3     d3     vss {1f*cscale*wire}
cd2     d2     vss {1f*cscale*wire}
cd1     d1     vss {1f*cscale*wire}
cd0     d0     vss {1f*cscale*wire}

* 1 fF on the code and control inputs from the logic
cen     en     vss {1f*cscale*wire}
crun    run    vss {1f*cscale*wire}
crstb   rstb   vss {1f*cscale*wire}
cclkout_en clkout_en vss {1f*cscale*wire}
cb3     b3     vss {1f*cscale*wire}
cb2     b2     vss {1f*cscale*wire}
cb1     b1     vss {1f*cscale*wire}
cb0     b0     vss {1f*cscale*wire}
cg1     g1     vss {1f*cscale*wire}
cg0     g0     vss {1f*cscale*wire}
ckp5    kp5    vss {1f*cscale*wire}
ckp4    kp4    vss {1f*cscale*wire}
ckp3    kp3    vss {1f*cscale*wire}
ckp2    kp2    vss {1f*cscale*wire}
ckp1    kp1    vss {1f*cscale*wire}
ckp0    kp0    vss {1f*cscale*wire}
cm3     m3     vss {1f*cscale*wire}
cm2     m2     vss {1f*cscale*wire}
cm1     m1     vss {1f*cscale*wire}
cm0     m0     vss {1f*cscale*wire}
.ends pll
