# Block tables for the real-number model, its trim pick and its runs in Icarus

namespace eval model {
    # table segments {aa ba ab vin}: every DAC at one code, then the input at codes 0
    variable codes {0 4 -4 8 -8 16 -16 31 -31}
    variable inputs {0.05 -0.05 0.15 -0.15 1.0 -1.0}
    # each segment settles 3 us and is measured over 7 us, three edges of the slowest ring
    variable segment 10e-6
    variable settle 3e-6
    # the summing node of each ring, and the pair that each block feeds
    variable rings {ap sap an san bp sbp bn sbn}
    variable pairs {gm a aa a ba a ab b}
    variable meters {gm_p gm_n aa_p aa_n ba_p ba_n ab_p ab_n ref_aa ref_ba ref_ab}
    # ring-down of the model, as the transistor bench steps its input
    variable step_v 0.12
    variable step_at 12e-6
    variable record 600e-6
}

proc model::segments {} {
    variable codes
    variable inputs
    variable segment
    set result {}
    set start 0.0
    foreach code $codes {
        lappend result [list $start $code $code $code 0.0]
        set start [expr {$start + $segment}]
    }
    foreach vin $inputs {
        lappend result [list $start 0 0 0 $vin]
        set start [expr {$start + $segment}]
    }
    return $result
}

# One VCO fixture run at a trim code over the table segments. Returns a list with one dict a
# segment: codes, vin, the frequency of every ring and the mean current of every meter.
proc model::measure {code} {
    variable segment
    variable settle
    variable meters
    set segments [model::segments]
    set stop [expr {[llength $segments] * $segment}]
    set name table_$code
    set wave [file join [spice::env SIGNOFF_DIR] $name.wave]
    set lines [spice::preamble]
    lappend lines {*}[fixture::vco $code [lmap s $segments {lrange $s 0 4}]]
    lappend lines [spice::options] {*}[spice::control] \
        "save v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn) [join [lmap m $meters {string cat i(vm_ $m )}]]" \
        "tran 20n $stop" "wrdata $wave v(clk_ap) v(clk_an) v(clk_bp) v(clk_bn)"
    set expected {}
    set index 0
    foreach s $segments {
        set from [expr {[lindex $s 0] + $settle}]
        set to [expr {[lindex $s 0] + $segment}]
        foreach meter $meters {
            lappend lines "meas tran i_${meter}_$index avg i(vm_$meter) from=$from to=$to" \
                "echo FIG i_${meter}_$index \$&i_${meter}_$index"
            lappend expected i_${meter}_$index
        }
        incr index
    }
    lappend lines "quit" ".endc"
    set figures [spice::run $name $lines $expected]
    set edges [fixture::clock_edges $wave]
    set result {}
    set index 0
    foreach s $segments {
        lassign $s start aa ba ab vin
        set frequencies [fixture::frequencies $edges [expr {$start + $settle}] [expr {$start + $segment}]]
        dict for {ring f} $frequencies {
            if {$f <= 0} {
                error "ring $ring stopped in table segment $index at trim code $code"
            }
        }
        set currents [dict create]
        foreach meter $meters {
            dict set currents $meter [dict get $figures i_${meter}_$index]
        }
        lappend result [dict create code $aa vin $vin frequencies $frequencies currents $currents]
        incr index
    }
    return $result
}

