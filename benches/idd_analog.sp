* idd_analog: active supply current of the analog part with the LO running
*------------------------------------------------------------------------------
* idd_analog.sp   Active current of ilorcn_analog, LO running
*------------------------------------------------------------------------------
* One part of benches/idd.sp, composed by benches/idd.sh. EN_PD and EN_FC are held low by kit tie
* cells, as the awake sequencer's buffers hold them. The supply is averaged over 110 whole LO
* periods (20.02 ns) after 100 ns of settling. No RF tone: a -40 dBm tone would need a whole 5 MHz
* IF period (200 ns) in the window, 2.5x the CPU time, and moves little (with the tone over 100 to
* 300 ns this deck gave 1.4290 mA at tt, against 1.4263 mA without: 0.2%). The LO drive comes
* from its own sources and is not counted.
.include $ROOT/cells/ilorcn_analog.spice
.param flo=5.495e9 trf=20p
.options reltol=1e-3          ; trapezoidal: within 0.05 dB of gear at reltol=1e-4, 3x faster

* supply
Vdd vdd 0 {vdd}

* stimulus
Vrf  rf   0 dc 0
Rs   rf   rfin 50
Vlop lops 0 pulse(0 0.6 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Vlon lons 0 pulse(0.6 0 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Rlop lops lop 50
Rlon lons lon 50
XTPD en_pd vdd 0 sg13g2_tielo
XTFC en_fc vdd 0 sg13g2_tielo

* load
Rload ifp ifn 10k
Cload ifp ifn 2p

* device
XA vdd 0 rfin lop lon ifp ifn en_pd en_fc ilorcn_analog

* analysis
.save i(vdd)
.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
* 110 LO periods at 5.495 GHz = 20.0182 ns
tran 5p 120.0182n 0 5p
meas tran ianalog avg i(vdd) from=100n to=120.0182n
let analog_ma = -ianalog*1e3
echo "idd_analog_ma = $&analog_ma"
set idd_analog_ma = "$&analog_ma"
.endc
.end
