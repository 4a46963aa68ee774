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

    # Liberty and the restorer's measured output transition (ns) at each corner
    variable corners {
        slow {sky130_fd_sc_hd__ss_n40C_1v40.lib 3.65}
        fast {sky130_fd_sc_hd__ff_n40C_1v95.lib 0.60}
        typical {sky130_fd_sc_hd__tt_025C_1v80.lib 1.36}
    }

    # activity run: the power bench's case (1.8 V, trim code 15, inputs idle) and its window
    variable supply 1.8
    variable trim_code 15
    variable stop 150e-6
    variable window_start 100e-6
    variable least_edges 20
}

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

# constraints
proc flow::sdc {} {
    variable rings
    return [string map [list @RINGS@ $rings @SLOW@ [flow::ring_transition slow]] {
# clocks
# The rings rest near 1.0 MHz at trim code 8 and reach about 2.1 MHz (476 ns) at trim code 15
# with a full DAC code at the fast corner. We constrain them at 200 ns (5 MHz), 2.4 times that
# rate, so a ring that runs past its f(I) table still has margin.
set ring_period 200.0
set rings {@RINGS@}
foreach ring $rings {
    create_clock -name $ring -period $ring_period [get_ports $ring]
}
create_clock -name clk -period 30517.578 [get_ports clk]

# Each ring counts in its own domain, and no register path joins two rings.
set_clock_groups -asynchronous -group clk_ap -group clk_an -group clk_bp -group clk_bn

# The restorer's measured output transition at slow (extracted VCO pair, vco bench). OpenSTA
# keeps one input transition for every corner of a session, so the flow repairs with the slow
# value at both corners; the fast corner is read afterwards in a session of its own with 0.60 ns.
set_input_transition @SLOW@ [get_ports $rings]

# Gray count crossing
# Pair A's Gray counts reach the readout's synchronisers in the clk domain. The crossing is
# asynchronous, but its skew must stay below one ring period, so that the readout never samples
# two moving bits, and we bound it by that rather than cut it.
set_max_delay $ring_period -ignore_clock_latency -from [get_clocks {clk_ap clk_an}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {clk_ap clk_an}] -to [get_clocks clk]

# DAC select lines
# The difference and clamp from two rings' Gray counts to a and b is combinational and
# asynchronous to both rings. We bound it at 50 ns from either ring's edge, about a tenth of the
# fastest ring's period, so the code settles long before the next edge and adds about 1e-3 rad
# of loop delay at 4 kHz. Each line carries the gates of the DACs it drives (about 5 fF each) and
# its wire.
set_max_delay 50.0 -from [get_clocks {clk_ap clk_an}] -to [get_ports {a[*]}]
set_max_delay 50.0 -from [get_clocks {clk_bp clk_bn}] -to [get_ports {b[*]}]
set_load 0.015 [get_ports {a[*] b[*]}]

# energy readout
# The bank reads energy and frame_valid on clk; we give the word half a period to get there.
set_output_delay 15258.789 -clock clk -max [get_ports {energy[*] frame_valid}]
set_output_delay 0.0 -clock clk -min [get_ports {energy[*] frame_valid}]
set_load 0.005 [get_ports {energy[*] frame_valid}]

# static pins
# rst_n and oct enter every domain through two flip-flops, so their only bound is to reach every
# domain within one ring period. Their driver, like clk's, is taken to be a kit buf_2.
set static_pins [get_ports {rst_n oct[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n oct[*] clk}]
set_max_delay $ring_period -ignore_clock_latency -from $static_pins
set_false_path -hold -from $static_pins

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
}]
}

# ORFS design configuration
# Each ring's clock tree holds 17 sinks at about 1.2 MHz. The stock tree builder picks clkbuf_16
# and sizes it down to clkbuf_4, which costs a fifth more logic power than a tree of clkbuf_2.
proc flow::config {dir} {
    variable root
    variable top
    variable sources
    variable threads
    set lines [list \
        "export DESIGN_NAME = $top" \
        "export PLATFORM = sky130hd" \
        "export VERILOG_FILES = [join [lmap source $sources {file join $root $source}]]" \
        "export SDC_FILE = [file join $dir constraint.sdc]" \
        "export CORE_UTILIZATION = 35" \
        "export PLACE_DENSITY = 0.55" \
        "export ABC_AREA = 1" \
        "export CORNERS = slow fast" \
        "export SLOW_LIB_FILES = [flow::library slow]" \
        "export FAST_LIB_FILES = [flow::library fast]" \
        "export HOLD_SLACK_MARGIN = 0.1" \
        "export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2" \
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

# Pins that took their activity from the dump, which must be every pin but those of antenna
# diodes: the netlist that the flow writes for simulation leaves the diodes out.
proc flow::check_annotation {text} {
    if {![regexp -line {^vcd\s+(\d+)\s*$} $text -> annotated] ||
        ![regexp -line {^unannotated\s+(\d+)\s*$} $text -> left]} {
        flow::fail "no activity annotation counts in the power report"
    }
    set pins {}
    if {[regexp {Unannotated pins:\n((?:[ \t]+\S+\n?)*)} $text -> listed]} {
        set pins [regexp -all -inline {\S+} $listed]
    }
    if {[llength $pins] != $left} {
        flow::fail "the power report lists [llength $pins] of its $left pins without activity"
    }
    set missing [lsearch -all -inline -not -glob $pins */DIODE]
    if {$annotated == 0 || [llength $missing] > 0} {
        flow::fail "[llength $missing] pins have no activity from the dump, $annotated have"
    }
}

# Total power (W) from the Total row of report_power.
proc flow::total_power {text} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set found [regexp -all -inline -line "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+100\\.0%\\s*$" $text]
    if {[llength $found] != 5} {
        flow::fail "no single Total row in the power report"
    }
    return [lindex $found 4]
}

# Stimulus lines for activity_tb from the input record of the co-simulated core: the time in ns
# and the word rst_n oct1 oct0 clk_ap clk_an clk_bp clk_bn. Each ring must rise at least least
# times from start_ns on. Returns the stimulus text, the last change's time and each ring's mean
# period (ns) from start_ns on.
proc flow::stimulus {record start_ns least} {
    variable rings
    set order [list rst_n oct1 oct0 {*}$rings]
    set lines [split [string trim $record] \n]
    if {![regexp {^inputs\s+(.+)$} [lindex $lines 0] -> names]} {
        flow::fail "the input record has no header"
    }
    set names [regexp -all -inline {\S+} $names]
    if {[lsort $names] ne [lsort $order]} {
        flow::fail "the input record holds {$names}, not {$order}"
    }
    set positions [lmap name $order {lsearch -exact $names $name}]
    set edges [dict create]
    foreach ring $rings {
        dict set edges $ring {}
    }
    set previous [dict create]
    set last -1.0
    set text {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\s*(\S+)\s+([01xz]+)\s*$} $line -> time word] ||
            ![string is double -strict $time] || [string length $word] != [llength $names]} {
            flow::fail "garbled input record line: $line"
        }
        if {$time < $last} {
            flow::fail "input record goes back in time at $time ns"
        }
        set last $time
        set pins [join [lmap position $positions {string index $word $position}] {}]
        foreach ring $rings index {3 4 5 6} {
            if {$time >= $start_ns && [dict exists $previous $ring] &&
                [dict get $previous $ring] eq "0" && [string index $pins $index] eq "1"} {
                dict lappend edges $ring $time
            }
            dict set previous $ring [string index $pins $index]
        }
        append text "$time $pins\n"
    }
    set periods [dict create]
    dict for {ring times} $edges {
        set count [llength $times]
        if {$count < $least || $count < 2} {
            flow::fail "$ring rose $count times from $start_ns ns on, fewer than $least"
        }
        dict set periods $ring [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    }
    return [list $text $last $periods]
}

