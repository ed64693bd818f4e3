* idd_seq: active supply current of the sequencer and its buffers, awake, CLK running
*------------------------------------------------------------------------------
* idd_seq.sp   Active current of the sequencer in the whole macro
*------------------------------------------------------------------------------
* One part of benches/idd.sp, composed by benches/idd.sh. The whole macro (ilorcn_open, the
* sequencer as its synthesised kit cells) starts awake: EN is high, each flop's slave node is set
* to the state that READY leaves (sync1 = sync2 = READY = 1, FC = 0, cnt = 4), in which every flop
* holds its value on a clock edge, and the bias has nodesets at its running point. Simulating the
* wake-up itself would take about 50 ms a step over 27 clock periods. VDDD, the supply of the
* sequencer and its buffers, has its own source; its current is averaged over two whole CLK periods
* from 37.5 ns, after the first two edges (3.975 uA at tt, against 3.936 uA with the step held at
* 10 ps). The run fails unless PD and FC are low (EN_PD, EN_FC) and READY is high over that window.
* The LO is at its DC level.
.include $ROOT/build/seq/ilorcn_seq.spice
.include $ROOT/cells/ilorcn.spice
.options method=gear reltol=1e-4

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
* CLK: 20 MHz, 1 ns edges, through 50 ohm; EN high and FCN at its default 7 from kit tie cells
Vclk clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
Rclk clks clk 50
XTEN en   vdd 0 sg13g2_tiehi
XTF0 fcn0 vdd 0 sg13g2_tiehi
XTF1 fcn1 vdd 0 sg13g2_tiehi
XTF2 fcn2 vdd 0 sg13g2_tiehi
XTF3 fcn3 vdd 0 sg13g2_tielo

* load
Rload  ifp   ifn 10k
Cload  ifp   ifn 2p
Cready ready 0   5f

* device
XI vdd vddd 0 rfin lop lon ifp ifn en clk fcn0 fcn1 fcn2 fcn3 ready ilorcn_open

* initial state
.ic v(xi.xseq.xff_sync1.net5)={vdd} v(xi.xseq.xff_sync2.net5)={vdd} v(xi.xseq.xff_fc.net5)=0
+   v(xi.xseq.xff_ready.net5)={vdd} v(xi.xseq.xff_cnt0.net5)=0 v(xi.xseq.xff_cnt1.net5)=0
+   v(xi.xseq.xff_cnt2.net5)={vdd} v(xi.xseq.xff_cnt3.net5)=0 v(xi.xseq.xff_cnt4.net5)=0
.nodeset v(xi.xa.xc.xcore.xb_vn)=0.35 v(xi.xa.xc.xcore.xb_vp)={vdd-0.5} v(xi.xa.xc.vbpr)={vdd-0.55}
+   v(xi.xa.xc.xcore.vbp)={vdd-0.55}

* analysis
* The window holds two whole CLK periods from the middle of a low phase.
.save i(vddd) v(vdd) v(ready) v(xi.en_pd) v(xi.en_fc)
.control
optran 1 1 1 0 1u 0
tran 1n 140n
meas tran vsup find v(vdd) at=1n
meas tran iseq avg i(vddd) from=37.5n to=137.5n
meas tran ready_min min v(ready) from=37.5n to=137.5n
meas tran en_pd_max max v(xi.en_pd) from=37.5n to=137.5n
meas tran en_fc_max max v(xi.en_fc) from=37.5n to=137.5n
let seq_ma = -iseq*1e3
echo "idd_seq_ma = $&seq_ma"
if ready_min < 0.9*vsup
  echo "error: READY is not high over the window"
  quit 1
end
if en_pd_max > 0.1*vsup
  echo "error: EN_PD is not low over the window"
  quit 1
end
if en_fc_max > 0.1*vsup
  echo "error: EN_FC is not low over the window"
  quit 1
end
set idd_seq_ma = "$&seq_ma"
.endc
.end
