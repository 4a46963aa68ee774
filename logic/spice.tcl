#!/usr/bin/env tclsh
# Yosys gate netlist of counter_logic to an ngspice subcircuit on the kit's sky130_fd_sc_hd cells

# usage: tclsh logic/spice.tcl ?netlist? ?spice? ?cells?
set netlist_file [expr {$argc > 0 ? [lindex $argv 0] : "build/logic/counter_logic.v"}]
set spice_file   [expr {$argc > 1 ? [lindex $argv 1] : "build/logic/counter_logic.spice"}]
set cells_file   [expr {$argc > 2 ? [lindex $argv 2] : "build/logic/cells.txt"}]
set pdk_root     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_file     $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

set top        counter_logic
set cell_match {^sky130_fd_sc_hd__}
set port_order {vddd vssd rst_n oct0 oct1 phi1_ap phi2_ap phi1_an phi2_an
                phi1_bp phi2_bp phi1_bn phi2_bn a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5}
set supply_pin {VPWR vddd VPB vddd VGND vssd VNB vssd}

proc fail {message} {
    puts stderr "spice.tcl: error: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# kit cell subcircuits
# Continuation lines are joined first, then every subcircuit keeps its pin list and its
# device lines, so the transistor count can recurse into cells built from other cells.
set kit_lines {}
foreach line [split [read_text $kit_file] "\n"] {
    if {[string match "+*" $line] && [llength $kit_lines]} {
        lset kit_lines end "[lindex $kit_lines end] [string range $line 1 end]"
    } else {
        lappend kit_lines $line
    }
}

set current ""
foreach line $kit_lines {
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words]} continue
    set key [string tolower [lindex $words 0]]
    if {$key eq ".subckt"} {
        set current [lindex $words 1]
        set kit_pins($current) [lsearch -all -inline -not [lrange $words 2 end] *=*]
        set kit_devices($current) {}
    } elseif {$key eq ".ends"} {
        set current ""
    } elseif {$current ne "" && [string match {[xXmM]*} $key]} {
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} { set model $word }
        }
        lappend kit_devices($current) $model
    }
}
if {![array size kit_pins]} { fail "no subcircuits found in $kit_file" }

proc transistors {cell} {
    global kit_devices
    set count 0
    foreach model $kit_devices($cell) {
        if {[info exists kit_devices($model)]} {
            incr count [transistors $model]
        } elseif {[string match sky130_fd_pr__*fet* $model]} {
            incr count
        } else {
            fail "cell $cell holds a device of unknown model $model"
        }
    }
    return $count
}

# netlist tokens
set text [read_text $netlist_file]
regsub -all {/\*.*?\*/} $text " " text
regsub -all {//[^\n]*} $text " " text

set token_pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBhHdD][0-9a-fA-FxXzZ_]+|[0-9]+|[\[\]:{},().=;]|\S}
set tokens [regexp -all -inline $token_pattern $text]
set position 0

proc peek {} {
    global tokens position
    return [lindex $tokens $position]
}

