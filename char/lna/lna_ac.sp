* lna_ac
*------------------------------------------------------------------------------
* lna_ac.sp   LNA match, RF current into the quad, LO static
*------------------------------------------------------------------------------
* Copy a is the macro's RF path with its own bias and power switches, the LO static in state A.
* Copy b is the same LNA with its drain held at VDD through a 0 V probe, for the LNA's
* short-circuit transconductance. The loop current into the quad, (i(vpa)-i(vpb))/2, is read
* noiselessly through two current-controlled sources for the RF-band noise figure.
.include ../../cells/ilorcn_analog.spice

* supplies, enables and LO
Vdd   vdd   0     {vdd}
XTPD  en_pd vdd   0     sg13g2_tielo
XTFC  en_fc vdd   0     sg13g2_tielo
Vlop  lops  0     0.6
Vlon  lons  0     0
Rlop  lops  lop   50
Rlon  lons  lon   50

* source, both copies
Vs    src   0     dc 0  ac 1
Rsa   src   rfin  50
Rsb   src   rfinb 50

* copy a: LNA, coupling network, quad and mixio
XLga  rfin  ina   ilorcn_lg
XLsa  sa_s  0     ilorcn_ls
XLNAa ina   ga    sa_s  da    ibna  vbna  0     ilorcn_lna
XBa   vdd   vdd   0     pda   pdba  ibna  vbpra xa    ilorcn_bias_ref
XPa   vdd   0     en_pd en_fc pda   pdba  vbna  ga    vbpra vbpa  ilorcn_pwr
XTa   vdd   da    sa    cta   sb    ilorcn_xfmr
Vpa   sa    qa    0
Vpb   sb    qb    0
XQa   qa    qb    lop   lon   ifpa  ifna  vdd 0 ilorcn_quad
XMa   cta   ifpa  ifna  vbpa  vbpra xa    vdd   0     ilorcn_mixio
Rifa  ifpa  ifna  10k
Cifa  ifpa  ifna  2p
Ha    nx    ny    Vpa   0.5
Hb    ny    0     Vpb   -0.5

* copy b: drain at VDD
XLgb  rfinb inb   ilorcn_lg
XLsb  sb_s  0     ilorcn_ls
XLNAb inb   gb    sb_s  db    ibnb  vbnb  0     ilorcn_lna
XBb   vdd   vdd   0     pdb1  pdbb  ibnb  vbprb xb    ilorcn_bias_ref
XMb   ctb   ifpb  ifnb  vbpb  vbprb xb    vdd   0     ilorcn_mixio
XPb   vdd   0     en_pd en_fc pdb1  pdbb  vbnb  gb    vbprb vbpb  ilorcn_pwr
Vdb   vdd   db    0

.control
optran 1 1 1 0 1u 0
op
let idm1_ma = 1000*abs(i(vdb))
let vbn = v(vbna)
echo "idm1_ma = $&idm1_ma"
echo "vbn_v = $&vbn"

ac lin 21 5.4e9 5.6e9
let s11 = db(2*v(rfin)-1)
let s11max = vecmax(s11)
let iloop = (i(vpa)-i(vpb))/2
let xms = 1000*abs(iloop)/abs(v(rfin))
let ai = abs(iloop)/abs(i(vdb))
let gmms = 1000*abs(i(vdb))/abs(v(rfin))
let s11c = s11[10]
let xc = xms[10]
let aic = ai[10]
let gmc = gmms[10]
echo "s11_max_db = $&s11max"
echo "s11_5g5_db = $&s11c"
echo "x_ms = $&xc"
echo "ai = $&aic"
echo "gm_in_ms = $&gmc"

noise v(nx) Vs lin 3 5.4e9 5.6e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nfc = nf[1]
echo "nf_rf_5g5_db = $&nfc"
.endc
.end
