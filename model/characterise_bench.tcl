source [file join [file dirname [file normalize [info script]]] characterise.tcl]

if {[catch {characterise::run $env(SIGNOFF_DIR)} result]} {
    puts stderr $result
    exit 1
}
dict for {name value} [dict get $result params] {
    puts "$name = $value"
}
set fit [dict get $result fit]
lassign [dict get $fit pole] radius angle
lassign [dict get $fit ideal pole] ideal_radius ideal_angle
puts [format "characterise: core fit residual %.3f mV (v1) and %.3f mV (out), signal %.1f mV and %.1f mV rms" \
    [expr {1e3 * [dict get $fit residual_v1]}] [expr {1e3 * [dict get $fit residual_out]}] \
    [expr {1e3 * [dict get $fit rms_v1]}] [expr {1e3 * [dict get $fit rms_out]}]]
puts [format "characterise: core pole radius %.6f (design %.6f), angle %.6f rad (design %.6f)" \
    $radius $ideal_radius $angle $ideal_angle]
dict for {name value} [dict get $fit ideal coefficients] {
    puts [format "characterise: %-12s fitted %.6g, design %.6g" $name [dict get $fit coefficients $name] $value]
}
dict for {part seconds} [dict get $result times] {
    puts [format "characterise: %s took %.1f s" $part $seconds]
}
