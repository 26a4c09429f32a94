# Runs every tests/*.test; exits non-zero on any failure that is not a listed miss.
package require tcltest

# Known misses: test name and the reason it still fails. They are reported but do not fail the run.
set misses {
}

set directory [file dirname [file normalize [info script]]]
set ::tcltest::testSingleFile false
set ::tcltest::results {}

# Each test is run through this wrapper, which records its name and outcome. The original command
# is called from the test file's own level, so file-level variables stay visible to the bodies.
rename ::tcltest::test ::tcltest::test_original
proc ::tcltest::test {name args} {
    variable numTests
    set failed_before $numTests(Failed)
    set passed_before $numTests(Passed)
    uplevel 1 [list ::tcltest::test_original $name {*}$args]
    if {$numTests(Failed) > $failed_before} {
        lappend ::tcltest::results [list $name failed]
    } elseif {$numTests(Passed) > $passed_before} {
        lappend ::tcltest::results [list $name passed]
    }
}

foreach file [lsort [glob -directory $directory *.test]] {
    puts "[file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        lappend ::tcltest::results [list [file tail $file] failed]
        puts "error sourcing [file tail $file]: $message"
    }
}

set passed 0
set failed 0
set unexpected 0
foreach result $::tcltest::results {
    lassign $result name outcome
    if {$outcome eq "passed"} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "listed miss $name now passes"
        }
    } else {
        incr failed
        if {[dict exists $misses $name]} {
            puts "listed miss $name: [dict get $misses $name]"
        } else {
            incr unexpected
        }
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]
