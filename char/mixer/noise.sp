* mixer_noise: sources of the IF-band output noise, LO static in state A
*------------------------------------------------------------------------------
* noise.sp   IF noise shares of switches and loads
*------------------------------------------------------------------------------
* Set up as benches/nf.sp. With the LO static the two on switches (M3, M4, each of two halves)
* are a differential pair fed by the tail, and the secondary shorts SA-SB at IF, so their
* gate-referred flicker reaches the IF directly.
.include ../../cells/ilorcn_analog.spice
Vdd vdd 0 {vdd}
Vrf rf 0 dc 0 ac 1
Rs rf rfin 50 noisy=0
Vlop lops 0 0.6
Vlon lons 0 0
Rlop lops lop 50
Rlon lons lon 50
Rload ifp ifn 10k noisy=0
Cload ifp ifn 2p
XTPD en_pd vdd 0 sg13g2_tielo
XTFC en_fc vdd 0 sg13g2_tielo
XA vdd 0 rfin lop lon ifp ifn en_pd en_fc ilorcn_analog
.control
op
noise v(ifp,ifn) vrf lin 5 1e6 5e6 1
setplot noise1
let tot = onoise_spectrum^2
let fl = (onoise_n.xa.xc.xcore.xq.xm3a.nsg13_lv_pmos_flicker^2 + onoise_n.xa.xc.xcore.xq.xm3b.nsg13_lv_pmos_flicker^2 + onoise_n.xa.xc.xcore.xq.xm4a.nsg13_lv_pmos_flicker^2 + onoise_n.xa.xc.xcore.xq.xm4b.nsg13_lv_pmos_flicker^2)/tot*100
let th = (onoise_n.xa.xc.xcore.xq.xm3a.nsg13_lv_pmos_idid^2 + onoise_n.xa.xc.xcore.xq.xm3b.nsg13_lv_pmos_idid^2 + onoise_n.xa.xc.xcore.xq.xm4a.nsg13_lv_pmos_idid^2 + onoise_n.xa.xc.xcore.xq.xm4b.nsg13_lv_pmos_idid^2)/tot*100
let rl = (onoise_n.xa.xc.xcore.xm.xrlp.nr1^2 + onoise_n.xa.xc.xcore.xm.xrln.nr1^2)/tot*100
let nv = onoise_spectrum*1e9
let a = nv[0]
let b = fl[0]
let c = th[0]
let d = rl[0]
echo "mix_ifnoise_1mhz_nv = $&a"
echo "mix_swflicker_1mhz_pct = $&b"
echo "mix_swthermal_1mhz_pct = $&c"
echo "mix_rl_1mhz_pct = $&d"
let a = nv[4]
let b = fl[4]
let c = th[4]
let d = rl[4]
echo "mix_ifnoise_5mhz_nv = $&a"
echo "mix_swflicker_5mhz_pct = $&b"
echo "mix_swthermal_5mhz_pct = $&c"
echo "mix_rl_5mhz_pct = $&d"
.endc
.end
