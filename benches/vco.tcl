# VCO fixture benches: rest frequency, ring gain and mismatch, trim code 8
# usage: tclsh benches/vco.tcl rest|gain|mismatch|lock
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl fixture.tcl]

set mode [lindex $argv 0]
if {$mode ni {rest gain mismatch lock}} {
    puts stderr "usage: vco.tcl rest|gain|mismatch|lock"
    exit 2
}

set trim_code 8
set rings {ap an bp bn}
set summing {ap sap an san bp sbp bn sbn}

# Inner nodes whose mean voltage the rest run prints: the bias loop, and each pair's starving
# gate, cascode gate and starving drains.
proc rest_probes {} {
    set probes {
        bias_replica xbias.replica bias_copy xbias.copy bias_copymid xbias.copymid
        bias_rbottom xbias.rbottom bias_core xbias.core bias_master xbias.master
        pa_vcas ipa pa_vbn xpa.vbn pb_vcas ipb pb_vbn xpb.vbn
    }
    foreach {ring pair half} {ap xpa xvp an xpa xvn bp xpb xvp bn xpb xvn} {
        lappend probes ${ring}_drain [fixture::pair_node [spice::env SIGNOFF_NETLIST] $pair $half m]
    }
    return $probes
}

# One fixture run: the frequency of each ring in each window, the DAC currents, the summing node
# voltages and the mean of each probe {name node ...}.
# windows: list of {start stop}; segments as fixture::vco takes them.
proc run_fixture {name segments windows stop reference {probes {}}} {
    global trim_code summing
    set wave [file join [spice::env SIGNOFF_DIR] $name.wave]
    set lines [spice::preamble $reference]
    lappend lines {*}[fixture::vco $trim_code $segments]
    lappend lines [spice::options] {*}[spice::control] \
        "save v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn) v(vdda) v(sap) v(san) v(sbp) v(sbn) i(vm_ba_p) i(vm_ba_n) i(vm_ab_p) i(vm_ab_n) [join [lmap {probe node} $probes {string cat v( $node )}]]" \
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
        foreach {probe node} $probes {
            lappend lines "meas tran ${probe}_$index avg v($node) from=$start to=$end" \
                "echo FIG ${probe}_$index \$&${probe}_$index"
            lappend expected ${probe}_$index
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

# Lock run: pair A's halves get a small current difference from two poly resistors of about
# 9 Mohm, fed from vdd - 0.6 V (near the summing nodes) plus and minus half an offset, stepped
# through -4, -1, +1 and +4 mV (about -0.45, -0.11, +0.11 and +0.45 nA). Two rings that pull
# each other into lock show no beat at the small steps. The run needs reltol 1e-5: at the default
# 1e-3 the solver's own error pulls the two rings by about 500 Hz, which reads as a lock band of
# 0.3 nA. Returns the injected difference (A, into sap minus into san) and the beat of ring ap
# over ring an (Hz) in each window.
proc run_lock {} {
    global trim_code
    set wave [file join [spice::env SIGNOFF_DIR] lock.wave]
    set offsets {-0.004 -0.001 0.001 0.004}
    set windows {{8e-6 33e-6} {38e-6 63e-6} {68e-6 93e-6} {98e-6 123e-6}}
    foreach side {p n} sign {1 -1} {
        set steps {}
        foreach offset $offsets start {0 35e-6 65e-6 95e-6} {
            lappend steps [list $start "{vdd-0.6[format %+g [expr {$sign * $offset / 2.0}]]}"]
        }
        set source($side) [fixture::steps $steps]
    }
    set lines [spice::preamble]
    lappend lines {*}[fixture::vco $trim_code {{0 0 0 0}}] \
        "Vinj_p inj_p 0 $source(p)" "XRinj_p inj_p sap 0 sky130_fd_pr__res_high_po_0p35 l=8000" \
        "Vinj_n inj_n 0 $source(n)" "XRinj_n inj_n san 0 sky130_fd_pr__res_high_po_0p35 l=8000"
    lappend lines [spice::options 1 "reltol=1e-5 vntol=1e-7"] {*}[spice::control 1] \
        "save v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn) i(vinj_p) i(vinj_n)" \
        "tran 20n 125e-6" "wrdata $wave v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)"
    set expected {}
    set index 0
    foreach window $windows {
        lassign $window start end
        foreach side {p n} {
            lappend lines "meas tran inj_${side}_$index avg i(vinj_$side) from=$start to=$end" \
                "echo FIG inj_${side}_$index \$&inj_${side}_$index"
            lappend expected inj_${side}_$index
        }
        incr index
    }
    lappend lines "quit" ".endc"
    set figures [spice::run lock $lines $expected]
    set edges [fixture::clock_edges $wave]
    set result {}
    set index 0
    foreach window $windows {
        lassign $window start end
        # a source's current is negative while it drives current into the node
        set difference [expr {[dict get $figures inj_n_$index] - [dict get $figures inj_p_$index]}]
        set beat [phase::beat [dict get $edges ap] [dict get $edges an] $start $end]
        lappend result $difference $beat
        incr index
    }
    return $result
}

proc window_figure {window name} {
    dict get [dict get $window figures] ${name}_[dict get $window index]
}

switch $mode {
    rest {
        # rest frequency at the corner and at tt, all DACs at code 0, over 20 us, over which an
        # edge placed 10 ns off moves a frequency by 0.05%; then every DAC at +31, which takes
        # the minus ring of pair A to about 1.6 times its rest current and its plus ring to 0.4
        set probes [rest_probes]
        set runs [run_fixture rest {{0 0 0 0} {26e-6 31 31 31}} {{6e-6 26e-6} {30e-6 46e-6}} \
                      46e-6 0 $probes]
        lassign $runs corner clamp
        if {[spice::env SIGNOFF_CORNER] eq "tt"} {
            set typical $corner
        } else {
            set typical [lindex [run_fixture rest_tt {{0 0 0 0}} {{6e-6 26e-6}} 26e-6 1] 0]
        }
        # bias loop and starving headroom at rest and at the clamp
        foreach {probe node} $probes {
            spice::report ${probe}_v [window_figure $corner $probe]
        }
        spice::report bias_copy_sink_vds_v \
            [expr {[window_figure $corner bias_copy] - [window_figure $corner bias_copymid]}]
        spice::report bias_copy_vsd_v \
            [expr {[window_figure $corner bias_replica] - [window_figure $corner bias_copy]}]
        spice::report bias_copy_out_vsd_v \
            [expr {[window_figure $corner bias_rbottom] - [window_figure $corner bias_core]}]
        set least_cascode 1e30
        set least_starving 1e30
        foreach ring $rings {
            set drain [window_figure $clamp ${ring}_drain]
            set cascode [expr {[window_figure $clamp s_$ring] - $drain}]
            spice::report clamp_freq_${ring}_mhz [expr {[dict get $clamp frequencies $ring] / 1e6}]
            spice::report clamp_cascode_vds_${ring}_v $cascode
            spice::report clamp_starving_vds_${ring}_v $drain
            set least_cascode [expr {min($least_cascode, $cascode)}]
            set least_starving [expr {min($least_starving, $drain)}]
        }
        spice::report clamp_cascode_vds_min_v $least_cascode
        spice::report clamp_starving_vds_min_v $least_starving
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
    lock {
        # pair A's gain across zero current difference against its gain over the outer steps
        lassign [run_lock] d0 b0 d1 b1 d2 b2 d3 b3
        foreach difference [list $d0 $d1 $d2 $d3] beat [list $b0 $b1 $b2 $b3] index {0 1 2 3} {
            spice::report lock_difference_${index}_na [expr {$difference * 1e9}]
            spice::report lock_beat_${index}_hz $beat
        }
        set outer [expr {($b3 - $b0) / ($d3 - $d0)}]
        set inner [expr {($b2 - $b1) / ($d2 - $d1)}]
        if {$outer == 0} {
            error "pair A shows no beat even at the outer steps"
        }
        spice::report lock_gain_ratio [expr {$inner / $outer}]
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
