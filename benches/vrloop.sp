* ILO-RCN V/R tail loop gain bench
*------------------------------------------------------------------------------
* vrloop.sp   Phase margin of the V/R tail loop
*------------------------------------------------------------------------------
.include ../cells/ilorcn_coils.spice

* supplies, enables and LO at its DC level
VDD   vdd    0      {vdd}
XTPD  en_pd  vdd    0    sg13g2_tielo
Vfc   fcs    0      0
Rfc   fcs    en_fc  50
Vlo   los    0      0.3
Rlop  los    lop    50
Rlon  los    lon    50

* core with its coils, the V/R loop broken between the amplifier's output VBPR and MR's gate GR
* (node jn)
* The probe lives in this bench only: a 0 V source in series and a current source into the
* junction (Middlebrook's double injection), one .ac run each. The LNA's input sits behind the
* 50 ohm source and the IF pins carry the next stage's load.
Rin   rfin   0      50
XLG   rfin   in     ilorcn_lg
XLS   s      0      ilorcn_ls
XT    vdd    d      sa   ct   sb   ilorcn_xfmr
XC    vdd    vdd    vdd  0    rfin in   s    d    sa   ct   sb   lop  lon  ifp  ifn  ifp  ifn
+     jn     vbpr   en_pd en_fc ilorcn_core
Vp    jn     vbpr   dc 0 ac 0
Ip    0      jn     dc 0 ac 0
Rload ifp    ifn    10k
Cload ifp    ifn    2p

.nodeset v(xc.xb.vn)=0.35 v(xc.xb.vp)={vdd-0.5} v(vbpr)={vdd-0.55} v(xc.vbp)={vdd-0.55}

.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
op
print v(vbpr) v(jn)
let vddv = v(vdd)
set vdds = "$&vddv"

* fast-charge off: the filter in
* T = (Tv*Ti - 1)/(Tv + Ti + 2), phase margin = 180 + phase(T) at |T| = 1
alter vp ac=1
alter ip ac=0
ac dec 40 1k 10g
let vj = v(jn)
let vd = v(jn)-v(vbpr)
alter vp ac=0
alter ip ac=1
ac dec 40 1k 10g
let ip2 = i(vp)
let tv = -(ac1.vj - ac1.vd)/ac1.vj
let ti = ip2/(1 - ip2)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let t0db_0 = tdb[0]
let ph0_0 = tph[0]
meas ac fu_0 when tdb=0 fall=1
meas ac phu_0 find tph at=fu_0
meas ac fulast_0 when tdb=0 cross=last
let pm_0 = 180 + phu_0
let fu_mhz_0 = fu_0/1e6
set t0db_0 = "$&t0db_0"
set ph0_0 = "$&ph0_0"
set fulast_0 = "$&fulast_0"
set fu_0 = "$&fu_0"
set pm_0 = "$&pm_0"
set fu_mhz_0 = "$&fu_mhz_0"

* fast-charge on: the filter bypassed by ilorcn_pwr's transmission gate
alter vfc dc=$vdds
alter vp ac=1
alter ip ac=0
ac dec 40 1k 10g
let vj = v(jn)
let vd = v(jn)-v(vbpr)
alter vp ac=0
alter ip ac=1
ac dec 40 1k 10g
let ip2 = i(vp)
let tv = -(ac3.vj - ac3.vd)/ac3.vj
let ti = ip2/(1 - ip2)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let t0db_1 = tdb[0]
let ph0_1 = tph[0]
meas ac fu_1 when tdb=0 fall=1
meas ac phu_1 find tph at=fu_1
meas ac fulast_1 when tdb=0 cross=last
let pm_1 = 180 + phu_1
let fu_mhz_1 = fu_1/1e6

* A loop gain that does not start near 0 degrees (negative feedback) or crosses unity more
* than once voids its margin (-999).
let pm_0 = $pm_0
if abs($fulast_0 - $fu_0) > 1e-3*$fu_0
  let pm_0 = -999
end
if abs($ph0_0) > 30
  let pm_0 = -999
end
if abs(fulast_1 - fu_1) > 1e-3*fu_1
  let pm_1 = -999
end
if abs(ph0_1) > 30
  let pm_1 = -999
end
let pm_worst = pm_0
if pm_1 < pm_0
  let pm_worst = pm_1
end

* figures
echo "vr_t0_db_fc0 = $t0db_0"
echo "vr_fu_mhz_fc0 = $fu_mhz_0"
echo "vr_t0_db_fc1 = $&t0db_1"
echo "vr_fu_mhz_fc1 = $&fu_mhz_1"
echo "vr_pm_fc0_deg = $&pm_0"
echo "vr_pm_fc1_deg = $&pm_1"
echo "vr_pm_deg = $&pm_worst"
.endc
.end
