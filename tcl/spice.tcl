# Running ngspice from a command bench

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# A finite number as ngspice prints it (Tcl itself would also take nan and inf).
proc spice::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# A variable of the sign-off environment; a missing one stops the bench.
proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

# Header and netlist lines that open every deck of a command bench. The netlist holds the
# bench's cells, the logic's pin cells among them, and the co-simulated logic around those comes
# from the build. With reference set, the kit's tt section at 1.6 V and 27 C stands in for the
# corner's header.
proc spice::preamble {{reference 0}} {
    variable root
    set lines {}
    if {$reference} {
        set pdk [spice::env PDK_ROOT]
        lappend lines ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
        lappend lines ".temp 27" ".param vdd=1.6" ".param vddd=1.6"
    } else {
        lappend lines ".include [spice::env SIGNOFF_HEADER]"
    }
    lappend lines ".include [spice::env SIGNOFF_NETLIST]"
    lappend lines ".include [file join $root build logic counter_logic.spice]"
    return $lines
}

# Simulator options of every fixture and channel deck. The kit's cell netlists carry no junction
# or wire capacitance, so every node gets 1 fF, our estimate of its wiring. KLU factors the
# channel's matrix in a quarter of the time that Sparse 1.3 takes.
proc spice::options {{trtol 20} {extra {}}} {
    return [string trimright ".options method=gear trtol=$trtol cshunt=1e-15 klu $extra"]
}

# First lines of every control block. The co-simulated logic makes ngspice drop trtol to 1,
# which costs five times the run time, unless xtrtol restores it.
proc spice::control {{trtol 20}} {
    return [list ".control" "set num_threads=1" "set xtrtol=$trtol"]
}

# Write a deck, run ngspice on it and return the figures that it echoes as "FIG name value".
# Any error in the log, a non-zero exit or a missing figure stops the bench. The run's CPU time
# is printed as NAME_cpu_s, for the run-time records.
proc spice::run {name lines expected} {
    set quit [lsearch -exact $lines quit]
    if {$quit < 0} {
        error "deck $name has no quit in its control block"
    }
    set lines [linsert $lines $quit "rusage time"]
    lappend expected cpu_s
    set directory [spice::env SIGNOFF_DIR]
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set channel [open $deck w]
    puts $channel "* $name"
    puts $channel [join $lines \n]
    puts $channel ".end"
    close $channel
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [spice::slurp $log]
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    set figures [spice::parse $text $log]
    foreach figure $expected {
        if {![dict exists $figures $figure]} {
            error "$log: figure $figure missing"
        }
    }
    spice::report ${name}_cpu_s [dict get $figures cpu_s]
    return $figures
}

proc spice::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures echoed by a deck, after a scan for the failures that ngspice reports but survives.
# When ngspice rejects a step, the co-simulated logic, which cannot step back, reports a time
# reversal of up to about a nanosecond. Such a reversal cannot reorder the ring edges, which are
# microseconds apart, and every channel run checks its codes against the rings anyway; a reversal
# of 10 ns or more still fails.
proc spice::parse {text source} {
    set pattern {Error: time reversal \(([^>]+)->([^)]+)\) in Icarus Shim VPI!}
    foreach {match later earlier} [regexp -all -inline $pattern $text] {
        if {![spice::number $later] || ![spice::number $earlier] || $later - $earlier >= 10e-9} {
            error "$source reports a failure: [string trim $match]"
        }
    }
    regsub -all $pattern $text {} text
    set lines [split $text \n]
    foreach pattern {
        {(?i)\merror\M} {(?i)timestep too small} {(?i)singular matrix}
        {(?i)simulation interrupted} {(?i)doanalyses}
    } {
        set found [lsearch -inline -regexp $lines $pattern]
        if {$found ne ""} {
            error "$source reports a failure: [string trim $found]"
        }
    }
    set figures [dict create]
    foreach line $lines {
        if {[regexp {^Total analysis time \(seconds\) = (\S+)\s*$} $line -> value]} {
            set line "FIG cpu_s $value"
        }
        if {[regexp {^FIG\s+(\S+)\s+(\S+)\s*$} $line -> name value]} {
            if {![spice::number $value]} {
                error "$source: figure $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Print a figure for signoff, as "name = value".
proc spice::report {name value} {
    if {![spice::number $value]} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}
