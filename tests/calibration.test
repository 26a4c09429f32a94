# Calibration fit of f0/vc and the loop-delay residual and skew from dc token times.
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. measure measure.tcl]

set pi 3.14159265358979323846
set cases [file join [file dirname [file normalize [info script]]] cases]

# Token times of a dc run written straight from the ramp equations: every ramp at
# 2 pi f0 |v| (1 + k3 v^2), and the one after a token ends 2 vc / s + 2 r later, with r the residual
# of the reversal into that ramp's chopper state (straight after even tokens).
proc ramp_times {v f0 vc residual count {k3 0.0} {skew 0.0}} {
    global pi
    set slope [expr {2.0 * $pi * $f0 * abs($v) * (1.0 + $k3 * $v ** 2)}]
    set times {}
    set time 1e-6
    for {set n 0} {$n < $count} {incr n} {
        lappend times $time
        set shift [expr {$n % 2 == 0 ? -$skew / 2.0 : $skew / 2.0}]
        set time [expr {$time + 2.0 * $vc / $slope + 2.0 * ($residual + $shift)}]
    }
    return $times
}

proc relative {value reference} {
    expr {abs($value / $reference - 1.0)}
}

test fit-equations {the fit inverts the ramp equations} -body {
    set runs {}
    foreach v {0.02 0.1 0.2} {
        lappend runs [list $v [ramp_times $v 10e6 0.04 100e-12 41 0.0 30e-12]]
    }
    set fit [measure::fit_calibration $runs 0.04]
    list [expr {[relative [dict get $fit f0_over_vc] 2.5e8] < 1e-9}] \
        [lmap row [dict get $fit residuals] {expr {abs([lindex $row 2] - 100e-12) < 1e-15}}] \
        [lmap row [dict get $fit residuals] {expr {abs([lindex $row 3] - 30e-12) < 1e-15}}]
} -result {1 {1 1 1} {1 1 1}}

test fit-cubic {the transconductor's cubic term is divided out of the residual} -body {
    set runs {}
    foreach v {0.02 0.1 0.2} {
        lappend runs [list $v [ramp_times $v 10e6 0.04 100e-12 41 -0.25]]
    }
    set fit [measure::fit_calibration $runs 0.04 -0.25]
    set plain [measure::fit_calibration $runs 0.04]
    list [expr {[relative [dict get $fit f0_over_vc] 2.5e8] < 1e-9}] \
        [lmap row [dict get $fit residuals] {expr {abs([lindex $row 2] - 100e-12) < 1e-15}}] \
        [lmap row [dict get $plain residuals] {expr {[lindex $row 2] - 100e-12 > 15e-12}}]
} -result {1 {1 1 1} {1 1 1}}

# The slow_cold encoder testbench's dc runs part by sign: a falling input's loop is shorter and
# its skew larger. Each row keeps its own sign, residual and skew.
test fit-signs {inputs of both signs keep their own residual and skew} -body {
    set runs {}
    foreach v {0.02 0.2} {
        lappend runs [list $v [ramp_times $v 8e6 0.04 470e-12 21 0.0 12e-12]]
        lappend runs [list [expr {-$v}] [ramp_times [expr {-$v}] 8e6 0.04 455e-12 21 0.0 50e-12]]
    }
    set fit [measure::fit_calibration $runs]
    list [expr {[relative [dict get $fit f0_over_vc] 2e8] < 1e-9}] \
        [lmap row [dict get $fit residuals] {expr {[lindex $row 1] / [lindex $row 0] > 0}}] \
        [lmap row [dict get $fit residuals] {format %.1f [expr {1e12 * [lindex $row 2]}]}] \
        [lmap row [dict get $fit residuals] {format %.1f [expr {1e12 * [lindex $row 3]}]}]
} -result {1 {1 1 1 1} {470.0 455.0 470.0 455.0} {12.0 50.0 12.0 50.0}}

test fit-slopes {slopes follow 2 pi (f0/vc) vc |v|} -body {
    set runs [list [list 0.05 [ramp_times 0.05 10e6 0.04 0 11]] [list 0.2 [ramp_times 0.2 10e6 0.04 0 11]]]
    set fit [measure::fit_calibration $runs 0.04]
    lmap row [dict get $fit residuals] {expr {[relative [lindex $row 1] [expr {2.0 * $pi * 10e6 * [lindex $row 0]}]] < 1e-9}}
} -result {1 1}

test fit-one-level {one input level cannot separate f0/vc from the residual} -body {
    measure::fit_calibration [list [list 0.1 [ramp_times 0.1 10e6 0.04 0 11]] [list -0.1 [ramp_times -0.1 10e6 0.04 0 11]]]
} -returnCodes error -match glob -result {*two or more different*}

test fit-short {a run with too few tokens fails} -body {
    measure::fit_calibration [list [list 0.1 {1e-6 1.1e-6 1.2e-6}] [list 0.2 [ramp_times 0.2 10e6 0.04 0 11]]]
} -returnCodes error -match glob -result {*fewer than five*}

test fit-print {the printed table} -body {
    set runs [list [list 0.05 [ramp_times 0.05 10e6 0.04 80e-12 21]] [list 0.2 [ramp_times 0.2 10e6 0.04 80e-12 21]]]
    set channel [file tempfile name]
    measure::print_calibration [measure::fit_calibration $runs 0.04] $channel
    seek $channel 0
    set text [read $channel]
    close $channel
    file delete $name
    set text
} -result {f0/vc = 2.5e+08 1/(V s)
    v (mV)   slope (V/s)  tloop - rzc (ps)     skew (ps)
    50.000     3.142e+06         80.00          0.00
   200.000     1.257e+07         80.00          0.00
}

