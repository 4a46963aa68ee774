# Trim search over block runs, and whole-channel runs, for the ring-down and tone benches

namespace eval channel {
    # code steps of the search and their windows
    variable step 8
    variable segment 12e-6
    variable settle 5e-6
    # reset release of the whole channel
    variable release 5e-6
}

# Predicted centre and Q at a trim code from one VCO fixture run: DACs BA and AB step by
# +-step codes together (each feeds its own pair), then DAC AA alone. The counters are held in
# reset here.
proc channel::predict_at {code} {
    variable step
    variable segment
    variable settle
    set minus [expr {-$step}]
    set segments [list [list 0 0 $step $step] [list $segment 0 $minus $minus] \
                      [list [expr {2 * $segment}] $step 0 0] [list [expr {3 * $segment}] $minus 0 0]]
    set stop [expr {4 * $segment}]
    set wave [file join [spice::env SIGNOFF_DIR] search_$code.wave]
    set lines [spice::preamble]
    lappend lines {*}[fixture::vco $code $segments]
    lappend lines [spice::options] ".control" "set num_threads=1" \
        "save v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)" "tran 20n $stop" \
        "wrdata $wave v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)" "quit" ".endc"
    spice::run search_$code $lines {}
    set edges [fixture::clock_edges $wave]
    set f {}
    for {set index 0} {$index < 4} {incr index} {
        set start [expr {$index * $segment + $settle}]
        lappend f [fixture::frequencies $edges $start [expr {($index + 1) * $segment}]]
    }
    lassign $f high low damp_high damp_low
    set gain_ba [trim::step_gain [dict get $low ap] [dict get $high ap] \
                     [dict get $low an] [dict get $high an] $minus $step -1]
    set gain_ab [trim::step_gain [dict get $low bp] [dict get $high bp] \
                     [dict get $low bn] [dict get $high bn] $minus $step 1]
    set gain_aa [trim::step_gain [dict get $damp_low ap] [dict get $damp_high ap] \
                     [dict get $damp_low an] [dict get $damp_high an] $minus $step -1]
    set result [trim::predict $gain_ba $gain_ab $gain_aa]
    dict set result gains [list $gain_ba $gain_ab $gain_aa]
    return $result
}

# Search: predict at code 8, pick, predict again at the pick and pick once more.
proc channel::search {} {
    set first [channel::predict_at 8]
    set code [trim::pick [dict get $first centre_hz] 8]
    if {$code == 8} {
        set second $first
    } else {
        set second [channel::predict_at $code]
    }
    set final [trim::pick [dict get $second centre_hz] $code]
    if {$final == $code} {
        set predicted $second
    } else {
        set predicted [channel::predict_at $final]
    }
    return [dict create first_code $code code $final predicted $predicted at_8 $first]
}

# Whole channel at a trim code with the given input sources; returns clock edges.
proc channel::run {name code input_plus input_minus stop} {
    variable release
    set wave [file join [spice::env SIGNOFF_DIR] $name.wave]
    set lines [spice::preamble]
    lappend lines ".include [file join $spice::root cells channel.spice]"
    lappend lines {*}[fixture::channel $code $input_plus $input_minus $release]
    lappend lines [spice::options] ".control" "set num_threads=1" \
        "save v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)" "tran 20n $stop" \
        "wrdata $wave v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)" "quit" ".endc"
    spice::run $name $lines {}
    return [fixture::clock_edges $wave]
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
