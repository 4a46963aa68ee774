# vco_pair: both rings of a pair, their restorers, and the shared starving row
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_pair.tcl

set out build/layout
file mkdir $out

drc off
load vco_pair
units microns
box values 0 0 0 0

# Shapes are given in the coordinates of one half: u runs outward from a point shift um off the
# centre line, to the left for the plus half (side -1) and to the right for the minus half
# (side 1), and v runs up from the vssa rail. The two halves are mirror images.
set side 1
set shift 0.0

proc rect {layer u1 v1 u2 v2} {
    global side shift
    set x1 [expr {$side * ($u1 + $shift)}]
    set x2 [expr {$side * ($u2 + $shift)}]
    box values [expr {min($x1, $x2)}] $v1 [expr {max($x1, $x2)}] $v2
    paint $layer
}

proc label_at {text layer u v} {
    global side shift
    set x [expr {$side * ($u + $shift)}]
    box values [expr {$x - 0.1}] [expr {$v - 0.1}] [expr {$x + 0.1}] [expr {$v + 0.1}]
    label $text c $layer
    port make
}

# kit device with its gate centre at (u, v)
proc mos {device u v args} {
    global side shift cells
    set key [list $device {*}$args]
    if {![dict exists $cells $key]} {
        # The generators measure the box in internal units.
        units internal
        set cell [magic::gencell_makecell sky130::$device guard 0 {*}$args]
        units microns
        load $cell
        box values -100 -100 100 100
        select clear
        foreach type {nmos nmoslvt pmos pmoslvt} {select more area $type}
        lassign [select bbox] x1 y1 x2 y2
        select clear
        load vco_pair
        dict set cells $key [list $cell [expr {($y1 + $y2) / 2.0}]]
    }
    lassign [dict get $cells $key] cell offset
    box values 0 0 0 0
    getcell $cell child 0 0 parent [expr {$side * ($u + $shift)}] [expr {$v - $offset}]
}
set cells {}

proc via1 {u v} {
    rect m1 [expr {$u - 0.13}] [expr {$v - 0.16}] [expr {$u + 0.13}] [expr {$v + 0.16}]
    rect m2 [expr {$u - 0.16}] [expr {$v - 0.13}] [expr {$u + 0.16}] [expr {$v + 0.13}]
    rect via1 [expr {$u - 0.13}] [expr {$v - 0.13}] [expr {$u + 0.13}] [expr {$v + 0.13}]
}

proc via123 {u v} {
    rect m1 [expr {$u - 0.2}] [expr {$v - 0.2}] [expr {$u + 0.2}] [expr {$v + 0.2}]
    rect m2 [expr {$u - 0.25}] [expr {$v - 0.25}] [expr {$u + 0.25}] [expr {$v + 0.25}]
    rect m3 [expr {$u - 0.25}] [expr {$v - 0.25}] [expr {$u + 0.25}] [expr {$v + 0.25}]
    rect via1 [expr {$u - 0.13}] [expr {$v - 0.13}] [expr {$u + 0.13}] [expr {$v + 0.13}]
    rect via2 [expr {$u - 0.14}] [expr {$v - 0.14}] [expr {$u + 0.14}] [expr {$v + 0.14}]
}

# vertical wire of width 0.26 on metal 1
proc riser {u v1 v2} {
    rect m1 [expr {$u - 0.13}] $v1 [expr {$u + 0.13}] $v2
}

