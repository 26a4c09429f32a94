# Calibration of f0/vc and the loop-delay residual from token times at dc inputs.
#
# With a dc input v the integrator ramps at s = 2 pi f0 |v| in either chopper state. A comparator
# fires rzc early and the chopper turns tloop late, so the ramp that a reversal starts runs on past
# its level by s r, with r = tloop - rzc for that reversal, and ends at the other level 2 vc / s + 2 r
# after the token that started it. The straight and reversed token intervals Ta and Tb, averaged over
# a run, therefore give
#
#     Ta + Tb = 2 / (pi (f0/vc) |v|) + 4 r          r = (r_straight + r_reversed) / 2
#     skew = (Tb - Ta) / 2 = r_reversed - r_straight
#
# A straight-line fit of Ta + Tb against 1/|v| over the runs gives f0/vc from its slope, and each
# run's distance above the 1/|v| term gives the residual at that run's slope. The small run pins
# f0/vc and the large runs the residual. The integrator leak changes the period only in second
# order, by about (vc/(a0 v))^2 / 3.
#
# The loop is not the same in both directions, because a falling input pairs each comparator with
# the other edge of s. In the slow_cold encoder testbench a run at -v had r 10 to 15 ps shorter
# than the run at +v and Tb - Ta of 97 to 105 ps against 24 to 36 ps (20, 100 and 200 mV), so the
# slope of each row carries the sign of v and the model takes the rows of the input's own sign.
# A Gm offset would also part Ta from Tb, but by an amount that falls as 1/v^2, and that difference
# stays nearly constant from 20 to 200 mV. The model therefore gets a skew and no Gm offset.
#
# The transconductor's cubic term scales the slopes by 1 + k3 v^2, which the model applies on its
# own. With k3 from the gm testbench the fit divides it out, so the residual keeps only the loop's
# timing. Left in, it reads as a residual that grows with the slope (about 30 ps at 200 mV with
# k3 = -0.25), and the model then counts the compression twice.

namespace eval ::measure {}

# runs is a list of {v times}: the differential dc input and the token times after release. rst
# leaves s low, so the first ramp is reversed and the first token ends it; the interval after an
# even-numbered token (0, 2, ...) is then a straight ramp. vc is only used to express the slopes.
# Each row of residuals is {v slope residual skew}, the slope signed like v.
proc ::measure::fit_calibration {runs {vc 0.04} {k3 0.0}} {
    variable pi
    set inputs {}
    set periods {}
    set skews {}
    foreach run $runs {
        lassign $run v times
        if {$v == 0.0} {
            error "a calibration run needs a nonzero dc input"
        }
        set count [llength $times]
        set pairs [expr {($count - 1) / 2}]
        if {$pairs < 2} {
            error "the run at v = $v has $count tokens, fewer than five"
        }
        set straight 0.0
        set reversed 0.0
        for {set pair 0} {$pair < $pairs} {incr pair} {
            set first [lindex $times [expr {2 * $pair}]]
            set middle [lindex $times [expr {2 * $pair + 1}]]
            set last [lindex $times [expr {2 * $pair + 2}]]
            if {$middle <= $first || $last <= $middle} {
                error "the token times of the run at v = $v do not increase"
            }
            set straight [expr {$straight + $middle - $first}]
            set reversed [expr {$reversed + $last - $middle}]
        }
        set straight [expr {$straight / $pairs}]
        set reversed [expr {$reversed / $pairs}]
        lappend inputs $v
        lappend periods [expr {$straight + $reversed}]
        lappend skews [expr {($reversed - $straight) / 2.0}]
    }
    # Least squares of Ta + Tb = alpha / (|v| (1 + k3 v^2)) + beta, with its own beta for each sign
    # of v, so a run of the other sign moves the residuals and not f0/vc.
    set xs [lmap v $inputs {expr {1.0 / (abs($v) * (1.0 + $k3 * $v ** 2))}}]
    set sxx 0.0
    set sxy 0.0
    foreach sign {1 -1} {
        set group [lsearch -all -exact [lmap v $inputs {expr {$v > 0 ? 1 : -1}}] $sign]
        if {[llength $group] == 0} {
            continue
        }
        set x_mean [expr {[tcl::mathop::+ {*}[lmap i $group {lindex $xs $i}]] / [llength $group]}]
        set y_mean [expr {[tcl::mathop::+ {*}[lmap i $group {lindex $periods $i}]] / [llength $group]}]
        foreach i $group {
            set sxx [expr {$sxx + ([lindex $xs $i] - $x_mean) ** 2}]
            set sxy [expr {$sxy + ([lindex $xs $i] - $x_mean) * ([lindex $periods $i] - $y_mean)}]
        }
    }
    if {$sxx == 0.0} {
        error "the fit needs runs of one sign at two or more different |v|"
    }
    set alpha [expr {$sxy / $sxx}]
    set f0_over_vc [expr {2.0 / ($pi * $alpha)}]

    set residuals {}
    foreach v $inputs x $xs y $periods skew $skews {
        set slope [expr {($v > 0 ? 2.0 : -2.0) * $pi * $f0_over_vc * $vc / $x}]
        lappend residuals [list $v $slope [expr {($y - $alpha * $x) / 4.0}] $skew]
    }
    return [dict create f0_over_vc $f0_over_vc residuals $residuals]
}

