# Real-number model at the corner: block tables, trim pick, selectivity, spurs and recovery
set here [file dirname [info script]]
foreach part {measure fixture model} {
    source [file join $here .. tcl $part.tcl]
}

set full_scale 0.1
# A frame is 512 periods of the 32.768 kHz clock, counted from the release of reset at 5 us,
# and its energy word comes about 0.5 ms after its last sample. Runs end 1.5 ms after a
# frame so that its word is out.
set frame [expr {512.0 / 32768.0}]
set word_delay 1.5e-3

set vvp [model::compile]
set picked [model::pick $vvp]
set code [dict get $picked code]
set tables [dict get $picked plusargs]
set centre [dict get $picked centre_hz]

# Energy of the second frame of a tone that starts at time zero, so the filter has settled for
# a whole frame, at least eight of its time constants at octave setting 8.
proc tone_energy {name octave frequency} {
    global vvp tables full_scale frame word_delay
    lassign [model::run $vvp $tables $name [dict create stop [expr {2.0 * $frame + $word_delay}] \
        octave $octave kind tone amplitude $full_scale frequency $frequency sample 1e-5]] \
        record energy
    set words [model::read_energy $energy]
    if {[llength $words] < 2} {
        error "$name: fewer than two energy words"
    }
    set largest 0
    foreach x [dict get [model::read_record $record] a] {
        set largest [expr {max($largest, abs($x))}]
    }
    return [list [lindex $words 1 1] $largest]
}

# selectivity
foreach octave {0 3} divide {1 8} {
    set near [expr {$centre / $divide}]
    lassign [tone_energy tone_centre_div$divide $octave $near] near_energy largest
    lassign [tone_energy tone_far_div$divide $octave [expr {10.0 * $near}]] far_energy
    if {$near_energy <= 0 || $far_energy <= 0} {
        error "octave setting $divide: an energy word of zero ($near_energy, $far_energy)"
    }
    set selectivity($divide) [expr {10.0 * log10(double($near_energy) / $far_energy)}]
    set energy($divide) $near_energy
    set peak($divide) $largest
}

# spurs at octave setting 8
# A full-scale tone on a bin near the centre, 2,048 samples of the state at 40.96 kHz after
# 10 ms of settling.
set rate 40960.0
set points 2048
set resolution [expr {$rate / $points}]
set tone [expr {round($centre / 8.0 / $resolution) * $resolution}]
set settle 10e-3
lassign [model::run $vvp $tables spur_div8 [dict create \
    stop [expr {$settle + $points / $rate}] octave 3 kind tone amplitude $full_scale \
    frequency $tone sample [expr {1.0 / $rate}]]] record
set data [model::read_record $record]
set samples [lmap t [dict get $data time] x [dict get $data a] {
    expr {$t >= $settle - 1e-9 ? $x : [continue]}}]
set samples [lrange $samples 0 [expr {$points - 1}]]
if {[llength $samples] != $points} {
    error "spur record holds [llength $samples] samples, not $points"
}
lassign [spectrum::spur_margin $samples $rate $tone 20000.0] spur_margin spur_hz

# recovery at octave setting 8, the slowest loop
# 1 V held for 20 ms and then a full-scale tone; a 2 ms burst at ten times full scale and then
# a full-scale tone. Each prints the largest state during the overload, the time after it at
# which both states last left the clamp, and the energy of the first whole frame after it
# against the settled tone's.
proc recovery {name settings until} {
    global vvp tables energy frame word_delay
    lassign [model::run $vvp $tables $name $settings] record words
    set data [model::read_record $record]
    set last $until
    set largest 0
    foreach t [dict get $data time] a [dict get $data a] b [dict get $data b] {
        if {$t < $until} {
            set largest [expr {max($largest, abs($a), abs($b))}]
        }
        if {abs($a) >= 31 || abs($b) >= 31} {
            set last [expr {max($last, $t)}]
        }
    }
    set after {}
    foreach word [model::read_energy $words] {
        lassign $word t value
        if {$t - $word_delay - $frame >= $until} {
            lappend after $value
        }
    }
    if {[llength $after] == 0 || [lindex $after 0] <= 0} {
        error "$name: no energy word after the overload"
    }
    return [list $largest [expr {($last - $until) * 1e6}] \
                [expr {10.0 * log10(double([lindex $after 0]) / $energy(8))}]]
}

set tone8 [expr {$centre / 8.0}]
lassign [recovery hold_div8 [dict create stop [expr {3.0 * $frame + $word_delay}] octave 3 kind tone \
    amplitude $full_scale frequency $tone8 hold 1.0 hold_until 20e-3 sample 1e-5] 20e-3] \
    hold_largest_counts hold_clamp_us hold_energy_db
lassign [recovery burst_div8 [dict create stop [expr {2.0 * $frame + $word_delay}] octave 3 kind tone \
    amplitude $full_scale frequency $tone8 burst_amplitude [expr {10.0 * $full_scale}] \
    burst_until 2e-3 sample 1e-5] 2e-3] burst_largest_counts burst_clamp_us burst_energy_db

# figures
# The loop equations on the same tables check the model's own centre. A DAC that feeds back
# the wrong way leaves them without a band-pass, which is said rather than printed.
if {[catch {model::equations [dict get $picked tables]} equations]} {
    puts stderr "loop equations: $equations"
} else {
    spice::report equations_centre_khz [expr {[dict get $equations centre_hz] / 1e3}]
    spice::report equations_q [dict get $equations q]
}
# span of the ring tables, each ring's in spans.txt of the run folder
set low inf
set high 0.0
set spans [open [file join [spice::env SIGNOFF_DIR] spans.txt] w]
dict for {ring span} [model::spans [dict get $picked segments] [fixture::wiring]] {
    lassign $span ring_low ring_high
    puts $spans [format "%s %.4f %.4f" $ring $ring_low $ring_high]
    set low [expr {min($low, $ring_low)}]
    set high [expr {max($high, $ring_high)}]
}
close $spans
spice::report ring_span_low $low
spice::report ring_span_high $high
spice::report table_us [expr {[dict get $picked table_s] * 1e6}]
spice::report overload_us [expr {[dict get $picked overload_s] * 1e6}]
spice::report trim_code_first [dict get $picked first_code]
spice::report trim_code $code
spice::report unit_na [expr {[dict get $picked unit_a] * 1e9}]
spice::report model_centre_khz [expr {$centre / 1e3}]
spice::report model_q [dict get $picked q]
spice::report full_scale_counts_div1 $peak(1)
spice::report full_scale_counts_div8 $peak(8)
spice::report energy_div1 $energy(1)
spice::report energy_div8 $energy(8)
spice::report spur_hz $spur_hz
spice::report hold_largest_counts $hold_largest_counts
spice::report hold_clamp_us $hold_clamp_us
spice::report hold_energy_db $hold_energy_db
spice::report burst_largest_counts $burst_largest_counts
spice::report burst_clamp_us $burst_clamp_us
spice::report burst_energy_db $burst_energy_db
spice::report selectivity_div1_db $selectivity(1)
spice::report selectivity_div8_db $selectivity(8)
spice::report spur_margin_div8_db $spur_margin
