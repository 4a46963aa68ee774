# VCO fixture benches: rest frequency, overload extremes, ring gain and mismatch, trim code 8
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
set meters {aa_p aa_n ba_p ba_n ab_p ab_n gm_p gm_n ref_pa ref_pb}

# Overload extremes {aa ba ab vin}: every DAC at -31 with the input at +1 V takes pair A's plus
# ring to its highest current and its minus ring to its lowest, and the mirror image does the
# opposite. Pair B follows DAC AB alone.
set extremes {
    plus {codes {-31 -31 -31 1.0} high {ap bn} low {an bp}}
    minus {codes {31 31 31 -1.0} high {an bp} low {ap bn}}
}

# A ring below a tenth of its rest frequency at an extreme counts as stopped.
set slowest_ratio 0.1

proc stop_bench {message} {
    puts stderr $message
    exit 1
}

# Inner nodes whose mean voltage the rest run prints: the bias loop, and each pair's starving
# gate, cascode gate and starving drains.
proc rest_probes {} {
    set probes {
        bias_replica xbias.replica bias_copy xbias.copy bias_copymid xbias.copymid
        bias_rbottom xbias.rbottom bias_core xbias.core bias_master xbias.master
        pa_vcas ipa pa_vbn xpa.vbn pb_vcas ipb pb_vbn xpb.vbn
    }
    return [concat $probes [drain_probes]]
}

proc drain_probes {} {
    set probes {}
    foreach {ring pair half} {ap xpa xvp an xpa xvn bp xpb xvp bn xpb xvn} {
        lappend probes ${ring}_drain [fixture::pair_node [spice::env SIGNOFF_NETLIST] $pair $half m]
    }
    return $probes
}

# One fixture run: the frequency of each ring in each window, the mean current of every meter,
# the summing node voltages and the mean of each probe {name node ...}, and the rising edges of
# every ring over the whole run. With state set, every node of state_nodes goes to $name.state
# for a restart.
# windows: list of {start stop}; segments as fixture::vco takes them.
proc run_fixture {name segments windows stop reference {probes {}} {state 0}} {
    global trim_code summing meters
    set wave [file join [spice::env SIGNOFF_DIR] $name.wave]
    set vectors {}
    if {$state} {
        set vectors [join [lmap node [state_nodes] {string cat v( $node )}]]
    }
    set lines [spice::preamble $reference]
    lappend lines {*}[fixture::vco $trim_code $segments]
    lappend lines [spice::options] {*}[spice::control] \
        "save v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn) v(vdda) v(sap) v(san) v(sbp) v(sbn) [join [lmap meter $meters {string cat i(vm_ $meter )}]] [join [lmap {probe node} $probes {string cat v( $node )}]] $vectors" \
        "tran 20n [format %.6g $stop]" "wrdata $wave v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)"
    if {$state} {
        lappend lines "wrdata [file join [spice::env SIGNOFF_DIR] $name.state] $vectors"
    }
    set expected {}
    set index 0
    foreach window $windows {
        lassign $window start end
        set start [format %.6g $start]
        set end [format %.6g $end]
        foreach meter $meters {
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
                            figures $figures index $index edges $edges start $start end $end \
                            name $name]
        incr index
    }
    return $result
}

# Nodes that hold the state of the fixture's rings: the clocks, the summing nodes and every net
# inside both pairs. The bias, the DACs and the transconductor sit at their operating point.
proc state_nodes {} {
    set nodes {clk_ap clk_an clk_bp clk_bn sap san sbp sbn}
    foreach net [fixture::subckt_nets [spice::env SIGNOFF_NETLIST] vco_pair] {
        lappend nodes xpa.$net xpb.$net
    }
    return $nodes
}

# Rise and fall times, 20 to 80% as the kit's Liberty takes them, of restored clocks at the input
# of their kit clock buffers, in segment {aa ba ab ?vin?} from the initial state of .ic line
# initial: the first rising edge that ends after each ring's time in after, and the falling edge
# that follows it. Returns ring -> {rise fall}, and ring -> the reason where a clock made too few
# edges. The run is at trtol 1, because at the fixture's trtol of 20 the solver steps across an
# edge of a nanosecond in 12 ns.
proc run_edges {name segment initial stop after} {
    global trim_code
    set vdd [spice::env SIGNOFF_VDD]
    set wave [file join [spice::env SIGNOFF_DIR] $name.wave]
    set lines [spice::preamble]
    lappend lines {*}[fixture::vco $trim_code [list [list 0 {*}$segment]]] $initial
    lappend lines [spice::options 1] {*}[spice::control 1] \
        "save v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)" "tran 20n [format %.6g $stop]" \
        "wrdata $wave v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)" "quit" ".endc"
    spice::run $name $lines {}
    set data [waves::read_wrdata $wave {ap an bp bn}]
    set edges [dict create]
    set missing [dict create]
    dict for {ring time} $after {
        set transitions [phase::transitions [dict get $data time] [dict get $data $ring] \
                             [expr {0.2 * $vdd}] [expr {0.8 * $vdd}]]
        if {[catch {fixture::cycle_edges $transitions 1 $time} result]} {
            dict set missing $ring $result
        } else {
            dict set edges $ring $result
        }
    }
    return [list $edges $missing]
}

