* Bang-bang detector bench
* ============================================================================
* bbpd_quick.sp  Detector decision and resolve time at small offsets
* ============================================================================

Vdd   vdd  0 {vdd}
Vdrv  vdrv 0 {vdd}

* ----------------------------------------------------------------------------
* Sources, 2 ns cycles, div offset per cycle (ps)
* ----------------------------------------------------------------------------
* 20 -20 2 -2 1 -1 0.5 -0.5 0.2 -0.2 0.1 -0.1 0.05 -0.05 0.02 -0.02
Vref   refsrc  0 pwl(0 0 1000.000p 0 1020.000p {vdd} 2000.000p {vdd} 2020.000p 0 3000.000p 0 3020.000p {vdd} 4000.000p {vdd} 4020.000p 0 5000.000p 0 5020.000p {vdd} 6000.000p {vdd} 6020.000p 0 7000.000p 0 7020.000p {vdd} 8000.000p {vdd} 8020.000p 0 9000.000p 0 9020.000p {vdd} 10000.000p {vdd} 10020.000p 0 11000.000p 0 11020.000p {vdd} 12000.000p {vdd} 12020.000p 0 13000.000p 0 13020.000p {vdd} 14000.000p {vdd} 14020.000p 0 15000.000p 0 15020.000p {vdd} 16000.000p {vdd} 16020.000p 0 17000.000p 0 17020.000p {vdd} 18000.000p {vdd} 18020.000p 0 19000.000p 0 19020.000p {vdd} 20000.000p {vdd} 20020.000p 0 21000.000p 0 21020.000p {vdd} 22000.000p {vdd} 22020.000p 0 23000.000p 0 23020.000p {vdd} 24000.000p {vdd} 24020.000p 0 25000.000p 0 25020.000p {vdd} 26000.000p {vdd} 26020.000p 0 27000.000p 0 27020.000p {vdd} 28000.000p {vdd} 28020.000p 0 29000.000p 0 29020.000p {vdd} 30000.000p {vdd} 30020.000p 0 31000.000p 0 31020.000p {vdd} 32000.000p {vdd} 32020.000p 0)
Vdiv   divsrc  0 pwl(0 0 1020.000p 0 1040.000p {vdd} 2000.000p {vdd} 2020.000p 0 2980.000p 0 3000.000p {vdd} 4000.000p {vdd} 4020.000p 0 5002.000p 0 5022.000p {vdd} 6000.000p {vdd} 6020.000p 0 6998.000p 0 7018.000p {vdd} 8000.000p {vdd} 8020.000p 0 9001.000p 0 9021.000p {vdd} 10000.000p {vdd} 10020.000p 0 10999.000p 0 11019.000p {vdd} 12000.000p {vdd} 12020.000p 0 13000.500p 0 13020.500p {vdd} 14000.000p {vdd} 14020.000p 0 14999.500p 0 15019.500p {vdd} 16000.000p {vdd} 16020.000p 0 17000.200p 0 17020.200p {vdd} 18000.000p {vdd} 18020.000p 0 18999.800p 0 19019.800p {vdd} 20000.000p {vdd} 20020.000p 0 21000.100p 0 21020.100p {vdd} 22000.000p {vdd} 22020.000p 0 22999.900p 0 23019.900p {vdd} 24000.000p {vdd} 24020.000p 0 25000.050p 0 25020.050p {vdd} 26000.000p {vdd} 26020.000p 0 26999.950p 0 27019.950p {vdd} 28000.000p {vdd} 28020.000p 0 29000.020p 0 29020.020p {vdd} 30000.000p {vdd} 30020.000p 0 30999.980p 0 31019.980p {vdd} 32000.000p {vdd} 32020.000p 0)
Vdivb  divbsrc 0 pwl(0 {vdd} 1020.000p {vdd} 1040.000p 0 2000.000p 0 2020.000p {vdd} 2980.000p {vdd} 3000.000p 0 4000.000p 0 4020.000p {vdd} 5002.000p {vdd} 5022.000p 0 6000.000p 0 6020.000p {vdd} 6998.000p {vdd} 7018.000p 0 8000.000p 0 8020.000p {vdd} 9001.000p {vdd} 9021.000p 0 10000.000p 0 10020.000p {vdd} 10999.000p {vdd} 11019.000p 0 12000.000p 0 12020.000p {vdd} 13000.500p {vdd} 13020.500p 0 14000.000p 0 14020.000p {vdd} 14999.500p {vdd} 15019.500p 0 16000.000p 0 16020.000p {vdd} 17000.200p {vdd} 17020.200p 0 18000.000p 0 18020.000p {vdd} 18999.800p {vdd} 19019.800p 0 20000.000p 0 20020.000p {vdd} 21000.100p {vdd} 21020.100p 0 22000.000p 0 22020.000p {vdd} 22999.900p {vdd} 23019.900p 0 24000.000p 0 24020.000p {vdd} 25000.050p {vdd} 25020.050p 0 26000.000p 0 26020.000p {vdd} 26999.950p {vdd} 27019.950p 0 28000.000p 0 28020.000p {vdd} 29000.020p {vdd} 29020.020p 0 30000.000p 0 30020.000p {vdd} 30999.980p {vdd} 31019.980p 0 32000.000p 0 32020.000p {vdd})

