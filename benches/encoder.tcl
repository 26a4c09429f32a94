# encoder bench: in-place calibration, then the model and the transistors on one full-scale tone
source [file join [file dirname [info script]] .. measure measure.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)

# Away from typical the trims must first be searched at the corner's process with 27 C and 1.2 V,
# and that search is not built yet, so those corners stop here as failed runs.
if {$env(SIGNOFF_PROCESS) ne "tt" || $env(SIGNOFF_TEMP) != 27 || $vdd != 1.2} {
    puts stderr "encoder: no vctrim and rztrim search for corner $env(SIGNOFF_CORNER) yet"
    exit 1
}

set release 0.5e-6
set record 8e-6
set stop [expr {$release + $record}]
set tone_amplitude 0.2
set tone_frequency 500e3
set calibration_inputs {0.02 0.1 0.2}
set calibration_release 0.2e-6
set calibration_length 1.5e-6

# trims at their nominal codes: vctrim 3, rztrim 1, gmos 0
set trims [dict create vctrim2 0 vctrim1 $vdd vctrim0 $vdd rztrim1 0 rztrim0 $vdd \
    gmos5 0 gmos4 0 gmos3 0 gmos2 0 gmos1 0 gmos0 0]

proc write_file {name text} {
    set channel [open $name w]
    puts $channel $text
    close $channel
}

# Every encoder run, main and calibration alike, takes this one setting, so the fit sees the same
# integration as the record. The 50 ps cap on the time step is there because a Newton failure on a
# long step through a logic edge never recovered (doc/failures.md, whole-encoder simulation).
set spice_options ".option method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5"
set max_step 50p

# The encoder with its bench around it: input through 50 ohm, iref, rst with a 100 ps edge, the trims
# as static sources, and the delay-line inputs as the load of inc and dec.
proc encoder_deck {title input_p input_n release analysis} {
    global header netlist root trims spice_options
    set lines [list "* $title" ".include $header" $spice_options ".include $netlist" \
        ".include $root/benches/delay_line_input.spice" ".include $root/cells/encoder.spice" \
        "vdd vdd 0 {vdd}" "iref vdd iref 10u" \
        "vinp inp_source 0 $input_p" "vinn inn_source 0 $input_n" \
        "rinp inp_source inp 50" "rinn inn_source inn 50" \
        "vrst rst 0 pwl(0 {vdd} $release {vdd} [expr {$release + 100e-12}] 0)"]
    dict for {pin level} $trims {
        lappend lines "v$pin $pin 0 $level"
    }
    lappend lines \
        "xdut inp inn iref rst vctrim2 vctrim1 vctrim0 rztrim1 rztrim0 gmos5 gmos4 gmos3 gmos2 gmos1 gmos0 inc dec vdd 0 encoder" \
        "xload_inc inc vdd 0 delay_line_input" "xload_dec dec vdd 0 delay_line_input" \
        ".control" "set num_threads=1" {*}$analysis ".endc" ".end"
    return [join $lines \n]
}

# A block bench run beside the encoder, with the models and cells of this corner.
proc block_deck {title bench} {
    global header netlist root
    set channel [open [file join $root benches $bench]]
    set body [lrange [split [read $channel] \n] 1 end]
    close $channel
    return [join [list "* $title" ".include $header" ".include $netlist" {*}$body] \n]
}

# decks, written and run in this run's own folder
cd $folder
set cm 0.8
set half [expr {$tone_amplitude / 2.0}]
write_file main.sp [encoder_deck "encoder, full-scale tone" \
    "sin($cm $half $tone_frequency 0 0 0)" "sin($cm [expr {-$half}] $tone_frequency 0 0 0)" $release [list \
    "save v(inc) v(dec) i(vdd) v(xdut.th_p) v(xdut.th_n) v(xdut.tho_p) v(xdut.tho_n)" \
    "tran 0.2n $stop 0 $max_step" \
    "meas tran supply_current avg i(vdd) from=$release to=$stop" \
    "meas tran th_p find v(xdut.th_p) at=[expr {$release * 0.8}]" \
    "meas tran th_n find v(xdut.th_n) at=[expr {$release * 0.8}]" \
    "meas tran tho_p find v(xdut.tho_p) at=[expr {$release * 0.8}]" \
    "meas tran tho_n find v(xdut.tho_n) at=[expr {$release * 0.8}]" \
    "echo \"main_done = 1\"" \
    "wrdata main.txt v(inc) v(dec)" \
    "rusage all"]]