# Clock edges of the listed rings in the settled part of a run_fixture run with state. A ring
# left at its operating point starts only on the solver's own error, after anything from a fifth
# of a period to well over one, and its first cycle is not yet the steady one. So the clock-edge
# run restarts instead from the state of the settled run, a tenth of the slowest ring's period
# before one of its rises, and lasts until every listed ring has made a rise and a fall there.
# A ring that still makes too few edges gets one run a period longer. Returns the edges and the
# length of the run that gave them.
proc restart_edges {name segment window rings} {
    set vdd [spice::env SIGNOFF_VDD]
    set nodes [state_nodes]
    set path [file join [spice::env SIGNOFF_DIR] [dict get $window name].state]
    set data [waves::read_wrdata $path $nodes]
    set time [dict get $data time]
    set rises [dict create]
    set falls [dict create]
    foreach ring $rings {
        set clock [dict get $data clk_$ring]
        dict set rises $ring [phase::rising_edges $time $clock [expr {$vdd / 2.0}]]
        set inverted [lmap v $clock {expr {-$v}}]
        dict set falls $ring [phase::rising_edges $time $inverted [expr {-$vdd / 2.0}]]
    }
    set periods [window_periods $window $rings]
    lassign [fixture::restart_plan $rises $falls $periods [dict get $window start] \
                 [dict get $window end]] target length
    set clocks [lmap ring {ap an bp bn} {dict get $data clk_$ring}]
    set index [fixture::quiet_sample $time $clocks $vdd $target]
    set restart [lindex $time $index]
    set initial ".ic"
    foreach node $nodes {
        append initial " v($node)=[lindex [dict get $data $node] $index]"
    }
    set after [dict map {ring period} $periods {expr {$target - $restart + 0.05 * $period}}]
    set stop [expr {$target + $length - $restart}]
    lassign [run_edges $name $segment $initial $stop $after] edges missing
    if {[dict size $missing] > 0} {
        set stop [expr {$stop + [tcl::mathfunc::max {*}[dict values $periods]]}]
        lassign [run_edges ${name}_longer $segment $initial $stop $after] edges missing
    }
    dict for {ring reason} $missing {
        stop_bench [format "restored clock of ring %s stopped in the %s run of %.2f us: %s" \
                        $ring $name [expr {$stop * 1e6}] $reason]
    }
    return [list $edges $stop]
}

# Periods (s) of the listed rings in a window of run_fixture.
proc window_periods {window rings} {
    set result [dict create]
    foreach ring $rings {
        dict set result $ring [expr {1.0 / [dict get $window frequencies $ring]}]
    }
    return $result
}

