# Tests of the measurement procedures
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl measure.tcl]

set pi [expr {acos(-1.0)}]
set cases [file join [file dirname [info script]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Square-ish clock of frequency f sampled every step, rising at phase offset.
proc clock_wave {frequency duration step {offset 0.0}} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $duration} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {sin(2.0 * $::pi * ($frequency * $t - $offset)) > 0 ? 1.6 : 0.0}]
    }
    list $times $values
}

# edges
test edges-1 {rising crossings of a sine land on the known times} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 3500} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {0.8 + 0.8 * sin(2.0 * $pi * 1e6 * $t)}]
    }
    set edges [phase::rising_edges $times $values 0.8]
    list [llength $edges] [near [lindex $edges 0] 1e-6 1e-3] [near [lindex $edges 2] 3e-6 1e-3]
} -result {3 1 1}

test edges-2 {a falling crossing is not an edge} -body {
    phase::rising_edges {0 1 2 3} {1.6 1.6 0 0} 0.8
} -result {}

test edges-3 {interpolated edge time} -body {
    set edges [phase::rising_edges {0 1 2} {0.0 0.4 1.2} 0.8]
    near [lindex $edges 0] 1.5 1e-9
} -result 1

test edges-4 {uneven lists fail} -body {
    phase::rising_edges {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*differ in length*}

# phase
test phase-1 {phase of a steady ring grows at its frequency} -body {
    set edges {}
    for {set k 0} {$k < 101} {incr k} {
        lappend edges [expr {$k * 1e-6}]
    }
    set phases [phase::at_times $edges {10.25e-6 50.5e-6}]
    list [near [lindex $phases 0] 10.25 1e-9] [near [lindex $phases 1] 50.5 1e-9]
} -result {1 1}

test phase-2 {difference of a faster plus ring is positive and grows at the frequency difference} -body {
    lassign [clock_wave 1.02e6 200e-6 2e-9] times plus
    lassign [clock_wave 0.98e6 200e-6 2e-9 0.3] times minus
    set grid [phase::grid 10e-6 190e-6 1e-6]
    set difference [phase::difference [phase::rising_edges $times $plus 0.8] \
                        [phase::rising_edges $times $minus 0.8] $grid]
    set slope [expr {([lindex $difference end] - [lindex $difference 0]) / 180e-6}]
    near $slope 0.04e6 0.01
} -result 1

test phase-3 {swapped rings give the opposite sign} -body {
    lassign [clock_wave 1.02e6 100e-6 2e-9] times plus
    lassign [clock_wave 0.98e6 100e-6 2e-9] times minus
    set grid [phase::grid 10e-6 90e-6 1e-6]
    set difference [phase::difference [phase::rising_edges $times $minus 0.8] \
                        [phase::rising_edges $times $plus 0.8] $grid]
    expr {[lindex $difference end] < [lindex $difference 0]}
} -result 1

test phase-4 {a time before the first edge fails} -body {
    phase::at_times {1 2 3} {0.5}
} -returnCodes error -match glob -result {*outside the edges*}

test phase-5 {frequency from edges} -body {
    near [phase::frequency {0 1e-6 2e-6 3e-6 4e-6} 1.5e-6] 1e6 1e-9
} -result 1

test phase-6 {too few edges fail} -body {
    phase::frequency {0 1e-6} 0
} -returnCodes error -match glob -result {*fewer than three*}

test phase-7 {beat of two edge trains, in both orders} -body {
    set fast [lmap i [phase::grid 0 80 1] {expr {$i / 1.0003e6}}]
    set slow [lmap i [phase::grid 0 80 1] {expr {$i / 1.0e6 + 0.3e-6}}]
    list [near [phase::beat $fast $slow 5e-6 75e-6] 300.0 2.0] \
        [near [phase::beat $slow $fast 5e-6 75e-6] -300.0 2.0]
} -result {1 1}

test phase-8 {a beat window past the last edge fails} -body {
    set edges [lmap i [phase::grid 0 10 1] {expr {$i * 1e-6}}]
    phase::beat $edges $edges 1e-6 20e-6
} -returnCodes error -match glob -result {*outside the edges*}

# ring-down fit
proc ringdown_record {centre q amplitude offset {ripple 0.0} {length 600}} {
    set omega0 [expr {2.0 * $::pi * $centre}]
    set alpha [expr {$omega0 / (2.0 * $q)}]
    set omega [expr {sqrt($omega0 ** 2 - $alpha ** 2)}]
    set times {}
    set values {}
    for {set i 0} {$i <= $length} {incr i} {
        set t [expr {$i * 1e-6}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * exp(-$alpha * $t) * sin($omega * $t)
                              + $ripple * sin(2.0 * $::pi * 1e5 * $t)}]
    }
    list $times $values
}

