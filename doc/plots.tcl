# Datasheet plots from a sign-off run: the model's frequency response at every octave setting,
# and the ring-down at tt on transistors beside the model's.
#
# usage: tclsh doc/plots.tcl RUN_FOLDER   (for example build/signoff/bandpass/spec)
# The model's tables and compiled model come from RUN_FOLDER/model/tt, the transistor ring-down
# from RUN_FOLDER/ringdown/tt. gnuplot draws doc/response.png and doc/ringdown.png.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {measure fixture channel model} {
    source [file join $root tcl $part.tcl]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots.tcl RUN_FOLDER"
    exit 2
}
set run [file normalize [lindex $argv 0]]
set model_dir [file join $run model tt]
set ringdown_dir [file join $run ringdown tt]
set work [file join $root build plots]
file mkdir $work
set ::env(SIGNOFF_DIR) $work
set ::env(SIGNOFF_VDD) 1.6

# figure printed by a bench, from its command log
proc figure {directory name} {
    set text [spice::slurp [file join $directory command.log]]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "$directory: no figure $name"
    }
    return $value
}

set code [figure $model_dir trim_code]
set centre [expr {[figure $model_dir model_centre_khz] * 1e3}]
set vvp [file join $model_dir channel_model.vvp]
set tables [lmap path [lsort [glob [file join $model_dir tables_$code *.txt]]] {
    string cat + [file rootname [file tail $path]] = $path
}]

# frequency response
# A full-scale tone at 17 frequencies from a tenth to ten times the centre of each setting,
# fitted on pair A's continuous state over two periods after five time constants.
set data [open [file join $work response.dat] w]
foreach octave {0 1 2 3} {
    set divide [expr {1 << $octave}]
    set f0 [expr {$centre / $divide}]
    set settle [expr {5.0 * 6.0 / (2.0 * acos(-1.0) * $f0)}]
    for {set step -8} {$step <= 8} {incr step} {
        set f [expr {$f0 * 10.0 ** ($step / 8.0)}]
        set stop [expr {$settle + 2.0 / $f}]
        set sample [expr {1.0 / (100.0 * $f)}]
        lassign [model::run $vvp $tables response_${octave}_$step [dict create stop $stop \
            octave $octave kind tone amplitude 0.1 frequency $f sample $sample]] record
        set states [model::read_record $record]
        set times {}
        set values {}
        foreach t [dict get $states time] x [dict get $states xa] {
            if {$t >= $settle} {
                lappend times $t
                lappend values $x
            }
        }
        set amplitude [lindex [dict get [fit::tones $times $values [list $f]] amplitudes] 0]
        puts $data "$divide $f [expr {20.0 * log10($amplitude)}]"
    }
    puts $data "\n"
}
close $data

# ring-down at tt
set transistor [open [file join $work ringdown_transistor.dat] w]
set edges [fixture::clock_edges [file join $ringdown_dir ringdown.wave]]
lassign [channel::states $edges 14e-6 [expr {$model::step_at + $model::record - 2e-6}] 1e-6] times xa
foreach t $times x $xa {
    puts $transistor "[expr {($t - 12e-6) * 1e3}] $x"
}
close $transistor
set record [model::read_record [file join $model_dir ringdown_$code.record]]
set model_data [open [file join $work ringdown_model.dat] w]
foreach t [dict get $record time] x [dict get $record xa] {
    if {$t >= 14e-6} {
        puts $model_data "[expr {($t - 12e-6) * 1e3}] $x"
    }
}
close $model_data

set script [open [file join $work plots.gp] w]
puts $script [string map [list @WORK@ $work @DOC@ [file join $root doc] @CODE@ $code] {
set terminal pngcairo size 640,400 font "Sans,10"
set grid
set output "@DOC@/response.png"
set logscale x
set xlabel "Input frequency (Hz)"
set ylabel "State xA, counts peak (dB re 1 count)"
set key bottom center horizontal
set title "Model frequency response at tt, trim code @CODE@, 100 mV peak input"
plot for [i=0:3] "@WORK@/response.dat" index i using 2:3 with linespoints title sprintf("D = %d", 2**i)
set output "@DOC@/ringdown.png"
unset logscale x
set xlabel "Time after the 120 mV input step (ms)"
set ylabel "State xA (counts)"
set key top right
set title "Ring-down at tt, trim code @CODE@"
plot "@WORK@/ringdown_transistor.dat" using 1:2 with lines lw 2 title "transistors (extracted VCO pair, schematic blocks)", \
     "@WORK@/ringdown_model.dat" using 1:2 with lines dt 2 lw 2 title "model"
}]
close $script
exec gnuplot [file join $work plots.gp]
puts "wrote [file join $root doc response.png] and [file join $root doc ringdown.png]"
