# counter_core's gate netlist from make logic as SPICE on the kit's cells (yosys -c, from the repository root)
yosys -import

set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# LOGIC_NETLIST and LOGIC_BUILD move the input and the output.
set netlist build/logic/counter_logic.v
set out_dir build/logic
if {[info exists ::env(LOGIC_NETLIST)]} {
    set netlist $::env(LOGIC_NETLIST)
}
if {[info exists ::env(LOGIC_BUILD)]} {
    set out_dir $::env(LOGIC_BUILD)
}
file mkdir $out_dir
source logic/cosim.tcl

# kit cells as black boxes
# Each box takes its ports in the order of the kit's subcircuit, supplies included, because
# write_spice lists a cell's connections in its module's port order.
set kit [cosim::kit_pins $kit_spice]
set text [cosim::read_text $netlist]
set boxes {}
foreach type [lsort -unique [regexp -all -inline {\msky130_fd_sc_hd__\w+} $text]] {
    if {![dict exists $kit $type]} {
        error "core_spice.tcl: $type is not in the kit's SPICE"
    }
    set pins [dict get $kit $type]
    lappend boxes "(* blackbox *) module $type ([join $pins {, }]);" \
        "  inout [join $pins {, }];" "endmodule"
}
set box_file $out_dir/kit_boxes.v
cosim::write_text $box_file "[join $boxes \n]\n"

# read
read_verilog $box_file
read_verilog $netlist
hierarchy -check -top counter_core

# supplies
# The gate netlist leaves the supply pins open. They are tied to constants here, and write_spice
# names those vddd and vssd.
tee -q -o $out_dir/core_cells.txt select -list counter_core/t:sky130_fd_sc_hd__*
yosys cd counter_core
set count 0
foreach line [split [cosim::read_text $out_dir/core_cells.txt] \n] {
    if {![regexp {^counter_core/(\S+)$} [string trim $line] -> cell]} {
        continue
    }
    foreach {pin level} {VPWR 1'b1 VPB 1'b1 VGND 1'b0 VNB 1'b0} {
        connect -port $cell $pin $level
    }
    incr count
}
yosys cd ..
if {$count == 0} {
    error "core_spice.tcl: no kit cells in counter_core"
}

# The core goes out at the top level of the file, so its ports are nodes of the deck that
# includes it.
write_spice -pos vddd -neg vssd -top counter_core $out_dir/counter_core.spice
