# Ring phase from edge times

namespace eval phase {}

# Rising crossings of a sampled waveform through a threshold, linearly interpolated.
proc phase::rising_edges {time values threshold} {
    set count [llength $time]
    if {$count != [llength $values]} {
        error "time and value lists differ in length"
    }
    set edges {}
    set previous_time [lindex $time 0]
    set previous_value [lindex $values 0]
    for {set i 1} {$i < $count} {incr i} {
        set t [lindex $time $i]
        set v [lindex $values $i]
        if {$previous_value < $threshold && $v >= $threshold} {
            set fraction [expr {($threshold - $previous_value) / double($v - $previous_value)}]
            lappend edges [expr {$previous_time + $fraction * ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $edges
}

# Continuous phase in cycles at each sample time: the edge count plus the fraction of the
# current period. Times outside the first and last edge are an error.
proc phase::at_times {edges times} {
    set edge_count [llength $edges]
    if {$edge_count < 2} {
        error "fewer than two edges"
    }
    set result {}
    set k 0
    foreach t $times {
        if {$t < [lindex $edges 0] || $t > [lindex $edges end]} {
            error "time $t lies outside the edges"
        }
        while {$k < $edge_count - 2 && [lindex $edges [expr {$k + 1}]] <= $t} {
            incr k
        }
        set start [lindex $edges $k]
        set stop [lindex $edges [expr {$k + 1}]]
        lappend result [expr {$k + ($t - $start) / ($stop - $start)}]
    }
    return $result
}

# Uniform grid from start to stop in steps.
proc phase::grid {start stop step} {
    if {$step <= 0 || $stop <= $start} {
        error "empty grid"
    }
    set times {}
    set count [expr {int(floor(($stop - $start) / $step + 1e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$start + $i * $step}]
    }
    return $times
}

# Phase difference (plus ring minus minus ring) in cycles on the given grid.
proc phase::difference {edges_plus edges_minus times} {
    set plus [phase::at_times $edges_plus $times]
    set minus [phase::at_times $edges_minus $times]
    set result {}
    foreach p $plus m $minus {
        lappend result [expr {$p - $m}]
    }
    return $result
}

# Mean frequency over the edges at or after a time.
proc phase::frequency {edges {after 0.0}} {
    set kept {}
    foreach t $edges {
        if {$t >= $after} {
            lappend kept $t
        }
    }
    if {[llength $kept] < 3} {
        error "fewer than three edges after $after s"
    }
    return [expr {([llength $kept] - 1) / ([lindex $kept end] - [lindex $kept 0])}]
}

# Beat frequency of two rings (plus minus minus, Hz) between two times: the least-squares slope
# of their phase difference on a 50 ns grid, which resolves a few hertz over tens of
# microseconds, where counting edges cannot.
proc phase::beat {edges_plus edges_minus start stop} {
    set times [phase::grid $start $stop 50e-9]
    set difference [phase::difference $edges_plus $edges_minus $times]
    set ones [lmap t $times {expr {1.0}}]
    lassign [fit::linear [list $ones $times] $difference] coefficients
    return [lindex $coefficients 1]
}

# Full-swing edges of a sampled clock between two levels, as {rise|fall time duration}: time is
# the crossing of the far level and duration the time since the last crossing of the near level,
# both linearly interpolated. An excursion that turns back before the far level is no edge.
proc phase::transitions {time values low high} {
    set count [llength $time]
    if {$count != [llength $values]} {
        error "time and value lists differ in length"
    }
    if {!($low < $high)} {
        error "low level $low is not below high level $high"
    }
    set result {}
    set rise_start {}
    set fall_start {}
    set previous_time [lindex $time 0]
    set previous_value [lindex $values 0]
    for {set i 1} {$i < $count} {incr i} {
        set t [lindex $time $i]
        set v [lindex $values $i]
        if {$v != $previous_value} {
            set slope [expr {($t - $previous_time) / double($v - $previous_value)}]
        }

        # rising
        if {$previous_value < $low && $v >= $low} {
            set rise_start [expr {$previous_time + ($low - $previous_value) * $slope}]
        }
        if {$previous_value < $high && $v >= $high} {
            set crossing [expr {$previous_time + ($high - $previous_value) * $slope}]
            if {$rise_start ne ""} {
                lappend result [list rise $crossing [expr {$crossing - $rise_start}]]
            }
            set rise_start {}
            set fall_start {}
        }

        # falling
        if {$previous_value > $high && $v <= $high} {
            set fall_start [expr {$previous_time + ($high - $previous_value) * $slope}]
        }
        if {$previous_value > $low && $v <= $low} {
            set crossing [expr {$previous_time + ($low - $previous_value) * $slope}]
            if {$fall_start ne ""} {
                lappend result [list fall $crossing [expr {$crossing - $fall_start}]]
            }
            set fall_start {}
            set rise_start {}
        }

        set previous_time $t
        set previous_value $v
    }
    return $result
}
