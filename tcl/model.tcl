# Block tables for the real-number model, its trim pick and its runs in Icarus

namespace eval model {
    # table segments {aa ba ab vin}: rest, every DAC at one code, then the input alone
    variable codes {4 -4 8 -8 16 -16 31 -31}
    variable inputs {0.05 0.15 -0.05 -0.15}
    # overload runs: the input alone at the transconductor's knee, then every DAC at full scale
    # with the input past the hold run's peak of 1.1 V
    variable knee 0.4
    variable full_code 31
    variable overload_input 1.2
    # settling after the operating point, an input step and a code step; the transconductor's
    # mirrors settle with a time constant of about 2 us, and at slow the rings take 10 us to
    # settle from the operating point
    variable settle_start 10e-6
    variable settle_input 5e-6
    variable settle_code 1e-6
    # the rest segment, the reference of every row, is averaged over at least 8 us; the short
    # run that sizes the table run settles only 3 us, since a few percent is all it needs
    variable rest_window 8e-6
    variable settle_scout 3e-6
    # three rising crossings of the slowest ring in every window
    variable crossings 3
    variable margin 1.1
    # f(I) of a ring grows as about I^0.83 (design notes, "Rest frequency against ring gain")
    variable ring_exponent 0.83
    # the specification's lowest rest frequency at trim code 8, which sizes the short run at rest
    variable rest_floor 0.7e6
    # each ring's starving device mirrors its pair's bias input four times (cells/vco_pair.spice)
    variable sink_ratio 4
    # share of a table's span past an end that reads as the end value, as in model/curve.sv
    variable tolerance 0.002
    # the summing node of each ring, the pair of each ring and block, and the meters
    variable rings {ap sap an san bp sbp bn sbn}
    variable ring_pairs {ap a an a bp b bn b}
    variable pairs {gm a aa a ba a ab b}
    variable meters {gm_p gm_n aa_p aa_n ba_p ba_n ab_p ab_n ref_aa ref_ba ref_ab ref_pa ref_pb}
    # ring-down of the model, as the transistor bench steps its input
    variable step_v 0.12
    variable step_at 12e-6
    # 1.6 periods of the centre, over which a Q of 3 rings down to a fifth
    variable record 400e-6
}

# Segments of a table run, each {aa ba ab vin}.
proc model::segments {} {
    variable codes
    variable inputs
    set result [list {0 0 0 0.0}]
    foreach code $codes {
        lappend result [list $code $code $code 0.0]
    }
    foreach vin $inputs {
        lappend result [list 0 0 0 $vin]
    }
    return $result
}

# Segments of the two overload runs, one for each sign of the input: the input alone at the
# knee, then every DAC at full scale with the input beyond the hold run's peak. Each run starts
# from its own operating point because after an input step the transconductor's starved side
# takes tens of microseconds to fall towards its DC current. Each of DACs AA and BA takes the
# sign that moves pair A's plus ring the same way as the input, read from its own table, so the
# runs reach the extremes even of a channel whose DAC is wired the other way round. DAC AB
# follows BA.
proc model::overload_segments {tables} {
    variable knee
    variable full_code
    variable overload_input
    set input_effect [lindex [dict get $tables transconductor] end 1]
    if {$input_effect == 0.0} {
        error "the input leaves pair A's plus ring unmoved"
    }
    foreach dac {aa ba} {
        set rows [dict get $tables dac_$dac]
        if {[lindex $rows end 0] != $full_code} {
            error "table dac_$dac ends before code $full_code"
        }
        set effect [lindex $rows end 1]
        if {$effect == 0.0} {
            error "DAC $dac leaves pair A's plus ring unmoved"
        }
        set sign($dac) [expr {$input_effect * $effect > 0 ? 1 : -1}]
    }
    set result {}
    foreach side {1 -1} {
        set aa [expr {$side * $sign(aa) * $full_code}]
        set ba [expr {$side * $sign(ba) * $full_code}]
        lappend result [list [list 0 0 0 [expr {$side * $knee}]] \
                            [list $aa $ba $ba [expr {$side * $overload_input}]]]
    }
    return $result
}

