#!/usr/bin/env tclsh
# Channel logic through the stock OpenROAD flow on sky130hd, with its slack, route and power figures

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # design
    variable top channel_logic
    variable sources {
        rtl/ring_counter.sv rtl/pair_state.sv rtl/counter_core.sv rtl/counter_logic.sv
        rtl/energy_readout.sv rtl/channel_logic.sv
    }

    # The RTL instantiates these kit cells at the analog pins and the clock roots. They must reach
    # the layout unchanged, so the flow may neither resize nor remove them.
    variable kept_masters {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__buf_1}

    variable flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    variable threads 3
    variable kit sky130A/libs.ref/sky130_fd_sc_hd
    variable rings {clk_ap clk_an clk_bp clk_bn}
    variable sdc [file join $root logic constraint.sdc]
    variable openroad openroad

    # Liberty and the restorer's measured output transition (ns) at each corner. The SDC holds the
    # slow value, which the flow repairs with.
    variable corners {
        slow {sky130_fd_sc_hd__ss_n40C_1v40.lib 3.65}
        fast {sky130_fd_sc_hd__ff_n40C_1v95.lib 0.60}
        typical {sky130_fd_sc_hd__tt_025C_1v80.lib 1.36}
    }

}

source [file join $flow::root logic activity.tcl]

proc flow::fail {message} {
    return -code error "flow.tcl: $message"
}

proc flow::read_text {path} {
    if {[catch {open $path r} channel]} {
        flow::fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc flow::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc flow::library {corner} {
    variable corners
    variable kit
    file join $::env(PDK_ROOT) $kit lib [lindex [dict get $corners $corner] 0]
}

proc flow::ring_transition {corner} {
    variable corners
    lindex [dict get $corners $corner] 1
}

proc flow::run {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        set tail [lrange [split [string trimright [flow::read_text $log]] \n] end-20 end]
        flow::fail "[file tail [lindex $command 0]] failed, see $log\n[join $tail \n]"
    }
}

# ORFS design configuration
# The stock tree builder picks clkbuf_16 and sizes it down to clkbuf_4, which cost a fifth more
# logic power than a tree of clkbuf_2 when every ring clocked 17 flip-flops. Only the readout's
# clk gets a tree now. Each ring's root buffer drives its four clock pins directly, and left to
# itself the builder put three buffers on each ripple stage's few loads.
proc flow::config {dir} {
    variable root
    variable top
    variable sources
    variable threads
    variable sdc
    set lines [list \
        "export DESIGN_NAME = $top" \
        "export PLATFORM = sky130hd" \
        "export VERILOG_FILES = [join [lmap source $sources {file join $root $source}]]" \
        "export SDC_FILE = $sdc" \
        "export CORE_UTILIZATION = 35" \
        "export PLACE_DENSITY = 0.55" \
        "export ABC_AREA = 1" \
        "export CORNERS = slow fast" \
        "export SLOW_LIB_FILES = [flow::library slow]" \
        "export FAST_LIB_FILES = [flow::library fast]" \
        "export HOLD_SLACK_MARGIN = 0.1" \
        "export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2" \
        "export CTS_ARGS = -sink_clustering_enable -repair_clock_nets\
            -buf_list sky130_fd_sc_hd__clkbuf_2 -clk_nets clk" \
        "export DONT_BUFFER_PORTS = 1" \
        "export POST_SYNTH_TCL = [file join $dir keep.tcl]" \
        "export NUM_CORES = $threads"]
    return "[join $lines \n]\n"
}

# Marks the RTL's own kit cells dont_touch in the synthesised database and lists them. Cells that
# Yosys and ABC add are named _N_ and stay free.
proc flow::keep_hook {list} {
    variable kept_masters
    return [string map [list @MASTERS@ $kept_masters @LIST@ $list] {
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {$master in {@MASTERS@} && ![regexp {^_[0-9]+_$} [$inst getName]]} {
        $inst setDoNotTouch 1
        lappend kept [$inst getName] $master
    }
}
set channel [open {@LIST@} w]
puts $channel $kept
close $channel
}]
}

