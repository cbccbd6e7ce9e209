package require Tcl 8.6

namespace eval ota_noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable betas {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    variable loads_pf {1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0 10.0 12.0}
}
source [file join $ota_noise::root benches noise.tcl]

proc ota_noise::fail {message} {
    return -code error -errorcode {JORVAF OTA_NOISE} $message
}

# FIT

# Least squares of y on the columns of rows, by the normal equations
proc ota_noise::least_squares {rows ys} {
    set n [llength [lindex $rows 0]]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach row $rows { set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}] }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach row $rows y $ys { set sum [expr {$sum + [lindex $row $i] * $y}] }
        lappend vector $sum
    }
    solve $matrix $vector
}

# Gaussian elimination with partial pivoting
proc ota_noise::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-300} { fail "the fit is singular" }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $x
}

# Terms of the held-variance model: ln variance = c0 + c1 ln beta + c2 ln L + c3 ln beta ln L
proc ota_noise::terms {beta load_pf} {
    list 1.0 [expr {log($beta)}] [expr {log($load_pf)}] [expr {log($beta) * log($load_pf)}]
}

# MAIN

proc ota_noise::run {} {
    variable root
    variable betas
    variable loads_pf
    set header [noise::environment SIGNOFF_HEADER]
    set netlist [noise::environment SIGNOFF_NETLIST]
    set dir [noise::environment SIGNOFF_DIR]
    set corner [noise::environment SIGNOFF_CORNER]
    set spec [synth::read_spec [file join $root design jorvaf.spec]]

    set deck_path [file join $dir ota_noise.sp]
    set fd [open $deck_path w]
    puts -nonewline $fd [noise::deck $header $netlist $loads_pf $dir]
    close $fd
    foreach old [glob -nocomplain -directory $dir noise.raw gain_*.raw] { file delete $old }
    set log_path [file join $dir ota_noise.log]
    if {[catch {exec ngspice -b $deck_path >$log_path 2>@1} message]} {
        fail "ngspice failed on $deck_path (see $log_path): $message"
    }
    set fd [open $log_path]
    set log [read $fd]
    close $fd
    if {[regexp -line {^.*\m(Error|error):.*$} $log line]} {
        fail "ngspice reported '[string trim $line]' (see $log_path)"
    }
    if {![regexp {op_offset_mv: (\S+)} $log -> offset] || ![string is double -strict $offset] ||
        abs($offset) > $noise::offset_limit_mv} {
        fail "the OTA output is off its operating point (see $log_path)"
    }

    set spectra [noise::input_spectra [noise::read_raw [file join $dir noise.raw]]]
    set frequencies [dict get $spectra frequency]
    set thermal [lmap t [dict get $spectra total] f [dict get $spectra flicker] { expr {$t - $f} }]

    # held variance on the grid
    set grid {}
    set k 0
    foreach load $loads_pf {
        incr k
        set raw [noise::read_raw [file join $dir gain_$k.raw]]
        if {[noise::column $raw frequency] ne $frequencies} { fail "gain and noise frequencies differ" }
        set gain [noise::column $raw v(out)]
        foreach beta $betas {
            lappend grid [list $beta $load [noise::sampled_variance $frequencies $thermal $gain $beta]]
        }
    }
    set rows [lmap point $grid { terms {*}[lrange $point 0 1] }]
    set ys [lmap point $grid { expr {log([lindex $point 2])} }]
    set coefficients [least_squares $rows $ys]
    set worst 0.0
    foreach point $grid {
        lassign $point beta load variance
        set model 0.0
        foreach c $coefficients t [terms $beta $load] { set model [expr {$model + $c * $t}] }
        set worst [expr {max($worst, abs(sqrt(exp($model) / $variance) - 1.0))}]
    }

    # flicker as a power law over the noise band
    set low [dict get $spec noise_low_hz]
    set high [dict get $spec noise_high_hz]
    set flicker_low [noise::interpolate $frequencies [dict get $spectra flicker] $low]
    set flicker_high [noise::interpolate $frequencies [dict get $spectra flicker] $high]
    set slope [expr {-log($flicker_high / $flicker_low) / log($high / $low)}]
    set flicker_1k [noise::interpolate $frequencies [dict get $spectra flicker] 1000.0]

    dict create corner $corner temperature [expr {[noise::environment SIGNOFF_TEMP] + 273.15}] \
        coefficients $coefficients worst $worst grid $grid flicker_1k $flicker_1k slope $slope \
        thermal_100k [noise::interpolate $frequencies $thermal 1e5] offset_mv $offset
}

proc ota_noise::text {result} {
    dict with result {}
    set out [list "# generated by benches/ota_noise.tcl (make ota-noise) from the .noise of cells/ota.sch; do not edit"]
    lappend out "corner = $corner"
    lappend out [format "temperature_k = %.2f" $temperature]
    lappend out "# held white variance at the summing node, V^2: exp(c0 + c1 ln beta + c2 ln L + c3 ln beta ln L), L in pF"
    foreach name {c0 c1 c2 c3} value $coefficients {
        lappend out [format "held_%s = %.6e" $name $value]
    }
    lappend out [format "held_fit_error = %.4f" $worst]
    lappend out "held_beta_min = [tcl::mathfunc::min {*}$::ota_noise::betas]"
    lappend out "held_load_min_pf = [tcl::mathfunc::min {*}$::ota_noise::loads_pf]"
    lappend out "held_load_max_pf = [tcl::mathfunc::max {*}$::ota_noise::loads_pf]"
    lappend out "# input-referred flicker PSD, V^2/Hz: flicker_1k (1000 Hz / f)^flicker_slope"
    lappend out [format "flicker_1k = %.6e" $flicker_1k]
    lappend out [format "flicker_slope = %.4f" $slope]
    lappend out [format "thermal_100k = %.6e" $thermal_100k]
    return "[join $out \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ota_noise::run} result]} {
        puts stderr "ota_noise: $result"
        exit 1
    }
    set path [file join [noise::environment SIGNOFF_DIR] ota_noise.txt]
    set fd [open $path w]
    puts -nonewline $fd [ota_noise::text $result]
    close $fd
    puts [format "ota_noise: %s, flicker %.0f nV/rtHz at 1 kHz (slope %.2f), fit within %.1f%% of the held rms" \
        [dict get $result corner] [expr {1e9 * sqrt([dict get $result flicker_1k])}] [dict get $result slope] \
        [expr {100.0 * [dict get $result worst]}]]
    foreach point [dict get $result grid] {
        puts [format "held beta %.2f load %5.1f pF: %.1f uV" {*}[lrange $point 0 1] [expr {1e6 * sqrt([lindex $point 2])}]]
    }
    puts [format "ota_held_fit_error = %.4f" [dict get $result worst]]
}
