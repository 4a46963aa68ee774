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

test tables-1 {each ring's table sums its own contributors and skips segments with the input alone} -body {
    set tables [model::tables $table_segments $wiring]
    list [lmap row [dict get $tables ring_ap] {format "%.0f %.2f" [expr {[lindex $row 0] * 1e9}] [expr {[lindex $row 1] / 1e6}]}] \
        [lmap row [dict get $tables ring_an] {format "%.0f %.2f" [expr {[lindex $row 0] * 1e9}] [expr {[lindex $row 1] / 1e6}]}] \
        [lmap row [dict get $tables ring_bn] {format "%.0f %.2f" [expr {[lindex $row 0] * 1e9}] [expr {[lindex $row 1] / 1e6}]}]
} -result {{{-48 0.90} {0 1.00}} {{0 1.01} {48 1.10}} {{-36 0.92} {0 1.02}}}

test tables-2 {DAC and transconductor tables give the currents on the plus and minus rings} -body {
    set tables [model::tables $table_segments $wiring]
    list [lmap row [dict get $tables dac_aa] {lmap v $row {format %.3g $v}}] \
        [lmap row [dict get $tables dac_ab] {lmap v $row {format %.3g $v}}] \
        [lmap row [dict get $tables transconductor] {lmap v $row {format %.3g $v}}]
} -result {{{0 0 0} {8 -1.2e-08 1.2e-08}} {{0 0 0} {8 3.6e-08 -3.6e-08}} {{0 0 0} {0.1 2e-08 -2e-08}}}

test tables-4 {the transconductor takes rows from overload segments, the DACs only from segments with the input at 0} -body {
    set overload [segment -31 1.2 {ap 1.6e6 an 0.2e6 bp 0.6e6 bn 1.4e6} \
         {gm_p 10e-9 gm_n -59e-9 aa_p -45e-9 aa_n 45e-9 ba_p -140e-9 ba_n 140e-9 ab_p -140e-9 ab_n 140e-9 ref_aa 12e-9 ref_ba 36e-9 ref_ab 36e-9}]
    set tables [model::tables [concat $table_segments [list $overload]] $wiring]
    list [lmap row [dict get $tables transconductor] {lmap v $row {format %.3g $v}}] \
        [lmap row [dict get $tables dac_aa] {lmap v $row {format %.3g $v}}] \
        [format %.0f [expr {[lindex [dict get $tables ring_ap] end 0] * 1e9}]]
} -result {{{0 0 0} {0.1 2e-08 -2e-08} {1.2 7e-08 1e-09}} {{0 0 0} {8 -1.2e-08 1.2e-08}} 255}

test tables-5 {two segments with one input level fail} -body {
    model::tables [concat $table_segments [lrange $table_segments 2 2]] $wiring
} -returnCodes error -result {table transconductor holds 0.1 twice}

test spans-1 {each ring's span is its lowest and highest total current over its rest current} -body {
    # sinks of 4 x 50 nA on pair A and 4 x 75 nA on pair B; the transconductor's 60 nA a side
    set rest {gm_p 60e-9 gm_n 60e-9 aa_p 0 aa_n 0 ba_p 0 ba_n 0 ab_p 0 ab_n 0 ref_aa 12e-9 ref_ba 36e-9 ref_ab 36e-9 ref_pa 50e-9 ref_pb 75e-9}
    set high [dict replace $rest gm_p 120e-9 gm_n 0.0 aa_n 47e-9 aa_p -47e-9 ba_n 140e-9 ba_p -140e-9 ab_p -140e-9 ab_n 140e-9]
    set spans [model::spans [list [segment 0 0.0 {ap 1e6 an 1e6 bp 1e6 bn 1e6} $rest] \
                                 [segment -31 1.2 {ap 1.8e6 an 0.2e6 bp 0.5e6 bn 1.5e6} $high]] $wiring]
    lmap {ring span} $spans {format "%s %.4f %.4f" $ring {*}$span}
} -result {{ap 1.0000 1.9500} {an 0.0500 1.0000} {bp 0.5333 1.0000} {bn 1.0000 1.4667}}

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

test interpolate-1 {tables read between rows} -body {
    set rows {{-1.0 10.0 0.0} {0.0 20.0 1.0} {2.0 30.0 5.0}}
    list [model::interpolate $rows -0.5 1] [model::interpolate $rows 1.0 2] \
        [model::interpolate $rows 2.0 1] [model::interpolate $rows -1.0 2]
} -result {15.0 3.0 30.0 0.0}

