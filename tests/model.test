# Tests of the model's tables, records and spectra
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl fixture.tcl]
source [file join [file dirname [info script]] .. tcl model.tcl]

set pi [expr {acos(-1.0)}]
set cases [file join [file dirname [info script]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc indices {n} {
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result $i
    }
    return $result
}

# Record of tones {amplitude frequency} sampled n times at rate.
proc tones {n rate parts} {
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        set x 0.0
        foreach {amplitude frequency} $parts {
            set x [expr {$x + $amplitude * sin(2.0 * $::pi * $frequency * $i / $rate)}]
        }
        lappend samples $x
    }
    return $samples
}

# spectra
test fft-1 {a cosine on bin 5 of 64 lands on bins 5 and 59 with half its amplitude times n} -body {
    set re [lmap i [indices 64] {expr {3.0 * cos(2.0 * $pi * 5 * $i / 64)}}]
    lassign [spectrum::fft $re] out_re out_im
    list [format %.3f [lindex $out_re 5]] [format %.3f [lindex $out_re 59]] \
        [format %.3f [lindex $out_re 6]] [format %.3f [expr {abs([lindex $out_im 5])}]]
} -result {96.000 96.000 0.000 0.000}

test fft-2 {a sine's sign shows in the imaginary part} -body {
    set re [lmap i [indices 16] {expr {sin(2.0 * $pi * $i / 16)}}]
    lassign [spectrum::fft $re] out_re out_im
    list [format %.3f [lindex $out_im 1]] [format %.3f [lindex $out_im 15]]
} -result {-8.000 8.000}

test fft-3 {a length that is not a power of two fails} -body {
    spectrum::fft {1 2 3}
} -returnCodes error -match glob -result {*not a power of two*}

test spur-1 {a spur at a hundredth of the tone reads 40 dB, at its own frequency} -body {
    set samples [tones 1024 10240.0 {1.0 500.0 0.01 3000.0}]
    lassign [spectrum::spur_margin $samples 10240.0 500.0 5000.0] margin spur tone
    list [format %.2f $margin] $spur $tone
} -result {40.00 3000.0 500.0}

test spur-2 {a spur at half the tone reads 6 dB, the tone found on either side of it} -body {
    set samples [tones 1024 10240.0 {0.5 300.0 1.0 2000.0}]
    lassign [spectrum::spur_margin $samples 10240.0 2000.0 5000.0] margin spur
    list [format %.2f $margin] $spur
} -result {6.02 300.0}

test spur-3 {a spur beyond the limit is not counted} -body {
    set samples [tones 1024 10240.0 {1.0 500.0 0.1 4000.0 0.001 1000.0}]
    format %.1f [lindex [spectrum::spur_margin $samples 10240.0 500.0 3000.0] 0]
} -result 60.0

test spur-4 {a tone outside the spectrum fails} -body {
    spectrum::spur_margin [tones 256 1024.0 {1.0 100.0}] 1024.0 600.0 500.0
} -returnCodes error -match glob -result {*outside the spectrum*}

# tables
# Two segments: rest, and every DAC at code 8 with known meter currents. Pair A's plus ring
# gets gm_p + aa_n + ba_n, its minus ring gm_n + aa_p + ba_p, pair B's rings ab_p and ab_n.
proc segment {code vin frequencies currents} {
    dict create code $code vin $vin frequencies $frequencies currents $currents
}
set rest_currents {gm_p -60e-9 gm_n -60e-9 aa_p 0 aa_n 0 ba_p 0 ba_n 0 ab_p 0 ab_n 0 ref_aa 12e-9 ref_ba 36e-9 ref_ab 36e-9}
set table_segments [list \
    [segment 0 0.0 {ap 1.0e6 an 1.01e6 bp 0.99e6 bn 1.02e6} $rest_currents] \
    [segment 8 0.0 {ap 0.9e6 an 1.1e6 bp 1.09e6 bn 0.92e6} \
         {gm_p -60e-9 gm_n -60e-9 aa_p 12e-9 aa_n -12e-9 ba_p 36e-9 ba_n -36e-9 ab_p 36e-9 ab_n -36e-9 ref_aa 12e-9 ref_ba 36e-9 ref_ab 36e-9}] \
    [segment 0 0.1 {ap 1.05e6 an 0.96e6 bp 0.99e6 bn 1.02e6} \
         {gm_p -40e-9 gm_n -80e-9 aa_p 0 aa_n 0 ba_p 0 ba_n 0 ab_p 0 ab_n 0 ref_aa 12e-9 ref_ba 36e-9 ref_ab 36e-9}]]

