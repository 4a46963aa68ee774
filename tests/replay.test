# Tests of the input record's window, its PWL and stimulus texts and the power report readers
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tcl replay.tcl]

proc read_case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc record_events {} {
    replay::read_record [read_case replay_record.txt]
}

# A record of four rings of the given periods (ns), each rising first at its own half period,
# with rst_n high and the octave pins low throughout.
proc ring_record {periods stop} {
    set changes [dict create]
    foreach period $periods index {3 4 5 6} {
        for {set time [expr {$period / 2.0}]} {$time < $stop} {set time [expr {$time + $period / 2.0}]} {
            dict lappend changes [format %.3f $time] $index
        }
    }
    set levels {1 0 0 0 0 0 0}
    set lines [list "inputs rst_n oct1 oct0 clk_ap clk_an clk_bp clk_bn" "0.000 [join $levels {}]"]
    foreach time [lsort -real [dict keys $changes]] {
        foreach index [dict get $changes $time] {
            lset levels $index [expr {1 - [lindex $levels $index]}]
        }
        lappend lines "$time [join $levels {}]"
    }
    return "[join $lines \n]\n"
}

# record
test record-1 {words come in the order rst_n oct1 oct0, then the rings} -body {
    lrange [record_events] 0 2
} -result {{0.000 0000000} {400.000 1010000} {1000.000 1011000}}

test record-2 {a record without its header fails} -body {
    replay::read_record [join [lrange [split [read_case replay_record.txt] \n] 1 end] \n]
} -returnCodes error -match glob -result {*no header*}

test record-3 {a header with a pin missing fails} -body {
    replay::read_record [string map {clk_bn clk} [read_case replay_record.txt]]
} -returnCodes error -match glob -result {*holds {rst_n oct0 oct1 clk_ap clk_an clk_bp clk}*}

test record-4 {a pin at x fails} -body {
    replay::read_record [string map {{1500.000 1100010} {1500.000 1100x10}} [read_case replay_record.txt]]
} -returnCodes error -match glob -result {*garbled input record line: 1500.000 1100x10}

test record-5 {a word of the wrong width fails} -body {
    replay::read_record [string map {{1500.000 1100010} {1500.000 110010}} [read_case replay_record.txt]]
} -returnCodes error -match glob -result {*garbled input record line: 1500.000 110010}

test record-6 {a record that goes back in time fails} -body {
    replay::read_record [string map {1600.000 1450.000} [read_case replay_record.txt]]
} -returnCodes error -match glob -result {*back in time at 1450.000 ns}

test record-7 {a header alone fails} -body {
    replay::read_record "inputs rst_n oct0 oct1 clk_ap clk_an clk_bp clk_bn\n"
} -returnCodes error -match glob -result {*no changes*}

# window
test window-1 {the window moves to 0, with rst_n low until the release} -body {
    replay::window [record_events] 1200 1900 300 200
} -result {{0.0 0010000} {100.0 0011000} {200.0 1010000} {250.0 1010100} {500.0 1011000} {600.0 1010010} {700.0 1010001} {900.0 1011000}}

test window-2 {a release between changes takes the recorded word} -body {
    lrange [replay::window [record_events] 1200 1900 300 150] 0 3
} -result {{0.0 0010000} {100.0 0011000} {150.0 1011000} {200.0 1010000}}

test window-3 {a record that ends before the window does fails} -body {
    replay::window [record_events] 1200 2100 300 150
} -returnCodes error -match glob -result {*ends at 2000.000 ns, before 2100 ns}

test window-4 {a lead that reaches before the record fails} -body {
    replay::window [lrange [record_events] 1 end] 500 1900 300 150
} -returnCodes error -match glob -result {*starts after 200 ns}

test window-5 {a release after the lead fails} -body {
    replay::window [record_events] 1200 1900 300 300
} -returnCodes error -match glob -result {*does not fit}

# ring periods
test periods-1 {each ring's own mean period} -body {
    set events [replay::read_record [ring_record {400.0 500.0 300.0 600.0} 5000]]
    replay::periods $events 1000 5000 5
} -result {clk_ap 400.0 clk_an 500.0 clk_bp 300.0 clk_bn 600.0}

test periods-2 {the same periods in the other order} -body {
    set events [replay::read_record [ring_record {600.0 300.0 500.0 400.0} 5000]]
    replay::periods $events 1000 5000 5
} -result {clk_ap 600.0 clk_an 300.0 clk_bp 500.0 clk_bn 400.0}

test periods-3 {rises outside the window do not count} -body {
    set events [replay::read_record [ring_record {400.0 500.0 300.0 600.0} 5000]]
    replay::periods $events 1000 2800 4
} -returnCodes error -match glob -result {*clk_bn rose 3 times from 1000 to 2800 ns, fewer than 4}

test periods-4 {rising edges only} -body {
    set events [replay::read_record [ring_record {400.0 500.0 300.0 600.0} 5000]]
    replay::rising_edges $events clk_ap 0 1500
} -result {200.000 600.000 1000.000 1400.000}

# stimulus and PWL
test stimulus-1 {one line a change, in ns} -body {
    replay::stimulus [lrange [replay::window [record_events] 1200 1900 300 200] 0 2]
} -result "0.000 0010000\n100.000 0011000\n200.000 1010000\n"

