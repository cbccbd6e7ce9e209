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
    noise-negative    synth_noise_negative.spec     {'noise_max_uv' must be positive}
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

# F form: E = 0 and Cs = 0.1 with the same a, c, k1, k2 give
# H = -0.01 (1 + 1/z)^2 / (1.1 - 1.9/z + 1/z^2), so r^2 = 1/1.1 and 2 r cos(theta) = 1.9/1.1
test synth-biquad-f {F-type plain section coefficients, hand-worked} -body {
    set coef [synth::section_coefficients {D 1 C 0.4 K1 0.08 B 1 A 0.5 K2 0.01 Cs 0.1} 0.0]
    lassign [synth::denominator_poles [dict get $coef den]] radius theta
    set values [concat [dict get $coef den] [dict get $coef num]]
    concat [lmap value $values expected {1.1 -1.9 1.0 -0.01 -0.02 -0.01} { near $value $expected 1e-12 }] \
        [near [expr {$radius * $radius}] [expr {1.0 / 1.1}] 1e-12] [near [expr {2.0 * $radius * cos($theta)}] [expr {1.9 / 1.1}] 1e-12]
} -result {1 1 1 1 1 1 1 1}

test synth-biquad-f-ratios {F-form ratios (sensitivity 1) have Cs and no Ct or E, and give back their pole} -body {
    set ratios [synth::section_ratios 0.9189 0.0773 0.0088 0.2161 1.0]
    lassign [synth::denominator_poles [dict get [synth::section_coefficients $ratios 0.0 0] den]] radius theta
    list [lsort [dict keys $ratios]] [near $radius 0.9189 1e-12] [near $theta 0.0773 1e-12] \
        [near [dict get $ratios Cs] [expr {1.0 / (0.9189 * 0.9189) - 1.0}] 1e-12]
} -result {{A B C Cs D K1 K2} 1 1 1}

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

test synth-core-loss-f "an F-type plain section has Cs and keeps its whole charge, unless it is flagged the core" -body {
    set plain_f {D 1.0 C 1.0 K1 1.0 B 1.0 A 1.0 K2 0.1 Cs 0.2}
    set synth::core_loss 0.0
    set clean [dict get [synth::section_coefficients $plain_f 0.0] den]
    set synth::core_loss 0.01
    set auto [dict get [synth::section_coefficients $plain_f 0.0] den]
    set plain [dict get [synth::section_coefficients $plain_f 0.0 0] den]
    set flagged [dict get [synth::section_coefficients $plain_f 0.0 1] den]
    set synth::core_loss 0.0
    list [expr {$auto eq $clean}] [expr {$plain eq $clean}] [format %.6f [expr {[lindex $flagged 1] - [lindex $clean 1]}]]
} -result {1 1 -0.019900}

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

# OTA noise model and fold paths

set model [synth::read_ota_model [file join $root design ota_noise.txt]]

test synth-model-1 {held variance is exp(c0) at beta 1 and 1 pF, and beta and load are held in the fitted range} -body {
    list [near [synth::held_variance $model 1.0 1.0] [expr {exp([dict get $model held_c0])}] 1e-20] \
        [expr {[synth::held_variance $model 0.05 3.0] == [synth::held_variance $model 0.2 3.0]}] \
        [expr {[synth::held_variance $model 0.5 0.0] == [synth::held_variance $model 0.5 1.0]}] \
        [expr {[synth::held_variance $model 0.3 2.0] < [synth::held_variance $model 0.9 2.0]}]
} -result {1 1 1 1}

test synth-model-2 {flicker density follows its power law from 1 kHz} -body {
    set ratio [expr {[synth::flicker_density $model 100.0] / [synth::flicker_density $model 1000.0]}]
    near $ratio [expr {pow(10.0, [dict get $model flicker_slope])}] 1e-9
} -result 1

foreach {name edit message} {
    missing-key {held_c3} {missing key 'held_c3'}
    text-value  {flicker_1k} {'flicker_1k' must be a finite number}
    corner      {corner} {fitted at tt}
} {
    test synth-model-garbled-$name "a garbled OTA noise model fails: $name" -body {
        set fd [open [file join $root design ota_noise.txt]]
        set lines [split [read $fd] \n]
        close $fd
        set out {}
        foreach line $lines {
            if {[string match "$edit =*" $line]} {
                switch -- $name {
                    missing-key { continue }
                    text-value  { set line "$edit = loud" }
                    corner      { set line "corner = tt" }
                }
            }
            lappend out $line
        }
        set dir [scratch]
        set path [file join $dir ota_noise.txt]
        set fd [open $path w]
        puts $fd [join $out \n]
        close $fd
        set failed [catch {synth::read_ota_model $path} result]
        file delete -force $dir
        list $failed [string match "*$message*" $result]
    } -result {1 1}
}

test synth-model-missing {a missing OTA noise model fails} -body {
    catch {synth::read_ota_model [file join $cases synth_no_such_model.txt]} message
    string match "*cannot read the OTA noise model*" $message
} -result 1

