# Burst at ten times full scale on the whole channel, octave setting 1, against the model
set here [file dirname [info script]]
foreach part {measure fixture channel model} {
    source [file join $here .. tcl $part.tcl]
}

set full_scale 0.1
set burst_amplitude [expr {10.0 * $full_scale}]
set start 12e-6
# The model bench holds its burst for 2 ms at octave setting 8, which is 250 us of the loop's
# own time at setting 1. A full-scale tone follows for as long again.
set burst_until [expr {$start + 250e-6}]
set stop [expr {$burst_until + 250e-6}]
# points a period of the sampled input
set points 128

set vvp [model::compile]
set picked [model::pick $vvp]
set code [dict get $picked code]
set frequency [dict get $picked centre_hz]

# Differential input v(t) split between the two pins around 0.6 V, as PWL sources.
proc input_pwl {sign} {
    global full_scale burst_amplitude start burst_until stop points frequency
    set pi [expr {acos(-1.0)}]
    set step [expr {1.0 / ($points * $frequency)}]
    set values [list 0 0.6 $start 0.6]
    for {set t [expr {$start + $step}]} {$t <= $stop} {set t [expr {$t + $step}]} {
        set amplitude [expr {$t < $burst_until ? $burst_amplitude : $full_scale}]
        set v [expr {$amplitude * sin(2.0 * $pi * $frequency * ($t - $start))}]
        lappend values [format %.9g $t] [format %.6f [expr {0.6 + $sign * $v / 2.0}]]
    }
    return "pwl([join $values { }])"
}

# Largest |xA| and |xB| up to a time, and the last time after it at which either state sat at
# the clamp.
proc extremes {times xa xb until} {
    set largest_a 0.0
    set largest_b 0.0
    set last $until
    foreach t $times a $xa b $xb {
        if {$t <= $until} {
            set largest_a [expr {max($largest_a, abs($a))}]
            set largest_b [expr {max($largest_b, abs($b))}]
        }
        if {abs($a) >= 30.5 || abs($b) >= 30.5} {
            set last [expr {max($last, $t)}]
        }
    }
    return [list $largest_a $largest_b [expr {($last - $until) * 1e6}]]
}

# model
lassign [model::run $vvp [dict get $picked plusargs] burst_model [dict create \
    stop $stop octave 0 kind tone amplitude $full_scale frequency $frequency start $start \
    burst_amplitude $burst_amplitude burst_until $burst_until sample 1e-6]] record
set data [model::read_record $record]
lassign [extremes [dict get $data time] [dict get $data xa] [dict get $data xb] $burst_until] \
    model_a model_b model_clamp_us

# transistors
lassign [channel::run burst $code [list [input_pwl 1]] [list [input_pwl -1]] $stop] edges codes
lassign [channel::states $edges [expr {$start + 2e-6}] [expr {$stop - 2e-6}] 1e-6] times xa xb
lassign [extremes $times $xa $xb $burst_until] channel_a channel_b channel_clamp_us

spice::report trim_code $code
spice::report model_khz [expr {$frequency / 1e3}]
spice::report model_largest_a_counts $model_a
spice::report model_largest_b_counts $model_b
spice::report model_clamp_after_us $model_clamp_us
spice::report largest_a_counts $channel_a
spice::report largest_b_counts $channel_b
spice::report clamp_after_us $channel_clamp_us
spice::report largest_a_error_counts [expr {$channel_a - $model_a}]
spice::report largest_b_error_counts [expr {$channel_b - $model_b}]
if {![channel::check_codes $codes $times $xa $xb]} {
    puts stderr "the counter codes do not follow the rings' phase difference"
    exit 1
}
