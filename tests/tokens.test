# Reading the transistor run's wrdata file and the model's token file.
package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. measure measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near_tokens {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {abs([lindex $e 0] - [lindex $a 0]) > 1e-15 || [lindex $e 1] != [lindex $a 1]} {
            return 0
        }
    }
    return 1
}

# ngspice pulses: inc 0 to 1.2 V with 0.1 ns edges from 1 ns every 5 ns, dec the same from 3 ns
test wrdata-edges {rising vdd/2 crossings of inc and dec, interpolated} -body {
    near_tokens {{1.05e-9 1} {3.05e-9 -1} {6.05e-9 1} {8.05e-9 -1} {11.05e-9 1}} \
        [measure::read_wrdata [file join $cases wrdata_pulses.txt] 0.6 12e-9]
} -result 1

test wrdata-swapped {inc and dec columns swapped give the opposite signs} -body {
    near_tokens {{1.05e-9 -1} {3.05e-9 1} {6.05e-9 -1} {8.05e-9 1} {11.05e-9 -1}} \
        [measure::read_wrdata [file join $cases wrdata_swapped.txt] 0.6 12e-9]
} -result 1

test wrdata-threshold {the threshold is an argument} -body {
    lindex [measure::read_wrdata [file join $cases wrdata_pulses.txt] 0.3 12e-9] 0 0
} -result 1.025e-9

test wrdata-truncated {a record ending before the expected end fails} -body {
    measure::read_wrdata [file join $cases wrdata_pulses.txt] 0.6 20e-9
} -returnCodes error -match glob -result {*truncated*}

test wrdata-cut {a record cut inside its last line fails} -body {
    measure::read_wrdata [file join $cases wrdata_cut.txt] 0.6 12e-9
} -returnCodes error -match glob -result {*columns*}

test wrdata-missing {a missing file fails} -body {
    measure::read_wrdata [file join $cases no_such_file.txt] 0.6 12e-9
} -returnCodes error -match glob -result {*no such file*}

test wrdata-empty {an empty file fails} -body {
    measure::read_wrdata [file join $cases empty.txt] 0.6 12e-9
} -returnCodes error -match glob -result {*empty*}

test wrdata-garbled {a non-numeric field fails} -body {
    measure::read_wrdata [file join $cases wrdata_garbled.txt] 0.6 12e-9
} -returnCodes error -match glob -result {*:50: 'x.5e-01' is not a number}

test wrdata-columns {a wrong column count fails} -body {
    measure::read_wrdata [file join $cases wrdata_columns.txt] 0.6 12e-9
} -returnCodes error -match glob -result {*:60: expected 4 columns*}

test wrdata-backwards {time going backwards fails} -body {
    measure::read_wrdata [file join $cases wrdata_backwards.txt] 0.6 12e-9
} -returnCodes error -match glob -result {*:70: time goes backwards*}

test tokens-read {a complete token file} -body {
    measure::read_tokens [file join $cases tokens_good.txt] 1e-8
} -result {{1.5e-09 1} {2.75e-09 -1} {4e-09 -1}}

test tokens-round-trip {write_tokens then read_tokens} -setup {
    close [file tempfile file round_trip.tokens]
} -body {
    measure::write_tokens $file {{1.25e-09 1} {2.000000000001e-09 -1}} 3e-9
    measure::read_tokens $file 3e-9
} -cleanup {
    file delete $file
} -result {{1.25e-09 1} {2.000000000001e-09 -1}}

test tokens-no-end {a token file without its end line fails} -body {
    measure::read_tokens [file join $cases tokens_noend.txt]
} -returnCodes error -match glob -result {*truncated*}

test tokens-short {a token file ending before the expected end fails} -body {
    measure::read_tokens [file join $cases tokens_short.txt] 1e-8
} -returnCodes error -match glob -result {*truncated*}

test tokens-sign {a sign other than +1 or -1 fails} -body {
    measure::read_tokens [file join $cases tokens_sign.txt]
} -returnCodes error -match glob -result {*:2: sign '2'*}

test tokens-backwards {time going backwards fails} -body {
    measure::read_tokens [file join $cases tokens_backwards.txt]
} -returnCodes error -match glob -result {*:3: time goes backwards*}

test tokens-columns {a wrong column count fails} -body {
    measure::read_tokens [file join $cases tokens_columns.txt]
} -returnCodes error -match glob -result {*:2: expected 2 columns*}

test tokens-garbled {a non-numeric time fails} -body {
    measure::read_tokens [file join $cases tokens_garbled.txt]
} -returnCodes error -match glob -result {*:3: '4e-0x' is not a number}

test tokens-missing {a missing file fails} -body {
    measure::read_tokens [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test tokens-empty {an empty file fails} -body {
    measure::read_tokens [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty*}

cleanupTests