# E form leaves C, E and K1 on the first summing node and lets the output of the second
# OTA be sampled by C and E; F form leaves C and K1, and Cs takes E's place.
test synth-paths-1 {summing-node and output paths of each OTA in E and F form} -body {
    set e [synth::ota_paths {D 72 C 83 E 77 K1 17 B 117 A 17 K2 1}]
    set f [synth::ota_paths {D 72 C 10 K1 17 B 117 A 17 K2 1 Cs 20}]
    list [dict get $e ota1] [dict get $e ota2] [dict get $f ota1] [dict get $f ota2]
} -result {{{p1 177 1} {p2 17 2}} {{p1 17 2} {p1 83 1} {p2 77 1} {p1 0 2} {p2 0 2} {p1 1 out}} {{p1 27 1} {p2 17 2}} {{p1 37 2} {p1 10 1} {p2 0 1} {p1 20 2} {p2 0 2} {p1 1 out}}}

# CAPACITOR SEARCH

# the built set: smallest within the noise budget, the quietest when none is

proc fake {total noise} { dict create total $total noise_uv $noise }

test synth-choose-1 {the smallest set within the noise budget is built, in either order of the trade} -body {
    set spec_360 [dict create noise_max_uv 360.0]
    set trade [list [fake 900 400.0] [fake 1200 350.0] [fake 1500 340.0] [fake 1100 359.0]]
    list [dict get [synth::choose $spec_360 $trade] total] [dict get [synth::choose $spec_360 [lreverse $trade]] total]
} -result {1100 1100}

test synth-choose-2 {with no set within the budget the quietest is built, in either order of the trade} -body {
    set spec_360 [dict create noise_max_uv 360.0]
    set trade [list [fake 900 743.8] [fake 1907 623.0] [fake 1494 639.0]]
    list [dict get [synth::choose $spec_360 $trade] total] [dict get [synth::choose $spec_360 [lreverse $trade]] total]
} -result {1907 1907}

# rounding

# K1 is the smallest, so at m = 2 the others are 2 x/0.14: D 14.29, C 11.86, E 5.14.
# Floor or ceiling in place of rounding moves C or D and E.
test synth-round-1 {group rounded with its smallest capacitor at m units} -body {
    synth::round_group {D 1.0 C 0.83 E 0.36 K1 0.14} 1 2
} -result {D 14 C 12 E 5 K1 2}

# the choice between forms: the weighted search takes the quieter F picks when units cost
# nothing and the smaller E picks when they cost much, whatever the order of a level

set ginv [expr {pow(10, -[dict get $spec ota_gain_db] / 20.0)}]
set pairs [synth::pole_pairs $spec]
set ordered [lmap index [dict get [lindex $ranking 0] order] { lindex $pairs $index }]
set scaled_e [synth::scale_sections $spec $ordered 3]
set scaled_f [synth::scale_sections $spec $ordered 3 1.0 1.0]
set ideal_cascade [synth::analyze $spec [synth::ideal_cascade $scaled_e] 0.0]
set prepared [synth::prepare $spec [dict create E $scaled_e F $scaled_f] 3 \
    [synth::core_candidates $spec [lindex $scaled_e 3] P $ginv] $ideal_cascade $ginv $model]

# Each level holds the pick of its slot from the cheapest all-E set and from the cheapest
# all-F set on the same core, each with its own gain, at 100 units and 2e-8 V^2 (E) against
# 120 units and 1e-8 V^2 (F).
proc two_pick_levels {prepared spec ginv reversed} {
    set all_e [lindex [synth::weighted_sets $spec $prepared $ginv 1e-11 6 {0 E 1 E 2 E}] 0 3]
    set one_core [dict replace $prepared options [list [lrange [lindex $all_e 0] 0 2]]]
    set all_f [lindex [synth::weighted_sets $spec $one_core $ginv 1e-11 6 {0 F 1 F 2 F}] 0 3]
    set levels {}
    foreach slot [dict get $prepared slots] {
        set e [lindex $all_e [expr {$slot + 1}]]
        set f [lindex $all_f [expr {$slot + 1}]]
        set picks [list [lreplace $e 0 1 100 2e-8] [lreplace $f 0 1 120 1e-8]]
        lappend levels [expr {$reversed ? [lreverse $picks] : $picks}]
    }
    dict replace $one_core levels $levels
}

test synth-forms-choice {F picks when units are free, E picks when units are dear, in either order} -body {
    set out {}
    foreach reversed {0 1} {
        set fake [two_pick_levels $prepared $spec $ginv $reversed]
        foreach weight {0.0 1e-6} {
            set best [lindex [synth::weighted_sets $spec $fake $ginv $weight] 0]
            lappend out [join [lmap pick [lrange [lindex $best 3] 1 end] { lindex $pick 4 }] ""]
        }
    }
    set out
} -result {FFF EEE FFF EEE}

# rounded design

set design_dir [scratch]
set run_failed [catch {synth::run $spec_path $design_dir $design_dir} result]

