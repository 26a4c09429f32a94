# toggle: edge detectors, s and sd latch pair, chopper drivers

# A PMOS row on top and an NMOS row below it, with the groups side by side in the order of the
# signal path. Metal3 tracks run in four channels: PMOS sources and drains above the PMOS row,
# PMOS gates and then NMOS gates between the rows, NMOS sources and drains below the NMOS row.
# Metal2 straps join the pins to the tracks and one metal4 jump joins the tracks of a net.
set pitch 0.42
set gap 0.5

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# channels, nearest row to the devices first; {} leaves a row empty
set rows(sdP) {
    {pb sq} {c1m ppu skp dfp} {e s} {o1m npu sfp dkp} {nb sqb} {c2m p} {eb sb sdb} {o2m n}
    {c1late sd} o1late c2late o2late rstb vdd
}
set rows(gP) {
    {c1 e} {rst sdb} {pb sq} o1 {nb sqb} o2 {c2 eb} {} {c1late sd} o1late c2late o2late rstb
}
set rows(gN) $rows(gP)
set rows(sdN) {
    {pb sq} {pc em skn dfn} {e s} {po sfn dkn} {nb sqb} {nc sbm} {eb sb sdb} no
    {c1late sd} p n o1late c2late o2late rstb vss
}

# row heights: PMOS diffusion from 0 up, NMOS diffusion from yn down
set top(sdP) 3.6
set top(gP) -1.0
set yn [expr {-2.0 - ([llength $rows(gP)] + [llength $rows(gN)] - 1) * $pitch}]
set top(gN) [expr {$yn + 1.0}]
set top(sdN) [expr {$yn - 2.6}]
array set dir {sdP 1 gP -1 gN 1 sdN -1}

# a device from the kit's generator, gate contacts only on the side facing the other row
proc mos {name type w l nf x drain source gate} {
    global gap pins yn
    set wf [expr {double($w) / $nf}]
    if {$type eq "pmos"} {
        set pads {topc 0 botc 1}
        set yc [expr {$wf / 2.0}]
        set row P
        set near 0.0
        set side -1
    } else {
        set pads {topc 1 botc 0}
        set yc [expr {$yn - $wf / 2.0}]
        set row N
        set near $yn
        set side 1
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $wf l $l nf $nf \
        {*}$pads viagate 0 viasrc 0 viadrn 0 doports 0]

    # the generator centres the cell between the poly ends, 0.095 um off the diffusion
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap [expr {$yc + $side * 0.095}]]um
    identify $name
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move e [snap [expr {$x - $x0}]]
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    set cx [expr {($x0 + $x1) / 2.0}]
    set finger [expr {$l + 0.38}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $source : $drain}]
        set sx [expr {$cx + ($i - $nf / 2.0) * $finger}]

        # a narrow finger's contact metal is under M1.d, so it is widened along the row
        if {$wf < 0.45} {
            rect metal1 [expr {$sx - 0.22}] [expr {$yc - 0.105}] [expr {$sx + 0.22}] [expr {$yc + 0.105}]
        }

        # via1 at the outer end of the contact metal only, which keeps the metal2 short
        set yv [expr {$yc - $side * max(0.0, $wf / 2.0 - 0.22)}]
        rect via1 [expr {$sx - 0.1}] [expr {$yv - 0.1}] [expr {$sx + 0.1}] [expr {$yv + 0.1}]
        lappend pins(sd$row,$net) [list $sx $yv]
    }

    # gate pads: one metal1 bar over them, deep enough that its via1 and strap stay 0.21 um
    # clear of the source and drain contacts
    set g0 [expr {$cx - ($nf - 1) / 2.0 * $finger}]
    set g1 [expr {$g0 + ($nf - 1) * $finger}]
    set half [expr {max(0.3, $l / 2.0 - 0.02)}]
    set s $side
    rect metal1 [expr {$g0 - $half}] [expr {$near + $s * 0.14}] [expr {$g1 + $half}] [expr {$near + $s * 0.55}]
    rect via1 [expr {$g0 - 0.1}] [expr {$near + $s * 0.33}] [expr {$g0 + 0.1}] [expr {$near + $s * 0.53}]
    lappend pins(g$row,$gate) [list $g0 [expr {$near + $s * 0.43}]]
    return [expr {$x1 + $gap}]
}

