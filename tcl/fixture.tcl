# Netlists of the VCO fixture and the whole channel, as deck lines

namespace eval fixture {
    # source impedance of every driven pin, in squares of 0.35 um high-resistance poly
    variable source_length 10
    variable edge 10e-9
    # each ring's starving device is four times the pair's bias diode
    variable starving_ratio 4
}

# A pin driven through a poly resistor (about 10 kohm) from a voltage source, or from several
# sources in series when value is a list of source texts (two tones).
proc fixture::drive {name node value {series 0}} {
    variable source_length
    if {!$series} {
        set value [list $value]
    }
    set lines {}
    set lower 0
    set index 0
    foreach text $value {
        set upper ${node}_src$index
        lappend lines "V$name$index $upper $lower $text"
        set lower $upper
        incr index
    }
    lappend lines "XR$name $lower $node 0 sky130_fd_pr__res_high_po_0p35 l=$source_length"
    return $lines
}

# Six DAC bits of a sign-magnitude code: |code| on the first five, the sign on the last.
proc fixture::code_bits {code} {
    if {![string is integer -strict $code] || $code < -31 || $code > 31} {
        error "code out of range: $code"
    }
    set magnitude [expr {abs($code)}]
    set bits [lmap bit {0 1 2 3 4} {expr {($magnitude >> $bit) & 1}}]
    lappend bits [expr {$code < 0}]
}

# PWL text of a pin that follows a list of {start level} steps, with real edges. Levels are
# numbers or parameter expressions such as {vdd}.
proc fixture::steps {steps} {
    variable edge
    set points {}
    set previous {}
    foreach step $steps {
        lassign $step start level
        if {$previous eq ""} {
            lappend points 0 $level
        } elseif {$level ne $previous} {
            lappend points $start $previous [expr {$start + $edge}] $level
        }
        set previous $level
    }
    if {[llength $points] == 2} {
        return [lindex $points 1]
    }
    return "pwl([join $points { }])"
}

# Supplies, trim pins and input bias common to every fixture.
proc fixture::common {trim_code} {
    set lines [list "Vdda vdda 0 {vdd}" "Vddd vddd 0 {vddd}" "Vssd vssd 0 0"]
    foreach bit [trim::bits $trim_code] index {0 1 2 3} {
        lappend lines {*}[fixture::drive trim$index trim$index "{vdd*$bit}"]
    }
    return $lines
}

# Summing nodes that the outputs of the DACs and the transconductor reach in the channel's
# netlist, as a dict {aa {san sap} ba {...} ab {...} gm {...}} of {outp outn} for each.
proc fixture::wiring {{path {}}} {
    if {$path eq ""} {
        set path [file join $spice::root cells channel.spice]
    }
    set text [regsub -all {\n\+} [spice::slurp $path] " "]
    set result [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set instance [string tolower [lindex $fields 0]]
        if {$instance in {xaa xba xab} && [lindex $fields end] eq "dac"} {
            dict set result [string range $instance 1 end] [lrange $fields end-2 end-1]
        } elseif {$instance eq "xgm" && [lindex $fields end] eq "transconductor"} {
            dict set result gm [lrange $fields 5 6]
        }
    }
    foreach block {aa ba ab gm} {
        if {![dict exists $result $block]} {
            error "$path: no instance X$block"
        }
    }
    return $result
}

