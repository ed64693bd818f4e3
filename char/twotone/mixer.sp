* twotone_mixer: mixer stage from D onward, two test currents at D at LO+2df and LO+3df
*------------------------------------------------------------------------------
* mixer.sp   Mixer-stage two-tone, test current at D
*------------------------------------------------------------------------------
.include ../../cells/ilorcn_analog.spice
.param flo=5.495e9 trf=20p locm=0.30
.param prf=-30 df=5e6
.param vrf={sqrt(8*50*1e-3*pwr(10,prf/10))}
.param tsettle=100n tstop={tsettle+1/df}
.param gn=0
.options reltol=1e-3

* supplies
Vdd vdd 0 {vdd}

* stimulus: test currents at D; LO through 50 ohm a side
* The test current stands in for the LNA's short-circuit current at D: gn (A per volt of source
* EMF) is set below, so each level drives the network as a tone of prf dBm from the source would.
* The stage's intercept in test amperes, divided by gn, is its IIP3 referred to the source EMF,
* and the cascade is 1/A^2 = 1/A_lna^2 + 1/A_mix^2 in those EMFs (1/IIP3 = 1/IIP3_lna +
* G_lna/IIP3_mix in power, the products adding in phase).
It1 vdd it dc 0 ac 0 sin(0 {gn*vrf} {flo+2*df})
It2 vdd it dc 0 ac 0 sin(0 {gn*vrf} {flo+3*df})
Vit it d 0
Vlop lops 0 pulse({locm-0.3} {locm+0.3} 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Vlon lons 0 pulse({locm+0.3} {locm-0.3} 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Rlop lops lop 50
Rlon lons lon 50

* LNA input terminated in 50 ohm (the source's ac 1 only scales the test currents)
Vrf rf 0 dc 0 ac 1
Rs rf rfin 50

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
.save v(d) v(ifp) v(ifn) v(lop) v(lon) i(vit) i(vqp) i(vqn)
*+save channel currents
.csparam fmid={flo+2.5*df} tsettle={tsettle} tstop={tstop}
.control
* short-circuit current at D per volt of EMF, between the tones: the ratio of the drain's
* responses to the source and to a test ampere (node D sees the same impedance in both)
ac lin 1 $&fmid $&fmid
let vsrc = v(d)
alter @vrf[acmag] = 0
alter @it1[acmag] = 1
ac lin 1 $&fmid $&fmid
let gnorton = mag(ac1.vsrc/v(d))
let gn_ms = gnorton*1e3
let gn_deg = ph(ac1.vsrc/v(d))*180/pi
echo "gn_ms = $&gn_ms"
echo "gn_deg = $&gn_deg"
alterparam gn = $&gnorton
reset
tran 5p $&tstop $&tsettle 5p
let itest = i(vit)
let iqp = i(vqp)
let iqn = i(vqn)
*+let channel currents
linearize itest v(ifp) v(ifn) v(lop) v(lon) iqp iqn i2 i3 i4 i5
set wr_singlescale
set wr_vecnames
wrdata twotone_mixer.dat itest v(ifp) v(ifn) v(lop) v(lon) iqp iqn i2 i3 i4 i5
.endc
.end