test ringdown-1 {centre and Q of a known ring-down} -body {
    lassign [ringdown_record 4000 3 12 2.5] times values
    set result [fit::ringdown $times $values]
    list [near [dict get $result centre_hz] 4000 0.002] [near [dict get $result q] 3 0.01] \
        [near [dict get $result offset] 2.5 0.01]
} -result {1 1 1}

test ringdown-2 {a lower, broader ring-down with ripple} -body {
    lassign [ringdown_record 3800 2.2 8 -1 0.2] times values
    set result [fit::ringdown $times $values]
    list [near [dict get $result centre_hz] 3800 0.005] [near [dict get $result q] 2.2 0.03]
} -result {1 1}

test ringdown-5 {the bench's record of 0.88 periods, starting 2 us after the step} -body {
    lassign [ringdown_record 4100 3.4 15 0.3 0.0 218] times values
    set result [fit::ringdown [lrange $times 2 end] [lrange $values 2 end]]
    list [near [dict get $result centre_hz] 4100 0.002] [near [dict get $result q] 3.4 0.01]
} -result {1 1}

test ringdown-3 {a short record fails} -body {
    fit::ringdown {0 1 2} {0 1 0}
} -returnCodes error -match glob -result {*too short*}

test ringdown-4 {a flat record fails} -body {
    set times {}
    set values {}
    for {set i 0} {$i < 100} {incr i} {
        lappend times [expr {$i * 1e-6}]
        lappend values [expr {$i * 0.01}]
    }
    fit::ringdown $times $values
} -returnCodes error -match glob -result {*crossings*}

# tone fit
proc tone_record {a1 a2 transient} {
    set times {}
    set values {}
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * 1e-6}]
        lappend times $t
        lappend values [expr {1.5 + 200.0 * $t + $a1 * sin(2.0 * $::pi * 4000 * $t + 0.3)
                              + $a2 * cos(2.0 * $::pi * 40000 * $t - 1.1)
                              + $transient * exp(-4000.0 * $t) * cos(2.0 * $::pi * 3900 * $t)}]
    }
    list $times $values
}

test tones-1 {amplitudes of two tones with a decaying transient, fitted free} -body {
    lassign [tone_record 10 0.3 4] times values
    set result [fit::tones $times $values {4000 40000} 1]
    lassign [dict get $result amplitudes] first second
    lassign [dict get $result mode] alpha omega
    list [near $first 10 0.01] [near $second 0.3 0.02] [near $alpha 4000 0.05] \
        [near $omega [expr {2 * $pi * 3900}] 0.02] [near [dict get $result mode_amplitude] 4 0.05]
} -result {1 1 1 1 1}

test tones-2 {amplitudes follow their frequencies in either order} -body {
    lassign [tone_record 0.5 7 0] times values
    set result [fit::tones $times $values {40000 4000}]
    lassign [dict get $result amplitudes] first second
    list [near $first 7 0.01] [near $second 0.5 0.01] [dict get $result mode_amplitude]
} -result {1 1 0.0}

