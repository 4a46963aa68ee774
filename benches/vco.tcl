# VCO fixture benches: rest frequency, ring gain and mismatch, trim code 8
# usage: tclsh benches/vco.tcl rest|gain|mismatch
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl fixture.tcl]

set mode [lindex $argv 0]
if {$mode ni {rest gain mismatch}} {
    puts stderr "usage: vco.tcl rest|gain|mismatch"
    exit 2
}

set trim_code 8
set rings {ap an bp bn}
set summing {ap sap an san bp sbp bn sbn}

# One fixture run: the frequency of each ring in each window, the DAC currents and rail voltages.
# windows: list of {start stop}; segments as fixture::vco takes them.
proc run_fixture {name segments windows stop reference} {
    global trim_code summing
    set wave [file join [spice::env SIGNOFF_DIR] $name.wave]
    set lines [spice::preamble $reference]
    lappend lines {*}[fixture::vco $trim_code $segments]
    lappend lines [spice::options] {*}[spice::control] \
        "save v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn) v(vdda) v(sap) v(san) v(sbp) v(sbn) i(vm_ba_p) i(vm_ba_n) i(vm_ab_p) i(vm_ab_n)" \
        "tran 20n $stop" "wrdata $wave v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)"
    set expected {}
    set index 0
    foreach window $windows {
        lassign $window start end
        foreach meter {ba_p ba_n ab_p ab_n} {
            lappend lines "meas tran i_${meter}_$index avg i(vm_$meter) from=$start to=$end" \
                "echo FIG i_${meter}_$index \$&i_${meter}_$index"
            lappend expected i_${meter}_$index
        }
        foreach {ring node} $summing {
            lappend lines "meas tran s_${ring}_$index avg v($node) from=$start to=$end" \
                "echo FIG s_${ring}_$index \$&s_${ring}_$index"
            lappend expected s_${ring}_$index
        }
        incr index
    }
    lappend lines "quit" ".endc"
    set figures [spice::run $name $lines $expected]
    set edges [fixture::clock_edges $wave]
    set result {}
    set index 0
    foreach window $windows {
        lassign $window start end
        lappend result [dict create frequencies [fixture::frequencies $edges $start $end] \
                            figures $figures index $index]
        incr index
    }
    return $result
}

# Rise and fall times, 20 to 80% as the kit's Liberty takes them, of every restored clock at the
# input of its kit clock buffer, at the third edge. The run is short and at trtol 1, because at
# the fixture's trtol of 20 the solver steps across an edge of a nanosecond in 12 ns.
proc run_edges {} {
    global trim_code rings
    set vdd [spice::env SIGNOFF_VDD]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set lines [spice::preamble]
    lappend lines {*}[fixture::vco $trim_code {{0 0 0 0}}]
    lappend lines [spice::options 1] {*}[spice::control 1] \
        "save v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)" "tran 20n 5e-6"
    set expected {}
    foreach ring $rings {
        lappend lines \
            "meas tran rise_$ring trig v(clk_$ring) val=$low rise=3 targ v(clk_$ring) val=$high rise=3" \
            "meas tran fall_$ring trig v(clk_$ring) val=$high fall=3 targ v(clk_$ring) val=$low fall=3" \
            "echo FIG rise_$ring \$&rise_$ring" "echo FIG fall_$ring \$&fall_$ring"
        lappend expected rise_$ring fall_$ring
    }
    lappend lines "quit" ".endc"
    return [spice::run edges $lines $expected]
}