# The power bench's channel with the co-simulated core recording its inputs.
proc flow::activity_run {dir record} {
    variable root
    variable supply
    variable trim_code
    variable stop
    foreach part {measure fixture channel} {
        uplevel #0 [list source [file join $root tcl $part.tcl]]
    }
    set logic [file join $root build logic counter_logic.spice]
    set recording [file join $dir counter_logic_recording.spice]
    set text [flow::read_text $logic]
    if {[regsub {sim_args=\["([^"]+)"\]} $text "sim_args=\[\"\\1\" \"+activity$record\"\]" text] != 1} {
        flow::fail "no single d_cosim model in $logic"
    }
    flow::write_text $recording $text

    # The bench's corner is tt at 1.6 V; the later parameters take the supplies to 1.8 V.
    set lines [lmap line [spice::preamble] {
        expr {$line eq ".include $logic" ? ".include $recording" : $line}
    }]
    lappend lines ".param vdd=$supply" ".param vddd=$supply"
    lappend lines ".include [file join $root cells channel.spice]"
    lappend lines {*}[fixture::channel $trim_code {0.6} {0.6} $channel::release]
    lappend lines [spice::options] {*}[spice::control] "save v(clk_ap)" "tran 20n $stop" \
        "quit" ".endc"
    spice::run activity $lines {}
}

proc flow::main {} {
    variable root
    variable flow_home
    variable top
    variable stop
    variable window_start
    variable least_edges
    variable kit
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
    set sdc [file join $dir constraint.sdc]
    set kept [file join $dir kept.txt]
    flow::write_text $sdc [flow::sdc]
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

    # activity from a co-simulated channel run, replayed into the routed netlist
    set record [file join $dir activity.txt]
    flow::activity_run $dir $record
    set start_ns [expr {$window_start * 1e9}]
    lassign [flow::stimulus [flow::read_text $record] $start_ns $least_edges] stimulus last_ns periods
    flow::write_text [file join $dir stimulus.txt] $stimulus
    set verilog [file join $::env(PDK_ROOT) $kit verilog]
    set vvp [file join $dir activity.vvp]
    flow::run [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s activity_tb -o $vvp \
        [file join $root logic activity_tb.sv] [file join $results 6_final.v] \
        [file join $verilog primitives.v] [file join $verilog sky130_fd_sc_hd.v]] \
        [file join $dir iverilog.log]
    set vcd [file join $dir activity.vcd]
    flow::run [list vvp -n $vvp +stimulus[file join $dir stimulus.txt] +vcd$vcd \
        +from$start_ns +to$last_ns] [file join $dir replay.log]

    # power at typical
    # OpenSTA gives clock pins the rate of their SDC clock, not the dump's, so the session sets
    # each ring's clock to the mean period of the run.
    set clocks [lmap {ring period} $periods {
        format "create_clock -name %s -period %.3f \[get_ports %s\]" $ring $period $ring
    }]
    set script [file join $dir typical.tcl]
    flow::write_text $script [flow::session $results $sdc typical $kept [list \
        {*}$clocks "set_propagated_clock \[all_clocks\]" \
        "read_vcd -scope activity_tb/dut $vcd" "report_activity_annotation -report_unannotated" \
        "report_power -digits 6"]]
    set log [file join $dir typical.log]
    flow::run [list $openroad -exit -no_init -threads 1 $script] $log
    set text [flow::read_text $log]
    flow::check_kept $text $expected
    flow::check_annotation $text
    puts "logic_power_uw = [format %.4g [expr {[flow::total_power $text] * 1e6}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
