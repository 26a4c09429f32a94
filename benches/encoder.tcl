# encoder bench: in-place calibration, then the model and the transistors on one full-scale tone
source [file join [file dirname [info script]] .. measure measure.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)

# The operating point holds the loop in reset with every bias settled, so rst is released 50 ns
# into each run, and the tones are placed by their phase at that instant (the full-scale tone at its
# peak), as a release at 0.5 us with zero phase did before at 5% to 18% more run time.
set release 0.05e-6
set record 8e-6
set stop [expr {$release + $record}]
set tone_amplitude 0.2
set tone_frequency 500e3

# a tone given by its phase at the release, as the sources and the model take it, phase at t = 0
proc tone_at_release {amplitude frequency phase} {
    global release
    return [list $amplitude $frequency [expr {$phase - 2.0 * acos(-1) * $frequency * $release}]]
}
set peak [expr {acos(0)}]
set calibration_inputs {0.02 0.06 0.1 0.2 -0.2}
set search_inputs {0.02 0.1 0.2}
set calibration_release 0.05e-6
set calibration_length 1.5e-6
set calibration_stop [expr {$calibration_release + $calibration_length}]

# trims: the nominal codes, and the f0/vc that vctrim aims at (2VC of 80 mV, 800 tokens in 8 us)
set nominal [dict create vctrim 3 rztrim 1 gmos 0]
set f0_over_vc_target 2.5e8

# Every encoder run, main and calibration alike, takes this one setting, so the fit sees the same
# integration as the record. The 100 ps cap on the time step is there because a Newton failure on a
# long step through a logic edge never recovered (doc/failures.md, whole-encoder simulation).
set spice_options ".option method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5"
set max_step 100p

proc write_file {name text} {
    set channel [open $name w]
    puts $channel $text
    close $channel
}

proc read_file {name} {
    set channel [open $name]
    set text [read $channel]
    close $channel
    return $text
}

# trim pins of a set of codes, as static source levels
proc trim_levels {codes supply} {
    set levels [dict create]
    foreach {trim bits} {vctrim 3 rztrim 2 gmos 6} {
        set index [expr {$bits - 1}]
        foreach level [measure::code_levels [dict get $codes $trim] $bits $supply] {
            dict set levels $trim$index $level
            incr index -1
        }
    }
    return $levels
}

# Input sources onto inp_source and inn_source: each tone as {amplitude frequency phase} of the
# differential input (phase in radians, as in the model) in series with the common mode and half
# the dc input on each side.
proc input_sources {tones dc} {
    set lines {}
    foreach side {p n} sign {1 -1} {
        set node in${side}_source
        set index 0
        foreach tone $tones {
            lassign $tone amplitude frequency phase
            set degrees [expr {$phase * 180.0 / acos(-1)}]
            lappend lines "vin$side$index $node in${side}_$index sin(0 [expr {$sign * $amplitude / 2.0}] $frequency 0 0 $degrees)"
            set node in${side}_$index
            incr index
        }
        lappend lines "vin${side}_dc $node 0 [expr {0.8 + $sign * $dc / 2.0}]"
    }
    return $lines
}

# The encoder with its bench around it: the inputs through 50 ohm, iref, rst with a 100 ps edge,
# the trims as static sources, and the delay-line inputs as the load of inc and dec.
proc encoder_deck {title header codes supply inputs release analysis} {
    global netlist root spice_options
    set lines [list "* $title" ".include $header" $spice_options ".include $netlist" \
        ".include $root/benches/delay_line_input.spice" ".include $root/cells/encoder.spice" \
        "vdd vdd 0 {vdd}" "iref vdd iref 10u" {*}$inputs \
        "rinp inp_source inp 50" "rinn inn_source inn 50" \
        "vrst rst 0 pwl(0 {vdd} $release {vdd} [expr {$release + 100e-12}] 0)"]
    dict for {pin level} [trim_levels $codes $supply] {
        lappend lines "v$pin $pin 0 $level"
    }
    lappend lines \
        "xdut inp inn iref rst vctrim2 vctrim1 vctrim0 rztrim1 rztrim0 gmos5 gmos4 gmos3 gmos2 gmos1 gmos0 inc dec vdd 0 encoder" \
        "xload_inc inc vdd 0 delay_line_input" "xload_dec dec vdd 0 delay_line_input" \
        ".control" "set num_threads=1" {*}$analysis ".endc" ".end"
    return [join $lines \n]
}

