# Tests of the flow script's report readers and constraints
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] logic flow.tcl]

proc read_case {name} {
    flow::read_text [file join $::here cases $name]
}

# worst slack
test slack-1 {setup and hold slack from one corner's session} -body {
    set text [read_case flow_slow.txt]
    list [flow::worst_slack $text max] [flow::worst_slack $text min]
} -result {23.1588 0.7918}

test slack-2 {a negative slack keeps its sign} -body {
    flow::worst_slack "worst slack max -0.3801\nworst slack min 1.2202\n" max
} -result -0.3801

test slack-3 {a missing hold line fails} -body {
    flow::worst_slack [read_case flow_slack_garbled.txt] min
} -returnCodes error -match glob -result {*no single worst min slack*}

test slack-4 {an infinite slack, as for a design without paths, fails} -body {
    flow::worst_slack [read_case flow_slack_garbled.txt] max
} -returnCodes error -match glob -result {*not a number: INF*}

# kept cells
test kept-1 {every kit cell of the RTL on the routed design passes} -body {
    flow::check_kept [read_case flow_slow.txt] 23
} -result {}

test kept-2 {one kit cell lost or changed fails} -body {
    flow::check_kept [read_case flow_slow.txt] 24
} -returnCodes error -match glob -result {*23 of the RTL's 24 kit cells*}

test kept-3 {no count fails} -body {
    flow::check_kept [read_case flow_slack_garbled.txt] 23
} -returnCodes error -match glob -result {*no count of kept cells*}

test kept-4 {the RTL writes out 23 kit cells by name} -body {
    flow::rtl_kit_cells
} -result 23

# route
test route-1 {the last detailed route iteration's count, not the first} -body {
    flow::route_violations [read_case flow_route.txt]
} -result 3

test route-2 {the last count, also where it is the largest} -body {
    set lines [split [string trim [read_case flow_route.txt]] \n]
    flow::route_violations [join [lreverse $lines] \n]
} -result 128

test route-3 {a count that is not a number fails} -body {
    flow::route_violations [read_case flow_route_garbled.txt]
} -returnCodes error -match glob -result {*no violation count*}

# power
test power-1 {total power from report_power} -body {
    flow::total_power [read_case flow_power.rpt]
} -result 3.637988e-05

test power-2 {a report without its Total row fails} -body {
    flow::total_power [read_case flow_power_garbled.rpt]
} -returnCodes error -match glob -result {*no single Total row*}

test power-3 {every pin annotated from the dump passes} -body {
    flow::check_annotation [read_case flow_power.rpt]
} -result {}

test power-4 {an antenna diode left without activity passes} -body {
    flow::check_annotation [read_case flow_power_diode.rpt]
} -result {}

test power-5 {a logic pin left without activity fails} -body {
    flow::check_annotation [string map {ANTENNA_1/DIODE _2373_/CLK} [read_case flow_power_diode.rpt]]
} -returnCodes error -match glob -result {*1 pins have no activity from the dump, 4653 have}

test power-6 {a count of pins without activity that the list does not hold fails} -body {
    flow::check_annotation [string map {{unannotated     1} {unannotated     2}} [read_case flow_power_diode.rpt]]
} -returnCodes error -match glob -result {*lists 1 of its 2 pins*}

# input record
test record-1 {the stimulus orders the pins rst_n oct1 oct0, then the rings} -body {
    lindex [split [lindex [flow::stimulus [read_case flow_record.txt] 5100 3] 0] \n] 1
} -result {5010.250 1010000}

test record-2 {the last change's time ends the window} -body {
    lindex [flow::stimulus [read_case flow_record.txt] 5100 3] 1
} -result 7800.000

test record-3 {the mean period of each ring from the window on} -body {
    lindex [flow::stimulus [read_case flow_record.txt] 5100 3] 2
} -result {clk_ap 1000.0 clk_an 1000.0 clk_bp 1000.0 clk_bn 1100.0}

test record-4 {each ring must rise often enough} -body {
    flow::stimulus [read_case flow_record.txt] 5100 4
} -returnCodes error -match glob -result {*clk_ap rose 3 times from 5100 ns on, fewer than 4*}

test record-5 {rises before the window do not count} -body {
    flow::stimulus [read_case flow_record.txt] 5250 3
} -returnCodes error -match glob -result {*clk_ap rose 2 times*}

test record-6 {a word of the wrong width fails} -body {
    flow::stimulus [read_case flow_record_garbled.txt] 0 0
} -returnCodes error -match glob -result {*garbled input record line: 5200.000 110100}

test record-7 {a record without its header fails} -body {
    flow::stimulus [join [lrange [split [read_case flow_record.txt] \n] 1 end] \n] 0 0
} -returnCodes error -match glob -result {*no header*}

test record-8 {a record that goes back in time fails} -body {
    flow::stimulus "inputs rst_n oct0 oct1 clk_ap clk_an clk_bp clk_bn\n10.0 0000000\n9.0 1000000\n" 0 0
} -returnCodes error -match glob -result {*back in time at 9.0 ns*}

# constraints
test sdc-1 {the slow transition goes into the SDC, derates both ways} -body {
    set sdc [flow::sdc]
    list [regexp -line {^set_input_transition 3.65 } $sdc] \
        [regexp -line {^set_timing_derate -early 0.95$} $sdc] \
        [regexp -line {^set_timing_derate -late 1.05$} $sdc]
} -result {1 1 1}

test config-1 {slow corner on the ss Liberty, fast on the ff, both in the flow} -body {
    set config [flow::config /build]
    list [regexp -line {^export CORNERS = slow fast$} $config] \
        [regexp -line {^export SLOW_LIB_FILES = \S+/sky130_fd_sc_hd__ss_n40C_1v40.lib$} $config] \
        [regexp -line {^export FAST_LIB_FILES = \S+/sky130_fd_sc_hd__ff_n40C_1v95.lib$} $config]
} -result {1 1 1}

test session-1 {each corner's session reads its own Liberty and ring transition} -body {
    lmap corner {slow fast typical} {
        set text [flow::session /results /c.sdc $corner /kept.txt {}]
        list [regexp -inline {sky130_fd_sc_hd__\w+\.lib} $text] \
            [regexp -inline -line {^set_input_transition \S+} $text]
    }
} -result {{sky130_fd_sc_hd__ss_n40C_1v40.lib {{set_input_transition 3.65}}} {sky130_fd_sc_hd__ff_n40C_1v95.lib {{set_input_transition 0.60}}} {sky130_fd_sc_hd__tt_025C_1v80.lib {{set_input_transition 1.36}}}}

cleanupTests