test tones-4 {the bench's window of two centre periods from 0.75 ms, a mode off the centre} -body {
    # Q 3.4 at 4.1 kHz has fallen to 0.6 counts by the window; the tones are 10 and 0.33 counts.
    set times {}
    set values {}
    set alpha [expr {2 * $pi * 4100 / 6.8}]
    for {set i 0} {$i <= 500} {incr i} {
        set t [expr {762e-6 + $i * 1e-6}]
        lappend times $t
        lappend values [expr {1.5 + 200.0 * $t + 10 * sin(2.0 * $pi * 4000 * $t + 0.3)
                              + 0.33 * cos(2.0 * $pi * 40000 * $t - 1.1)
                              + 60 * exp(-$alpha * $t) * cos(2.0 * $pi * 4090 * $t + 0.7)}]
    }
    set result [fit::tones $times $values {4000 40000} 1]
    lassign [dict get $result amplitudes] first second
    list [near $first 10 0.01] [near $second 0.33 0.01] \
        [near [dict get $result mode_amplitude] [expr {60 * exp(-$alpha * 762e-6)}] 0.1]
} -result {1 1 1}

test tones-5 {the tone amplitudes of the same window without a fitted mode are off} -body {
    # Guards the mode: left out, its 0.6 counts land on the 4 kHz tone.
    set times {}
    set values {}
    set alpha [expr {2 * $pi * 4100 / 6.8}]
    for {set i 0} {$i <= 500} {incr i} {
        set t [expr {762e-6 + $i * 1e-6}]
        lappend times $t
        lappend values [expr {10 * sin(2.0 * $pi * 4000 * $t + 0.3)
                              + 60 * exp(-$alpha * $t) * cos(2.0 * $pi * 4090 * $t + 0.7)}]
    }
    set result [fit::tones $times $values {4000 40000}]
    near [lindex [dict get $result amplitudes] 0] 10 0.01
} -result 0

test tones-3 {no frequency fails} -body {
    lassign [tone_record 1 1 0] times values
    fit::tones $times $values {}
} -returnCodes error -match glob -result {*no tone*}

# trim choice
test trim-1 {centre and Q from step gains} -body {
    # dBA = dAB = pi * 4000 gives 4 kHz; dAA a third of that gives Q = 3.
    set gain [expr {$pi * 4000}]
    set result [trim::predict $gain $gain [expr {$gain / 3.0}]]
    list [near [dict get $result centre_hz] 4000 1e-9] [near [dict get $result q] 3 1e-9]
} -result {1 1}

test trim-2 {unequal gains enter as a geometric mean, in either order} -body {
    set first [trim::predict 10000 20000 5000]
    set second [trim::predict 20000 10000 5000]
    list [near [dict get $first centre_hz] [expr {sqrt(2e8) / $pi}] 1e-9] \
        [near [dict get $second centre_hz] [dict get $first centre_hz] 1e-12]
} -result {1 1}

test trim-3 {step gain of a DAC that slows the plus ring} -body {
    # plus ring falls 80 Hz, minus ring rises 80 Hz, over 16 codes: 5 Hz per code
    trim::step_gain 1000040 999960 999960 1000040 -8 8 -1
} -result 5.0

test trim-4 {a step gain of the wrong sign fails} -body {
    trim::step_gain 1000040 999960 999960 1000040 -8 8 1
} -returnCodes error -match glob -result {*wrong way*}

test trim-5 {code pick} -body {
    list [trim::pick 4000 8] [trim::pick 5000 8] [trim::pick 3300 8] [trim::pick 2000 8] [trim::pick 4000 3]
} -result {8 2 14 15 3}

test trim-6 {trim bits} -body {
    list [trim::bits 5] [trim::bits 8]
} -result {{1 0 1 0} {0 0 0 1}}

test trim-7 {a code out of range fails} -body {
    trim::bits 16
} -returnCodes error -match glob -result {*out of range*}

