* twotone_lna: LNA two-tone at 20 MHz spacing in the macro, LO static in state A
*------------------------------------------------------------------------------
* lna.sp   LNA two-tone, drain current of M1 under the macro's load
*------------------------------------------------------------------------------
.include ../../cells/ilorcn_analog.spice
.param prf=-30
.param vrf={sqrt(8*50*1e-3*pwr(10,prf/10))}
.param tsettle=100n tstop={tsettle+100n}
.options reltol=1e-3

* supplies
Vdd vdd 0 {vdd}

* stimulus: tones at 5.49 and 5.51 GHz in series with the 50-ohm source; LO static in state A
Vrf1 rf1 0 dc 0 ac 1 sin(0 {vrf} 5.49e9)
Vrf2 rf rf1 dc 0 sin(0 {vrf} 5.51e9)
Rs rf rfin 50
Vlop lops 0 0.6
Vlon lons 0 0
Rlop lops lop 50
Rlon lons lon 50
* test ampere at D for the short-circuit current (ac only)
Itest vdd d dc 0 ac 0

* load
Rload ifp ifn 10k
Cload ifp ifn 2p

* device
XTPD en_pd vdd 0 sg13g2_tielo
XTFC en_fc vdd 0 sg13g2_tielo
XA vdd 0 rfin lop lon ifp ifn en_pd en_fc d ifp ifn ilorcn_analog_open

* analysis
.save v(rf) v(rfin) v(d)
*+save channel currents
.csparam tsettle={tsettle} tstop={tstop}
.control
* short-circuit current at D per volt of EMF at each tone: the ratio of the drain's responses to
* the source and to a test ampere (node D sees the same impedance in both)
ac lin 1 5.49e9 5.49e9
let vsrc = v(d)
ac lin 1 5.51e9 5.51e9
let vsrc = v(d)
alter @vrf1[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 5.49e9 5.49e9
let gn = ac1.vsrc/v(d)
let gn_ms = mag(gn)*1e3
let gn_deg = ph(gn)*180/pi
echo "gn1_ms = $&gn_ms"
echo "gn1_deg = $&gn_deg"
ac lin 1 5.51e9 5.51e9
let gn = ac2.vsrc/v(d)
let gn_ms = mag(gn)*1e3
let gn_deg = ph(gn)*180/pi
echo "gn2_ms = $&gn_ms"
echo "gn2_deg = $&gn_deg"
tran 5p $&tstop $&tsettle 5p
*+let channel currents
linearize v(rf) v(rfin) v(d) id
set wr_singlescale
set wr_vecnames
wrdata twotone_lna.dat v(rf) v(rfin) v(d) id
.endc
.end
