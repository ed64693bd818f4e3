* model_lna: LNA stage of the model bench, drain held at VDD
*------------------------------------------------------------------------------
* model_lna.sp   LNA Norton current, noise factor and two-tone
*------------------------------------------------------------------------------
* One block run of benches/model.sh. A 0 V source holds D at VDD, so its current is the LNA's
* short-circuit (Norton) current at D, the interface to the mixer stage (doc/two-tone.md).
.include $ROOT/cells/ilorcn_analog.spice
.param prf=-30
.param vrf={sqrt(8*50*1e-3*pwr(10,prf/10))}
.param tsettle=20n tstop={tsettle+100n}
.options reltol=1e-3

* supplies
Vdd   vdd   0     {vdd}

* stimulus: tones at 5.49 and 5.51 GHz in series with 50 ohm; LO static in state A
Vrf1  rf1   0     dc 0  ac 1  sin(0 {vrf} 5.49e9)
Vrf2  rf    rf1   dc 0  sin(0 {vrf} 5.51e9)
Rs    rf    rfin  50    noisy=0
Vlop  lops  0     0.6
Vlon  lons  0     0
Rlop  lops  lop   50
Rlon  lons  lon   50

* load
Rload ifp   ifn   10k
Cload ifp   ifn   2p

* device, drain shorted to VDD at every frequency
XTPD  en_pd vdd   0     sg13g2_tielo
XTFC  en_fc vdd   0     sg13g2_tielo
XA    vdd   0     rfin  lop   lon   ifp   ifn   en_pd en_fc d ifp ifn ilorcn_analog_open
Vd    vdd   d     0
Hd    nd    0     Vd    1

* analysis
.csparam tsettle={tsettle} tstop={tstop}
.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0
op

* Norton current and input voltage per volt of EMF at the tones and between them
ac lin 3 5.49e9 5.51e9
let i_n = i(vd)
let v_rfin = v(rfin)
wrdata model_lna_ac.dat i_n v_rfin

* noise of the Norton current referred to the source, the source noiseless
noise v(nd) vrf1 lin 3 5.49e9 5.51e9
setplot previous
wrdata model_lna_noise.dat inoise_spectrum

* two tones: one coherent window of 100 ns after the settling
save v(rf) v(rfin) i(vd)
tran 5p $&tstop $&tsettle 5p
let i_n = i(vd)
linearize v(rf) v(rfin) i_n
wrdata model_lna.dat v(rf) v(rfin) i_n
.endc
.end
