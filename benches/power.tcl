# Analog power of the whole channel idle at trim code 15, from a transient
set here [file dirname [info script]]
foreach part {measure fixture channel} {
    source [file join $here .. tcl $part.tcl]
}

# The counters run from 5 us. The mean is taken over the last 50 us of 150 us, some 50 ring
# periods, long after the bias has settled (37 to 40 us in the startup bench).
set from 100e-6
set stop 150e-6

set lines [spice::preamble]
lappend lines ".include [file join $spice::root cells channel.spice]"
lappend lines {*}[fixture::channel 15 {0.6} {0.6} $channel::release]
lappend lines [spice::options] {*}[spice::control] "save i(vdda) i(vddd)" "tran 20n $stop" \
    "meas tran idda avg i(vdda) from=$from to=$stop" "meas tran iddd avg i(vddd) from=$from to=$stop" \
    {echo FIG idda $&idda} {echo FIG iddd $&iddd} "quit" ".endc"
set figures [spice::run power $lines {idda iddd}]

# vddd feeds only the logic's pin cells here, since the rest of the logic runs event-driven and
# draws nothing.
spice::report pin_cells_uw [expr {-[dict get $figures iddd] * [spice::env SIGNOFF_VDDD] * 1e6}]
spice::report analog_uw [expr {-[dict get $figures idda] * [spice::env SIGNOFF_VDD] * 1e6}]
