# Tests of the fixture and channel procedures that the command benches use
package require tcltest
namespace import ::tcltest::*
set here [file dirname [info script]]
source [file join $here .. tcl measure.tcl]
source [file join $here .. tcl fixture.tcl]
source [file join $here .. tcl channel.tcl]

# code bits
test bits-1 {sign-magnitude bits, least significant first, sign last} -body {
    list [fixture::code_bits 0] [fixture::code_bits 8] [fixture::code_bits -8] \
        [fixture::code_bits 31] [fixture::code_bits -31] [fixture::code_bits -1]
} -result {{0 0 0 0 0 0} {0 0 0 1 0 0} {0 0 0 1 0 1} {1 1 1 1 1 0} {1 1 1 1 1 1} {1 0 0 0 0 1}}

test bits-2 {a code past the clamp fails, at either end} -body {
    list [catch {fixture::code_bits 32} high] [string match {*out of range*} $high] \
        [catch {fixture::code_bits -32} low] [string match {*out of range*} $low]
} -result {1 1 1 1}

test bits-3 {a code that is not a number fails} -body {
    fixture::code_bits eight
} -returnCodes error -match glob -result {*out of range*}

# probe names inside the pair
test pair-node-1 {a ring node on the schematic and in the extracted pair} -body {
    list [fixture::pair_node [file join $here cases pair_schematic.spice] xpa xvp m] \
        [fixture::pair_node [file join $here cases pair_extracted.spice] xpb xvn m]
} -result {xpa.xvp.m xpb.xvn_m}

test pair-node-2 {a netlist without the pair fails} -body {
    fixture::pair_node [file join $here cases codes_good.txt] xpa xvp m
} -returnCodes error -match glob -result {*no vco_pair*}

test pair-node-3 {a missing netlist fails} -body {
    fixture::pair_node [file join $here cases no_such_netlist.spice] xpa xvp m
} -returnCodes error -match glob -result {*no such file*}

# stepped sources
test steps-1 {steps become a PWL with real edges} -body {
    fixture::steps {{0 0} {5e-6 {{vdd}}} {9e-6 {{vdd}}} {12e-6 0}}
} -result {pwl(0 0 5e-6 0 5.01e-6 {vdd} 12e-6 {vdd} 1.201e-5 0)}

test steps-2 {a level that never changes is a plain value} -body {
    fixture::steps {{0 0.6} {5e-6 0.6}}
} -result 0.6

# drive
test drive-1 {one source and the source impedance} -body {
    fixture::drive rst rst_n 0
} -result {{Vrst0 rst_n_src0 0 0} {XRrst rst_n_src0 rst_n 0 sky130_fd_pr__res_high_po_0p35 l=10}}

test drive-2 {two tones in series} -body {
    llength [fixture::drive inp inp {{sin(0.6 0.025 4000 0)} {sin(0 0.025 40000 0)}} 1]
} -result 3

# ring frequencies in a window
test window-1 {frequency of each ring between two times} -body {
    set edges [dict create ap {0 1e-6 2e-6 3e-6 4e-6 5e-6} an {0 2e-6 4e-6 6e-6}]
    set result [fixture::frequencies $edges 0.5e-6 5.5e-6]
    list [expr {round([dict get $result ap])}] [dict get $result an]
} -result {1000000 0.0}

# pair bias meters
test meters-1 {each pair takes its bias through a meter, and the pair sees the bias node} -body {
    set lines [fixture::vco 8 {{0 0 0 0}}]
    list [expr {"Vm_ref_pa ipa ref_pa 0" in $lines}] [expr {"Vm_ref_pb ipb ref_pb 0" in $lines}] \
        [llength [lsearch -all -glob $lines {Xpa vdda 0 ref_pa sap san *}]]
} -result {1 1 1}

# ring currents from the meters
proc meter_currents {args} {
    set currents [dict create ref_pa 50e-9 ref_pb 60e-9]
    foreach meter {aa_p aa_n ba_p ba_n ab_p ab_n gm_p gm_n} {
        dict set currents $meter 0.0
    }
    dict merge $currents $args
}