# Largest input transition that the kit's Liberty allows on the clock buffer, from the Liberty
# nearest the corner.
proc buffer_max_transition {} {
    set libraries {tt sky130_fd_sc_hd__tt_025C_1v80 ss sky130_fd_sc_hd__ss_n40C_1v40
                   ff sky130_fd_sc_hd__ff_n40C_1v95}
    set process [spice::env SIGNOFF_PROCESS]
    if {![dict exists $libraries $process]} {
        error "no Liberty for process $process"
    }
    set path [file join [spice::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib \
                  [dict get $libraries $process].lib]
    set text [spice::slurp $path]
    set start [string first {cell ("sky130_fd_sc_hd__clkbuf_1")} $text]
    set pin [string first {pin ("A")} $text $start]
    if {$start < 0 || $pin < 0 ||
        ![regexp -start $pin {max_transition\s*:\s*([0-9.eE+-]+)} $text -> value]} {
        error "$path: no max_transition on the A pin of sky130_fd_sc_hd__clkbuf_1"
    }
    return $value
}

proc window_figure {window name} {
    dict get [dict get $window figures] ${name}_[dict get $window index]
}

switch $mode {
    rest {
        # rest frequency at the corner and at tt, all DACs at code 0, over 20 us, over which an
        # edge placed 10 ns off moves a frequency by 0.05%
        set corner [lindex [run_fixture rest {{0 0 0 0}} {{6e-6 26e-6}} 26e-6 0] 0]
        if {[spice::env SIGNOFF_CORNER] eq "tt"} {
            set typical $corner
        } else {
            set typical [lindex [run_fixture rest_tt {{0 0 0 0}} {{6e-6 26e-6}} 26e-6 1] 0]
        }
        set lowest 1e30
        set worst_ratio 1.0
        set vdd [spice::env SIGNOFF_VDD]
        foreach ring $rings {
            set frequency [dict get $corner frequencies $ring]
            set reference [dict get $typical frequencies $ring]
            if {$reference <= 0} {
                error "ring $ring does not oscillate at tt"
            }
            set ratio [expr {$frequency / $reference}]
            spice::report freq_${ring}_mhz [expr {$frequency / 1e6}]
            spice::report ratio_${ring} $ratio
            spice::report rail_${ring}_v [expr {$vdd - [window_figure $corner s_$ring]}]
            set lowest [expr {min($lowest, $frequency)}]
            if {abs($ratio - 1.0) > abs($worst_ratio - 1.0)} {
                set worst_ratio $ratio
            }
        }
        spice::report ratio_to_tt $worst_ratio
        spice::report rest_freq_mhz [expr {$lowest / 1e6}]

        # restored clock edges into the logic
        set edges [run_edges]
        set slowest 0.0
        foreach ring $rings {
            foreach edge {rise fall} {
                set value [dict get $edges ${edge}_$ring]
                spice::report restorer_${edge}_${ring}_ns [expr {$value * 1e9}]
                set slowest [expr {max($slowest, $value)}]
            }
        }
        spice::report restorer_transition_ns [expr {$slowest * 1e9}]
        spice::report buffer_max_transition_ns [buffer_max_transition]
    }
    gain {
        # ten-code steps of DACs BA and AB, about 10% of the ring current, at the corner and at tt,
        # each measured over 20 us after 4 us of settling
        set segments {{0 0 10 10} {24e-6 0 -10 -10}}
        set windows {{4e-6 24e-6} {28e-6 48e-6}}
        set corner [run_fixture gain $segments $windows 48e-6 0]
        if {[spice::env SIGNOFF_CORNER] eq "tt"} {
            set typical $corner
        } else {
            set typical [run_fixture gain_tt $segments $windows 48e-6 1]
        }
        # ring -> the ammeter of the DAC output that feeds it
        set feeds {ap ba_n an ba_p bp ab_p bn ab_n}
        set worst_ratio 1.0
        foreach {ring meter} $feeds {
            set gains {}
            foreach run [list $corner $typical] {
                lassign $run high low
                set delta_f [expr {[dict get $high frequencies $ring] - [dict get $low frequencies $ring]}]
                set delta_i [expr {[window_figure $high i_$meter] - [window_figure $low i_$meter]}]
                if {abs($delta_i) < 1e-9} {
                    error "DAC step of ring $ring moved less than 1 nA"
                }
                lappend gains [expr {$delta_f / $delta_i}]
            }
            lassign $gains gain reference
            if {$gain <= 0 || $reference <= 0} {
                error "ring $ring gain is not positive: $gain Hz/A at the corner, $reference at tt"
            }
            set ratio [expr {$gain / $reference}]
            spice::report kv_${ring}_khz_per_na [expr {$gain * 1e-12}]
            spice::report ratio_${ring} $ratio
            if {abs($ratio - 1.0) > abs($worst_ratio - 1.0)} {
                set worst_ratio $ratio
            }
        }
        spice::report ratio_to_typical $worst_ratio
    }
    mismatch {
        # 20 us, over which an edge placed 10 ns off moves a frequency by 0.05%
        set corner [lindex [run_fixture mismatch {{0 0 0 0}} {{3e-6 23e-6}} 23e-6 0] 0]
        set vdd [spice::env SIGNOFF_VDD]
        set oscillating 0
        foreach ring $rings {
            set frequency [dict get $corner frequencies $ring]
            spice::report freq_${ring}_mhz [expr {$frequency / 1e6}]
            spice::report rail_${ring}_v [expr {$vdd - [window_figure $corner s_$ring]}]
            if {$frequency > 0} {
                incr oscillating
            }
        }
        set worst 0.0
        foreach {plus minus} {ap an bp bn} {
            set fp [dict get $corner frequencies $plus]
            set fm [dict get $corner frequencies $minus]
            if {$fp <= 0 || $fm <= 0} {
                set mismatch 200.0
            } else {
                set mismatch [expr {200.0 * abs($fp - $fm) / ($fp + $fm)}]
            }
            set worst [expr {max($worst, $mismatch)}]
        }
        spice::report rings_oscillating $oscillating
        spice::report rest_mismatch_pct $worst
    }
}