# A short tone run of the encoder that writes its inc and dec
proc short_deck {name header codes supply tones dc release stop} {
    global max_step
    write_file $name.sp [encoder_deck "encoder, $name" $header $codes $supply [input_sources $tones $dc] \
        $release [list "save v(inc) v(dec)" "tran 0.2n $stop 0 $max_step" "echo \"${name}_done = 1\"" \
        "wrdata $name.txt v(inc) v(dec)"]]
}

# A block bench run beside the encoder, with the models and cells of a corner. Each entry of
# parameters replaces the value of that .param in the bench.
proc block_deck {title header bench {parameters {}}} {
    global netlist root
    set body [lrange [split [read_file [file join $root benches $bench]] \n] 1 end]
    set body [join $body \n]
    dict for {name value} $parameters {
        if {![regsub -line "^(\\.param.*\\m$name)=\\S+" $body "\\1=$value" body]} {
            error "no .param $name in benches/$bench"
        }
    }
    return [join [list "* $title" ".include $header" ".include $netlist" $body] \n]
}

# dc calibration runs of the encoder at a set of codes, returned as {input run} pairs
proc write_calibration {prefix header codes supply inputs} {
    global calibration_release calibration_stop max_step
    set calibration {}
    set index 0
    foreach v $inputs {
        lappend calibration [list $v $prefix$index]
        set before [expr {$calibration_release * 0.8}]
        write_file $prefix$index.sp [encoder_deck "encoder, dc input $v V" $header $codes $supply \
            [input_sources {} $v] $calibration_release [list \
            "save v(inc) v(dec) v(xdut.th_p) v(xdut.th_n) v(xdut.tho_p) v(xdut.tho_n)" \
            "tran 0.2n $calibration_stop 0 $max_step" \
            "meas tran th_p find v(xdut.th_p) at=$before" \
            "meas tran th_n find v(xdut.th_n) at=$before" \
            "meas tran tho_p find v(xdut.tho_p) at=$before" \
            "meas tran tho_n find v(xdut.tho_n) at=$before" \
            "echo \"cal_done = 1\"" \
            "wrdata $prefix$index.txt v(inc) v(dec)"]]
        incr index
    }
    return $calibration
}
proc run_names {calibration} {
    return [lmap pair $calibration {lindex $pair 1}]
}

proc fit_runs {calibration vc supply {k3 0.0}} {
    global calibration_stop
    set runs {}
    foreach pair $calibration {
        lassign $pair v run
        log_value [log_text $run] cal_done
        set tokens [measure::read_wrdata $run.txt [expr {$supply / 2.0}] $calibration_stop]
        lappend runs [list $v [lmap token $tokens {lindex $token 0}]]
    }
    return [measure::fit_calibration $runs $vc $k3]
}

# ngspice exits 0 even after some errors, so each log is read for the line that closes the run
proc log_text {run} {
    return [read_file $run.log]
}
proc log_value {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no value of $name in this run's log"
    }
    return $value
}
proc start_runs {runs} {
    set script {status=0; pids=""; for run in "$@"; do ngspice -b $run.sp -o $run.log & pids="$pids $!"; done; for pid in $pids; do wait $pid || status=1; done; exit $status}
    return [open |[list bash -c $script runs {*}$runs 2>@1] r]
}
proc finish_runs {channel runs} {
    catch {read $channel}
    catch {close $channel}
    set failed {}
    foreach run $runs {
        set text [log_text $run]
        if {[regexp -line -nocase {^\s*(error|fatal)\b.*|timestep too small.*|simulation\(s\) aborted.*} $text problem]} {
            puts stderr "$run: $problem"
            lappend failed $run
        }
    }
    return $failed
}
proc simulate {runs} {
    return [finish_runs [start_runs $runs] $runs]
}
proc finish_or_stop {channel runs} {
    set failed [finish_runs $channel $runs]
    if {[llength $failed]} {
        puts stderr "failed runs: $failed"
        exit 1
    }
}
proc simulate_or_stop {runs} {
    finish_or_stop [start_runs $runs] $runs
}