# Number of kit cell instances that the RTL writes out by name.
proc flow::rtl_kit_cells {} {
    variable root
    variable sources
    set count 0
    foreach source $sources {
        incr count [regexp -all {\msky130_fd_sc_hd__\w+\s+\w+\s*\(} \
            [flow::read_text [file join $root $source]]]
    }
    return $count
}

# One session on the routed design: one Liberty, the SDC, the extracted parasitics and the ring
# clocks' transition at that corner, then the kept cells' check and the given commands.
proc flow::session {results sdc corner kept commands} {
    variable rings
    set text [string map [list @LIBERTY@ [flow::library $corner] @RESULTS@ $results @SDC@ $sdc \
        @RINGS@ $rings @TRANSITION@ [flow::ring_transition $corner] @KEPT@ $kept] {
read_liberty @LIBERTY@
read_db @RESULTS@/6_final.odb
read_sdc @SDC@
set_propagated_clock [all_clocks]
set_input_transition @TRANSITION@ [get_ports {@RINGS@}]
read_spef @RESULTS@/6_final.spef

set whole 0
foreach {name master} [read [open @KEPT@]] {
    set inst [[ord::get_db_block] findInst $name]
    if {$inst ne "NULL" && [[$inst getMaster] getName] eq $master && [$inst isDoNotTouch]} {
        incr whole
    }
}
puts "kept cells $whole"
}]
    return "$text[join $commands \n]\n"
}

# report readers

# Worst slack of one path type (max or min) from report_worst_slack output.
proc flow::worst_slack {text type} {
    set found [regexp -all -inline -line "^worst slack $type (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        flow::fail "no single worst $type slack in the report"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
        flow::fail "worst $type slack is not a number: $value"
    }
    return $value
}

# Kept cells found unchanged on the routed design, which must be every one the RTL writes out.
proc flow::check_kept {text expected} {
    if {![regexp -line {^kept cells (\d+)\s*$} $text -> whole]} {
        flow::fail "no count of kept cells in the report"
    }
    if {$whole != $expected} {
        flow::fail "$whole of the RTL's $expected kit cells reach the routed design unchanged"
    }
}

# Violations left by the last detailed route in the route log.
proc flow::route_violations {text} {
    set found [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$} $text]
    if {[llength $found] == 0} {
        flow::fail "no violation count in the route log"
    }
    return [lindex $found end]
}

proc flow::main {} {
    variable root
    variable flow_home
    variable top
    variable sdc
    variable openroad
    foreach name {PDK_ROOT SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            flow::fail "$name is not set: run the flow bench through signoff (make flow)"
        }
    }
    if {![info exists ::env(TMPDIR)] || $::env(TMPDIR) eq ""} {
        # Yosys's ABC took 13 minutes of system time without it.
        set ::env(TMPDIR) /tmp
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set work [file join $dir orfs]
    file delete -force $work
    file mkdir $work
    set openroad [auto_execok openroad]
    set yosys [auto_execok yosys]
    if {$openroad eq "" || $yosys eq ""} {
        flow::fail "openroad and yosys must be on the PATH"
    }

    # configuration
    set kept [file join $dir kept.txt]
    flow::write_text [file join $dir config.mk] [flow::config $dir]
    flow::write_text [file join $dir keep.tcl] [flow::keep_hook $kept]

    # stock flow
    flow::run [list make -C $work --file=[file join $flow_home Makefile] \
        FLOW_HOME=$flow_home WORK_HOME=$work DESIGN_CONFIG=[file join $dir config.mk] \
        OPENROAD_EXE=$openroad YOSYS_EXE=$yosys finish] [file join $dir flow.log]
    set results [file join $work results sky130hd $top base]
    set logs [file join $work logs sky130hd $top base]
    set expected [flow::rtl_kit_cells]

    # slack at each corner, alone
    foreach corner {slow fast} {
        set script [file join $dir $corner.tcl]
        flow::write_text $script [flow::session $results $sdc $corner $kept [list \
            "report_checks -path_delay min_max -group_path_count 5 > [file join $dir $corner.paths]" \
            "report_worst_slack -max -digits 4" "report_worst_slack -min -digits 4"]]
        set log [file join $dir $corner.log]
        flow::run [list $openroad -exit -no_init -threads 1 $script] $log
        set text [flow::read_text $log]
        flow::check_kept $text $expected
        puts "setup_slack_${corner}_ns = [flow::worst_slack $text max]"
        puts "hold_slack_${corner}_ns = [flow::worst_slack $text min]"
    }
    puts "route_violations = [flow::route_violations [flow::read_text [file join $logs 5_2_route.log]]]"

    # logic and channel power
    activity::estimate $dir $results $sdc $kept $expected
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
