# Loss at 4.7 kHz from the samples that benches/stopband.sp wrote: Hann window, mean removed.
# Usage: tclsh benches/stopband.tcl ?run folder? (default $SIGNOFF_DIR)

source [file join [file dirname [info script]] measure.tcl]

proc stopband_figures {path fs ftone} {
    set table [measure::read_table $path]
    set vin [measure::column $table v(vin)]
    set vout [measure::column $table v(vout)]
    set n [llength $vin]
    # at least four periods for the window to separate the tone from the ringing near 3.4 kHz
    if {$n * $ftone / $fs < 4} {
        error "stopband: $n samples hold fewer than four periods of $ftone Hz"
    }
    set f [expr {double($ftone) / $fs}]
    set in [measure::magnitude [measure::tone $vin $f hann]]
    set out [measure::magnitude [measure::tone $vout $f hann]]
    if {$out <= 0} {
        error "stopband: no output at $ftone Hz"
    }
    return [dict create atten_db [measure::db [expr {$in / $out}]]]
}

if {[info exists argv0] && [file tail $argv0] eq "stopband.tcl"} {
    set dir [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
    set figures [stopband_figures [file join $dir stopband.data] 56000.0 4700.0]
    puts [format "atten_db = %.3f" [dict get $figures atten_db]]
}
