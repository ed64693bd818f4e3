* pwr_fc: ilorcn_pwr waking up with the real bias, inside the whole analog macro
* (cells/ilorcn_analog.spice: ilorcn_bias_ref drives VBN through the LNA replica, and VBPR).
* EN_PD falls and EN_FC rises at 100 ns; EN_FC falls at 1.6 us, after the bias has settled
* (at ss_cold, the slowest corner, by about 0.7 us; pwr_*_fcon_drift_mv shows it), so the
* wake-up below is with fast-charge on throughout and the step when FC opens is the switches'
* own. Both enables come from 50-ohm sources with 1 ns edges through
* kit buffers (sg13g2_buf_1), as the sequencer's outputs do. LO at its DC level (both sides
* 0.30 V through 50 ohm), RF input terminated in 50 ohm, IF loaded by 10 kohm || 2 pF.
* Prints, on VBP (tail gate) and G (LNA gate):
*   pwr_*_fcon_v         value with FC on, 1 ns before EN_FC falls
*   pwr_*_fcon_drift_mv  its movement over the 200 ns before that (must be small: settled)
*   pwr_vbp_settle_ns    EN_PD falling to the last time VBP is more than 1 mV from its FC-on
*                        value (1 mV of the tail gate is about 1% of the tail current)
*   pwr_g_settle_ns      the same for G within 5 mV (about 1% of its value)
*   pwr_vbpr_settle_ns   the same for VBPR (the bias block's own output) within 1 mV
*   pwr_fc_step_*_mv     the step when FC opens: 5 ns after EN_FC falls minus 1 ns before
*   pwr_fc_spike_vbp_*_mv  the largest excursions of VBP above and below its FC-on value
*                        while FC opens (1.599 to 1.605 us)
*   pwr_fc_lag_max_mv    the largest VBP - VBPR with FC on (110 ns to 1.59 us): how far the
*                        FC switches let the tail gate lag its line while the bias starts
*   pwr_fc_shift_*_mv    the offset left at 2.599 us (ten 50 kohm x 2 pF time constants on)
.options method=gear reltol=1e-4
.include ../../cells/ilorcn_analog.spice
VDD vdd 0 {vdd}
Vrf rf 0 dc 0
Rs rf rfin 50
Vlop lops 0 0.3
Vlon lons 0 0.3
Rlop lops lop 50
Rlon lons lon 50
Rload ifp ifn 10k
Cload ifp ifn 2p
Vpd pds 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vfc fcs 0 pwl(0 0 100n 0 101n {vdd} 1.6u {vdd} 1.601u 0)
Rpd pds pdi 50
Rfc fcs fci 50
Xb1 enpd pdi vdd 0 sg13g2_buf_1
Xb2 enfc fci vdd 0 sg13g2_buf_1
XA vdd 0 rfin lop lon ifp ifn enpd enfc ilorcn_analog
.save v(enpd) v(enfc) v(xa.xc.xcore.vbp) v(xa.xc.xcore.g) v(xa.xc.vbpr)
.control
tran 0.1n 2.6u
meas tran t_pd when v(enpd)=0.6 fall=1
meas tran t_fcoff when v(enfc)=0.6 fall=1
meas tran vbp_b0 find v(xa.xc.xcore.vbp) at=1.399u
meas tran pwr_vbp_fcon_v find v(xa.xc.xcore.vbp) at=1.599u
meas tran vbp_a find v(xa.xc.xcore.vbp) at=1.605u
meas tran vbp_end find v(xa.xc.xcore.vbp) at=2.599u
meas tran vbpr_fcon find v(xa.xc.vbpr) at=1.599u
meas tran g_b0 find v(xa.xc.xcore.g) at=1.399u
meas tran pwr_g_fcon_v find v(xa.xc.xcore.g) at=1.599u
meas tran g_a find v(xa.xc.xcore.g) at=1.605u
meas tran g_end find v(xa.xc.xcore.g) at=2.599u
meas tran vbp_hi max v(xa.xc.xcore.vbp) from=1.599u to=1.605u
meas tran vbp_lo min v(xa.xc.xcore.vbp) from=1.599u to=1.605u
let pwr_fc_spike_vbp_hi_mv = (vbp_hi - pwr_vbp_fcon_v)*1e3
let pwr_fc_spike_vbp_lo_mv = (vbp_lo - pwr_vbp_fcon_v)*1e3
echo "pwr_fc_spike_vbp_hi_mv = $&pwr_fc_spike_vbp_hi_mv"
echo "pwr_fc_spike_vbp_lo_mv = $&pwr_fc_spike_vbp_lo_mv"
* VBP's lag behind VBPR through the FC switches while the line moves (FC on)
let lag = v(xa.xc.xcore.vbp) - v(xa.xc.vbpr)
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
let dv = abs(v(xa.xc.xcore.vbp) - pwr_vbp_fcon_v)
let dg = abs(v(xa.xc.xcore.g) - pwr_g_fcon_v)
let dr = abs(v(xa.xc.vbpr) - vbpr_fcon)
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
let k = k0
while k > 0
  if dr[k] > 1e-3
    break
  end
  let k = k - 1
end
let pwr_vbpr_settle_ns = (tt[k] - t_pd)*1e9
echo "pwr_vbp_settle_ns = $&pwr_vbp_settle_ns"
echo "pwr_vbpr_settle_ns = $&pwr_vbpr_settle_ns"
echo "pwr_g_settle_ns = $&pwr_g_settle_ns"
.endc
.end
