# Ring-down of the whole channel after an input step, octave setting 1, at the model's trim code
set here [file dirname [info script]]
foreach part {measure fixture channel model} {
    source [file join $here .. tcl $part.tcl]
}

# The step and the record are the model's own ring-down's. 120 mV keeps both states inside
# +-20 counts at the worst corner.
set step_v $model::step_v
set step_at $model::step_at
set record $model::record
# At ngspice's default reltol of 1e-3 the solver's own error pulls the halves of a pair together
# and reads the slow centre 1.6% low, where the model's agreement has the least margin, so slow
# devices run at 1e-4, which costs about four times the CPU time a microsecond. At tt and fast the 1e-3 runs
# agree with the model within 2%, and 1e-4 there would take CI past its time.
set tolerance [expr {[spice::env SIGNOFF_PROCESS] eq "ss" ? "reltol=1e-4" : ""}]

set picked [model::pick [model::compile]]
set code [dict get $picked code]

set rise [expr {$step_at + 1e-6}]
set high [expr {0.6 + $step_v / 2}]
set low [expr {0.6 - $step_v / 2}]
set stop [expr {$step_at + $record}]
lassign [channel::run ringdown $code [list "pwl(0 0.6 $step_at 0.6 $rise $high)"] \
               [list "pwl(0 0.6 $step_at 0.6 $rise $low)"] $stop $tolerance] edges codes

lassign [channel::states $edges [expr {$step_at + 2e-6}] [expr {$stop - 2e-6}] 1e-6] times xa xb
set result [fit::ringdown $times $xa]
set centre [dict get $result centre_hz]
set model_centre [dict get $picked centre_hz]

spice::report trim_code_first [dict get $picked first_code]
spice::report trim_code $code
spice::report model_khz [expr {$model_centre / 1e3}]
spice::report model_q [dict get $picked q]
# the loop delay of this run, one code latency of each pair, which the model leaves out
lassign $codes code_times code_a code_b
set delay [expr {[channel::latency $code_times $code_a [dict get $edges ap] [dict get $edges an]] +
                 [channel::latency $code_times $code_b [dict get $edges bp] [dict get $edges bn]]}]
spice::report loop_delay_ns [expr {$delay * 1e9}]
spice::report model_error_pct [expr {100.0 * abs($model_centre - $centre) / $centre}]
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
