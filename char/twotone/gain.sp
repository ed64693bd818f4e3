* twotone_gain: whole macro, one tone at LO+df: the gains that refer the IM3 at df to the input
*------------------------------------------------------------------------------
* gain.sp   Conversion gain at the IM3 frequency
*------------------------------------------------------------------------------
.include ../../cells/ilorcn_analog.spice
.param flo=5.495e9 trf=20p locm=0.30
.param pgain=-40 df=5e6
.param vrf={sqrt(8*50*1e-3*pwr(10,pgain/10))}
.param tsettle=100n tstop={tsettle+1/df}
.options reltol=1e-3

* supplies
Vdd vdd 0 {vdd}

* stimulus: one tone through the 50-ohm source, LO through 50 ohm a side
Vrf rf 0 dc 0 ac 1 sin(0 {vrf} {flo+df})
Rs rf rfin 50
Vlop lops 0 pulse({locm-0.3} {locm+0.3} 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Vlon lons 0 pulse({locm+0.3} {locm-0.3} 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Rlop lops lop 50
Rlon lons lon 50
* test ampere at D for the short-circuit current (ac only)
Itest vdd d dc 0 ac 0

* load
Rload ifp ifn 10k
Cload ifp ifn 2p

* device: the macro's one wiring, 0 V probes in the quad's IF ports
XTPD en_pd vdd 0 sg13g2_tielo
XTFC en_fc vdd 0 sg13g2_tielo
XA vdd 0 rfin lop lon ifp ifn en_pd en_fc d qifp qifn ilorcn_analog_open
Vqp qifp ifp 0
Vqn qifn ifn 0

* analysis
.save v(rf) v(rfin) v(d) v(ifp) v(ifn) v(lop) v(lon) i(vqp) i(vqn)
*+save channel currents
.csparam frf={flo+df} tsettle={tsettle} tstop={tstop}
.control
* short-circuit current at D per volt of EMF at the tone (as in mixer.sp)
ac lin 1 $&frf $&frf
let vsrc = v(d)
alter @vrf[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 $&frf $&frf
let gn_ms = mag(ac1.vsrc/v(d))*1e3
echo "gn_ms = $&gn_ms"
tran 5p $&tstop $&tsettle 5p
let iqp = i(vqp)
let iqn = i(vqn)
*+let channel currents
linearize v(rf) v(rfin) v(ifp) v(ifn) v(lop) v(lon) iqp iqn i2 i3 i4 i5
set wr_singlescale
set wr_vecnames
wrdata twotone_gain.dat v(rf) v(rfin) v(ifp) v(ifn) v(lop) v(lon) iqp iqn i2 i3 i4 i5
.endc
.end