proc next {} {
    global tokens position
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc expect {wanted} {
    set token [next]
    if {$token ne $wanted} { fail "expected '$wanted' in netlist, found '$token'" }
}

proc bare {name} {
    if {[string index $name 0] eq "\\"} { return [string range $name 1 end] }
    return $name
}

# bit lists
# Every net expression becomes a list of single bits, MSB first: "name idx" for a bit of a
# declared vector, "name" for a scalar, "1" or "0" for a constant.
proc constant_bits {literal} {
    if {![regexp {^([0-9]+)'[sS]?([bBhHdD])([0-9a-fA-F_]+)$} $literal -> width base digits]} {
        fail "constant $literal has x or z bits or is not understood"
    }
    set digits [string map {_ ""} $digits]
    switch -- [string tolower $base] {
        b { set value [expr "0b$digits"] }
        h { set value [expr "0x$digits"] }
        d { set value [scan $digits %lld] }
    }
    set bits {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend bits [expr {($value >> $i) & 1}]
    }
    return $bits
}

proc vector_bits {name msb lsb} {
    set bits {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set i $msb} {$i != $lsb + $step} {incr i $step} { lappend bits [list $name $i] }
    return $bits
}

proc expression_bits {} {
    global range
    set token [next]
    if {$token eq "\{"} {
        set bits {}
        while 1 {
            lappend bits {*}[expression_bits]
            set token [next]
            if {$token eq "\}"} break
            if {$token ne ","} { fail "unexpected '$token' in a concatenation" }
        }
        return $bits
    }
    if {[string match {[0-9]*'*} $token]} { return [constant_bits $token] }
    if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $token]} { fail "unexpected '$token' in a net expression" }
    set name [bare $token]
    if {![info exists range($name)]} { fail "net $name is not declared" }
    if {[peek] eq "\["} {
        next
        set msb [next]
        set lsb $msb
        if {[peek] eq ":"} { next; set lsb [next] }
        expect "\]"
        if {![string is integer -strict $msb] || ![string is integer -strict $lsb]} { fail "bad select on $name" }
        if {$range($name) eq ""} { fail "bit select on scalar net $name" }
        return [vector_bits $name $msb $lsb]
    }
    if {$range($name) eq ""} { return [list $name] }
    return [vector_bits $name {*}$range($name)]
}

# module body
expect module
set module_name [bare [next]]
if {$module_name ne $top} { fail "netlist module is $module_name, not $top" }
while {[next] ne ";"} {}

set instances {}
set assignments {}
set directions [dict create]
while 1 {
    set token [next]
    if {$token eq "endmodule"} break
    if {$token eq ""} { fail "netlist ends inside module $top" }
    if {$token in {input output inout wire}} {
        set bounds ""
        if {[peek] eq "\["} {
            next
            set msb [next]
            expect ":"
            set lsb [next]
            expect "\]"
            set bounds [list $msb $lsb]
        }
        while 1 {
            set name [bare [next]]
            set range($name) $bounds
            if {$token ne "wire"} { dict set directions $name $token }
            set separator [next]
            if {$separator eq ";"} break
            if {$separator ne ","} { fail "unexpected '$separator' in a declaration" }
        }
    } elseif {$token eq "assign"} {
        set left [expression_bits]
        expect "="
        set right [expression_bits]
        expect ";"
        if {[llength $left] != [llength $right]} { fail "assign widths differ: $left = $right" }
        lappend assignments [list $left $right]
    } elseif {[regexp $cell_match $token]} {
        set cell $token
        set instance [bare [next]]
        expect "("
        set pins [dict create]
        if {[peek] ne ")"} {
            while 1 {
                expect "."
                set pin [next]
                expect "("
                if {[peek] eq ")"} { fail "pin $pin of $instance ($cell) is left open" }
                set bits [expression_bits]
                expect ")"
                if {[llength $bits] != 1} { fail "pin $pin of $instance ($cell) is [llength $bits] bits wide" }
                if {[dict exists $pins $pin]} { fail "pin $pin of $instance is connected twice" }
                dict set pins $pin [lindex $bits 0]
                set separator [next]
                if {$separator eq ")"} break
                if {$separator ne ","} { fail "unexpected '$separator' in instance $instance" }
            }
        } else {
            next
        }
        expect ";"
        lappend instances [list $cell $instance $pins]
    } else {
        fail "unexpected '$token' in module $top (cell outside sky130_fd_sc_hd or unknown statement)"
    }
}

# nets
# Assignments only alias bits, so the bits are merged into nets, each named after its port
# bit, a supply for a constant, or else its first name.
proc bit_key {bit} { return [join $bit ,] }

proc root {key} {
    global parent
    if {![info exists parent($key)]} { set parent($key) $key }
    while {$parent($key) ne $key} {
        set parent($key) $parent($parent($key))
        set key $parent($key)
    }
    return $key
}

foreach assignment $assignments {
    foreach left [lindex $assignment 0] right [lindex $assignment 1] {
        set parent([root [bit_key $left]]) [root [bit_key $right]]
    }
}

proc port_node {bit} {
    global port_order
    set node [string tolower [join $bit ""]]
    if {$node ni $port_order} { fail "port bit [join $bit {[}]\] is not a port of the subcircuit" }
    return $node
}

foreach key [array names parent] { lappend members([root $key]) $key }

proc node_of {bit} {
    global members directions node_cache port_order
    set class [root [bit_key $bit]]
    if {[info exists node_cache($class)]} { return $node_cache($class) }
    set candidates [expr {[info exists members($class)] ? $members($class) : [list $class]}]
    set fixed {}
    foreach key [lsort $candidates] {
        set member [split $key ,]
        if {$member eq "1"} {
            lappend fixed vddd
        } elseif {$member eq "0"} {
            lappend fixed vssd
        } elseif {[dict exists $directions [lindex $member 0]]} {
            lappend fixed [port_node $member]
        }
    }
    set fixed [lsort -unique $fixed]
    if {[llength $fixed] > 1} { fail "net joins [join $fixed { and }], which a netlist of cells cannot do" }
    if {[llength $fixed] == 1} {
        set node [lindex $fixed 0]
    } else {
        set first [lindex [lsort $candidates] 0]
        set node [string tolower [regsub -all {[^A-Za-z0-9_]} [join [split $first ,] _] _]]
        if {[string match {[0-9]*} $node]} { set node n$node }
        if {$node in $port_order} { fail "internal net $first would take the port name $node" }
    }
    set node_cache($class) $node
    return $node
}

# instances
set lines {}
set used [dict create]
set total_transistors 0
set node_owner [dict create]
set instance_names [dict create]
foreach entry $instances {
    lassign $entry cell instance pins
    if {![info exists kit_pins($cell)]} { fail "cell $cell of $instance is not in $kit_file" }
    set name x[string tolower [regsub -all {[^A-Za-z0-9_]} $instance _]]
    if {[dict exists $instance_names $name]} { fail "instance name $name is not unique" }
    dict set instance_names $name 1

    foreach pin [dict keys $pins] {
        if {$pin ni $kit_pins($cell)} { fail "$instance connects pin $pin, which $cell does not have" }
    }

    set nodes {}
    foreach pin $kit_pins($cell) {
        if {[dict exists $supply_pin $pin]} {
            if {[dict exists $pins $pin]} { fail "supply pin $pin of $instance is connected in the netlist" }
            lappend nodes [dict get $supply_pin $pin]
        } elseif {[dict exists $pins $pin]} {
            set bit [dict get $pins $pin]
            set node [node_of $bit]
            set class [root [bit_key $bit]]
            if {[dict exists $node_owner $node] && [dict get $node_owner $node] ne $class} {
                fail "two nets map to node $node"
            }
            dict set node_owner $node $class
            lappend nodes $node
        } else {
            fail "pin $pin of $cell is not connected on $instance"
        }
    }

    lappend lines "$name [join $nodes] $cell"
    dict incr used $cell
    incr total_transistors [transistors $cell]
}
if {![llength $lines]} { fail "no cells in $netlist_file" }

# every port reaches a cell
foreach port $port_order {
    if {$port in {vddd vssd}} continue
    if {![dict exists $node_owner $port]} { fail "port $port connects to no cell" }
}

# output
file mkdir [file dirname $spice_file]
set channel [open $spice_file w]
puts $channel "* Generated by logic/spice.tcl from $netlist_file (Yosys, sky130_fd_sc_hd). Do not edit."
puts $channel "* Kit cells are called by name, so the kit's cell SPICE must be included beside this file."
puts $channel "* [llength $lines] cells, $total_transistors transistors"
puts $channel ""
puts $channel ".subckt $top [join $port_order]"
foreach line $lines { puts $channel $line }
puts $channel ".ends $top"
close $channel

set channel [open $cells_file w]
foreach cell [lsort [dict keys $used]] { puts $channel $cell }
close $channel

puts "spice.tcl: $spice_file: [llength $lines] cells of [dict size $used] kinds, $total_transistors transistors"
