* mixer_gate
*------------------------------------------------------------------------------
* gate.sp   Switch gate injection at 5 MHz, LO static or running
*------------------------------------------------------------------------------
* A 1 mV, 5 MHz source sits in series with the gate of switch M3 (both halves), the form in
* which a gate-referred flicker source acts. The split-gate copy of the macro's wiring is made
* by `make gate-injection` (mk/gateinj.mk). With lorun=0 the LO is static in state A, where M3 and
* M4 are on, as in the nf bench; with lorun=1 it runs as in conv.
.include ../../cells/ilorcn_analog.spice
.include $ROOT/build/gateinj/ilorcn_gate_cells.spice
.param flo=5.495e9 trf=20p locm=0.30
.param lorun=1
.param vinj=1m
.param lop1={lorun > 0.5 ? locm-0.3 : 0.6}
.param lop2={lorun > 0.5 ? locm+0.3 : 0.6}
.param lon1={lorun > 0.5 ? locm+0.3 : 0}
.param lon2={lorun > 0.5 ? locm-0.3 : 0}
.options reltol=2e-3

* supplies and LO
Vdd   vdd   0     {vdd}
Vlop  lops  0     pulse({lop1} {lop2} 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Vlon  lons  0     pulse({lon1} {lon2} 0 {trf} {trf} {0.5/flo-trf} {1/flo})
Rlop  lops  lop   50
Rlon  lons  lon   50
XTPD  en_pd vdd   0     sg13g2_tielo
XTFC  en_fc vdd   0     sg13g2_tielo

* RF input terminated, injection in series with M3's gate
Rs    rfin  0     50
Vinj  g3    lon   sin(0 {vinj} 5e6)
Vref  inj   0     sin(0 {vinj} 5e6)

* load and macro
Rload ifp   ifn   10k
Cload ifp   ifn   2p
XA    vdd   0     rfin  lop   lon   ifp   ifn   en_pd en_fc d ifp ifn g3 ilorcn_analog_gate

.save v(inj) v(ifp) v(ifn)
.control
optran 1 1 1 0 1u 0
tran 5p 300n 0 5p
linearize v(inj) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
wrdata gate.dat v(inj) v(ifp) v(ifn)
.endc
.end
