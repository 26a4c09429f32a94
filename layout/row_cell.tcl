# row cells: one row of devices, source and drain straps to the upper channel, gate straps to the lower

# Every device sits on one row with its diffusion from y = 0 up and its gate contacts below.
# Source and drain straps (metal2) rise to the upper channel and gate straps fall to the lower
# one. A net has one metal3 track in each channel it needs, the two joined by a metal4 jump,
# and nets that do not overlap may share a row.
set pitch 0.42
set gap 0.5

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc mos {name type w l nf x drain source gate} {
    global gap up down
    set wf [expr {double($w) / $nf}]
    box values [snap $x] 0 [snap $x] 0
    magic::gencell sg13g2::sg13_lv_$type $name w $wf l $l nf $nf \
        topc 1 botc 1 viagate 0 doports 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set dy [snap [expr {$wf / 2.0 - ($y0 + $y1) / 2.0}]]
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
    set cx [expr {($x0 + $x1) / 2.0}]
    set finger [expr {$l + 0.38}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $source : $drain}]
        set sx [expr {$cx + ($i - $nf / 2.0) * $finger}]
        lappend up($net) [list $sx [expr {$wf / 2.0}]]

        # a narrow finger's contact metal is under M1.d, so it is widened along the row
        if {$wf < 0.45} {
            rect metal1 [expr {$sx - 0.22}] [expr {$wf / 2.0 - 0.105}] [expr {$sx + 0.22}] [expr {$wf / 2.0 + 0.105}]
        }
    }

    # gate pads: a metal1 bar over each row of them. The lower one is deep, so its via1 and
    # strap stay 0.21 um clear of the source and drain stubs.
    set g0 [expr {$cx - ($nf - 1) / 2.0 * $finger}]
    set g1 [expr {$g0 + ($nf - 1) * $finger}]
    set half [expr {max(0.3, $l / 2.0 - 0.02)}]
    rect metal1 [expr {$g0 - $half}] [expr {$wf + 0.14}] [expr {$g1 + $half}] [expr {$wf + 0.3}]
    rect metal1 [expr {$g0 - $half}] -0.55 [expr {$g1 + $half}] -0.14
    rect via1 [expr {$g0 - 0.1}] -0.53 [expr {$g0 + 0.1}] -0.33
    lappend down($gate) [list $g0 -0.43]
    return [expr {$x1 + $gap}]
}

# well and substrate tie, 1 um wide
proc tap {kind x net} {
    global gap up
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] $x 0 [expr {$x + 1.0}] 0.6
    rect metal1 [expr {$x + 0.05}] 0.1 [expr {$x + 0.95}] 0.5
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x + 0.15}] 0.22 [expr {$x + 0.85}] 0.38
    rect via1 [expr {$x + 0.4}] 0.2 [expr {$x + 0.6}] 0.4
    lappend up($net) [list [expr {$x + 0.5}] 0.3]
    return [expr {$x + 1.0 + $gap}]
}

# n-well over a PMOS group from its tap, and the spacing to the NMOS that follow
proc well {x0 x h} {
    global gap
    rect nwell [expr {$x0 - 0.4}] -0.8 [expr {$x - $gap + 0.3}] [expr {$h + 0.7}]
    return [expr {$x + 0.5}]
}

# one channel a side, a metal3 track a row, metal2 straps from the pins, via2 where they meet
proc channel {side y0 rows} {
    global pitch track reach
    upvar #0 $side pins
    set k 0
    foreach row $rows {
        set y [expr {$side eq "up" ? $y0 + $k * $pitch : $y0 - $k * $pitch}]
        foreach net $row {
            set track($side,$net) $y
            foreach pin $pins($net) {
                lassign $pin x yp
                lassign [lsort -real [list [expr {$yp - 0.15}] [expr {$yp + 0.15}] \
                    [expr {$y - 0.15}] [expr {$y + 0.15}]]] ya - - yb
                rect metal2 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
                rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
                lappend reach($side,$net) $x
            }
        }
        incr k
    }
}

# a metal4 jump for each net with pins in both channels, at its gate nearest the drains
proc jumps {} {
    global up down track reach
    foreach net [array names down] {
        if {![info exists up($net)]} continue
        set xs [lmap pin $up($net) {lindex $pin 0}]
        set mid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set x [lindex [lsort -real -command [list apply {{mid a b} {
            expr {abs($a - $mid) < abs($b - $mid) ? -1 : 1}}} $mid] \
            [lmap pin $down($net) {lindex $pin 0}]] 0]
        set ya $track(down,$net)
        set yb $track(up,$net)
        rect metal4 [expr {$x - 0.1}] [expr {$ya - 0.15}] [expr {$x + 0.1}] [expr {$yb + 0.15}]
        rect via3 [expr {$x - 0.1}] [expr {$ya - 0.1}] [expr {$x + 0.1}] [expr {$ya + 0.1}]
        rect via3 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
        lappend reach(up,$net) $x
    }
}

# tracks over their reach, at least 0.8 um long for M3.d, ports labelled on them
proc tracks {ports} {
    global track reach
    foreach key [lsort [array names track]] {
        lassign [split $key ,] side net
        set y $track($key)
        set xa [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.2}]
        set xb [expr {max([tcl::mathfunc::max {*}$reach($key)] + 0.2, $xa + 0.8)}]
        lappend taken($side,$y) $net [list $xa $xb]
        foreach {other span} $taken($side,$y) {
            lassign $span oa ob
            if {$other ne $net && $xa < $ob + 0.21 && $oa < $xb + 0.21} {
                error "$net runs into $other on $side row $y"
            }
        }
        rect metal3 $xa [expr {$y - 0.1}] $xb [expr {$y + 0.1}]
        if {$net in $ports && ($side eq "up" || ![info exists track(up,$net)])} {
            box values [snap [expr {$xa + 0.2}]] [snap [expr {$y - 0.1}]] [snap [expr {$xa + 0.4}]] [snap [expr {$y + 0.1}]]
            label $net c metal3
        }
    }
}