test interpolate-2 {a point within 0.2% of the span past an end reads as the end value} -body {
    set rows {{-1.0 10.0 0.0} {0.0 20.0 1.0} {2.0 30.0 5.0}}
    list [model::interpolate $rows 2.005 1] [model::interpolate $rows -1.005 1] \
        [model::interpolate $rows 2.005 2] [model::interpolate $rows -1.005 2]
} -result {30.0 10.0 5.0 0.0}

test interpolate-3 {a point further past either end fails} -body {
    set rows {{-1.0 10.0 0.0} {0.0 20.0 1.0} {2.0 30.0 5.0}}
    list [catch {model::interpolate $rows 2.01 1} high] $high \
        [catch {model::interpolate $rows -1.01 1} low] $low
} -result {1 {2.01 lies outside the table, -1.0 to 2.0} 1 {-1.01 lies outside the table, -1.0 to 2.0}}

# segments and their windows
test segments-1 {a table run: rest, every DAC at each code, then the input alone} -body {
    model::segments
} -result {{0 0 0 0.0} {4 4 4 0.0} {-4 -4 -4 0.0} {8 8 8 0.0} {-8 -8 -8 0.0} {16 16 16 0.0} {-16 -16 -16 0.0} {31 31 31 0.0} {-31 -31 -31 0.0} {0 0 0 0.05} {0 0 0 0.15} {0 0 0 -0.05} {0 0 0 -0.15}}

# Tables whose input adds to pair A's plus ring for vin > 0 while DACs AA and BA take from it for
# codes > 0, as the channel is wired, and the same with both DACs crossed.
proc overload_tables {dac_sign} {
    set tables [dict create transconductor {{-0.15 -3e-8 3e-8} {0.0 0.0 0.0} {0.15 3e-8 -3e-8}}]
    foreach dac {aa ba} unit {1.5e-9 4.5e-9} {
        set current [expr {$dac_sign * 31 * $unit}]
        dict set tables dac_$dac [list [list -31 $current [expr {-$current}]] {0 0.0 0.0} \
                                      [list 31 [expr {-$current}] $current]]
    }
    return $tables
}

test overload-1 {each overload run pairs the input's sign with the codes that move pair A the same way} -body {
    list [model::overload_segments [overload_tables 1]] [model::overload_segments [overload_tables -1]]
} -result {{{{0 0 0 0.4} {-31 -31 -31 1.2}} {{0 0 0 -0.4} {31 31 31 -1.2}}} {{{0 0 0 0.4} {31 31 31 1.2}} {{0 0 0 -0.4} {-31 -31 -31 -1.2}}}}

test overload-3 {a damping DAC wired the other way round takes its own sign} -body {
    set crossed [overload_tables 1]
    dict set crossed dac_aa [lreverse [lmap row [dict get $crossed dac_aa] {
        list [expr {-[lindex $row 0]}] {*}[lrange $row 1 2]}]]
    model::overload_segments $crossed
} -result {{{0 0 0 0.4} {31 -31 -31 1.2}} {{0 0 0 -0.4} {-31 31 31 -1.2}}}

