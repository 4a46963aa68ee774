# Input record of the co-simulated core, cut to a window and replayed as PWL sources or Icarus stimulus

namespace eval replay {
    # pins of a stimulus word, first to last
    variable order {rst_n oct1 oct0 clk_ap clk_an clk_bp clk_bn}
    variable rings {clk_ap clk_an clk_bp clk_bn}
}

proc replay::fail {message} {
    return -code error "replay: $message"
}

# Changes of the record as a list of {time_ns word}, the word in replay::order. A line with a
# pin at x or z fails, as does a record whose header names other pins.
proc replay::read_record {text} {
    variable order
    set lines [split [string trim $text] \n]
    if {![regexp {^inputs\s+(.+)$} [lindex $lines 0] -> names]} {
        replay::fail "the input record has no header"
    }
    set names [regexp -all -inline {\S+} $names]
    if {[lsort $names] ne [lsort $order]} {
        replay::fail "the input record holds {$names}, not {$order}"
    }
    set positions [lmap name $order {lsearch -exact $names $name}]
    set events {}
    set last -1.0
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\s*(\S+)\s+([01]+)\s*$} $line -> time word] ||
            ![string is double -strict $time] || [string length $word] != [llength $names]} {
            replay::fail "garbled input record line: $line"
        }
        if {$time < $last} {
            replay::fail "input record goes back in time at $time ns"
        }
        set last $time
        lappend events [list $time [join [lmap position $positions {string index $word $position}] {}]]
    }
    if {[llength $events] == 0} {
        replay::fail "the input record holds no changes"
    }
    return $events
}

# The record from from_ns - lead_ns to to_ns, moved to start at 0, with rst_n held low for the
# first release_ns. Every word that follows is a change. The record must reach to_ns.
proc replay::window {events from_ns to_ns lead_ns release_ns} {
    set start [expr {double($from_ns - $lead_ns)}]
    set release_ns [expr {double($release_ns)}]
    if {$start < 0 || $release_ns >= $lead_ns || $to_ns <= $from_ns} {
        replay::fail "window $from_ns to $to_ns ns with a lead of $lead_ns ns does not fit"
    }
    if {[lindex $events end 0] < $to_ns} {
        replay::fail "the record ends at [lindex $events end 0] ns, before $to_ns ns"
    }
    set word ""
    set moved {}
    foreach event $events {
        lassign $event time value
        if {$time <= $start} {
            set word $value
        } elseif {$time <= $to_ns} {
            lappend moved [list [expr {$time - $start}] $value]
        }
    }
    if {$word eq ""} {
        replay::fail "the record starts after [format %g $start] ns"
    }

    # reset held through the lead's first part
    set result {}
    set current $word
    set released 0
    foreach event [linsert $moved 0 [list 0.0 $word]] {
        lassign $event time value
        if {!$released && $time > $release_ns} {
            set result [replay::append_change $result $release_ns $current]
            set released 1
        }
        if {$time < $release_ns} {
            set result [replay::append_change $result $time "0[string range $value 1 end]"]
        } else {
            set result [replay::append_change $result $time $value]
            set released 1
        }
        set current $value
    }
    if {!$released} {
        set result [replay::append_change $result $release_ns $current]
    }
    return $result
}

proc replay::append_change {events time word} {
    if {[lindex $events end 1] ne $word} {
        lappend events [list $time $word]
    }
    return $events
}

# Rising edges of a pin (by name) from from_ns to to_ns.
proc replay::rising_edges {events pin from_ns to_ns} {
    variable order
    set index [lsearch -exact $order $pin]
    if {$index < 0} {
        replay::fail "no pin $pin"
    }
    set edges {}
    set previous [string index [lindex $events 0 1] $index]
    foreach event [lrange $events 1 end] {
        lassign $event time word
        set level [string index $word $index]
        if {$previous eq "0" && $level eq "1" && $time >= $from_ns && $time <= $to_ns} {
            lappend edges $time
        }
        set previous $level
    }
    return $edges
}

# Mean period (ns) of each ring from from_ns to to_ns, as a dict; each ring must rise at least
# least times there.
proc replay::periods {events from_ns to_ns least} {
    variable rings
    set result [dict create]
    foreach ring $rings {
        set edges [replay::rising_edges $events $ring $from_ns $to_ns]
        set count [llength $edges]
        if {$count < max($least, 2)} {
            replay::fail "$ring rose $count times from $from_ns to $to_ns ns, fewer than $least"
        }
        dict set result $ring [expr {([lindex $edges end] - [lindex $edges 0]) / ($count - 1)}]
    }
    return $result
}

# Stimulus text for the Icarus replay: one line a change, time in ns and the word.
proc replay::stimulus {events} {
    set text ""
    foreach event $events {
        append text [format "%.3f %s\n" {*}$event]
    }
    return $text
}

