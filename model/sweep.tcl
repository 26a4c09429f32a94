# Model-only sweeps: plateau around typical, a level graze, and the two-tone reversal case
source [file join [file dirname [info script]] .. measure measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set mode [lindex $argv 0]
set options [dict merge [dict create -params [file join $root tests cases typical.params]] [lrange $argv 1 end]]
set base [measure::read_params [dict get $options -params]]

# -hyst sets the hysteresis of every comparator, in volts of u
if {[dict exists $options -hyst]} {
    dict set base hyst [dict get $options -hyst]
    dict set base hyst_o [dict get $options -hyst]
}
set release [dict get $base release]
set stop [dict get $base stop]

# An ideal level-crossing quantizer for reference: no hysteresis, no loop delay, no leak.
proc ideal {parameters} {
    dict set parameters hyst 0
    dict set parameters hyst_o 0
    dict set parameters rzc 0
    dict set parameters delay {{1e6 0}}
    dict set parameters token_delay 0
    dict set parameters a0 1e9
    return $parameters
}

proc run {parameters} {
    global release stop
    set tokens [measure::run_model $parameters summary]
    set reference [measure::run_model [ideal $parameters]]
    return [list \
        [measure::sndr_db $tokens $release 8e-6 500e3] \
        [llength [measure::window $tokens $release $stop]] \
        [measure::count_error_tokens $tokens $reference $release $stop] \
        [dict get $summary largest_u]]
}

proc header {} {
    puts [format "%-12s %9s %7s %12s %12s" "f0/VC step" "SNDR dB" "tokens" "count error" "largest u mV"]
}

proc row {label result} {
    lassign $result sndr tokens error largest
    puts [format "%-12s %9.2f %7d %12d %12.2f" $label $sndr $tokens $error [expr {$largest * 1e3}]]
}

switch -- $mode {
    plateau {
        # f0/VC within +-0.3% of typical in 0.05% steps
        header
        set f0 [dict get $base f0]
        for {set step -6} {$step <= 6} {incr step} {
            set scale [expr {1.0 + $step * 0.0005}]
            row [format "%+.2f%%" [expr {($scale - 1.0) * 100}]] [run [dict replace $base f0 [expr {$f0 * $scale}]]]
        }
    }
    graze {
        # f0/VC from -2% to +2% in 0.01% steps; the rows where an overflow comparator had to act
        # stand out by their largest u beyond VC plus the residual overshoot
        header
        set f0 [dict get $base f0]
        set worst {}
        set worst_u 0.0
        for {set step -200} {$step <= 200} {incr step} {
            set scale [expr {1.0 + $step * 0.0001}]
            set result [run [dict replace $base f0 [expr {$f0 * $scale}]]]
            if {[lindex $result 3] > $worst_u} {
                set worst_u [lindex $result 3]
                set worst [list $scale $result]
            }
            if {$step % 10 == 0 || [lindex $result 3] > [dict get $base vc] + 0.005} {
                row [format "%+.2f%%" [expr {($scale - 1.0) * 100}]] $result
            }
        }
        puts [format "worst point: f0/VC scaled by %.4f" [lindex $worst 0]]
        row worst [lindex $worst 1]
    }
    two-tone {
        # 100 mV at 500 kHz and 105.5 mV at 1.5 MHz in phase, in band and below full scale. Whether
        # the integral turns back twice inside the hysteresis band depends on where the levels fall,
        # so f0/VC is swept from -2% to +2% in 0.01% steps.
        header
        set f0 [dict get $base f0]
        set worst {}
        set worst_error -1
        for {set step -200} {$step <= 200} {incr step} {
            set scale [expr {1.0 + $step * 0.0001}]
            set parameters [dict replace $base f0 [expr {$f0 * $scale}] tone {{0.1 500e3 0} {0.1055 1.5e6 0}}]
            set result [run $parameters]
            if {[lindex $result 2] > $worst_error} {
                set worst_error [lindex $result 2]
                set worst [list $scale $result]
            }
            if {$step % 20 == 0 || [lindex $result 2] > 2} {
                row [format "%+.2f%%" [expr {($scale - 1.0) * 100}]] $result
            }
        }
        puts [format "worst point: f0/VC scaled by %.4f" [lindex $worst 0]]
        row worst [lindex $worst 1]
    }
    default {
        puts stderr "usage: tclsh model/sweep.tcl plateau|graze|two-tone ?-params FILE? ?-hyst VOLTS?"
        exit 2
    }
}
