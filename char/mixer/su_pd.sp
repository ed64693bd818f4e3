* mixer_supd: ilorcn_bias_ref released from power-down with the tail-gate line fast-charged.
* PD falls (PDB rises) at 100 ns with 20 ns edges. Stand-ins for ilorcn_pwr: the VBPR-to-VBP
* filter (rppd ~50 kohm, cap_cmim ~2 pF to VDD) with a transmission gate across it (the FC
* bypass), on from PD release to 1.5 us; the quad's on switches by 1 ohm from CT to the IF ports; the LNA's
* replica diode on IBN by an NMOS diode. Supply ramps and start-up are benches/startup.sp's.
* Prints:
*   bias_vn_start_us     PD release to the core's gate line VN within 1% of final (first time)
*   bias_vbp_settle_us   PD release to VBP within 1 mV of its final value (last time it leaves)
*   bias_vbp_final_v     VBP at the end (3 us)
VDD vdd 0 {vdd}
Vsu vddsu 0 {vdd}
Vpd pd 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 120n 0)
Vpdb pdb 0 dc 0 pwl(0 0 100n 0 120n {vdd})
Xb vdd vddsu 0 pd pdb ibn vbpr x ilorcn_bias_ref
XMrep ibn ibn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
XRf vbpr vbp 0 rppd w=0.5u l=92u
XCf vbp vdd cap_cmim w=36u l=36u
Xio ct ifp ifn vbp vbpr x vdd 0 ilorcn_mixio
Rsp ct ifp 1
Rsn ct ifn 1
* FC bypass (transmission gate stand-in), on from PD release to 1.5 us
XMfc vbp vfcg vbpr vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMfcn vbp vfcn vbpr 0 sg13_lv_nmos w=4u l=0.13u ng=1
Vfcg vfcg 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 120n 0 1.5u 0 1.52u {vdd})
Vfcn vfcn 0 dc 0 pwl(0 0 100n 0 120n {vdd} 1.5u {vdd} 1.52u 0)
.options method=gear reltol=1e-4
.control
tran 1n 3u 0 2n
let vnf = v(xb.vn)[length(time)-1]
let pf = v(vbp)[length(time)-1]
let ibf = v(ibn)[length(time)-1]
meas tran tvn when v(xb.vn)=0.99*vnf cross=1
meas tran tp when v(vbp)=pf+0.001 cross=last
let tvn_us = (tvn-100n)*1e6
let tp_us = (tp-100n)*1e6
echo "bias_vn_start_us = $&tvn_us"
echo "bias_vbp_settle_us = $&tp_us"
echo "bias_vbp_final_v = $&pf"
.endc
.end
