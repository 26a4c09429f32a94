# Loads the measurement procs into ::measure.
foreach file {tokens.tcl metrics.tcl calibration.tcl model.tcl trim.tcl} {
    source [file join [file dirname [info script]] $file]
}
unset file
