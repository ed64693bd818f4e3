#------------------------------------------------------------------------------
# seq_sta.tcl   Routed sequencer timed at one corner
#------------------------------------------------------------------------------
# sta -no_splash -exit flow/seq_sta.tcl, with SEQ_LIB, SEQ_NETLIST, SEQ_SPEF, SEQ_SDC and
# SEQ_REPORT set. Prints setup_slack and hold_slack lines, and exits non-zero when the
# constraints are incomplete or a loaded net has no parasitics.

proc captured { script } {
    sta::redirect_string_begin
    uplevel 1 $script
    return [sta::redirect_string_end]
}

# design
read_liberty $::env(SEQ_LIB)
read_verilog $::env(SEQ_NETLIST)
link_design ilorcn_seq
read_spef $::env(SEQ_SPEF)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# constraints complete
set setup_text [captured { check_setup -verbose }]
if { [string trim $setup_text] ne "" } {
    puts stderr $setup_text
    error "check_setup reports missing or conflicting constraints"
}

# every loaded net annotated
# The clock tree's dummy loads (clkload*) are listed too. Their outputs drive no net, which
# sta returns as NULL.
set annotation [captured { report_parasitic_annotation -report_unannotated }]
foreach line [split $annotation "\n"] {
    set pin [string trim $line]
    if { $pin eq "" || [string match "Found *" $pin] } {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $pin]]
    if { $net ne "" && $net ne "NULL" } {
        error "no parasitics on the net of $pin"
    }
}

# reports
set report [open $::env(SEQ_REPORT) w]
puts $report $annotation
puts $report [captured { report_clock_properties }]
puts $report [captured { report_check_types -max_slew -max_capacitance -max_fanout -violators }]
puts $report [captured {
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
}]
puts $report [captured {
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
}]
close $report

# figures
puts "setup_slack = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack = [format %.4f [sta::worst_slack -min]]"
