* ILO-RCN input match bench
*------------------------------------------------------------------------------
* s11.sp   Input reflection at RFIN, LO static in state A
*------------------------------------------------------------------------------
.include ../cells/ilorcn_analog.spice

* supplies
Vdd   vdd    0      {vdd}

* RF source: with 1 V AC behind 50 ohm, S11 = 2 v(rfin) - 1
Vrf   rf     0      dc 0 ac 1
Rs    rf     rfin   50

* LO static in state A, IF load and enables
Vlop  lops   0      0.6
Vlon  lons   0      0
Rlop  lops   lop    50
Rlon  lons   lon    50
Rload ifp    ifn    10k
Cload ifp    ifn    2p
XTPD  en_pd  vdd    0    sg13g2_tielo
XTFC  en_fc  vdd    0    sg13g2_tielo

* device
XA    vdd    0      rfin lop  lon  ifp  ifn  en_pd en_fc ilorcn_analog

.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
op

* 5 to 6 GHz for the datasheet's curve, the row from 5.4 to 5.6 GHz
ac lin 101 5.0e9 6.0e9
let s11db = db(2*v(rfin)-1)
meas ac s11_max_db max s11db from=5.4e9 to=5.6e9
meas ac s11_55_db find s11db at=5.5e9
set wr_singlescale
set wr_vecnames
wrdata s11.dat s11db
.endc
.end
