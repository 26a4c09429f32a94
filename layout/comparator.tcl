# comparator: common-centroid input pairs, tails, cross-coupled hysteresis stage, read-out

# Four device rows, bottom to top: the tails, the input strip with the cascodes, the NMOS of the
# hysteresis stage and read-out, and the PMOS. Each row has its gate contacts on one side and via1
# at the outer end of every source and drain on the other, and each side has its own channel of
# metal3 tracks. Metal2 straps join the pins to the tracks and one metal4 jump joins the tracks of
# a net. The cascodes, the two loads and the hysteresis stage's pair are stacked at the left end,
# so that x and y stay short, and the loads stand side by side with x and y at their upper ends.
set pitch 0.42
set gap 0.5

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# channels, nearest row to the devices first; {} leaves a row empty
set rows(sdT) {ta tb ib tc vss}
set rows(gT)  {ib vss}
set rows(gI)  {inp thp thn inn {vss vdd}}
set rows(sdI) {ta kx x vss y ky tb}
set rows(gN)  {x n y o {} out}
set rows(sdN) {b a vss {n outb} o tc out}
set rows(gP)  {b a outb o {} out}
set rows(sdP) {a b vdd {n hs} o outb {} out}

# device rows: diffusion height and the side the diffusion grows to from the gate edge
array set height {T 5.6 I 10.0 N 6.0 P 2.0}
array set grow {T -1 I 1 N 1 P 1}
array set channel {T sdT I sdI N sdN P sdP}
array set gchannel {T gT I gI N gN P gP}

# stack from the bottom up; the outer tracks of facing channels stay 0.72 um apart, so straps that
# end on them at the same x keep their metal2 spacing
proc span {name} { global rows pitch; return [expr {([llength $rows($name)] - 1) * $pitch}] }
set top(sdT) [span sdT]
set dir(sdT) -1
set base(T) [expr {$top(sdT) + 0.6 + $height(T)}]
set top(gT) [expr {$base(T) + 1.0}]
set dir(gT) 1
set base(I) [expr {$top(gT) + [span gT] + 0.72 + [span gI] + 1.0}]
set top(gI) [expr {$base(I) - 1.0}]
set dir(gI) -1
set top(sdI) [expr {$base(I) + $height(I) + 0.6}]
set dir(sdI) 1
set base(N) [expr {$top(sdI) + [span sdI] + 0.72 + [span gN] + 1.0}]
set top(gN) [expr {$base(N) - 1.0}]
set dir(gN) -1
set top(sdN) [expr {$base(N) + $height(N) + 0.6}]
set dir(sdN) 1
set base(P) [expr {$top(sdN) + [span sdN] + 0.72 + [span gP] + 1.0}]
set top(gP) [expr {$base(P) - 1.0}]
set dir(gP) -1
set top(sdP) [expr {$base(P) + $height(P) + 0.6}]
set dir(sdP) 1