# Sum of a block's meters on one summing node, less their sum in the rest segment when given.
proc model::node_current {currents wiring block node {rest {}}} {
    set sum 0.0
    foreach meter [list ${block}_p ${block}_n] output [dict get $wiring $block] {
        if {$output eq $node} {
            set sum [expr {$sum + [dict get $currents $meter]}]
            if {$rest ne ""} {
                set sum [expr {$sum - [dict get $rest $meter]}]
            }
        }
    }
    return $sum
}

# Total current of each ring in the rest segment: its starving device and every block's meters
# on its summing node.
proc model::rest_currents {rest wiring} {
    variable rings
    variable ring_pairs
    variable pairs
    variable sink_ratio
    set result [dict create]
    foreach {ring node} $rings {
        set current [expr {$sink_ratio * [dict get $rest currents ref_p[dict get $ring_pairs $ring]]}]
        foreach {block pair} $pairs {
            set current [expr {$current + [model::node_current [dict get $rest currents] $wiring $block $node]}]
        }
        dict set result $ring $current
    }
    return $result
}

# What the windows of a run are sized from, for each ring: its total rest current, its f(I)
# points so far as {total current, frequency} (the rest point, or the whole table), and the
# most that each block feeding it can take away. A DAC takes rows of {|code| current}, from its
# reference over eight a code or from its table, and the transconductor at most its rest current.
proc model::sizing {rest wiring {tables {}}} {
    variable rings
    variable pairs
    variable ring_pairs
    variable full_code
    set currents [model::rest_currents $rest $wiring]
    set result [dict create]
    foreach {ring node} $rings {
        set current [dict get $currents $ring]
        set takes [dict create]
        foreach {block pair} $pairs {
            if {$pair ne [dict get $ring_pairs $ring]} {
                continue
            }
            if {$block eq "gm"} {
                dict set takes gm [model::node_current [dict get $rest currents] $wiring gm $node]
            } elseif {$tables eq ""} {
                dict set takes $block [list {0 0.0} [list $full_code \
                    [expr {$full_code * [dict get $rest currents ref_$block] / 8.0}]]]
            } else {
                set largest [dict create]
                foreach row [dict get $tables dac_$block] {
                    lassign $row code plus minus
                    set code [expr {abs($code)}]
                    set take [expr {max(abs($plus), abs($minus))}]
                    if {![dict exists $largest $code] || [dict get $largest $code] < $take} {
                        dict set largest $code $take
                    }
                }
                set rows {}
                dict for {code take} $largest {
                    lappend rows [list $code $take]
                }
                dict set takes $block [lsort -real -index 0 $rows]
            }
        }
        if {$tables eq ""} {
            set points [list [list $current [dict get $rest frequencies $ring]]]
        } else {
            set points [lmap row [dict get $tables ring_$ring] {
                list [expr {$current + [lindex $row 0]}] [lindex $row 1]
            }]
        }
        dict set result $ring [dict create current $current frequency [dict get $rest frequencies $ring] \
                                   points $points takes $takes]
    }
    return $result
}