# PWL text of one pin between 0 and high, each change a ramp of edge_ns centred on its time.
# Changes closer than one edge fail. A pin that never changes gives its level alone.
proc replay::pwl {events pin edge_ns high} {
    variable order
    set index [lsearch -exact $order $pin]
    if {$index < 0} {
        replay::fail "no pin $pin"
    }
    set half [expr {$edge_ns / 2.0}]
    set level [string index [lindex $events 0 1] $index]
    set points [list 0 [expr {$level ? $high : 0}]]
    set last [expr {-$half}]
    foreach event [lrange $events 1 end] {
        lassign $event time word
        set next [string index $word $index]
        if {$next eq $level} {
            continue
        }
        if {$time - $half < $last + $half || $time - $half <= 0} {
            replay::fail "$pin changes again within $edge_ns ns at $time ns"
        }
        lappend points [replay::seconds [expr {$time - $half}]] [expr {$level ? $high : 0}] \
            [replay::seconds [expr {$time + $half}]] [expr {$next ? $high : 0}]
        set level $next
        set last $time
    }
    if {[llength $points] == 2} {
        return [lindex $points 1]
    }
    return "pwl([join $points { }])"
}

proc replay::seconds {ns} {
    format %.10g [expr {$ns * 1e-9}]
}

# Total power (W) from the Total row of report_power.
proc replay::total_power {text} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set found [regexp -all -inline -line "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+100\\.0%\\s*$" $text]
    if {[llength $found] != 5} {
        replay::fail "no single Total row in the power report"
    }
    return [lindex $found 4]
}

# Pins that took their activity from the dump; every pin must have.
proc replay::check_annotation {text} {
    if {![regexp -line {^vcd\s+(\d+)\s*$} $text -> annotated] ||
        ![regexp -line {^unannotated\s+(\d+)\s*$} $text -> left]} {
        replay::fail "no activity annotation counts in the power report"
    }
    if {$annotated == 0 || $left > 0} {
        replay::fail "$left pins have no activity from the dump, $annotated have"
    }
    return $annotated
}

# Changes of the DAC select lines in the Icarus replay, as a list of {time_ns a b} with the
# sign-magnitude codes; a word with an unknown bit gives the code x.
proc replay::read_trace {text} {
    set result {}
    set last -1.0
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\s*(\S+)\s+([01xz]{6})\s+([01xz]{6})\s*$} $line -> time a b] ||
            ![string is double -strict $time]} {
            replay::fail "garbled trace line: $line"
        }
        if {$time < $last} {
            replay::fail "trace goes back in time at $time ns"
        }
        set last $time
        lappend result [list $time [replay::code $a] [replay::code $b]]
    }
    if {[llength $result] == 0} {
        replay::fail "the trace holds no changes"
    }
    return $result
}

# Sign-magnitude code of a word written sign first.
proc replay::code {word} {
    if {![regexp {^[01]+$} $word]} {
        return x
    }
    scan [string range $word 1 end] %b magnitude
    expr {[string index $word 0] eq "1" ? -$magnitude : $magnitude}
}

# Sample times from from_ns to to_ns every step_ns, leaving out those within settle_ns after
# a change of any input.
proc replay::samples {events from_ns to_ns step_ns settle_ns} {
    set changes [lmap event [lrange $events 1 end] {lindex $event 0}]
    set result {}
    set index 0
    set count [expr {int(floor(($to_ns - $from_ns) / $step_ns + 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {double($from_ns) + $k * $step_ns}]
        while {$index < [llength $changes] && [lindex $changes $index] < $t - $settle_ns} {
            incr index
        }
        if {$index < [llength $changes] && [lindex $changes $index] <= $t} {
            continue
        }
        lappend result $t
    }
    return $result
}

# Samples at which the transistors' codes (times in s, as channel::codes gives them) differ
# from the replay's trace, as a list of {time_ns spice_a spice_b trace_a trace_b}. A sample
# before either record starts, or one at an unknown code, fails.
proc replay::code_mismatches {times a b trace samples} {
    if {[llength $times] == 0 || [llength $times] != [llength $a] || [llength $times] != [llength $b]} {
        replay::fail "no transistor codes to compare"
    }
    set result {}
    set spice_index 0
    set trace_index 0
    set spice_last [expr {[llength $times] - 1}]
    set trace_last [expr {[llength $trace] - 1}]
    foreach t $samples {
        set seconds [expr {$t * 1e-9}]
        if {[lindex $times 0] > $seconds || [lindex $trace 0 0] > $t} {
            replay::fail "no code at $t ns"
        }
        while {$spice_index < $spice_last && [lindex $times [expr {$spice_index + 1}]] <= $seconds} {
            incr spice_index
        }
        while {$trace_index < $trace_last && [lindex $trace [expr {$trace_index + 1}] 0] <= $t} {
            incr trace_index
        }
        lassign [lindex $trace $trace_index] -> trace_a trace_b
        if {$trace_a eq "x" || $trace_b eq "x"} {
            replay::fail "the replay's code is unknown at $t ns"
        }
        set spice_a [lindex $a $spice_index]
        set spice_b [lindex $b $spice_index]
        if {$spice_a != $trace_a || $spice_b != $trace_b} {
            lappend result [list $t $spice_a $spice_b $trace_a $trace_b]
        }
    }
    return $result
}