proc window_currents {window} {
    global meters
    set result [dict create]
    foreach meter $meters {
        dict set result $meter [window_figure $window i_$meter]
    }
    return $result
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
        # edge placed 10 ns off moves a frequency by 0.05%
        set probes [rest_probes]
        set corner [lindex [run_fixture rest {{0 0 0 0}} {{6e-6 26e-6}} 26e-6 0 $probes 1] 0]
        if {[spice::env SIGNOFF_CORNER] eq "tt"} {
            set typical $corner
        } else {
            set typical [lindex [run_fixture rest_tt {{0 0 0 0}} {{6e-6 26e-6}} 26e-6 1] 0]
        }

        # bias loop and starving headroom at rest
        foreach {probe node} $probes {
            spice::report ${probe}_v [window_figure $corner $probe]
        }
        spice::report bias_copy_sink_vds_v \
            [expr {[window_figure $corner bias_copy] - [window_figure $corner bias_copymid]}]
        spice::report bias_copy_vsd_v \
            [expr {[window_figure $corner bias_replica] - [window_figure $corner bias_copy]}]
        spice::report bias_copy_out_vsd_v \
            [expr {[window_figure $corner bias_rbottom] - [window_figure $corner bias_core]}]

        # rest frequency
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
        foreach ring $rings {
            if {[dict get $corner frequencies $ring] <= 0} {
                stop_bench "ring $ring stopped at rest: fewer than three rising edges in 6 to 26 us"
            }
        }

        # restored clock edges at rest
        lassign [restart_edges edges {0 0 0} $corner $rings] edges length
        set maximum [buffer_max_transition]
        set slowest 0.0
        foreach ring $rings {
            lassign [dict get $edges $ring] rise fall
            spice::report restorer_rise_${ring}_ns [expr {$rise * 1e9}]
            spice::report restorer_fall_${ring}_ns [expr {$fall * 1e9}]
            set slowest [expr {max($slowest, $rise, $fall)}]
        }
        spice::report restorer_transition_ns [expr {$slowest * 1e9}]
        spice::report buffer_max_transition_ns $maximum
        spice::report restorer_transition_ratio [expr {$slowest * 1e9 / $maximum}]
        spice::report edge_run_us [expr {$length * 1e6}]

        # Overload extremes, each from its own operating point: after a step of the input the
        # transconductor's cut-off half keeps sinking a current that decays as 1/t for tens of
        # microseconds. A ring is measured from its second rising edge on, over whole periods,
        # and the run is long enough for three of them at the slowest ratio of the slowest
        # ring's rest frequency. The meters settle within a few microseconds.
        set wiring [fixture::wiring]
        set rest_currents [fixture::ring_currents $wiring [window_currents $corner]]
        set longest_period [tcl::mathfunc::max {*}[lmap ring $rings {
            expr {1.0 / [dict get $corner frequencies $ring]}
        }]]
        set floor_period [expr {$longest_period / $slowest_ratio}]
        set settle [expr {0.5 * $floor_period}]
        set stop [expr {3.5 * $floor_period}]
        spice::report overload_run_us [expr {$stop * 1e6}]
        set least_cascode 1e30
        set least_starving 1e30
        set lowest 1e30
        set slowest 0.0
        dict for {extreme setting} $extremes {
            set codes [dict get $setting codes]
            set run [lindex [run_fixture overload_$extreme [list [list 0 {*}$codes]] \
                                 [list [list $settle $stop]] $stop 0 [drain_probes] 1] 0]
            dict set run frequencies [fixture::settled_frequencies [dict get $run edges]]
            set currents [fixture::ring_currents $wiring [window_currents $run]]
            foreach ring $rings {
                if {[dict get $run frequencies $ring] <= 0} {
                    stop_bench [format "ring %s stopped at the %s extreme: fewer than four rising\
                        edges in %.1f us" $ring $extreme [expr {$stop * 1e6}]]
                }
                set current_ratio($ring) \
                    [expr {[dict get $currents $ring] / [dict get $rest_currents $ring]}]
            }

            # headroom of the high-current rings
            foreach ring [dict get $setting high] {
                if {$current_ratio($ring) <= 1.0} {
                    stop_bench [format "the %s extreme does not raise ring %s: %.3f of its rest\
                        current" $extreme $ring $current_ratio($ring)]
                }
                set drain [window_figure $run ${ring}_drain]
                set cascode [expr {[window_figure $run s_$ring] - $drain}]
                spice::report overload_high_current_ratio_$ring $current_ratio($ring)
                spice::report overload_high_freq_${ring}_mhz \
                    [expr {[dict get $run frequencies $ring] / 1e6}]
                spice::report overload_high_cascode_vds_${ring}_v $cascode
                spice::report overload_high_starving_vds_${ring}_v $drain
                set least_cascode [expr {min($least_cascode, $cascode)}]
                set least_starving [expr {min($least_starving, $drain)}]
            }

            # frequency and restored clock edges of the low-current rings
            set low [dict get $setting low]
            foreach ring $low {
                if {$current_ratio($ring) >= 1.0} {
                    stop_bench [format "the %s extreme does not lower ring %s: %.3f of its rest\
                        current" $extreme $ring $current_ratio($ring)]
                }
            }
            lassign [restart_edges edges_$extreme $codes $run $low] edges length
            foreach ring $low {
                set frequency [dict get $run frequencies $ring]
                lassign [dict get $edges $ring] rise fall
                spice::report overload_low_current_ratio_$ring $current_ratio($ring)
                spice::report overload_low_freq_${ring}_mhz [expr {$frequency / 1e6}]
                spice::report overload_low_rise_${ring}_ns [expr {$rise * 1e9}]
                spice::report overload_low_fall_${ring}_ns [expr {$fall * 1e9}]
                set lowest [expr {min($lowest, $frequency)}]
                set slowest [expr {max($slowest, $rise, $fall)}]
            }
            spice::report overload_edge_run_${extreme}_us [expr {$length * 1e6}]
        }
        spice::report overload_high_cascode_vds_min_v $least_cascode
        spice::report overload_high_starving_vds_min_v $least_starving
        spice::report overload_low_freq_min_mhz [expr {$lowest / 1e6}]
        spice::report overload_low_transition_ns [expr {$slowest * 1e9}]
        spice::report overload_transition_ratio [expr {$slowest * 1e9 / $maximum}]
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