# Lowest frequency that any ring can have in a segment {aa ba ab vin}: the nearest measured
# point at or above its lowest current, scaled in proportion to that current. A ring's f(I)
# falls more slowly than in proportion, so the window errs on the long side.
proc model::slowest {segment sizing} {
    lassign $segment aa ba ab vin
    set codes [dict create aa $aa ba $ba ab $ab]
    set lowest {}
    dict for {ring entry} $sizing {
        set current [dict get $entry current]
        dict for {block take} [dict get $entry takes] {
            if {$block eq "gm"} {
                if {$vin != 0.0} {
                    set current [expr {$current - $take}]
                }
            } else {
                set current [expr {$current - [model::interpolate $take [expr {abs([dict get $codes $block])}] 1]}]
            }
        }
        if {$current <= 0.0} {
            error "segment {$segment} may take all of ring $ring's current"
        }
        set points [lsort -real -index 0 [dict get $entry points]]
        set reference [lindex $points end]
        foreach point $points {
            if {[lindex $point 0] >= $current} {
                set reference $point
                break
            }
        }
        lassign $reference reference_current reference_frequency
        set f [expr {$reference_frequency * $current / $reference_current}]
        if {$lowest eq "" || $f < $lowest} {
            set lowest $f
        }
    }
    return $lowest
}

# Lowest beat between the two rings of a pair whose DACs hold a code in a segment, or an empty
# string when none does. The meters on a pair's summing nodes carry a ripple at that beat of
# up to 1 nA at slow, which a window shorter than a beat period leaves in the DAC's rows. A
# ring's gain is about ring_exponent times its frequency over its current, which keeps the
# estimate of the beat on the low side.
proc model::slowest_beat {segment sizing} {
    variable ring_exponent
    lassign $segment aa ba ab vin
    set codes [dict create aa $aa ba $ba ab $ab]
    set lowest {}
    foreach ring {ap bp} {
        set entry [dict get $sizing $ring]
        set taken 0.0
        dict for {block take} [dict get $entry takes] {
            if {$block ne "gm"} {
                set taken [expr {$taken + [model::interpolate $take [expr {abs([dict get $codes $block])}] 1]}]
            }
        }
        if {$taken > 0.0} {
            set beat [expr {2.0 * $ring_exponent * [dict get $entry frequency] * $taken / [dict get $entry current]}]
            if {$lowest eq "" || $beat < $lowest} {
                set lowest $beat
            }
        }
    }
    return $lowest
}

# Settling time and window of each segment {aa ba ab vin} of a run, as {aa ba ab vin settle
# window}. A window holds three crossings of the slowest ring and a beat of each pair.
proc model::schedule {segments sizing} {
    variable rest_window
    variable settle_start
    variable settle_input
    variable settle_code
    variable crossings
    variable margin
    set result {}
    set previous {}
    foreach segment $segments {
        if {$previous eq ""} {
            set settle $settle_start
        } elseif {[lindex $segment 3] != [lindex $previous 3]} {
            set settle $settle_input
        } else {
            set settle $settle_code
        }
        set window [expr {$crossings / [model::slowest $segment $sizing]}]
        set beat [model::slowest_beat $segment $sizing]
        if {$beat ne ""} {
            set window [expr {max($window, 1.0 / $beat)}]
        }
        set window [expr {$margin * $window}]
        lassign $segment aa ba ab vin
        if {$aa == 0 && $ba == 0 && $ab == 0 && $vin == 0.0} {
            set window [expr {max($window, $rest_window)}]
        }
        lappend result [list {*}$segment $settle $window]
        set previous $segment
    }
    return $result
}

