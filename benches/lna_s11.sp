* ILO-RCN LNA input match bench
*------------------------------------------------------------------------------
* lna_s11.sp   LNA input reflection with its coils, 5.4 to 5.6 GHz
*------------------------------------------------------------------------------
* The LNA between its lumped coils, biased by ilorcn_bias_ref through the gate feed of ilorcn_pwr
* (enabled), its drain loaded by the transformer, the quad and ilorcn_mixio as in the macro.
.include ../cells/ilorcn_coils.spice
.include ../cells/ilorcn_bias_ref.spice
.include ../cells/ilorcn_pwr.spice
.include ../cells/ilorcn_quad.spice
.include ../cells/ilorcn_mixio.spice

* supplies and enables
Vdd   vdd   0     {vdd}
XTPD  en_pd vdd   0     sg13g2_tielo
XTFC  en_fc vdd   0     sg13g2_tielo

* RF source: with 1 V AC behind 50 ohm, S11 = 2 v(rfin) - 1
Vrf   rf    0     dc 0  ac 1
Rs    rf    rfin  50

* bias and power switches, IBN metered
XB    vdd   vdd   0     pd    pdb   ibnb  vbpr  x     ilorcn_bias_ref
Vibn  ibnb  ibn   0
XP    vdd   0     en_pd en_fc pd    pdb   vbn   g     vbpr  vbp   ilorcn_pwr

* coils
XLG   rfin  in    ilorcn_lg
XLS   s     0     ilorcn_ls

* coupling network and mixer as in the macro, LO static in state A, drain current metered
Vmd   vdd   vddd  0
XT    vddd  d     sa    ct    sb    ilorcn_xfmr
XQ    sa    sb    lop   lon   ifp   ifn   vdd   0     ilorcn_quad
XM    ct    ifp   ifn   vbp   vbpr  x     vdd   0     ilorcn_mixio
Vlop  lops  0     0.6
Vlon  lons  0     0
Rlop  lops  lop   50
Rlon  lons  lon   50
Rload ifp   ifn   10k
Cload ifp   ifn   2p

* device
XLNA  in    g     s     d     ibn   vbn   0     ilorcn_lna

.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
op
let id_ma = 1000*i(vmd)
let ibn_ua = 1e6*i(vibn)
echo "id_ma = $&id_ma"
echo "ibn_ua = $&ibn_ua"
ac lin 41 5.4e9 5.6e9
let s11db = db(2*v(rfin)-1)
meas ac s11_max_db max s11db
meas ac s11_55_db find s11db at=5.5e9
.endc
.end
