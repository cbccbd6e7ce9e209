package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise_check.tcl]
set cases [file join $root tests cases]
set spec [synth::read_spec [file join $root design jorvaf.spec]]
set ginv [expr {pow(10.0, -[dict get $spec ota_gain_db] / 20.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# SPECTRA

# Gain 1e4 everywhere; flicker sources 3e-4 and 4e-4 V/rtHz at the output below 10 kHz
test noise-spectra-1 {flicker part referred to the input by onoise/inoise} -body {
    set spectra [noise::input_spectra [noise::read_raw [file join $cases noise_good_raw.txt]]]
    list [dict get $spectra frequency] \
        [lmap value [dict get $spectra total] expected {4e-14 1e-14 2.5e-15} { near $value $expected 1e-9 }] \
        [lmap value [dict get $spectra flicker] expected {2.5e-15 2.5e-15 0.0} { expr {abs($value - $expected) <= 1e-24} }]
} -result {{1.000000000000000e+02 1.000000000000000e+03 1.000000000000000e+04} {1 1 1} {1 1 1}}

test noise-spectra-2 {log-log interpolation of a 1/f spectrum} -body {
    near [noise::interpolate {100.0 1000.0} {1e-13 1e-14} 316.22776601683796] 3.1622776601683794e-14 1e-9
} -result 1

# A single-pole OTA, A0 / (1 + j f/fp), in a loop of feedback factor beta holds white
# noise S0 at its input with variance S0 fp (pi/2) (beta A0)^2 / (1 + beta A0)
test noise-sample-1 {white noise sampled through a single-pole closed loop} -body {
    set a0 1e4
    set fp 50.0
    set s0 1e-14
    set frequencies {}
    for {set i 0} {$i <= 450} {incr i} { lappend frequencies [expr {pow(10.0, $i / 50.0)}] }
    set gains [lmap f $frequencies {
        set den [expr {1.0 + pow($f / $fp, 2)}]
        list [expr {$a0 / $den}] [expr {-$a0 * $f / $fp / $den}]
    }]
    set thermal [lrepeat [llength $frequencies] $s0]
    set out {}
    foreach beta {0.5 0.25} {
        set expected [expr {$s0 * $fp * acos(-1.0) / 2.0 * pow($beta * $a0, 2) / (1.0 + $beta * $a0)}]
        lappend out [near [noise::sampled_variance $frequencies $thermal $gains $beta] $expected 2e-3]
    }
    set out
} -result {1 1}

# An integrator that follows nothing (receiver gain 0) leaves G = 1 - beta_r of the output
# noise, and one that follows everything (gain 1e9) leaves none
test noise-residual-1 {residual of the output noise behind C and the next K1} -body {
    set a0 1e4
    set fp 50.0
    set beta 0.8
    set frequencies {}
    for {set i 0} {$i <= 450} {incr i} { lappend frequencies [expr {pow(10.0, $i / 50.0)}] }
    set gain [lmap f $frequencies {
        set den [expr {1.0 + pow($f / $fp, 2)}]
        list [expr {$a0 / $den}] [expr {-$a0 * $f / $fp / $den}]
    }]
    set thermal [lrepeat [llength $frequencies] 1e-14]
    set output [expr {[noise::sampled_variance $frequencies $thermal $gain $beta] / $beta / $beta}]
    set receivers [dict create c [list [lrepeat [llength $frequencies] {0.0 0.0}] 0.3] \
        k [list [lrepeat [llength $frequencies] {1e9 0.0}] 0.5]]
    set terms [noise::residual_terms $frequencies $thermal $gain $beta $receivers]
    list [near [dict get $terms residual_c] [expr {0.49 * $output}] 2e-3] \
        [near [dict get $terms residual_c_cross] [expr {0.7 * $beta * $output}] 2e-3] \
        [expr {[dict get $terms residual_k] < 1e-12 * $output}] [expr {abs([dict get $terms residual_ck]) < 1e-9 * $output}]
} -result {1 1 1 1}

# With the loop gain far above 1 the summing node holds the whole input, so the covariance is
# the input power with the sign of the harmonic band (odd multiples of fs/2 as edges). The
# trapezoid counts half a step more at the ends of each block.
test noise-covariance-1 {p1/p2 covariance: plus below fs/2 and near 2fs, minus near fs} -body {
    set frequencies {}
    for {set i 0} {$i <= 400} {incr i} { lappend frequencies [expr {500.0 * $i}] }
    set gain [lrepeat [llength $frequencies] {1e9 0.0}]
    set out {}
    foreach {low high} {1e3 2e4 3e4 8e4 9e4 1.3e5} {
        set spectrum [lmap f $frequencies { expr {$f >= $low && $f <= $high ? 1e-15 : 0.0} }]
        lappend out [format %.2e [noise::sampled_covariance $frequencies $spectrum $gain 0.5 $gain 1.0 56e3]]
    }
    set out
} -result {1.95e-11 -5.05e-11 4.05e-11}

# Samples of a slow noise are fully correlated, so white samples with held_cross equal to
# their variance fold as a flat flicker PSD of 2v/fs does
test noise-fold-cross {a p1/p2 covariance folds as correlated samples} -body {
    set variance 1e-9
    set section [lindex [synth::read_captable [file join $root design captable.csv]] 2]
    set points [synth::noise_points $spec]
    set zero [lrepeat [llength $points] 0.0]
    set held [dict create beta_p1 0.5 held_p1 $variance beta_p2 0.9 held_p2 $variance held_cross $variance flicker $zero]
    set slow [dict create beta_p1 0.5 held_p1 0.0 beta_p2 0.9 held_p2 0.0 \
        flicker [lrepeat [llength $points] [expr {2.0 * $variance / [dict get $spec fs_hz]}]]]
    set a [fold::section_estimate $spec $section [list $held $held] $ginv]
    set b [fold::section_estimate $spec $section [list $slow $slow] $ginv]
    list [near [dict get $a ota1 white_uv] [dict get $b ota1 flicker_uv] 1e-9] \
        [near [dict get $a ota2 white_uv] [dict get $b ota2 flicker_uv] 1e-9]
} -result {1 1}

test noise-sampled-spectrum {flicker above fs/2 is held with the thermal part} -body {
    noise::sampled_spectrum {1e3 2.8e4 5e4} {1.0 1.0 1.0} {5.0 3.0 2.0} 56e3
} -result {1.0 1.0 3.0}

# FOLD

set sections [synth::read_captable [file join $cases noise_captable_e.csv]]
set unit [synth::unit_farad $spec tt]
set temperature 300.0
set kt [expr {$noise::boltzmann * $temperature}]
set points [synth::noise_points $spec]
set flat_zero [lrepeat [llength $points] 0.0]

proc ota {held_p1 held_p2 {flicker {}}} {
    if {$flicker eq ""} { set flicker $::flat_zero }
    dict create beta_p1 0.5 held_p1 $held_p1 beta_p2 0.9 held_p2 $held_p2 flicker $flicker
}

test noise-fold-1 {kT/C part is the synthesis's own estimate} -body {
    set otas [lrepeat [llength $sections] [list [ota 0.0 0.0] [ota 0.0 0.0]]]
    set result [fold::estimate $spec $sections $otas $temperature $unit $ginv]
    set expected [synth::noise_uv [synth::group_noise $spec $sections $ginv] $temperature $unit]
    list [near [dict get $result ktc_uv] $expected 1e-9] [dict get $result thermal_uv] [dict get $result flicker_uv]
} -result {1 0.0 0.0}

test noise-fold-2 {charge gains of both phases' equations are the synthesis's} -body {
    set out {}
    foreach section_gains [fold::cascade_gains $sections $ginv $points] reference [synth::charge_gains $spec $sections $ginv] {
        set squared [fold::squared_gains $points $section_gains [dict get $spec fs_hz]]
        set worst 0.0
        foreach row $squared first [lindex $reference 0] second [lindex $reference 1] {
            set worst [expr {max($worst, abs([lindex $row 0] / $first - 1.0), abs([lindex $row 1] / $second - 1.0))}]
        }
        lappend out [expr {$worst < 1e-9}]
    }
    set out
} -result {1 1 1 1}

# Hand-worked output term of biquad3 (E form, section 3): OTA2's p2 sample b2 leaves
# out at b2 (B + K2)/B, E takes it and gives E (B + K2)/B b2 to the first summing node,
# so it folds like a node-1 charge. The node-1 kT/C row holds 2kT/Cu (C + E + K1) of
# that same charge gain. OTA1's p2 sample b1 is taken by A onto the second node, and
# folds like the node-2 kT/C of A units.
test noise-fold-3 {output term: E takes OTA2's p2 sample, A takes OTA1's} -body {
    set held 1e-8
    set caps [dict get [lindex $sections 2] caps]
    set otas [lrepeat [llength $sections] [list [ota 0.0 0.0] [ota 0.0 0.0]]]
    lset otas 2 [list [ota 0.0 $held] [ota 0.0 $held]]
    set result [fold::estimate $spec $sections $otas $temperature $unit $ginv]
    lassign [lindex [dict get $result rows] 4] - units1 - - white1 - ktc1
    lassign [lindex [dict get $result rows] 5] - units2 - - white2 - ktc2
    dict with caps {}
    set charge_gain1 [expr {pow($ktc1 * 1e-6, 2) / (2.0 * $kt / $unit * $units1)}]
    set charge_gain2 [expr {pow($ktc2 * 1e-6, 2) / (2.0 * $kt / $unit * $units2)}]
    set expected2 [expr {1e6 * $E * ($B + $K2) / double($B) * sqrt($held * $charge_gain1)}]
    set expected1 [expr {1e6 * $A * sqrt($held * $charge_gain2)}]
    list [near $white2 $expected2 1e-3] [near $white1 $expected1 1e-3] [expr {$units2 == $A}]
} -result {1 1 1}

# The charge equations stepped period by period in time, ideal OTAs, white summing-node
# samples. Returns the section output sampled at the end of p1.
proc step_section {caps count held {untracked 0}} {
    foreach name {D C E K1 B A K2 Cs Ct} { set $name [expr {double([synth::cap $caps $name])}] }
    lassign $held a1v b1v a2v b2v
    set qd 0.0
    set qb 0.0
    set out {}
    for {set n 0} {$n < $count} {incr n} {
        lassign [check::normals 4] a1 b1 a2 b2
        set a1 [expr {$a1 * sqrt($a1v)}]
        set b1 [expr {$b1 * sqrt($b1v)}]
        set a2 [expr {$a2 * sqrt($a2v)}]
        set b2 [expr {$b2 * sqrt($b2v)}]
        # p2: D alone on x1, B and K2 on x2
        set w1 [expr {$b1 - $qd / $D}]
        set w2 [expr {(($B + $K2) * $b2 - $qb) / $B}]
        # p1: the switched plates join both nodes with the charge they carried in p2
        set node2 [expr {$qb - $A * $w1 - $Ct * $w2}]
        set v2 [expr {(($B + $Cs + $A + $K2 + $Ct) * $a2 - $node2) / ($B + $Cs)}]
        set node1 [expr {$qd - $E * $w2}]
        # with untracked set, C takes the output without OTA2's p1 noise
        set taken [expr {$v2 - $untracked * $a2 * ($B + $Cs + $A + $K2 + $Ct) / ($B + $Cs)}]
        set qd [expr {$node1 - ($C + $E + $K1) * $a1 + $C * $taken}]
        set qb [expr {($B + $K2) * $a2 - $B * $v2}]
        lappend out $v2
    }
    return $out
}

# An F-form section of the Q 0.68 poles: Cs across the second integrator and no E
set f_form [dict create cell biquad3 caps {D 72 C 20 K1 17 B 117 A 17 K2 1 Cs 22}]

# 16384 periods hold about 900 bins in the band, so the band variance is known to about 5%
foreach {name index held} {
    e-ota2 2 {0.0 0.0 1e-8 1e-8}
    e-ota1 2 {1e-8 1e-8 0.0 0.0}
    f-ota2 f {0.0 0.0 1e-8 1e-8}
    f-ota1 f {1e-8 1e-8 0.0 0.0}
    core-ota2 3 {0.0 0.0 1e-8 1e-8}
} {
    test noise-fold-time-$name "one section's output noise stepped in time, $name" -body {
        expr {srand(7)}
        set section [expr {$index eq "f" ? $f_form : [lindex $sections $index]}]
        lassign $held a1 b1 a2 b2
        set result [fold::section_estimate $spec $section [list [ota $a1 $b1] [ota $a2 $b2]] 0.0]
        set expected [expr {hypot([dict get $result ota1 white_uv], [dict get $result ota2 white_uv])}]
        set samples [lrange [step_section [dict get $section caps] 16896 $held] 512 end]
        set got [expr {1e6 * sqrt([check::band_variance $samples [dict get $spec fs_hz] 300.0 3400.0])}]
        list [near $got $expected 0.1] [format %.0f $expected] [format %.0f $got]
    } -match glob -result {1 *}
}

# A first integrator that follows none of OTA2's output noise: the residual through C is
# the whole output sample o = a2/beta, so C adds none of it to the first node
test noise-fold-residual {residual through C, against the charge equations stepped in time} -body {
    expr {srand(11)}
    set section [lindex $sections 2]
    set caps [dict get $section caps]
    set held 1e-8
    set beta [expr {double([dict get $caps B]) / ([dict get $caps B] + [dict get $caps A] + [dict get $caps K2])}]
    set ota2 [dict merge [ota $held 0.0] [dict create residual_c [expr {$held / $beta / $beta}] \
        residual_c_cross [expr {$held / $beta}]]]
    set result [fold::section_estimate $spec $section [list [ota 0.0 0.0] $ota2] 0.0]
    set plain [fold::section_estimate $spec $section [list [ota 0.0 0.0] [ota $held 0.0]] 0.0]
    set samples [lrange [step_section $caps 16896 [list 0.0 0.0 $held 0.0] 1] 512 end]
    set got [expr {1e6 * sqrt([check::band_variance $samples [dict get $spec fs_hz] 300.0 3400.0])}]
    set expected [dict get $result ota2 white_uv]
    list [near $got $expected 0.1] [expr {$expected < 0.8 * [dict get $plain ota2 white_uv]}]
} -result {1 1}

test noise-fold-flicker {slow noise held in both phases adds as one voltage} -body {
    # an OTA2 offset leaves an E-form section's output unmoved, because the first
    # integrator holds C V2 = E V2, so its flicker gain falls toward DC
    set section [lindex $sections 2]
    set flicker [lmap point $points { expr {1e-12 / [lindex $point 0]} }]
    set result [fold::section_estimate $spec $section [list [ota 0.0 0.0] [ota 0.0 0.0 $flicker]] $ginv]
    set gains [lindex [fold::cascade_gains [list $section] $ginv [synth::frequency_points {1.0 300.0} 56000.0]] 0]
    set squared [fold::squared_gains [synth::frequency_points {1.0 300.0} 56000.0] $gains 56000.0]
    list [expr {[dict get $result ota2 flicker_uv] > 0.0}] [expr {[lindex $squared 0 7] < 1e-3 * [lindex $squared 1 7]}]
} -result {1 1}

foreach {name change pattern} {
    pairs      {set otas [lrange $otas 1 end]}                      {*3 OTA pairs for 4 sections*}
    key        {lset otas 0 0 [dict remove [lindex $otas 0 0] held_p2]} {*biquad1.ota1: no held_p2*}
    negative   {lset otas 1 1 [dict replace [lindex $otas 1 1] held_p1 -1e-9]} {*biquad2.ota2: held_p1*out of range*}
    beta       {lset otas 1 0 [dict replace [lindex $otas 1 0] beta_p2 1.5]} {*biquad2.ota1: beta_p2*out of range*}
    flicker    {lset otas 3 1 [dict replace [lindex $otas 3 1] flicker {1e-15 2e-15}]} {*biquad_ppf.ota2: 2 flicker values*}
    text       {lset otas 2 0 [dict replace [lindex $otas 2 0] held_p1 nan]} {*biquad3.ota1: held_p1 'nan'*}
} {
    test noise-fold-garbled-$name "a garbled OTA input fails: $name" -body {
        set otas [lrepeat [llength $sections] [list [ota 0.0 0.0] [ota 0.0 0.0]]]
        eval $change
        set failed [catch {fold::estimate $spec $sections $otas $temperature $unit $ginv} message]
        list $failed [string match $pattern $message]
    } -result {1 1}
}

# LOADS

test noise-loads-1 {both phases of every OTA from a load table} -body {
    set loads [noise::read_loads [file join $cases noise_loads_e.csv]]
    list [dict size $loads] [format %.4f [dict get $loads biquad3.ota2 p1 beta]] \
        [format %.4f [dict get $loads biquad3.ota1 p2 beta]] [dict get $loads biquad3.ota2 p2 load_pf]
} -result {8 0.8667 1.0000 4.907}

foreach {name file pattern} {
    no-p2   loads_no_p2.csv   {*no p2 row for biquad1.ota2*}
    twice   loads_twice.csv   {*two p1 rows for biquad1.ota1*}
    text    loads_text.csv    {*bad row*}
} {
    test noise-loads-$name "a garbled load table fails: $name" -body {
        set failed [catch {noise::read_loads [file join $cases $file]} message]
        list $failed [string match $pattern $message]
    } -result {1 1}
}

# MISSING AND GARBLED OUTPUT

test noise-garbled-1 {a missing .noise output fails} -body {
    catch {noise::read_raw [file join $cases noise_missing_raw.txt]} message
    string match "*no simulation output*" $message
} -result 1

foreach {name file pattern} {
    truncated   noise_truncated_raw.txt  {*values where 3 points of 5 variables need 18*}
    text        noise_text_raw.txt       {*'nan' is not a number*}
    no-flicker  noise_no_flicker_raw.txt {*no flicker sources*}
} {
    test noise-garbled-$name "a garbled .noise output fails: $name" -body {
        set failed [catch {noise::input_spectra [noise::read_raw [file join $cases $file]]} message]
        list $failed [string match $pattern $message]
    } -result {1 1}
}

test noise-garbled-environment {outside a signoff command bench the command fails, exit 1} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set failed [catch {exec [info nameofexecutable] [file join $root benches noise.tcl]} message options]
    array set ::env $saved
    list $failed [lindex [dict get $options -errorcode] 2] [string match "*SIGNOFF_HEADER is not set*" $message]
} -result {1 1 1}

test noise-garbled-simulation {a simulation that fails makes the command fail} -body {
    set dir [file join [::tcltest::temporaryDirectory] noise_[pid]]
    file mkdir $dir
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [file join $dir no_header.spice] SIGNOFF_NETLIST [file join $dir no_cells.spice] \
        SIGNOFF_DIR $dir SIGNOFF_TEMP 27 SIGNOFF_CAP typ]
    set failed [catch {exec [info nameofexecutable] [file join $root benches noise.tcl]} message options]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    file delete -force $dir
    list $failed [lindex [dict get $options -errorcode] 2] [string match "*ngspice failed*" $message]
} -result {1 1 1}

cleanupTests