test overload-2 {DAC tables that stop short of full scale, or an input that moves nothing, fail} -body {
    set short [overload_tables 1]
    dict set short dac_ba {{-16 7.2e-8 -7.2e-8} {0 0.0 0.0} {16 -7.2e-8 7.2e-8}}
    set dead [overload_tables 1]
    dict set dead transconductor {{-0.15 0.0 0.0} {0.0 0.0 0.0} {0.15 0.0 0.0}}
    list [catch {model::overload_segments $short} message] $message \
        [catch {model::overload_segments $dead} message] $message
} -result {1 {table dac_ba ends before code 31} 1 {the input leaves pair A's plus ring unmoved}}

# Rings at 1 MHz and 300 nA, each measured at rest alone; pair A's may lose 75 nA to the
# transconductor and 1.5 and 4.5 nA a code to DACs AA and BA, pair B's 4.5 nA a code to DAC AB.
proc sizing_case {pair_a_frequency pair_b_frequency} {
    set result [dict create]
    foreach ring {ap an} {
        dict set result $ring [dict create current 300e-9 frequency $pair_a_frequency \
                                   points [list [list 300e-9 $pair_a_frequency]] \
                                   takes {gm 75e-9 aa {{0 0.0} {31 46.5e-9}} ba {{0 0.0} {31 139.5e-9}}}]
    }
    foreach ring {bp bn} {
        dict set result $ring [dict create current 300e-9 frequency $pair_b_frequency \
                                   points [list [list 300e-9 $pair_b_frequency]] \
                                   takes {ab {{0 0.0} {31 139.5e-9}}}]
    }
    return $result
}

test sizing-1 {sizing takes each ring's rest, and a DAC's largest current at each code, from the rest alone or from the tables} -body {
    set rest [dict create frequencies {ap 1.0e6 an 1.01e6 bp 0.99e6 bn 1.02e6} currents \
        {gm_p 60e-9 gm_n 60e-9 aa_p 0 aa_n 0 ba_p 0 ba_n 0 ab_p 0 ab_n 0 ref_aa 12e-9 ref_ba 36e-9 ref_ab 36e-9 ref_pa 50e-9 ref_pb 75e-9}]
    set alone [model::sizing $rest $wiring]
    set tables [dict create ring_ap {{-100e-9 0.7e6} {0.0 1.0e6}} ring_an {{0.0 1.01e6}} \
                    ring_bp {{0.0 0.99e6}} ring_bn {{0.0 1.02e6}} \
                    dac_aa {{-31 47e-9 -46e-9} {0 0.0 0.0} {31 -45e-9 48e-9}} \
                    dac_ba {{-31 140e-9 -141e-9} {0 0.0 0.0} {31 -139e-9 138e-9}} \
                    dac_ab {{-31 -140e-9 140e-9} {0 0.0 0.0} {31 141e-9 -141e-9}}]
    set measured [model::sizing $rest $wiring $tables]
    list [lmap v [list [dict get $alone ap current] [dict get $alone bn current] \
                      [lindex [dict get $alone ap takes aa] end 1] [dict get $alone an takes gm]] {format %.4g $v}] \
        [lmap row [concat [dict get $measured ap takes aa] [dict get $measured ap points]] {
            lmap v $row {format %.4g $v}
        }] [lsort [dict keys [dict get $measured bp takes]]]
} -result {{2.6e-07 3e-07 4.65e-08 6e-08} {{0 0} {31 4.8e-08} {1.6e-07 7e+05} {2.6e-07 1e+06}} ab}

test slowest-1 {the slowest ring scales its rest frequency by its lowest current, whichever pair it is in} -body {
    list [format %.0f [model::slowest {31 31 31 0.0} [sizing_case 1e6 1e6]]] \
        [format %.0f [model::slowest {31 31 31 0.0} [sizing_case 1.5e6 1e6]]] \
        [format %.0f [model::slowest {0 0 0 -0.05} [sizing_case 1e6 1e6]]] \
        [format %.0f [model::slowest {31 31 31 0.0} [sizing_case 1e6 0.5e6]]]
} -result {380000 535000 750000 267500}

test slowest-2 {a measured table scales from its nearest point at or above the current} -body {
    # pair A's rings measured at 114 nA (380 kHz) and 57 nA (200 kHz) too
    set sizing [sizing_case 1e6 1e6]
    foreach ring {ap an} {
        dict set sizing $ring points {{57e-9 200000.0} {114e-9 380000.0} {300e-9 1e6}}
    }
    list [format %.0f [model::slowest {31 31 31 0.0} $sizing]] \
        [format %.0f [model::slowest {16 16 16 0.0} $sizing]] \
        [format %.0f [model::slowest {-31 -31 -31 1.2} $sizing]]
} -result {380000 680000 136842}

test slowest-3 {a segment that may take all of a ring's current fails} -body {
    model::slowest {31 31 31 1.2} [dict create ap {current 200e-9 points {{200e-9 1e6}} takes {gm 75e-9 aa {{0 0.0} {31 46.5e-9}} ba {{0 0.0} {31 139.5e-9}}}}]
} -returnCodes error -result {segment {31 31 31 1.2} may take all of ring ap's current}

test schedule-1 {settling after the operating point, a code step and an input step; windows of three crossings or a beat, with margin} -body {
    lmap entry [model::schedule {{0 0 0 0.0} {31 31 31 0.0} {4 4 4 0.0} {0 0 0 0.05} {0 0 0 -0.05} {8 8 8 -0.05}} \
                    [sizing_case 1e6 1e6]] {
        lassign $entry aa ba ab vin settle window
        format "%g %.3f" [expr {$settle * 1e6}] [expr {$window * 1e6}]
    }
} -result {{10 8.000} {1 8.684} {1 11.044} {5 4.400} {5 4.400} {1 5.593}}

test beat-1 {the slowest beat is that of the pair whose DACs move it least, and none without codes} -body {
    list [format %.0f [model::slowest_beat {4 4 4 0.0} [sizing_case 1e6 1e6]]] \
        [format %.0f [model::slowest_beat {4 4 4 0.0} [sizing_case 1e6 0.5e6]]] \
        [format %.0f [model::slowest_beat {4 4 4 0.0} [sizing_case 0.5e6 1e6]]] \
        [format %.0f [model::slowest_beat {4 4 0 0.0} [sizing_case 1e6 1e6]]] \
        [model::slowest_beat {0 0 0 0.15} [sizing_case 1e6 1e6]]
} -result {99600 49800 66400 132800 {}}

# phase crossings
# Two phases of each ring as cosines a fifth of a period apart, at 1.00, 1.25, 0.50 and 2.00 MHz,
# over 8 us. Their difference rises through zero at 216 degrees of the first phase.
proc phase_case {path} {
    set channel [open $path w]
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 1e-9}]
        set fields {}
        foreach f {1.0e6 1.25e6 0.5e6 2.0e6} {
            lappend fields $t [expr {cos(2.0 * $pi * $f * $t)}] \
                $t [expr {cos(2.0 * $pi * $f * $t - 2.0 * $pi / 5.0)}]
        }
        puts $channel [join $fields " "]
    }
    close $channel
}