cd $folder

# Trim search at this corner's process with 27 C and 1.2 V: the calibration at the nominal codes,
# vcgen at every vctrim code, the lead at every rztrim code and the gmos bits. The picks need only
# f0/vc and the full-scale residual, so the search calibrates with rising inputs alone.
set search_supply 1.2
write_file search_header.spice [measure::search_header [read_file $header] 27 $search_supply]
set search_header [file join $folder search_header.spice]
set search_calibration [write_calibration search_cal $search_header $nominal $search_supply $search_inputs]
set search_runs [run_names $search_calibration]
write_file vctrim.sp [block_deck "vcgen at every vctrim code" $search_header vctrim.spice]
lappend search_runs vctrim
foreach code {0 1 2 3} {
    lassign [measure::code_levels $code 2 1] rz1 rz0
    write_file lead_rz$code.sp [block_deck "loaded integrator output, rztrim $code" $search_header \
        lead.spice [dict create rz1 $rz1 rz0 $rz0]]
    lappend search_runs lead_rz$code
}
write_file gmos.sp [block_deck "transconductor offset and gmos bits" $search_header gmos.spice]
lappend search_runs gmos
simulate_or_stop $search_runs

set vctrim_log [log_text vctrim]
set vcs [lmap code {0 1 2 3 4 5 6 7} {expr {[log_value $vctrim_log vc${code}_mv] * 1e-3}}]
set leads [lmap code {0 1 2 3} {expr {[log_value [log_text lead_rz$code] lead_ns] * 1e-9}}]
set gmos_log [log_text gmos]
set offset [log_value $gmos_log offset_na]
set bit_currents [lmap bit {0 1 2 3 4} {expr {[log_value $gmos_log with_bit${bit}_na] - $offset}}]
set search_fit [fit_runs $search_calibration [lindex $vcs [dict get $nominal vctrim]] $search_supply]
set full_scale_residual [lindex [lindex [lsort -real -index 1 [dict get $search_fit residuals]] end] 2]
set vctrim_pick [measure::pick_vctrim [dict get $search_fit f0_over_vc] [dict get $nominal vctrim] $vcs \
    $f0_over_vc_target]
set rztrim_pick [measure::pick_rztrim $full_scale_residual [dict get $nominal rztrim] $leads]
set codes [dict create vctrim [dict get $vctrim_pick code] rztrim [dict get $rztrim_pick code] \
    gmos [measure::pick_gmos $offset $bit_currents]]
puts "trim search at $env(SIGNOFF_PROCESS), 27 C, 1.2 V:"
measure::print_calibration $search_fit
puts [format "vc by vctrim code (mV): %s" [lmap vc $vcs {format %.2f [expr {$vc * 1e3}]}]]
puts [format "lead by rztrim code (ns): %s" [lmap lead $leads {format %.3f [expr {$lead * 1e9}]}]]
puts [format "gmos: offset %.2f nA, bits %s nA" $offset [lmap current $bit_currents {format %.1f $current}]]
puts [format "chosen: vctrim %d (f0/vc %.4g), rztrim %d (residual %.0f ps), gmos %d" \
    [dict get $codes vctrim] [dict get $vctrim_pick f0_over_vc] [dict get $codes rztrim] \
    [expr {[dict get $rztrim_pick residual] * 1e12}] [dict get $codes gmos]]
