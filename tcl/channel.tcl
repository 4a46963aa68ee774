# Whole-channel runs for the ring-down and tone benches

namespace eval channel {
    # reset release of the whole channel
    variable release 5e-6
}

# Whole channel at a trim code with the given input sources; returns clock edges. extra holds
# further simulator options, for example a tighter reltol.
proc channel::run {name code input_plus input_minus stop {extra {}}} {
    variable release
    set wave [file join [spice::env SIGNOFF_DIR] $name.wave]
    set lines [spice::preamble]
    lappend lines ".include [file join $spice::root cells channel.spice]"
    lappend lines {*}[fixture::channel $code $input_plus $input_minus $release]
    set bits [file join [spice::env SIGNOFF_DIR] $name.bits]
    set codes {v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)}
    lappend lines [spice::options 20 $extra] {*}[spice::control] \
        "save v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn) $codes" "tran 20n $stop" \
        "wrdata $wave v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)" "wrdata $bits $codes" "quit" ".endc"
    spice::run $name $lines {}
    return [list [fixture::clock_edges $wave] [channel::codes $bits [spice::env SIGNOFF_VDD]]]
}

# Codes a and b that the counter logic drives, from a wrdata file of a0..a5 and b0..b5.
# Returns {times a b}.
proc channel::codes {path vdd} {
    set names {a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5}
    set data [waves::read_wrdata $path $names]
    set threshold [expr {$vdd / 2.0}]
    set result [list [dict get $data time]]
    foreach pair {a b} {
        set columns [lmap bit {0 1 2 3 4 5} {dict get $data $pair$bit}]
        set codes {}
        foreach b0 [lindex $columns 0] b1 [lindex $columns 1] b2 [lindex $columns 2] \
                b3 [lindex $columns 3] b4 [lindex $columns 4] b5 [lindex $columns 5] {
            set code 0
            set weight 1
            foreach level [list $b0 $b1 $b2 $b3 $b4] {
                if {$level > $threshold} {
                    incr code $weight
                }
                set weight [expr {2 * $weight}]
            }
            if {$b5 > $threshold} {
                set code [expr {-$code}]
            }
            lappend codes $code
        }
        lappend result $codes
    }
    return $result
}

# Share of sample times at which a pair's code differs from its continuous state, clamped to
# -31..31, by more than 1.5 counts beyond their median difference. The counters hold the state to
# within one count of a fixed offset, so a larger share means the logic is not counting the rings.
proc channel::code_mismatch {code_times codes sample_times states} {
    if {[llength $sample_times] != [llength $states] || [llength $states] == 0} {
        error "no states to compare"
    }
    if {[llength $code_times] != [llength $codes] || [llength $codes] == 0} {
        error "no codes to compare"
    }
    set differences {}
    set index 0
    set last [expr {[llength $code_times] - 1}]
    foreach t $sample_times x $states {
        while {$index < $last && [lindex $code_times [expr {$index + 1}]] <= $t} {
            incr index
        }
        set clamped [expr {min(31.0, max(-31.0, $x))}]
        lappend differences [expr {[lindex $codes $index] - $clamped}]
    }
    set sorted [lsort -real $differences]
    set median [lindex $sorted [expr {[llength $sorted] / 2}]]
    set bad 0
    foreach difference $differences {
        if {abs($difference - $median) > 1.5} {
            incr bad
        }
    }
    return [expr {100.0 * $bad / [llength $differences]}]
}

# Median time from a rising edge of either ring of a pair to the change of the pair's code that
# follows it, over every change of the code. The floored counts themselves add no delay, since
# the mean of a floored phase is the phase less half a count at every instant.
proc channel::latency {code_times codes plus_edges minus_edges} {
    set edges [lsort -real [concat $plus_edges $minus_edges]]
    if {[llength $edges] == 0} {
        error "no ring edges"
    }
    set latencies {}
    set previous [lindex $codes 0]
    foreach t [lrange $code_times 1 end] code [lrange $codes 1 end] {
        if {$code != $previous} {
            set index [lsearch -sorted -real -bisect $edges $t]
            if {$index >= 0} {
                lappend latencies [expr {$t - [lindex $edges $index]}]
            }
        }
        set previous $code
    }
    if {[llength $latencies] == 0} {
        error "the code never changes after a ring edge"
    }
    lindex [lsort -real $latencies] [expr {[llength $latencies] / 2}]
}

# Print the code mismatch of both pairs and say whether the run counted.
proc channel::check_codes {codes times xa xb} {
    lassign $codes code_times a b
    set worst 0.0
    foreach name {a b} values [list $a $b] states [list $xa $xb] {
        set share [channel::code_mismatch $code_times $values $times $states]
        spice::report code_mismatch_${name}_pct $share
        set worst [expr {max($worst, $share)}]
    }
    return [expr {$worst <= 5.0}]
}

# Continuous states of both pairs on a grid, zero at the counters' release a few ring periods
# after rst_n rises. Returns {times xa xb}.
proc channel::states {edges start stop step} {
    variable release
    set origin [expr {$release + 3e-6}]
    set times [phase::grid $start $stop $step]
    set result [list $times]
    foreach {plus minus} {ap an bp bn} {
        set zero [lindex [phase::difference [dict get $edges $plus] [dict get $edges $minus] [list $origin]] 0]
        set difference [phase::difference [dict get $edges $plus] [dict get $edges $minus] $times]
        lappend result [lmap x $difference {expr {$x - $zero}}]
    }
    return $result
}

# Largest and smallest state; a state that reaches the clamp stops the bench after printing.
proc channel::check_range {xa xb} {
    set clamped 0
    foreach name {a b} values [list $xa $xb] {
        set high [tcl::mathfunc::max {*}$values]
        set low [tcl::mathfunc::min {*}$values]
        spice::report code_${name}_max $high
        spice::report code_${name}_min $low
        if {$high >= 30.5 || $low <= -31.5} {
            set clamped 1
        }
    }
    return $clamped
}

# A copy of a subcircuit's text in which every instance whose first node is the given supply
# takes it through a meter of its own (Vm_<instance>, 0 V), so that a run can split the supply
# current by block. Returns {text instances}, the instances in their order in the text.
proc channel::metered {text supply} {
    set lines [split $text \n]
    set ends [lsearch -regexp $lines {(?i)^\.ends\M}]
    if {$ends < 0} {
        error "no .ends in the subcircuit"
    }
    set instances {}
    set result {}
    foreach line [lrange $lines 0 [expr {$ends - 1}]] {
        if {[regexp {^([Xx]\S*)\s+(\S+)(.*)$} $line -> name node rest] && $node eq $supply} {
            set line "$name ${supply}_$name$rest"
            lappend instances $name
        }
        lappend result $line
    }
    if {[llength $instances] == 0} {
        error "no instance takes $supply first"
    }
    foreach name $instances {
        lappend result "Vm_$name $supply ${supply}_$name 0"
    }
    return [list [join [concat $result [lrange $lines $ends end]] \n] $instances]
}
