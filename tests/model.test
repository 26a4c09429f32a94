# The real-number model against answers worked out by hand.
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. measure measure.tcl]

set pi 3.14159265358979323846
set cases [file join [file dirname [file normalize [info script]]] cases]
set typical [measure::read_params [file join $cases typical.params]]

# typical point with the loop delay cancelled, no leak to speak of and no token delay
proc ideal {args} {
    global typical
    set parameters [dict merge $typical {a0 1e9 rzc 0.6e-9 token_delay 0 tone {} dc 0}]
    dict merge $parameters $args
}

proc signs {tokens} {
    lsort -unique [lmap token $tokens {lindex $token 1}]
}

proc mean_interval {tokens} {
    set times [lmap token $tokens {lindex $token 0}]
    expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}
}

# mean straight and reversed token intervals; the first token after release turns s high
proc intervals {tokens} {
    set times [lmap token $tokens {lindex $token 0}]
    set straight {}
    set reversed {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        lappend [expr {$i % 2 ? "straight" : "reversed"}] [expr {[lindex $times $i] - [lindex $times [expr {$i - 1}]]}]
    }
    list [expr {[tcl::mathop::+ {*}$straight] / [llength $straight]}] \
        [expr {[tcl::mathop::+ {*}$reversed] / [llength $reversed]}]
}

# Token count and period at dc

test period-dc {a dc input gives one token every 2 vc / (2 pi f0 v)} -body {
    set tokens [measure::run_model [ideal dc 0.1]]
    set period [expr {2.0 * 0.04 / (2.0 * $pi * 10e6 * 0.1)}]
    # the first crossing is rzc early on half the travel
    set first [expr {0.04 / (2.0 * $pi * 10e6 * 0.1) - 0.6e-9}]
    set expected [expr {int(floor((8e-6 - $first) / $period)) + 1}]
    list [expr {[llength $tokens] == $expected}] [expr {abs([mean_interval $tokens] / $period - 1.0) < 1e-5}] \
        [expr {abs([lindex $tokens 0 0] - 0.5e-6 - $first) < 2e-12}]
} -result {1 1 1}

test period-cubic {k3 adds k3 v^3 to the input} -body {
    set tokens [measure::run_model [ideal dc -0.1 k3 2.0]]
    set period [expr {2.0 * 0.04 / (2.0 * $pi * 10e6 * 0.1 * (1.0 + 2.0 * 0.01))}]
    expr {abs([mean_interval $tokens] / $period - 1.0) < 1e-5}
} -result 1

test period-residual {a residual r adds 2 r to every token period} -body {
    set tokens [measure::run_model [ideal dc 0.1 rzc 0.4e-9]]
    set period [expr {2.0 * 0.04 / (2.0 * $pi * 10e6 * 0.1) + 2.0 * 0.2e-9}]
    expr {abs([mean_interval $tokens] / $period - 1.0) < 1e-5}
} -result 1

test sign-positive {a positive dc input gives INC tokens only} -body {
    signs [measure::run_model [ideal dc 0.05]]
} -result 1

test sign-negative {a negative dc input gives DEC tokens only} -body {
    signs [measure::run_model [ideal dc -0.05]]
} -result -1

# The leak holds u at a0 v, so with a0 = 100 the input needs vc / 100 = 0.4 mV to reach the level.
test leak-silent {0.3 mV at a0 = 100 never reaches the level} -body {
    llength [measure::run_model [ideal dc 0.3e-3 a0 100]]
} -result 0

test leak-reaches {0.5 mV at a0 = 100 does} -body {
    expr {[llength [measure::run_model [ideal dc 0.5e-3 a0 100]]] > 0}
} -result 1

test release {no token before release, and the first is INC as the integral rises from the peak} -body {
    set tokens [measure::run_model $typical]
    list [expr {[lindex $tokens 0 0] > 0.5e-6}] [lindex $tokens 0 1]
} -result {1 1}

# Full-scale tone

