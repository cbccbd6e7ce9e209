package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design synth.tcl]
set spec_path [file join $root design jorvaf.spec]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc scratch {} {
    set dir [file join [::tcltest::temporaryDirectory] synth_[pid]_[clock clicks]]
    file mkdir $dir
    return $dir
}

# STAGES

test synth-stages-1 {every stage file opens with one sentence, and the procs that other scripts call exist} -body {
    set openings {}
    foreach stage {spec sections noise search report} {
        set fd [open [file join $root design synth $stage.tcl]]
        set first [gets $fd]
        close $fd
        lappend openings [regexp {^# [A-Z][^.]*\.$} $first]
    }
    set missing {}
    foreach name {read_spec read_captable csv_rows section_coefficients denominator_poles cap unit_farad
                  noise_points charge_gains band_integral switched_units} {
        if {[info procs ::synth::$name] eq ""} { lappend missing $name }
    }
    list [lsort -unique $openings] $missing [info exists synth::core_loss]
} -result {1 {} 1}

# SPECIFICATION

# garbled files

foreach {name file message} {
    missing-key       synth_missing_key.spec        {missing key 'fstop_hz'}
    text-number       synth_text_number.spec        {'ripple_db' must be a finite number, got 'half'}
    fpass-above-fstop synth_fpass_above_fstop.spec  {passband edge 5200.0 Hz must lie below the stopband edge}
    fstop-nyquist     synth_fstop_above_nyquist.spec {must lie below half the clock}
    negative-ripple   synth_negative_ripple.spec    {'ripple_db' must be positive}
    order-too-high    synth_order_too_high.spec     {needs order 14, above the maximum}
    duplicate-key     synth_duplicate_key.spec      {'fs_hz' is given twice}
    cells-short       synth_cells_short.spec        {needs order 8, but 3 section cells are listed}
    odd-order         synth_odd_order.spec          {needs odd order 7, which biquads cannot build}
    atten-huge        synth_atten_huge.spec         {'atten_db' = 4000.0 dB is too large to compute with}
    ripple-tiny       synth_ripple_tiny.spec        {'ripple_db' = 1e-20 dB is too small to compute with}
    fs-infinite       synth_fs_infinite.spec        {'fs_hz' must be a finite number, got '1e999'}
    charge-loss-large synth_charge_loss_large.spec  {core charge loss 0.5 is not a small fraction}
    charge-loss-negative synth_charge_loss_negative.spec {'core_charge_loss' must not be negative}
} {
    test synth-garbled-$name "garbled specification fails: $name, writing nothing" -body {
        set dir [scratch]
        set failed [catch {exec [info nameofexecutable] [file join $root design synth.tcl] \
            -spec [file join $cases $file] -design $dir -spice $dir} output]
        set files [glob -nocomplain -directory $dir *]
        file delete -force $dir
        list $failed [string match "*$message*" $output] [llength $files]
    } -result {1 1 0}
}

test synth-garbled-missing-file {a missing specification fails} -body {
    catch {synth::read_spec [file join $cases synth_no_such_file.spec]} message
    string match "*cannot read specification*" $message
} -result 1

# POLES AND SECTIONS

# known bilinear answer

# Second-order Butterworth low-pass at fc/fs = 0.1 (Q = 0.7071), from R. Bristow-Johnson,
# "Cookbook formulae for audio EQ biquad filter coefficients", LPF: a1 = -1.1430,
# a2 = 0.4128, so the pole pair has r^2 = a2 and 2 r cos(theta) = -a1. Without the
# prewarp a1 would read -1.1683.
test synth-bilinear-1 {analog pole off the imaginary axis through the prewarped bilinear transform} -body {
    set fs 48000.0
    set w0 [synth::prewarp [expr {0.1 * $fs}] $fs]
    set q [expr {1.0 / sqrt(2.0)}]
    set sigma [expr {-$w0 / (2.0 * $q)}]
    set omega [expr {$w0 * sqrt(1.0 - 1.0 / (4.0 * $q * $q))}]
    lassign [synth::bilinear_pole $sigma $omega $fs] radius theta
    list [near [expr {$radius * $radius}] 0.4128 5e-5] [near [expr {2.0 * $radius * cos($theta)}] 1.1430 5e-5] \
        [near $theta [expr {acos(1.1430 / (2.0 * sqrt(0.4128)))}] 1e-4]
} -result {1 1 1}

test synth-bilinear-2 {pole pairs match the table of the architecture, Filter} -body {
    set pairs [synth::pole_pairs [synth::read_spec $spec_path]]
    set out {}
    foreach pair $pairs expected {{11.53 3462 0.9839} {3.466 2963 0.9544} {1.611 2061 0.9315} {0.677 1021 0.9189}} {
        lassign $expected q f0 radius
        lappend out [near [dict get $pair q] $q 0.005] [near [dict get $pair f0] $f0 1.0] \
            [near [dict get $pair radius] $radius 5e-5]
    }
    list [synth::chebyshev_order [synth::read_spec $spec_path]] [lsort -unique $out]
} -result {8 1}

test synth-bilinear-3 {the pole radius of an analog pole on the unit circle maps to 1} -body {
    lassign [synth::bilinear_pole 0.0 [expr {2.0 * acos(-1.0) * 1000.0}] 56000.0] radius theta
    list [near $radius 1.0 1e-12] [near $theta [expr {2.0 * atan(acos(-1.0) * 1000.0 / 56000.0)}] 1e-12]
} -result {1 1}

# known biquad

# a = 0.5, c = 0.4, e = 0.2, k1 = 0.08, k2 = 0.01 give
# H = -0.01 (1 + 1/z)^2 / (1 - 1.8/z + 0.9/z^2)
test synth-biquad-1 {plain section coefficients} -body {
    set coef [synth::section_coefficients {D 1 C 0.4 E 0.2 K1 0.08 B 1 A 0.5 K2 0.01} 0.0]
    set d0 [lindex [dict get $coef den] 0]
    set values [concat [lmap x [dict get $coef den] { expr {$x / $d0} }] [lmap x [dict get $coef num] { expr {$x / $d0} }]]
    lmap value $values expected {1 -1.8 0.9 -0.01 -0.02 -0.01} { near $value $expected 1e-12 }
} -result {1 1 1 1 1 1}

# s = 0.1, t = 0.05 with the same a, c, k1, k2 give
# H = -0.01 (1 + 1/z)^2 / (1.1 - 1.95/z + 1.05/z^2)
test synth-biquad-2 {core section coefficients with Cs and Ct} -body {
    set coef [synth::section_coefficients {D 1 C 0.4 K1 0.08 B 1 A 0.5 K2 0.01 Cs 0.1 Ct 0.05} 0.0]
    set values [concat [dict get $coef den] [dict get $coef num]]
    lmap value $values expected {1.1 -1.95 1.05 -0.01 -0.02 -0.01} { near $value $expected 1e-12 }
} -result {1 1 1 1 1 1}

test synth-biquad-3 {ratios solved for a pole come back to that pole, plain and core} -body {
    set out {}
    foreach sensitivity {0 1.0 2.5} {
        set ratios [synth::section_ratios 0.9839 0.3834 0.03 0.4 $sensitivity]
        lassign [synth::denominator_poles [dict get [synth::section_coefficients $ratios 0.0] den]] radius theta
        lappend out [near $radius 0.9839 1e-12] [near $theta 0.3834 1e-12]
        if {$sensitivity > 0} {
            set s [dict get $ratios Cs]
            set t [synth::cap $ratios Ct]
            lappend out [near [expr {$s / ($s - $t)}] $sensitivity 1e-9]
        }
    }
    lsort -unique $out
} -result 1

test synth-biquad-4 {finite OTA gain pulls the core radius inwards} -body {
    set ratios [synth::section_ratios 0.9839 0.3834 0.03 0.4 1.0]
    lassign [synth::denominator_poles [dict get [synth::section_coefficients $ratios [expr {pow(10, -75 / 20.0)}]] den]] radius
    expr {$radius < 0.9839 && $radius > 0.9830}
} -result 1

# core charge loss
# Only a set with Cs (the core) loses charge, and on C, K1 and A alone: the product A C of the
# middle denominator term falls by the square of what is kept.
test synth-core-loss "the core's charge loss scales C, K1 and A of a set with Cs only" -body {
    set core {D 1.0 C 1.0 K1 1.0 B 1.0 A 1.0 K2 0.1 Cs 0.2 Ct 0.1}
    set plain {D 1.0 C 1.0 E 0.1 K1 1.0 B 1.0 A 1.0 K2 0.1}
    set synth::core_loss 0.0
    set core_den [dict get [synth::section_coefficients $core 0.0] den]
    set plain_den [dict get [synth::section_coefficients $plain 0.0] den]
    set synth::core_loss 0.01
    set core_lossy [dict get [synth::section_coefficients $core 0.0] den]
    set plain_lossy [dict get [synth::section_coefficients $plain 0.0] den]
    set core_num [dict get [synth::section_coefficients $core 0.0] num]
    set synth::core_loss 0.0
    list [format %.6f [expr {[lindex $core_lossy 1] - [lindex $core_den 1]}]] \
        [expr {$plain_lossy eq $plain_den}] [format %.4f [lindex $core_num 1]]
} -result {-0.019900 1 -0.7801}

# NOISE

# noise against order

set spec [synth::read_spec $spec_path]
set ranking [synth::rank_orders $spec [synth::pole_pairs $spec]]

proc find_order {ranking qs} {
    foreach result $ranking {
        if {[lmap q [dict get $result qs] { format %.2f $q }] eq $qs} { return $result }
    }
    return {}
}

test synth-order-1 {every one of the 24 orders is ranked} -body {
    llength $ranking
} -result 24

test synth-order-2 {the quietest order is Q 1.61, 3.47, 0.68, 11.53} -body {
    lmap q [dict get [lindex $ranking 0] qs] { format %.2f $q }
} -result {1.61 3.47 0.68 11.53}

test synth-order-3 {rising Q is noisier, with the in-band gains of the architecture} -body {
    set rising [find_order $ranking {0.68 1.61 3.47 11.53}]
    set chosen [lindex $ranking 0]
    set gains [concat [dict get $rising gains] [dict get $chosen gains]]
    list [expr {[dict get $rising noise_fast_hot] > 1.5 * [dict get $chosen noise_fast_hot]}] \
        [lmap g $gains expected {5.3 7.6 3.1 1.7 1.8 3.1} { near $g $expected 0.06 }]
} -result {1 {1 1 1 1 1 1}}

# CAPACITOR SEARCH

# rounding

# K1 is the smallest, so at m = 2 the others are 2 x/0.14: D 14.29, C 11.86, E 5.14.
# Floor or ceiling in place of rounding moves C or D and E.
test synth-round-1 {group rounded with its smallest capacitor at m units} -body {
    synth::round_group {D 1.0 C 0.83 E 0.36 K1 0.14} 1 2
} -result {D 14 C 12 E 5 K1 2}

# rounded design

set design_dir [scratch]
set run_failed [catch {synth::run $spec_path $design_dir $design_dir} result]

test synth-design-1 {the specification yields a design that holds every budget} -body {
    if {$run_failed} { return "failed: $result" }
    return ok
} -result ok

test synth-budgets-1 {the built set holds every budget of the specification} -body {
    if {$run_failed} { return "no design: $result" }
    set ppf [dict get $result ppf]
    set analysis [dict get $ppf analysis]
    set peaks [concat {*}[dict get $analysis node_peaks]]
    set gain_error [expr {abs([dict get $analysis gain_db] - [dict get $result ideal gain_db])}]
    list [expr {[dict get $analysis ripple_db] <= [dict get $spec ripple_max_db]}] \
        [expr {$gain_error <= [dict get $spec gain_tolerance_db]}] \
        [expr {[dict get $analysis loss_stop_db] >= [dict get $spec loss_min_db]}] \
        [expr {[dict get $ppf noise_fast_hot] <= [dict get $spec ktc_max_uv]}] \
        [expr {[dict get $ppf total] <= [dict get $spec units_max]}] \
        [expr {[dict get $ppf core_total] <= [dict get $spec core_units_max]}] \
        [expr {[dict get $ppf largest_load] <= [dict get $spec load_max_pf]}] \
        [expr {[dict get $ppf integrating_pf] <= [dict get $spec integrating_max_pf]}] \
        [expr {[tcl::mathfunc::max {*}$peaks] <= [dict get $spec node_peak_max]}]
} -result {1 1 1 1 1 1 1 1 1}

test synth-core-1 {rounded core inside its radius and angle windows, with Cs, Ct and S in range} -body {
    if {$run_failed} { return "no design: $result" }
    set ppf [dict get $result ppf]
    set counts [dict get $ppf core_counts]
    lassign [synth::shifted_target [lindex [dict get $result scaled] end] [dict get $ppf sensitivity] \
        [expr {pow(10, -[dict get $spec ota_gain_db] / 20.0)}]] r_target theta_target
    set radius [expr {sqrt(double([dict get $counts B] + [dict get $counts Ct]) / ([dict get $counts B] + [dict get $counts Cs]))}]
    list [expr {abs($radius - $r_target) <= [dict get $spec core_radius_tolerance]}] \
        [expr {abs([dict get $ppf core_theta] / $theta_target - 1.0) <= [dict get $spec core_angle_tolerance]}] \
        [lsort [dict keys $counts]] \
        [expr {[dict get $ppf sensitivity] >= [dict get $spec core_s_min] && [dict get $ppf sensitivity] <= [dict get $spec core_s_max]}]
} -result {1 1 {A B C Cs Ct D K1 K2} 1}

test synth-search-1 {a looser kT/C budget never needs more units, and the budget's own row is the built set} -body {
    if {$run_failed} { return "no design: $result" }
    set totals {}
    set own {}
    foreach row [dict get $result trade] {
        lassign $row share design
        if {![dict get $design ok]} continue
        lappend totals [dict get $design total]
        if {$share == [dict get $spec ktc_max_uv]} { set own [dict get $design total] }
    }
    list [expr {$totals eq [lsort -integer $totals]}] [expr {[llength $totals] >= 3}] \
        [expr {$own == [dict get $result ppf total]}]
} -result {1 1 1}

test synth-kinds-1 {the E, F and positive-feedback cores are compared at the built core's kT/C} -body {
    if {$run_failed} { return "no design: $result" }
    set share [dict get $result ppf core_noise]
    set out {}
    foreach row [dict get $result core_rows] {
        lassign $row kind sensitivity smallest floor
        if {$smallest eq ""} { lappend out "$kind none"; continue }
        lassign $smallest candidate noise
        set counts [lindex $candidate 1]
        lappend out [list $kind [expr {$noise <= $share + 1e-9}] \
            [expr {$kind eq "E" ? [dict exists $counts E] && ![dict exists $counts Cs] : [dict exists $counts Cs]}] \
            [expr {$floor <= [synth::spread $counts] + 1e-9}]]
    }
    list [lsort -unique [lmap row $out { lindex $row 0 }]] [lsort -unique [lmap row $out { lrange $row 1 end }]]
} -result {{E F P} {{1 1 1}}}

# REPORT

test synth-report-1 {report gives the kT/C trade, the three core kinds and the saving against the first cut} -body {
    if {$run_failed} { return "no design: $result" }
    set fd [open [file join $design_dir report.txt]]
    set text [read $fd]
    close $fd
    list [regexp {SMALLEST SET AGAINST THE KT/C SHARE} $text] [regexp {E \(damping E\) +1\.00 +\d+ +[0-9.]+} $text] \
        [regexp {F \(damping Cs\) +1\.00 +\d+ +[0-9.]+} $text] [regexp {positive feedback +2\.50 +\d+ +[0-9.]+} $text] \
        [regexp {At that kT/C the smallest\nset has \d+ units, \d+ fewer} $text]
} -result {1 1 1 1 1}

test synth-values-1 {the core's own gain at 1.75 kHz is that of its rounded counts} -body {
    if {$run_failed} { return "no design: $result" }
    set fd [open [file join $design_dir values.txt]]
    set text [read $fd]
    close $fd
    regexp -line {^ppf_gain_1k75_db = (\S+)$} $text -> written
    set counts [lindex [synth::read_captable [file join $design_dir captable.csv]] end]
    set point [lindex [synth::frequency_points 1750 [dict get $spec fs_hz]] 0]
    set gain [synth::db [synth::gain_at [list $counts] [expr {pow(10, -[dict get $spec ota_gain_db] / 20.0)}] $point]]
    list [dict get $counts cell] [near $written $gain 1e-4] [expr {$gain > 0.5 && $gain < 3.0}]
} -result {biquad_ppf 1 1}

test synth-banks-1 {every captable row becomes a bank of that many units} -body {
    if {$run_failed} { return "no design: $result" }
    set fd [open [file join $design_dir banks.spice]]
    set banks [read $fd]
    close $fd
    set fd [open [file join $design_dir captable.csv]]
    set rows [lrange [split [string trim [read $fd]] \n] 2 end]
    close $fd
    set bad {}
    foreach row $rows {
        lassign [split $row ,] - cell - capacitor units
        regexp "\\.subckt ${cell}_$capacitor top bot\n(.*?)\\.ends" $banks -> body
        if {[regexp -all {sky130_fd_pr__cap_mim_m3_1 w=5 l=5} $body] != $units} { lappend bad ${cell}_$capacitor }
    }
    set bad
} -result {}

file delete -force $design_dir

cleanupTests