# tap ring of 0.41 um sides inside the given outline
proc tapring {kind u1 v1 u2 v2} {
    set tap [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    set w 0.41
    foreach {a b c d} [list $u1 $v1 $u2 [expr {$v1 + $w}] $u1 [expr {$v2 - $w}] $u2 $v2 \
                           $u1 $v1 [expr {$u1 + $w}] $v2 [expr {$u2 - $w}] $v1 $u2 $v2] {
        rect $tap $a $b $c $d
        rect li $a $b $c $d
    }
    set inset [expr {($w - 0.17) / 2}]
    foreach v [list [expr {$v1 + $inset}] [expr {$v2 - $w + $inset}]] {
        rect $contact [expr {$u1 + $w}] $v [expr {$u2 - $w}] [expr {$v + 0.17}]
    }
    foreach u [list [expr {$u1 + $inset}] [expr {$u2 - $w + $inset}]] {
        rect $contact $u [expr {$v1 + $w + 0.2}] [expr {$u + 0.17}] [expr {$v2 - $w - 0.2}]
    }
}

# metal-1 rail over a horizontal tap side whose lower edge is at v
proc rail {u1 u2 v} {
    rect m1 $u1 $v $u2 [expr {$v + 0.41}]
    rect mcon [expr {$u1 + 0.5}] [expr {$v + 0.12}] [expr {$u2 - 0.5}] [expr {$v + 0.29}]
}

# Half: five ring stages, then the restorer
# Rows: ring nfets below 9.6 with restorer nfets at the top of that row, the restorer's tracks on
# metal 2 between the rows, pfets from 15.8 up.
set ntop 9.6
set pbottom 15.8
set vddrail 20.6
set ring_wp 1.8
set ring_wn 3.6

# The phase tracks run over the pfet row, where the gate risers climb over the gates and the
# outputs reach them on the drain strips, so no phase needs a long riser through the gap. Every
# femtofarad on a phase slows the ring by about 1%. Neighbours are two stages apart, so they
# swing the same way for most of the period.
set tracks {a0 11.2 a2 11.8 a4 12.4 a6 13.0 a8 13.6 b 14.2 c 14.8 d 15.4
            ph0 16.3 ph2 17.2 ph4 18.1 ph1 19.0 ph3 19.9}
proc track_v {net} {
    global tracks
    return [dict get $tracks $net]
}

proc half {} {
    global ntop pbottom vddrail ring_wp ring_wn
    set vias {}

    # ring stages
    for {set stage 0} {$stage < 5} {incr stage} {
        set u [expr {11.0 + 3.4 * $stage}]
        set in ph$stage
        set out ph[expr {($stage + 1) % 5}]
        # The gate contacts cover half the gate length, so the drain strips can pass them.
        mos sky130_fd_pr__pfet_01v8_lvt $u [expr {$pbottom + $ring_wp / 2.0}] w $ring_wp l 2 \
            topc 0 botc 1 polycov 50 viagate 50
        mos sky130_fd_pr__nfet_01v8_lvt $u [expr {$ntop - $ring_wn / 2.0}] w $ring_wn l 2 \
            topc 1 botc 0 polycov 50 viagate 50
        riser $u [expr {$ntop + 0.2}] [expr {[track_v $in] + 0.16}]
        # The drain strip climbs past the narrow pfet to the output's track.
        riser [expr {$u - 1.145}] [expr {$ntop - 0.5}] \
            [expr {max($pbottom + 0.5, [track_v $out] + 0.16)}]
        riser [expr {$u + 1.145}] [expr {$pbottom + $ring_wp - 0.5}] [expr {$vddrail + 0.2}]
        riser [expr {$u + 1.145}] 0.6 [expr {$ntop - $ring_wn + 0.5}]
        lappend vias $u $in [expr {$u - 1.145}] $out
    }

    # summing node
    rect m1 4.53 0.6 [expr {11.0 + 4 * 3.4 + 1.275}] 0.9
    rect m1 4.53 0.6 4.76 1.2

    # window stacks and their pull-downs
    foreach k {0 2 4 6 8} first {ph3 ph0 ph2 ph4 ph1} second {ph0 ph2 ph4 ph1 ph3} {
        set u [expr {28.0 + 2.0 * $k}]
        set un [expr {$u + 2.6}]
        set clear a[expr {($k + 4) % 10}]
        mos sky130_fd_pr__pfet_01v8_lvt $u [expr {$pbottom + 0.21}] w 0.42 l 1 nf 2 topc 0 botc 1
        mos sky130_fd_pr__nfet_01v8 $un [expr {$ntop - 0.21}] w 0.42 l 0.15 topc 1 botc 0
        riser [expr {$u - 0.645}] [expr {$pbottom - 0.3}] [expr {[track_v $first] + 0.16}]
        riser [expr {$u + 0.645}] [expr {$pbottom - 0.3}] [expr {[track_v $second] + 0.16}]
        riser [expr {$u - 1.29}] [expr {$pbottom + 0.1}] [expr {$vddrail + 0.2}]
        rect m1 [expr {$u + 1.175}] [expr {$pbottom + 0.05}] [expr {$u + 2.03}] [expr {$pbottom + 0.37}]
        riser [expr {$u + 1.9}] [expr {$ntop - 0.37}] [expr {$pbottom + 0.37}]
        rect m1 [expr {$u + 1.77}] [expr {$ntop - 0.37}] [expr {$un - 0.105}] [expr {$ntop - 0.05}]
        riser $un [expr {$ntop + 0.2}] [track_v $clear]
        riser [expr {$un + 0.22}] 0.0 [expr {$ntop - 0.1}]
        lappend vias [expr {$u - 0.645}] $first [expr {$u + 0.645}] $second \
            [expr {$u + 1.9}] a$k $un $clear
    }

    # clock inverters
    foreach u {48.5 51.0 53.5 56.0} in {a0 b c d} out {b c d clk} \
        pfet {{w 0.42 l 0.5} {w 0.42 l 0.5} {w 0.42 l 0.15} {w 0.42 l 0.15}} \
        nfet {{w 0.42 l 0.5} {w 0.42 l 0.5} {w 0.42 l 0.15} {w 0.42 l 0.15}} {
        set pw [dict get $pfet w]
        set pl [dict get $pfet l]
        set nl [dict get $nfet l]
        mos sky130_fd_pr__pfet_01v8 $u [expr {$pbottom + $pw / 2.0}] {*}$pfet topc 0 botc 1
        mos sky130_fd_pr__nfet_01v8 $u [expr {$ntop - 0.21}] {*}$nfet topc 1 botc 0
        riser $u [expr {$ntop + 0.2}] [expr {$pbottom - 0.2}]
        set strip [expr {$pl / 2.0 + 0.145}]
        rect m1 [expr {$u - 1.03}] [expr {$pbottom + 0.05}] [expr {$u - $strip}] [expr {$pbottom + 0.37}]
        set strip [expr {$nl / 2.0 + 0.145}]
        rect m1 [expr {$u - 1.03}] [expr {$ntop - 0.37}] [expr {$u - $strip}] [expr {$ntop - 0.05}]
        riser [expr {$u - 0.9}] [expr {$ntop - 0.37}] [expr {$pbottom + 0.37}]
        riser [expr {$u + $pl / 2.0 + 0.145}] [expr {$pbottom + 0.1}] [expr {$vddrail + 0.2}]
        riser [expr {$u + $nl / 2.0 + 0.145}] 0.0 [expr {$ntop - 0.1}]
        lappend vias $u $in
        if {$out ne "clk"} {lappend vias [expr {$u - 0.9}] $out}
    }

    # tracks on metal 2
    set spans {}
    foreach {u net} $vias {
        via1 $u [track_v $net]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $u)}] [expr {max($high, $u)}]]
        } else {
            dict set spans $net [list $u $u]
        }
    }
    dict for {net span} $spans {
        lassign $span low high
        set v [track_v $net]
        rect m2 [expr {$low - 0.3}] [expr {$v - 0.1}] [expr {$high + 0.3}] [expr {$v + 0.1}]
    }

    # wells and guard rings
    rect nwell 8.52 14.52 57.59 [expr {$vddrail + 0.59}]
    tapring n 8.7 14.7 57.41 [expr {$vddrail + 0.41}]
    tapring p 7.6 -0.205 57.41 10.71
    rail 8.7 57.41 $vddrail
    rail 7.6 57.41 -0.205
}