test full-scale-ideal {a full-scale tone with the delay cancelled gives 800 tokens in 8 us} -body {
    set count [llength [measure::run_model [ideal tone {{0.2 500e3 0}}]]]
    expr {$count >= 796 && $count <= 804}
} -result 1

test full-scale-typical {the typical point gives about 800 tokens, a few percent fewer from its residual} -body {
    set count [llength [measure::run_model $typical]]
    expr {$count >= 776 && $count <= 800}
} -result 1

test full-scale-sndr {the typical point stays above the 38 dB row} -body {
    expr {[measure::sndr_db [measure::run_model $typical] 0.5e-6] > 38.0}
} -result 1

# Graze: the tone's integral peaks delta above vc. u = (vc + delta) sin(omega t) crosses vc, the chopper
# turns 0.6 ns later at t_r, and u then follows (vc + delta) (2 sin(omega t_r) - sin(omega t)). Its
# dip to (vc + delta)(2 sin(omega t_r) - 1) stays inside the hysteresis when delta is 1 mV, so c1
# never releases and o1 catches u at vco with a token of the opposite sign. With delta = 4 mV, c1
# releases and fires again at vc.
proc graze {delta} {
    global pi
    set omega [expr {2.0 * $pi * 500e3}]
    set amplitude [expr {(0.04 + $delta) * $omega / (2.0 * $pi * 10e6)}]
    ideal rzc 0 release 0 stop 1.5e-6 tone [list [list $amplitude 500e3 [expr {-$pi / 2.0}]]]
}

proc graze_times {delta level} {
    global pi
    set omega [expr {2.0 * $pi * 500e3}]
    set crossing [expr {asin(0.04 / (0.04 + $delta)) / $omega}]
    set turn [expr {sin($omega * ($crossing + 0.6e-9))}]
    set back [expr {($pi - asin(2.0 * $turn - $level / (0.04 + $delta))) / $omega}]
    list $crossing $back
}

test graze-overflow {a peak inside the hysteresis: o1 emits the missed token with the opposite sign} -body {
    set tokens [measure::run_model [graze 1e-3] summary]
    lassign [graze_times 1e-3 0.055] crossing back
    list [lindex $tokens 0 1] [lindex $tokens 1 1] \
        [expr {abs([lindex $tokens 0 0] - $crossing) < 2e-12}] [expr {abs([lindex $tokens 1 0] - $back) < 2e-12}] \
        [expr {[dict get $summary largest_u] < 0.06}]
} -result {-1 1 1 1 1}

test graze-release {a peak past the hysteresis: c1 releases and fires again at vc} -body {
    set tokens [measure::run_model [graze 4e-3]]
    lassign [graze_times 4e-3 0.04] crossing back
    list [lindex $tokens 0 1] [lindex $tokens 1 1] \
        [expr {abs([lindex $tokens 0 0] - $crossing) < 2e-12}] [expr {abs([lindex $tokens 1 0] - $back) < 2e-12}]
} -result {-1 1 1 1}

# Queued reversals: with a 3 ns loop delay, u reaches -vco 1.2 ns after -vc, before the first reversal.
# c2 gives INC (sd low), o2 gives DEC (sd now high), and the two reversals land in order, so the
# integrator is reversed again and runs away with no further token.
test queue {an event while a reversal is pending} -body {
    set tokens [measure::run_model [ideal dc 0.2 rzc 0 delay {{1e6 3e-9}}] summary]
    set slope [expr {2.0 * $pi * 10e6 * 0.2}]
    list [llength $tokens] [lindex $tokens 0 1] [lindex $tokens 1 1] \
        [expr {abs([lindex $tokens 0 0] - 0.5e-6 - 0.04 / $slope) < 2e-12}] \
        [expr {abs([lindex $tokens 1 0] - 0.5e-6 - 0.055 / $slope) < 2e-12}] \
        [expr {[dict get $summary largest_u] > 1.0}]
} -result {2 1 -1 1 1 1}

