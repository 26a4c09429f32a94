# Calibration of f0/vc, vos and the loop-delay residual from token times at dc inputs.
#
# With a dc input v the integrator ramps alternately with the chopper straight, at the slope
# sa = 2 pi f0 |v + vos|, and reversed, at sb = 2 pi f0 |v - vos|. A comparator fires rzc early and
# the chopper turns tloop late, so each end overshoots the level by slope times the residual
# r = tloop - rzc, and every ramp travels
#
#     D = 2 vc + sa r + sb r
#
# The straight ramp lasts D/sa and the reversed one D/sb. Between two tokens the shifts of the two
# ends cancel when r is the same at both slopes, so the mean straight and reversed token intervals
# Ta and Tb give
#
#     vos = v (Tb - Ta) / (Ta + Tb)
#     (Ta + Tb) (1 - (vos/v)^2) = 2 / (pi (f0/vc) |v|) + 4 r
#
# A straight-line fit of the left side against 1/|v| over the runs gives f0/vc from its slope, and
# each run's distance above the 1/|v| term gives the residual at that run's slope. The small run
# pins f0/vc and the large runs the residual. The integrator leak changes the period only in second
# order, by about (vc/(a0 v))^2 / 3.
#
# The transconductor's cubic term scales both slopes by 1 + k3 v^2, which the model applies on its
# own. With k3 from the gm testbench the fit divides it out, so the residual keeps only the loop's
# timing. Left in, it reads as a residual that grows with the slope (about 30 ps at 200 mV with
# k3 = -0.25), and the model then counts the compression twice.

namespace eval ::measure {}

# runs is a list of {v times}: the differential dc input and the token times after release. rst
# leaves s low, so the first ramp is reversed and the first token ends it; the interval after an
# even-numbered token (0, 2, ...) is then a straight ramp. vc is only used to express the slopes.
proc ::measure::fit_calibration {runs {vc 0.04} {k3 0.0}} {
    variable pi
    set inputs {}
    set periods {}
    set offsets {}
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
        lappend offsets [expr {$v * ($reversed - $straight) / ($straight + $reversed)}]
    }
    if {[llength [lsort -unique -real [lmap v $inputs {expr {abs($v)}}]]] < 2} {
        error "the fit needs runs at two or more different |v|"
    }

    set vos [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]

    # least squares of (Ta + Tb)(1 - (vos/v)^2) = alpha / (|v| (1 + k3 v^2)) + beta
    set xs {}
    set ys {}
    foreach v $inputs period $periods {
        lappend xs [expr {1.0 / (abs($v) * (1.0 + $k3 * $v ** 2))}]
        lappend ys [expr {$period * (1.0 - ($vos / $v) ** 2)}]
    }
    set count [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    set alpha [expr {$sxy / $sxx}]
    set f0_over_vc [expr {2.0 / ($pi * $alpha)}]

    set residuals {}
    foreach v $inputs x $xs y $ys {
        set slope [expr {2.0 * $pi * $f0_over_vc * $vc / $x}]
        lappend residuals [list $v $slope [expr {($y - $alpha * $x) / 4.0}]]
    }
    return [dict create f0_over_vc $f0_over_vc vos $vos residuals $residuals]
}

proc ::measure::print_calibration {fit {channel stdout}} {
    puts $channel [format "f0/vc = %.6g 1/(V s)" [dict get $fit f0_over_vc]]
    puts $channel [format "vos = %.4f mV" [expr {1e3 * [dict get $fit vos]}]]
    puts $channel [format "%10s  %12s  %12s" "v (mV)" "slope (V/s)" "tloop - rzc (ps)"]
    foreach row [dict get $fit residuals] {
        lassign $row v slope residual
        puts $channel [format "%10.3f  %12.4g  %12.2f" [expr {1e3 * $v}] $slope [expr {1e12 * $residual}]]
    }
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
