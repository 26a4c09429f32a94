# Trim search: vctrim, rztrim and gmos chosen at the corner's process with 27 C and 1.2 V.

namespace eval ::measure {}

# A corner's header with its temperature and supply replaced by the search conditions. Both lines
# must be there, or the search would run at the corner's own conditions without saying so.
proc ::measure::search_header {text {temp 27} {vdd 1.2}} {
    if {![regsub -line {^\.temp\s+\S+\s*$} $text ".temp $temp" text]} {
        error "the header has no .temp line"
    }
    if {![regsub -line {^\.param\s+vdd\s*=\s*\S+\s*$} $text ".param vdd=$vdd" text]} {
        error "the header has no .param vdd line"
    }
    return $text
}

# Pin levels of a code, most significant bit first.
proc ::measure::code_levels {code bits vdd} {
    if {$code < 0 || $code >= (1 << $bits)} {
        error "code $code does not fit in $bits bits"
    }
    set levels {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($code >> $bit) & 1 ? $vdd : 0}]
    }
    return $levels
}

# vctrim: f0/vc scales as 1/vc at fixed Gm and C, so the calibrated f0/vc at the code that was run
# and the vc of every code give each code's f0/vc. The code nearest the target on a log scale wins.
proc ::measure::pick_vctrim {f0_over_vc code vcs target} {
    set run_vc [lindex $vcs $code]
    if {$run_vc eq "" || $run_vc <= 0} {
        error "no positive vc for the calibrated code $code"
    }
    set best -1
    set best_error Inf
    set index 0
    foreach vc $vcs {
        if {$vc <= 0} {
            error "vctrim code $index gives vc = $vc"
        }
        set predicted [expr {$f0_over_vc * $run_vc / $vc}]
        set error [expr {abs(log($predicted / $target))}]
        if {$error < $best_error} {
            set best $index
            set best_error $error
        }
        incr index
    }
    return [dict create code $best f0_over_vc [expr {$f0_over_vc * $run_vc / [lindex $vcs $best]}]]
}

# rztrim: the lead that the comparators see is Rz C^2/Ctot, and the calibration gives
# tloop - lead at full-scale slope for the code that was run. Each code's residual follows from
# the leads of the lead testbench, and the code nearest zero wins.
proc ::measure::pick_rztrim {residual code leads} {
    set run_lead [lindex $leads $code]
    if {$run_lead eq ""} {
        error "no lead for the calibrated code $code"
    }
    set best -1
    set best_error Inf
    set index 0
    foreach lead $leads {
        set predicted [expr {$residual + $run_lead - $lead}]
        if {abs($predicted) < $best_error} {
            set best $index
            set best_error [expr {abs($predicted)}]
        }
        incr index
    }
    return [dict create code $best residual [expr {$residual + $run_lead - [lindex $leads $best]}]]
}

# gmos: sign and magnitude. The offset current at code 0 and the current of each magnitude bit,
# least significant first, measured with the outputs held, give every code's residual current.
# Positive codes add the bit currents, negative codes (sign bit set) subtract them.
proc ::measure::pick_gmos {offset bit_currents} {
    set bits [llength $bit_currents]
    set best 0
    set best_error [expr {abs($offset)}]
    for {set magnitude 1} {$magnitude < (1 << $bits)} {incr magnitude} {
        set current 0.0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {($magnitude >> $bit) & 1} {
                set current [expr {$current + [lindex $bit_currents $bit]}]
            }
        }
        foreach sign {0 1} {
            set residual [expr {$sign ? $offset - $current : $offset + $current}]
            if {abs($residual) < $best_error} {
                set best [expr {($sign << $bits) | $magnitude}]
                set best_error [expr {abs($residual)}]
            }
        }
    }
    return $best
}
