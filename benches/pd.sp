* pd: power-down supply current of the whole macro, CLK running and stopped
*------------------------------------------------------------------------------
* pd.sp   Power-down current of ilorcn, sequencer as kit cells
*------------------------------------------------------------------------------
* The sequencer is its synthesised netlist of kit cells (transistor SPICE). EN is low, the LO at its
* DC level, no RF. CLK runs for 400 ns and then stops low. Running: the average over six whole
* clock periods (100 to 400 ns) after 100 ns of settling; stopped: the average from 500 to 700 ns.
* ipd_ua is the larger. The sequencer and its buffers (VDDD of ilorcn_open, joined to VDD in ilorcn)
* have their own source, so their part is printed too, and so is the LNA's (the current in L1).
.include ../build/seq/ilorcn_seq.spice
.include ../cells/ilorcn.spice
.options method=gear reltol=1e-4   ; the step is held at 2 ns between the clock edges (breakpoints): within 1.5% of 0.5 ns, half the time

* supplies
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vdd}

* stimulus
Vrf  rf   0 dc 0
Rs   rf   rfin 50
Vlop lops 0 0.3
Vlon lons 0 0.3
Rlop lops lop 50
Rlon lons lon 50
* EN low and FCN at its default 7 from kit tie cells
XTEN en   vdd 0 sg13g2_tielo
XTF0 fcn0 vdd 0 sg13g2_tiehi
XTF1 fcn1 vdd 0 sg13g2_tiehi
XTF2 fcn2 vdd 0 sg13g2_tiehi
XTF3 fcn3 vdd 0 sg13g2_tielo
* CLK: 20 MHz, 1 ns edges, through 50 ohm, stopped low after 400 ns
Vclk clks 0 pwl(0 0 1n {vdd} 25n {vdd} 26n 0 50n 0 51n {vdd} 75n {vdd} 76n 0 100n 0 101n {vdd} 
+ 125n {vdd} 126n 0 150n 0 151n {vdd} 175n {vdd} 176n 0 200n 0 201n {vdd} 225n {vdd} 226n 0 
+ 250n 0 251n {vdd} 275n {vdd} 276n 0 300n 0 301n {vdd} 325n {vdd} 326n 0 350n 0 351n {vdd} 
+ 375n {vdd} 376n 0)
Rclk clks clk 50

* load
Rload  ifp   ifn 10k
Cload  ifp   ifn 2p
Cready ready 0   5f

* device
XI vdd vddd 0 rfin lop lon ifp ifn en clk fcn0 fcn1 fcn2 fcn3 ready ilorcn_open

* analysis
.save i(vdd) i(vddd) l.xi.xa.xc.xt.l1#branch
.control
* no transient fallback: a failed operating point is an error
optran 1 1 1 0 1u 0
tran 0.5n 700n 0 2n
meas tran ia_run avg i(vdd)  from=100n to=400n
meas tran id_run avg i(vddd) from=100n to=400n
meas tran ia_stop avg i(vdd)  from=500n to=700n
meas tran id_stop avg i(vddd) from=500n to=700n
meas tran il1 avg l.xi.xa.xc.xt.l1#branch from=500n to=700n
let run_ua = -(ia_run+id_run)*1e6
let stop_ua = -(ia_stop+id_stop)*1e6
let seq_run_ua = -id_run*1e6
let seq_stop_ua = -id_stop*1e6
let lna_ua = il1*1e6
let ipd = stop_ua
if run_ua > stop_ua
  let ipd = run_ua
end
echo "ipd_run_ua = $&run_ua"
echo "ipd_stop_ua = $&stop_ua"
echo "ipd_seq_run_ua = $&seq_run_ua"
echo "ipd_seq_stop_ua = $&seq_stop_ua"
echo "ipd_lna_ua = $&lna_ua"
echo "ipd_ua = $&ipd"
.endc
.end