# One VCO fixture run at a trim code over a schedule from model::schedule. Returns a dict:
# segments, one dict a segment (code, vin, the frequency of every ring from its phase crossings
# and the mean current of every meter over the window), and the simulated time in s.
proc model::run_table {code name schedule} {
    variable meters
    set timed {}
    set start 0.0
    foreach entry $schedule {
        lassign $entry aa ba ab vin settle window
        lappend timed [list $start $aa $ba $ab $vin]
        set start [expr {$start + $settle + $window}]
    }
    set wave [file join [spice::env SIGNOFF_DIR] $name.wave]
    set phases [join [lmap node [concat {*}[dict values [fixture::ring_phases]]] {string cat v( $node )}]]
    set lines [spice::preamble]
    lappend lines {*}[fixture::vco $code $timed]
    lappend lines [spice::options] {*}[spice::control] \
        "save $phases [join [lmap m $meters {string cat i(vm_ $m )}]]" \
        "tran 20n $start" "wrdata $wave $phases"
    set expected {}
    set index 0
    foreach entry $schedule segment $timed {
        set from [expr {[lindex $segment 0] + [lindex $entry 4]}]
        set to [expr {$from + [lindex $entry 5]}]
        foreach meter $meters {
            lappend lines "meas tran i_${meter}_$index avg i(vm_$meter) from=$from to=$to" \
                "echo FIG i_${meter}_$index \$&i_${meter}_$index"
            lappend expected i_${meter}_$index
        }
        incr index
    }
    lappend lines "quit" ".endc"
    set figures [spice::run $name $lines $expected]
    set edges [fixture::phase_crossings $wave]
    set result {}
    set index 0
    foreach entry $schedule segment $timed {
        lassign $entry aa ba ab vin settle window
        set from [expr {[lindex $segment 0] + $settle}]
        set frequencies [fixture::frequencies $edges $from [expr {$from + $window}]]
        dict for {ring f} $frequencies {
            if {$f <= 0} {
                error "ring $ring stopped in segment $index of $name at trim code $code"
            }
        }
        set currents [dict create]
        foreach meter $meters {
            dict set currents $meter [dict get $figures i_${meter}_$index]
        }
        lappend result [dict create code $aa vin $vin frequencies $frequencies currents $currents]
        incr index
    }
    return [dict create segments $result time $start]
}

# Table run at a trim code, whose windows a short run at rest sizes first. Returns a dict: the
# segments as model::run_table gives them, and the simulated time of both runs.
proc model::measure {code} {
    variable settle_scout
    variable crossings
    variable margin
    variable rest_floor
    lassign [model::segments] first
    set floor [expr {$rest_floor * min(1.0, [trim::scale $code] / [trim::scale 8])}]
    set scout [model::run_table $code scout_$code \
                   [list [list {*}$first $settle_scout [expr {$margin * $crossings / $floor}]]]]
    set sizing [model::sizing [lindex [dict get $scout segments] 0] [fixture::wiring]]
    set run [model::run_table $code table_$code [model::schedule [model::segments] $sizing]]
    return [dict replace $run time [expr {[dict get $scout time] + [dict get $run time]}]]
}

# Tables from the segments of table and overload runs and the channel's wiring
# (fixture::wiring), as lists of rows:
#   ring_X: current added to ring X's rest current (A), frequency (Hz)
#   dac_X: code, current added to the plus and to the minus ring of the pair it feeds (A)
#   transconductor: vin (V), current added to pair A's plus and minus rings (A)
# Every current is a meter's mean less its mean in the first segment (codes and input 0), and
# a block's current on a ring is the sum of its meters on that ring's summing node. A ring's
# points come from every segment but those with the input alone, where the transconductor's
# current still drifts through the window, and points closer than 0.2 nA are merged into their
# mean.
# A DAC's rows come from the segments with the input at 0, the transconductor's from the rest
# and every segment with the input away from 0, since its meters read its outputs alone
# whatever the DACs hold. Its overload rows thus come from the segments that end the rings'
# tables.
proc model::tables {segments wiring} {
    variable rings
    variable pairs
    set rest [dict get [lindex $segments 0] currents]
    set tables [dict create]
    foreach {ring node} $rings {
        set points {}
        foreach s $segments {
            if {[dict get $s code] == 0 && [dict get $s vin] != 0.0} {
                continue
            }
            set sum 0.0
            foreach {block pair} $pairs {
                set sum [expr {$sum + [model::node_current [dict get $s currents] $wiring $block $node $rest]}]
            }
            lappend points [list $sum [dict get $s frequencies $ring]]
        }
        dict set tables ring_$ring [model::merge [lsort -real -index 0 $points] 0.2e-9]
    }
    foreach {block pair} $pairs {
        set rows {}
        foreach s $segments {
            set code [dict get $s code]
            set vin [dict get $s vin]
            if {$block eq "gm" ? $vin != 0.0 || $code == 0 : $vin == 0.0} {
                set currents [dict get $s currents]
                lappend rows [list [expr {$block eq "gm" ? $vin : $code}] \
                    [model::node_current $currents $wiring $block s${pair}p $rest] \
                    [model::node_current $currents $wiring $block s${pair}n $rest]]
            }
        }
        set name [expr {$block eq "gm" ? "transconductor" : "dac_$block"}]
        set rows [lsort -real -index 0 $rows]
        for {set k 1} {$k < [llength $rows]} {incr k} {
            if {[lindex $rows $k 0] == [lindex $rows [expr {$k - 1}] 0]} {
                error "table $name holds [lindex $rows $k 0] twice"
            }
        }
        dict set tables $name $rows
    }
    return $tables
}

