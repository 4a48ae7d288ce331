* vtoi_sweep: vr against vctl, operating points and step response
* ============================================================================
* vtoi_sweep.sp  vtoi transfer, standby and stability
* ============================================================================

.param code  = 240u

* ---------------------------------------------------------------------------
* Stimulus driver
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
* Supplies, bias and enable
* ---------------------------------------------------------------------------
Vsupply vdd      0 {vdd}
Vvtoi   vdd_vtoi 0 {vdd}
Vload   vdd_load 0 {vdd}

Ven_src en_src 0 {vdd}
Xdrive_en vdd 0 en_src en drive
Cen     en  0 {1f*cscale*wire}

Xbias   vdd 0 en vbn vbp bias
Cvbn    vbn 0 {2f*cscale*wire}
Cvbp    vbp 0 {2f*cscale*wire}

* ---------------------------------------------------------------------------
* Block under test
* ---------------------------------------------------------------------------
* The DC sweep takes the dc value of Vctl_src. The transient holds code 8,
* 512 and 1023 in turn and steps each up by four codes.
Vctl_src vctl_src 0 dc 0 pwl(
+ 0       {8*code}
+ 10n     {8*code}     10.02n  {12*code}
+ 30n     {12*code}    30.02n  {512*code}
+ 50n     {512*code}   50.02n  {516*code}
+ 70n     {516*code}   70.02n  {1023*code}
+ 90n     {1023*code}  90.02n  {1027*code})
Rctl     vctl_src vctl 100
Cvctl    vctl 0 {2f*cscale*wire}

Xvtoi   vdd_vtoi 0 en vbn vctl vbc vtoi
Cvbc    vbc 0 {2f*cscale*wire}

* vbc and vbn load: the ring's four cells and its replica, at band 8 and
* gain code 3, so every reference device of the ring sits on both lines.
* The cells run as a static chain from a held input, so nothing oscillates.
Vin_p   in_p_src 0 {vdd}
Rin_p   in_p_src in_p 100
Vin_n   in_n_src 0 0
Rin_n   in_n_src in_n 100
Vrun    run_src 0 {vdd}
Rrun    run_src run 100
Vcode_h code_h_src 0 {vdd}
Rcode_h code_h_src code_h 100
Vcode_l code_l_src 0 0
Rcode_l code_l_src code_l 100
Xcell1  vdd_load 0 en run in_p in_n s1p s1n vbn vbc vload vlow code_h code_l code_l code_l code_h code_h ring_cell
Xcell2  vdd_load 0 en run s1p  s1n  s2p s2n vbn vbc vload vlow code_h code_l code_l code_l code_h code_h ring_cell
Xcell3  vdd_load 0 en run s2p  s2n  s3p s3n vbn vbc vload vlow code_h code_l code_l code_l code_h code_h ring_cell
Xcell4  vdd_load 0 en run s3p  s3n  s4p s4n vbn vbc vload vlow code_h code_l code_l code_l code_h code_h ring_cell
Xrepl   vdd_load 0 en run vbn vbc code_h code_l code_l code_l code_h code_h vload vlow ring_replica
Cin_p   in_p   0 {1f*cscale*wire}
Cin_n   in_n   0 {1f*cscale*wire}
Cs1p    s1p    0 {1f*cscale*wire}
Cs1n    s1n    0 {1f*cscale*wire}
Cs2p    s2p    0 {1f*cscale*wire}
Cs2n    s2n    0 {1f*cscale*wire}
Cs3p    s3p    0 {1f*cscale*wire}
Cs3n    s3n    0 {1f*cscale*wire}
Cs4p    s4p    0 {1f*cscale*wire}
Cs4n    s4n    0 {1f*cscale*wire}
Cvload  vload  0 {1f*cscale*wire}
Cvlow   vlow   0 {1f*cscale*wire}
Crun    run    0 {1f*cscale*wire}
Ccode_h code_h 0 {1f*cscale*wire}
Ccode_l code_l 0 {1f*cscale*wire}

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set num_threads=1

* operating point at vctl = 0, en high
op
let vr0_mv     = v(xvtoi.vr)*1e3
let drive0_mv  = v(xvtoi.drive)*1e3
let x0_mv      = v(xvtoi.x)*1e3
let vbc0_mv    = v(vbc)*1e3
let idd0_ua    = -i(vvtoi)*1e6
echo "vr0_mv = $&vr0_mv"
echo "drive0_mv = $&drive0_mv"
echo "x0_mv = $&x0_mv"
echo "vbc0_mv = $&vbc0_mv"
echo "idd0_ua = $&idd0_ua"

* operating point with en low
let vdd_v = v(vdd)
set vdd_level = $&vdd_v
alter ven_src dc = 0
op
let vr_off_uv    = v(xvtoi.vr)*1e6
let drive_off_mv = v(xvtoi.drive)*1e3
let vbc_off_mv   = v(vbc)*1e3
let idd_off_na   = -i(vvtoi)*1e9
echo "vr_off_uv = $&vr_off_uv"
echo "drive_off_mv = $&drive_off_mv"
echo "vbc_off_mv = $&vbc_off_mv"
echo "idd_off_na = $&idd_off_na"
alter ven_src dc = $vdd_level

