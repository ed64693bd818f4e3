#------------------------------------------------------------------------------
# ilorcn_seq.tcl   Synthesis of the sequencer to kit standard cells
#------------------------------------------------------------------------------
yosys -import

# kit, Liberty and output
set kit  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lib  [expr {[info exists ::env(SEQ_LIB)] ? $::env(SEQ_LIB) : "$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib"}]
set out  build/seq
file mkdir $out

# SPICE-ordered stubs
# Every kit cell gets a blackbox stub with its ports in the order of sg13g2_stdcell.spice
# (supplies inout), so that each instance line matches the subcircuit that ngspice loads.
set stub [open $out/sg13g2_spice_stubs.v w]
set fh   [open $kit/spice/sg13g2_stdcell.spice r]
while {[gets $fh line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(sg13g2_\S+)\s+(.*)$} $line -> cell pins]} {
        set decl {}
        foreach p $pins {
            lappend decl [expr {$p in {VDD VSS} ? "inout $p" : "input $p"}]
        }
        puts $stub "(* blackbox *) module $cell ([join $decl {, }]); endmodule"
    }
}
close $fh
close $stub

# synthesis
read_liberty -lib $lib
read_verilog -sv rtl/ilorcn_seq.sv
hierarchy -check -top ilorcn_seq
synth -flatten -top ilorcn_seq
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $lib
write_verilog -noattr $out/ilorcn_seq_syn.v

# scalar ports and supplies
splitnets -ports -format {}
add -inout VDD 1 ilorcn_seq
add -inout VSS 1 ilorcn_seq
tee -q -o $out/cells.txt select -list t:sg13g2_*
set fh [open $out/cells.txt r]
set cells [split [string trim [read $fh]] "\n"]
close $fh

# stubs and supply ties
delete =A:blackbox
read_verilog -lib $out/sg13g2_spice_stubs.v
foreach c $cells {
    set name [lindex [split $c /] end]
    connect -port $name VDD VDD ilorcn_seq
    connect -port $name VSS VSS ilorcn_seq
}
opt_clean -purge

# SPICE netlist
# write_spice writes its top module flat, so an empty top is written and ilorcn_seq becomes a
# .SUBCKT. Its ports keep the RTL order with FCN split LSB first, then the supplies, and
# mk/seq.mk checks that this is the port order of cells/ilorcn_seq_cosim.spice.
add -mod ilorcn_seq_none
write_spice -neg VSS -pos VDD -top ilorcn_seq_none $out/ilorcn_seq.spice

# flops named after their Q net
# write_spice numbers every instance, so each flop is renamed after its Q net (Xff_sync1 for
# sync1) for a bench to set its storage node with .ic.
set fh [open $out/ilorcn_seq.spice r]
set text [read $fh]
close $fh
set renamed {}
foreach line [split $text "\n"] {
    if {[regexp {^X\d+ (\S+) (.* sg13g2_dfrbpq_1)$} $line -> q rest]} {
        set line "Xff_$q $q $rest"
    }
    lappend renamed $line
}
set fh [open $out/ilorcn_seq.spice w]
puts -nonewline $fh [join $renamed "\n"]
close $fh