# Fingers from the kit's generator, gate contacts only on the side facing the gate channel.
# diffs names the net of every source and drain from the left, gates that of every finger or one
# net for all of them.
proc fingers {name row type wf l x diffs gates} {
    global gap pins base grow channel gchannel lift
    set nf [expr {[llength $diffs] - 1}]
    set up $grow($row)
    set near [expr {$base($row) + $up * $lift}]
    set yc [expr {$near + $up * $wf / 2.0}]
    set pads [expr {$up > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $wf l $l nf $nf \
        {*}$pads viagate 0 viasrc 0 viadrn 0 doports 0]

    # the generator centres the cell between the poly ends, 0.095 um off the diffusion
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap [expr {$yc - $up * 0.095}]]um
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
        set net [lindex $diffs $i]
        set sx [expr {$cx + ($i - $nf / 2.0) * $finger}]

        # A narrow finger's contact metal is under M1.d, so it is widened along the row, the end
        # ones outwards to keep M1.b at the 0.51 um pitch of short gates. Below 0.21 um the pad
        # and its via1 also move 0.04 um away from the gate contact, for M1.b to its metal.
        set shift [expr {$wf < 0.21 ? $up * 0.04 : 0.0}]
        if {$wf < 0.45} {
            set xa [expr {$sx - ($i == 0 ? 0.33 : ($i == $nf ? 0.15 : 0.22))}]
            rect metal1 $xa [expr {$yc + $shift - 0.105}] [expr {$xa + 0.48}] [expr {$yc + $shift + 0.105}]
        }

        set yv [expr {$yc + $shift + $up * max(0.0, $wf / 2.0 - 0.22)}]
        rect via1 [expr {$sx - 0.1}] [expr {$yv - 0.1}] [expr {$sx + 0.1}] [expr {$yv + 0.1}]
        lappend pins($channel($row),$net) [list $sx $yv]
    }

    # gate pads: a metal1 bar over the pads of each gate net, deep enough that its via1 and strap
    # stay 0.21 um clear of the source and drain contacts
    set g0 [expr {$cx - ($nf - 1) / 2.0 * $finger}]
    set half [expr {max(0.3, $l / 2.0 - 0.02)}]
    set s [expr {-$up}]

    # a finger under 0.21 um has its widened contact pads reaching past the gate edge, so the
    # bar steps back to keep M1.b
    set inner [expr {max(0.14, 0.285 - $wf / 2.0)}]
    if {[llength $gates] == 1} {
        set bars [list [list $gates $g0 [expr {$g0 + ($nf - 1) * $finger}]]]
    } else {
        set bars {}
        set i 0
        foreach gate $gates {
            set gx [expr {$g0 + $i * $finger}]
            lappend bars [list $gate $gx $gx]
            incr i
        }
    }
    foreach bar $bars {
        lassign $bar gate ga gb
        rect metal1 [expr {$ga - $half}] [expr {$near + $s * $inner}] [expr {$gb + $half}] [expr {$near + $s * 0.55}]
        rect via1 [expr {$ga - 0.1}] [expr {$near + $s * 0.33}] [expr {$ga + 0.1}] [expr {$near + $s * 0.53}]
        lappend pins($gchannel($row),$gate) [list $ga [expr {$near + $s * 0.43}]]
    }
    return [expr {$x1 + $gap}]
}

# one device, its drain on the even contacts; flip puts the source there instead
proc mos {name row type w l nf x drain source gate {flip 0}} {
    set diffs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend diffs [expr {($i + $flip) % 2 ? $source : $drain}]
    }
    return [fingers $name $row $type [expr {double($w) / $nf}] $l $x $diffs $gate]
}

# substrate or well tie, 1 um wide, at the gate edge of a row
proc tap {row x} {
    global gap pins base grow channel gchannel
    if {$row eq "P"} {
        lassign {nsd nsc vdd} diff cont net
    } else {
        lassign {psd psc vss} diff cont net
    }
    set y0 [expr {$grow($row) > 0 ? $base($row) : $base($row) - 0.6}]
    rect $diff $x $y0 [expr {$x + 1.0}] [expr {$y0 + 0.6}]
    rect metal1 [expr {$x + 0.05}] [expr {$y0 + 0.1}] [expr {$x + 0.95}] [expr {$y0 + 0.5}]
    rect $cont [expr {$x + 0.15}] [expr {$y0 + 0.22}] [expr {$x + 0.85}] [expr {$y0 + 0.38}]
    rect via1 [expr {$x + 0.4}] [expr {$y0 + 0.2}] [expr {$x + 0.6}] [expr {$y0 + 0.4}]
    lappend pins($channel($row),$net) [list [expr {$x + 0.5}] [expr {$y0 + 0.3}]]
    return [expr {$x + 1.0 + $gap}]
}