puts "trim_vctrim = [dict get $codes vctrim]"
puts "trim_rztrim = [dict get $codes rztrim]"
puts "trim_gmos = [dict get $codes gmos]"

# The corner's own runs with the codes held. Where the corner is the search conditions and the
# codes stayed nominal, the search's calibration runs are this corner's too.
set tone [tone_at_release $tone_amplitude $tone_frequency $peak]
write_file main.sp [encoder_deck "encoder, full-scale tone" $header $codes $vdd \
    [input_sources [list $tone] 0] $release [list \
    "save v(inc) v(dec) i(vdd)" \
    "tran 0.2n $stop 0 $max_step" \
    "meas tran supply_current avg i(vdd) from=$release to=$stop" \
    "echo \"main_done = 1\"" \
    "wrdata main.txt v(inc) v(dec)" \
    "rusage all"]]
lassign [measure::code_levels [dict get $codes rztrim] 2 1] rz1 rz0
lassign [measure::code_levels [dict get $codes vctrim] 3 1] vt2 vt1 vt0
set vctrim_levels [dict create vt2 $vt2 vt1 $vt1 vt0 $vt0]
write_file gm.sp [block_deck "transconductor for A0 and k3" $header gm.spice $vctrim_levels]
write_file comparator.sp [block_deck "comparator for its hysteresis" $header comparator.spice \
    $vctrim_levels]
write_file lead.sp [block_deck "loaded integrator output for Ctot and the lead" $header lead.spice \
    [dict merge $vctrim_levels [dict create rz1 $rz1 rz0 $rz0]]]
set runs [list gm comparator lead]

# Review cases at typical, each a short run against the model: rst released off the input's peak
# with a 2 mV input offset, and two tones in phase whose reversals fall inside the hysteresis bands.
# Their rows hold at the typical corner's own 27 C and 1.2 V, so a run moved off them skips the cases.
set review [expr {$env(SIGNOFF_CORNER) eq "typical" && $env(SIGNOFF_TEMP) == 27 && $vdd == $search_supply}]
set review_length 2e-6
set reset_release [expr {$release + 0.1e-6}]
set reset_dc 0.002
set two_tones [list [tone_at_release 0.1 500e3 $peak] [tone_at_release 0.1055 1.5e6 [expr {3 * $peak}]]]
if {$review} {
    short_deck reset $header $codes $vdd [list $tone] $reset_dc $reset_release \
        [expr {$reset_release + $review_length}]
    short_deck two_tone $header $codes $vdd $two_tones 0 $release [expr {$release + $review_length}]
    lappend runs reset two_tone
}
set same_codes [expr {[dict get $codes vctrim] == [dict get $nominal vctrim]
    && [dict get $codes rztrim] == [dict get $nominal rztrim] && [dict get $codes gmos] == [dict get $nominal gmos]}]
if {$env(SIGNOFF_TEMP) == 27 && $vdd == $search_supply && $same_codes} {
    set calibration {}
    set extra {}
    foreach v $calibration_inputs {
        set index [lsearch -real $search_inputs $v]
        if {$index >= 0} {
            lappend calibration [lindex $search_calibration $index]
        } else {
            lappend extra $v
        }
    }
    set extra_calibration [write_calibration cal $header $codes $vdd $extra]
    lappend calibration {*}$extra_calibration
    lappend runs {*}[run_names $extra_calibration]
} else {
    set calibration [write_calibration cal $header $codes $vdd $calibration_inputs]
    lappend runs {*}[run_names $calibration]
}

# The main run goes on alone while the block runs, the fit, the model and the review cases are done,
# since it takes far longer than any of them.
set main_channel [start_runs main]
simulate_or_stop $runs

