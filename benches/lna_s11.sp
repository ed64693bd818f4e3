* ILO-RCN LNA input match bench
*------------------------------------------------------------------------------
* lna_s11.sp   LNA input reflection with its coils, 5.4 to 5.6 GHz
*------------------------------------------------------------------------------
* The LNA alone between its lumped coils. Stand-ins at its edges: 25 uA into IBN for the bias,
* the gate feed rppd of ilorcn_pwr from VBN to G, and resonator 1 at resonance.
.include ../cells/ilorcn_coils.spice

* supplies
Vdd   vdd   0     {vdd}

* RF source: with 1 V AC behind 50 ohm, S11 = 2 v(rfin) - 1
Vrf   rf    0     dc 0  ac 1
Rs    rf    rfin  50

* bias and gate feed
Ibn   vdd   ibn   25u
XRG   vbn   g     0     rppd  w=0.5u  l=38.2u

* coils
XLG   rfin  in    ilorcn_lg
XLS   s     0     ilorcn_ls

* resonator 1
* In the macro the drain sees 310 ohm at 5.5 GHz through the loaded transformer. L1 alone (2.0 nH)
* would resonate the drain near 6.1 GHz, so the stand-in is the coil model at 2.43 nH, which
* resonates the drain's design capacitance (Cd, M1 and the 10 fF that the wire was allowed) at
* 5.5 GHz, with 680 ohm for the tank and secondary losses.
XL1   vdd   d     ilorcn_lg  l=2.43n
Rtank vdd   d     680

* device
XLNA  in    g     s     d     ibn   vbn   0     ilorcn_lna

.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
op
let id_ma = -1000*i(vdd) - 0.025
echo "id_ma = $&id_ma"
ac lin 41 5.4e9 5.6e9
let s11db = db(2*v(rfin)-1)
meas ac s11_max_db max s11db
meas ac s11_55_db find s11db at=5.5e9
.endc
.end
