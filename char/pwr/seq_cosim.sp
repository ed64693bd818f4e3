* seq_cosim: the sequencer's RTL in d_cosim (cells/ilorcn_seq_cosim.spice, the Icarus image
* build/seq/ilorcn_seq.vvp from `make seq`) driving the whole analog macro (ilorcn_analog, with
* its real bias) through kit buffers (sg13g2_buf_1) on PD and FC; READY through a third buffer
* into 5 fF. CLK 20 MHz, 0.5 ns edges, through 50 ohm; EN rises 0.5 ns after the CLK falling edge
* at 325 ns (the longest synchronisation in the RTL); FCN = 15 (the longest fast-charge). LO at its DC
* level, RF input terminated in 50 ohm, IF loaded by 10 kohm || 2 pF.
* Prints the times after EN (all at VDD/2) of PD falling and FC rising (EN_PD, EN_FC at the
* buffer outputs), FC falling and READY rising, in us.
.options method=gear reltol=1e-4
.include ../../cells/ilorcn_seq_cosim.spice
.include ../../cells/ilorcn_analog.spice
VDD vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
Rclk clks clk 50
Ven ens 0 pwl(0 0 326n 0 326.5n {vdd})
Ren ens en 50
* FCN = 15
Xseq en clk vdd vdd vdd vdd pd fc ready vdd 0 ilorcn_seq
Xb1 enpd pd vdd 0 sg13g2_buf_1
Xb2 enfc fc vdd 0 sg13g2_buf_1
Xb3 rdy ready vdd 0 sg13g2_buf_1
Crdy rdy 0 5f
Vrf rf 0 dc 0
Rs rf rfin 50
Vlop lops 0 0.3
Vlon lons 0 0.3
Rlop lops lop 50
Rlon lons lon 50
Rload ifp ifn 10k
Cload ifp ifn 2p
XA vdd 0 rfin lop lon ifp ifn enpd enfc ilorcn_analog
.save v(vdd) v(en) v(enpd) v(enfc) v(rdy)
.control
tran 0.1n 2.5u
* threshold VDD/2 (the corner's supply, read from the run)
let vh = 0.5*v(vdd)[0]
meas tran t_en when v(en)=$&vh rise=1
meas tran t_pd when v(enpd)=$&vh fall=1
meas tran t_fcr when v(enfc)=$&vh rise=1
meas tran t_fcf when v(enfc)=$&vh fall=1
meas tran t_rdy when v(rdy)=$&vh rise=1
let seq_pd_fall_us = (t_pd - t_en)*1e6
let seq_fc_rise_us = (t_fcr - t_en)*1e6
let seq_fc_fall_us = (t_fcf - t_en)*1e6
let seq_ready_us = (t_rdy - t_en)*1e6
echo "seq_pd_fall_us = $&seq_pd_fall_us"
echo "seq_fc_rise_us = $&seq_fc_rise_us"
echo "seq_fc_fall_us = $&seq_fc_fall_us"
echo "seq_ready_us = $&seq_ready_us"
.endc
.end