# a whole row moved along x with its pins, before any wiring is drawn
proc shift {row dx} {
    global base height channel gchannel pins
    set dx [snap $dx]
    box values -100 [snap [expr {$base($row) - 1.0}]] 200 [snap [expr {$base($row) + $height($row) + 1.0}]]
    select area
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    select clear
    foreach key [array names pins] {
        lassign [split $key ,] name net
        if {$name ne $channel($row) && $name ne $gchannel($row)} continue
        set pins($key) [lmap pin $pins($key) {list [expr {[lindex $pin 0] + $dx}] [lindex $pin 1]}]
    }
}

# a straight rppd with its upper pin at ytop
proc resistor {name x ytop upper lower channels} {
    global pins
    box values 0 0 0 0
    set cell [magic::gencell_makecell sg13g2::rppd w 0.7 l 26 nx 1 m 1 guard 0 bar 0 doports 0]
    getcell $cell child 0 0 parent [snap $x]um [snap [expr {$ytop - 13.24}]]um
    identify $name
    lassign $channels above below
    lappend pins($above,$upper) [list $x $ytop]
    lappend pins($below,$lower) [list $x [expr {$ytop - 26.48}]]
}

# straps from the pins to their rows, via2 where they meet
proc route {name} {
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

# One metal4 jump a net through all its tracks, near the pin that lengthens its tracks least and
# 0.8 um clear of the other jumps, the fast nets first. The jumps of an inverter's input and
# output stay 3 um apart, because the inverter's gain multiplies the coupling between them.
proc jumps {order apart} {
    global pins track reach
    set placed {}
    set nets [lsort -unique [lmap key [array names track] {lindex [split $key ,] 1}]]
    foreach net [concat $order [lmap net $nets {expr {$net in $order ? [continue] : $net}}]] {
        set keys [array names track *,$net]
        if {[llength $keys] < 2} continue
        set ys [lmap key $keys {set track($key)}]
        set ya [tcl::mathfunc::min {*}$ys]
        set yb [tcl::mathfunc::max {*}$ys]
        set xs {}
        foreach key $keys {
            foreach pin $pins($key) {
                foreach shift {0 -0.8 0.8 -1.6 1.6 -2.4 2.4 -3.2 3.2} { lappend xs [expr {[lindex $pin 0] + $shift}] }
            }
        }
        set ranked {}
        foreach x $xs {
            set cost 0.0
            foreach key $keys {
                set span [lmap pin $pins($key) {lindex $pin 0}]
                set cost [expr {$cost + max(0.0, $x - [tcl::mathfunc::max {*}$span]) \
                    + max(0.0, [tcl::mathfunc::min {*}$span] - $x)}]
            }
            lappend ranked [list $cost $x]
        }
        set x ""
        foreach candidate [lsort -real -index 0 $ranked] {
            set free 1
            foreach jump $placed {
                lassign $jump xj ja jb other
                set clear [expr {[list $net $other] in $apart || [list $other $net] in $apart ? 3.0 : 0.8}]
                if {abs([lindex $candidate 1] - $xj) < $clear && $ya < $jb + 0.5 && $ja < $yb + 0.5} { set free 0 }
            }
            if {$free} { set x [lindex $candidate 1]; break }
        }
        if {$x eq ""} { error "no place for the jump of $net" }
        lappend placed [list $x $ya $yb $net]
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

load comparator -silent
set lift 0.0

# Cascodes under the hysteresis stage's pair. They hang from the top of the row, which keeps
# their source and drain straps short, because long straps side by side put 7 fF between x and kx.
set x [tap I 0]
set lift 6.0
set x [mos XMKY I nmos 16 0.13 4 $x y ky vdd]
set middle $x
set x [mos XMKX I nmos 16 0.13 4 $x x kx vdd]
set lift 0.0
set middle [expr {$middle - $gap / 2.0}]

# Input pairs: one strip of sixteen 10 um fingers, a dummy at each end. Read by gate, the fingers
# are A C D B B D C A twice (A = XMAP, B = XMAT, C = XMBT, D = XMBN), so every device has its
# centroid in the middle and the fingers of a drain pair share their diffusion, as in the
# schematic. kx and ky run in the channel above the strip to the cascodes.
set quad {ta kx tb ky ta ky tb kx}
set order {inp thn inn thp thp inn thn inp}
set x [tap I $x]
set x [mos DUMIL I nmos 10 0.5 1 $x vss vss vss]
set x [fingers XMI I nmos 10 0.5 $x [concat $quad $quad ta] [concat $order $order]]
set x [mos DUMIR I nmos 10 0.5 1 $x vss vss vss]
set x [tap I $x]

# Tails side by side around the reference diode, dummies at the ends, then the hysteresis
# stage's tail. Every device keeps the schematic's finger width, because the narrow-width shift
# of split fingers moves the mirror ratios.
set x [tap T 0]
set x [mos DUMTL T nmos 5 1 1 $x vss vss vss]
set x [mos XMTA  T nmos 5 1 1 $x ta vss ib]
set x [mos XMB   T nmos 2 1 1 $x ib vss ib]
set x [mos XMTB  T nmos 5 1 1 $x tb vss ib 1]
set x [mos DUMTR T nmos 5 1 1 $x vss vss vss]
set x [mos XMTC  T nmos 5.6 1 1 $x tc vss ib]
set x [tap T $x]

# Hysteresis stage pair mirrored over the cascodes, the read-out mirror on either side of it,
# then the output inverter and the hysteresis switch's inverter. The pair keeps its single 6 um
# fingers. Two 3 um fingers a device were 30 to 60 ps faster, but cut the supply current at
# slow_cold by 5% (comparator testbench, extracted).
set x [tap N 0]
set x [mos XMNN N nmos 1.5 0.4 1 $x n vss n]
set x [mos XMHA N nmos 6 0.33 1 $x a tc y]
set centre [expr {$x - $gap / 2.0}]
set x [mos XMHB N nmos 6 0.33 1 $x b tc x 1]
set x [mos XMNO N nmos 1.5 0.4 1 $x o vss n 1]
set x [mos XMON N nmos 1 0.13 1 $x out vss o 1]
set x [mos XMSN N nmos 0.3 0.13 1 $x outb vss out]
shift N [expr {$middle - $centre}]

# PMOS of the stage mirrored over the pair, the switched cross device and its switch in the
# middle, read-out copies at the ends, then the two inverters
set x [tap P 0]
set x [mos XMRA P pmos 2 0.13 1 $x n vdd a]
set x [mos XMDA P pmos 1.2 0.13 1 $x a vdd a 1]
set x [mos XMXA P pmos 0.6 0.13 1 $x a vdd b]
set left $x
set x [mos XMHS P pmos 0.15 0.26 1 $x hs vdd a 1]
set x [mos XMHW P pmos 0.3 0.13 1 $x b hs outb 1]
set centre [expr {($left + $x - $gap) / 2.0}]
set x [mos XMXB P pmos 0.6 0.13 1 $x b vdd a 1]
set x [mos XMDB P pmos 1.2 0.13 1 $x b vdd b]
set x [mos XMRB P pmos 2 0.13 1 $x o vdd b 1]
set x [mos XMOP P pmos 2 0.13 1 $x out vdd o 1]
set x [mos XMSP P pmos 0.3 0.13 1 $x outb vdd out]
set dx [expr {$middle - $centre}]
shift P $dx
rect nwell [expr {$dx - 0.4}] [expr {$base(P) - 0.8}] [expr {$x + $dx - $gap + 0.3}] [expr {$base(P) + $height(P) + 0.7}]

# loads on a 1.8 um pitch left of the rows, upper pins level with the NMOS gate pins
resistor XRX -1.5 [expr {$base(N) - 0.43}] x vdd {gN gI}
resistor XRY -3.3 [expr {$base(N) - 0.43}] y vdd {gN gI}

# wiring
foreach name {sdT gT gI sdI gN sdN gP sdP} { route $name }
jumps {a b n o out x y kx ky tc} {{n o} {o out}}
tracks {inp inn thp thn out ib vdd vss}

select top cell
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