# The halves sit 5 um out, clear of the starving row's 20 um fingers.
set shift 5.0
foreach side {-1 1} {
    half
}
set side 1
set shift 0.0

# Centre: cascodes over the vssa rail, the starving row above them
# cascodes: plus ring, reference diode (folded in two), minus ring
foreach u {-9.0 9.0} {
    mos sky130_fd_pr__nfet_01v8_lvt $u 3.0 w 4 l 1 topc 1 botc 0
}
mos sky130_fd_pr__nfet_01v8_lvt 0.0 3.0 w 4 l 1 nf 2 topc 1 botc 0
rect m1 -9.48 5.16 9.48 5.39
foreach u {-1.29 1.29} {
    rect m1 [expr {$u - 0.115}] 4.9 [expr {$u + 0.115}] 5.2
}

# drain lines on metal 2, left of the starving row
set line_plus -12.1
set line_vbn -11.5
set line_minus -10.9

# Cascode sources climb to the drain lines, each on its own level so that no two paths cross.
foreach {u level line} [list -8.355 6.0 $line_plus 0.0 6.6 $line_vbn 8.355 7.2 $line_minus] {
    via1 $u 3.0
    rect m2 [expr {$u - 0.13}] 3.0 [expr {$u + 0.13}] [expr {$level + 0.13}]
    rect m2 [expr {min($u, $line) - 0.13}] [expr {$level - 0.13}] [expr {max($u, $line) + 0.13}] [expr {$level + 0.13}]
}