# The VCO fixture: bias, both pairs, the three DACs with codes from sources, the transconductor
# with its inputs at 0.6 V, and the counter logic as the clock load. segments is a list of
# {start aa ba ab ?vin?}: from each start time the three DACs hold those codes and, where vin is
# given, the inputs sit at 0.6 V +- vin/2. The DACs and the transconductor reach the summing
# nodes as the channel's netlist wires them, each output through a 0 V source that serves as
# an ammeter, i(vm_X_p) and i(vm_X_n) for outp and outn (i(vm_ba_p) is the current that DAC
# BA's outp sinks from the minus ring of pair A), and so does each DAC reference (i(vm_ref_X))
# and each pair's bias input (i(vm_ref_pa), i(vm_ref_pb)).
proc fixture::vco {trim_code segments} {
    set wiring [fixture::wiring]
    set lines [fixture::common $trim_code]
    foreach input {inp inn} sign {1 -1} {
        set steps {}
        foreach segment $segments {
            set vin [expr {[llength $segment] > 4 ? [lindex $segment 4] : 0.0}]
            lappend steps [list [lindex $segment 0] [expr {0.6 + $sign * $vin / 2.0}]]
        }
        lappend lines {*}[fixture::drive $input $input [fixture::steps $steps]]
    }
    lappend lines {*}[fixture::drive rst rst_n 0] {*}[fixture::drive oct0 oct0 0] \
        {*}[fixture::drive oct1 oct1 0]
    foreach dac {aa ba ab} column {1 2 3} {
        for {set bit 0} {$bit < 6} {incr bit} {
            set steps {}
            foreach segment $segments {
                set level [lindex [fixture::code_bits [lindex $segment $column]] $bit]
                lappend steps [list [lindex $segment 0] [expr {$level ? "{vdd}" : 0}]]
            }
            lappend lines {*}[fixture::drive ${dac}$bit ${dac}$bit [fixture::steps $steps]]
        }
    }
    lappend lines \
        "Xbias vdda 0 trim0 trim1 trim2 trim3 ipa ipb iab iba iaa igm bias" \
        "Xpa vdda 0 ref_pa sap san clk_ap clk_an vco_pair" \
        "Xpb vdda 0 ref_pb sbp sbn clk_bp clk_bn vco_pair" \
        "Xgm vdda 0 inp inn gm_p gm_n igm trim0 trim1 trim2 trim3 transconductor" \
        "Xaa vdda 0 ref_aa aa0 aa1 aa2 aa3 aa4 aa5 aa_p aa_n dac" \
        "Xba vdda 0 ref_ba ba0 ba1 ba2 ba3 ba4 ba5 ba_p ba_n dac" \
        "Xab vdda 0 ref_ab ab0 ab1 ab2 ab3 ab4 ab5 ab_p ab_n dac" \
        "Vm_ref_aa iaa ref_aa 0" "Vm_ref_ba iba ref_ba 0" "Vm_ref_ab iab ref_ab 0" \
        "Vm_ref_pa ipa ref_pa 0" "Vm_ref_pb ipb ref_pb 0" \
        "Xlogic vddd vssd rst_n oct0 oct1 clk_ap clk_an clk_bp clk_bn la0 la1 la2 la3 la4 la5 lb0 lb1 lb2 lb3 lb4 lb5 counter_logic" \
        "Cw_sap sap 0 20f" "Cw_san san 0 20f" "Cw_sbp sbp 0 20f" "Cw_sbn sbn 0 20f"
    dict for {block nodes} $wiring {
        lassign $nodes outp outn
        lappend lines "Vm_${block}_p $outp ${block}_p 0" "Vm_${block}_n $outn ${block}_n 0"
    }
    return $lines
}

# The whole channel with its input from sources through the source impedance.
# input_plus, input_minus: lists of source texts (PWL or SIN), in series on each input.
proc fixture::channel {trim_code input_plus input_minus reset_release} {
    set lines [fixture::common $trim_code]
    lappend lines {*}[fixture::drive inp inp $input_plus 1] {*}[fixture::drive inn inn $input_minus 1]
    lappend lines {*}[fixture::drive rst rst_n [fixture::steps [list {0 0} [list $reset_release "{vdd}"]]]]
    lappend lines {*}[fixture::drive oct0 oct0 0] {*}[fixture::drive oct1 oct1 0]
    lappend lines "Xchannel vdda 0 vddd vssd inp inn trim0 trim1 trim2 trim3 oct0 oct1 rst_n clk_ap clk_an clk_bp clk_bn a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 channel"
    return $lines
}

# Edge times of the four restored clocks after a run that wrote them with wrdata.
proc fixture::clock_edges {path} {
    set data [waves::read_wrdata $path {ap an bp bn}]
    set time [dict get $data time]
    set threshold [expr {[spice::env SIGNOFF_VDD] / 2.0}]
    set edges [dict create]
    foreach ring {ap an bp bn} {
        dict set edges $ring [phase::rising_edges $time [dict get $data $ring] $threshold]
    }
    return $edges
}

# Two adjacent phases of every ring. Their difference rises through zero once a period, and its
# edge takes about 100 ns, so the solver's time points place the crossing within a nanosecond,
# where the restored clock, whose edge the solver steps across, is off by several.
proc fixture::ring_phases {} {
    return {ap {xpa.php0 xpa.php1} an {xpa.phn0 xpa.phn1} bp {xpb.php0 xpb.php1} bn {xpb.phn0 xpb.phn1}}
}