test trim-9 {a loop delay raises Q by w0 delay in 1/Q and leaves the centre} -body {
    set gain [expr {$pi * 4000}]
    set result [trim::predict $gain $gain [expr {$gain / 3.0}] 1e-6]
    set expected [expr {1.0 / (1.0 / 3 - 2 * $pi * 4000 * 1e-6)}]
    list [near [dict get $result q] $expected 1e-9] [near [dict get $result q_ideal] 3 1e-9] \
        [near [dict get $result centre_hz] 4000 1e-9] [expr {$expected > 3.2 && $expected < 3.3}]
} -result {1 1 1 1}

test trim-10 {a negative loop delay fails} -body {
    set gain [expr {$pi * 4000}]
    trim::predict $gain $gain [expr {$gain / 3.0}] -1e-6
} -returnCodes error -match glob -result {*negative*}

test trim-8 {a non-positive gain fails} -body {
    trim::predict 1 0 1
} -returnCodes error -match glob -result {*positive*}

# waveform files
test waves-1 {a wrdata file reads into named vectors} -body {
    set data [waves::read_wrdata [file join $cases wrdata_good.txt] {a b}]
    list [lmap t [dict get $data time] {expr {$t * 1e9}}] [dict get $data b]
} -result {{0.0 1.0 2.0} {0.5 0.6 0.7}}

test waves-2 {a missing file fails} -body {
    waves::read_wrdata [file join $cases no_such_file.txt] {a}
} -returnCodes error -match glob -result {*missing*}

test waves-3 {a garbled line fails} -body {
    waves::read_wrdata [file join $cases wrdata_garbled.txt] {a b}
} -returnCodes error -match glob -result {*not a number*}

test waves-4 {a short line fails} -body {
    waves::read_wrdata [file join $cases wrdata_short.txt] {a b}
} -returnCodes error -match glob -result {*expected 4 columns*}

# ngspice logs
test log-1 {figures are read from FIG lines} -body {
    spice::parse "FIG rest 1.5e6\nsome other line\nFIG gain 2\n" log
} -result {rest 1.5e6 gain 2}

test log-2 {an error in the log fails} -body {
    spice::parse "FIG rest 1.5e6\nError: no such vector v(x)\n" log
} -returnCodes error -match glob -result {*reports a failure*}

test log-3 {a figure that is not a number fails} -body {
    spice::parse "FIG rest nan\n" log
} -returnCodes error -match glob -result {*not a number*}

test log-5 {a co-simulator's time reversal under a nanosecond passes, even inside another line} -body {
    spice::parse "FIG rest 2\nMessage: XSPICE time is behind Error: time reversal (0.000211348103->0.0002113470952) in Icarus Shim VPI!\nvtime:\n" log
} -result {rest 2}

test log-6 {a time reversal of 20 ns fails} -body {
    spice::parse "FIG rest 2\nError: time reversal (0.00021136->0.00021134) in Icarus Shim VPI!\n" log
} -returnCodes error -match glob -result {*time reversal*}

test log-7 {another error beside a small reversal still fails} -body {
    spice::parse "Error: time reversal (2.0e-6->1.9999e-6) in Icarus Shim VPI!\nError: unknown subckt\n" log
} -returnCodes error -match glob -result {*unknown subckt*}

test log-8 {the analysis CPU time is read as cpu_s} -body {
    spice::parse "FIG rest 2\nTotal analysis time (seconds) = 12.5 \n" log
} -result {rest 2 cpu_s 12.5}

test log-9 {a garbled CPU time fails} -body {
    spice::parse "Total analysis time (seconds) = 1.2.5\n" log
} -returnCodes error -match glob -result {*cpu_s is not a number*}

test log-10 {a deck without quit is refused before it runs} -body {
    spice::run nodeck {".control" "tran 1n 1u" ".endc"} {}
} -returnCodes error -match glob -result {*no quit*}

test log-4 {a timestep failure fails} -body {
    spice::parse "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n" log
} -returnCodes error -match glob -result {*reports a failure*}

cleanupTests
