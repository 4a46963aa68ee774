# Least-squares fits of ring-down and tone records

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
    # A mode above this Q is no mode of the filter, only a copy of a steady tone, and is
    # rejected so that a fit cannot trade the two against each other.
    variable q_limit 20.0
}

# Solve A x = b by Gaussian elimination with partial pivoting. A is a list of rows.
proc fit::solve {matrix rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $rhs $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        set best [expr {abs([lindex $matrix $col $col])}]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set size [expr {abs([lindex $matrix $row $col])}]
            if {$size > $best} {
                set best $size
                set pivot $row
            }
        }
        if {$best < 1e-300} {
            error "singular system"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        set head [lindex $matrix $col]
        set diagonal [lindex $head $col]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set line [lindex $matrix $row]
            set factor [expr {[lindex $line $col] / $diagonal}]
            if {$factor == 0.0} {
                continue
            }
            for {set k $col} {$k <= $n} {incr k} {
                lset line $k [expr {[lindex $line $k] - $factor * [lindex $head $k]}]
            }
            lset matrix $row $line
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set line [lindex $matrix $row]
        set sum [lindex $line $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $line $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $line $row]}]
    }
    return $x
}

# Linear least squares: columns is a list of basis vectors, each as long as y.
# Returns {coefficients residual_sum_of_squares}.
proc fit::linear {columns y} {
    set n [llength $columns]
    set normal {}
    set rhs {}
    for {set i 0} {$i < $n} {incr i} {
        set ci [lindex $columns $i]
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set cj [lindex $columns $j]
            set sum 0.0
            foreach a $ci b $cj {
                set sum [expr {$sum + $a * $b}]
            }
            lappend row $sum
        }
        lappend normal $row
        set sum 0.0
        foreach a $ci b $y {
            set sum [expr {$sum + $a * $b}]
        }
        lappend rhs $sum
    }
    set coefficients [fit::solve $normal $rhs]
    set residual 0.0
    set index 0
    foreach value $y {
        set model 0.0
        foreach c $coefficients column $columns {
            set model [expr {$model + $c * [lindex $column $index]}]
        }
        set residual [expr {$residual + ($value - $model) ** 2}]
        incr index
    }
    return [list $coefficients $residual]
}

# Basis: constant, optional slope, a cosine and sine for each fixed frequency, and optionally
# one damped mode exp(-alpha t) (cos w t, sin w t). Times are taken from the first sample.
proc fit::basis {times frequencies slope mode} {
    variable pi
    set origin [lindex $times 0]
    set span [expr {[lindex $times end] - $origin}]
    set columns [list [lrepeat [llength $times] 1.0]]
    if {$slope} {
        set column {}
        foreach t $times {
            lappend column [expr {($t - $origin) / $span}]
        }
        lappend columns $column
    }
    foreach frequency $frequencies {
        set cosine {}
        set sine {}
        foreach t $times {
            set phase [expr {2.0 * $pi * $frequency * ($t - $origin)}]
            lappend cosine [expr {cos($phase)}]
            lappend sine [expr {sin($phase)}]
        }
        lappend columns $cosine $sine
    }
    if {[llength $mode] == 2} {
        lassign $mode alpha omega
        set cosine {}
        set sine {}
        foreach t $times {
            set u [expr {$t - $origin}]
            set envelope [expr {exp(-$alpha * $u)}]
            lappend cosine [expr {$envelope * cos($omega * $u)}]
            lappend sine [expr {$envelope * sin($omega * $u)}]
        }
        lappend columns $cosine $sine
    }
    return $columns
}

# Nelder-Mead minimum of a two-parameter function (a command prefix), fixed iteration count.
proc fit::simplex2 {function start scale iterations} {
    lassign $start x0 y0
    lassign $scale dx dy
    set points [list [list $x0 $y0] [list [expr {$x0 + $dx}] $y0] [list $x0 [expr {$y0 + $dy}]]]
    set values {}
    foreach p $points {
        lappend values [{*}$function {*}$p]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set points [lmap i $order {lindex $points $i}]
        set values [lmap i $order {lindex $values $i}]
        lassign $points best middle worst
        set centroid [list [expr {([lindex $best 0] + [lindex $middle 0]) / 2.0}] \
                           [expr {([lindex $best 1] + [lindex $middle 1]) / 2.0}]]
        set reflected [fit::combine $centroid $worst -1.0]
        set reflected_value [{*}$function {*}$reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [fit::combine $centroid $worst -2.0]
            set expanded_value [{*}$function {*}$expanded]
            if {$expanded_value < $reflected_value} {
                lset points 2 $expanded
                lset values 2 $expanded_value
            } else {
                lset points 2 $reflected
                lset values 2 $reflected_value
            }
        } elseif {$reflected_value < [lindex $values 1]} {
            lset points 2 $reflected
            lset values 2 $reflected_value
        } else {
            set contracted [fit::combine $centroid $worst 0.5]
            set contracted_value [{*}$function {*}$contracted]
            if {$contracted_value < [lindex $values 2]} {
                lset points 2 $contracted
                lset values 2 $contracted_value
            } else {
                foreach i {1 2} {
                    set p [fit::combine $best [lindex $points $i] 0.5]
                    lset points $i $p
                    lset values $i [{*}$function {*}$p]
                }
            }
        }
    }
    set order [lsort -real -indices $values]
    return [lindex $points [lindex $order 0]]
}