# Tables from the segments of one run and the channel's wiring (fixture::wiring), as lists of
# rows:
#   ring_X: current added to ring X's rest current (A), frequency (Hz)
#   dac_X: code, current added to the plus and to the minus ring of the pair it feeds (A)
#   transconductor: vin (V), current added to pair A's plus and minus rings (A)
# Every current is a meter's mean less its mean in the first segment (codes and input 0), and
# a block's current on a ring is the sum of its meters on that ring's summing node. Points of
# a ring closer than 0.2 nA are merged into their mean.
proc model::tables {segments wiring} {
    variable rings
    variable pairs
    set rest [dict get [lindex $segments 0] currents]
    # current that a block adds on a summing node in a segment
    set added {{s block node} {
        upvar rest rest wiring wiring
        set sum 0.0
        foreach meter [list ${block}_p ${block}_n] output [dict get $wiring $block] {
            if {$output eq $node} {
                set sum [expr {$sum + [dict get $s currents $meter] - [dict get $rest $meter]}]
            }
        }
        return $sum
    }}
    set tables [dict create]
    foreach {ring node} $rings {
        set points {}
        foreach s $segments {
            set sum 0.0
            foreach {block pair} $pairs {
                set sum [expr {$sum + [apply $added $s $block $node]}]
            }
            lappend points [list $sum [dict get $s frequencies $ring]]
        }
        dict set tables ring_$ring [model::merge [lsort -real -index 0 $points] 0.2e-9]
    }
    foreach {block pair} $pairs {
        set rows {}
        foreach s $segments {
            if {$block eq "gm" ? [dict get $s code] == 0 : [dict get $s vin] == 0.0} {
                lappend rows [list [dict get $s [expr {$block eq "gm" ? "vin" : "code"}]] \
                    [apply $added $s $block s${pair}p] [apply $added $s $block s${pair}n]]
            }
        }
        set name [expr {$block eq "gm" ? "transconductor" : "dac_$block"}]
        dict set tables $name [lsort -real -index 0 $rows]
    }
    return $tables
}

# Rows sorted on their first column; rows closer than gap to the row before are averaged with it.
proc model::merge {rows gap} {
    set result {}
    set group {}
    foreach row $rows {
        if {[llength $group] > 0 && [lindex $row 0] - [lindex $group end 0] >= $gap} {
            lappend result [model::mean_row $group]
            set group {}
        }
        lappend group $row
    }
    lappend result [model::mean_row $group]
    return $result
}

proc model::mean_row {rows} {
    set count [llength $rows]
    set sums [lrepeat [llength [lindex $rows 0]] 0.0]
    foreach row $rows {
        set sums [lmap sum $sums value $row {expr {$sum + $value}}]
    }
    lmap sum $sums {expr {$sum / $count}}
}

proc model::write_tables {tables directory} {
    file mkdir $directory
    set plusargs {}
    dict for {name rows} $tables {
        set path [file join $directory $name.txt]
        set channel [open $path w]
        foreach row $rows {
            puts $channel [join [lmap value $row {format %.9g $value}] " "]
        }
        close $channel
        lappend plusargs +$name=$path
    }
    return $plusargs
}

# The model compiled once a bench into its run folder: the model, the channel logic's RTL and
# the kit cells that the RTL instantiates.
proc model::compile {} {
    set root $spice::root
    set pdk [spice::env PDK_ROOT]
    set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
    set output [file join [spice::env SIGNOFF_DIR] channel_model.vvp]
    set sources [concat [lsort [glob [file join $root model *.sv]]] \
                     [lmap name {ring_counter pair_state counter_core counter_logic energy_readout channel_logic} {
                         file join $root rtl $name.sv}] \
                     [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]]
    set log [file join [spice::env SIGNOFF_DIR] channel_model.compile.log]
    if {[catch {exec iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 \
                    -s channel_model -o $output {*}$sources >& $log} message]} {
        error "model compilation failed ($log): $message"
    }
    return $output
}

# One model run. settings: a dict of plusargs (stop, octave, kind, ...). Writes NAME.record and,
# when energy is set, NAME.energy in the run folder; returns their paths.
proc model::run {vvp tables name settings} {
    set directory [spice::env SIGNOFF_DIR]
    set record [file join $directory $name.record]
    set energy [file join $directory $name.energy]
    set arguments [list +record=$record +energy=$energy]
    dict for {key value} $settings {
        lappend arguments +$key=$value
    }
    set log [file join $directory $name.log]
    set status [catch {exec vvp -n $vvp {*}$tables {*}$arguments >& $log} message]
    set text [spice::slurp $log]
    if {[regexp -line {^(FATAL|ERROR|Error).*$} $text line]} {
        error "model run $name failed ($log): $line"
    }
    if {$status} {
        error "model run $name failed ($log): $message"
    }
    return [list $record $energy]
}

# A record file: time, xa, xb, code a, code b, vin on each line. Returns a dict of lists.
proc model::read_record {path} {
    if {![file readable $path]} {
        error "model record $path is missing"
    }
    set names {time xa xb a b vin}
    foreach name $names {
        set columns($name) {}
    }
    set channel [open $path r]
    set lineno 0
    while {[gets $channel line] >= 0} {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            close $channel
            error "$path line $lineno: expected 6 columns"
        }
        foreach name $names field $fields {
            if {![spice::number $field]} {
                close $channel
                error "$path line $lineno: not a number: $field"
            }
            lappend columns($name) $field
        }
    }
    close $channel
    if {[llength $columns(time)] < 2} {
        error "$path holds fewer than two samples"
    }
    set result [dict create]
    foreach name $names {
        dict set result $name $columns($name)
    }
    return $result
}

