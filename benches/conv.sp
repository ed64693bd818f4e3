* conv
*------------------------------------------------------------------------------
* conv.sp   Conversion gain at a 5 MHz IF, one -40 dBm tone
*------------------------------------------------------------------------------
* The gain is the DFT bin of the differential IF over that of the RF voltage at the matched
* input, over a coherent 200 ns window after 100 ns of settling (meas/ilorcn_meas.py gain).
.include ../cells/ilorcn_analog.spice
.param flo=5.495e9 trf=20p
.param locm=0.30            ; LO common mode (the specification's 0.30 V; `make lo-cm-sweep` steps it)
.param vrf=6.3246m          ; EMF of a -40 dBm available tone from 50 ohm: sqrt(8*50*1e-7)
* trapezoidal at reltol 2e-3: 0.02 dB from gear at reltol 1e-4 (doc/runtime.md)
.options reltol=2e-3
Vdd vdd 0 {vdd}
Vrf rf 0 dc 0 sin(0 {vrf} 5.500e9)
Rs rf rfin 50
Vlop lops 0 pulse({locm-0.3} {locm+0.3} 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Vlon lons 0 pulse({locm+0.3} {locm-0.3} 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Rlop lops lop 50
Rlon lons lon 50
Rload ifp ifn 10k
Cload ifp ifn 2p
XTPD en_pd vdd 0 sg13g2_tielo
XTFC en_fc vdd 0 sg13g2_tielo
XA vdd 0 rfin lop lon ifp ifn en_pd en_fc ilorcn_analog
.save v(rfin) v(ifp) v(ifn)
.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
tran 5p 300n 0 5p
linearize v(rfin) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(rfin) v(ifp) v(ifn)
meas tran vcmp avg v(ifp) from=100n to=300n
meas tran vcmn avg v(ifn) from=100n to=300n
let vcm = (vcmp+vcmn)/2*1e3
echo "vcm_mv = $&vcm"
.endc
.end
