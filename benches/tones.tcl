# Selectivity of the whole channel: 4 kHz and 40 kHz at half scale each, octave setting 1
set here [file dirname [info script]]
foreach part {measure fixture channel model} {
    source [file join $here .. tcl $part.tcl]
}

set centre 4000.0
set far 40000.0
# half of the 100 mV full scale each, split between the two inputs
set amplitude 0.025
# The filter's own mode decays with 2Q/w0, about 240 us. The fit takes that mode beside the two
# tones, so one such time constant of settling ahead of a window of two centre periods is enough.
set start 12e-6
set fit_from [expr {$start + 250e-6}]
set stop [expr {$fit_from + 2.0 / $centre + 2e-6}]

set picked [model::pick [model::compile]]
set code [dict get $picked code]

lassign [channel::run tones $code \
               [list "sin(0.6 $amplitude $centre $start)" "sin(0 $amplitude $far $start)"] \
               [list "sin(0.6 -$amplitude $centre $start)" "sin(0 -$amplitude $far $start)"] $stop] \
    edges codes

lassign [channel::states $edges $fit_from [expr {$stop - 2e-6}] 1e-6] times xa xb
set result [fit::tones $times $xa [list $centre $far] 1]
lassign [dict get $result amplitudes] near_amplitude far_amplitude
if {$far_amplitude <= 0} {
    error "no 40 kHz component found"
}

spice::report trim_code $code
spice::report model_khz [expr {[dict get $picked centre_hz] / 1e3}]
spice::report centre_amplitude_counts $near_amplitude
spice::report far_amplitude_counts $far_amplitude
spice::report free_mode_counts [dict get $result mode_amplitude]
spice::report free_mode_q [expr {[lindex [dict get $result mode] 1] / (2.0 * [lindex [dict get $result mode] 0])}]
spice::report fit_rms_counts [dict get $result rms]
set clamped [channel::check_range $xa $xb]
set counted [channel::check_codes $codes $times $xa $xb]
spice::report selectivity_db [expr {20.0 * log10($near_amplitude / $far_amplitude)}]
if {$clamped} {
    puts stderr "a state reached the clamp"
    exit 1
}
if {!$counted} {
    puts stderr "the counter codes do not follow the rings' phase difference"
    exit 1
}
