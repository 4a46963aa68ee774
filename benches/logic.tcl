#!/usr/bin/env tclsh
# logic bench: channel_logic against four model rings, and its reset test on the RTL and the gate netlist

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rtl {
        rtl/ring_counter.sv rtl/pair_state.sv rtl/counter_core.sv rtl/counter_logic.sv
        rtl/energy_readout.sv rtl/channel_logic.sv
    }
    # The kit's cell models need FUNCTIONAL and a unit delay, as in logic/logic.mk.
    variable compile {iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1}
}

proc logic::fail {message} {
    return -code error "logic.tcl: $message"
}

# Counts printed as "name = value" lines. Every name asked for must be there exactly once, with a
# whole number of at least zero; other lines are left alone.
proc logic::figures {text names} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is entier -strict $value] || $value < 0} {
            logic::fail "$name is not a count: \"$value\""
        }
        if {[dict exists $result $name]} {
            logic::fail "$name is printed twice"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            logic::fail "$name is missing"
        }
    }
    return $result
}

# Runs a command with its output in log and returns that output; a failed command fails.
proc logic::run {command log} {
    set status [catch {exec {*}$command >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status != 0} {
        logic::fail "[lindex $command 0] failed ($message), see $log"
    }
    return $text
}

proc logic::main {} {
    variable root
    variable rtl
    variable compile

    cd $root
    if {![info exists ::env(PDK_ROOT)]} {
        logic::fail "PDK_ROOT is not set"
    }
    set out [file join $root build logic_bench]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set out [file normalize $::env(SIGNOFF_DIR)]
    }
    file mkdir $out
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set models [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
    set sources [lmap path $rtl {file join $root $path}]

    # self-checking bench on the RTL
    logic::run [list {*}$compile -s channel_logic_tb -o $out/logic_tb.vvp {*}$sources \
        $root/model/curve.sv $root/model/ring.sv $root/benches/logic_tb.sv {*}$models] \
        $out/logic_tb_compile.log
    set table [file join $root tests cases ring_linear.txt]
    set text [logic::run [list vvp -n $out/logic_tb.vvp \
        +ring_ap=$table +ring_an=$table +ring_bp=$table +ring_bn=$table] $out/logic_tb.log]
    set bench [logic::figures $text {failures checks energy_words ambiguous_samples}]

    # gate netlist, synthesised here so that it follows the RTL of this run
    file mkdir $out/synth
    set ::env(LOGIC_BUILD) $out/synth
    if {![info exists ::env(TMPDIR)]} {
        set ::env(TMPDIR) /tmp
    }
    logic::run [list yosys -q -l $out/synth/synth.log -c $root/logic/synth.tcl] $out/synth_run.log

    # reset test on the RTL and on the gate netlist; reset_unknowns counts both of its channels,
    # late_start_unknowns the one whose rings start after rst_n rises
    set unknowns [dict create]
    set late [dict create]
    foreach {netlist files} [list rtl $sources gates [list $out/synth/channel_logic.v]] {
        logic::run [list {*}$compile -s channel_reset_tb -o $out/reset_$netlist.vvp {*}$files \
            $root/benches/logic_reset_tb.sv {*}$models] $out/reset_${netlist}_compile.log
        set text [logic::run [list vvp -n $out/reset_$netlist.vvp] \
            $out/reset_$netlist.log]
        set reset [logic::figures $text {
            power_up_unknowns late_power_up_unknowns reset_looks late_start_unknowns reset_unknowns
        }]
        foreach {name channel} {power_up_unknowns "" late_power_up_unknowns "late "} {
            if {[dict get $reset $name] == 0} {
                logic::fail "the reset test's ${channel}channel on the $netlist started with no unknown output, see $out/reset_$netlist.log"
            }
        }
        if {[dict get $reset late_start_unknowns] > [dict get $reset reset_unknowns]} {
            logic::fail "the reset test on the $netlist counts more unknowns in its late channel than in all, see $out/reset_$netlist.log"
        }
        dict set unknowns $netlist [dict get $reset reset_unknowns]
        dict set late $netlist [dict get $reset late_start_unknowns]
    }

    puts "failures = [dict get $bench failures]"
    puts "checks = [dict get $bench checks]"
    puts "energy_words = [dict get $bench energy_words]"
    puts "ambiguous_samples = [dict get $bench ambiguous_samples]"
    puts "reset_unknowns_rtl = [dict get $unknowns rtl]"
    puts "reset_unknowns_gates = [dict get $unknowns gates]"
    puts "late_start_unknowns_rtl = [dict get $late rtl]"
    puts "late_start_unknowns_gates = [dict get $late gates]"
    puts "reset_unknowns = [expr {[dict get $unknowns rtl] + [dict get $unknowns gates]}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
