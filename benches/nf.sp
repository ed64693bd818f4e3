* nf
*------------------------------------------------------------------------------
* nf.sp   DSB noise-figure estimate from .noise, LO static
*------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so meas/ilorcn_meas.py nf combines four runs with the
* LO held in state A. The signal weight is the RF current that the switch channels deliver to the
* IF side (0 V probes at the quad's IF ports of ilorcn_analog_open), not the secondary's current,
* part of which only charges the quad's capacitances. The next stage's 10 kohm is its own input
* and noiseless here, as is the source, whose noise the post script adds at T0.
.include ../cells/ilorcn_analog.spice

* supplies and LO (state A: LOP 0.6 V, LON 0 V)
Vdd   vdd   0     {vdd}
Vlop  lops  0     0.6
Vlon  lons  0     0
Rlop  lops  lop   50
Rlon  lons  lon   50
XTPD  en_pd vdd   0     sg13g2_tielo
XTFC  en_fc vdd   0     sg13g2_tielo

* source
Vrf   rf    0     dc 0  ac 1
Rs    rf    rfin  50    noisy=0

* load and IF test current
Rload ifp   ifn   10k   noisy=0
Cload ifp   ifn   2p
Itest ifn   ifp   dc 0  ac 0

* macro with probes at the quad's IF ports
XA    vdd   0     rfin  lop   lon   ifp   ifn   en_pd en_fc d qifp qifn ilorcn_analog_open
Vqp   qifp  ifp   0
Vqn   qifn  ifn   0

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0
op

* RF band: channel and coil currents per source volt, LO-5 MHz to LO+5 MHz
* The tail current is the DC through both IF probes at the operating point (plot op1), written
* as a column so that the post script can give the linear input I_tail/(2*X_ch).
ac lin 11 5.490e9 5.500e9
let i_ch = (i(vqn) - i(vqp))/2
let i_coil = -(l.xa.xt.l2a#branch + l.xa.xt.l2b#branch)/2
let v_rfin = v(rfin)
let i_tail = 0*frequency + op1.i(vqp) + op1.i(vqn)
wrdata nf_ac_rf.dat v_rfin i_ch i_coil i_tail

* RF band: input-referred noise up to the quad input
noise v(xa.sa,xa.sb) vrf lin 11 5.490e9 5.500e9
setplot previous
wrdata nf_noise_rf.dat inoise_spectrum

* IF band: output noise, the source noiseless
noise v(ifp,ifn) vrf lin 5 1e6 5e6
setplot previous
wrdata nf_noise_if.dat onoise_spectrum

* IF band: transimpedance of a differential test current
alter vrf acmag=0
alter itest acmag=1
ac lin 5 1e6 5e6
let z_if = v(ifp,ifn)
wrdata nf_z_if.dat z_if
.endc
.end
