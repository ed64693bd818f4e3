* model_mixer: mixer stage of the model bench, two test currents at D
*------------------------------------------------------------------------------
* model_mixer.sp   Mixer-stage two-tone at LO+10 and LO+15 MHz
*------------------------------------------------------------------------------
* One block run of benches/model.sh. The test currents stand in for the LNA's Norton current at D.
* benches/model.sh sets gn to the LNA run's A per volt of EMF, so that each tone drives D as a
* source tone of prf dBm would. The LNA stays biased with RFIN terminated, so that D sees its
* output admittance as in the macro.
.include $ROOT/cells/ilorcn_analog.spice
.param flo=5.495e9 trf=20p
.param prf=-30 df=5e6 gn=0
.param vrf={sqrt(8*50*1e-3*pwr(10,prf/10))}
.param tsettle=100n tstop={tsettle+1/df}
.options reltol=1e-3

* supplies
Vdd   vdd   0     {vdd}

* stimulus: test currents at D; LO through 50 ohm a side
It1   vdd   it    dc 0  sin(0 {gn*vrf} {flo+2*df})
It2   vdd   it    dc 0  sin(0 {gn*vrf} {flo+3*df})
Vit   it    d     0
Vlop  lops  0     pulse(0 0.6 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Vlon  lons  0     pulse(0.6 0 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Rlop  lops  lop   50
Rlon  lons  lon   50

* LNA input terminated in 50 ohm
Vrf   rf    0     0
Rs    rf    rfin  50

* load
Rload ifp   ifn   10k
Cload ifp   ifn   2p

* device
XTPD  en_pd vdd   0     sg13g2_tielo
XTFC  en_fc vdd   0     sg13g2_tielo
XA    vdd   0     rfin  lop   lon   ifp   ifn   en_pd en_fc d ifp ifn ilorcn_analog_open

* analysis
.save i(vit) v(ifp) v(ifn)
.csparam tsettle={tsettle} tstop={tstop}
.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0
tran 5p $&tstop $&tsettle 5p
let itest = i(vit)
linearize itest v(ifp) v(ifn)
wrdata model_mixer.dat itest v(ifp) v(ifn)
.endc
.end
