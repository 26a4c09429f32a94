# Token records of the transistor run and of the model, as time-ordered {TIME SIGN} lists (+1 INC, -1 DEC).

namespace eval ::measure {}

proc ::measure::read_lines {file} {
    if {![file exists $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$file: empty"
    }
    return [split [string trimright $text "\n"] "\n"]
}

proc ::measure::check_number {file line_number field} {
    if {![string is double -strict $field] || [string match -nocase *nan* $field]
            || [string match -nocase *inf* $field]} {
        error "$file:$line_number: '$field' is not a number"
    }
}

# Rows of `wrdata FILE v(inc) v(dec)` are `time v(inc) time v(dec)`. Token edges are the rising
# crossings of threshold, placed by linear interpolation between the two samples around them.
proc ::measure::read_wrdata {file threshold end_time} {
    set tokens {}
    set previous_time ""
    set line_number 0
    foreach line [read_lines $file] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$file:$line_number: expected 4 columns (time v(inc) time v(dec)), found [llength $fields]"
        }
        foreach field $fields {
            check_number $file $line_number $field
        }
        lassign $fields time inc time_dec dec
        if {$time != $time_dec} {
            error "$file:$line_number: the two time columns differ ($time, $time_dec)"
        }
        if {$previous_time ne ""} {
            if {$time < $previous_time} {
                error "$file:$line_number: time goes backwards ($previous_time to $time)"
            }
            foreach value [list $inc $dec] before [list $previous_inc $previous_dec] sign {1 -1} {
                if {$before < $threshold && $value >= $threshold} {
                    set crossing [expr {$previous_time
                        + ($threshold - $before) * ($time - $previous_time) / ($value - $before)}]
                    lappend tokens [list $crossing $sign]
                }
            }
        }
        set previous_time $time
        set previous_inc $inc
        set previous_dec $dec
    }
    if {$previous_time < $end_time * (1.0 - 1e-9)} {
        error "$file: truncated, the record ends at $previous_time s before $end_time s"
    }
    return [lsort -real -index 0 $tokens]
}

# The model writes `TIME SIGN` rows and a closing `# end STOP` line, which tells a complete file
# from a truncated one.
proc ::measure::read_tokens {file {end_time ""}} {
    set tokens {}
    set previous_time ""
    set stop ""
    set line_number 0
    foreach line [read_lines $file] {
        incr line_number
        if {$stop ne ""} {
            error "$file:$line_number: text after the end line"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "#"} {
            if {[llength $fields] != 3 || [lindex $fields 1] ne "end"} {
                error "$file:$line_number: unexpected comment '$line'"
            }
            check_number $file $line_number [lindex $fields 2]
            set stop [lindex $fields 2]
            continue
        }
        if {[llength $fields] != 2} {
            error "$file:$line_number: expected 2 columns (time sign), found [llength $fields]"
        }
        lassign $fields time sign
        check_number $file $line_number $time
        if {$sign ni {+1 -1}} {
            error "$file:$line_number: sign '$sign' is neither +1 nor -1"
        }
        if {$previous_time ne "" && $time < $previous_time} {
            error "$file:$line_number: time goes backwards ($previous_time to $time)"
        }
        set previous_time $time
        lappend tokens [list $time [expr {$sign > 0 ? 1 : -1}]]
    }
    if {$stop eq ""} {
        error "$file: truncated, no end line"
    }
    if {$end_time ne "" && $stop < $end_time * (1.0 - 1e-9)} {
        error "$file: truncated, the record ends at $stop s before $end_time s"
    }
    return $tokens
}

proc ::measure::write_tokens {file tokens stop} {
    set channel [open $file w]
    foreach token $tokens {
        lassign $token time sign
        puts $channel [format "%.15g %s" $time [lindex {-1 +1} [expr {$sign > 0}]]]
    }
    puts $channel [format "# end %.15g" $stop]
    close $channel
}
