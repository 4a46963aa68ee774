# Ring-down of the whole channel after an input step, octave setting 1, searched trim code
set here [file dirname [info script]]
foreach part {measure fixture channel} {
    source [file join $here .. tcl $part.tcl]
}

# 120 mV keeps both states inside +-20 counts at the worst corner.
set step_v 0.12
set step_at 12e-6
# 0.88 periods of the centre, which still give the fit's first guess two crossings of the mean;
# with Q = 3 the envelope falls to about 0.4 over it
set record 220e-6

set search [channel::search]
set code [dict get $search code]
set predicted [dict get $search predicted]

set rise [expr {$step_at + 1e-6}]
set high [expr {0.6 + $step_v / 2}]
set low [expr {0.6 - $step_v / 2}]
set stop [expr {$step_at + $record}]
lassign [channel::run ringdown $code [list "pwl(0 0.6 $step_at 0.6 $rise $high)"] \
               [list "pwl(0 0.6 $step_at 0.6 $rise $low)"] $stop] edges codes

lassign [channel::states $edges [expr {$step_at + 2e-6}] [expr {$stop - 2e-6}] 1e-6] times xa xb
set result [fit::ringdown $times $xa]
set centre [dict get $result centre_hz]
set prediction [dict get $predicted centre_hz]

spice::report trim_code_first [dict get $search first_code]
spice::report trim_code $code
spice::report predicted_khz [expr {$prediction / 1e3}]
spice::report predicted_q [dict get $predicted q]
spice::report prediction_error_pct [expr {100.0 * abs($prediction - $centre) / $centre}]
spice::report fit_rms_counts [dict get $result rms]
spice::report amplitude_counts [dict get $result amplitude]
set clamped [channel::check_range $xa $xb]
set counted [channel::check_codes $codes $times $xa $xb]
spice::report centre_khz [expr {$centre / 1e3}]
spice::report q [dict get $result q]
if {$clamped} {
    puts stderr "a state reached the clamp: the step is too large for this corner"
    exit 1
}
if {!$counted} {
    puts stderr "the counter codes do not follow the rings' phase difference"
    exit 1
}