# delay table: lead plus residual, split by the skew, and the falling rows moved by the mean shift
test delay-table-falling {falling rows are the rising ones moved by the falling runs' shift} -body {
    set fit [dict create f0_over_vc 2.5e8 residuals {
        {0.02 1e6 500e-12 12e-12} {0.2 1e7 420e-12 12e-12} {-0.2 -1e7 407e-12 52e-12}}]
    lmap row [measure::delay_table $fit 2e-9] {lmap value $row {format %.4g $value}}
} -result {{-1e+07 2.381e-09 2.433e-09} {-1e+06 2.461e-09 2.513e-09} {1e+06 2.494e-09 2.506e-09} {1e+07 2.414e-09 2.426e-09}}

test delay-table-one-sign {runs of one sign give their own rows only} -body {
    set fit [dict create f0_over_vc 2.5e8 residuals {{0.02 1e6 500e-12 0} {0.2 1e7 420e-12 0}}]
    lmap row [measure::delay_table $fit 2e-9] {lmap value $row {format %.4g $value}}
} -result {{1e+06 2.5e-09 2.5e-09} {1e+07 2.42e-09 2.42e-09}}

test delay-table-unpaired {a falling run needs a rising run of the same |v|} -body {
    measure::delay_table [dict create f0_over_vc 2.5e8 residuals {{0.02 1e6 5e-10 0} {0.2 1e7 4e-10 0} {-0.1 -5e6 4e-10 0}}] 2e-9
} -returnCodes error -match glob -result {*no rising run*}

# The slow_cold encoder testbench's own dc runs, with the cubic term of its gm testbench: the run at
# -0.2 V leaves f0/vc where the rising runs put it, and its loop is 13 ps shorter and four times as
# skewed as the rising run at 0.2 V.
test fit-slow-cold {the slow_cold calibration runs part by sign} -body {
    set runs [dict create]
    foreach line [measure::read_lines [file join $cases slow_cold_dc.txt]] {
        if {[string match #* $line]} continue
        dict lappend runs [lindex $line 0] [lindex $line 1]
    }
    set runs [lmap v [dict keys $runs] {list $v [dict get $runs $v]}]
    set fit [measure::fit_calibration $runs 0.0332901 -0.244836]
    set rising [measure::fit_calibration [lrange $runs 0 3] 0.0332901 -0.244836]
    set rows [dict get $fit residuals]
    list [expr {[relative [dict get $fit f0_over_vc] [dict get $rising f0_over_vc]] < 1e-12}] \
        [format %.1f [expr {1e12 * ([lindex $rows 4 2] - [lindex $rows 3 2])}]] \
        [lmap row $rows {format %.0f [expr {1e12 * [lindex $row 3]}]}]
} -result {1 -13.0 {12 13 18 12 53}}

# The model at dc, fitted back: f0 = 10 MHz, vc = 40 mV, and a loop of 0.58 ns into the straight
# state and 0.62 ns into the reversed one against rzc = 0.5 ns, so a residual of 0.1 ns and a skew
# of 40 ps.
proc dc_run {v} {
    global cases
    set parameters [measure::read_params [file join $cases typical.params]]
    dict set parameters tone {}
    dict set parameters dc $v
    dict set parameters delay {{1e6 0.58e-9 0.62e-9}}
    dict set parameters a0 1e6
    dict set parameters token_delay 0
    dict set parameters stop 8.5e-6
    lmap token [measure::run_model $parameters] {lindex $token 0}
}

test fit-model {the fit recovers the model's own f0/vc, residual and skew} -body {
    set runs [lmap v {0.02 0.1 0.2} {list $v [dc_run $v]}]
    set fit [measure::fit_calibration $runs 0.04]
    list [expr {[relative [dict get $fit f0_over_vc] 2.5e8] < 1e-3}] \
        [lmap row [dict get $fit residuals] {expr {abs([lindex $row 2] - 100e-12) < 5e-12}}] \
        [lmap row [dict get $fit residuals] {expr {abs([lindex $row 3] - 40e-12) < 2e-12}}]
} -result {1 {1 1 1} {1 1 1}}

cleanupTests

# token delay from a dc run against the model's crossings
proc shifted {tokens delay} {
    lmap token $tokens {list [expr {[lindex $token 0] + $delay}] [lindex $token 1]}
}
set crossings {}
for {set n 0} {$n < 12} {incr n} {
    lappend crossings [list [expr {1e-6 + $n * 6.4e-9}] [expr {$n % 2 ? -1 : 1}]]
}

test token-delay-known {a known output delay comes back} -body {
    expr {abs([measure::fit_token_delay [shifted $crossings 2.5e-9] $crossings] - 2.5e-9) < 1e-18}
} -result 1

test token-delay-order {transistor and model swapped give the delay with its sign turned} -body {
    expr {abs([measure::fit_token_delay $crossings [shifted $crossings 2.5e-9]] + 2.5e-9) < 1e-18}
} -result 1

test token-delay-median {one odd token does not move the delay} -body {
    set late [shifted $crossings 1.0e-9]
    lset late 3 0 [expr {[lindex $late 3 0] + 3e-9}]
    expr {abs([measure::fit_token_delay $late $crossings] - 1.0e-9) < 1e-18}
} -result 1

test token-delay-short {a run with too few tokens fails} -body {
    measure::fit_token_delay [lrange $crossings 0 5] $crossings
} -returnCodes error -match glob -result {the token delay needs 9 tokens*}

test token-delay-sign {a token of the wrong sign fails} -body {
    set flipped [shifted $crossings 1e-9]
    lset flipped 2 1 [expr {-[lindex $flipped 2 1]}]
    measure::fit_token_delay $flipped $crossings
} -returnCodes error -match {glob} -result {token 2 has sign*}
