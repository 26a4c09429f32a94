# Running-count tracking, SNDR and the dynamic-range read-out.
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. measure measure.tcl]

set pi 3.14159265358979323846

# Ideal level crossings of x(t) = amplitude sin(2 pi f t + phase) through the integers over
# [0, length): +1 where x rises through a level, -1 where it falls.
proc ideal_tokens {amplitude frequency phase length} {
    global pi
    set omega [expr {2.0 * $pi * $frequency}]
    set cycles [expr {int(ceil($frequency * $length)) + 1}]
    set top [expr {int(floor($amplitude))}]
    set tokens {}
    for {set level -$top} {$level <= $top} {incr level} {
        set angle [expr {asin(double($level) / $amplitude)}]
        for {set cycle -1} {$cycle <= $cycles} {incr cycle} {
            set rising [expr {($angle - $phase + 2.0 * $pi * $cycle) / $omega}]
            set falling [expr {($pi - $angle - $phase + 2.0 * $pi * $cycle) / $omega}]
            if {$rising >= 0.0 && $rising < $length} {
                lappend tokens [list $rising 1]
            }
            if {$falling >= 0.0 && $falling < $length} {
                lappend tokens [list $falling -1]
            }
        }
    }
    return [lsort -real -index 0 $tokens]
}

# Independent reference in the angle domain: floor(N sin theta) is a sum of level indicators,
# [N sin theta >= L] for L >= 1 and -[N sin theta < -L] for L >= 0, each a pulse whose Fourier
# coefficients are closed form. Over whole periods only the harmonics carry power, and the token
# train is the derivative, so harmonic k weighs k times the staircase coefficient.
proc reference_sndr {amplitude harmonics} {
    global pi
    set top [expr {int(floor($amplitude))}]
    set powers {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        set real 0.0
        set imaginary 0.0
        for {set level 0} {$level <= $top} {incr level} {
            set alpha [expr {asin(double($level) / $amplitude)}]
            if {$level >= 1} {
                set pulses [list [list $alpha [expr {$pi - $alpha}] 1.0]]
            } else {
                set pulses {}
            }
            lappend pulses [list [expr {$pi + $alpha}] [expr {2.0 * $pi - $alpha}] -1.0]
            foreach pulse $pulses {
                lassign $pulse start end weight
                # integral of e^{-jk theta} from start to end, divided by 2 pi
                set real [expr {$real + $weight * (sin($k * $end) - sin($k * $start)) / ($k * 2.0 * $pi)}]
                set imaginary [expr {$imaginary + $weight * (cos($k * $end) - cos($k * $start)) / ($k * 2.0 * $pi)}]
            }
        }
        lappend powers [expr {$k * $k * ($real * $real + $imaginary * $imaginary)}]
    }
    return [expr {10.0 * log10([lindex $powers 0] / [tcl::mathop::+ {*}[lrange $powers 1 end]])}]
}

proc negate {tokens} {
    lmap token $tokens {list [lindex $token 0] [expr {-[lindex $token 1]}]}
}

proc steps {times sign} {
    lmap time $times {list $time $sign}
}

set sine [ideal_tokens 50.3 500e3 0.1 8e-6]
set omega [expr {2.0 * $pi * 500e3}]

# SNDR and the signal coefficient

test sine-token-count {the ideal 50.3 LSB sine crosses its 101 levels twice a cycle, 4 cycles} -body {
    llength $sine
} -result 808

test sine-coefficient {the 500 kHz coefficient of d/dt 50.3 sin(omega t + 0.1) is 50.3 omega e^{0.1 j}} -body {
    lassign [measure::fourier_coefficient $sine 0.0 8e-6 500e3] real imaginary
    set expected [expr {50.3 * $omega}]
    list [expr {abs($real - $expected * cos(0.1)) < 0.005 * $expected}] \
        [expr {abs($imaginary - $expected * sin(0.1)) < 0.005 * $expected}]
} -result {1 1}

