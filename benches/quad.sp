* ILO-RCN switching quad bench
*------------------------------------------------------------------------------
* quad.sp   Share of the secondary's RF current that the on switches carry
*------------------------------------------------------------------------------
* The secondary and the tail are stood in by current sources from VDD: half the 1.3 mA tail into
* SA and into SB, with a differential 5.5 GHz current on top. With the LO held static, the share
* is the differential RF current out of the IF ports over the differential current into SA/SB;
* the rest charges the quad's own capacitance and is never commutated (X_ch against the
* secondary's current). Both LO states are run, and the smaller share is the figure.
.param itail=1.3m

* supplies
Vdd   vdd    0      {vdd}

* tail and secondary stand-ins, probed where they enter SA and SB
Isa   vdd    sai    dc {itail/2} ac 1
Isb   vdd    sbi    dc {itail/2} ac 1 180
Vpsa  sai    sa     0
Vpsb  sbi    sb     0

* LO static in state A through 50 ohm (state B by alter)
Vlop  lops   0      0.6
Vlon  lons   0      0
Rlop  lops   lop    50
Rlon  lons   lon    50

* IF load: RL of ilorcn_mixio and the next stage, probed at the quad's IF ports
Vpip  qifp   ifp    0
Vpin  qifn   ifn    0
XRLP  ifp    0      0    rppd  w=2u  l=3.1u
XRLN  ifn    0      0    rppd  w=2u  l=3.1u
Rload ifp    ifn    10k
Cload ifp    ifn    2p

* device
XQ    sa     sb     lop  lon  qifp qifn vdd  ilorcn_quad

* analysis
.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0

* state A
op
let vs_mv = (v(sa)+v(sb))/2*1e3
let vif_mv = (v(ifp)+v(ifn))/2*1e3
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