* ----------------------------------------------------------------------------
* Drivers, two inverters behind 100 ohm
* ----------------------------------------------------------------------------
Rref   refsrc refin 100
Crefin refin 0 {0.15f*cscale*wire}
Nref1p refmid refin  vdrv vdrv pmos_lvt l=20n nfin=4
Nref1n refmid refin  0    0    nmos_lvt l=20n nfin=4
Nref2p ref    refmid vdrv vdrv pmos_lvt l=20n nfin=8
Nref2n ref    refmid 0    0    nmos_lvt l=20n nfin=8
Crefmid refmid 0 {0.15f*cscale*wire}
Rdiv   divsrc divin 100
Cdivin divin 0 {0.15f*cscale*wire}
Ndiv1p divmid divin  vdrv vdrv pmos_lvt l=20n nfin=4
Ndiv1n divmid divin  0    0    nmos_lvt l=20n nfin=4
Ndiv2p div    divmid vdrv vdrv pmos_lvt l=20n nfin=8
Ndiv2n div    divmid 0    0    nmos_lvt l=20n nfin=8
Cdivmid divmid 0 {0.15f*cscale*wire}
Rdivb   divbsrc divbin 100
Cdivbin divbin 0 {0.15f*cscale*wire}
Ndivb1p divbmid divbin  vdrv vdrv pmos_lvt l=20n nfin=4
Ndivb1n divbmid divbin  0    0    nmos_lvt l=20n nfin=4
Ndivb2p divb    divbmid vdrv vdrv pmos_lvt l=20n nfin=8
Ndivb2n divb    divbmid 0    0    nmos_lvt l=20n nfin=8
Cdivbmid divbmid 0 {0.15f*cscale*wire}
Cref  ref  0 {1f*cscale*wire}
Cdiv  div  0 {1f*cscale*wire}
Cdivb divb 0 {1f*cscale*wire}

* ----------------------------------------------------------------------------
* Detector, loaded by the charge pump's steering gates and wire
* ----------------------------------------------------------------------------
Xbbpd vdd 0 vdd ref div divb up upb bbpd
* Gate loads only: with their channel between two otherwise unconnected
* terminals, the far node had no DC path at ff and the operating point failed.
Nldup  0 upb 0 vdd pmos_lvt l=800n nfin=1
Nlddn  0 up  0 vdd pmos_lvt l=800n nfin=1
Cup    up  0 {1f*cscale*wire}
Cupb   upb 0 {1f*cscale*wire}

.tran 0.1p 33000.000p
.control
option maxstep=0.5p
run
let half = {vdd}/2
let errors = 0
let worst = 0

* StrongARM outputs apart by vdd/2 marks the decision
let sep = abs(v(xbbpd.outp) - v(xbbpd.outn))

* cycle 0, offset 20 ps
meas tran tr0 when v(ref)=half rise=1 from=900.000p to=1200.000p
meas tran td0 when v(div)=half rise=1 from=900.000p to=1200.000p
meas tran dec0 find v(up) at=1950.000p
let d = 0
if dec0 > half
  let d = 1
end
if d <> 1
  let errors = errors + 1
end
let skew = (td0 - tr0)*1e12
echo "port_skew_ps_0 = $&skew"
echo "up_0 = $&d"

meas tran rs0 when sep=half rise=1 from=1000.000p to=2000.000p
let res = (rs0 - tr0)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_0 = $&res"

* cycle 1, offset -20 ps
meas tran tr1 when v(ref)=half rise=1 from=2900.000p to=3200.000p
meas tran td1 when v(div)=half rise=1 from=2900.000p to=3200.000p
meas tran dec1 find v(up) at=3950.000p
let d = 0
if dec1 > half
  let d = 1
end
if d <> 0
  let errors = errors + 1
end
let skew = (td1 - tr1)*1e12
echo "port_skew_ps_1 = $&skew"
echo "up_1 = $&d"

meas tran rs1 when sep=half rise=1 from=3000.000p to=4000.000p
let res = (rs1 - tr1)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_1 = $&res"

