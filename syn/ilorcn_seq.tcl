# Synthesis of rtl/ilorcn_seq.sv to the kit's standard cells (typical Liberty) and a SPICE
# netlist whose top is .subckt ilorcn_seq EN CLK FCN0 FCN1 FCN2 FCN3 PD FC READY VDD VSS,
# the port order of cells/ilorcn_seq_cosim.spice. Run from the repository root:
#   yosys -c syn/ilorcn_seq.tcl      (SEQ_LIB may name another Liberty file)
# The kit cells' SPICE pin order is read from the kit's sg13g2_stdcell.spice, so each
# instance line matches the transistor subcircuit that ngspice loads.
yosys -import

set kit  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lib  [expr {[info exists ::env(SEQ_LIB)] ? $::env(SEQ_LIB) : "$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib"}]
set out  build/seq
file mkdir $out

# Blackbox stubs of every kit cell with its ports in SPICE order (supplies inout).
set stub [open $out/sg13g2_spice_stubs.v w]
set fh [open $kit/spice/sg13g2_stdcell.spice r]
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

# Scalar ports in the fixed order, supplies added and joined to every cell.
splitnets -ports -format {}
add -inout VDD 1 ilorcn_seq
add -inout VSS 1 ilorcn_seq
tee -q -o $out/cells.txt select -list t:sg13g2_*
set fh [open $out/cells.txt r]
set cells [split [string trim [read $fh]] "\n"]
close $fh
# Replace the Liberty view by the SPICE-ordered stubs, then tie supplies per cell.
delete =A:blackbox
read_verilog -lib $out/sg13g2_spice_stubs.v
foreach c $cells {
    set name [lindex [split $c /] end]
    connect -port $name VDD VDD ilorcn_seq
    connect -port $name VSS VSS ilorcn_seq
}
opt_clean -purge
# write_spice writes its top module flat: an empty top makes ilorcn_seq a .SUBCKT. Port
# order: the RTL's (EN CLK FCN0..3 PD FC READY, FCN split LSB first), then the supplies
# added above; mk/seq.mk checks the .SUBCKT line.
add -mod ilorcn_seq_none
write_spice -neg VSS -pos VDD -top ilorcn_seq_none $out/ilorcn_seq.spice

# Flops named after their Q net (Xff_sync1 for sync1), so that a bench can set their state with
# .ic on the storage node of each; write_spice numbers every instance.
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
