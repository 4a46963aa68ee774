# Measurement procedures of the benches
set here [file dirname [info script]]
foreach part {waves phase fit trim spice} {
    source [file join $here $part.tcl]
}
unset here part