test synth-design-1 {the specification yields a design that holds every budget} -body {
    if {$run_failed} { return "failed: $result" }
    return ok
} -result ok

test synth-budgets-1 {the built set holds every budget, the noise one or else as the quietest of the trade} -body {
    if {$run_failed} { return "no design: $result" }
    set ppf [dict get $result ppf]
    set analysis [dict get $ppf analysis]
    set peaks [concat {*}[dict get $analysis node_peaks]]
    set gain_error [expr {abs([dict get $analysis gain_db] - [dict get $result ideal gain_db])}]
    list [expr {[dict get $analysis ripple_db] <= [dict get $spec ripple_max_db]}] \
        [expr {$gain_error <= [dict get $spec gain_tolerance_db]}] \
        [expr {[dict get $analysis loss_stop_db] >= [dict get $spec loss_min_db]}] \
        [expr {[dict get $ppf noise_uv] <= [dict get $spec noise_max_uv] ||
               [dict get $ppf noise_uv] == [tcl::mathfunc::min {*}[lmap d [dict get $result trade] { dict get $d noise_uv }]]}] \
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

test synth-search-1 {along the trade more units never buy more noise, and the built set is on it} -body {
    if {$run_failed} { return "no design: $result" }
    set rows [lsort -integer -index 0 [lmap design [dict get $result trade] {
        list [dict get $design total] [dict get $design noise_uv]
    }]]
    set rising 1
    foreach row [lrange $rows 1 end] previous [lrange $rows 0 end-1] {
        if {[lindex $row 1] > [lindex $previous 1] + 1e-9} { set rising 0 }
    }
    list $rising [expr {[llength $rows] >= 3}] \
        [expr {[list [dict get $result ppf total] [dict get $result ppf noise_uv]] in $rows}]
} -result {1 1 1}

test synth-forms-1 {every plain section of the built set has the netlist of its form, and the core none of them} -body {
    if {$run_failed} { return "no design: $result" }
    set out {}
    foreach section [dict get $result ppf sections] {
        set caps [dict get $section caps]
        lappend out [list [dict get $section form] [dict exists $caps E] [dict exists $caps Cs] [dict exists $caps Ct]]
    }
    lsort -unique $out
} -result {{F 0 1 0} {P 0 1 1}}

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
    set held [lsort -unique [lmap row $out { if {[lindex $row 1] eq "none"} continue; lrange $row 1 end }]]
    set built [lsearch -exact -index 0 $out P]
    list [lsort -unique [lmap row $out { lindex $row 0 }]] $held \
        [expr {"P none" ni $out || [llength [lsearch -all -exact $out "P none"]] < [llength [lsearch -all -index 0 $out P]]}]
} -result {{E F P} {{1 1 1}} 1}

# REPORT

test synth-report-1 {report gives the trade of units against noise, the three core kinds, E against F for each plain section and the noise sources} -body {
    if {$run_failed} { return "no design: $result" }
    set fd [open [file join $design_dir report.txt]]
    set text [read $fd]
    close $fd
    regexp {E AGAINST F FOR EACH PLAIN SECTION\n(.*?)\n\n} $text -> forms
    list [regexp {UNITS AGAINST NOISE AT FAST_HOT} $text] [regexp {E \(damping E\) +1\.00 +(\d+ +[0-9.]+|none)} $text] \
        [regexp {F \(damping Cs\) +1\.00 +\d+ +[0-9.]+} $text] [regexp {positive feedback +2\.50 +\d+ +[0-9.]+} $text] \
        [llength [regexp -all -inline -line {^biquad[123] +[EF] +} $forms]] \
        [regexp {From design/ota_noise.txt} $text] [regexp {From (synth::fold_estimate|fold::estimate),} $text]
} -result {1 1 1 1 6 1 1}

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

# section netlists against the table

source [file join $root design section_forms.tcl]

test synth-netlist-forms-1 {the committed section netlists have the forms of the committed table} -body {
    section_forms::mismatches [file join $root design captable.csv] [file join $root spice]
} -result {}

test synth-netlist-forms-2 {an E-type netlist against an F-type table fails on both sides} -body {
    set dir [scratch]
    foreach file [glob -directory [file join $root spice] biquad*.spice] { file copy $file $dir }
    file copy -force [file join $cases synth_biquad1_e.spice] [file join $dir biquad1.spice]
    set problems [section_forms::mismatches [file join $root design captable.csv] $dir]
    file delete -force $dir
    set problems
} -result {{biquad1: the table has cs and the netlist no biquad1_cs bank} {biquad1: the table has cs and the netlist no xcssw switch set} {biquad1: the netlist has e and the table does not}}

test synth-netlist-forms-3 {a missing section netlist fails} -body {
    set dir [scratch]
    set failed [catch {section_forms::mismatches [file join $root design captable.csv] $dir} message]
    file delete -force $dir
    list $failed [string match "*cannot read section netlist*" $message]
} -result {1 1}

file delete -force $design_dir

cleanupTests