set wiring {gm {sap san} aa {san sap} ba {san sap} ab {sbp sbn}}

test tables-1 {each ring's table sums its own contributors} -body {
    set tables [model::tables $table_segments $wiring]
    list [lmap row [dict get $tables ring_ap] {format "%.0f %.2f" [expr {[lindex $row 0] * 1e9}] [expr {[lindex $row 1] / 1e6}]}] \
        [lmap row [dict get $tables ring_an] {format "%.0f %.2f" [expr {[lindex $row 0] * 1e9}] [expr {[lindex $row 1] / 1e6}]}] \
        [lmap row [dict get $tables ring_bn] {format "%.0f %.2f" [expr {[lindex $row 0] * 1e9}] [expr {[lindex $row 1] / 1e6}]}]
} -result {{{-48 0.90} {0 1.00} {20 1.05}} {{-20 0.96} {0 1.01} {48 1.10}} {{-36 0.92} {0 1.02}}}

test tables-2 {DAC and transconductor tables give the currents on the plus and minus rings} -body {
    set tables [model::tables $table_segments $wiring]
    list [lmap row [dict get $tables dac_aa] {lmap v $row {format %.3g $v}}] \
        [lmap row [dict get $tables dac_ab] {lmap v $row {format %.3g $v}}] \
        [lmap row [dict get $tables transconductor] {lmap v $row {format %.3g $v}}]
} -result {{{0 0 0} {8 -1.2e-08 1.2e-08}} {{0 0 0} {8 3.6e-08 -3.6e-08}} {{0 0 0} {0.1 2e-08 -2e-08}}}

test tables-3 {crossed damping outputs reverse the DAC's columns} -body {
    set crossed [dict replace $wiring aa {sap san}]
    set tables [model::tables $table_segments $crossed]
    list [lmap row [dict get $tables dac_aa] {lmap v $row {format %.3g $v}}] \
        [format %.0f [expr {[lindex [dict get $tables ring_ap] 0 0] * 1e9}]]
} -result {{{0 0 0} {8 1.2e-08 -1.2e-08}} -24}

test wiring-1 {the channel's netlist gives each block's summing nodes; a missing block fails} -body {
    set good [fixture::wiring [file join $cases channel_wiring.spice]]
    set status [catch {fixture::wiring [file join $cases channel_wiring_short.spice]} message]
    list $good $status $message
} -match glob -result {{gm {sap san} aa {san sap} ba {san sap} ab {sbp sbn}} 1 {*no instance Xab}}

test merge-1 {rows closer than the gap merge into their mean, in either order of arrival} -body {
    list [model::merge {{0.0 1.0} {0.1e-9 3.0} {5e-9 4.0}} 0.2e-9] \
        [model::merge {{0.0 3.0} {0.1e-9 1.0} {5e-9 4.0}} 0.2e-9]
} -result {{{5e-11 2.0} {5e-9 4.0}} {{5e-11 2.0} {5e-9 4.0}}}

test interpolate-1 {tables read between rows and beyond both ends} -body {
    set rows {{-1.0 10.0 0.0} {0.0 20.0 1.0} {2.0 30.0 5.0}}
    list [model::interpolate $rows -0.5 1] [model::interpolate $rows 1.0 2] \
        [model::interpolate $rows 4.0 1] [model::interpolate $rows -2.0 1]
} -result {15.0 3.0 40.0 0.0}

