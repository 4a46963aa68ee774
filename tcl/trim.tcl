# Trim choice from block runs, by the biquad's equations

namespace eval trim {
    variable pi [expr {acos(-1.0)}]
    variable target_hz 4000.0
}

# Ring gain per DAC code step, in Hz per code, from the frequencies of one ring pair at a
# negative and a positive code of the DAC that feeds it. sign is +1 when a positive code
# speeds the plus ring (DAC AB into pair B) and -1 when it slows it (DAC BA and AA into pair A).
proc trim::step_gain {plus_low plus_high minus_low minus_high code_low code_high sign} {
    set span [expr {double($code_high - $code_low)}]
    if {$span <= 0} {
        error "code step must rise"
    }
    set plus [expr {($plus_high - $plus_low) / $span}]
    set minus [expr {($minus_high - $minus_low) / $span}]
    set gain [expr {$sign * ($plus - $minus) / 2.0}]
    if {$gain <= 0} {
        error "DAC step moves the pair the wrong way"
    }
    return $gain
}

# Centre and Q of the biquad
#   dxA/dt = -2 dAA xA - 2 dBA xB,  dxB/dt = 2 dAB xA
# where each d is a ring pair's frequency change per code of the DAC that feeds it. A code lags
# its pair's phase difference, and delay is the sum of both lags around the loop; it takes
# w0 delay from 1/Q. q_ideal is the Q without it.
proc trim::predict {gain_ba gain_ab gain_aa {delay 0.0}} {
    variable pi
    foreach gain [list $gain_ba $gain_ab $gain_aa] {
        if {![string is double -strict $gain] || $gain <= 0} {
            error "step gain must be positive: $gain"
        }
    }
    if {![string is double -strict $delay] || $delay < 0} {
        error "loop delay must not be negative: $delay"
    }
    set product [expr {sqrt($gain_ba * $gain_ab)}]
    set q_ideal [expr {$product / $gain_aa}]
    set damping [expr {1.0 / $q_ideal - 2.0 * $product * $delay}]
    if {$damping <= 0} {
        error "loop delay of $delay s leaves the filter undamped"
    }
    return [dict create centre_hz [expr {$product / $pi}] q [expr {1.0 / $damping}] \
                q_ideal $q_ideal delay $delay]
}

# Every bias current scales by (20 + code)/28 and the centre with it.
proc trim::scale {code} {
    expr {(20.0 + $code) / 28.0}
}

# The code whose predicted centre lies nearest the target, from a centre measured at code.
proc trim::pick {centre_hz code} {
    variable target_hz
    if {$centre_hz <= 0} {
        error "centre must be positive"
    }
    set best 0
    set best_error 1e300
    for {set candidate 0} {$candidate < 16} {incr candidate} {
        set predicted [expr {$centre_hz * [trim::scale $candidate] / [trim::scale $code]}]
        set error [expr {abs(log($predicted / $target_hz))}]
        if {$error < $best_error} {
            set best_error $error
            set best $candidate
        }
    }
    return $best
}

# Trim pins for a code, trim0 first.
proc trim::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code out of range: $code"
    }
    lmap bit {0 1 2 3} {expr {($code >> $bit) & 1}}
}
