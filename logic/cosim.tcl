#!/usr/bin/env tclsh
# counter_logic for the transistor benches: pin cells in transistors, counter_core in Icarus
#
# usage: tclsh logic/cosim.tcl netlist.json pins.spice logic.spice shim.v cells.txt vvp
# Reads the Yosys JSON of counter_logic and writes two ngspice subcircuits, counter_logic_pins
# with the kit cells at the pins and counter_logic around it with the bridges and the core, the
# one-vector shim around counter_core that d_cosim needs, and the list of kit cells used. vvp is
# the compiled shim that counter_logic names; it is written as an absolute path, because ngspice
# resolves it against its own working directory.
package require json

namespace eval cosim {
    variable top counter_logic
    variable core counter_core
    variable kit_prefix sky130_fd_sc_hd__
    variable clock_buffer {^sky130_fd_sc_hd__clkbuf_}
    # ports that only the energy readout reads; they stay out of every transistor run
    variable readout {gray_ap gray_an}
    variable supplies {VPWR vddd VPB vddd VGND vssd VNB vssd}
    # estimated wire: a clock net's base and each pin it reaches; any other pin net
    variable clock_wire 2e-15
    variable clock_wire_per_pin 1e-15
    variable pin_wire 3e-15
}

proc cosim::fail {message} {
    return -code error "cosim.tcl: $message"
}

