# Running the real-number model from Tcl: parameter dicts, compilation and token lists.

namespace eval ::measure {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable model_runs 0
}

# A parameter dict holds the keys of the model's parameter file. delay holds a list of {slope seconds}
# pairs and tone a list of {amplitude frequency phase} triples; every other key holds one number.
proc ::measure::read_params {file} {
    set parameters [dict create delay {} tone {}]
    set line_number 0
    foreach line [read_lines $file] {
        incr line_number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] == 0} {
            continue
        }
        set key [lindex $fields 0]
        set values [lrange $fields 1 end]
        foreach value $values {
            check_number $file $line_number $value
        }
        switch -- $key {
            delay - tone {
                dict lappend parameters $key $values
            }
            default {
                if {[llength $values] != 1} {
                    error "$file:$line_number: $key takes one value"
                }
                dict set parameters $key [lindex $values 0]
            }
        }
    }
    return $parameters
}

proc ::measure::write_params {parameters file} {
    set channel [open $file w]
    dict for {key value} $parameters {
        if {$key in {delay tone}} {
            foreach row $value {
                puts $channel "$key [join $row { }]"
            }
        } else {
            puts $channel "$key $value"
        }
    }
    close $channel
}

# Compiles model/encoder_model.sv into build/model/ unless the build is newer than the source.
proc ::measure::compile_model {} {
    variable root
    set source [file join $root model encoder_model.sv]
    set executable [file join $root build model encoder_model.vvp]
    if {![file exists $executable] || [file mtime $executable] <= [file mtime $source]} {
        file mkdir [file dirname $executable]
        exec iverilog -g2012 -o $executable $source
    }
    return $executable
}

# Runs the model on a parameter dict and returns its token list. If summary_var is given it receives
# a dict of the model's own totals (tokens, inc, dec, largest_u).
proc ::measure::run_model {parameters {summary_var ""}} {
    variable root
    variable model_runs
    set executable [compile_model]
    set base [file join $root build model run-[pid]-[incr model_runs]]
    write_params $parameters $base.params
    file delete $base.tokens
    if {[catch {exec vvp -n $executable +params=$base.params +tokens=$base.tokens 2>@1} output]} {
        error "model run failed: $output"
    }
    set tokens [read_tokens $base.tokens [dict get $parameters stop]]
    file delete $base.params $base.tokens

    if {$summary_var ne ""} {
        upvar 1 $summary_var summary
        if {![regexp {tokens (\d+) inc (\d+) dec (\d+) largest_u (\S+)} $output -> total inc dec largest]} {
            error "model run printed no totals: $output"
        }
        set summary [dict create tokens $total inc $inc dec $dec largest_u $largest]
    }
    return $tokens
}