# well and substrate ties, 1 um wide, at the start of a group
proc taps {x} {
    global gap pins yn
    foreach {diff cont y0 net row} [list nsd nsc 0.0 vdd P psd psc [expr {$yn - 0.6}] vss N] {
        rect $diff $x $y0 [expr {$x + 1.0}] [expr {$y0 + 0.6}]
        rect metal1 [expr {$x + 0.05}] [expr {$y0 + 0.1}] [expr {$x + 0.95}] [expr {$y0 + 0.5}]
        rect $cont [expr {$x + 0.15}] [expr {$y0 + 0.22}] [expr {$x + 0.85}] [expr {$y0 + 0.38}]
        rect via1 [expr {$x + 0.4}] [expr {$y0 + 0.2}] [expr {$x + 0.6}] [expr {$y0 + 0.4}]
        lappend pins(sd$row,$net) [list [expr {$x + 0.5}] [expr {$y0 + 0.3}]]
    }
    return [expr {$x + 1.0 + $gap}]
}

# straps from the pins to their rows, via2 where they meet
proc channel {name} {
    global pitch pins rows top dir track reach
    set k 0
    foreach row $rows($name) {
        set y [expr {$top($name) + $dir($name) * $k * $pitch}]
        foreach net $row {
            set track($name,$net) $y
            foreach pin $pins($name,$net) {
                lassign $pin x yp
                lassign [lsort -real [list [expr {$yp - 0.15}] [expr {$yp + 0.15}] \
                    [expr {$y - 0.15}] [expr {$y + 0.15}]]] ya - - yb
                rect metal2 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
                rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
                lappend reach($name,$net) $x
            }
        }
        incr k
    }
}

# one metal4 jump a net through all its tracks, at the pin that lengthens its tracks least.
# Jumps run the height of the cell, so they are kept 1.6 um apart; two side by side at minimum
# spacing put 5 fF between rstb and sqb.
proc jumps {} {
    global pins track reach
    set placed {}
    foreach net [lsort -unique [lmap key [array names track] {lindex [split $key ,] 1}]] {
        set keys [array names track *,$net]
        if {[llength $keys] < 2} continue
        set ys [lmap key $keys {set track($key)}]
        set ya [tcl::mathfunc::min {*}$ys]
        set yb [tcl::mathfunc::max {*}$ys]
        set xs {}
        foreach key $keys { foreach pin $pins($key) { lappend xs [lindex $pin 0] } }
        set order {}
        foreach x $xs {
            set cost 0.0
            foreach key $keys {
                set span [lmap pin $pins($key) {lindex $pin 0}]
                set cost [expr {$cost + max(0.0, $x - [tcl::mathfunc::max {*}$span]) \
                    + max(0.0, [tcl::mathfunc::min {*}$span] - $x)}]
            }
            lappend order [list $cost $x]
        }
        set order [lsort -real -index 0 $order]
        set x ""
        foreach candidate $order {
            set free 1
            foreach jump $placed {
                lassign $jump xj ja jb
                if {abs([lindex $candidate 1] - $xj) < 1.6 && $ya < $jb + 0.5 && $ja < $yb + 0.5} { set free 0 }
            }
            if {$free} { set x [lindex $candidate 1]; break }
        }
        if {$x eq ""} { error "no place for the jump of $net" }
        lappend placed [list $x $ya $yb]
        rect metal4 [expr {$x - 0.1}] [expr {$ya - 0.15}] [expr {$x + 0.1}] [expr {$yb + 0.15}]
        foreach key $keys {
            set y $track($key)
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            lappend reach($key) $x
        }
    }
}

