* lna_ac (block characterisation; bench stand-ins as listed below): S11 5.4-5.6 GHz, X and Ai at 5.5 GHz, LO static in state A
.include ../../cells/ilorcn_coils.spice
VDD vdd 0 {vdd}
* tail gate: a diode unit of the tail (16u/0.5u, ng=2; the tail is 14 units) fed 1.3 mA/14
IR vbp 0 93u
XMR vbp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
VLOP lo_p 0 0.6
VLON lo_n 0 0
Vs src 0 dc 0 ac 1
Rsa src rfin 50
XLga rfin ina ilorcn_lg
XLNAa ina ga sa_s da ibna vbna 0 ilorcn_lna
XLsa sa_s 0 ilorcn_ls
Iba vdd ibna 25u
XRga vbna ga 0 rppd w=0.5u l=40u
XTa vdd da sa cta sb ilorcn_xfmr
Vpa sa qa 0
Vpb sb qb 0
* noiseless probe of the loop current (i(Vpa)-i(Vpb))/2 for .noise
Ha nx ny Vpa 0.5
Hb ny 0 Vpb -0.5
RlPa lopa lo_p 50
RlNa lona lo_n 50
XQa qa qb lopa lona ifpa ifna vdd ilorcn_quad
XMa cta ifpa ifna vbp vdd 0 ilorcn_mixio
Rifa ifpa ifna 10k
Cifa ifpa ifna 2p
Rsb src rfinb 50
XLgb rfinb inb ilorcn_lg
XLNAb inb gb sb_s db ibnb vbnb 0 ilorcn_lna
XLsb sb_s 0 ilorcn_ls
Ibb vdd ibnb 25u
XRgb vbnb gb 0 rppd w=0.5u l=40u
Vdb vdd db 0
.control
op
let idm1_ma = 1000*abs(i(vdb))
let itail_ma = 1000*(v(ifpa)+v(ifna))/700
let vbn = v(vbna)
echo "idm1_ma = $&idm1_ma"
echo "itail_ma_approx = $&itail_ma"
echo "vbn_v = $&vbn"
ac lin 21 5.4e9 5.6e9
let s11 = db(2*v(rfin)-1)
let s11max = vecmax(s11)
let iloop = (i(vpa)-i(vpb))/2
let xms = 1000*abs(iloop)/abs(v(rfin))
let ai = abs(iloop)/abs(i(vdb))
let gmms = 1000*abs(i(vdb))/abs(v(rfin))
echo "s11_max_db = $&s11max"
let s11c = s11[10]
let xc = xms[10]
let aic = ai[10]
let gmc = gmms[10]
let xmax = vecmax(xms)
echo "s11_5g5_db = $&s11c"
echo "x_ms = $&xc"
echo "x_max_ms = $&xmax"
echo "ai = $&aic"
echo "gm_in_ms = $&gmc"
noise v(nx) Vs lin 3 5.4e9 5.6e9
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nfc = nf[1]
echo "nf_rf_5g5_db = $&nfc"
.endc
.end