# block figures, the thresholds from the first calibration run before its release
set threshold_log [log_text [lindex $calibration 0 1]]
set vc [expr {([log_value $threshold_log th_p] - [log_value $threshold_log th_n]) / 2.0}]
set vco [expr {([log_value $threshold_log tho_p] - [log_value $threshold_log tho_n]) / 2.0}]
set gm_log [log_text gm]
set a0 [log_value $gm_log a0]
set k3 [log_value $gm_log k3]
set hysteresis [expr {[log_value [log_text comparator] hysteresis_mv] * 1e-3 / 2.0}]
set lead_log [log_text lead]
set lead [expr {[log_value $lead_log lead_ns] * 1e-9}]
set ctot [expr {[log_value $lead_log ctot_pf] * 1e-12}]

# calibration from the dc token periods, with the transconductor's own cubic term divided out
set fit [fit_runs $calibration $vc $vdd $k3]
measure::print_calibration $fit

# model on the same stimulus, noise off
set delay_table [measure::delay_table $fit $lead]
set parameters [dict create \
    f0 [expr {[dict get $fit f0_over_vc] * $vc}] vc $vc vco $vco hyst $hysteresis hyst_o $hysteresis \
    a0 $a0 k3 $k3 vos 0 rzc $lead delay $delay_table \
    token_delay 0 tone [list $tone] dc 0 release $release stop $stop]

# The token delay, from the crossing to the inc or dec edge, comes from the full-scale calibration
# run: the model replays that run with no output delay, and the early tokens give the difference.
set full_scale_run [lindex [lsearch -inline -real -index 0 $calibration $tone_amplitude] 1]
set replay [measure::run_model [dict replace $parameters tone {} dc $tone_amplitude \
    release $calibration_release stop $calibration_stop]]
set measured [measure::read_wrdata $full_scale_run.txt [expr {$vdd / 2.0}] $calibration_stop]
dict set parameters token_delay [measure::fit_token_delay $measured $replay]
measure::write_params $parameters model.params
set model_tokens [measure::run_model $parameters]

# The same model across +-0.4% of f0/VC, so a good SNDR is not luck on a cliff, and the largest u
# against the overflow level.
set spread_sndr {}
set largest_u 0.0
foreach step {-0.004 -0.002 0.0 0.002 0.004} {
    set shifted [dict replace $parameters f0 [expr {[dict get $parameters f0] * (1.0 + $step)}]]
    set shifted_tokens [measure::run_model $shifted summary]
    lappend spread_sndr [measure::sndr_db $shifted_tokens $release $record $tone_frequency]
    set largest_u [expr {max($largest_u, [dict get $summary largest_u])}]
}
measure::write_tokens model.tokens $model_tokens $stop

# review cases against the model at the same parameters
proc review_tokens {name parameters} {
    global vdd
    set stop [dict get $parameters stop]
    log_value [log_text $name] ${name}_done
    set tokens [measure::read_wrdata $name.txt [expr {$vdd / 2.0}] $stop]
    set model_tokens [measure::run_model $parameters]
    measure::write_tokens $name.tokens $tokens $stop
    measure::write_tokens $name.model.tokens $model_tokens $stop
    return [list $tokens $model_tokens]
}
set review_figures {}
if {$review} {
    set reset_parameters [dict replace $parameters dc $reset_dc release $reset_release \
        stop [expr {$reset_release + $review_length}]]
    lassign [review_tokens reset $reset_parameters] tokens_r model_r
    dict set review_figures review_reset_sign_errors [measure::sign_errors $tokens_r $model_r 12]
    dict set review_figures review_reset_count_error_tokens \
        [measure::count_error_tokens $tokens_r $model_r $reset_release [dict get $reset_parameters stop]]

    set two_tone_parameters [dict replace $parameters tone $two_tones stop [expr {$release + $review_length}]]
    lassign [review_tokens two_tone $two_tone_parameters] tokens_t model_t
    dict set review_figures review_two_tone_count_error_tokens \
        [measure::count_error_tokens $tokens_t $model_t $release [dict get $two_tone_parameters stop]]

    # The graze run takes the tone amplitude nearest full scale, within 3%, at which the model's
    # overflow comparator acts in the short record, and then runs the transistors there. u only
    # gets past halfway to the overflow level when the main comparator has missed its edge.
    set graze_scale ""
    set steps {0}
    for {set step 1} {$step <= 30} {incr step} {
        lappend steps $step [expr {-$step}]
    }
    foreach step $steps {
        set scale [expr {1.0 + 0.001 * $step}]
        set graze_parameters [dict replace $parameters \
            tone [list [tone_at_release [expr {$tone_amplitude * $scale}] $tone_frequency $peak]] \
            stop [expr {$release + $review_length}]]
        measure::run_model $graze_parameters summary
        if {[dict get $summary largest_u] > ([dict get $parameters vc] + [dict get $parameters vco]) / 2.0} {
            set graze_scale $scale
            break
        }
    }
    if {$graze_scale eq ""} {
        puts stderr "encoder: the model's overflow comparator acts nowhere within 3% of full scale"
        exit 1
    }
    short_deck graze $header $codes $vdd [dict get $graze_parameters tone] 0 $release \
        [dict get $graze_parameters stop]
    simulate_or_stop graze
    lassign [review_tokens graze $graze_parameters] tokens_g model_g
    dict set review_figures review_graze_scale $graze_scale
    dict set review_figures review_graze_count_error_tokens \
        [measure::count_error_tokens $tokens_g $model_g $release [dict get $graze_parameters stop]]
}

