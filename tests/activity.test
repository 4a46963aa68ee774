# Tests of the flow's power readers: activity annotation, total and instance power, supply power
# and the input record of the activity run
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] logic flow.tcl]

proc read_case {name} {
    flow::read_text [file join $::here cases $name]
}

# power
test power-1 {total power from report_power} -body {
    replay::total_power [read_case flow_power.rpt]
} -result 3.637988e-05

test power-2 {a report without its Total row fails} -body {
    replay::total_power [read_case flow_power_garbled.rpt]
} -returnCodes error -match glob -result {*no single Total row*}

test power-3 {every pin annotated from the dump passes} -body {
    activity::check_annotation [read_case flow_power.rpt]
} -result {}

test power-4 {an antenna diode left without activity passes} -body {
    activity::check_annotation [read_case flow_power_diode.rpt]
} -result {}

test power-5 {a logic pin left without activity fails} -body {
    activity::check_annotation [string map {ANTENNA_1/DIODE _2373_/CLK} [read_case flow_power_diode.rpt]]
} -returnCodes error -match glob -result {*1 pins have no activity from the dump, 4653 have}

test power-6 {a count of pins without activity that the list does not hold fails} -body {
    activity::check_annotation [string map {{unannotated     1} {unannotated     2}} [read_case flow_power_diode.rpt]]
} -returnCodes error -match glob -result {*lists 1 of its 2 pins*}

# input record
test record-1 {the stimulus orders the pins rst_n oct1 oct0, then the rings} -body {
    lindex [split [lindex [activity::stimulus [read_case flow_record.txt] 5100 3] 0] \n] 1
} -result {5010.250 1010000}

test record-2 {the last change's time ends the window} -body {
    lindex [activity::stimulus [read_case flow_record.txt] 5100 3] 1
} -result 7800.000

test record-3 {the mean period of each ring from the window on} -body {
    lindex [activity::stimulus [read_case flow_record.txt] 5100 3] 2
} -result {clk_ap 1000.0 clk_an 1000.0 clk_bp 1000.0 clk_bn 1100.0}

test record-4 {each ring must rise often enough} -body {
    activity::stimulus [read_case flow_record.txt] 5100 4
} -returnCodes error -match glob -result {*clk_ap rose 3 times from 5100 ns on, fewer than 4*}

test record-5 {rises before the window do not count} -body {
    activity::stimulus [read_case flow_record.txt] 5250 3
} -returnCodes error -match glob -result {*clk_ap rose 2 times*}

test record-6 {a word of the wrong width fails} -body {
    activity::stimulus [read_case flow_record_garbled.txt] 0 0
} -returnCodes error -match glob -result {*garbled input record line: 5200.000 110100}

test record-7 {a record without its header fails} -body {
    activity::stimulus [join [lrange [split [read_case flow_record.txt] \n] 1 end] \n] 0 0
} -returnCodes error -match glob -result {*no header*}

test record-8 {a record that goes back in time fails} -body {
    activity::stimulus "inputs rst_n oct0 oct1 clk_ap clk_an clk_bp clk_bn\n10.0 0000000\n9.0 1000000\n" 0 0
} -returnCodes error -match glob -result {*back in time at 9.0 ns*}

# instance power
test instances-1 {the kept cells' rows after the marker, summed} -body {
    format %.7e [activity::instance_power [read_case flow_power_instances.rpt] {kept cell power} \
        {counters.core.root_ap counters.pin_clk_ap counters.line_a0}]
} -result 5.1536466e-07

test instances-2 {a row of a cell that is not kept does not count} -body {
    format %.7e [activity::instance_power [read_case flow_power_instances.rpt] {kept cell power} \
        {counters.line_b5 counters.line_a0}]
} -result 8.7587960e-08

test instances-3 {a kept cell without a row fails} -body {
    activity::instance_power [read_case flow_power_instances.rpt] {kept cell power} \
        {counters.line_a0 counters.line_a1}
} -returnCodes error -match glob -result {*instance counters.line_a1 has no row*}

test instances-4 {the group rows before the marker are not instances} -body {
    activity::instance_power [read_case flow_power_instances.rpt] {kept cell power} {40.1%}
} -returnCodes error -match glob -result {*instance 40.1% has no row*}

test instances-5 {a report without the marker fails} -body {
    activity::instance_power [read_case flow_power.rpt] {kept cell power} {counters.line_a0}
} -returnCodes error -match glob -result {*no instance power report*}

test instances-6 {a garbled row fails as a missing one} -body {
    activity::instance_power [string map {{8.608696e-08 counters.line_a0} {8.60x696e-08 counters.line_a0}} \
        [read_case flow_power_instances.rpt]] {kept cell power} {counters.line_a0}
} -returnCodes error -match glob -result {*instance counters.line_a0 has no row*}

test instances-7 {a cell with two rows fails} -body {
    set text [read_case flow_power_instances.rpt]
    activity::instance_power "$text[lindex [split [string trim $text] \n] end]\n" {kept cell power} {counters.line_a0}
} -returnCodes error -match glob -result {*counters.line_b5 has two rows*}

# supply power
test supply-1 {a source that delivers 2 uA at 1.8 V gives 3.6 uW} -body {
    format %.4f [activity::supply_power -2e-6 1.8]
} -result 3.6000

test supply-2 {a source that takes power in fails} -body {
    activity::supply_power 2e-6 1.8
} -returnCodes error -match glob -result {*takes power in*}

test supply-3 {a current that is not a number fails} -body {
    activity::supply_power nan 1.8
} -returnCodes error -match glob -result {*not a number: nan*}

# input record
test record-1 {the stimulus orders the pins rst_n oct1 oct0, then the rings} -body {
    lindex [split [lindex [activity::stimulus [read_case flow_record.txt] 5100 3] 0] \n] 1
} -result {5010.250 1010000}

test record-2 {the last change's time ends the window} -body {
    lindex [activity::stimulus [read_case flow_record.txt] 5100 3] 1
} -result 7800.000

test record-3 {the mean period of each ring from the window on} -body {
    lindex [activity::stimulus [read_case flow_record.txt] 5100 3] 2
} -result {clk_ap 1000.0 clk_an 1000.0 clk_bp 1000.0 clk_bn 1100.0}

test record-4 {each ring must rise often enough} -body {
    activity::stimulus [read_case flow_record.txt] 5100 4
} -returnCodes error -match glob -result {*clk_ap rose 3 times from 5100 ns on, fewer than 4*}

test record-5 {rises before the window do not count} -body {
    activity::stimulus [read_case flow_record.txt] 5250 3
} -returnCodes error -match glob -result {*clk_ap rose 2 times*}

test record-6 {a word of the wrong width fails} -body {
    activity::stimulus [read_case flow_record_garbled.txt] 0 0
} -returnCodes error -match glob -result {*garbled input record line: 5200.000 110100}

test record-7 {a record without its header fails} -body {
    activity::stimulus [join [lrange [split [read_case flow_record.txt] \n] 1 end] \n] 0 0
} -returnCodes error -match glob -result {*no header*}

test record-8 {a record that goes back in time fails} -body {
    activity::stimulus "inputs rst_n oct0 oct1 clk_ap clk_an clk_bp clk_bn\n10.0 0000000\n9.0 1000000\n" 0 0
} -returnCodes error -match glob -result {*back in time at 9.0 ns*}

cleanupTests
