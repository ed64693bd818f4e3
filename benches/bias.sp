* ILO-RCN bias block start-up bench
*------------------------------------------------------------------------------
* bias.sp   Bias cells alone: start-up after supply ramps and PD release
*------------------------------------------------------------------------------
* ilorcn_bias_ref is the leaf cell, supplied by the simulation set-up. Its neighbours are those
* of the macro's wiring: the LNA's replica on IBN, ilorcn_pwr between the
* bias lines and the LNA gate and tail gate, the tail of ilorcn_mixio (with the V/R loop's MR and R_R)
* through the secondary and the quad, the LO static in state A.
.options method=gear reltol=1e-4
.include ../cells/ilorcn_coils.spice
.include ../cells/ilorcn_lna.spice
.include ../cells/ilorcn_mixio.spice
.include ../cells/ilorcn_pwr.spice
.include ../cells/ilorcn_quad.spice

* supplies
* An operating point, also a transient's first, takes the dc values and a transient the pwl,
* so both are altered per case. Vcore meters the bias cell's own VDD current.
VDD   vdd    0      dc {vdd} pwl(0 0 1u {vdd})
Vcore vdd    vddb   0
Vsu   vsus   0      dc {vdd} pwl(0 0 1u {vdd})
Rsu   vsus   vddsu  1m

* power-down and fast-charge inputs of ilorcn_pwr
Ven   en_pd  0      dc 0 pwl(0 0 1 0)
Vfc   en_fc  0      0

* bias cell
Xref  vddb   vddsu  0    pd   pdb  ibn  vbpr x     ilorcn_bias_ref

* power switches and the LNA, Vibn metering IBN
XP    vdd    0      en_pd en_fc pd pdb  vbn  g    vbpr vbp  ilorcn_pwr
Vibn  ibn    ibnl   0
Rs    rfin   0      50
XLG   rfin   in     ilorcn_lg
XLS   s      0      ilorcn_ls
XLNA  in     g      s    d    ibnl vbn  0    ilorcn_lna

* mixer with the LO static in state A
XT    vdd    d      sa   ct   sb   ilorcn_xfmr
XQ    sa     sb     lop  lon  ifp  ifn  vdd  0    ilorcn_quad
XM    ct     ifp    ifn  vbp  vbpr x    vdd  0    ilorcn_mixio
Vlop  lops   0      0.6
Vlon  lons   0      0
Rlop  lops   lop    50
Rlon  lons   lon    50
Rload ifp    ifn    10k
Cload ifp    ifn    2p

.nodeset v(xref.vn)=0.35 v(xref.vp)={vdd-0.5} v(vbpr)={vdd-0.55}

.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0

* core operating point, VDDSU open
alter rsu = 1e12
op
let icore_op = i(vcore)
let ibn_op = i(vibn)
print icore_op v(xref.vn) v(xref.vp) v(vbpr) v(x) v(xref.vref)
set icore_s = "$&icore_op"
let icore_ua = icore_op*1e6
let ibn_ua = ibn_op*1e6
set icore_ua_s = "$&icore_ua"
set ibn_ua_s = "$&ibn_ua"
let vdv = v(vdd)
set vds = "$&vdv"
alter rsu = 1m

* case 1: 1 us ramp from all-zero nodes
tran 2n 6u 0 10n uic
meas tran icore_1 avg i(vcore) from=5.95u to=6u
meas tran isu_1 avg i(vsu) from=5.95u to=6u
let r1 = icore_1/$icore_s
let s1 = -isu_1*1e9
set r1_s = "$&r1"
set s1_s = "$&s1"

* case 2: 100 us ramp from all-zero nodes
alter @vdd[pwl] = [ 0 0 100u $vds ]
alter @vsu[pwl] = [ 0 0 100u $vds ]
tran 100n 106u 0 200n uic
meas tran icore_2 avg i(vcore) from=105u to=106u
meas tran isu_2 avg i(vsu) from=105u to=106u
let r2 = icore_2/$icore_s
let s2 = -isu_2*1e9
set r2_s = "$&r2"
set s2_s = "$&s2"

* case 3: PD released at 100 ns with VDD up, from the power-down operating point
alter @vdd[pwl] = [ 0 $vds 1 $vds ]
alter @vsu[pwl] = [ 0 $vds 1 $vds ]
alter ven dc = $vds
alter @ven[pwl] = [ 0 $vds 100n $vds 102n 0 ]
tran 1n 4u 0 5n
meas tran icore_3 avg i(vcore) from=3.95u to=4u
meas tran isu_3 avg i(vsu) from=3.95u to=4u
let r3 = icore_3/$icore_s
let s3 = -isu_3*1e9

* start-up time: PD falling to the cell's current within 1% of final
meas tran t_cell when i(vcore)=0.99*icore_3 cross=last
let t_cell_us = (t_cell-101n)*1e6

* figures
echo "icore_ua = $icore_ua_s"
echo "ibn_ua = $ibn_ua_s"
echo "iref_1us = $r1_s"
echo "iref_100us = $r2_s"
echo "iref_pd = $&r3"
echo "isu_1us_na = $s1_s"
echo "isu_100us_na = $s2_s"
echo "isu_pd_na = $&s3"
echo "startup_cell_us = $&t_cell_us"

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
echo "isu_na = $&isu_max"
.endc
.end
