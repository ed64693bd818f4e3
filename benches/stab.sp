* stab
*------------------------------------------------------------------------------
* stab.sp   LNA two-port stability, 100 MHz to 10 GHz
*------------------------------------------------------------------------------
* The macro's one wiring (ilorcn_analog_open) with the bias and power switches enabled, the LO
* static in state A and the tail running. Port 1 drives RFIN; port 2 sits on the LNA drain D
* through a bench DC block, so the drain stays loaded by L1 and the transformer as in the macro.
.include ../cells/ilorcn_analog.spice

* supplies and LO (state A)
Vdd   vdd   0     {vdd}
Vlop  lops  0     0.6
Vlon  lons  0     0
Rlop  lops  lop   50
Rlon  lons  lon   50
XTPD  en_pd vdd   0     sg13g2_tielo
XTFC  en_fc vdd   0     sg13g2_tielo

* ports
V1    rfin  0     dc 0  ac 1  portnum 1  z0 50
V2    p2    0     dc 0  ac 0  portnum 2  z0 50
Cblk  p2    d     10n

* load
Rload ifp   ifn   10k
Cload ifp   ifn   2p

* macro
XA    vdd   0     rfin  lop   lon   ifp   ifn   en_pd en_fc d ifp ifn ilorcn_analog_open

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 1u 0
op
sp dec 40 1e8 1e10
wrdata stab.dat S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
