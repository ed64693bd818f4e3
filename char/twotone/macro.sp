* twotone_macro: whole macro two-tone at LO+2df and LO+3df, IM3 (2f1-f2) at df in the IF
*------------------------------------------------------------------------------
* macro.sp   Whole-macro two-tone and quad switch currents
*------------------------------------------------------------------------------
.include ../../cells/ilorcn_analog.spice
.param flo=5.495e9 trf=20p locm=0.30
.param prf=-30 df=5e6
.param vrf={sqrt(8*50*1e-3*pwr(10,prf/10))}
.param tsettle=100n tstop={tsettle+1/df}
.options reltol=1e-3

* supplies
Vdd vdd 0 {vdd}

* stimulus: two tones in series with the 50-ohm source, LO through 50 ohm a side
Vrf1 rf1 0 dc 0 sin(0 {vrf} {flo+2*df})
Vrf2 rf rf1 dc 0 sin(0 {vrf} {flo+3*df})
Rs rf rfin 50
Vlop lops 0 pulse({locm-0.3} {locm+0.3} 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Vlon lons 0 pulse({locm+0.3} {locm-0.3} 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Rlop lops lop 50
Rlon lons lon 50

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
.save v(rf) v(ifp) v(ifn) v(lop) v(lon) i(vqp) i(vqn)
*+save channel currents
.csparam tsettle={tsettle} tstop={tstop}
.control
tran 5p $&tstop $&tsettle 5p
*+let channel currents
let iqp = i(vqp)
let iqn = i(vqn)
linearize v(rf) v(ifp) v(ifn) v(lop) v(lon) iqp iqn i2 i3 i4 i5
set wr_singlescale
set wr_vecnames
wrdata twotone_macro.dat v(rf) v(ifp) v(ifn) v(lop) v(lon) iqp iqn i2 i3 i4 i5
.endc
.end
