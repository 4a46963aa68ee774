# Waveform files written by ngspice's wrdata

namespace eval waves {}

# Read a wrdata file of N vectors (2N columns: t v1 t v2 ...) into a dict of name -> list.
# The time column of the first vector becomes "time"; every later time column must match it.
proc waves::read_wrdata {path names} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set columns [expr {2 * [llength $names]}]
    set time {}
    foreach name $names {
        set data($name) {}
    }
    set channel [open $path r]
    set lineno 0
    while {[gets $channel line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            close $channel
            error "$path line $lineno: expected $columns columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![spice::number $field]} {
                close $channel
                error "$path line $lineno: not a number: $field"
            }
        }
        lappend time [lindex $fields 0]
        set index 1
        foreach name $names {
            lappend data($name) [lindex $fields $index]
            incr index 2
        }
    }
    close $channel
    if {[llength $time] < 2} {
        error "$path holds fewer than two samples"
    }
    set result [dict create time $time]
    foreach name $names {
        dict set result $name $data($name)
    }
    return $result
}
