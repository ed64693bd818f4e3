* ILO-RCN switching quad bench
*------------------------------------------------------------------------------
* quad.sp   Share of the secondary's RF current that the on switches carry
*------------------------------------------------------------------------------
* The quad in the macro's wiring: the tail of ilorcn_mixio through the secondary, its gate from
* ilorcn_bias_ref through ilorcn_pwr (enabled), the LNA on the primary and RL of ilorcn_mixio on the
* IF ports. A differential 5.5 GHz test current is injected at SA/SB. With the LO held static,
* the share is the differential RF current out of the IF ports over the differential current
* into SA/SB; the rest charges the quad's own capacitance and is never commutated (X_ch against
* the secondary's current). Both LO states are run, and the smaller share is the figure.
.include ../cells/ilorcn_coils.spice
.include ../cells/ilorcn_bias_ref.spice
.include ../cells/ilorcn_lna.spice
.include ../cells/ilorcn_mixio.spice
.include ../cells/ilorcn_pwr.spice

* supplies and enables
Vdd   vdd    0      {vdd}
XTPD  en_pd  vdd    0    sg13g2_tielo
XTFC  en_fc  vdd    0    sg13g2_tielo

* LNA on the primary, its input terminated
Rs    rfin   0      50
XLG   rfin   in     ilorcn_lg
XLS   s      0      ilorcn_ls
XLNA  in     g      s    d    ibn  vbn  0    ilorcn_lna
XT    vdd    d      sxa  ct   sxb  ilorcn_xfmr

* test current at SA and SB, probed where it enters the quad
Isa   0      sxa    dc 0 ac 1
Isb   0      sxb    dc 0 ac 1 180
Vpsa  sxa    sa     0
Vpsb  sxb    sb     0

* LO static in state A through 50 ohm (state B by alter)
Vlop  lops   0      0.6
Vlon  lons   0      0
Rlop  lops   lop    50
Rlon  lons   lon    50

* tail, IF loads and the next stage, probed at the quad's IF ports
Vpip  qifp   ifp    0
Vpin  qifn   ifn    0
XM    ct     ifp    ifn  vbp  vbpr x    vdd  0    ilorcn_mixio
Rload ifp    ifn    10k
Cload ifp    ifn    2p

* bias and power switches
XB    vdd    vdd    0    pd   pdb  ibn  vbpr x    ilorcn_bias_ref
XP    vdd    0      en_pd en_fc pd pdb  vbn  g    vbpr vbp  ilorcn_pwr

* device
XQ    sa     sb     lop  lon  qifp qifn vdd  0    ilorcn_quad

* analysis
.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0

* state A
op
let itail_ma = (i(vpsa)+i(vpsb))*1e3
let vs_mv = (v(sa)+v(sb))/2*1e3
let vif_mv = (v(ifp)+v(ifn))/2*1e3
echo "itail_ma = $&itail_ma"
echo "vs_dc_mv = $&vs_mv"
echo "vif_dc_mv = $&vif_mv"
ac lin 1 5.5e9 5.5e9
let share_a = db((i(vpip)-i(vpin))/(i(vpsa)-i(vpsb)))
echo "share_a_db = $&share_a"

* state B
alter vlop dc=0
alter vlon dc=0.6
ac lin 1 5.5e9 5.5e9
let share_b = db((i(vpip)-i(vpin))/(i(vpsa)-i(vpsb)))
echo "share_b_db = $&share_b"

let share = (ac1.share_a + share_b)/2 - abs(ac1.share_a - share_b)/2
echo "share_db = $&share"
.endc
.end
