* seq_cellleak: leakage of single kit cells (transistor SPICE) in the states they hold inside
* the sequencer asleep (EN low, CLK low or high), each on its own supply.
* Prints each cell's supply current averaged over 100-200 ns, in nA.
.options method=gear reltol=1e-4
VDD1 v1 0 {vdd}
VDD2 v2 0 {vdd}
VDD3 v3 0 {vdd}
VDD4 v4 0 {vdd}
VDD5 v5 0 {vdd}
VDD6 v6 0 {vdd}
VDD7 v7 0 {vdd}
VDD8 v8 0 {vdd}
VDD9 v9 0 {vdd}
Vz z 0 0
Vh h 0 {vdd}

* flop held in reset: Q CLK D RESET_B, with CLK, D and RESET_B low
X1 q1 z z z v1 0 sg13g2_dfrbpq_1
* clock gates: the AND gate (X CLK EN) with CLK low and high, EN low; the latch gate (GCLK CLK GATE)
X2 g2 z z v2 0 sg13g2_and2_1
X3 g3 h z v3 0 sg13g2_and2_1
X4 g4 z z v4 0 sg13g2_lgcp_1
* output buffers, input low
X5 o5 z v5 0 sg13g2_buf_1
X6 o6 z v6 0 sg13g2_buf_2
* inverter, input low and high
X7 o7 z v7 0 sg13g2_inv_1
X8 o8 h v8 0 sg13g2_inv_1
* nand2, both inputs low
X9 o9 z z v9 0 sg13g2_nand2_1

.save i(VDD1) i(VDD2) i(VDD3) i(VDD4) i(VDD5) i(VDD6) i(VDD7) i(VDD8) i(VDD9)
.control
tran 1n 200n
meas tran i1 avg i(VDD1) from=100n to=200n
meas tran i2 avg i(VDD2) from=100n to=200n
meas tran i3 avg i(VDD3) from=100n to=200n
meas tran i4 avg i(VDD4) from=100n to=200n
meas tran i5 avg i(VDD5) from=100n to=200n
meas tran i6 avg i(VDD6) from=100n to=200n
meas tran i7 avg i(VDD7) from=100n to=200n
meas tran i8 avg i(VDD8) from=100n to=200n
meas tran i9 avg i(VDD9) from=100n to=200n
let seq_leak_dfrbpq_na = -i1*1e9
let seq_leak_and2_clk0_na = -i2*1e9
let seq_leak_and2_clk1_na = -i3*1e9
let seq_leak_lgcp_na = -i4*1e9
let seq_leak_buf1_na = -i5*1e9
let seq_leak_buf2_na = -i6*1e9
let seq_leak_inv1_in0_na = -i7*1e9
let seq_leak_inv1_in1_na = -i8*1e9
let seq_leak_nand2_na = -i9*1e9
echo "seq_leak_dfrbpq_na = $&seq_leak_dfrbpq_na"
echo "seq_leak_and2_clk0_na = $&seq_leak_and2_clk0_na"
echo "seq_leak_and2_clk1_na = $&seq_leak_and2_clk1_na"
echo "seq_leak_lgcp_na = $&seq_leak_lgcp_na"
echo "seq_leak_buf1_na = $&seq_leak_buf1_na"
echo "seq_leak_buf2_na = $&seq_leak_buf2_na"
echo "seq_leak_inv1_in0_na = $&seq_leak_inv1_in0_na"
echo "seq_leak_inv1_in1_na = $&seq_leak_inv1_in1_na"
echo "seq_leak_nand2_na = $&seq_leak_nand2_na"
.endc
.end
