* mixer_dc: the mixer's operating point and small-signal figures with its bias, LO held static.
* Cells: ilorcn_quad, ilorcn_mixio, ilorcn_bias_ref (schematics). Stand-ins at the block's edges:
* ilorcn_pwr's tail-gate filter by an rppd (~50 kohm) and a cap_cmim (~2 pF) to VDD; the LNA's
* replica diode on IBN by an NMOS diode; the secondary's DC path by two 1 mH inductors from CT to
* SA and SB; the LO through 50 ohm; the IF loaded by 10 kohm || 2 pF.
* Prints (LO at its DC level: all quad gates 0.30 V; state A: LOP 0.6 V, LON 0 V):
*   mix_cm_dc_v, mix_itail_dc_ma, mix_vsd_mt_dc_v, mix_vdsat_mt_dc_v   IF CM, I_tail, MT Vsd and
*                                        Vsd,sat at the DC level (MT saturated while Vsd > Vsd,sat)
*   mix_cm_a_v, mix_itail_a_ma           IF CM and I_tail in state A
*   mix_ibias_ua, mix_ibn_ua             ilorcn_bias_ref supply current and IBN (DC level)
*   mix_rmix_ohm, mix_cin_ff             quad differential input at 5.5 GHz, state A, parallel form
*   mix_if_pole_mhz, mix_zif_ohm         differential IF -3 dB frequency and low-frequency
*                                        impedance, IF load included, state A
.include ../../cells/ilorcn_coils.spice
VDD vdd 0 {vdd}
Vmt vddm 0 {vdd}
Vsu vddsu 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Xb vdd vddsu 0 pd pdb ibn vbpr x ilorcn_bias_ref
Vibn ibn ibn2 0
XMrep ibn2 ibn2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XRf vbpr vbp 0 rppd w=0.5u l=92u
XCf vbp vdd cap_cmim w=36u l=36u
Xio ct ifp ifn vbp vbpr x vddm 0 ilorcn_mixio
Lsa ct sa 1m
Lsb ct sb 1m
Iin sb sa dc 0 ac 1
Iif ifn ifp dc 0 ac 0
Xq sa sb lop lon ifp ifn vddm 0 ilorcn_quad
Rlop lop lopd 50
Rlon lon lond 50
Vlop lopd 0 0.3
Vlon lond 0 0.3
Rif ifp ifn 10k
Cif ifp ifn 2p
.control
op
let cm = (v(ifp)+v(ifn))/2
let it = (lsa#branch + lsb#branch)*1e3
let vsd = v(vddm)-v(ct)
let vdsat = @n.xio.xmta.nsg13_lv_pmos[vdss]
let ib = -(i(vdd)+i(vsu))*1e6
let ibn = i(vibn)*1e6
echo "mix_cm_dc_v = $&cm"
echo "mix_itail_dc_ma = $&it"
echo "mix_vsd_mt_dc_v = $&vsd"
echo "mix_vdsat_mt_dc_v = $&vdsat"
echo "mix_ibias_ua = $&ib"
echo "mix_ibn_ua = $&ibn"
alter vlop dc=0.6
alter vlon dc=0
op
let cm = (v(ifp)+v(ifn))/2
let it = (lsa#branch + lsb#branch)*1e3
echo "mix_cm_a_v = $&cm"
echo "mix_itail_a_ma = $&it"
ac lin 1 5.5g 5.5g
let yd = 1/(v(sa)-v(sb))
let rp = 1/real(yd)
let cp = imag(yd)/(2*pi*frequency)*1e15
echo "mix_rmix_ohm = $&rp"
echo "mix_cin_ff = $&cp"
alter iin ac=0
alter iif ac=1
ac dec 50 1meg 1g
let zif = mag(v(ifp)-v(ifn))
let z0 = zif[0]
meas ac fif when zif=0.7071*z0 fall=1
let fifm = fif/1e6
echo "mix_if_pole_mhz = $&fifm"
echo "mix_zif_ohm = $&z0"
.endc
.end