proc nano {currents} {
    dict map {ring current} $currents {format %.1f [expr {$current * 1e9}]}
}

test currents-1 {starving sink plus every output on the ring's summing node} -body {
    # channel wiring: gm outp on sap, DAC AA and BA outp on san, AB outp on sbp
    set currents [meter_currents gm_p 100e-9 gm_n 20e-9 aa_p -10e-9 aa_n 10e-9 ab_n 30e-9]
    nano [fixture::ring_currents [fixture::wiring] $currents]
} -result {ap 310.0 an 210.0 bp 240.0 bn 270.0}

test currents-2 {outputs wired the other way round feed the other ring} -body {
    set wiring [dict create aa {sap san} ba {san sap} ab {sbn sbp} gm {san sap}]
    set currents [meter_currents gm_p 100e-9 gm_n 20e-9 aa_p -10e-9 aa_n 10e-9 ab_n 30e-9]
    nano [fixture::ring_currents $wiring $currents]
} -result {ap 210.0 an 310.0 bp 270.0 bn 240.0}

test currents-3 {a missing meter fails} -body {
    set currents [meter_currents]
    dict unset currents ba_n
    fixture::ring_currents [fixture::wiring] $currents
} -returnCodes error -match glob -result {*no current for meter ba_n*}

test currents-4 {a missing pair bias meter fails} -body {
    set currents [meter_currents]
    dict unset currents ref_pb
    fixture::ring_currents [fixture::wiring] $currents
} -returnCodes error -match glob -result {*no current for meter ref_pb*}

