# Kit mapping of the sequencer, in Tcl because Yosys scripts cannot read PDK_ROOT

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice $stdcell/spice/sg13g2_stdcell.spice

# cell mapping
yosys dfflibmap -liberty $liberty

# dfflibmap adds one clock inverter per flop. Merging them first lets abc build a single
# clock NAND instead of one per flop.
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge

# blackboxes in the pin order of the kit's subcircuits, outputs named as in the Liberty
set stubs build/seq/kit_cells.v
set in [open $spice r]
set out [open $stubs w]
while {[gets $in line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        puts $out "(* blackbox *) module $name ([join $pins {, }]);"
        foreach pin $pins {
            if {$pin in {X Y Z Q Q_N GCLK L_HI L_LO}} {
                puts $out "  output $pin;"
            } elseif {$pin in {VDD VSS}} {
                puts $out "  inout $pin;"
            } elseif {$pin eq "CLK"} {
                puts $out "  (* clkbuf_sink *) input $pin;"
            } else {
                puts $out "  input $pin;"
            }
        }
        puts $out "endmodule"
    }
}
close $in
close $out
yosys read_verilog -lib $stubs

# The clock NAND follows CLK's slow edges (20 ns), far beyond the flops' 2.5 ns limit, and
# such an edge lets master and slave conduct together. A buffer restores a sharp edge.
yosys clkbufmap -buf sg13g2_buf_4 X:A

# supply pins tied to constants, which write_spice names VDDD and VSS
yosys cd sequencer
yosys add -inout VDDD 1
yosys add -inout VSS 1
set cells [yosys tee -q -s result.string select -list t:sg13g2_*]
foreach cell [split [string trim $cells] "\n"] {
    set cell [lindex [split $cell /] end]
    yosys connect -port $cell VDD 1'b1
    yosys connect -port $cell VSS 1'b0
}

# port names as in the architecture
foreach port {clk en bgood pd clamp ready} {
    yosys rename $port [string toupper $port]
}
yosys cd

# write_spice writes the top module without a .subckt wrapper
yosys setattr -mod -unset top sequencer
