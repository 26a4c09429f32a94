# Figures of merit on token lists: running-count tracking, SNDR and dynamic range.

namespace eval ::measure {
    variable pi 3.14159265358979323846
}

proc ::measure::window {tokens t0 t1} {
    set inside {}
    foreach token $tokens {
        set time [lindex $token 0]
        if {$time >= $t0 && $time <= $t1} {
            lappend inside $token
        }
    }
    return $inside
}

# Largest gap between the running INC-minus-DEC counts of two runs, taken after every token of
# either run in [t0, t1]. Tokens at the same instant are counted together before the gap is read.
proc ::measure::count_error_tokens {tokens model_tokens t0 t1} {
    set events {}
    foreach token [window $tokens $t0 $t1] {
        lappend events [list [lindex $token 0] 0 [lindex $token 1]]
    }
    foreach token [window $model_tokens $t0 $t1] {
        lappend events [list [lindex $token 0] 1 [lindex $token 1]]
    }
    set events [lsort -real -index 0 $events]

    set counts {0 0}
    set worst 0
    set count [llength $events]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $events $i] time run sign
        lset counts $run [expr {[lindex $counts $run] + $sign}]
        if {$i + 1 < $count && [lindex $events [expr {$i + 1}] 0] == $time} {
            continue
        }
        set gap [expr {abs([lindex $counts 0] - [lindex $counts 1])}]
        if {$gap > $worst} {
            set worst $gap
        }
    }
    return $worst
}

# Total token count against the model's, as a magnitude in percent of the model's total.
proc ::measure::count_total_error_pct {tokens model_tokens t0 t1} {
    set total [llength [window $tokens $t0 $t1]]
    set model_total [llength [window $model_tokens $t0 $t1]]
    if {$model_total == 0} {
        error "the model has no token in \[$t0, $t1\]"
    }
    return [expr {100.0 * abs($total - $model_total) / $model_total}]
}

# Fourier series coefficient of the impulse train sum(sign delta(t - time)) over [t0, t0 + length),
# scaled so that a train whose density is a cos(2 pi f t) gives {a 0}. Returns {real imaginary}.
proc ::measure::fourier_coefficient {tokens t0 length frequency} {
    variable pi
    set real 0.0
    set imaginary 0.0
    foreach token $tokens {
        lassign $token time sign
        if {$time < $t0 || $time >= $t0 + $length} {
            continue
        }
        set phase [expr {2.0 * $pi * $frequency * ($time - $t0)}]
        set real [expr {$real + $sign * cos($phase)}]
        set imaginary [expr {$imaginary - $sign * sin($phase)}]
    }
    return [list [expr {2.0 * $real / $length}] [expr {2.0 * $imaginary / $length}]]
}

proc ::measure::bin_index {frequency length} {
    set bin [expr {$frequency * $length}]
    if {abs($bin - round($bin)) > 1e-6} {
        error "$frequency Hz is not a whole bin of a $length s record"
    }
    return [expr {round($bin)}]
}

# SNDR of the record [t0, t0 + length): inc edges +1 and dec edges -1 impulses, signal in the bin of
# signal_frequency, error in every other bin from 1/length up to bandwidth. No token scores -Inf.
proc ::measure::sndr_db {tokens t0 {length 8e-6} {signal_frequency 500e3} {bandwidth 2e6}} {
    set signal_bin [bin_index $signal_frequency $length]
    set last_bin [expr {int(floor($bandwidth * $length + 1e-6))}]
    if {$signal_bin < 1 || $signal_bin > $last_bin} {
        error "the signal bin $signal_bin lies outside 1 to $last_bin"
    }
    if {[llength [window $tokens $t0 [expr {$t0 + $length}]]] == 0} {
        return -Inf
    }
    set signal 0.0
    set error 0.0
    for {set bin 1} {$bin <= $last_bin} {incr bin} {
        lassign [fourier_coefficient $tokens $t0 $length [expr {double($bin) / $length}]] real imaginary
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$bin == $signal_bin} {
            set signal $power
        } else {
            set error [expr {$error + $power}]
        }
    }
    if {$signal == 0.0} {
        return -Inf
    }
    if {$error == 0.0} {
        return Inf
    }
    return [expr {10.0 * log10($signal / $error)}]
}

# Full scale over the smallest amplitude reached, sweeping down from full scale in coarse steps and
# then in fine steps from the last good coarse point, before the SNDR first falls below 0 dB.
# sndr_command is a command prefix called with the amplitude. Returns the range in dB.
proc ::measure::dynamic_range_db {sndr_command full_scale args} {
    array set option {-coarse 2.0 -fine 0.25 -floor 160.0 -points ""}
    foreach {name value} $args {
        if {![info exists option($name)]} {
            error "unknown option $name, expected -coarse, -fine, -floor or -points"
        }
        set option($name) $value
    }
    if {$option(-points) ne ""} {
        upvar 1 $option(-points) points
    }
    set points {}

    set level 0.0
    set sndr [{*}$sndr_command $full_scale]
    lappend points [list $level $sndr]
    if {$sndr < 0.0} {
        return -Inf
    }

    # coarse
    set good 0.0
    while 1 {
        set level [expr {$good - $option(-coarse)}]
        if {-$level > $option(-floor)} {
            error "the SNDR stays at 0 dB or above down to [format %.2f $good] dB of full scale"
        }
        set sndr [{*}$sndr_command [expr {$full_scale * pow(10.0, $level / 20.0)}]]
        lappend points [list $level $sndr]
        if {$sndr < 0.0} {
            break
        }
        set good $level
    }

    # fine, between the last good coarse point and the first bad one
    set steps [expr {int(round($option(-coarse) / $option(-fine)))}]
    set coarse_good $good
    for {set step 1} {$step < $steps} {incr step} {
        set level [expr {$coarse_good - $step * $option(-fine)}]
        set sndr [{*}$sndr_command [expr {$full_scale * pow(10.0, $level / 20.0)}]]
        lappend points [list $level $sndr]
        if {$sndr < 0.0} {
            break
        }
        set good $level
    }
    return [expr {-$good}]
}

# Signs of the first count tokens of a run against the model's: each token whose sign differs, or
# that one run lacks, is one error.
proc ::measure::sign_errors {tokens model_tokens count} {
    set errors 0
    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        set model_token [lindex $model_tokens $index]
        if {$token eq "" || $model_token eq "" || [lindex $token 1] != [lindex $model_token 1]} {
            incr errors
        }
    }
    return $errors
}
