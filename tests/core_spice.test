# Tests of the SPICE writer of counter_core's gate netlist (Yosys)
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Runs the writer on a netlist from the cases and returns its SPICE text.
proc write_spice {netlist} {
    set directory [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        core_spice_test.[pid]]
    file delete -force $directory
    set ::env(LOGIC_NETLIST) $netlist
    set ::env(LOGIC_BUILD) $directory
    try {
        exec yosys -q -c [file join $::root logic core_spice.tcl] 2>@1
        set channel [open [file join $directory counter_core.spice] r]
        set text [read $channel]
        close $channel
    } finally {
        unset ::env(LOGIC_NETLIST) ::env(LOGIC_BUILD)
        file delete -force $directory
    }
    return $text
}

# Cell lines without their instance names, whose numbering follows Yosys's own order.
proc cell_lines {text} {
    lsort [lmap line [lsearch -all -inline -regexp [split $text \n] {^X}] {
        join [lrange [regexp -all -inline {\S+} $line] 1 end]
    }]
}

test spice-1 {kit pin order, supplies on vddd and vssd, ports as top-level nodes} -body {
    cd $root
    cell_lines [write_spice [file join $here cases core_small.v]]
} -result {{a0 vssd vssd vddd vddd next sky130_fd_sc_hd__clkinv_1} {clk_ap next rst_n vssd vssd vddd vddd a0 sky130_fd_sc_hd__dfrtp_1}}

test spice-2 {no subcircuit around the core} -body {
    cd $root
    regexp -nocase -line {^\.subckt} [write_spice [file join $here cases core_small.v]]
} -result 0

test spice-3 {a cell that the kit's SPICE lacks fails} -body {
    cd $root
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] core_nokit.[pid].v]
    set channel [open [file join $here cases core_small.v] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__nokit_1} $text]
    close $channel
    try {
        write_spice $path
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nokit_1 is not in the kit's SPICE*}

cleanupTests