test crossings-1 {phase crossings give each ring's frequency, in rising order} -body {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] phases.[pid].txt]
    phase_case $path
    set crossings [fixture::phase_crossings $path]
    file delete $path
    set frequencies [fixture::frequencies $crossings 0.0 8e-6]
    list [lmap {ring f} $frequencies {format "%s %.1f" $ring [expr {$f / 1e3}]}] \
        [format %.1f [expr {[lindex [dict get $crossings ap] 0] * 1e9}]]
} -result {{{ap 1000.0} {an 1250.0} {bp 500.0} {bn 2000.0}} 600.0}

test crossings-2 {a phase file with a missing column fails} -body {
    fixture::phase_crossings [file join $cases wrdata_good.txt]
} -returnCodes error -match glob -result {*expected 16 columns*}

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

test model-4 {a ring current past the end of its table stops the model} -body {
    set narrow [lreplace $linear 0 0 +ring_ap=$cases/model_ring_narrow.txt]
    model::run $vvp $narrow narrow_ring [dict create stop 100e-6 kind step amplitude 0.12 start 12e-6]
} -returnCodes error -match glob -result {*FATAL*ring_ap: * lies outside the table, -2e-08 to 2e-08*}

# the table reader alone
set curve_vvp [file join $::env(SIGNOFF_DIR) curve_tb.vvp]
exec iverilog -g2012 -o $curve_vvp -s curve_tb [file join [file dirname [info script]] .. model curve.sv] \
    [file join $cases curve_tb.sv]

proc read_curve {at column} {
    set status [catch {exec vvp -n $::curve_vvp +table=[file join $::cases curve_table.txt] \
                           +at=$at +column=$column} output]
    if {[regexp {VALUE (\S+)} $output -> value]} {
        return $value
    }
    return "status $status: [lindex [split $output \n] 0]"
}

test curve-1 {the reader interpolates between rows and holds an end within 0.2% of the span} -body {
    list [read_curve -0.5 0] [read_curve 1.0 1] [read_curve 2.005 0] [read_curve -1.005 1]
} -result {15 3 30 0}

test curve-2 {the reader stops the run past either end} -body {
    list [read_curve 2.01 0] [read_curve -1.01 0]
} -match glob -result {{status 1: FATAL: *table: 2.01 lies outside the table, -1 to 2} {status 1: FATAL: *table: -1.01 lies outside the table, -1 to 2}}

file delete -force $::env(SIGNOFF_DIR)
cleanupTests
