* mixer_rf: RF current into the quad per volt at the matched input (X), the LO held static in
* state A (LOP 0.6 V, LON 0 V through 50 ohm), 5.5 GHz. The macro is wired as in
* cells/ilorcn_analog.spice (its subcircuit ilorcn_analog_open), with a 0 V source in each quad
* IF port, so the RF current that leaves the quad for the
* IF nodes can be read. 50-ohm source, IF loaded by 10 kohm || 2 pF, enables low (awake).
* Prints:
*   mix_x_coil_ms  differential secondary (coil) current per volt at RFIN: all the RF current
*                  into the quad's input, its gate, junction and wire capacitances included
*   mix_x_ch_ms    differential RF current out of the quad's IF ports per volt at RFIN: the
*                  current its on switches' channels pass, which the tail bounds
*   mix_vcut_mv    linear input I_tail/(2*X_ch), I_tail the tail's current in state A
.include ../../cells/ilorcn_analog.spice
Vdd vdd 0 {vdd}
Vrf rf 0 dc 0 ac 1
Rs rf rfin 50
Vlop lops 0 0.6
Vlon lons 0 0
Rlop lops lop 50
Rlon lons lon 50
Rload ifp ifn 10k
Cload ifp ifn 2p
XTPD en_pd vdd 0 sg13g2_tielo
XTFC en_fc vdd 0 sg13g2_tielo
* the macro's one wiring, the quad's IF ports brought out to 0 V probes
XA vdd 0 rfin lop lon ifp ifn en_pd en_fc d qifp qifn ilorcn_analog_open
Vqp qifp ifp 0
Vqn qifn ifn 0
.control
op
let itail = l.xa.xt.l2b#branch - l.xa.xt.l2a#branch
set itv = "$&itail"
ac lin 1 5.5e9 5.5e9
let icoil = -(l.xa.xt.l2a#branch + l.xa.xt.l2b#branch)/2
let ich = (i(vqn) - i(vqp))/2
let xcoil = mag(icoil/v(rfin))*1e3
let xch = mag(ich/v(rfin))*1e3
let vcut = $itv/(2*xch/1e3)*1e3
echo "mix_x_coil_ms = $&xcoil"
echo "mix_x_ch_ms = $&xch"
echo "mix_vcut_mv = $&vcut"
.endc
.end