# Rising zero crossings of each ring's phase difference after a run that wrote the phases of
# fixture::ring_phases with wrdata, in that order.
proc fixture::phase_crossings {path} {
    set names {}
    foreach {ring nodes} [fixture::ring_phases] {
        lappend names ${ring}_0 ${ring}_1
    }
    set data [waves::read_wrdata $path $names]
    set time [dict get $data time]
    set crossings [dict create]
    foreach {ring nodes} [fixture::ring_phases] {
        set difference [lmap first [dict get $data ${ring}_0] second [dict get $data ${ring}_1] {
            expr {$first - $second}
        }]
        dict set crossings $ring [phase::rising_edges $time $difference 0.0]
    }
    return $crossings
}

# Mean frequency of every ring between two times; a ring with too few edges reads 0 Hz.
proc fixture::frequencies {edges start stop} {
    set result [dict create]
    dict for {ring times} $edges {
        set kept [lmap t $times {expr {$t >= $start && $t <= $stop ? $t : [continue]}}]
        if {[llength $kept] < 3} {
            dict set result $ring 0.0
        } else {
            dict set result $ring [expr {([llength $kept] - 1) / ([lindex $kept end] - [lindex $kept 0])}]
        }
    }
    return $result
}

# Name of a node inside a ring of a VCO pair instance, for probes: xpa.xvp.m on the schematic,
# xpa.xvp_m once the pair is extracted, whose netlist is flat.
proc fixture::pair_node {netlist pair ring node} {
    set text [spice::slurp $netlist]
    if {[regexp -nocase {\.subckt\s+vco_pair\s} $text]} {
        if {[regexp -nocase "\\m${ring}_${node}\\M" $text]} {
            return $pair.${ring}_$node
        }
        return $pair.$ring.$node
    }
    error "$netlist holds no vco_pair"
}

# Current of every ring (A) from the fixture's meters: its starving sink, taken as the pair's
# bias input times the starving ratio, plus every DAC and transconductor output on its summing
# node. currents holds the mean of each meter: aa_p ... gm_n as i(vm_X), ref_pa and ref_pb.
proc fixture::ring_currents {wiring currents} {
    variable starving_ratio
    set result [dict create]
    foreach {ring node pair} {ap sap pa an san pa bp sbp pb bn sbn pb} {
        if {![dict exists $currents ref_$pair]} {
            error "no current for meter ref_$pair"
        }
        set total [expr {$starving_ratio * [dict get $currents ref_$pair]}]
        dict for {block nodes} $wiring {
            foreach side {p n} output $nodes {
                if {$output ne $node} {
                    continue
                }
                if {![dict exists $currents ${block}_$side]} {
                    error "no current for meter ${block}_$side"
                }
                set total [expr {$total + [dict get $currents ${block}_$side]}]
            }
        }
        dict set result $ring $total
    }
    return $result
}

# The count-th full-swing rising edge of a clock that ends at or after a time, and the
# full-swing falling edge after it, from phase::transitions, as {rise fall} durations.
proc fixture::cycle_edges {transitions count {after 0.0}} {
    set rises 0
    set rise {}
    foreach edge $transitions {
        lassign $edge kind time duration
        if {$kind eq "rise"} {
            if {$rise eq "" && $time >= $after} {
                incr rises
                if {$rises == $count} {
                    set rise $duration
                }
            }
        } elseif {$rise ne ""} {
            return [list $rise $duration]
        }
    }
    if {$rise ne ""} {
        error "no full-swing falling edge after rising edge $count"
    }
    error "$rises full-swing rising edges where $count are needed"
}

# Nets inside one instance of a subcircuit, as paths below the instance (php0, and xvp.m on the
# schematic or xvp_m once extracted): the nets of its devices and of the subcircuits of the same
# netlist that it instantiates, less its ports and ground.
proc fixture::subckt_nets {netlist name} {
    set text [regsub -all {\n\+} [spice::slurp $netlist] " "]
    set current {}
    foreach line [split [string tolower $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            set current [lindex $fields 1]
            set ports($current) [lsearch -all -inline -not [lrange $fields 2 end] *=*]
            set body($current) {}
        } elseif {$first eq ".ends"} {
            set current {}
        } elseif {$current ne "" && [regexp {^[xmcrdl]} $first]} {
            lappend body($current) $fields
        }
    }
    set name [string tolower $name]
    if {![info exists body($name)]} {
        error "$netlist holds no subcircuit $name"
    }
    set result {}
    fixture::collect_nets $name {} $ports($name) body ports result
    return $result
}