test pwl-1 {reset release as one ramp centred on its time} -body {
    replay::pwl [replay::window [record_events] 1200 1900 300 200] rst_n 1.0 "{vddd}"
} -result {pwl(0 0 1.995e-07 0 2.005e-07 {vddd})}

test pwl-2 {a clock's ramps, rising and falling} -body {
    replay::pwl [replay::window [record_events] 1200 1900 300 200] clk_ap 1.0 "{vddd}"
} -result {pwl(0 0 9.95e-08 0 1.005e-07 {vddd} 1.995e-07 {vddd} 2.005e-07 0 4.995e-07 0 5.005e-07 {vddd} 5.995e-07 {vddd} 6.005e-07 0 8.995e-07 0 9.005e-07 {vddd})}

test pwl-3 {a pin that never changes gives its level} -body {
    set events [replay::window [record_events] 1200 1900 300 200]
    return "[replay::pwl $events oct1 1.0 {{vddd}}] [replay::pwl $events oct0 1.0 {{vddd}}]"
} -result {0 {vddd}}

test pwl-4 {changes closer than an edge fail} -body {
    replay::pwl [replay::window [record_events] 1200 1900 300 200] clk_an 300.0 "{vddd}"
} -returnCodes error -match glob -result {*clk_an changes again within 300.0 ns at 500.0 ns}

test pwl-5 {a change that would ramp before 0 fails} -body {
    replay::pwl [replay::window [record_events] 1200 1900 300 200] clk_ap 250.0 "{vddd}"
} -returnCodes error -match glob -result {*clk_ap changes again within 250.0 ns at 100.0 ns}

test pwl-6 {an unknown pin fails} -body {
    replay::pwl [record_events] clk 1.0 1.8
} -returnCodes error -match glob -result {*no pin clk}

# power report
test power-1 {total power from report_power} -body {
    replay::total_power [read_case replay_power.rpt]
} -result 3.471479e-06

test power-2 {a report without its Total row fails} -body {
    replay::total_power [regsub -line {^Total.*$} [read_case replay_power.rpt] {}]
} -returnCodes error -match glob -result {*no single Total row*}

test power-3 {two Total rows fail} -body {
    set text [read_case replay_power.rpt]
    replay::total_power "$text$text"
} -returnCodes error -match glob -result {*no single Total row*}

test annotation-1 {every pin annotated from the dump} -body {
    replay::check_annotation [read_case replay_power.rpt]
} -result 1402

test annotation-2 {a pin without activity fails} -body {
    replay::check_annotation [string map {{unannotated     0} {unannotated     1}} [read_case replay_power.rpt]]
} -returnCodes error -match glob -result {*1 pins have no activity from the dump, 1402 have}

test annotation-3 {a report without the counts fails} -body {
    replay::check_annotation [regsub -line {^vcd.*$} [read_case replay_power.rpt] {}]
} -returnCodes error -match glob -result {*no activity annotation counts*}

# select line trace and code comparison
test trace-1 {codes are sign and magnitude, sign first} -body {
    replay::read_trace "2.000 0xxxxx 000000\n2011.984 000011 100101\n2054.209 111111 011111\n"
} -result {{2.000 x 0} {2011.984 3 -5} {2054.209 -31 31}}

test trace-2 {a word of the wrong width fails} -body {
    replay::read_trace "2.000 00000 000000\n"
} -returnCodes error -match glob -result {*garbled trace line: 2.000 00000 000000}

test trace-3 {a trace that goes back in time fails} -body {
    replay::read_trace "20.000 000000 000000\n10.000 000001 000000\n"
} -returnCodes error -match glob -result {*back in time at 10.000 ns}

test trace-4 {an empty trace fails} -body {
    replay::read_trace "\n"
} -returnCodes error -match glob -result {*no changes*}

test samples-1 {a grid without the times just after a change} -body {
    replay::samples {{0.0 0010000} {100.0 0011000} {200.0 1010000}} 50 250 25 40
} -result {50.0 75.0 150.0 175.0 250.0}

test mismatch-1 {equal codes give no mismatch} -body {
    set trace {{0.0 0 0} {100.0 3 -2} {300.0 4 -2}}
    replay::code_mismatches {0 1.2e-7 3.1e-7} {0 3 4} {0 -2 -2} $trace {50.0 150.0 250.0 350.0}
} -result {}

test mismatch-2 {a code off by one at one sample, each pair in turn} -body {
    set trace {{0.0 0 0} {100.0 3 -2} {300.0 4 -2}}
    list [replay::code_mismatches {0 1.2e-7 3.1e-7} {0 2 4} {0 -2 -2} $trace {50.0 150.0 250.0 350.0}] \
        [replay::code_mismatches {0 1.2e-7 3.1e-7} {0 3 4} {0 -2 2} $trace {50.0 150.0 250.0 350.0}]
} -result {{{150.0 2 -2 3 -2} {250.0 2 -2 3 -2}} {{350.0 4 2 4 -2}}}

test mismatch-3 {a sample before the transistor record fails} -body {
    replay::code_mismatches {1e-7 2e-7} {0 0} {0 0} {{0.0 0 0}} {50.0}
} -returnCodes error -match glob -result {*no code at 50.0 ns}

test mismatch-4 {an unknown code in the replay fails} -body {
    replay::code_mismatches {0 2e-7} {0 0} {0 0} {{0.0 x 0} {100.0 0 0}} {50.0}
} -returnCodes error -match glob -result {*unknown at 50.0 ns}

cleanupTests
