# toggle: edge detectors, s and sd latch pair, chopper drivers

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
    set wf [expr {$w / $nf}]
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

load toggle -silent

# reset inverter and the delayed inverse of each input
set x 0
set x0 $x
set x [tap n $x vdd]
set x [mos XMPR   pmos 1 0.13 1 $x rstb vdd rst]
set x [mos XMPC1A pmos 1 0.13 1 $x c1m vdd c1]
set x [mos XMPC1B pmos 1 0.13 1 $x c1late c1m rst]
set x [mos XMPO1A pmos 1 0.13 1 $x o1m vdd o1]
set x [mos XMPO1B pmos 1 0.13 1 $x o1late o1m rst]
set x [mos XMPC2A pmos 1 0.13 1 $x c2m vdd c2]
set x [mos XMPC2B pmos 1 0.13 1 $x c2late c2m rst]
set x [mos XMPO2A pmos 1 0.13 1 $x o2m vdd o2]
set x [mos XMPO2B pmos 1 0.13 1 $x o2late o2m rst]
set x [well $x0 $x 1]
set x [tap p $x vss]
set x [mos XMNR   nmos 0.5 0.13 1 $x rstb vss rst]
set x [mos XMNC1A nmos 0.3 1 1 $x c1late vss c1]
set x [mos XMNC1B nmos 0.5 0.13 1 $x c1late vss rst]
set x [mos XMNO1A nmos 0.3 1 1 $x o1late vss o1]
set x [mos XMNO1B nmos 0.5 0.13 1 $x o1late vss rst]
set x [mos XMNC2A nmos 0.3 1 1 $x c2late vss c2]
set x [mos XMNC2B nmos 0.5 0.13 1 $x c2late vss rst]
set x [mos XMNO2A nmos 0.3 1 1 $x o2late vss o2]
set x [mos XMNO2B nmos 0.5 0.13 1 $x o2late vss rst]

# p and n events
set x0 [expr {$x + 0.5}]
set x $x0
set x [tap n $x vdd]
set x [mos XMPP1 pmos 2 0.13 1 $x ppu vdd c1]
set x [mos XMPP2 pmos 2 0.13 1 $x ppu vdd c1late]
set x [mos XMPP3 pmos 2 0.13 1 $x pb ppu o1]
set x [mos XMPP4 pmos 2 0.13 1 $x pb ppu o1late]
set x [mos XMPP5 pmos 2 0.13 1 $x p vdd pb]
set x [mos XMPN1 pmos 2 0.13 1 $x npu vdd c2]
set x [mos XMPN2 pmos 2 0.13 1 $x npu vdd c2late]
set x [mos XMPN3 pmos 2 0.13 1 $x nb npu o2]
set x [mos XMPN4 pmos 2 0.13 1 $x nb npu o2late]
set x [mos XMPN5 pmos 2 0.13 1 $x n vdd nb]
set x [well $x0 $x 2]
set x [tap p $x vss]
set x [mos XMNP1 nmos 2 0.13 1 $x pb pc c1]
set x [mos XMNP2 nmos 2 0.13 1 $x pc vss c1late]
set x [mos XMNP3 nmos 2 0.13 1 $x pb po o1]
set x [mos XMNP4 nmos 2 0.13 1 $x po vss o1late]
set x [mos XMNP5 nmos 1 0.13 1 $x p vss pb]
set x [mos XMNN1 nmos 2 0.13 1 $x nb nc c2]
set x [mos XMNN2 nmos 2 0.13 1 $x nc vss c2late]
set x [mos XMNN3 nmos 2 0.13 1 $x nb no o2]
set x [mos XMNN4 nmos 2 0.13 1 $x no vss o2late]
set x [mos XMNN5 nmos 1 0.13 1 $x n vss nb]