# centroid + factor (point - centroid)
proc fit::combine {centroid point factor} {
    lmap c $centroid p $point {expr {$c + $factor * ($p - $c)}}
}

proc fit::mode_residual {times y frequencies slope alpha omega} {
    variable q_limit
    if {$alpha <= 0 || $omega <= 0 || $omega > 2.0 * $q_limit * $alpha} {
        return 1e300
    }
    if {[catch {fit::linear [fit::basis $times $frequencies $slope [list $alpha $omega]] $y} result]} {
        return 1e300
    }
    return [lindex $result 1]
}

# Damped mode {alpha omega} of least residual: a grid over the given angular frequencies and Qs,
# then Nelder-Mead from the best point of the grid.
proc fit::search_mode {times y frequencies slope omegas qs iterations} {
    set best {}
    set best_value 1e300
    foreach omega $omegas {
        foreach q $qs {
            set alpha [expr {$omega / (2.0 * $q)}]
            set value [fit::mode_residual $times $y $frequencies $slope $alpha $omega]
            if {$value < $best_value} {
                set best_value $value
                set best [list $alpha $omega]
            }
        }
    }
    lassign $best alpha omega
    fit::simplex2 [list fit::mode_residual $times $y $frequencies $slope] $best \
        [list [expr {0.2 * $alpha}] [expr {0.05 * $omega}]] $iterations
}

# Starting frequency of a damped record from its crossings of the mean.
proc fit::crossing_frequency {times y} {
    set mean [expr {[tcl::mathop::+ {*}$y] / [llength $y]}]
    set crossings {}
    set previous [expr {[lindex $y 0] - $mean}]
    for {set i 1} {$i < [llength $y]} {incr i} {
        set value [expr {[lindex $y $i] - $mean}]
        if {($previous < 0) != ($value < 0)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend crossings [expr {$t0 + ($t1 - $t0) * $previous / ($previous - $value)}]
        }
        set previous $value
    }
    if {[llength $crossings] < 2} {
        error "record has fewer than two crossings of its mean"
    }
    return [expr {([llength $crossings] - 1) / (2.0 * ([lindex $crossings end] - [lindex $crossings 0]))}]
}

# Ring-down: y = c + exp(-alpha t) (a cos w t + b sin w t).
# Returns a dict with centre_hz (the undamped frequency), q, alpha, omega, amplitude, offset
# and rms (residual).
proc fit::ringdown {times y} {
    variable pi
    if {[llength $times] != [llength $y] || [llength $y] < 20} {
        error "ring-down record too short or uneven"
    }
    # Q from 0.5 to 20 at the crossing frequency
    set guess [expr {2.0 * $pi * [fit::crossing_frequency $times $y]}]
    set found [fit::search_mode $times $y {} 0 [list $guess] {0.5 1 2 3 5 8 20} 200]
    lassign $found alpha omega
    lassign [fit::linear [fit::basis $times {} 0 $found] $y] coefficients residual
    lassign $coefficients offset a b
    set natural [expr {sqrt($omega ** 2 + $alpha ** 2)}]
    return [dict create centre_hz [expr {$natural / (2.0 * $pi)}] \
                q [expr {$natural / (2.0 * $alpha)}] alpha $alpha omega $omega \
                amplitude [expr {hypot($a, $b)}] offset $offset \
                rms [expr {sqrt($residual / [llength $y])}]]
}

# Tones: y = c + d t + sum over frequencies of (a cos + b sin), and with free set one damped
# mode for the filter's own start-up transient. The mode is searched over a grid of Q and of
# frequencies around the first tone, then refined, so nothing is taken from a prediction.
# Returns a dict with amplitudes (one per frequency), mode ({alpha omega} or {}),
# mode_amplitude (at the first sample) and rms.
proc fit::tones {times y frequencies {free 0}} {
    variable pi
    if {[llength $times] != [llength $y] || [llength $y] < 20} {
        error "tone record too short or uneven"
    }
    if {[llength $frequencies] < 1} {
        error "no tone frequency given"
    }
    set mode {}
    if {$free} {
        set omegas [lmap factor {0.85 1.0 1.15} {expr {2.0 * $pi * [lindex $frequencies 0] * $factor}}]
        set mode [fit::search_mode $times $y $frequencies 1 $omegas {1 2 3 5 8} 120]
    }
    lassign [fit::linear [fit::basis $times $frequencies 1 $mode] $y] coefficients residual
    set amplitudes {}
    set index 2
    foreach frequency $frequencies {
        set a [lindex $coefficients $index]
        set b [lindex $coefficients [expr {$index + 1}]]
        lappend amplitudes [expr {hypot($a, $b)}]
        incr index 2
    }
    set mode_amplitude 0.0
    if {[llength $mode] == 2} {
        set mode_amplitude [expr {hypot([lindex $coefficients $index], [lindex $coefficients $index+1])}]
    }
    return [dict create amplitudes $amplitudes mode $mode mode_amplitude $mode_amplitude \
                rms [expr {sqrt($residual / [llength $y])}]]
}