# Energy words of a run: a list of {time energy}.
proc model::read_energy {path} {
    if {![file readable $path]} {
        error "model energy record $path is missing"
    }
    set result {}
    set channel [open $path r]
    set lineno 0
    while {[gets $channel line] >= 0} {
        incr lineno
        if {![regexp {^\s*(\S+)\s+([0-9]+)\s*$} $line -> time energy] || ![spice::number $time]} {
            close $channel
            error "$path line $lineno: not a time and an energy word"
        }
        lappend result [list $time $energy]
    }
    close $channel
    return $result
}

# The model's own ring-down at octave setting 1, fitted as the transistor ring-down is.
proc model::ringdown {vvp tables name} {
    variable step_v
    variable step_at
    variable record
    lassign [model::run $vvp $tables $name [dict create stop [expr {$step_at + $record}] \
        kind step amplitude $step_v start $step_at sample 1e-6]] path
    set data [model::read_record $path]
    set times {}
    set states {}
    foreach t [dict get $data time] x [dict get $data xa] {
        if {$t >= $step_at + 2e-6} {
            lappend times $t
            lappend states $x
        }
    }
    return [fit::ringdown $times $states]
}

# Piecewise-linear value of column of a table at x, extrapolated from the end segments, as the
# model's curves read it.
proc model::interpolate {rows x column} {
    if {[llength $rows] < 2} {
        error "a table needs two rows"
    }
    set k 0
    while {$k < [llength $rows] - 2 && $x > [lindex $rows [expr {$k + 1}] 0]} {
        incr k
    }
    lassign [lindex $rows $k] x0
    lassign [lindex $rows [expr {$k + 1}]] x1
    set y0 [lindex $rows $k $column]
    set y1 [lindex $rows [expr {$k + 1}] $column]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

# Centre and Q from the loop equations with the tables' gains over +-8 codes of each DAC.
proc model::equations {tables} {
    set gains {}
    foreach dac {ba ab aa} pair {a b a} sign {-1 1 -1} {
        set rows [dict get $tables dac_$dac]
        set f {}
        foreach code {-8 8} {
            lappend f [model::interpolate [dict get $tables ring_${pair}p] \
                           [model::interpolate $rows $code 1] 1] \
                [model::interpolate [dict get $tables ring_${pair}n] \
                     [model::interpolate $rows $code 2] 1]
        }
        lassign $f plus_low minus_low plus_high minus_high
        lappend gains [trim::step_gain $plus_low $plus_high $minus_low $minus_high -8 8 $sign]
    }
    trim::predict {*}$gains
}

# Tables at a trim code, and the model's centre and Q there from its ring-down.
proc model::at_code {vvp code} {
    set segments [model::measure $code]
    set tables [model::tables $segments [fixture::wiring]]
    set plusargs [model::write_tables $tables [file join [spice::env SIGNOFF_DIR] tables_$code]]
    set fitted [model::ringdown $vvp $plusargs ringdown_$code]
    set unit [expr {[dict get [lindex $segments 0] currents ref_ab] / 8.0}]
    return [dict create code $code tables $tables plusargs $plusargs \
                centre_hz [dict get $fitted centre_hz] q [dict get $fitted q] unit_a $unit]
}

# Trim pick: the model's centre at code 8, the code whose centre the bias's trim law puts
# nearest 4 kHz, the blocks again at that code and the pick once more. At most three codes are
# simulated; when the third still points elsewhere, the pick stays at the third.
proc model::pick {vvp} {
    set first [model::at_code $vvp 8]
    set first_code [trim::pick [dict get $first centre_hz] 8]
    set visited [dict create 8 $first]
    set last 8
    set code $first_code
    while {![dict exists $visited $code]} {
        if {[dict size $visited] == 3} {
            set code $last
            break
        }
        dict set visited $code [model::at_code $vvp $code]
        set last $code
        set code [trim::pick [dict get $visited $code centre_hz] $code]
    }
    return [dict replace [dict get $visited $code] first_code $first_code]
}
