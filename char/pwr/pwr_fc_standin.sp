* pwr_fc_standin: the same sequence as pwr_fc.sp on ilorcn_pwr alone, with the bias lines
* replaced by fixed stand-ins, so that the switches' own figures are seen apart from the bias
* block's start-up: VBPR = 0.7 V behind 5 kohm (for the tail generator's output), VBN = 0.5 V
* behind 2 kohm (for the replica diode), G loaded by 1.5 pF (a 31.6 um x 31.6 um cap_cmim, for
* Cdc + Cex + M1) and PD/PDB by 75 fF each (7 um x 7 um cap_cmim, the bias block's gates).
* These stand-ins stay on in power down (the real bias is off there), so before 100 ns the
* clamps fight them. EN_PD falls and EN_FC rises at 100 ns; EN_FC falls at 1.6 us; both from
* 50-ohm sources with 1 ns edges through kit buffers (sg13g2_buf_1).
* Prints the same figures as pwr_fc.sp (see there).
.options method=gear reltol=1e-4
.include ../../cells/ilorcn_pwr.spice
VDD vdd 0 {vdd}
Vpd pds 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vfc fcs 0 pwl(0 0 100n 0 101n {vdd} 1.6u {vdd} 1.601u 0)
Rpd pds pdi 50
Rfc fcs fci 50
Xb1 enpd pdi vdd 0 sg13g2_buf_1
Xb2 enfc fci vdd 0 sg13g2_buf_1
Vvbn vbns 0 0.5
Rvbn vbns vbn 2k
Vvbpr vbprs 0 0.7
Rvbpr vbprs vbpr 5k
XCg g 0 cap_cmim w=31.6u l=31.6u
XP vdd 0 enpd enfc pd pdb vbn g vbpr vbp ilorcn_pwr
XCl1 pd 0 cap_cmim w=7u l=7u
XCl2 pdb 0 cap_cmim w=7u l=7u
.save v(enpd) v(enfc) v(vbp) v(g) v(vbpr)
.control
tran 0.1n 2.6u
meas tran t_pd when v(enpd)=0.6 fall=1
meas tran t_fcoff when v(enfc)=0.6 fall=1
meas tran vbp_b0 find v(vbp) at=1.399u
meas tran pwr_vbp_fcon_v find v(vbp) at=1.599u
meas tran vbp_a find v(vbp) at=1.605u
meas tran vbp_end find v(vbp) at=2.599u
meas tran g_b0 find v(g) at=1.399u
meas tran pwr_g_fcon_v find v(g) at=1.599u
meas tran g_a find v(g) at=1.605u
meas tran g_end find v(g) at=2.599u
meas tran vbp_hi max v(vbp) from=1.599u to=1.605u
meas tran vbp_lo min v(vbp) from=1.599u to=1.605u
let pwr_fc_spike_vbp_hi_mv = (vbp_hi - pwr_vbp_fcon_v)*1e3
let pwr_fc_spike_vbp_lo_mv = (vbp_lo - pwr_vbp_fcon_v)*1e3
echo "pwr_fc_spike_vbp_hi_mv = $&pwr_fc_spike_vbp_hi_mv"
echo "pwr_fc_spike_vbp_lo_mv = $&pwr_fc_spike_vbp_lo_mv"
* VBP's lag behind VBPR through the FC switches while the line moves (FC on)
let lag = v(vbp) - v(vbpr)
meas tran lag_max max lag from=110n to=1.59u
let pwr_fc_lag_max_mv = lag_max*1e3
echo "pwr_fc_lag_max_mv = $&pwr_fc_lag_max_mv"
let pwr_vbp_fcon_drift_mv = (pwr_vbp_fcon_v - vbp_b0)*1e3
let pwr_g_fcon_drift_mv = (pwr_g_fcon_v - g_b0)*1e3
let pwr_fc_step_vbp_mv = (vbp_a - pwr_vbp_fcon_v)*1e3
let pwr_fc_step_g_mv = (g_a - pwr_g_fcon_v)*1e3
let pwr_fc_shift_vbp_mv = (vbp_end - pwr_vbp_fcon_v)*1e3
let pwr_fc_shift_g_mv = (g_end - pwr_g_fcon_v)*1e3
echo "pwr_vbp_fcon_drift_mv = $&pwr_vbp_fcon_drift_mv"
echo "pwr_g_fcon_drift_mv = $&pwr_g_fcon_drift_mv"
echo "pwr_fc_step_vbp_mv = $&pwr_fc_step_vbp_mv"
echo "pwr_fc_step_g_mv = $&pwr_fc_step_g_mv"
echo "pwr_fc_shift_vbp_mv = $&pwr_fc_shift_vbp_mv"
echo "pwr_fc_shift_g_mv = $&pwr_fc_shift_g_mv"
* settling with FC on: walk back from 1.599 us to the last sample outside the band
let tt = time
let dv = abs(v(vbp) - pwr_vbp_fcon_v)
let dg = abs(v(g) - pwr_g_fcon_v)
let k0 = length(tt) - 1
while tt[k0] > 1.599e-6
  let k0 = k0 - 1
end
let k = k0
while k > 0
  if dv[k] > 1e-3
    break
  end
  let k = k - 1
end
let pwr_vbp_settle_ns = (tt[k] - t_pd)*1e9
let k = k0
while k > 0
  if dg[k] > 5e-3
    break
  end
  let k = k - 1
end
let pwr_g_settle_ns = (tt[k] - t_pd)*1e9
echo "pwr_vbp_settle_ns = $&pwr_vbp_settle_ns"
echo "pwr_g_settle_ns = $&pwr_g_settle_ns"
.endc
.end