proc fixture::collect_nets {name prefix outer body_name ports_name result_name} {
    upvar 1 $body_name body $ports_name ports $result_name result
    foreach fields $body($name) {
        set words [lsearch -all -inline -not $fields *=*]
        if {[string index [lindex $words 0] 0] eq "x"} {
            set nodes [lrange $words 1 end-1]
            set child [lindex $words end]
        } else {
            set nodes [lrange $words 1 2]
            set child {}
            if {[string index [lindex $words 0] 0] eq "m"} {
                set nodes [lrange $words 1 4]
            }
        }
        foreach node $nodes {
            set path $prefix$node
            if {$node ni $outer && $node ne "0" && $path ni $result} {
                lappend result $path
            }
        }
        if {[info exists body($child)]} {
            fixture::collect_nets $child $prefix[lindex $words 0]. $ports($child) body ports result
        }
    }
}

# Where to restart a settled run for a clock-edge run: the last rise of the slowest ring that
# leaves room in the run, with the restart a tenth of its period before it, and the run long
# enough for every listed ring to make a rise at least a twentieth of its own period after the
# restart and the fall after that. rises, falls: ring -> mid-level crossing times of its clock;
# periods: ring -> period (s); the restart lies in {from until}. Returns {restart length}.
proc fixture::restart_plan {rises falls periods from until} {
    set slowest {}
    dict for {ring period} $periods {
        if {!($period > 0)} {
            error "ring $ring has no period"
        }
        if {$slowest eq "" || $period > [dict get $periods $slowest]} {
            set slowest $ring
        }
    }
    if {$slowest eq ""} {
        error "no ring periods"
    }
    set longest [dict get $periods $slowest]
    foreach rise [lreverse [dict get $rises $slowest]] {
        set restart [expr {$rise - 0.1 * $longest}]
        if {$restart < $from} {
            break
        }
        set end 0.0
        dict for {ring period} $periods {
            set after [expr {$restart + 0.05 * $period}]
            set kept [lmap t [dict get $rises $ring] {expr {$t >= $after ? $t : [continue]}}]
            set fall {}
            if {[llength $kept]} {
                set first [lindex $kept 0]
                set later [lmap t [dict get $falls $ring] {expr {$t > $first ? $t : [continue]}}]
                set fall [lindex $later 0]
            }
            if {$fall eq ""} {
                set end {}
                break
            }
            set end [expr {max($end, $fall)}]
        }
        if {$end ne "" && $end <= $until} {
            return [list $restart [expr {$end - $restart + 0.05 * $longest}]]
        }
    }
    error "no rise of ring $slowest leaves room for a restart between $from and $until s"
}

# Index of the last sample at or before a time at which every clock lies within a tenth of the
# supply of a rail, so that no restorer is caught mid-edge. clocks: list of value lists.
proc fixture::quiet_sample {time clocks vdd target} {
    set found -1
    for {set i 0} {$i < [llength $time] && [lindex $time $i] <= $target} {incr i} {
        set quiet 1
        foreach values $clocks {
            set v [lindex $values $i]
            if {$v > 0.1 * $vdd && $v < 0.9 * $vdd} {
                set quiet 0
                break
            }
        }
        if {$quiet} {
            set found $i
        }
    }
    if {$found < 0} {
        error "no quiet sample at or before $target s"
    }
    return $found
}

# Mean frequency of every ring from its second rising edge on, which leaves out the first period
# after the operating point; a ring with fewer than three edges from there reads 0 Hz.
proc fixture::settled_frequencies {edges} {
    set result [dict create]
    dict for {ring times} $edges {
        set kept [lrange $times 1 end]
        if {[llength $kept] < 3} {
            dict set result $ring 0.0
        } else {
            dict set result $ring [expr {([llength $kept] - 1) / ([lindex $kept end] - [lindex $kept 0])}]
        }
    }
    return $result
}
