# Analog power of the whole channel idle at trim code 15, from a transient, split by block
# usage: tclsh benches/power.tcl ?split?
# With split, the pairs are the schematic ones with each ring and restorer on a meter of its own.
set here [file dirname [info script]]
foreach part {measure fixture channel} {
    source [file join $here .. tcl $part.tcl]
}
set split [expr {[lindex $argv 0] eq "split"}]

# The counters run from 5 us. The mean is taken over the last 50 us of 150 us, some 50 ring
# periods, long after the bias has settled (37 to 40 us in the startup bench).
set from 100e-6
set stop 150e-6

# metered channel
set directory [spice::env SIGNOFF_DIR]
lassign [channel::metered [spice::slurp [file join $spice::root cells channel.spice]] vdda] text blocks
set meters [lmap block $blocks {string tolower "v.xchannel.vm_$block"}]
set names [lmap block $blocks {string tolower [string range $block 1 end]}]
set includes {}
if {$split} {
    lassign [channel::metered [spice::slurp [file join $spice::root cells vco_pair.spice]] vdda] pair parts
    regsub -line {^\.subckt vco_pair } $pair {.subckt vco_pair_metered } pair
    regsub -all -line {^(X(?:pa|pb)\s.*)\mvco_pair$} $text {\1vco_pair_metered} text
    set file [file join $directory vco_pair_metered.spice]
    set channel [open $file w]
    puts $channel $pair
    close $channel
    lappend includes $file
    foreach pair_block {xpa xpb} {
        foreach part $parts {
            set part [string tolower $part]
            lappend meters "v.xchannel.$pair_block.vm_$part"
            lappend names "[string range $pair_block 1 end]_[string range $part 1 end]"
        }
    }
}
set file [file join $directory channel_metered.spice]
set channel [open $file w]
puts $channel $text
close $channel

set lines [spice::preamble]
foreach include [concat $includes [list $file]] {
    lappend lines ".include $include"
}
lappend lines {*}[fixture::channel 15 {0.6} {0.6} $channel::release]
lappend lines [spice::options] {*}[spice::control] \
    "save i(vdda) i(vddd) [join [lmap meter $meters {format i(%s) $meter}]]" "tran 20n $stop" \
    "meas tran idda avg i(vdda) from=$from to=$stop" "meas tran iddd avg i(vddd) from=$from to=$stop" \
    {echo FIG idda $&idda} {echo FIG iddd $&iddd}
foreach meter $meters name $names {
    lappend lines "meas tran i_$name avg i($meter) from=$from to=$stop" "echo FIG i_$name \$&i_$name"
}
lappend lines "quit" ".endc"
set figures [spice::run power $lines [concat idda iddd [lmap name $names {format i_%s $name}]]]

# vddd feeds only the logic's pin cells here, since the rest of the logic runs event-driven and
# draws nothing.
spice::report pin_cells_uw [expr {-[dict get $figures iddd] * [spice::env SIGNOFF_VDDD] * 1e6}]
spice::report analog_uw [expr {-[dict get $figures idda] * [spice::env SIGNOFF_VDD] * 1e6}]

# blocks
# The channel's blocks must account for the whole vdda current, or a block escaped its meter.
set sum 0.0
foreach name $names {
    set current [dict get $figures i_$name]
    spice::report ${name}_ua [expr {$current * 1e6}]
    if {[string first _ $name] < 0} {
        set sum [expr {$sum + $current}]
    }
}
set total [expr {-[dict get $figures idda]}]
if {abs($sum - $total) > 0.005 * $total} {
    error "the block meters carry [format %.4g $sum] A of the [format %.4g $total] A on vdda"
}