# transistor tokens and the comparison
finish_or_stop $main_channel main
set main_log [log_text main]
log_value $main_log main_done
set power_uw [expr {-[log_value $main_log supply_current] * $vdd * 1e6}]
if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $main_log -> main_seconds]
        || ![regexp -line {^Transient timepoints = (\d+)} $main_log -> main_points]} {
    error "no run time in the main run's log"
}
set tokens [measure::read_wrdata main.txt [expr {$vdd / 2.0}] $stop]
measure::write_tokens transistor.tokens $tokens $stop
set count_error [measure::count_error_tokens $tokens $model_tokens $release $stop]
set total_error [measure::count_total_error_pct $tokens $model_tokens $release $stop]
set sndr [measure::sndr_db $tokens $release $record $tone_frequency]
set model_sndr [measure::sndr_db $model_tokens $release $record $tone_frequency]

set inc 0
set dec 0
foreach token $tokens {
    if {[lindex $token 1] > 0} {incr inc} else {incr dec}
}
puts "transistor tokens: [llength $tokens] ($inc inc, $dec dec), model tokens: [llength $model_tokens]"
puts "first tokens (time, sign): [lrange $tokens 0 7]"
puts [format "vc = %.2f mV, vco = %.2f mV, hysteresis = %.2f mV, a0 = %.1f, k3 = %.4g" \
    [expr {$vc * 1e3}] [expr {$vco * 1e3}] [expr {$hysteresis * 1e3}] $a0 $k3]
puts [format "ctot = %.3f pF, lead = %.3f ns, token delay = %.3f ns" [expr {$ctot * 1e12}] \
    [expr {$lead * 1e9}] [expr {[dict get $parameters token_delay] * 1e9}]]
puts [format "main run: %.0f s of analysis, %d time points" $main_seconds $main_points]
puts [format "model_sndr_db = %.2f" $model_sndr]
puts "model SNDR across f0/VC -0.4% to +0.4%: [lmap value $spread_sndr {format %.1f $value}] dB"
puts [format "model_sndr_spread_min_db = %.2f" [tcl::mathfunc::min {*}$spread_sndr]]
puts [format "model_largest_u_mv = %.1f" [expr {$largest_u * 1e3}]]
puts "count_error_tokens = $count_error"
puts [format "count_total_error_pct = %.3f" $total_error]
puts [format "sndr_db = %.2f" $sndr]
puts [format "power_uw = %.1f" $power_uw]
puts [format "model_gap_db = %.2f" [expr {abs($model_sndr - $sndr)}]]
dict for {name value} $review_figures {
    puts "$name = $value"
}