test sine-swapped {inc and dec swapped turn the coefficient over} -body {
    lassign [measure::fourier_coefficient [negate $sine] 0.0 8e-6 500e3] real imaginary
    expr {abs($real + 50.3 * $omega * cos(0.1)) < 0.005 * 50.3 * $omega}
} -result 1

test sine-sndr {SNDR of the ideal sine against the angle-domain reference} -body {
    set sndr [measure::sndr_db $sine 0.0]
    set reference [reference_sndr 50.3 4]
    list [expr {abs($sndr - $reference) < 0.01}] [expr {$sndr > 30.0 && $sndr < 70.0}]
} -result {1 1}

test sine-sndr-general {a 250 kHz tone over a 16 us record, bins of 62.5 kHz} -body {
    set tokens [ideal_tokens 20.7 250e3 0.3 16e-6]
    set sndr [measure::sndr_db $tokens 0.0 16e-6 250e3 2e6]
    set reference [reference_sndr 20.7 8]
    expr {abs($sndr - $reference) < 0.01}
} -result 1

test sine-window {tokens outside the record are left out} -body {
    set padded [list {-1e-9 1} {-0.5e-9 1} {*}$sine {8e-6 -1} {8.1e-6 -1}]
    expr {[measure::sndr_db $padded 0.0] == [measure::sndr_db $sine 0.0]}
} -result 1

test sine-offset {the record start is an argument} -body {
    set shifted [lmap token $sine {list [expr {[lindex $token 0] + 0.5e-6}] [lindex $token 1]}]
    expr {abs([measure::sndr_db $shifted 0.5e-6] - [measure::sndr_db $sine 0.0]) < 1e-6}
} -result 1

test sndr-no-token {a record with no token scores minus infinity} -body {
    measure::sndr_db {{9e-6 1}} 0.0
} -result -Inf

test sndr-bin {a signal frequency off the bin grid fails} -body {
    measure::sndr_db $sine 0.0 8e-6 510e3
} -returnCodes error -match glob -result {*not a whole bin*}

# Running count

test count-equal {identical runs track exactly} -body {
    measure::count_error_tokens $sine $sine 0.0 8e-6
} -result 0

test count-late {a run one token behind throughout reads 1} -body {
    measure::count_error_tokens [steps {1 2 3} 1] [steps {1.5 2.5 3.5} 1] 0 10
} -result 1

# the first run leads by 2 early on, the second leads by 3 later
set leads_two [concat [steps {1 2} 1] [steps {8 9 10} 1]]
set leads_three [steps {3 4 5 6 7} 1]

test count-worst-1 {the worst gap is picked, first order} -body {
    measure::count_error_tokens $leads_two $leads_three 0 20
} -result 3

test count-worst-2 {the worst gap is picked, second order} -body {
    measure::count_error_tokens $leads_three $leads_two 0 20
} -result 3

test count-worst-3 {the worst gap is picked when it comes first} -body {
    measure::count_error_tokens [concat [steps {1 2 3} 1] [steps {8 9} 1]] [steps {4 5 6 7} 1] 0 20
} -result 3

# the count runs from floor(50.3 sin 0.1) = 5 down to floor(-50.3) = -51, so 56 each way
test count-signs {a run with inc and dec swapped is twice the swing off} -body {
    measure::count_error_tokens $sine [negate $sine] 0.0 8e-6
} -result 112

test count-window {tokens outside the window are left out} -body {
    measure::count_error_tokens [steps {1 2 3 4} 1] [steps {3.5 4.5} 1] 3 5
} -result 1

test total-more {two tokens more than the model's 100 is 2 %} -body {
    set model [steps [lmap n [lrange [lsearch -all [lrepeat 100 x] x] 0 end] {expr {$n * 1e-9}}] 1]
    set run [steps [lmap n [lsearch -all [lrepeat 102 x] x] {expr {$n * 1e-9}}] 1]
    measure::count_total_error_pct $run $model 0 1
} -result 2.0