# tracks over their reach, at least 0.8 um long for M3.d, ports labelled on them
proc tracks {ports} {
    global track reach
    foreach key [lsort [array names track]] {
        lassign [split $key ,] name net
        set y $track($key)
        set xa [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.2}]
        set xb [expr {max([tcl::mathfunc::max {*}$reach($key)] + 0.2, $xa + 0.8)}]
        lappend taken($name,$y) $net [list $xa $xb]
        foreach {other span} $taken($name,$y) {
            lassign $span oa ob
            if {$other ne $net && $xa < $ob + 0.21 && $oa < $xb + 0.21} {
                error "$net runs into $other on $name row $y"
            }
        }
        rect metal3 $xa [expr {$y - 0.1}] $xb [expr {$y + 0.1}]
        if {$net in $ports && ![info exists labelled($net)]} {
            set labelled($net) 1
            box values [snap [expr {$xa + 0.2}]] [snap [expr {$y - 0.1}]] [snap [expr {$xa + 0.4}]] [snap [expr {$y + 0.1}]]
            label $net c metal3
        }
    }
}

load toggle -silent

# reset inverter and the delayed inverse of each input, c1 and c2 next to the events
set xp [taps 0]
set xn $xp
set xp [mos XMPR   pmos 1 0.13 1 $xp rstb vdd rst]
set xp [mos XMPO1A pmos 1 0.13 1 $xp o1m vdd o1]
set xp [mos XMPO1B pmos 1 0.13 1 $xp o1late o1m rst]
set xp [mos XMPO2A pmos 1 0.13 1 $xp o2m vdd o2]
set xp [mos XMPO2B pmos 1 0.13 1 $xp o2late o2m rst]
set xp [mos XMPC1B pmos 1 0.13 1 $xp c1late c1m rst]
set xp [mos XMPC2B pmos 1 0.13 1 $xp c2late c2m rst]
set xp [mos XMPC1A pmos 1 0.13 1 $xp c1m vdd c1]
set xp [mos XMPC2A pmos 1 0.13 1 $xp c2m vdd c2]
set xn [mos XMNR   nmos 0.5 0.13 1 $xn rstb vss rst]
set xn [mos XMNO1A nmos 0.3 1 1 $xn o1late vss o1]
set xn [mos XMNO1B nmos 0.5 0.13 1 $xn o1late vss rst]
set xn [mos XMNO2A nmos 0.3 1 1 $xn o2late vss o2]
set xn [mos XMNO2B nmos 0.5 0.13 1 $xn o2late vss rst]
set xn [mos XMNC1B nmos 0.5 0.13 1 $xn c1late vss rst]
set xn [mos XMNC2B nmos 0.5 0.13 1 $xn c2late vss rst]
set xn [mos XMNC1A nmos 0.3 1 1 $xn c1late vss c1]
set xn [mos XMNC2A nmos 0.3 1 1 $xn c2late vss c2]

# p and n events, the pb and nb pins gathered next to the event gate
set xp [taps [expr {max($xp, $xn)}]]
set xn $xp
set xp [mos XMPP1 pmos 2 0.13 1 $xp ppu vdd c1]
set xp [mos XMPP2 pmos 2 0.13 1 $xp ppu vdd c1late]
set xp [mos XMPN1 pmos 2 0.13 1 $xp npu vdd c2]
set xp [mos XMPN2 pmos 2 0.13 1 $xp npu vdd c2late]
set xp [mos XMPP3 pmos 2 0.13 1 $xp pb ppu o1]
set xp [mos XMPP4 pmos 2 0.13 1 $xp pb ppu o1late]
set xp [mos XMPP5 pmos 2 0.13 1 $xp p vdd pb]
set xp [mos XMPN3 pmos 2 0.13 1 $xp nb npu o2]
set xp [mos XMPN4 pmos 2 0.13 1 $xp nb npu o2late]
set xp [mos XMPN5 pmos 2 0.13 1 $xp n vdd nb]
set xn [mos XMNP2 nmos 2 0.13 1 $xn pc vss c1late]
set xn [mos XMNP4 nmos 2 0.13 1 $xn po vss o1late]
set xn [mos XMNN2 nmos 2 0.13 1 $xn nc vss c2late]
set xn [mos XMNN4 nmos 2 0.13 1 $xn no vss o2late]
set xn [mos XMNP1 nmos 2 0.13 1 $xn pb pc c1]
set xn [mos XMNP3 nmos 2 0.13 1 $xn pb po o1]
set xn [mos XMNP5 nmos 1 0.13 1 $xn p vss pb]
set xn [mos XMNN1 nmos 2 0.13 1 $xn nb nc c2]
set xn [mos XMNN3 nmos 2 0.13 1 $xn nb no o2]
set xn [mos XMNN5 nmos 1 0.13 1 $xn n vss nb]

