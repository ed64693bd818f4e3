* ILO-RCN tail bench
*------------------------------------------------------------------------------
* tail.sp   Tail current against its V/R reference, LO at its DC level
*------------------------------------------------------------------------------
.include ../cells/ilorcn_coils.spice
.include ../cells/ilorcn_bias_ref.spice
.include ../cells/ilorcn_pwr.spice
.include ../cells/ilorcn_lna.spice
.include ../cells/ilorcn_quad.spice

* supplies and enables
* Vmx meters the tail cell's supply (MT and MR), Vct the tail current into the centre tap.
Vdd   vdd    0      {vdd}
Vmx   vdd    vddm   0
XTPD  en_pd  vdd    0    sg13g2_tielo
XTFC  en_fc  vdd    0    sg13g2_tielo

* LO at its DC level
Vlo   los    0      0.3
Rlop  los    lop    50
Rlon  los    lon    50

* bias, power switches and the LNA as in the macro
XB    vdd    vdd    0    pd   pdb  ibn  vbpr x    ilorcn_bias_ref
XP    vdd    0      en_pd en_fc pd pdb  vbn  g    vbpr vbp  ilorcn_pwr
Rs    rfin   0      50
XLG   rfin   in     ilorcn_lg
XLS   s      0      ilorcn_ls
XLNA  in     g      s    d    ibn  vbn  0    ilorcn_lna
XT    vdd    d      sa   ctq  sb   ilorcn_xfmr
XQ    sa     sb     lop  lon  ifp  ifn  vdd  0    ilorcn_quad
Rload ifp    ifn    10k
Cload ifp    ifn    2p

* device
Vct   ct     ctq    0
XM    ct     ifp    ifn  vbp  vbpr x    vddm 0    ilorcn_mixio

.nodeset v(xb.vn)=0.35 v(xb.vp)={vdd-0.5} v(vbpr)={vdd-0.55} v(vbp)={vdd-0.55}

.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
op
let itail = i(vct)
let ir = i(vmx) - itail
let ratio = itail/(14*ir)
let itail_ma = itail*1e3
let ir_ua = ir*1e6
let vsd_mt = v(vdd) - v(ct)
let vsd_mr = v(vdd) - v(x)
let vcm_mv = (v(ifp)+v(ifn))/2*1e3
echo "tail_itail_ma = $&itail_ma"
echo "tail_ir_ua = $&ir_ua"
echo "tail_ratio = $&ratio"
echo "tail_vsd_mt_v = $&vsd_mt"
echo "tail_vsd_mr_v = $&vsd_mr"
echo "tail_vcm_mv = $&vcm_mv"
.endc
.end
