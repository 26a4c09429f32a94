# Trim search: search header, code levels and the choice of vctrim, rztrim and gmos.
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. measure measure.tcl]

set header "* slow_cold\n.lib models mos_ss\n.option seed=1\n.temp -20\n.param vdd=1.08\n"

test header-conditions {the search header takes 27 C and 1.2 V and keeps the models} -body {
    set text [measure::search_header $header]
    list [regexp -line {^\.temp 27$} $text] [regexp -line {^\.param vdd=1.2$} $text] \
        [regexp -line {^\.lib models mos_ss$} $text] [regexp -- {-20|1\.08} $text]
} -result {1 1 1 0}

test header-no-temp {a header without .temp is refused} -body {
    measure::search_header "* x\n.param vdd=1.08\n"
} -returnCodes error -result {the header has no .temp line}

test header-no-vdd {a header without the supply is refused} -body {
    measure::search_header "* x\n.temp 85\n"
} -returnCodes error -result {the header has no .param vdd line}

test levels-nominal {vctrim 3 and rztrim 1 as pin levels} -body {
    list [measure::code_levels 3 3 1.2] [measure::code_levels 1 2 1.2]
} -result {{0 1.2 1.2} {0 1.2}}

test levels-range {a code outside its bits is refused} -body {
    measure::code_levels 8 3 1.2
} -returnCodes error -result {code 8 does not fit in 3 bits}

# vc of the eight codes, 2vc from 0.75 to 1.35 times 80 mV
set vcs [lmap code {0 1 2 3 4 5 6 7} {expr {0.04 * (0.75 + 0.6 * $code / 7.0)}}]

test vctrim-nominal {at the target the calibrated code stays} -body {
    dict get [measure::pick_vctrim 2.5e8 3 $vcs 2.5e8] code
} -result 3

test vctrim-fast {f0/vc 30% high takes a larger vc} -body {
    set pick [measure::pick_vctrim [expr {2.5e8 * 1.3}] 3 $vcs 2.5e8]
    list [dict get $pick code] [expr {abs([dict get $pick f0_over_vc] / 2.5e8 - 1) < 0.05}]
} -result {7 1}

test vctrim-slow {f0/vc 20% low takes a smaller vc} -body {
    dict get [measure::pick_vctrim [expr {2.5e8 * 0.8}] 3 $vcs 2.5e8] code
} -result 1

test vctrim-slowest {f0/vc at 0.76 of the target takes the smallest vc} -body {
    dict get [measure::pick_vctrim [expr {2.5e8 * 0.76}] 3 $vcs 2.5e8] code
} -result 0

test vctrim-bad-vc {a code with no positive vc is refused} -body {
    measure::pick_vctrim 2.5e8 3 {0.03 0.035 0.0 0.04} 2.5e8
} -returnCodes error -result {vctrim code 2 gives vc = 0.0}

test rztrim-centred {a residual smaller than half a step keeps the code} -body {
    dict get [measure::pick_rztrim -50e-12 1 {1.8e-9 2.0e-9 2.2e-9 2.4e-9}] code
} -result 1

test rztrim-short-loop {a loop 0.4 ns shorter than the lead takes a smaller Rz} -body {
    set pick [measure::pick_rztrim -0.4e-9 2 {1.8e-9 2.0e-9 2.2e-9 2.4e-9}]
    list [dict get $pick code] [expr {abs([dict get $pick residual]) < 1e-15}]
} -result {0 1}

test rztrim-long-loop {a loop past the largest lead takes the top code} -body {
    dict get [measure::pick_rztrim 1e-9 1 {1.8e-9 2.0e-9 2.2e-9 2.4e-9}] code
} -result 3

test gmos-zero {an offset under half a step keeps code 0} -body {
    measure::pick_gmos 0.4e-9 {1e-9 2e-9 4e-9 8e-9 16e-9}
} -result 0

test gmos-positive {a negative offset is cancelled by adding bit currents} -body {
    measure::pick_gmos -13.2e-9 {1e-9 2e-9 4e-9 8e-9 16e-9}
} -result 13

test gmos-negative {a positive offset takes the sign bit} -body {
    measure::pick_gmos 5.1e-9 {1e-9 2e-9 4e-9 8e-9 16e-9}
} -result 37

test gmos-uneven {uneven bit weights are followed as measured} -body {
    measure::pick_gmos -3.3e-9 {1.1e-9 2.2e-9 4.6e-9 8e-9 16e-9}
} -result 3

cleanupTests