# The typical encoder run's own fit, with k3 divided out: a dc input at each calibration level must
# give back straight and reversed token intervals of 2 vc / |s| + 2 (delay - rzc), where
# s = 2 pi f0 v (1 + k3 v^2) is the slope of the row, negative for a falling input.
test calibration-replay {the model replays the calibration runs it was fitted to} -body {
    set parameters [dict merge [measure::read_params [file join $cases typical_run.params]] \
        {a0 1e9 vos 0 tone {} release 0.2e-6 stop 1.7e-6}]
    set omega0 [expr {2.0 * $pi * [dict get $parameters f0]}]
    set k3 [dict get $parameters k3]
    lmap row [dict get $parameters delay] {
        lassign $row slope straight reversed
        set v [expr {$slope / $omega0}]
        for {set i 0} {$i < 20} {incr i} {
            set v [expr {$slope / ($omega0 * (1.0 + $k3 * $v * $v))}]
        }
        set ramp [expr {2.0 * [dict get $parameters vc] / abs($slope) - 2.0 * [dict get $parameters rzc]}]
        lassign [intervals [measure::run_model [dict replace $parameters dc $v]]] straight_interval reversed_interval
        expr {abs($straight_interval / ($ramp + 2.0 * $straight) - 1.0) < 1e-5
            && abs($reversed_interval / ($ramp + 2.0 * $reversed) - 1.0) < 1e-5}
    }
} -result {1 1 1 1 1 1 1 1}

# The same run at 0.995 of full scale, where the model with the compression counted twice met its
# overflow comparator at the 2 us peak and parted from the transistors by 2 tokens.
test graze-typical-run {the model tracks the typical run's graze record to one token} -body {
    set parameters [dict replace [measure::read_params [file join $cases typical_run.params]] \
        tone {{0.199 500e3 0}} stop 2.5e-6]
    set transistor [measure::read_tokens [file join $cases typical_run_graze.tokens]]
    set model [measure::run_model $parameters summary]
    list [measure::count_error_tokens $transistor $model 0.5e-6 2.5e-6] \
        [expr {[dict get $summary largest_u] < [dict get $parameters vco]}]
} -result {1 1}

# Loop delay table: interpolated in log(slope) and clamped. At 2 pi f0 0.1 = 6.28e6 V/s, halfway in log
# between 1e6 and 4e7 V/s is 6.32e6, so a table from 0.4 to 0.8 ns gives very nearly 0.6 ns.
test delay-table {a two-point table gives the delay halfway in log(slope)} -body {
    set table [measure::run_model [ideal dc 0.1 rzc 0.5e-9 delay {{4e7 0.8e-9} {1e6 0.4e-9}}]]
    set flat [measure::run_model [ideal dc 0.1 rzc 0.5e-9 delay {{1e6 0.6e-9}}]]
    set expected [expr {0.4e-9 + 0.4e-9 * log(2.0 * $pi * 10e6 * 0.1 / 1e6) / log(40.0)}]
    set period [expr {2.0 * 0.04 / (2.0 * $pi * 10e6 * 0.1) + 2.0 * ($expected - 0.5e-9)}]
    expr {abs([mean_interval $table] - $period) < 1e-13 && abs([mean_interval $flat] - [mean_interval $table]) > 1e-13}
} -result 1

test delay-clamped {slopes beyond the table take its end value} -body {
    set clamped [measure::run_model [ideal dc 0.1 delay {{1e3 0.6e-9} {1e4 0.1e-9}}]]
    set period [expr {2.0 * 0.04 / (2.0 * $pi * 10e6 * 0.1) + 2.0 * (0.1e-9 - 0.6e-9)}]
    expr {abs([mean_interval $clamped] - $period) < 1e-13}
} -result 1

# Rows by direction and state. At 0.1 V and 10 MHz each ramp takes 2 vc / s = 12.73 ns plus twice
# its reversal's residual: 0.2 and 0.3 ns into the straight and reversed states for a rising input,
# 0.1 and 0.4 ns for a falling one, against rzc = 0.5 ns.

