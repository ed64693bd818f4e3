* mixer_pd: power-down currents of ilorcn_bias_ref (PD=1, PDB=0) and of the mixer (quad + mixio)
* with the tail's gate clamped to VDD (as ilorcn_pwr does in power-down) and the LO at its DC
* level (both sides 0.30 V). The secondary's DC path is two 1 ohm resistors from CT to SA and SB.
* Bias stand-ins: NMOS replica diode on IBN, rppd + cap_cmim filter on VBPR.
* Prints:
*   mix_pd_bias_ua   ilorcn_bias_ref, VDD + VDDSU, from a 2 us transient (average of its last 0.5 us)
*   mix_pd_mix_ua    quad + mixio from VDD (the tail's supply)
*   mix_pd_mt_ua     of that, MT's channel (its off-state leakage); the rest is the quad's
*                    junctions (bulks at VDD)
*   mix_pd_ct_v      the centre tap's level in power-down
.include ../../cells/ilorcn_coils.spice
VDD vdd 0 {vdd}
Vsu vddsu 0 {vdd}
Vpd pd 0 {vdd}
Vpdb pdb 0 0
Xb vdd vddsu 0 pd pdb ibn vbpr x ilorcn_bias_ref
Vibn ibn ibn2 0
XMrep ibn2 ibn2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XRf vbpr vbp 0 rppd w=0.5u l=92u
XCf vbp vdd cap_cmim w=36u l=36u
Vmt vddm 0 {vdd}
Vclamp vbpm vddm 0
Xio ct ifp ifn vbpm vbpr x vddm 0 ilorcn_mixio
Rsa ct sa 1
Rsb ct sb 1
Xq sa sb lop lon ifp ifn vddm 0 ilorcn_quad
Vlop lop 0 0.3
Vlon lon 0 0.3
Rif ifp ifn 10k
.control
optran 1 1 1 0 1u 0
op
let imix = -i(vmt)*1e6
let imt = abs(@n.xio.xmta.nsg13_lv_pmos[ids])+abs(@n.xio.xmtb.nsg13_lv_pmos[ids])*1e6
let vct = v(ct)
echo "mix_pd_mix_ua = $&imix"
echo "mix_pd_mt_ua = $&imt"
echo "mix_pd_ct_v = $&vct"
tran 10n 2u
meas tran ibt avg i(vdd) from=1.5u to=2u
meas tran isut avg i(vsu) from=1.5u to=2u
let ibt_ua = -(ibt+isut)*1e6
echo "mix_pd_bias_ua = $&ibt_ua"
.endc
.end
