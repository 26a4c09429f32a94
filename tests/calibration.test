# Calibration fit of f0/vc, vos and the loop-delay residual from dc token times.
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. measure measure.tcl]

set pi 3.14159265358979323846
set cases [file join [file dirname [file normalize [info script]]] cases]

# Token times of a dc run written straight from the ramp equations: straight ramps at
# 2 pi f0 |v + vos|, reversed ones at 2 pi f0 |v - vos|, each travelling 2 vc plus both overshoots.
proc ramp_times {v f0 vc vos residual count {k3 0.0}} {
    global pi
    set gain [expr {1.0 + $k3 * $v ** 2}]
    set straight [expr {2.0 * $pi * $f0 * abs($v + $vos) * $gain}]
    set reversed [expr {2.0 * $pi * $f0 * abs($v - $vos) * $gain}]
    set travel [expr {2.0 * $vc + ($straight + $reversed) * $residual}]
    set times {}
    set time 1e-6
    for {set n 0} {$n < $count} {incr n} {
        lappend times $time
        set time [expr {$time + $travel / ($n % 2 == 0 ? $straight : $reversed)}]
    }
    return $times
}

proc relative {value reference} {
    expr {abs($value / $reference - 1.0)}
}

test fit-equations {the fit inverts the ramp equations} -body {
    set runs {}
    foreach v {0.02 0.1 0.2} {
        lappend runs [list $v [ramp_times $v 10e6 0.04 1.5e-3 100e-12 41]]
    }
    set fit [measure::fit_calibration $runs 0.04]
    set residuals [lmap row [dict get $fit residuals] {expr {abs([lindex $row 2] - 100e-12) < 1e-15}}]
    list [expr {[relative [dict get $fit f0_over_vc] 2.5e8] < 1e-9}] \
        [expr {abs([dict get $fit vos] - 1.5e-3) < 1e-12}] $residuals
} -result {1 1 {1 1 1}}

test fit-cubic {the transconductor's cubic term is divided out of the residual} -body {
    set runs {}
    foreach v {0.02 0.1 0.2} {
        lappend runs [list $v [ramp_times $v 10e6 0.04 0 100e-12 41 -0.25]]
    }
    set fit [measure::fit_calibration $runs 0.04 -0.25]
    set plain [measure::fit_calibration $runs 0.04]
    list [expr {[relative [dict get $fit f0_over_vc] 2.5e8] < 1e-9}] \
        [lmap row [dict get $fit residuals] {expr {abs([lindex $row 2] - 100e-12) < 1e-15}}] \
        [lmap row [dict get $plain residuals] {expr {[lindex $row 2] - 100e-12 > 15e-12}}]
} -result {1 {1 1 1} {1 1 1}}

test fit-negative {negative inputs and a negative offset} -body {
    set runs {}
    foreach v {-0.03 -0.15} {
        lappend runs [list $v [ramp_times $v 8e6 0.04 -2e-3 50e-12 21]]
    }
    set fit [measure::fit_calibration $runs]
    list [expr {[relative [dict get $fit f0_over_vc] 2e8] < 1e-9}] \
        [expr {abs([dict get $fit vos] + 2e-3) < 1e-12}]
} -result {1 1}

test fit-slopes {slopes follow 2 pi (f0/vc) vc |v|} -body {
    set runs [list [list 0.05 [ramp_times 0.05 10e6 0.04 0 0 11]] [list 0.2 [ramp_times 0.2 10e6 0.04 0 0 11]]]
    set fit [measure::fit_calibration $runs 0.04]
    lmap row [dict get $fit residuals] {expr {[relative [lindex $row 1] [expr {2.0 * $pi * 10e6 * [lindex $row 0]}]] < 1e-9}}
} -result {1 1}

test fit-one-level {one input level cannot separate f0/vc from the residual} -body {
    measure::fit_calibration [list [list 0.1 [ramp_times 0.1 10e6 0.04 0 0 11]] [list -0.1 [ramp_times -0.1 10e6 0.04 0 0 11]]]
} -returnCodes error -match glob -result {*two or more different*}

test fit-short {a run with too few tokens fails} -body {
    measure::fit_calibration [list [list 0.1 {1e-6 1.1e-6 1.2e-6}] [list 0.2 [ramp_times 0.2 10e6 0.04 0 0 11]]]
} -returnCodes error -match glob -result {*fewer than five*}

test fit-print {the printed table} -body {
    set runs [list [list 0.05 [ramp_times 0.05 10e6 0.04 0 80e-12 21]] [list 0.2 [ramp_times 0.2 10e6 0.04 0 80e-12 21]]]
    set channel [file tempfile name]
    measure::print_calibration [measure::fit_calibration $runs 0.04] $channel
    seek $channel 0
    set text [read $channel]
    close $channel
    file delete $name
    set text
} -result {f0/vc = 2.5e+08 1/(V s)
vos = 0.0000 mV
    v (mV)   slope (V/s)  tloop - rzc (ps)
    50.000     3.142e+06         80.00
   200.000     1.257e+07         80.00
}

# The model at dc, fitted back: f0 = 10 MHz, vc = 40 mV, vos = 1 mV, residual 0.6 - 0.5 = 0.1 ns.
proc dc_run {v} {
    global cases
    set parameters [measure::read_params [file join $cases typical.params]]
    dict set parameters tone {}
    dict set parameters dc $v
    dict set parameters vos 1e-3
    dict set parameters a0 1e6
    dict set parameters token_delay 0
    dict set parameters stop 8.5e-6
    lmap token [measure::run_model $parameters] {lindex $token 0}
}

test fit-model {the fit recovers the model's own f0/vc, vos and residual} -body {
    set runs [lmap v {0.02 0.1 0.2} {list $v [dc_run $v]}]
    set fit [measure::fit_calibration $runs 0.04]
    set residuals [lmap row [dict get $fit residuals] {expr {abs([lindex $row 2] - 100e-12) < 5e-12}}]
    list [expr {[relative [dict get $fit f0_over_vc] 2.5e8] < 1e-3}] \
        [expr {abs([dict get $fit vos] - 1e-3) < 0.05e-3}] $residuals
} -result {1 1 {1 1 1}}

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