set index 0
foreach v $calibration_inputs {
    set calibration_stop [expr {$calibration_release + $calibration_length}]
    write_file cal$index.sp [encoder_deck "encoder, dc input $v V" \
        [expr {$cm + $v / 2.0}] [expr {$cm - $v / 2.0}] $calibration_release [list \
        "save v(inc) v(dec)" "tran 0.2n $calibration_stop 0 $max_step" "echo \"cal_done = 1\"" "wrdata cal$index.txt v(inc) v(dec)"]]
    incr index
}
write_file gm.sp [block_deck "transconductor for A0 and k3" gm.spice]
write_file comparator.sp [block_deck "comparator for its hysteresis" comparator.spice]
write_file lead.sp [block_deck "loaded integrator output for Ctot and the lead" lead.spice]

# every simulation at once, one ngspice thread each
set runs [list main gm comparator lead]
for {set index 0} {$index < [llength $calibration_inputs]} {incr index} {
    lappend runs cal$index
}
# ngspice exits 0 even after some errors, so each log is read for the line that closes the run
proc log_text {run} {
    set channel [open $run.log]
    set text [read $channel]
    close $channel
    return $text
}
proc log_value {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no value of $name in this run's log"
    }
    return $value
}
proc simulate {runs} {
    set script {status=0; pids=""; for run in "$@"; do ngspice -b $run.sp -o $run.log & pids="$pids $!"; done; for pid in $pids; do wait $pid || status=1; done; exit $status}
    catch {exec bash -c $script runs {*}$runs 2>@1}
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

set failed [simulate $runs]
if {[llength $failed]} {
    puts stderr "failed runs: $failed"
    exit 1
}

# block figures
set main_log [log_text main]
log_value $main_log main_done
set vc [expr {([log_value $main_log th_p] - [log_value $main_log th_n]) / 2.0}]
set vco [expr {([log_value $main_log tho_p] - [log_value $main_log tho_n]) / 2.0}]
set gm_log [log_text gm]
set a0 [log_value $gm_log a0]
set k3 [log_value $gm_log k3]
set hysteresis [expr {[log_value [log_text comparator] hysteresis_mv] * 1e-3 / 2.0}]
set lead_log [log_text lead]
set lead [expr {[log_value $lead_log lead_ns] * 1e-9}]
set ctot [expr {[log_value $lead_log ctot_pf] * 1e-12}]
set power_uw [expr {-[log_value $main_log supply_current] * $vdd * 1e6}]
if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $main_log -> main_seconds]
        || ![regexp -line {^Transient timepoints = (\d+)} $main_log -> main_points]} {
    error "no run time in the main run's log"
}

# calibration from the dc token periods
set calibration_runs {}
set index 0
foreach v $calibration_inputs {
    log_value [log_text cal$index] cal_done
    set tokens [measure::read_wrdata cal$index.txt [expr {$vdd / 2.0}] [expr {$calibration_release + $calibration_length}]]
    lappend calibration_runs [list $v [lmap token $tokens {lindex $token 0}]]
    incr index
}
set fit [measure::fit_calibration $calibration_runs $vc]
measure::print_calibration $fit

# model on the same stimulus, noise off
set delay_table {}
foreach row [lsort -real -index 1 [dict get $fit residuals]] {
    lassign $row v slope residual
    lappend delay_table [list $slope [expr {$lead + $residual}]]
}
set parameters [dict create \
    f0 [expr {[dict get $fit f0_over_vc] * $vc}] vc $vc vco $vco hyst $hysteresis hyst_o $hysteresis \
    a0 $a0 k3 $k3 vos [dict get $fit vos] rzc $lead delay $delay_table \
    token_delay 0 tone [list [list $tone_amplitude $tone_frequency 0]] dc 0 release $release stop $stop]

# The token delay, from the crossing to the inc or dec edge, comes from the full-scale calibration
# run: the model replays that run with no output delay, and the early tokens give the difference.
set index [lsearch -real $calibration_inputs $tone_amplitude]
set calibration_stop [expr {$calibration_release + $calibration_length}]
set replay [measure::run_model [dict replace $parameters tone {} dc $tone_amplitude \
    release $calibration_release stop $calibration_stop]]
set measured [measure::read_wrdata cal$index.txt [expr {$vdd / 2.0}] $calibration_stop]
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

# transistor tokens and the comparison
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