proc ::measure::print_calibration {fit {channel stdout}} {
    puts $channel [format "f0/vc = %.6g 1/(V s)" [dict get $fit f0_over_vc]]
    puts $channel [format "%10s  %12s  %12s  %12s" "v (mV)" "slope (V/s)" "tloop - rzc (ps)" "skew (ps)"]
    foreach row [dict get $fit residuals] {
        lassign $row v slope residual skew
        puts $channel [format "%10.3f  %12.4g  %12.2f  %12.2f" [expr {1e3 * $v}] $slope \
            [expr {1e12 * $residual}] [expr {1e12 * $skew}]]
    }
}

# The model's loop-delay rows {slope straight reversed}: the lead plus each run's residual, split by
# its skew into the delay into either chopper state. A falling input takes the rising rows moved by
# the mean difference of its own runs from the rising runs of the same |v|. At slow_cold that
# difference stayed within 10 to 15 ps from 20 to 200 mV, while the residual itself rises by
# 160 ps between 20 and 60 mV, which one falling run could not follow.
proc ::measure::delay_table {fit lead} {
    set rising [dict create]
    set falling [dict create]
    foreach row [dict get $fit residuals] {
        lassign $row v slope residual skew
        dict set [expr {$v > 0 ? "rising" : "falling"}] [expr {abs($v)}] [list $slope $residual $skew]
    }

    # shift and skew of the falling runs against their rising partners
    set shifts {}
    set skews {}
    if {[dict size $rising] > 0} {
        dict for {magnitude row} $falling {
            if {![dict exists $rising $magnitude]} {
                error "the falling run at |v| = $magnitude has no rising run of the same |v|"
            }
            lappend shifts [expr {[lindex $row 1] - [lindex [dict get $rising $magnitude] 1]}]
            lappend skews [lindex $row 2]
        }
    }

    set rows {}
    dict for {magnitude row} [expr {[dict size $rising] > 0 ? $rising : $falling}] {
        lassign $row slope residual skew
        set delay [expr {$lead + $residual}]
        lappend rows [list $slope [expr {$delay - $skew / 2.0}] [expr {$delay + $skew / 2.0}]]
        if {[llength $shifts] > 0} {
            set delay [expr {$delay + [tcl::mathop::+ {*}$shifts] / [llength $shifts]}]
            set skew [expr {[tcl::mathop::+ {*}$skews] / [llength $skews]}]
            lappend rows [list [expr {-$slope}] [expr {$delay - $skew / 2.0}] [expr {$delay + $skew / 2.0}]]
        }
    }
    return [lsort -real -index 0 $rows]
}

# Delay from the comparator crossing to the token edge. The model's dc run at the calibration's own
# parameters places each crossing with no output delay, so the transistor's token times less the
# model's, over tokens first to first + count - 1, give that delay. Early tokens are used because a
# small f0/vc error adds a drift that grows along the run. The median keeps one odd pair out.
proc ::measure::fit_token_delay {transistor model {first 1} {count 8}} {
    set last [expr {$first + $count - 1}]
    if {[llength $transistor] <= $last || [llength $model] <= $last} {
        error "the token delay needs [expr {$last + 1}] tokens in both runs, found\
            [llength $transistor] and [llength $model]"
    }
    set offsets {}
    for {set index $first} {$index <= $last} {incr index} {
        lassign [lindex $transistor $index] time sign
        lassign [lindex $model $index] model_time model_sign
        if {$sign != $model_sign} {
            error "token $index has sign $sign in the transistor run and $model_sign in the model"
        }
        lappend offsets [expr {$time - $model_time}]
    }
    set offsets [lsort -real $offsets]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $offsets $middle]
    }
    return [expr {([lindex $offsets [expr {$middle - 1}]] + [lindex $offsets $middle]) / 2.0}]
}
