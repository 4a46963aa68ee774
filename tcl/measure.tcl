# Measurement procedures of the benches
apply {{directory} {
    foreach part {waves phase fit trim spice spectrum} {
        uplevel #0 [list source [file join $directory $part.tcl]]
    }
}} [file dirname [info script]]
