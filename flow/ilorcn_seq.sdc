#------------------------------------------------------------------------------
# ilorcn_seq.sdc   Timing constraints of the wake-up sequencer
#------------------------------------------------------------------------------

# ==============================================================================
# Clocks
# ==============================================================================
create_clock -name clk -period 50.0 [get_ports CLK]

# The flops are clocked from the AND gate's output. A combinational generated clock there is
# the master of every flop, so that OpenSTA does not trace the clock's latency through EN.
create_generated_clock -name gclk -combinational -source [get_ports CLK] -master_clock clk \
    [get_pins u_cg/X]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ==============================================================================
# Derates
# ==============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Ports
# ==============================================================================
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# FCN and the outputs
set_input_delay  -clock clk -max 10.0 [get_ports {FCN[*]}]
set_input_delay  -clock clk -min  0.0 [get_ports {FCN[*]}]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min  0.0 [all_outputs]

# EN is asynchronous, so its recovery is bounded and its removal cut (the synchroniser resolves it)
set_input_delay  -clock clk -max 10.0 [get_ports EN]
set_input_delay  -clock clk -min  0.0 [get_ports EN]
set_false_path -hold -from [get_ports EN]
