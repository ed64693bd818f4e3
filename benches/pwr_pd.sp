* ILO-RCN power switches power-down bench
*------------------------------------------------------------------------------
* pwr_pd.sp   Power-down supply current of ilorcn_pwr among its neighbours
*------------------------------------------------------------------------------
* EN_PD high and EN_FC low from kit tie cells. ilorcn_bias_ref takes PD and PDB from the cell, the
* LNA's replica drives VBN and its gate sits on G, the tail of ilorcn_mixio on VBP, with the
* transformer, the quad (LO at its DC level) and the IF load as in the macro. Vpwr meters the
* cell's own VDD pin, averaged over 1 us after 1 us of settling.
.include ../cells/ilorcn_coils.spice
.include ../cells/ilorcn_bias_ref.spice
.include ../cells/ilorcn_lna.spice
.include ../cells/ilorcn_pwr.spice
.include ../cells/ilorcn_quad.spice
.include ../cells/ilorcn_mixio.spice
.options method=gear reltol=1e-4

* supplies
Vdd   vdd   0     {vdd}
Vpwr  vdd   vddp  0

* enables
XTPD  en_pd vdd   0     sg13g2_tiehi
XTFC  en_fc vdd   0     sg13g2_tielo

* RF input at rest
Vrf   rf    0     0
Rs    rf    rfin  50

* device
XP    vddp  0     en_pd en_fc pd    pdb   vbn   g     vbpr  vbp   ilorcn_pwr

* bias, LNA and coils
XB    vdd   vdd   0     pd    pdb   ibn   vbpr  x     ilorcn_bias_ref
XLG   rfin  in    ilorcn_lg
XLS   s     0     ilorcn_ls
XLNA  in    g     s     d     ibn   vbn   0     ilorcn_lna

* coupling network and mixer, LO at its DC level
XT    vdd   d     sa    ct    sb    ilorcn_xfmr
XQ    sa    sb    lop   lon   ifp   ifn   vdd   0     ilorcn_quad
XM    ct    ifp   ifn   vbp   vbpr  x     vdd   0     ilorcn_mixio
Vlop  lops  0     0.3
Vlon  lons  0     0.3
Rlop  lops  lop   50
Rlon  lons  lon   50
Rload ifp   ifn   10k
Cload ifp   ifn   2p

* analysis
.save i(vpwr) v(g) v(vbp) v(vdd)
.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
tran 2n 2u
meas tran ipwr avg i(vpwr) from=1u to=2u
meas tran vg avg v(g) from=1u to=2u
meas tran vbp avg v(vbp) from=1u to=2u
meas tran vsupply avg v(vdd) from=1u to=2u
* the clamped states: G at VSS, VBP at VDD
let pwr_pd_ua = ipwr*1e6
let pwr_pd_g_mv = vg*1e3
let pwr_pd_vbp_mv = (vsupply-vbp)*1e3
echo "pwr_pd_ua = $&pwr_pd_ua"
echo "pwr_pd_g_mv = $&pwr_pd_g_mv"
echo "pwr_pd_vbp_mv = $&pwr_pd_vbp_mv"
.endc
.end
