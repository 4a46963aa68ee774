# Spectra of sampled records

namespace eval spectrum {
    variable pi [expr {acos(-1.0)}]
}

# In-place radix-2 FFT of a record whose length is a power of two. Returns {re im}.
proc spectrum::fft {re {im {}}} {
    variable pi
    set n [llength $re]
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        error "FFT length $n is not a power of two"
    }
    if {$im eq ""} {
        set im [lrepeat $n 0.0]
    }
    # bit-reversed order
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set bit [expr {$n >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }
    # butterflies
    for {set size 2} {$size <= $n} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set i $k} {$i < $n} {incr i $size} {
                set m [expr {$i + $half}]
                set xr [lindex $re $m]
                set xi [lindex $im $m]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $i]
                set ui [lindex $im $i]
                lset re $i [expr {$ur + $tr}]
                lset im $i [expr {$ui + $ti}]
                lset re $m [expr {$ur - $tr}]
                lset im $m [expr {$ui - $ti}]
            }
        }
    }
    return [list $re $im]
}

# One-sided power of each bin of a Hann-windowed record, mean removed.
proc spectrum::power {samples} {
    variable pi
    set n [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($n)}]
    set windowed {}
    set index 0
    foreach x $samples {
        lappend windowed [expr {($x - $mean) * 0.5 * (1.0 - cos(2.0 * $pi * $index / $n))}]
        incr index
    }
    lassign [spectrum::fft $windowed] re im
    set result {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lappend result [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
    }
    return $result
}

# Tone over the largest spur, both as the power of their peak bins. The tone must sit on a
# bin, and the spur is the largest bin from the third bin up to limit_hz outside three bins on
# each side of the tone (the Hann window's main lobe). A spur between two bins reads up to
# 1.4 dB low. Returns {margin_db spur_hz tone_hz}.
proc spectrum::spur_margin {samples rate tone_hz limit_hz} {
    set n [llength $samples]
    set powers [spectrum::power $samples]
    set resolution [expr {double($rate) / $n}]
    set tone_bin [expr {int(round($tone_hz / $resolution))}]
    set last [expr {min(int(floor($limit_hz / $resolution)), [llength $powers] - 1)}]
    if {$tone_bin < 3 || $tone_bin > $last - 3} {
        error "tone at $tone_hz Hz lies outside the spectrum"
    }
    set tone [lindex $powers $tone_bin]
    set spur 0.0
    set spur_bin -1
    for {set k 3} {$k <= $last} {incr k} {
        if {abs($k - $tone_bin) > 3 && [lindex $powers $k] > $spur} {
            set spur [lindex $powers $k]
            set spur_bin $k
        }
    }
    if {$tone <= 0.0} {
        error "no tone in the record"
    }
    if {$spur <= 0.0} {
        error "no spur found: the record is too clean to measure"
    }
    return [list [expr {10.0 * log10($tone / $spur)}] [expr {$spur_bin * $resolution}] \
                [expr {$tone_bin * $resolution}]]
}
