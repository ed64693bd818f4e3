* function
*------------------------------------------------------------------------------
* function.sp   Whole macro downconverting 1 and 5 MHz IF tones
*------------------------------------------------------------------------------
* Tones at 5.496 and 5.500 GHz, the LO at 5.495 GHz. The gain is the DFT bin of the differential
* IF over that of the RF voltage at the matched input, over a coherent 1 us window after 100 ns of
* settling (meas/ilorcn_meas.py gain).
.include ../cells/ilorcn_analog.spice
.param flo=5.495e9 trf=20p
.param vrf=6.3246m          ; EMF of a -40 dBm available tone from 50 ohm: sqrt(8*50*1e-7)
* trapezoidal at reltol 2e-3: 0.02 dB from gear at reltol 1e-4 (doc/runtime.md)
.options reltol=2e-3
Vdd vdd 0 {vdd}
* RF: two tones in series with the 50-ohm source resistance
Vrf1 rf1 0 dc 0 sin(0 {vrf} 5.496e9)
Vrf2 rf2 rf1 dc 0 sin(0 {vrf} 5.500e9)
Rs rf2 rfin 50
* LO: 1.2 V peak-to-peak differential, common mode 0.30 V, 20 ps edges, through 50 ohm a side
Vlop lops 0 pulse(0 0.6 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Vlon lons 0 pulse(0.6 0 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Rlop lops lop 50
Rlon lons lon 50
* next stage: 10 kohm || 2 pF differential
Rload ifp ifn 10k
Cload ifp ifn 2p
* enables held inactive by kit tie cells (running state: no power-down, no fast-charge)
XTPD en_pd vdd 0 sg13g2_tielo
XTFC en_fc vdd 0 sg13g2_tielo
XA vdd 0 rfin lop lon ifp ifn en_pd en_fc ilorcn_analog
.save v(rfin) v(ifp) v(ifn)
.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
tran 5p 1.1u 0 5p
linearize v(rfin) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
wrdata function.dat v(rfin) v(ifp) v(ifn)
meas tran vcmp avg v(ifp) from=100n to=1.1u
meas tran vcmn avg v(ifn) from=100n to=1.1u
let vcm = (vcmp+vcmn)/2*1e3
echo "vcm_mv = $&vcm"
.endc
.end
