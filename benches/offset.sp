* ILO-RCN IF offset and common mode bench
*------------------------------------------------------------------------------
* offset.sp   IF DC offset, IF common mode and LNA current
*------------------------------------------------------------------------------
.include ../cells/ilorcn_analog.spice

* supplies
Vdd   vdd    0      {vdd}

* LO in state A; `make lo-cm-sweep` steps the common mode locm
.param locm=0.30
Vlocm locm   0      {locm}
Rlocm locm   0      1k
Vlop  lops   0      {locm+0.3}
Vlon  lons   0      {locm-0.3}
Rlop  lops   lop    50
Rlon  lons   lon    50

* RF source, IF load and enables
Vrf   rf     0      dc 0
Rs    rf     rfin   50
Rload ifp    ifn    10k
Cload ifp    ifn    2p
XTPD  en_pd  vdd    0    sg13g2_tielo
XTFC  en_fc  vdd    0    sg13g2_tielo

* device
XA    vdd    0      rfin lop  lon  ifp  ifn  en_pd en_fc ilorcn_analog

.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0

* LO static in state A
op
let vos_a = (v(ifp)-v(ifn))*1e3
let vcm_a = (v(ifp)+v(ifn))/2*1e3
let idd_a = -i(vdd)*1e3
echo "vos_a_mv = $&vos_a"
echo "vcm_a_mv = $&vcm_a"
echo "idd_static_ma = $&idd_a"

* LO static in state B
let lo_hi = v(locm)+0.3
let lo_lo = v(locm)-0.3
alter vlop dc = $&lo_lo
alter vlon dc = $&lo_hi
op
let vos_b = (v(ifp)-v(ifn))*1e3
let vcm_b = (v(ifp)+v(ifn))/2*1e3
echo "vos_b_mv = $&vos_b"
echo "vcm_b_mv = $&vcm_b"

* LO at its DC level: IF common mode, the LNA current in the primary and the tail current in
* the secondary's halves
let lo_cm = v(locm)
alter vlop dc = $&lo_cm
alter vlon dc = $&lo_cm
op
let vcm_dc = (v(ifp)+v(ifn))/2*1e3
let ilna = l.xa.xc.xt.l1#branch*1e3
let itail = (l.xa.xc.xt.l2b#branch - l.xa.xc.xt.l2a#branch)*1e3
echo "vcm_dc_mv = $&vcm_dc"
echo "ilna_ma = $&ilna"
echo "itail_ma = $&itail"
.endc
.end