* DC sweep in half codes
dc vctl_src 0 0.3 120u
let vc  = v(vctl)
let vr  = v(xvtoi.vr)
let npt = length(vc)
let nfs = 2046
if npt < 2501
  echo "sweep_points = $&npt"
  quit 1
end
if abs(vc[nfs] - 1023*240u) > 1e-6
  echo "sweep_points = $&npt"
  quit 1
end

* largest |vr - vctl| up to code 1023
let err     = abs(vr - vc)/240u
let err_fs  = err[0,nfs]
let err_codes = vecmax(err_fs)
echo "err_codes = $&err_codes"

* slope over spans of four codes (eight points)
let hi    = npt - 1
let span  = hi - 8
let s_all = (vr[8,hi] - vr[0,span])/(vc[8,hi] - vc[0,span])
let s_fs  = s_all[0,nfs-8]
let slope_err_pct = 100*vecmax(abs(s_fs - 1))
let slope_min     = vecmin(s_fs)
let slope_min_030 = vecmin(s_all)
let slope_max_030 = vecmax(s_all)
echo "slope_err_pct = $&slope_err_pct"
echo "slope_min = $&slope_min"
echo "slope_min_030 = $&slope_min_030"
echo "slope_max_030 = $&slope_max_030"

* error at code 0, at full scale and at 0.30 V
let e_fs_codes  = (vr[nfs] - vc[nfs])/240u
let e_top_codes = (vr[hi] - vc[hi])/240u
echo "e_fs_codes = $&e_fs_codes"
echo "e_top_codes = $&e_top_codes"

* controlled current of the ring, its supply current above code 0
let iring    = -i(vload)
let ictl     = iring - iring[0]
let ictl_fs_ua   = ictl[nfs]*1e6
let ictl_top_ua  = ictl[hi]*1e6
let ictl_mid_ua  = ictl[1024]*1e6
let ictl_lin_pct = 100*(ictl[nfs]/ictl[1024]*vc[1024]/vc[nfs] - 1)
let iring0_ua    = iring[0]*1e6
let idd      = -i(vvtoi)
let idd_fs_ua    = idd[nfs]*1e6
let idd_top_ua   = idd[hi]*1e6
echo "iring0_ua = $&iring0_ua"
echo "ictl_mid_ua = $&ictl_mid_ua"
echo "ictl_fs_ua = $&ictl_fs_ua"
echo "ictl_top_ua = $&ictl_top_ua"
echo "ictl_lin_pct = $&ictl_lin_pct"
echo "idd_fs_ua = $&idd_fs_ua"
echo "idd_top_ua = $&idd_top_ua"

* current law at low codes, in codes of the slope from code 64 to 512
let unit        = (ictl[1024] - ictl[128])/448
let i_low       = (ictl[8,136] - ictl[0,128])/(4*unit)
let ictl_slope_low_min = vecmin(i_low)
let ictl_slope_low_max = vecmax(i_low)
echo "ictl_slope_low_min = $&ictl_slope_low_min"
echo "ictl_slope_low_max = $&ictl_slope_low_max"

* step response, four codes up at codes 8, 512 and 1023
tran 2p 110n 0 10p
let vrt = v(xvtoi.vr)
meas tran pre_low  find vrt at=9.9n
meas tran fin_low  find vrt at=29.9n
meas tran max_low  max  vrt from=10n to=29.9n
meas tran pre_mid  find vrt at=49.9n
meas tran fin_mid  find vrt at=69.9n
meas tran max_mid  max  vrt from=50n to=69.9n
meas tran pre_top  find vrt at=89.9n
meas tran fin_top  find vrt at=109.9n
meas tran max_top  max  vrt from=90n to=109.9n

let over_low_pct = 100*(max_low - fin_low)/(fin_low - pre_low)
let over_mid_pct = 100*(max_mid - fin_mid)/(fin_mid - pre_mid)
let over_top_pct = 100*(max_top - fin_top)/(fin_top - pre_top)
echo "over_low_pct = $&over_low_pct"
echo "over_mid_pct = $&over_mid_pct"
echo "over_top_pct = $&over_top_pct"

* time to stay within 10% of the step
let dev_low = abs(vrt - fin_low) - 0.1*abs(fin_low - pre_low)
let dev_mid = abs(vrt - fin_mid) - 0.1*abs(fin_mid - pre_mid)
let dev_top = abs(vrt - fin_top) - 0.1*abs(fin_top - pre_top)
meas tran tset_low when dev_low=0 cross=last from=10n to=29.9n
meas tran tset_mid when dev_mid=0 cross=last from=50n to=69.9n
meas tran tset_top when dev_top=0 cross=last from=90n to=109.9n
let settle_low_ns = tset_low*1e9 - 10
let settle_mid_ns = tset_mid*1e9 - 50
let settle_top_ns = tset_top*1e9 - 90
echo "settle_low_ns = $&settle_low_ns"
echo "settle_mid_ns = $&settle_mid_ns"
echo "settle_top_ns = $&settle_top_ns"
.endc
.end
