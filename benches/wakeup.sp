* wakeup: EN rises 1 ns after a CLK falling edge (the synchroniser's longest case in the RTL); the whole macro (ilorcn)
* with the sequencer's RTL in d_cosim (Icarus) and kit cells carrying its outputs to the switches;
* the LO at its DC level (both sides 0.30 V through 50 ohm), no RF. Wake-up is the time from EN after
* which both the LNA current (the current in the primary L1) and the IF common mode (mean of IFP and
* IFN) stay within 1% of their final values. The final values come from an active operating point of
* a second, identical copy of the analog macro held awake by kit tie cells, solved with nodesets and
* with ngspice's transient fallback of the operating point deselected, so a failed operating point
* voids the run; a reference that never starts is then far from final, never settled. The window
* runs to 3.6 us (more than five filter time constants past the latest fast-charge release); where a
* quantity is not settled at its end, the end is printed. The LNA current final value is checked
* against the copy's drift over the window (ref_drift_pct). Post script: meas/ilorcn_meas.py wake
* (prints t_wake_us, t_ready_us, ready_margin_us, settled).
.include ../cells/ilorcn_seq_cosim.spice
.include ../cells/ilorcn.spice
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
* ---- the macro waking up
Vrf rf 0 dc 0
Rs rf rfin 50
Vlop lops 0 0.3
Vlon lons 0 0.3
Rlop lops lop 50
Rlon lons lon 50
Rload ifp ifn 10k
Cload ifp ifn 2p
* CLK: 20 MHz, 1 ns edges, through 50 ohm; EN: rises at 126 ns (1 ns after the CLK falling edge at
* 125 ns), so the first gated edge is the next rising one, 24 ns later
Vclk clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
Rclk clks clk 50
Ven ens 0 pwl(0 0 126n 0 127n {vdd})
Ren ens en 50
* FCN, the fast-charge count, at its default 7 (a parameter, so that `make fcn-sweep` can step it),
* each pin driven to VDD or 0 through 50 ohm
.param fcn=7
Vf0 f0s 0 {vdd*(fcn-2*floor(fcn/2))}
Vf1 f1s 0 {vdd*(floor(fcn/2)-2*floor(fcn/4))}
Vf2 f2s 0 {vdd*(floor(fcn/4)-2*floor(fcn/8))}
Vf3 f3s 0 {vdd*(floor(fcn/8)-2*floor(fcn/16))}
Rf0 f0s fcn0 50
Rf1 f1s fcn1 50
Rf2 f2s fcn2 50
Rf3 f3s fcn3 50
Cready ready 0 5f
XI vdd 0 rfin lop lon ifp ifn en clk fcn0 fcn1 fcn2 fcn3 ready ilorcn
* ---- the reference copy, held awake: its operating point is the final state
Vrff rff 0 dc 0
Rsf rff rfinf 50
Rlopf lops lopf 50
Rlonf lons lonf 50
Rloadf ifpf ifnf 10k
Cloadf ifpf ifnf 2p
XTPDF en_pdf vdd 0 sg13g2_tielo
XTFCF en_fcf vdd 0 sg13g2_tielo
XF vdd 0 rfinf lopf lonf ifpf ifnf en_pdf en_fcf ilorcn_analog
* inner nets by their names in the extracted core, which is flat (xb_vn is the bias cell's VN)
.nodeset v(xf.xc.xcore.xb_vn)=0.35 v(xf.xc.xcore.xb_vp)={vdd-0.5} v(xf.xc.vbpr)={vdd-0.55} v(xf.xc.xcore.vbp)={vdd-0.55}
.save v(en) v(ready) v(ifp) v(ifn) v(ifpf) v(ifnf) l.xi.xo.xa.xc.xt.l1#branch l.xf.xc.xt.l1#branch
.control
set wr_singlescale
set wr_vecnames
* deselect the transient fallback of the operating point (opstepsize 0); the transient's own
* operating point is then the active operating point of the reference copy (a d_cosim run can
* start only once, so there is no separate .op)
optran 1 1 1 0 1u 0
tran 1n 3.6u
let i_lna = l.xi.xo.xa.xc.xt.l1#branch
let v_cm = (v(ifp)+v(ifn))/2
* the reference copy: its first sample is its operating point, the final state
let i_lna_ref = l.xf.xc.xt.l1#branch
let v_cm_ref = (v(ifpf)+v(ifnf))/2
wrdata wakeup.dat v(en) i_lna v_cm v(ready) i_lna_ref v_cm_ref
.endc
.end
