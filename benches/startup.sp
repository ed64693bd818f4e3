* ILO-RCN bias start-up bench
*------------------------------------------------------------------------------
* startup.sp   Bias start-up after supply ramps and PD release
*------------------------------------------------------------------------------
.options method=gear reltol=1e-4
.include ../cells/ilorcn_coils.spice

* supplies
* An operating point, also a transient's first, takes the dc values and a transient the pwl,
* so both are altered per case. Vcore meters the bias cell's own VDD current.
VDD   vdd    0      dc {vdd} pwl(0 0 1u {vdd})
Vcore vdd    vddb   0
Vsu   vsus   0      dc {vdd} pwl(0 0 1u {vdd})
Rsu   vsus   vddsu  1m

* enables and LO at its DC level
Ven   ens    0      dc 0 pwl(0 0 1 0)
Ren   ens    en_pd  50
XTFC  en_fc  vdd    0    sg13g2_tielo
Vlo   los    0      0.3
Rlop  los    lop    50
Rlon  los    lon    50

* core with its coils
* The LNA's input sits behind the 50 ohm source and the IF pins carry the next stage's load.
* VDDB, the bias reference's own supply pin, is metered by Vcore.
Rin   rfin   0      50
XLG   rfin   in     ilorcn_lg
XLS   s      0      ilorcn_ls
XT    vdd    d      sa   ct   sb   ilorcn_xfmr
XC    vdd    vddb   vddsu 0   rfin in   s    d    sa   ct   sb   lop  lon  ifp  ifn  ifp  ifn
+     vbpr   vbpr   en_pd en_fc ilorcn_core
Rload ifp    ifn    10k
Cload ifp    ifn    2p

.nodeset v(xc.xb.vn)=0.35 v(xc.xb.vp)={vdd-0.5} v(vbpr)={vdd-0.55} v(xc.vbp)={vdd-0.55}

.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0

* core operating point, VDDSU open
alter rsu = 1e12
op
let icore_op = i(vcore)
let isu_open = -i(vsu)
let itail_op = l.xt.l2b#branch - l.xt.l2a#branch
print icore_op isu_open itail_op v(vbpr)
set icore_s = "$&icore_op"
set itail_s = "$&itail_op"
let vdv = v(vdd)
set vds = "$&vdv"
alter rsu = 1m

* case 1: 1 us ramp from all-zero nodes
tran 2n 6u 0 10n uic
meas tran icore_1 avg i(vcore) from=5.95u to=6u
meas tran isu_1 avg i(vsu) from=5.95u to=6u
meas tran ita_1 avg l.xt.l2a#branch from=5.95u to=6u
meas tran itb_1 avg l.xt.l2b#branch from=5.95u to=6u
let t1 = (itb_1 - ita_1)/$itail_s
let r1 = icore_1/$icore_s
let s1 = -isu_1*1e9
set r1_s = "$&r1"
set t1_s = "$&t1"
set s1_s = "$&s1"

* case 2: 100 us ramp from all-zero nodes
alter @vdd[pwl] = [ 0 0 100u $vds ]
alter @vsu[pwl] = [ 0 0 100u $vds ]
tran 100n 106u 0 200n uic
meas tran icore_2 avg i(vcore) from=105u to=106u
meas tran isu_2 avg i(vsu) from=105u to=106u
meas tran ita_2 avg l.xt.l2a#branch from=105u to=106u
meas tran itb_2 avg l.xt.l2b#branch from=105u to=106u
let t2 = (itb_2 - ita_2)/$itail_s
let r2 = icore_2/$icore_s
let s2 = -isu_2*1e9
set r2_s = "$&r2"
set t2_s = "$&t2"
set s2_s = "$&s2"

* case 3: EN_PD released at 100 ns with VDD up, from the power-down operating point
alter @vdd[pwl] = [ 0 $vds 1 $vds ]
alter @vsu[pwl] = [ 0 $vds 1 $vds ]
alter ven dc = $vds
alter @ven[pwl] = [ 0 $vds 100n $vds 102n 0 ]
tran 1n 4u 0 5n
meas tran icore_3 avg i(vcore) from=3.95u to=4u
meas tran isu_3 avg i(vsu) from=3.95u to=4u
meas tran ita_3 avg l.xt.l2a#branch from=3.95u to=4u
meas tran itb_3 avg l.xt.l2b#branch from=3.95u to=4u
let t3 = (itb_3 - ita_3)/$itail_s
let r3 = icore_3/$icore_s
let s3 = -isu_3*1e9
let ipd_ua = (i(vcore)[0] - i(vsu)[0])*1e6

* start-up times from EN_PD falling
* The LNA is started when its current in the primary stays within 1% of final. The reference
* includes the V/R loop slewing VBPR, with the filter not bypassed.
let ibias = i(vcore) - i(vsu)
let ibias_end = icore_3 - isu_3
meas tran t_cell when ibias=0.99*ibias_end cross=last
meas tran ilna_fin avg l.xt.l1#branch from=3.95u to=4u
meas tran t_lna when l.xt.l1#branch=0.99*ilna_fin cross=last
let t_lna_us = (t_lna-100n)*1e6
let t_cell_us = (t_cell-100n)*1e6

* figures
echo "iref_1us = $r1_s"
echo "iref_100us = $r2_s"
echo "iref_pd = $&r3"
echo "isu_1us_na = $s1_s"
echo "isu_100us_na = $s2_s"
echo "isu_pd_na = $&s3"
echo "startup_lna_us = $&t_lna_us"
echo "startup_cell_us = $&t_cell_us"
echo "ipd_bias_ua = $&ipd_ua"

* worst case: the ratio farthest from 1, the largest start-up branch current
let worst = $r1_s
if abs($r2_s - 1) > abs(worst - 1)
  let worst = $r2_s
end
if abs(r3 - 1) > abs(worst - 1)
  let worst = r3
end
let isu_max = $s1_s
if $s2_s > isu_max
  let isu_max = $s2_s
end
if s3 > isu_max
  let isu_max = s3
end
echo "iref_ratio = $&worst"

* the V/R loop: the tail current in the secondary's halves over its operating point
let tworst = $t1_s
if abs($t2_s - 1) > abs(tworst - 1)
  let tworst = $t2_s
end
if abs(t3 - 1) > abs(tworst - 1)
  let tworst = t3
end
echo "tail_ratio = $&tworst"
echo "isu_na = $&isu_max"
.endc
.end