test equations-1 {linear tables give the biquad's centre and Q} -body {
    # 2.75 kHz/nA rings, DAC units of 4.5 nA (BA, AB) and 1.5 nA (AA)
    set ring {{-300e-9 175000.0} {0.0 1e6} {300e-9 1825000.0}}
    set tables [dict create ring_ap $ring ring_an $ring ring_bp $ring ring_bn $ring]
    foreach dac {aa ba ab} unit {-1.5e-9 -4.5e-9 4.5e-9} {
        dict set tables dac_$dac [list [list -31 [expr {-31 * $unit}] [expr {31 * $unit}]] \
                                      [list 31 [expr {31 * $unit}] [expr {-31 * $unit}]]]
    }
    set result [model::equations $tables]
    list [format %.1f [dict get $result centre_hz]] [format %.3f [dict get $result q]]
} -result {3939.1 3.000}

test equations-2 {a DAC that feeds back the wrong way fails} -body {
    set ring {{-300e-9 175000.0} {0.0 1e6} {300e-9 1825000.0}}
    set tables [dict create ring_ap $ring ring_an $ring ring_bp $ring ring_bn $ring]
    foreach dac {aa ba ab} unit {1.5e-9 -4.5e-9 4.5e-9} {
        dict set tables dac_$dac [list [list -31 [expr {-31 * $unit}] [expr {31 * $unit}]] \
                                      [list 31 [expr {31 * $unit}] [expr {-31 * $unit}]]]
    }
    model::equations $tables
} -returnCodes error -match glob -result {*wrong way*}

# records
test record-1 {a model record reads into columns} -body {
    set data [model::read_record [file join $cases model_record_good.txt]]
    list [dict get $data xa] [dict get $data b]
} -result {{0.5 1.25 2.0} {0 0 -1}}

test record-2 {a garbled model record fails} -body {
    model::read_record [file join $cases model_record_garbled.txt]
} -returnCodes error -match glob -result {*line 2*}

test record-3 {a missing model record fails} -body {
    model::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*missing*}

test energy-1 {energy words read with their times; a garbled line fails} -body {
    set good [model::read_energy [file join $cases model_energy_good.txt]]
    set status [catch {model::read_energy [file join $cases model_energy_garbled.txt]} message]
    list $good $status [string match {*line 2*} $message]
} -result {{{0.015630 1234} {0.031255 987}} 1 1}

# the model in Icarus
# Linear tables of the plan's loop: rings of 2.75 kHz/nA, DAC units of 4.5 nA (loop) and 1.5 nA
# (damping), so w0 = 2 Kv Iu gives 3.939 kHz and Q = 3.
set ::env(SIGNOFF_DIR) [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_test.[pid]]
file mkdir $::env(SIGNOFF_DIR)
set linear [list +ring_ap=$cases/model_ring.txt +ring_an=$cases/model_ring.txt \
                +ring_bp=$cases/model_ring.txt +ring_bn=$cases/model_ring.txt \
                +dac_ba=$cases/model_dac_loop.txt +dac_ab=$cases/model_dac_forward.txt \
                +dac_aa=$cases/model_dac_damping.txt +transconductor=$cases/model_transconductor.txt]
set vvp [model::compile]

test model-1 {the model's ring-down gives the loop equations' centre and Q} -body {
    set result [model::ringdown $vvp $linear ringdown_linear]
    list [near [dict get $result centre_hz] 3939.0 0.005] [near [dict get $result q] 3.0 0.03]
} -result {1 1}

test model-2 {octave setting 8 lowers the centre eightfold} -body {
    lassign [model::run $vvp $linear octave8 [dict create stop 4.2e-3 octave 3 kind step \
                 amplitude 0.12 start 12e-6 sample 1e-5]] record
    set data [model::read_record $record]
    set times {}
    set states {}
    foreach t [dict get $data time] x [dict get $data xa] {
        if {$t > 20e-6} {
            lappend times $t
            lappend states $x
        }
    }
    near [dict get [fit::ringdown $times $states] centre_hz] [expr {3939.0 / 8}] 0.01
} -result 1

test model-3 {a missing table stops the model} -body {
    model::run $vvp [lrange $linear 1 end] missing_table [dict create stop 1e-5]
} -returnCodes error -match glob -result {*ring_ap*}

file delete -force $::env(SIGNOFF_DIR)
cleanupTests
