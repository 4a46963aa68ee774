# Selectivity of the whole channel: 4 kHz and 40 kHz at half scale each, octave setting 1
set here [file dirname [info script]]
foreach part {measure fixture channel} {
    source [file join $here .. tcl $part.tcl]
}

set pi [expr {acos(-1.0)}]
set centre 4000.0
set far 40000.0
# half of the 100 mV full scale each, split between the two inputs
set amplitude 0.025
set start 12e-6
set stop 220e-6
# The filter's own transient is fitted with the tones, so the fit may begin 60 us after them;
# 146 us holds 0.58 periods of the centre and 5.8 of the far tone.
set fit_from [expr {$start + 60e-6}]

set search [channel::search]
set code [dict get $search code]
set predicted [dict get $search predicted]

lassign [channel::run tones $code \
               [list "sin(0.6 $amplitude $centre $start)" "sin(0 $amplitude $far $start)"] \
               [list "sin(0.6 -$amplitude $centre $start)" "sin(0 -$amplitude $far $start)"] $stop] \
    edges codes

lassign [channel::states $edges $fit_from [expr {$stop - 2e-6}] 1e-6] times xa xb
set omega [expr {2.0 * $pi * [dict get $predicted centre_hz]}]
set mode [list [expr {$omega / (2.0 * [dict get $predicted q])}] $omega]
set result [fit::tones $times $xa [list $centre $far] $mode]
lassign [dict get $result amplitudes] near_amplitude far_amplitude
if {$far_amplitude <= 0} {
    error "no 40 kHz component found"
}

spice::report trim_code $code
spice::report predicted_khz [expr {[dict get $predicted centre_hz] / 1e3}]
spice::report centre_amplitude_counts $near_amplitude
spice::report far_amplitude_counts $far_amplitude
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