# starving row, bottom to top: dummy A B B A D A B B A dummy
# A fingers sink the plus ring, B fingers the minus ring, D is the reference diode. All
# fingers face the same way; the dummies have every terminal on vssa. Drains are on the left
# at -edge, sources on the right, and the gate strip runs along the top.
set row {dummy A B B A D A B B A dummy}
set finger_w 4.0
set finger_l 20.0
set pitch [expr {$finger_w + 0.8}]
set first 9.0
set edge [expr {$finger_l / 2.0 + 0.145}]
set strip [expr {$finger_w / 2.0 + 0.275}]
set top {}
foreach finger $row index [lsearch -all $row *] {
    set v [expr {$first + $pitch * $index}]
    mos sky130_fd_pr__nfet_01v8 0.0 $v w $finger_w l $finger_l topc 1 botc 0
    switch $finger {
        A - B {
            set line [expr {$finger eq "A" ? $line_plus : $line_minus}]
            rect m1 [expr {$line - 0.13}] [expr {$v - 0.16}] [expr {0.045 - $edge}] [expr {$v + 0.16}]
            via1 $line $v
            dict set top $line [expr {$v + 0.13}]
        }
        D - dummy {
            rect m1 [expr {-$edge - 0.115}] [expr {$v + $finger_w / 2.0 - 0.1}] \
                [expr {0.225 - $edge}] [expr {$v + $strip + 0.115}]
        }
    }
    if {$finger eq "dummy"} {
        rect m1 [expr {$edge - 0.245}] [expr {$v + $strip - 0.115}] \
            [expr {$edge + 0.155}] [expr {$v + $strip + 0.115}]
    } else {
        rect m1 [expr {$line_vbn - 0.13}] [expr {$v + $strip - 0.115}] \
            [expr {0.245 - $edge}] [expr {$v + $strip + 0.115}]
        via1 $line_vbn [expr {$v + $strip}]
        dict set top $line_vbn [expr {$v + $strip + 0.13}]
    }
}
foreach line [list $line_plus $line_vbn $line_minus] level {6.0 6.6 7.2} {
    rect m2 [expr {$line - 0.13}] [expr {$level - 0.13}] [expr {$line + 0.13}] [dict get $top $line]
}

# vssa bar over the sources, joined to the ring's right side
set last [expr {$first + $pitch * ([llength $row] - 1)}]
set reach [expr {$edge + 2.865}]
rect m1 [expr {$edge + 0.115}] 8.0 $reach [expr {$last + $strip + 0.175}]
rect mcon [expr {$reach - 0.29}] 8.2 [expr {$reach - 0.12}] [expr {$last + 1.2}]
tapring p -$reach -0.205 $reach [expr {$last + $finger_w / 2.0 + 1.41}]
rail -$reach $reach -0.205

# vdda across the centre on metal 3
rect m3 -14.2 $vddrail 14.2 [expr {$vddrail + 0.41}]
foreach u {-14.0 14.0} {
    via123 $u [expr {$vddrail + 0.205}]
}

# ports
label_at ibias m1 2.5 5.275
set shift 5.0
label_at vdda m1 20.0 [expr {$vddrail + 0.2}]
label_at vssa m1 20.0 0.0
set side -1
label_at sp m1 20.0 0.75
label_at clkp m1 55.1 12.0
set side 1
label_at sn m1 20.0 0.75
label_at clkn m1 55.1 12.0

select top cell
gds write $out/vco_pair.gds
puts "vco_pair: [box values]"
quit -noprompt
