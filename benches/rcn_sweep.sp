* rcn_sweep: resonator coupling network (RCN) against the primary-to-secondary coupling k
* LO static in state A (LOP 0.6 V, LON 0 V through 50 ohm), 5.5 GHz, schematic.
* Six copies (A to F) share only the ideal supplies, so they do not interact:
*  A  whole path: 50-ohm source, Lg, LNA, Ls, transformer (k = kk), quad, mixio, IF load
*  B  the same LNA with its drain AC-shorted to VDD: M1's RF (Norton) drain current
*  C  the LNA with its input terminated, and the primary alone (k = 0): R_LNA = 1/Re(Y) at D
*  D  the quad and mixio alone, SA-SB driven differentially: R_MIX = Re(Z_SA-SB)
*  E  the network alone (transformer, k = kk, with quad and mixio): Z_in seen from D into the primary
*  F  the primary alone (k = 0, secondary open): its admittance, to split copy C into M1 and coil
* Dev stand-ins (bench only): the 25 uA bias current into IBN, the rppd gate feed VBN-G
* (in the macro it lives in ilorcn_pwr), a diode unit of the tail fed 93 uA for VBP (1.3 mA tail), ammeters
* (0 V) at SA and SB, 1 mH DC feeds (34 kohm at 5.5 GHz, 0.4% error on R_MIX) in
* copies D and E.
* The models are loaded by the caller (mk/rcn.mk writes them ahead of this file).
.param kk=0.5
VDD vdd 0 1.2
* tail gate: a diode unit of the tail (16u/0.5u, ng=2; the tail is 14 units) fed 1.3 mA/14
IR vbp 0 93u
XMR vbp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
VLOP lo_p 0 0.6
VLON lo_n 0 0

* ---- A: whole path
Vs src 0 dc 0 ac 1
Rsa src rfin 50
XLga rfin ina ilorcn_lg
XLNAa ina ga sa_s da ibna vbna 0 ilorcn_lna
XLsa sa_s 0 ilorcn_ls
Iba vdd ibna 25u
XRga vbna ga 0 rppd w=0.5u l=40u
XTa vdd da sa cta sb ilorcn_xfmr k={kk}
Vpa sa qa 0
Vpb sb qb 0
RlPa lopa lo_p 50
RlNa lona lo_n 50
XQa qa qb lopa lona ifpa ifna vdd ilorcn_quad
XMa cta ifpa ifna vbp vdd 0 ilorcn_mixio
Rifa ifpa ifna 10k
Cifa ifpa ifna 2p

* ---- B: Norton drain current of M1
Rsb src rfinb 50
XLgb rfinb inb ilorcn_lg
XLNAb inb gb sb_s db ibnb vbnb 0 ilorcn_lna
XLsb sb_s 0 ilorcn_ls
Ibb vdd ibnb 25u
XRgb vbnb gb 0 rppd w=0.5u l=40u
Vdb vdd db 0

* ---- C: R_LNA (LNA output with the input terminated, plus the primary's own loss)
Rsc 0 rfinc 50
XLgc rfinc inc ilorcn_lg
XLNAc inc gc sc_s dc ibnc vbnc 0 ilorcn_lna
XLsc sc_s 0 ilorcn_ls
Ibc vdd ibnc 25u
XRgc vbnc gc 0 rppd w=0.5u l=40u
XTc vdd dc 0 0 0 ilorcn_xfmr k=0
Ic 0 dc dc 0 ac 1

* ---- D: R_MIX (quad differential input)
Lfa ctd fa 1m
Rfa fa qad 1
Lfb ctd fb 1m
Rfb fb qbd 1
Id qbd qad dc 0 ac 1
RlPd lopd lo_p 50
RlNd lond lo_n 50
XQd qad qbd lopd lond ifpd ifnd vdd ilorcn_quad
XMd ctd ifpd ifnd vbp vdd 0 ilorcn_mixio
Rifd ifpd ifnd 10k
Cifd ifpd ifnd 2p

* ---- E: network input impedance from D into the primary
Vde vdd p2e_dc 0
Lde p2e_dc p2e 1m
Ie 0 p2e dc 0 ac 1
XTe vdd p2e qae cte qbe ilorcn_xfmr k={kk}
RlPe lope lo_p 50
RlNe lone lo_n 50
XQe qae qbe lope lone ifpe ifne vdd ilorcn_quad
XMe cte ifpe ifne vbp vdd 0 ilorcn_mixio
Rife ifpe ifne 10k
Cife ifpe ifne 2p

* ---- F: primary alone
Vdf vdd p2f_dc 0
Lf p2f_dc p2f 1m
If 0 p2f dc 0 ac 1
XTf vdd p2f 0 0 0 ilorcn_xfmr k=0

.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
set noaskquit
op
let idm1 = abs(i(vdb))
let itail = (v(ifpa) + v(ifna))/700
let idm1 = 1000*idm1
echo "rcn_op id_m1_ma = $&idm1"

ac lin 1 5.5e9 5.5e9
let ynor = -i(vdb)
let ylna = 1/v(dc)
let rlna = 1/real(ylna)
let zmix = v(qad) - v(qbd)
let rmix = real(zmix)
let aith = 0.5*sqrt(rlna/rmix)
let xmix = imag(zmix)
let ym1 = ylna - 1/v(p2f)
let gm1 = 1000*real(ym1)
let bm1 = 1000*imag(ym1)
echo "rcn R_LNA_ohm = $&rlna"
echo "rcn R_MIX_ohm = $&rmix"
echo "rcn X_MIX_ohm = $&xmix"
echo "rcn G_M1_out_ms = $&gm1"
echo "rcn B_M1_out_ms = $&bm1"
echo "rcn ai_theory = $&aith"
set aith_s = "$&aith"
set bm1_s = "$&bm1"
echo "rcn cols: k ai x_ms s11_db zin_re zin_im gnet_ms bnet_ms ai_theory"
foreach kv 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  alterparam kk=$kv
  reset
  ac lin 1 5.5e9 5.5e9
  let iloop = (i(vpa) - i(vpb))/2
  let ai = abs(iloop)/abs(-i(vdb))
  let xms = 1000*abs(iloop)/abs(v(rfin))
  let s11 = db(2*v(rfin) - 1)
  let zr = real(v(p2e))
  let zi = imag(v(p2e))
  let gn = 1000*real(1/v(p2e))
  let bn = 1000*imag(1/v(p2e))
  echo "rcn_row $kv $&ai $&xms $&s11 $&zr $&zi $&gn $&bn $aith_s"
end
.endc
