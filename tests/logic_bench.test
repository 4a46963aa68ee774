# Tests of the logic bench's figure reader
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches logic.tcl]

set printed {FAIL energy word (2 candidates) at 16174316.34 ns: got 355353, expected 353670
energy word 353670 at 16174316.34 ns, octave setting 0, 2 candidates
failures = 1
checks = 699056
ambiguous_samples=6}

test figures-1 {counts come back by name, other lines are left alone} -body {
    logic::figures $printed {failures checks ambiguous_samples}
} -result {failures 1 checks 699056 ambiguous_samples 6}

test figures-2 {a count that is not printed fails} -body {
    logic::figures $printed {failures checks reset_unknowns}
} -returnCodes error -match glob -result {*reset_unknowns is missing*}

test figures-3 {a garbled count fails} -body {
    logic::figures "failures = 3x\nchecks = 10" {failures checks}
} -returnCodes error -match glob -result {*failures is not a count*}

test figures-4 {a count printed with no value fails} -body {
    logic::figures "failures =\nchecks = 10" {failures checks}
} -returnCodes error -match glob -result {*failures is not a count*}

test figures-5 {a negative count fails} -body {
    logic::figures "failures = -1\nchecks = 10" {failures checks}
} -returnCodes error -match glob -result {*failures is not a count*}

test figures-6 {a count printed twice fails} -body {
    logic::figures "failures = 0\nchecks = 10\nfailures = 2" {failures checks}
} -returnCodes error -match glob -result {*failures is printed twice*}

test figures-7 {an empty log fails} -body {
    logic::figures "" {failures}
} -returnCodes error -match glob -result {*failures is missing*}

proc read_log {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set log [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] logic_bench_test.[pid].log]

test run-1 {a command that fails fails, and its output is kept} -body {
    set status [catch {logic::run [list sh -c {echo broken; exit 3}] $log} message]
    list $status [string match {*sh failed*} $message] [read_log $log]
} -cleanup {
    file delete $log
} -result "1 1 {broken
}"

test run-2 {a command that passes gives its output} -body {
    logic::run [list sh -c {echo "checks = 5"}] $log
} -cleanup {
    file delete $log
} -result "checks = 5\n"

cleanupTests