* cycle 2, offset 2 ps
meas tran tr2 when v(ref)=half rise=1 from=4900.000p to=5200.000p
meas tran td2 when v(div)=half rise=1 from=4900.000p to=5200.000p
meas tran dec2 find v(up) at=5950.000p
let d = 0
if dec2 > half
  let d = 1
end
if d <> 1
  let errors = errors + 1
end
let skew = (td2 - tr2)*1e12
echo "port_skew_ps_2 = $&skew"
echo "up_2 = $&d"

meas tran rs2 when sep=half rise=1 from=5000.000p to=6000.000p
let res = (rs2 - tr2)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_2 = $&res"

* cycle 3, offset -2 ps
meas tran tr3 when v(ref)=half rise=1 from=6900.000p to=7200.000p
meas tran td3 when v(div)=half rise=1 from=6900.000p to=7200.000p
meas tran dec3 find v(up) at=7950.000p
let d = 0
if dec3 > half
  let d = 1
end
if d <> 0
  let errors = errors + 1
end
let skew = (td3 - tr3)*1e12
echo "port_skew_ps_3 = $&skew"
echo "up_3 = $&d"

meas tran rs3 when sep=half rise=1 from=7000.000p to=8000.000p
let res = (rs3 - tr3)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_3 = $&res"

* cycle 4, offset 1 ps
meas tran tr4 when v(ref)=half rise=1 from=8900.000p to=9200.000p
meas tran td4 when v(div)=half rise=1 from=8900.000p to=9200.000p
meas tran dec4 find v(up) at=9950.000p
let d = 0
if dec4 > half
  let d = 1
end
if d <> 1
  let errors = errors + 1
end
let skew = (td4 - tr4)*1e12
echo "port_skew_ps_4 = $&skew"
echo "up_4 = $&d"

meas tran rs4 when sep=half rise=1 from=9000.000p to=10000.000p
let res = (rs4 - tr4)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_4 = $&res"

* cycle 5, offset -1 ps
meas tran tr5 when v(ref)=half rise=1 from=10900.000p to=11200.000p
meas tran td5 when v(div)=half rise=1 from=10900.000p to=11200.000p
meas tran dec5 find v(up) at=11950.000p
let d = 0
if dec5 > half
  let d = 1
end
if d <> 0
  let errors = errors + 1
end
let skew = (td5 - tr5)*1e12
echo "port_skew_ps_5 = $&skew"
echo "up_5 = $&d"

meas tran rs5 when sep=half rise=1 from=11000.000p to=12000.000p
let res = (rs5 - tr5)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_5 = $&res"

* cycle 6, offset 0.5 ps
meas tran tr6 when v(ref)=half rise=1 from=12900.000p to=13200.000p
meas tran td6 when v(div)=half rise=1 from=12900.000p to=13200.000p
meas tran dec6 find v(up) at=13950.000p
let d = 0
if dec6 > half
  let d = 1
end
if d <> 1
  let errors = errors + 1
end
let skew = (td6 - tr6)*1e12
echo "port_skew_ps_6 = $&skew"
echo "up_6 = $&d"

meas tran rs6 when sep=half rise=1 from=13000.000p to=14000.000p
let res = (rs6 - tr6)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_6 = $&res"

* cycle 7, offset -0.5 ps
meas tran tr7 when v(ref)=half rise=1 from=14900.000p to=15200.000p
meas tran td7 when v(div)=half rise=1 from=14900.000p to=15200.000p
meas tran dec7 find v(up) at=15950.000p
let d = 0
if dec7 > half
  let d = 1
end
if d <> 0
  let errors = errors + 1
end
let skew = (td7 - tr7)*1e12
echo "port_skew_ps_7 = $&skew"
echo "up_7 = $&d"

meas tran rs7 when sep=half rise=1 from=15000.000p to=16000.000p
let res = (rs7 - tr7)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_7 = $&res"

* cycle 8, offset 0.2 ps
meas tran tr8 when v(ref)=half rise=1 from=16900.000p to=17200.000p
meas tran td8 when v(div)=half rise=1 from=16900.000p to=17200.000p
meas tran dec8 find v(up) at=17950.000p
let d = 0
if dec8 > half
  let d = 1
end
if d <> 1
  let errors = errors + 1
end
let skew = (td8 - tr8)*1e12
echo "port_skew_ps_8 = $&skew"
echo "up_8 = $&d"

meas tran rs8 when sep=half rise=1 from=17000.000p to=18000.000p
let res = (rs8 - tr8)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_8 = $&res"