# event
set x0 [expr {$x + 0.5}]
set x [tap n $x0 vdd]
set x [mos XMPE1  pmos 3 0.13 1 $x e vdd pb]
set x [mos XMPE2  pmos 3 0.13 1 $x e vdd nb]
set x [mos XMPEB  pmos 3 0.13 1 $x eb vdd e]
set x [well $x0 $x 3]
set x [tap p $x vss]
set x [mos XMNE1  nmos 1 0.13 1 $x e em pb]
set x [mos XMNE2  nmos 1 0.13 1 $x em vss nb]
set x [mos XMNEB  nmos 2 0.13 1 $x eb vss e]

# s latch and sqb
set x0 [expr {$x + 0.5}]
set x [tap n $x0 vdd]
set x [mos XMPSF1 pmos 4 0.13 1 $x sfp vdd sd]
set x [mos XMPSF2 pmos 4 0.13 1 $x sq sfp eb]
set x [mos XMPSK2 pmos 0.5 0.13 1 $x sq skp e]
set x [mos XMPSK1 pmos 0.5 0.13 1 $x skp vdd sqb]
set x [mos XMPSB1 pmos 3 0.13 1 $x sqb vdd sq]
set x [mos XMPSB2 pmos 1 0.13 1 $x sqb vdd rstb]
set x [well $x0 $x 4]
set x [tap p $x vss]
set x [mos XMNSF2 nmos 2 0.13 1 $x sfn vss sd]
set x [mos XMNSF1 nmos 2 0.13 1 $x sq sfn e]
set x [mos XMNSK1 nmos 0.5 0.13 1 $x sq skn eb]
set x [mos XMNSK2 nmos 0.5 0.13 1 $x skn vss sqb]
set x [mos XMNSB1 nmos 4 0.13 1 $x sqb sbm sq]
set x [mos XMNSB2 nmos 4 0.13 1 $x sbm vss rstb]

# chopper drivers
set x0 [expr {$x + 0.5}]
set x [tap n $x0 vdd]
set x [mos XMPCS  pmos 8 0.13 2 $x s vdd sqb]
set x [mos XMPCB  pmos 8 0.13 2 $x sb vdd sq]
set x [well $x0 $x 4]
set x [tap p $x vss]
set x [mos XMNCS  nmos 4 0.13 2 $x s vss sqb]
set x [mos XMNCB  nmos 4 0.13 2 $x sb vss sq]

# sd latch
set x0 [expr {$x + 0.5}]
set x [tap n $x0 vdd]
set x [mos XMPDF1 pmos 1 0.13 1 $x dfp vdd sqb]
set x [mos XMPDF2 pmos 1 0.13 1 $x sd dfp e]
set x [mos XMPDK2 pmos 0.5 0.13 1 $x sd dkp eb]
set x [mos XMPDK1 pmos 0.5 0.13 1 $x dkp vdd sdb]
set x [mos XMPDB  pmos 2 0.13 1 $x sdb vdd sd]
set x [well $x0 $x 2]
set x [tap p $x vss]
set x [mos XMNDF1 nmos 1 0.13 1 $x sd dfn eb]
set x [mos XMNDF2 nmos 1 0.13 1 $x dfn vss sqb]
set x [mos XMNDK1 nmos 0.5 0.13 1 $x sd dkn e]
set x [mos XMNDK2 nmos 0.5 0.13 1 $x dkn vss sdb]
set x [mos XMNDB  nmos 1 0.13 1 $x sdb vss sd]

# wiring
# Each of the event, s latch, driver and sd latch groups has its own well, so its nets stay
# local. Rows that carry the switching nets of the event alternate with quiet ones, and nets
# of different groups share rows.
channel up 5.0 {
    {pb e sq s sd} {c1m ppu sfp dfp} {nb eb sb sdb} {o1m npu sfn dfn}
    {c2m pc em sqb dkp} {o2m po skp dkn} {p skn} {n sbm} nc no
    c1late o1late c2late o2late rstb vdd vss
}
channel down -1.0 {
    {c1 e} {rst rstb} {o1 sq} {c1late sd} {pb sqb} {c2 sdb} {nb eb} o2 o1late c2late o2late
}
jumps
tracks {c1 c2 o1 o2 rst s sb sd sdb p n vdd vss}

select top cell
file mkdir build/layout
gds write build/layout/toggle.gds
quit -noprompt
