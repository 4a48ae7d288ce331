* Bias start-up from a supply ramp, loaded as in pll.sp
* ============================================================================
* bias_start.sp  Bias start-up time after a fast and a slow supply ramp
* ============================================================================
* Two copies of the bias and its next stages run side by side, one on a
* supply that ramps from 0 to vdd in 1 ns and one on a 1 us ramp, both
* starting at 10 ns. Each supply has 10 ohm of output impedance and 20 pF
* of decoupling on the IP's side. en and the pin drivers rise with the
* supply and run stays low, so the ring, pump and detector sit in standby
* as at power-up. The drain levels of the load copies ramp with their
* supply, so no copy feeds the IP before it is powered.

.include spice/ring.sp

* ---------------------------------------------------------------------------
* Pin driver, 100 ohm and two inverters
* ---------------------------------------------------------------------------
.subckt drive vdd vss in out
Rsource   in  in_r {100}
Nfirst_p  mid in_r vdd vdd pmos_lvt l=20n nfin=2
Nfirst_n  mid in_r vss vss nmos_lvt l=20n nfin=2
Nsecond_p out mid  vdd vdd pmos_lvt l=20n nfin=4
Nsecond_n out mid  vss vss nmos_lvt l=20n nfin=4
Cmid      mid vss {0.15f*cscale*wire}
.ends drive

* ---------------------------------------------------------------------------
* Bias and its next stages, wired as in pll.sp
* ---------------------------------------------------------------------------
* DAC at code 512, pump at kp = 8 (one unit), band 8, gain code 3. The load
* copies are one DAC unit on vbp and one fixed-part reference of a ring
* cell on vbn, each drain held at the level of its own stage through
* psense and nsense.
.subckt startup vsup vddb psense nsense
Rsupply vsup vdd 10
Csupply vdd  0   {20p*cscale}
Xdrive_en  vddb 0 vddb en  drive
Xdrive_run vddb 0 0    run drive
Xdrive_upb vddb 0 vddb upb drive
Xdrive_d9  vddb 0 vddb d9  drive
Xdrive_kp3 vddb 0 vddb kp3 drive
Xdrive_b3  vddb 0 vddb b3  drive
Xdrive_g1  vddb 0 vddb g1  drive
Xdrive_g0  vddb 0 vddb g0  drive

Xbias vdd 0 en vbn vbp bias
Xcp   vdd 0 run vbp 0 0 kp3 0 0 0 run upb vctl dump cp
Xdac  vdd 0 en vbp d9 0 0 0 0 0 0 0 0 0 vctl dac
Xlpf  0 vctl dump lpf
Xvtoi vdd 0 en vbn vctl vbc vtoi
Xring vdd 0 en run vbn vbc b3 0 0 0 g1 g0 ringp ringn ring

Npcopy psense vbp vdd vdd pmos_lvt l=1600n nfin=4
Nncopy nsense vbn 0   0   nmos_lvt l=160n  nfin=10

Cvbn   vbn   0 {2f*cscale*wire}
Cvbp   vbp   0 {2f*cscale*wire}
Cvctl  vctl  0 {2f*cscale*wire}
Cvbc   vbc   0 {2f*cscale*wire}
Cdump  dump  0 {1f*cscale*wire}
Cen    en    0 {1f*cscale*wire}
Crun   run   0 {1f*cscale*wire}
Cd9    d9    0 {1f*cscale*wire}
Ckp3   kp3   0 {1f*cscale*wire}
Cupb   upb   0 {1f*cscale*wire}
Cb3    b3    0 {1f*cscale*wire}
Cg1    g1    0 {1f*cscale*wire}
Cg0    g0    0 {1f*cscale*wire}
Cringp ringp 0 {1f*cscale*wire}
Cringn ringn 0 {1f*cscale*wire}
.ends startup

