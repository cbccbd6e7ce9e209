package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise_check.tcl]
set cases [file join $root tests cases]
set spec [synth::read_spec [file join $root design jorvaf.spec]]
set fs 56000.0
set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# SPECTRUM

test check-spectrum-sine {a sine in the band gives its power, one outside gives none} -body {
    set n 4096
    set out {}
    # bins 128 (1750 Hz) and 8 (109 Hz)
    foreach bin {128 8} {
        set values {}
        for {set k 0} {$k < $n} {incr k} { lappend values [expr {1e-3 * sin(2.0 * $pi * $bin * $k / $n) + 0.9}] }
        lappend out [check::band_variance $values $fs 300.0 3400.0]
    }
    list [near [lindex $out 0] 5e-7 1e-3] [expr {[lindex $out 1] < 1e-4 * 5e-7}]
} -result {1 1}

# A white sequence of variance v has the one-sided PSD 2v/fs; 16384 samples hold
# about 900 bins in the band
test check-spectrum-white {a white sequence of stated variance} -body {
    expr {srand(3)}
    set variance 1e-8
    set values [lmap x [check::normals 16384] { expr {sqrt($variance) * $x} }]
    set expected [expr {2.0 * $variance / $fs * 3100.0}]
    near [check::band_variance $values $fs 300.0 3400.0] $expected 0.08
} -result 1

test check-spectrum-drift {a straight drift leaves the band empty} -body {
    set values {}
    for {set k 0} {$k < 2048} {incr k} { lappend values [expr {0.9 + 1e-6 * $k}] }
    expr {[check::band_variance $values $fs 300.0 3400.0] < 1e-20}
} -result 1

foreach {name values band pattern} {
    short  {0.1 0.2 0.3}                 {300.0 3400.0}  {*3 samples are too few*}
    text   {}                            {300.0 3400.0}  {*'nan' is not a number*}
    band   {}                            {3400.0 300.0}  {*does not fit*}
} {
    test check-spectrum-garbled-$name "a garbled sequence fails: $name" -body {
        if {$values eq ""} { set values [lrepeat 100 0.5] }
        if {$name eq "text"} { lset values 50 nan }
        set failed [catch {check::band_variance $values $fs {*}$band} message]
        list $failed [string match $pattern $message]
    } -result {1 1}
}

# SAMPLING

test check-samples-1 {output against vcm at the sampling instants} -body {
    lmap value [check::samples [file join $cases check_good.data] 1e-5 1e-5 3] { format %.3f $value }
} -result {0.010 -0.010 0.020}

test check-samples-nodes {a row every half period: the output at p1, both summing nodes at both ends} -body {
    lassign [check::read_samples [file join $cases check_nodes.data] 1e-5 1e-5 3] out held
    list [lmap value $out { format %.3f $value }] [lmap value [dict get $held x1_p1] { format %.3f $value }] \
        [lmap value [dict get $held x2_p2] { format %.3f $value }]
} -result {{0.010 -0.010 0.020} {0.001 0.003 0.005} {-0.002 -0.004}}

test check-variance {variance about a straight line} -body {
    set values {}
    for {set k 0} {$k < 1000} {incr k} { lappend values [expr {0.5 + 1e-4 * $k + ($k % 2 ? 1e-3 : -1e-3)}] }
    near [check::variance $values] 1e-6 0.01
} -result 1

foreach {name file count pattern} {
    missing   check_missing.data     3  {*no data file*}
    instant   check_off_instant.data 3  {*sample 1 at 2.05e-05 s is off the sampling instants*}
    count     check_good.data        4  {*3 samples where the run should give 4*}
    text      check_text.data        3  {*'nan' is not a number*}
    truncated check_truncated.data   3  {*has 2 fields, expected 3*}
} {
    test check-samples-garbled-$name "a garbled run output fails: $name" -body {
        set failed [catch {check::samples [file join $cases $file] 1e-5 1e-5 $count} message]
        list $failed [string match $pattern $message]
    } -result {1 1}
}

# SOURCES

# linear interpolation of points of variance s/(2 step) has the density s below 1/step
test check-source-white {white points sized for their density} -body {
    set points [check::white_points 1e-14 50e-9 20000 5]
    set sum 0.0
    foreach value $points { set sum [expr {$sum + $value * $value}] }
    near [expr {$sum / [llength $points]}] [expr {1e-14 / 100e-9}] 0.03
} -result 1

test check-source-interpolation {linear interpolation: flat at DC, a null at 1/step} -body {
    list [check::interpolation 0.0 50e-9] [format %.4f [check::interpolation 1e6 50e-9]] \
        [expr {[check::interpolation 2e7 50e-9] < 1e-20}]
} -result {1.0 0.9837 1}

test check-source-flicker-psd {the pole bank is K/f across the band} -body {
    set worst 0.0
    foreach f {300.0 500.0 1000.0 2000.0 3400.0} {
        set worst [expr {max($worst, abs([check::flicker_psd 1e-10 $f] * $f / 1e-10 - 1.0))}]
    }
    expr {$worst < 0.02}
} -result 1

# points taken once a period are the bank sampled, so the band holds the aliased PSD
test check-source-flicker-points {flicker points hold the bank's PSD} -body {
    set k 1e-10
    set values [check::flicker_points $k [expr {1.0 / $fs}] 16384 9]
    set psd [lmap point [synth::noise_points $spec] {
        set f [lindex $point 0]
        set sum 0.0
        for {set alias -300} {$alias <= 300} {incr alias} {
            set sum [expr {$sum + [check::flicker_psd $k [expr {abs($f + $alias * $fs)}]]}]
        }
        expr {$sum * $fs / 2.0}
    }]
    near [check::band_variance $values $fs 300.0 3400.0] [synth::band_integral $spec $psd] 0.15
} -result 1

# DECK

test check-section-1 {noise ports in series with both OTA inputs} -body {
    set text [check::noisy_section biquad3]
    list [regexp -line {^\.subckt biquad3_noisy .* nz1 nz2$} $text] [regexp -line {^xota1 nz1 x1 } $text] \
        [regexp -line {^xota2 nz2 x2 } $text] [regexp -line {^xota. vcm } $text]
} -result {1 1 1 0}

test check-section-missing {a section with no netlist fails} -body {
    set failed [catch {check::noisy_section biquad9} message]
    list $failed [string match "*no netlist*biquad9*" $message]
} -result {1 1}

cleanupTests