test total-fewer {two tokens fewer is also 2 %} -body {
    set model [steps [lmap n [lsearch -all [lrepeat 100 x] x] {expr {$n * 1e-9}}] 1]
    set run [steps [lmap n [lsearch -all [lrepeat 98 x] x] {expr {$n * 1e-9}}] -1]
    measure::count_total_error_pct $run $model 0 1
} -result 2.0

test total-empty-model {a model with no token fails} -body {
    measure::count_total_error_pct [steps {1 2} 1] {} 0 3
} -returnCodes error -match glob -result {*no token*}

# Dynamic range: SNDR = 20 log10(A / A0) crosses 0 dB at A0

proc law {corner amplitude} {
    expr {20.0 * log10($amplitude / $corner)}
}

proc law_silent {corner amplitude} {
    if {$amplitude < $corner} {
        return -Inf
    }
    expr {20.0 * log10($amplitude / $corner)}
}

# a dip below 0 dB around -20 dB of full scale, good again further down
proc dipping {amplitude} {
    set level [expr {20.0 * log10($amplitude / 0.2)}]
    if {$level <= -18.9 && $level >= -21.0} {
        return -1.0
    }
    law 1e-3 $amplitude
}

test dr-law {0 dB at 1 mV of 0.2 V: -46 dB holds, -46.25 dB does not} -body {
    measure::dynamic_range_db {law 1e-3} 0.2
} -result 46.0

test dr-fine {0 dB at 1.2 mV: 2 dB steps stop at -44, quarter steps at -44.25} -body {
    measure::dynamic_range_db {law 1.2e-3} 0.2
} -result 44.25

test dr-silent {a record with no token scores minus infinity and ends the sweep} -body {
    measure::dynamic_range_db {law_silent 1.2e-3} 0.2
} -result 44.25

test dr-first-fall {the first fall below 0 dB counts, not a later recovery} -body {
    measure::dynamic_range_db dipping 0.2
} -result 18.75

test dr-points {the sweep points are returned on request} -body {
    measure::dynamic_range_db {law 1.2e-3} 0.2 -points points
    lmap point $points {lindex $point 0}
} -result {0.0 -2.0 -4.0 -6.0 -8.0 -10.0 -12.0 -14.0 -16.0 -18.0 -20.0 -22.0 -24.0 -26.0 -28.0 -30.0 -32.0 -34.0 -36.0 -38.0 -40.0 -42.0 -44.0 -46.0 -44.25 -44.5}

test dr-full-scale-bad {a full scale below 0 dB gives minus infinity} -body {
    measure::dynamic_range_db {law 1.0} 0.2
} -result -Inf

test dr-never-falls {a curve that never falls below 0 dB fails} -body {
    measure::dynamic_range_db {law 1e-12} 0.2 -floor 60
} -returnCodes error -match glob -result {*stays at 0 dB or above*}

test signs-same {the same signs give no error} -body {
    measure::sign_errors {{1e-6 1} {2e-6 -1} {3e-6 1}} {{1.1e-6 1} {2.1e-6 -1} {3.1e-6 1}} 3
} -result 0

test signs-flipped {every token of the opposite sign counts} -body {
    measure::sign_errors {{1e-6 -1} {2e-6 1} {3e-6 1}} {{1e-6 1} {2e-6 -1} {3e-6 1}} 3
} -result 2

test signs-missing {a token that one run lacks counts} -body {
    measure::sign_errors {{1e-6 1}} {{1e-6 1} {2e-6 -1} {3e-6 1}} 3
} -result 2

test signs-beyond {tokens after the first count are not read} -body {
    measure::sign_errors {{1e-6 1} {2e-6 1}} {{1e-6 1} {2e-6 -1}} 1
} -result 0

cleanupTests