# Span of each ring's table, {lowest highest} total current over its rest current.
proc model::spans {segments wiring} {
    variable rings
    set rest [model::rest_currents [lindex $segments 0] $wiring]
    set tables [model::tables $segments $wiring]
    set result [dict create]
    foreach {ring node} $rings {
        set rows [dict get $tables ring_$ring]
        set current [dict get $rest $ring]
        dict set result $ring [list [expr {($current + [lindex $rows 0 0]) / $current}] \
                                   [expr {($current + [lindex $rows end 0]) / $current}]]
    }
    return $result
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

# Piecewise-linear value of column of a table at x, as the model's curves read it: a value past
# an end by up to the tolerance's share of the span reads as the end value, and anything
# further is an error.
proc model::interpolate {rows x column} {
    variable tolerance
    if {[llength $rows] < 2} {
        error "a table needs two rows"
    }
    set low [lindex $rows 0 0]
    set high [lindex $rows end 0]
    set slack [expr {$tolerance * ($high - $low)}]
    if {$x < $low - $slack || $x > $high + $slack} {
        error "$x lies outside the table, $low to $high"
    }
    if {$x <= $low} {
        return [lindex $rows 0 $column]
    }
    if {$x >= $high} {
        return [lindex $rows end $column]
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
    set measured [model::measure $code]
    set segments [dict get $measured segments]
    set result [model::overload [dict create code $code segments $segments \
        tables [model::tables $segments [fixture::wiring]] table_s [dict get $measured time]]]
    set fitted [model::ringdown $vvp [dict get $result plusargs] ringdown_$code]
    set unit [expr {[dict get [lindex $segments 0] currents ref_ab] / 8.0}]
    return [dict merge $result [dict create centre_hz [dict get $fitted centre_hz] \
                q [dict get $fitted q] unit_a $unit]]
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

# Overload runs at a trim code (model::overload_segments), sized from the tables of its table
# run. Every code that the pick visits takes them, because a channel that runs away (a DAC wired
# the wrong way round) reaches the overload currents in the pick's own ring-down. Returns the
# dict with the tables of all its segments, written to the run folder, and the overload runs'
# simulated time.
proc model::overload {picked} {
    set code [dict get $picked code]
    set segments [dict get $picked segments]
    set wiring [fixture::wiring]
    set sizing [model::sizing [lindex $segments 0] $wiring [dict get $picked tables]]
    set time 0.0
    foreach run [model::overload_segments [dict get $picked tables]] side {plus minus} {
        set measured [model::run_table $code overload_${side}_$code [model::schedule $run $sizing]]
        lappend segments {*}[dict get $measured segments]
        set time [expr {$time + [dict get $measured time]}]
    }
    set tables [model::tables $segments $wiring]
    set plusargs [model::write_tables $tables [file join [spice::env SIGNOFF_DIR] tables_$code]]
    return [dict replace $picked segments $segments tables $tables plusargs $plusargs \
                overload_s $time]
}