# event
set xp [expr {max($xp, $xn)}]
set xn $xp
set xp [mos XMPE1  pmos 3 0.13 1 $xp e vdd pb]
set xp [mos XMPE2  pmos 3 0.13 1 $xp e vdd nb]
set xp [mos XMPEB  pmos 3 0.13 1 $xp eb vdd e]
set xn [mos XMNE1  nmos 1 0.13 1 $xn e em pb]
set xn [mos XMNE2  nmos 1 0.13 1 $xn em vss nb]
set xn [mos XMNEB  nmos 2 0.13 1 $xn eb vss e]

# sd latch, ahead of the s latch to keep e and eb short
set xp [taps [expr {max($xp, $xn)}]]
set xn $xp
set xp [mos XMPDF1 pmos 1 0.13 1 $xp dfp vdd sqb]
set xp [mos XMPDF2 pmos 1 0.13 1 $xp sd dfp e]
set xp [mos XMPDK2 pmos 0.5 0.13 1 $xp sd dkp eb]
set xp [mos XMPDK1 pmos 0.5 0.13 1 $xp dkp vdd sdb]
set xp [mos XMPDB  pmos 2 0.13 1 $xp sdb vdd sd]
set xn [mos XMNDF1 nmos 1 0.13 1 $xn sd dfn eb]
set xn [mos XMNDF2 nmos 1 0.13 1 $xn dfn vss sqb]
set xn [mos XMNDK1 nmos 0.5 0.13 1 $xn sd dkn e]
set xn [mos XMNDK2 nmos 0.5 0.13 1 $xn dkn vss sdb]
set xn [mos XMNDB  nmos 1 0.13 1 $xn sdb vss sd]

# s latch and sqb
set xp [taps [expr {max($xp, $xn)}]]
set xn $xp
set xp [mos XMPSF1 pmos 4 0.13 2 $xp sfp vdd sd]
set xp [mos XMPSF2 pmos 4 0.13 2 $xp sq sfp eb]
set xp [mos XMPSK2 pmos 0.5 0.13 1 $xp sq skp e]
set xp [mos XMPSK1 pmos 0.5 0.13 1 $xp skp vdd sqb]
set xp [mos XMPSB1 pmos 3 0.13 1 $xp sqb vdd sq]
set xp [mos XMPSB2 pmos 1 0.13 1 $xp sqb vdd rstb]
set xn [mos XMNSF2 nmos 2 0.13 1 $xn sfn vss sd]
set xn [mos XMNSF1 nmos 2 0.13 1 $xn sq sfn e]
set xn [mos XMNSK1 nmos 0.5 0.13 1 $xn sq skn eb]
set xn [mos XMNSK2 nmos 0.5 0.13 1 $xn skn vss sqb]
set xn [mos XMNSB1 nmos 4 0.13 2 $xn sqb sbm sq]
set xn [mos XMNSB2 nmos 4 0.13 2 $xn sbm vss rstb]

# chopper drivers
set xp [expr {max($xp, $xn)}]
set xn $xp
set xp [mos XMPCS  pmos 8 0.13 4 $xp s vdd sqb]
set xp [mos XMPCB  pmos 8 0.13 4 $xp sb vdd sq]
set xn [mos XMNCS  nmos 4 0.13 2 $xn s vss sqb]
set xn [mos XMNCB  nmos 4 0.13 2 $xn sb vss sq]

# one n-well over the PMOS row
rect nwell -0.4 -0.8 [expr {$xp - $gap + 0.3}] 3.7

# wiring
foreach name {sdP gP gN sdN} { channel $name }
jumps
tracks {c1 c2 o1 o2 rst s sb sd sdb p n vdd vss}

select top cell
file mkdir build/layout
gds write build/layout/toggle.gds
quit -noprompt