# full-swing edges of a clock
# A 1.6 V clock of 100 ns period, rising over 10 ns from 10 ns and falling over 5 ns from 60 ns,
# sampled every 0.1 ns: 20 to 80% takes 6 ns up and 3 ns down.
proc ramp_clock {periods} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000 * $periods} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set phase [expr {fmod($i, 1000) * 0.1}]
        if {$phase < 10} {
            set v 0.0
        } elseif {$phase < 20} {
            set v [expr {1.6 * ($phase - 10) / 10.0}]
        } elseif {$phase < 60} {
            set v 1.6
        } elseif {$phase < 65} {
            set v [expr {1.6 * (65 - $phase) / 5.0}]
        } else {
            set v 0.0
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

proc edge_list {transitions} {
    lmap edge $transitions {
        lassign $edge kind time duration
        list $kind [format %.2f [expr {$time * 1e9}]] [format %.3f [expr {$duration * 1e9}]]
    }
}

test transitions-1 {rise and fall of a clock with unequal edges, at the far level} -body {
    lassign [ramp_clock 2] times values
    edge_list [phase::transitions $times $values 0.32 1.28]
} -result {{rise 18.00 6.000} {fall 64.00 3.000} {rise 118.00 6.000} {fall 164.00 3.000}}

test transitions-2 {an inverted clock swaps the edges and their durations} -body {
    lassign [ramp_clock 1] times values
    set inverted [lmap v $values {expr {1.6 - $v}}]
    edge_list [phase::transitions $times $inverted 0.32 1.28]
} -result {{fall 18.00 6.000} {rise 64.00 3.000}}

test transitions-3 {an excursion that turns back before the far level is no edge} -body {
    # up to 1.0 V and back, then a full rise; then down to 0.5 V and back up
    set times {0 1 2 3 4 5 6 7 8 9}
    set values {0.0 1.0 0.0 0.0 1.6 1.6 0.5 1.6 1.6 1.6}
    lmap edge [phase::transitions $times $values 0.32 1.28] {
        lassign $edge kind time duration
        list $kind [format %.3f $time] [format %.3f $duration]
    }
} -result {{rise 3.800 0.600}}

test transitions-4 {a clock that never reaches the high level has no edges} -body {
    phase::transitions {0 1 2 3 4} {0.0 1.2 0.0 1.2 0.0} 0.32 1.28
} -result {}

test transitions-5 {uneven lists fail} -body {
    phase::transitions {0 1 2} {0 1} 0.32 1.28
} -returnCodes error -match glob -result {*differ in length*}

test transitions-6 {levels in the wrong order fail} -body {
    phase::transitions {0 1 2} {0 1.6 0} 1.28 0.32
} -returnCodes error -match glob -result {*not below*}

test transitions-7 {a garbled sample fails} -body {
    phase::transitions {0 1 2} {0 x 1.6} 0.32 1.28
} -returnCodes error -match glob -result {*non-numeric*}

# edges of one cycle
set cycle_transitions {
    {fall 1 0.5e-9} {rise 2 2.0e-9} {fall 3 0.6e-9} {rise 4 2.1e-9} {fall 5 0.7e-9} {rise 6 2.2e-9}
}

test cycle-1 {the count-th rise and the fall just after it} -body {
    list [fixture::cycle_edges $cycle_transitions 1] [fixture::cycle_edges $cycle_transitions 2]
} -result {{2.0e-9 0.6e-9} {2.1e-9 0.7e-9}}

test cycle-2 {too few rises fail} -body {
    fixture::cycle_edges $cycle_transitions 4
} -returnCodes error -result {3 full-swing rising edges where 4 are needed}

test cycle-3 {a last rise with no fall after it fails} -body {
    fixture::cycle_edges $cycle_transitions 3
} -returnCodes error -result {no full-swing falling edge after rising edge 3}

test cycle-4 {a clock without edges fails} -body {
    fixture::cycle_edges {} 2
} -returnCodes error -result {0 full-swing rising edges where 2 are needed}

test cycle-5 {rises that end before a time are skipped} -body {
    list [fixture::cycle_edges $cycle_transitions 1 3] [fixture::cycle_edges $cycle_transitions 1 4]
} -result {{2.1e-9 0.7e-9} {2.1e-9 0.7e-9}}

# nets inside the pair
test nets-1 {nets of the pair and of the rings it instantiates, less ports} -body {
    fixture::subckt_nets [file join $here cases pair_schematic.spice] vco_pair
} -result {vbn php0 php1 php2 php3 php4 xvp.m}

test nets-2 {nets of the flat extracted pair, each once} -body {
    fixture::subckt_nets [file join $here cases pair_extracted.spice] vco_pair
} -result {xvp_m xvn_m}

test nets-3 {a netlist without the subcircuit fails} -body {
    fixture::subckt_nets [file join $here cases pair_extracted.spice] vco
} -returnCodes error -match glob -result {*holds no subcircuit vco}

test nets-4 {a missing netlist fails} -body {
    fixture::subckt_nets [file join $here cases no_such_netlist.spice] vco_pair
} -returnCodes error -match glob -result {*no such file*}

# restart of a settled run
# ring an: period 6 us, rises at 1, 7, 13, 19 us and falls 2.4 us after each; ring bp: period
# 2 us, rises at 0.5, 2.5 ... 18.5 us and falls 0.8 us after each
proc restart_edges {} {
    set rises [dict create an {1e-6 7e-6 13e-6 19e-6} bp {}]
    set falls [dict create an {3.4e-6 9.4e-6 15.4e-6 21.4e-6} bp {}]
    for {set k 0} {$k < 10} {incr k} {
        dict lappend rises bp [expr {0.5e-6 + 2e-6 * $k}]
        dict lappend falls bp [expr {1.3e-6 + 2e-6 * $k}]
    }
    list $rises $falls
}

proc micro {values} {
    lmap value $values {format %.2f [expr {$value * 1e6}]}
}

test restart-1 {a tenth of the slow period before its last rise that leaves room} -body {
    lassign [restart_edges] rises falls
    set periods [dict create an 6e-6 bp 2e-6]
    # restart 12.4 us; bp rises at 12.5, before its guard of 0.1 us, so at 14.5 and falls at
    # 15.3; an falls at 15.4; length 3.0 us plus 0.3 us
    list [micro [fixture::restart_plan $rises $falls $periods 5e-6 21e-6]] \
        [micro [fixture::restart_plan $rises $falls $periods 5e-6 30e-6]]
} -result {{12.40 3.30} {18.40 3.30}}

test restart-2 {the slow ring leads whichever order the periods come in} -body {
    lassign [restart_edges] rises falls
    micro [fixture::restart_plan $rises $falls [dict create bp 2e-6 an 6e-6] 5e-6 21e-6]
} -result {12.40 3.30}

test restart-3 {no room before the end or after the start fails} -body {
    lassign [restart_edges] rises falls
    fixture::restart_plan $rises $falls [dict create an 6e-6 bp 2e-6] 8e-6 15e-6
} -returnCodes error -match glob -result {no rise of ring an leaves room*}

test restart-4 {a ring without a period fails} -body {
    lassign [restart_edges] rises falls
    fixture::restart_plan $rises $falls [dict create an 6e-6 bp 0.0] 5e-6 21e-6
} -returnCodes error -result {ring bp has no period}

test quiet-1 {the last sample at or before the time with every clock at a rail} -body {
    set time {0 1 2 3 4 5}
    set first {0.0 0.0 0.8 1.6 1.6 1.6}
    set second {1.6 1.6 1.6 1.6 0.9 0.0}
    list [fixture::quiet_sample $time [list $first $second] 1.6 4.5] \
        [fixture::quiet_sample $time [list $second $first] 1.6 2.5] \
        [fixture::quiet_sample $time [list $first $second] 1.6 5]
} -result {3 1 5}

test quiet-2 {no quiet sample fails} -body {
    fixture::quiet_sample {0 1 2} [list {0.8 0.8 0.8}] 1.6 2
} -returnCodes error -match glob -result {no quiet sample*}

test settled-1 {frequency from the second rising edge on, leaving out a short first period} -body {
    set edges [dict create ap {0.5e-6 2e-6 3e-6 4e-6 5e-6} an {1e-6 6e-6 11e-6 16e-6} \
                   bp {1e-6 6e-6 11e-6}]
    set result [fixture::settled_frequencies $edges]
    list [expr {round([dict get $result ap])}] [expr {round([dict get $result an])}] \
        [dict get $result bp]
} -result {1000000 200000 0.0}

# clamp detection
test clamp-1 {states inside the range pass} -body {
    channel::check_range {-10 0 12.5} {3 -30.9 20}
} -output "code_a_max = 12.5\ncode_a_min = -10\ncode_b_max = 20\ncode_b_min = -30.9\n" -result 0

test clamp-2 {a state at the top clamp is caught} -body {
    channel::check_range {0 30.6 1} {0 1 2}
} -match glob -output * -result 1

test clamp-3 {a state at the bottom clamp is caught, in the other pair} -body {
    channel::check_range {0 1 2} {0 -31.6 1}
} -match glob -output * -result 1

# continuous states
test states-1 {a faster plus ring gives a growing positive state from zero at release} -body {
    # 1/0.99 - 1/1.01 MHz over the 172 us from the release at 8 us: 3.440 cycles
    set plus {}
    set minus {}
    for {set k 0} {$k <= 200} {incr k} {
        lappend plus [expr {$k * 0.99e-6}]
        lappend minus [expr {$k * 1.01e-6}]
    }
    set edges [dict create ap $plus an $minus bp $minus bn $plus]
    lassign [channel::states $edges 20e-6 180e-6 10e-6] times xa xb
    list [expr {[lindex $xa 0] > 0}] [expr {[lindex $xa end] > [lindex $xa 0]}] \
        [expr {[lindex $xb end] < 0}] [format %.3f [lindex $xa end]]
} -result {1 1 1 3.440}

# counter codes against the rings' phase difference
test codes-1 {codes read from the bit waveforms, sign-magnitude} -body {
    lassign [channel::codes [file join $here cases codes_good.txt] 1.6] times a b
    list $a $b
} -result {{5 6 -31} {-3 -3 31}}

test codes-2 {a missing bit file fails} -body {
    channel::codes [file join $here cases no_such_file.txt] 1.6
} -returnCodes error -match glob -result {*missing*}

test mismatch-1 {codes one count above the state all agree} -body {
    set times {0 1 2 3 4 5 6 7}
    set states {0.2 1.4 2.6 3.1 2.2 0.9 -0.7 -2.3}
    set codes [lmap x $states {expr {int(floor($x)) + 1}}]
    channel::code_mismatch $times $codes $times $states
} -result 0.0

test mismatch-2 {codes that jump to the clamp are counted, whichever end} -body {
    set times {0 1 2 3 4 5 6 7}
    set states {0.2 1.4 2.6 3.1 2.2 0.9 -0.7 -2.3}
    set high {0 1 31 31 2 0 -1 -3}
    set low {0 1 2 3 -31 -31 -1 -3}
    list [channel::code_mismatch $times $high $times $states] \
        [channel::code_mismatch $times $low $times $states]
} -result {25.0 25.0}

test mismatch-3 {a state beyond the clamp compares with the clamped code} -body {
    channel::code_mismatch {0 1 2} {30 31 31} {0 1 2} {30.2 33.0 40.0}
} -result 0.0

test mismatch-4 {no states fails} -body {
    channel::code_mismatch {0 1} {0 0} {} {}
} -returnCodes error -match glob -result {*no states*}

# code latency after ring edges
test latency-1 {median time from the last ring edge of a pair to each change of its code} -body {
    # edges of the plus ring every 1 us and of the minus ring every 1.1 us; the code moves
    # 20 ns after five of them and 35 ns after a sixth
    set plus {1e-6 2e-6 3e-6 4e-6}
    set minus {1.5e-6 2.6e-6 3.7e-6}
    set times {0 1.02e-6 1.3e-6 1.52e-6 2.02e-6 2.62e-6 3.035e-6 3.72e-6}
    set codes {0 1 1 0 1 0 1 0}
    format %.1f [expr {[channel::latency $times $codes $plus $minus] * 1e9}]
} -result 20.0

test latency-2 {a code that moves long after its edges reads a long latency, in either ring} -body {
    set times {0 1.5e-6 2.5e-6 3.5e-6}
    set codes {0 1 2 3}
    list [format %.0f [expr {[channel::latency $times $codes {1e-6 2e-6 3e-6} {} ] * 1e9}]] \
        [format %.0f [expr {[channel::latency $times $codes {} {1e-6 2e-6 3e-6}] * 1e9}]]
} -result {500 500}

test latency-3 {a code that never moves fails} -body {
    channel::latency {0 1e-6 2e-6} {3 3 3} {0.5e-6 1.5e-6} {}
} -returnCodes error -match glob -result {*never changes*}

# supply meters by block
set metered_text {.subckt top vdda vssa in out
Xone vdda vssa in mid first
Xtwo vssa vdda mid out second
Mthree out in vdda vdda pfet
Xfour vdda vssa out
+ mid third
.ends top}

test metered-1 {each instance on the supply takes it through its own meter, in order} -body {
    lassign [channel::metered $metered_text vdda] text instances
    list $instances [lrange [split $text \n] 1 end]
} -result {{Xone Xfour} {{Xone vdda_Xone vssa in mid first} {Xtwo vssa vdda mid out second} {Mthree out in vdda vdda pfet} {Xfour vdda_Xfour vssa out} {+ mid third} {Vm_Xone vdda vdda_Xone 0} {Vm_Xfour vdda vdda_Xfour 0} {.ends top}}}

test metered-2 {a text without .ends fails} -body {
    channel::metered [string map {.ends .end} $metered_text] vdda
} -returnCodes error -match glob -result {*no .ends*}

test metered-3 {a supply that no instance takes first fails} -body {
    channel::metered $metered_text vddd
} -returnCodes error -match glob -result {*no instance takes vddd*}

cleanupTests