test delay-direction-state {each direction and chopper state takes its own delay} -body {
    set table {{1e6 0.7e-9 0.8e-9} {-1e6 0.6e-9 0.9e-9}}
    set ramp [expr {2.0 * 0.04 / (2.0 * $pi * 10e6 * 0.1)}]
    set result {}
    foreach v {0.1 -0.1} residuals {{0.2e-9 0.3e-9} {0.1e-9 0.4e-9}} {
        lassign [intervals [measure::run_model [ideal dc $v rzc 0.5e-9 delay $table]]] straight reversed
        lappend result [expr {abs($straight - $ramp - 2.0 * [lindex $residuals 0]) < 1e-13}] \
            [expr {abs($reversed - $ramp - 2.0 * [lindex $residuals 1]) < 1e-13}]
    }
    set result
} -result {1 1 1 1}

test delay-one-direction {rows of one sign serve both directions} -body {
    set rising [measure::run_model [ideal dc 0.1 rzc 0.5e-9 delay {{1e6 0.7e-9 0.8e-9}}]]
    set falling [measure::run_model [ideal dc -0.1 rzc 0.5e-9 delay {{-1e6 0.7e-9 0.8e-9}}]]
    expr {[intervals $rising] eq [intervals $falling]}
} -result 1

# The slow_cold encoder testbench run: with its calibration run at -0.2 V the model's falling input
# keeps its own loop, 13 ps shorter, and the full-scale record tracks to one token. With the rising
# rows alone every DEC token took 2 (13 ps) s of extra travel, the levels drifted about 9 mV a
# microsecond against the transistors', and the record parted by 2 tokens.
test slow-cold-run {the model tracks the slow_cold run's full-scale record to one token} -body {
    set parameters [measure::read_params [file join $cases slow_cold_run.params]]
    set transistor [measure::read_tokens [file join $cases slow_cold_run.tokens]]
    set model [measure::run_model $parameters]
    set rising [dict replace $parameters delay [lmap row [dict get $parameters delay] {
        if {[lindex $row 0] < 0} continue
        set row
    }]]
    list [measure::count_error_tokens $transistor $model 0.5e-6 8.5e-6] \
        [measure::count_error_tokens $transistor [measure::run_model $rising] 0.5e-6 8.5e-6]
} -result {1 2}

# Noise

test noise-seeded {the noise draw repeats with its seed and changes with another} -body {
    set first [measure::run_model [ideal dc 0.1 noise_vrms 1e-3 seed 7]]
    set again [measure::run_model [ideal dc 0.1 noise_vrms 1e-3 seed 7]]
    set other [measure::run_model [ideal dc 0.1 noise_vrms 1e-3 seed 8]]
    set quiet [measure::run_model [ideal dc 0.1]]
    list [expr {$first eq $again}] [expr {$first ne $other}] [expr {$first ne $quiet}]
} -result {1 1 1}

# Parameter file

test params-unknown {an unknown key stops the model} -body {
    measure::run_model [ideal dc 0.1 gain 3]
} -returnCodes error -match glob -result {*unknown key 'gain'*}

test params-missing {a missing key stops the model} -body {
    measure::run_model [dict remove [ideal dc 0.1] vc]
} -returnCodes error -match glob -result {*missing key 'vc'*}

test params-number {a value that is not a number stops the model} -body {
    measure::run_model [ideal dc 0.1 hyst 2mV]
} -returnCodes error -match glob -result {*hyst: '2mV' is not a number*}

test params-twice {a key given twice stops the model} -setup {
    set file [file join [file dirname [measure::compile_model]] twice.params]
    measure::write_params [ideal dc 0.1] $file
    set channel [open $file a]
    puts $channel "vc 0.05"
    close $channel
} -body {
    exec vvp -n [measure::compile_model] +params=$file +tokens=$file.tokens
} -cleanup {
    file delete $file $file.tokens
} -returnCodes error -match glob -result {*vc given twice*}

cleanupTests