* cycle 9, offset -0.2 ps
meas tran tr9 when v(ref)=half rise=1 from=18900.000p to=19200.000p
meas tran td9 when v(div)=half rise=1 from=18900.000p to=19200.000p
meas tran dec9 find v(up) at=19950.000p
let d = 0
if dec9 > half
  let d = 1
end
if d <> 0
  let errors = errors + 1
end
let skew = (td9 - tr9)*1e12
echo "port_skew_ps_9 = $&skew"
echo "up_9 = $&d"

meas tran rs9 when sep=half rise=1 from=19000.000p to=20000.000p
let res = (rs9 - tr9)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_9 = $&res"

* cycle 10, offset 0.1 ps
meas tran tr10 when v(ref)=half rise=1 from=20900.000p to=21200.000p
meas tran td10 when v(div)=half rise=1 from=20900.000p to=21200.000p
meas tran dec10 find v(up) at=21950.000p
let d = 0
if dec10 > half
  let d = 1
end
if d <> 1
  let errors = errors + 1
end
let skew = (td10 - tr10)*1e12
echo "port_skew_ps_10 = $&skew"
echo "up_10 = $&d"

meas tran rs10 when sep=half rise=1 from=21000.000p to=22000.000p
let res = (rs10 - tr10)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_10 = $&res"

* cycle 11, offset -0.1 ps
meas tran tr11 when v(ref)=half rise=1 from=22900.000p to=23200.000p
meas tran td11 when v(div)=half rise=1 from=22900.000p to=23200.000p
meas tran dec11 find v(up) at=23950.000p
let d = 0
if dec11 > half
  let d = 1
end
if d <> 0
  let errors = errors + 1
end
let skew = (td11 - tr11)*1e12
echo "port_skew_ps_11 = $&skew"
echo "up_11 = $&d"

meas tran rs11 when sep=half rise=1 from=23000.000p to=24000.000p
let res = (rs11 - tr11)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_11 = $&res"

* cycle 12, offset 0.05 ps
meas tran tr12 when v(ref)=half rise=1 from=24900.000p to=25200.000p
meas tran td12 when v(div)=half rise=1 from=24900.000p to=25200.000p
meas tran dec12 find v(up) at=25950.000p
let d = 0
if dec12 > half
  let d = 1
end
if d <> 1
  let errors = errors + 1
end
let skew = (td12 - tr12)*1e12
echo "port_skew_ps_12 = $&skew"
echo "up_12 = $&d"

meas tran rs12 when sep=half rise=1 from=25000.000p to=26000.000p
let res = (rs12 - tr12)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_12 = $&res"

* cycle 13, offset -0.05 ps
meas tran tr13 when v(ref)=half rise=1 from=26900.000p to=27200.000p
meas tran td13 when v(div)=half rise=1 from=26900.000p to=27200.000p
meas tran dec13 find v(up) at=27950.000p
let d = 0
if dec13 > half
  let d = 1
end
if d <> 0
  let errors = errors + 1
end
let skew = (td13 - tr13)*1e12
echo "port_skew_ps_13 = $&skew"
echo "up_13 = $&d"

meas tran rs13 when sep=half rise=1 from=27000.000p to=28000.000p
let res = (rs13 - tr13)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_13 = $&res"

* cycle 14, offset 0.02 ps
meas tran tr14 when v(ref)=half rise=1 from=28900.000p to=29200.000p
meas tran td14 when v(div)=half rise=1 from=28900.000p to=29200.000p
meas tran dec14 find v(up) at=29950.000p
let d = 0
if dec14 > half
  let d = 1
end
if d <> 1
  let errors = errors + 1
end
let skew = (td14 - tr14)*1e12
echo "port_skew_ps_14 = $&skew"
echo "up_14 = $&d"

meas tran rs14 when sep=half rise=1 from=29000.000p to=30000.000p
let res = (rs14 - tr14)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_14 = $&res"

* cycle 15, offset -0.02 ps
meas tran tr15 when v(ref)=half rise=1 from=30900.000p to=31200.000p
meas tran td15 when v(div)=half rise=1 from=30900.000p to=31200.000p
meas tran dec15 find v(up) at=31950.000p
let d = 0
if dec15 > half
  let d = 1
end
if d <> 0
  let errors = errors + 1
end
let skew = (td15 - tr15)*1e12
echo "port_skew_ps_15 = $&skew"
echo "up_15 = $&d"

meas tran rs15 when sep=half rise=1 from=31000.000p to=32000.000p
let res = (rs15 - tr15)*1e12
if res > worst
  let worst = res
end
echo "resolve_ps_15 = $&res"

echo "errors = $&errors"
echo "resolve_ps = $&worst"
.endc
.end