proc cosim::read_text {path} {
    if {[catch {open $path r} channel]} {
        cosim::fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc cosim::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Pin order of every subcircuit of the kit's cell SPICE.
proc cosim::kit_pins {path} {
    set pins [dict create]
    set current ""
    foreach line [split [cosim::read_text $path] \n] {
        if {[regexp {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            set current $name
            dict set pins $name [lsearch -all -inline -not [regexp -all -inline {\S+} $rest] *=*]
        } elseif {$current ne "" && [string match +* $line]} {
            dict lappend pins $current {*}[lsearch -all -inline -not \
                [regexp -all -inline {\S+} [string range $line 1 end]] *=*]
        } else {
            set current ""
        }
    }
    if {[dict size $pins] == 0} {
        cosim::fail "no subcircuits in $path"
    }
    return $pins
}

proc cosim::module {design name} {
    if {![dict exists $design modules $name]} {
        cosim::fail "module $name missing from the netlist"
    }
    dict get $design modules $name
}

# Names of a module's port bits, in port order: a vector port gives name0, name1, ...
# Returns a list of {name direction bit}, without the ports named in skip.
proc cosim::port_bits {module {skip {}}} {
    set result {}
    dict for {port data} [dict get $module ports] {
        if {$port in $skip} {
            continue
        }
        set bits [dict get $data bits]
        set direction [dict get $data direction]
        if {[llength $bits] == 1} {
            lappend result [list $port $direction [lindex $bits 0]]
        } else {
            set index 0
            foreach bit $bits {
                lappend result [list $port$index $direction $bit]
                incr index
            }
        }
    }
    return $result
}

# Cell lines of one kit cell: its pins in the kit's order, supplies by name, other pins from
# the connection map (pin -> node).
proc cosim::cell_line {instance type nodes kit} {
    variable supplies
    if {![dict exists $kit $type]} {
        cosim::fail "kit cell $type not found in the kit's SPICE"
    }
    set words [list X$instance]
    foreach pin [dict get $kit $type] {
        if {[dict exists $supplies $pin]} {
            lappend words [dict get $supplies $pin]
        } elseif {[dict exists $nodes $pin]} {
            lappend words [dict get $nodes $pin]
        } else {
            cosim::fail "pin $pin of $instance ($type) is not connected"
        }
    }
    lappend words $type
    return [join $words]
}

proc cosim::node_name {text} {
    regsub -all {[^A-Za-z0-9_]} $text _ text
    return $text
}

proc cosim::capacitance {farads} {
    format %.3gf [expr {$farads * 1e15}]
}

# The whole conversion; returns a dict of the pins and logic subcircuits, the shim and the kit
# cells used.
proc cosim::convert {netlist_text kit vvp} {
    variable top
    variable core
    variable kit_prefix
    variable clock_buffer
    variable clock_wire
    variable clock_wire_per_pin
    variable pin_wire
    variable readout

    if {[catch {json::json2dict $netlist_text} design]} {
        cosim::fail "netlist is not JSON: $design"
    }
    set top_module [cosim::module $design $top]
    set core_module [cosim::module $design $core]

    # node names of the top module's bits
    set subckt_ports {vddd vssd}
    foreach entry [cosim::port_bits $top_module $readout] {
        lassign $entry name direction bit
        dict set node $bit $name
        lappend subckt_ports $name
    }
    dict for {name data} [dict get $top_module netnames] {
        set bits [dict get $data bits]
        foreach bit $bits index [lsearch -all $bits *] {
            if {[dict exists $node $bit] || ![string is integer -strict $bit]} {
                continue
            }
            set suffix [expr {[llength $bits] > 1 ? $index : ""}]
            dict set node $bit [cosim::node_name $name$suffix]
        }
    }

    # the one core instance and the kit cells around it
    set core_instance ""
    set cells {}
    dict for {instance data} [dict get $top_module cells] {
        set type [dict get $data type]
        if {$type eq $core} {
            if {$core_instance ne ""} {
                cosim::fail "more than one $core in $top"
            }
            set core_instance $data
        } elseif {[string match $kit_prefix* $type]} {
            lappend cells $instance $data
        } else {
            cosim::fail "cell $instance of $top is neither a kit cell nor $core"
        }
    }
    if {$core_instance eq ""} {
        cosim::fail "no $core in $top"
    }

    # core ports, in the core's own order
    set inputs {}
    set outputs {}
    foreach entry [cosim::port_bits $core_module $readout] {
        lassign $entry name direction
        set bits [dict get $core_instance connections $name]
        if {[llength $bits] != 1} {
            cosim::fail "core port $name is not a single bit"
        }
        set bit [lindex $bits 0]
        if {![dict exists $node $bit]} {
            cosim::fail "core port $name is not connected in $top"
        }
        switch $direction {
            input {lappend inputs $name [dict get $node $bit]}
            output {lappend outputs $name [dict get $node $bit]}
            default {cosim::fail "core port $name is $direction"}
        }
    }

    # pins that each core input reaches inside the core: port -> list of {instance type pin}
    set core_ports [dict create]
    foreach entry [cosim::port_bits $core_module $readout] {
        lassign $entry name direction bit
        dict set core_ports $bit $name
        dict set fanout $name {}
    }
    dict for {instance data} [dict get $core_module cells] {
        dict for {pin bits} [dict get $data connections] {
            if {[dict get $data port_directions $pin] ne "input"} {
                continue
            }
            foreach bit $bits {
                if {[dict exists $core_ports $bit]} {
                    dict lappend fanout [dict get $core_ports $bit] \
                        [list $instance [dict get $data type] $pin]
                }
            }
        }
    }

    # The pin cells are a subcircuit of their own, with the core's nets as ports, so that a bench
    # that holds the logic in reset can use them without the core.
    set core_nets [concat [dict values $inputs] [dict values $outputs]]
    set used [dict create]
    set lines {}
    lappend lines "* ${top}_pins: the kit cells at the pins of $top, in transistors" \
        "* Generated by logic/cosim.tcl from the Yosys netlist; rebuilt by make, not edited." "" \
        ".subckt ${top}_pins [join $subckt_ports] [join $core_nets]"

    # pin cells
    lappend lines "* pin cells"
    set loads {}
    set wires {}
    foreach {instance data} $cells {
        set type [dict get $data type]
        set nodes [dict create]
        dict for {pin bits} [dict get $data connections] {
            dict set nodes $pin [dict get $node [lindex $bits 0]]
        }
        lappend lines [cosim::cell_line [cosim::node_name $instance] $type $nodes $kit]
        dict set used $type 1

        # the net that this cell drives into the core, if any
        set driven ""
        dict for {pin direction} [dict get $data port_directions] {
            if {$direction eq "output"} {
                set net [dict get $nodes $pin]
                foreach {port core_net} $inputs {
                    if {$core_net eq $net} {
                        set driven $port
                    }
                }
            }
        }
        if {$driven eq ""} {
            continue
        }
        if {![regexp $clock_buffer $type]} {
            lappend wires "Cw_$net $net vssd [cosim::capacitance $pin_wire]"
            continue
        }

        # Transistor copies of the clock pins that the buffer reaches, other inputs low.
        set count 0
        foreach sink [dict get $fanout $driven] {
            lassign $sink sink_instance sink_type sink_pin
            incr count
            set copy load_[cosim::node_name $instance]_$count
            set copy_nodes [dict create]
            dict for {pin direction} [dict get $core_module cells $sink_instance port_directions] {
                if {$pin eq $sink_pin} {
                    dict set copy_nodes $pin $net
                } elseif {$direction eq "input"} {
                    dict set copy_nodes $pin vssd
                } else {
                    dict set copy_nodes $pin ${copy}_[string tolower $pin]
                }
            }
            lappend loads [cosim::cell_line $copy $sink_type $copy_nodes $kit]
            dict set used $sink_type 1
        }
        if {$count == 0} {
            cosim::fail "clock buffer $instance reaches no pin of $core"
        }
        lappend wires "Cw_$net $net vssd [cosim::capacitance [expr {$clock_wire + $count * $clock_wire_per_pin}]]"
    }
    lappend lines "" "* clock loads" {*}$loads "" "* estimated wire loads" {*}$wires ".ends ${top}_pins"
    set pins "[join $lines \n]\n"

    # bridges and core
    # The first node of a bracket list is the shim vector's most significant bit.
    set digital_in [lmap {port net} $inputs {string cat d_$port}]
    set digital_out [lmap {port net} $outputs {string cat d_$port}]
    set lines {}
    lappend lines "* $top: pin cells in transistors, $core event-driven in Icarus" \
        "* Generated by logic/cosim.tcl from the Yosys netlist; rebuilt by make, not edited." "" \
        ".subckt $top [join $subckt_ports]" \
        ".model counter_to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}" \
        ".model counter_to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p" \
        ".model counter_core_events d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]" \
        "Xpins [join $subckt_ports] [join $core_nets] ${top}_pins" \
        "Ain \[[join [dict values $inputs]]\] \[[join $digital_in]\] counter_to_logic" \
        "Acore \[[join $digital_in]\] \[[join $digital_out]\] counter_core_events" \
        "Aout \[[join $digital_out]\] \[[join [dict values $outputs]]\] counter_to_analog" \
        ".ends $top"

    # shim
    set width_in [expr {[llength $inputs] / 2}]
    set width_out [expr {[llength $outputs] / 2}]
    set connections {}
    set index [expr {$width_in - 1}]
    foreach {port net} $inputs {
        lappend connections ".$port\(in\[$index\])"
        incr index -1
    }
    set index [expr {$width_out - 1}]
    foreach {port net} $outputs {
        lappend connections ".$port\(out\[$index\])"
        incr index -1
    }
    foreach port $readout {
        if {[dict exists $core_module ports $port]} {
            lappend connections ".$port\(\)"
        }
    }
    set shim [join [list \
        "// One input and one output vector around $core, for d_cosim with Icarus." \
        "// Generated by logic/cosim.tcl; the first port is the most significant bit." \
        "`timescale 1ns / 1ps" \
        "module counter_cosim (" \
        "  input  wire \[[expr {$width_in - 1}]:0\] in," \
        "  output wire \[[expr {$width_out - 1}]:0\] out" \
        ");" "" \
        "  $core core (" \
        "    [join $connections ",\n    "]" \
        "  );" "" \
        "  // +activity<path> records every input change for the flow's power estimate" \
        "  integer activity = 0;" \
        "  reg \[8*1024-1:0\] activity_path;" "" \
        "  initial if (\$value\$plusargs(\"activity%s\", activity_path)) begin" \
        "    activity = \$fopen(activity_path, \"w\");" \
        "    \$fwrite(activity, \"inputs [dict keys $inputs]\\n\");" \
        "  end" "" \
        "  always @(in) if (activity != 0) \$fwrite(activity, \"%0.3f %b\\n\", \$realtime, in);" "" \
        "endmodule" ""] \n]

    return [dict create pins $pins spice "[join $lines \n]\n" shim $shim \
                cells [lsort [dict keys $used]]]
}

proc cosim::main {arguments} {
    if {[llength $arguments] != 6} {
        cosim::fail "usage: cosim.tcl netlist.json pins.spice logic.spice shim.v cells.txt vvp"
    }
    lassign $arguments netlist pins spice shim cells vvp
    if {![info exists ::env(PDK_ROOT)]} {
        cosim::fail "PDK_ROOT is not set"
    }
    set kit [cosim::kit_pins \
        $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    set result [cosim::convert [cosim::read_text $netlist] $kit [file normalize $vvp]]
    cosim::write_text $pins [dict get $result pins]
    cosim::write_text $spice [dict get $result spice]
    cosim::write_text $shim [dict get $result shim]
    cosim::write_text $cells "[join [dict get $result cells] \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cosim::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