* ---------------------------------------------------------------------------
* Supplies and load copy drain levels
* ---------------------------------------------------------------------------
Vfast  vfast  0 pwl(0 0 10n 0 11n {vdd})
Vslow  vslow  0 pwl(0 0 10n 0 1010n {vdd})
Vpfast pfast  0 pwl(0 0 10n 0 11n 0.35)
Vnfast nfast  0 pwl(0 0 10n 0 11n 0.35)
Vpslow pslow  0 pwl(0 0 10n 0 1010n 0.35)
Vnslow nslow  0 pwl(0 0 10n 0 1010n 0.35)

Xfast vfast vfast pfast nfast startup
Xslow vslow vslow pslow nslow startup

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Final values are the means over the last 50 ns. A copy has started at the
* last time its current leaves the 5% band, counted from the end of its
* ramp, or at the ramp's end if it is already inside the band then.
* At ff the 1 ns ramp stopped on trap with a time step too small near
* 0.3 V of supply, where the devices turn on, so the deck integrates with
* gear. With the ring's references on en, the fast copy stopped with a
* time step too small as the vbp branch came up at a 1 ns step cap, so the
* cap is 0.1 ns. No frequency is measured here.
.options klu method=gear trtol=1 minbreak=1e-14
.control
set num_threads=1
tran 0.1n 1510n 0 0.1n
let tlast = time[length(time)-1]
if tlast < 1509n
  echo "transient stopped at $&tlast s"
  quit 1
end

meas tran ipf avg i(vpfast) from=1460n to=1510n
meas tran inf avg i(vnfast) from=1460n to=1510n
meas tran ips avg i(vpslow) from=1460n to=1510n
meas tran ins avg i(vnslow) from=1460n to=1510n
let ip_fast_na = abs(ipf)*1e9
let in_fast_ua = abs(inf)*1e6
let ip_slow_na = abs(ips)*1e9
let in_slow_ua = abs(ins)*1e6
echo "ip_fast_na = $&ip_fast_na"
echo "in_fast_ua = $&in_fast_ua"
echo "ip_slow_na = $&ip_slow_na"
echo "in_slow_ua = $&in_slow_ua"
if ip_fast_na < 50 or ip_slow_na < 50 or in_fast_ua < 1 or in_slow_ua < 1
  echo "a load copy carries almost no current, the bias did not start"
  quit 1
end

* exits from the 5% band, 1 ns before the end to leave the last value inside
let epf = abs(i(vpfast)/ipf - 1) - 0.05
let enf = abs(i(vnfast)/inf - 1) - 0.05
let eps = abs(i(vpslow)/ips - 1) - 0.05
let ens = abs(i(vnslow)/ins - 1) - 0.05
if epf[length(epf)-1] > 0 or enf[length(enf)-1] > 0 or eps[length(eps)-1] > 0 or ens[length(ens)-1] > 0
  echo "a load copy ends outside its 5% band"
  quit 1
end
meas tran tpf when epf=0 fall=last
meas tran tnf when enf=0 fall=last
meas tran tps when eps=0 fall=last
meas tran tns when ens=0 fall=last
let start_fast_vbp_ns = (tpf - 11n)*1e9
let start_fast_vbn_ns = (tnf - 11n)*1e9
let start_slow_vbp_ns = (tps - 1010n)*1e9
let start_slow_vbn_ns = (tns - 1010n)*1e9
if start_slow_vbp_ns < 0
  let start_slow_vbp_ns = 0
end
if start_slow_vbn_ns < 0
  let start_slow_vbn_ns = 0
end
echo "start_fast_vbp_ns = $&start_fast_vbp_ns"
echo "start_fast_vbn_ns = $&start_fast_vbn_ns"
echo "start_slow_vbp_ns = $&start_slow_vbp_ns"
echo "start_slow_vbn_ns = $&start_slow_vbn_ns"
let worst = start_fast_vbp_ns
if start_fast_vbn_ns > worst
  let worst = start_fast_vbn_ns
end
if start_slow_vbp_ns > worst
  let worst = start_slow_vbp_ns
end
if start_slow_vbn_ns > worst
  let worst = start_slow_vbn_ns
end
echo "start_ns = $&worst"
.endc
.end
