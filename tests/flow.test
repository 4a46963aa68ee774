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

# constraints
test sdc-1 {the SDC holds the slow ring transition and derates both ways} -body {
    set sdc [flow::read_text $flow::sdc]
    list [regexp -line "^set_input_transition [flow::ring_transition slow] " $sdc] \
        [regexp -line {^set_timing_derate -early 0.95$} $sdc] \
        [regexp -line {^set_timing_derate -late 1.05$} $sdc]
} -result {1 1 1}

test config-2 {the flow reads the SDC from the repository} -body {
    regexp -line "^export SDC_FILE = [file join $flow::root logic constraint.sdc]$" [flow::config /build]
} -result 1

test config-1 {slow corner on the ss Liberty, fast on the ff, both in the flow} -body {
    set config [flow::config /build]
    list [regexp -line {^export CORNERS = slow fast$} $config] \
        [regexp -line {^export SLOW_LIB_FILES = \S+/sky130_fd_sc_hd__ss_n40C_1v40.lib$} $config] \
        [regexp -line {^export FAST_LIB_FILES = \S+/sky130_fd_sc_hd__ff_n40C_1v95.lib$} $config]
} -result {1 1 1}

test config-3 {the tree builder is given clk alone, with clkbuf_2} -body {
    set config [flow::config /build]
    list [regexp -line {^export CTS_ARGS = .*-clk_nets clk$} $config] \
        [regexp -line {^export CTS_ARGS = .*-buf_list sky130_fd_sc_hd__clkbuf_2 } $config]
} -result {1 1}

test session-1 {each corner's session reads its own Liberty and ring transition} -body {
    lmap corner {slow fast typical} {
        set text [flow::session /results /c.sdc $corner /kept.txt {}]
        list [regexp -inline {sky130_fd_sc_hd__\w+\.lib} $text] \
            [regexp -inline -line {^set_input_transition \S+} $text]
    }
} -result {{sky130_fd_sc_hd__ss_n40C_1v40.lib {{set_input_transition 3.65}}} {sky130_fd_sc_hd__ff_n40C_1v95.lib {{set_input_transition 0.60}}} {sky130_fd_sc_hd__tt_025C_1v80.lib {{set_input_transition 1.36}}}}

cleanupTests
