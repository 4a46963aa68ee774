# Power of the routed channel logic from the activity of a co-simulated channel run, and the whole
# channel's power from the same run (sourced by flow.tcl)

source [file join [file dirname [info script]] .. tcl replay.tcl]

namespace eval activity {
    # the power bench's case (1.8 V, trim code 15, inputs idle) and its window
    variable supply 1.8
    variable trim_code 15
    variable stop 150e-6
    variable window_start 100e-6
    variable least_edges 20

    variable number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
}

# report readers

# Pins that took their activity from the dump, which must be every pin but those of antenna
# diodes: the netlist that the flow writes for simulation leaves the diodes out.
proc activity::check_annotation {text} {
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

# Summed total power (W) of the named instances from the rows of report_power -instances, which
# follow the marker line. Every name must have exactly one row.
proc activity::instance_power {text marker names} {
    variable number
    set start [string first "$marker\n" $text]
    if {$start < 0} {
        flow::fail "no instance power report after \"$marker\""
    }
    set rows [dict create]
    foreach line [split [string range $text $start end] \n] {
        if {[regexp "^\\s*($number)\\s+($number)\\s+($number)\\s+($number)\\s+(\\S+)\\s*$" $line -> \
                internal switching leakage total name]} {
            if {[dict exists $rows $name]} {
                flow::fail "instance $name has two rows in the power report"
            }
            dict set rows $name $total
        }
    }
    set sum 0.0
    foreach name $names {
        if {![dict exists $rows $name]} {
            flow::fail "instance $name has no row in the power report"
        }
        set sum [expr {$sum + [dict get $rows $name]}]
    }
    return $sum
}

# Stimulus lines for activity_tb from the input record of the co-simulated core: the time in ns
# and the word rst_n oct1 oct0 clk_ap clk_an clk_bp clk_bn. Each ring must rise at least least
# times from start_ns on. Returns the stimulus text, the last change's time and each ring's mean
# period (ns) from start_ns on.
proc activity::stimulus {record start_ns least} {
    set rings $flow::rings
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

# Mean power (uW) drawn from a supply at the given voltage, from the mean current of its source,
# which ngspice gives as negative while the source delivers power.
proc activity::supply_power {current supply} {
    if {![string is double -strict $current] || [regexp -nocase {inf|nan} $current]} {
        flow::fail "supply current is not a number: $current"
    }
    if {$current > 0} {
        flow::fail "the supply takes power in ($current A)"
    }
    return [expr {-$current * $supply * 1e6}]
}

# The power bench's channel with the co-simulated core recording its inputs. Returns the mean
# currents of vdda and vddd over the window.
proc activity::channel_run {dir record} {
    variable supply
    variable trim_code
    variable stop
    variable window_start
    set root $flow::root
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
    lappend lines [spice::options] {*}[spice::control] "save v(clk_ap) i(vdda) i(vddd)" \
        "tran 20n $stop" \
        "meas tran idda avg i(vdda) from=$window_start to=$stop" \
        "meas tran iddd avg i(vddd) from=$window_start to=$stop" \
        {echo FIG idda $&idda} {echo FIG iddd $&iddd} "quit" ".endc"
    set figures [spice::run activity $lines {idda iddd}]
    return [list [dict get $figures idda] [dict get $figures iddd]]
}

# Session lines that stop each ring's own clock at the reset release gate and at the octave
# synchroniser's clock, which rest low once the counter runs. Their flip-flops then take the rate
# of the dump, or that of stage 2 for the octave, rather than the ring's.
proc activity::gated_clocks {} {
    set lines {}
    foreach ring $flow::rings {
        set half [string range $ring 4 end]
        foreach net {release_clock octave_clock} {
            lappend lines [string map [list @RING@ $ring @HALF@ $half @NET@ $net] {
set pins [get_pins -quiet -of_objects [get_nets -quiet -regexp {.*ring_@HALF@\.@NET@}] -filter "direction == output"]
if {[llength $pins] != 1} {
    error "no single driver of @NET@ of @RING@"
}
set_sense -type clock -stop_propagation -clocks [get_clocks @RING@] $pins}]
        }
    }
    return $lines
}

# Logic power from the channel run's activity replayed into the routed netlist, and the whole
# channel's power: the analog blocks on vdda, the kit cells kept in transistors on vddd, and the
# logic's estimate less those kept cells' own share of it.
proc activity::estimate {dir results sdc kept expected} {
    variable supply
    variable window_start
    variable least_edges
    set root $flow::root

    # channel run
    set record [file join $dir activity.txt]
    lassign [activity::channel_run $dir $record] idda iddd
    set analog [activity::supply_power $idda $supply]
    set pin_cells [activity::supply_power $iddd $supply]

    # replay into the routed netlist
    set start_ns [expr {$window_start * 1e9}]
    lassign [activity::stimulus [flow::read_text $record] $start_ns $least_edges] stimulus last_ns periods
    flow::write_text [file join $dir stimulus.txt] $stimulus
    set verilog [file join $::env(PDK_ROOT) $flow::kit verilog]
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
    # each ring's clock to the mean period of the run. The ripple stages follow as generated
    # clocks.
    set clocks [lmap {ring period} $periods {
        format "create_clock -name %s -period %.3f \[get_ports %s\]" $ring $period $ring
    }]
    set clocks [concat $clocks [activity::gated_clocks]]
    set names [dict keys [flow::read_text $kept]]
    set marker "kept cell power"
    set script [file join $dir typical.tcl]
    flow::write_text $script [flow::session $results $sdc typical $kept [list \
        {*}$clocks "set_propagated_clock \[all_clocks\]" \
        "read_vcd -scope activity_tb/dut $vcd" "report_activity_annotation -report_unannotated" \
        "report_power -digits 6" "puts {$marker}" \
        "report_power -digits 6 -instances \[get_cells {$names}\]"]]
    set log [file join $dir typical.log]
    flow::run [list $::flow::openroad -exit -no_init -threads 1 $script] $log
    set text [flow::read_text $log]
    flow::check_kept $text $expected
    activity::check_annotation $text
    set logic [expr {[replay::total_power $text] * 1e6}]
    set kept_cells [expr {[activity::instance_power $text $marker $names] * 1e6}]

    puts "logic_power_uw = [format %.4g $logic]"
    puts "kept_cells_uw = [format %.4g $kept_cells]"
    puts "analog_uw = [format %.4g $analog]"
    puts "pin_cells_uw = [format %.4g $pin_cells]"
    puts "channel_power_uw = [format %.4g [expr {$analog + $pin_cells + $logic - $kept_cells}]]"
}
