* seq_sleep: supply current of the synthesised sequencer asleep: build/seq/ilorcn_seq.spice
* (`make seq`: kit standard cells, simulated as the kit's transistor SPICE) with the three
* sg13g2_buf_1 that carry its outputs, all on one supply VDDS. EN low through 50 ohm; FCN = 7,
* the default (any value holds in sleep); outputs unloaded past the buffers. CLK 20 MHz,
* 0.5 ns edges, through 50 ohm, runs 40 periods (0 to 2 us) and then stays low.
* Prints the supply current averaged over 20 whole periods with CLK running (1.0-2.0 us) and
* over 1 us with CLK stopped (2.5-3.5 us), in uA, and the extremes of the outputs (sleep state:
* PD = VDD, FC = READY = 0).
.options method=gear reltol=1e-4
.include ../../build/seq/ilorcn_seq.spice
VDDS vdds 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n 40)
Rclk clks clk 50
Ven ens 0 0
Ren ens en 50
Xseq en clk vdds vdds vdds 0 pd fc ready vdds 0 ilorcn_seq
Xb1 enpd pd vdds 0 sg13g2_buf_1
Xb2 enfc fc vdds 0 sg13g2_buf_1
Xb3 rdy ready vdds 0 sg13g2_buf_1
.save i(VDDS) v(pd) v(fc) v(ready)
.control
tran 0.2n 3.5u
meas tran iq_run avg i(VDDS) from=1.0u to=2.0u
meas tran iq_stop avg i(VDDS) from=2.5u to=3.5u
meas tran seq_pd_min_v min v(pd) from=0.1u to=3.5u
meas tran seq_fc_max_v max v(fc) from=0.1u to=3.5u
meas tran seq_ready_max_v max v(ready) from=0.1u to=3.5u
let seq_ipd_run_ua = -iq_run*1e6
let seq_ipd_stop_ua = -iq_stop*1e6
echo "seq_ipd_run_ua = $&seq_ipd_run_ua"
echo "seq_ipd_stop_ua = $&seq_ipd_stop_ua"
.endc
.end
