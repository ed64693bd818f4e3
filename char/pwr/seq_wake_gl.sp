* seq_wake_gl: the synthesised sequencer waking from EN at a set phase of CLK
*------------------------------------------------------------------------------
* seq_wake_gl.sp   Kit-cell sequencer, EN rising against CLK
*------------------------------------------------------------------------------
* build/seq/ilorcn_seq.spice (kit cells, transistor SPICE) with three sg13g2_buf_1 on its outputs.
* CLK is 20 MHz with 1 ns edges (rising at 100, 150 ns ..., falling at 125, 175 ns ...) through
* 50 ohm. EN rises in 0.3 ns through 50 ohm at the parameter ten; the cases run with --at are
*   100.5 ns  CLK high: the AND gate passes an edge at once, at the flops' reset release
*   124.3 ns  CLK high 0.7 ns before it falls: a runt
*   149.6 ns  CLK low 0.4 ns before it rises
* FCN = 0, the shortest sequence (FC 2 clocks, settle 4). Prints the times from EN to PD falling
* and FC rising, and the FC width and settle length, in ns.
.include ../../build/seq/ilorcn_seq.spice
.options method=gear reltol=1e-4
.param ten=100.5n

* supply
Vdd vdd 0 {vdd}

* stimulus
Vclk clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
Rclk clks clk 50
* CLK wire, about 500 um; without it the run stopped with 'timestep too small' on CLK at ss_cold
XWclk clk 0 cparasitic c=50f
Ven  ens  0 pwl(0 0 {ten} 0 {ten+0.3n} {vdd})
Ren  ens  en 50
XTF  fcn  vdd 0 sg13g2_tielo

* device
XS en clk fcn fcn fcn fcn pd fc rdy vdd 0 ilorcn_seq
XB1 opd pd  vdd 0 sg13g2_buf_1
XB2 ofc fc  vdd 0 sg13g2_buf_1
XB3 ord rdy vdd 0 sg13g2_buf_1

* analysis
.save v(vdd) v(en) v(opd) v(ofc) v(ord)
.control
tran 0.5n 600n
let half = 0.5*v(vdd)[0]
meas tran t_en when v(en)=$&half rise=1
meas tran t_pd when v(opd)=$&half fall=1
meas tran t_fcr when v(ofc)=$&half rise=1
meas tran t_fcf when v(ofc)=$&half fall=1
meas tran t_rdy when v(ord)=$&half rise=1
let seq_gl_pd_ns = (t_pd-t_en)*1e9
let seq_gl_fc_ns = (t_fcr-t_en)*1e9
let seq_gl_fcw_ns = (t_fcf-t_fcr)*1e9
let seq_gl_settle_ns = (t_rdy-t_fcf)*1e9
echo "seq_gl_pd_ns = $&seq_gl_pd_ns"
echo "seq_gl_fc_ns = $&seq_gl_fc_ns"
echo "seq_gl_fcw_ns = $&seq_gl_fcw_ns"
echo "seq_gl_settle_ns = $&seq_gl_settle_ns"
.endc
.end
