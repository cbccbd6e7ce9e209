# Rounds every section to integer unit counts and keeps the smallest set that holds every budget.

# CAPACITOR GROUPS

proc synth::group_of {name} {
    variable group_members
    dict for {group members} $group_members {
        if {$name in $members} { return $group }
    }
    fail "capacitor '$name' belongs to no group"
}

proc synth::group_ratios {ratios group} {
    variable group_members
    set out {}
    foreach name [dict get $group_members $group] {
        if {[dict exists $ratios $name] && [dict get $ratios $name] > 0} {
            dict set out $name [dict get $ratios $name]
        }
    }
    return $out
}

# Smallest capacitor of the group at m units, the rest rounded
proc synth::round_group {ratios group multiplier} {
    set members [group_ratios $ratios $group]
    set smallest [tcl::mathfunc::min {*}[dict values $members]]
    set counts {}
    dict for {name value} $members {
        dict set counts $name [expr {max(1, int(round($multiplier * $value / $smallest)))}]
    }
    return $counts
}

# Capacitors in units at m = 1 without rounding, for the noise estimate
proc synth::unit_group {ratios group} {
    set members [group_ratios $ratios $group]
    set smallest [tcl::mathfunc::min {*}[dict values $members]]
    dict map {name value} $members { expr {$value / $smallest} }
}

proc synth::sum_values {d} {
    set total 0
    foreach value [dict values $d] { set total [expr {$total + $value}] }
    return $total
}

proc synth::spread {counts} {
    set values [lmap v [dict values $counts] { if {$v > 0} { set v } else continue }]
    expr {double([tcl::mathfunc::max {*}$values]) / [tcl::mathfunc::min {*}$values]}
}

# CORE SEARCH

# Pole target moved against the shift that finite-gain OTAs give the ideal ratios
proc synth::shifted_target {section sensitivity ginv} {
    set radius [dict get $section radius]
    set theta [dict get $section theta]
    set ratios [section_ratios $radius $theta [dict get $section gain] [dict get $section scale] $sensitivity]
    set caps [dict map {name value} $ratios { expr {100.0 * $value} }]
    lassign [denominator_poles [dict get [section_coefficients $caps $ginv] den]] r_real theta_real
    list [expr {2.0 * $radius - $r_real}] [expr {2.0 * $theta - $theta_real}]
}

# Joint integer search for the core of one kind: E (damping E into the first integrator),
# F (damping Cs around the second) or P (Cs and Ct, positive feedback). The radius comes
# from B, Cs and Ct (P and F) or from A E / D B (E), the angle from A C / D B, and the
# zeros from A K1 = 4 K2 D.
proc synth::core_candidates {spec section kind ginv} {
    dict with spec {}
    set b_max [b_max $spec]
    set gain [dict get $section gain]
    set scale [dict get $section scale]
    if {$kind ni {E F P}} { fail "unknown core kind '$kind'" }
    if {$kind eq "E"} {
        return [e_candidates $spec $section $ginv $b_max]
    }
    set candidates {}

    set targets {}
    for {set B 8} {$B <= $b_max} {incr B} {
        for {set Cs 1} {$Cs <= $B / 4} {incr Cs} {
            if {$kind eq "F"} {
                set cts {0}
            } else {
                set cts {}
                for {set Ct 1} {$Ct < $Cs} {incr Ct} {
                    set sensitivity [expr {double($Cs) / ($Cs - $Ct)}]
                    if {$sensitivity >= $core_s_min - 1e-9 && $sensitivity <= $core_s_max + 1e-9} {
                        lappend cts $Ct
                    }
                }
            }
            foreach Ct $cts {
                set sensitivity [expr {double($Cs) / ($Cs - $Ct)}]
                set key [format %.2f $sensitivity]
                if {![dict exists $targets $key]} {
                    dict set targets $key [shifted_target $section $key $ginv]
                }
                lassign [dict get $targets $key] r_target theta_target
                set radius [expr {sqrt(double($B + $Ct) / ($B + $Cs))}]
                if {abs($radius - $r_target) > $core_radius_tolerance} continue
                set product [expr {2.0 * $B + $Cs + $Ct - 2.0 * $radius * cos($theta_target) * ($B + $Cs)}]
                set k2_ideal [expr {$gain * ($B + $Cs)}]
                set a_ideal [expr {$scale * $B}]
                foreach K2 [gain_counts $k2_ideal] {
                    set a_low [expr {max(1, int(ceil(0.9 * $a_ideal)))}]
                    set a_high [expr {int(floor(1.1 * $a_ideal))}]
                    for {set A $a_low} {$A <= $a_high} {incr A} {
                        for {set D 4} {$D <= $b_max} {incr D} {
                            set C [expr {int(round($product * $D / $A))}]
                            if {$C < 1} continue
                            set cosine [expr {(2.0 * $B + $Cs + $Ct - double($A) * $C / $D) / (2.0 * $radius * ($B + $Cs))}]
                            if {abs($cosine) >= 1.0} continue
                            set theta [expr {acos($cosine)}]
                            if {abs($theta / $theta_target - 1.0) > $core_angle_tolerance} continue
                            set K1 [expr {max(1, int(round(4.0 * $K2 * $D / double($A))))}]
                            set counts [dict create D $D C $C K1 $K1 B $B A $A K2 $K2 Cs $Cs]
                            if {$Ct > 0} { dict set counts Ct $Ct }
                            set total [sum_values $counts]
                            if {$total > $core_units_max} continue
                            lappend candidates [list $total $counts $sensitivity $radius $theta $r_target $theta_target]
                        }
                    }
                }
            }
        }
    }
    lsort -integer -index 0 $candidates
}

# K2 a unit either side of its ideal, within 25% of it, since the plain sections take up
# the core's gain error and a larger one lifts their node peaks
proc synth::gain_counts {ideal} {
    set counts {}
    foreach count [lsort -unique [list [expr {max(1, int(floor($ideal)))}] [expr {max(1, int(ceil($ideal)))}]]] {
        if {abs($count / $ideal - 1.0) <= 0.25} { lappend counts $count }
    }
    return $counts
}

proc synth::e_candidates {spec section ginv b_max} {
    dict with spec {}
    set gain [dict get $section gain]
    set scale [dict get $section scale]
    lassign [shifted_target $section 0 $ginv] r_target theta_target
    set e_ratio [expr {1.0 - $r_target * $r_target}]
    set c_ratio [expr {2.0 - 2.0 * $r_target * cos($theta_target)}]
    set candidates {}
    for {set B 8} {$B <= $b_max} {incr B} {
        set k2_ideal [expr {$gain * $B}]
        set k2s [gain_counts $k2_ideal]
        set a_ideal [expr {$scale * $B}]
        set a_low [expr {max(1, int(ceil(0.9 * $a_ideal)))}]
        set a_high [expr {int(floor(1.1 * $a_ideal))}]
        for {set A $a_low} {$A <= $a_high} {incr A} {
            for {set D 4} {$D <= $b_max} {incr D} {
                set product [expr {double($D) * $B / $A}]
                set E [expr {int(round($e_ratio * $product))}]
                if {$E < 1} continue
                set r2 [expr {1.0 - $E / $product}]
                if {$r2 <= 0} continue
                set radius [expr {sqrt($r2)}]
                if {abs($radius - $r_target) > $core_radius_tolerance} continue
                set C [expr {int(round($c_ratio * $product))}]
                set cosine [expr {(2.0 - $C / $product) / (2.0 * $radius)}]
                if {$C < 1 || abs($cosine) >= 1.0} continue
                set theta [expr {acos($cosine)}]
                if {abs($theta / $theta_target - 1.0) > $core_angle_tolerance} continue
                foreach K2 $k2s {
                    set K1 [expr {max(1, int(round(4.0 * $K2 * $D / double($A))))}]
                    set counts [dict create D $D C $C E $E K1 $K1 B $B A $A K2 $K2]
                    set total [sum_values $counts]
                    if {$total > $core_units_max} continue
                    lappend candidates [list $total $counts 1.0 $radius $theta $r_target $theta_target]
                }
            }
        }
    }
    lsort -integer -index 0 $candidates
}

# PLAIN SECTIONS

# Pole target, gain and scale of each plain section, with the gains moved by the
# core's rounding error and the poles moved against the shift of finite-gain OTAs
proc synth::plain_plans {scaled core_index correction ginv} {
    set others [expr {[llength $scaled] - 1}]
    set share [expr {pow($correction, 1.0 / $others)}]
    set plans {}
    set i 0
    foreach section $scaled {
        if {$i == $core_index} {
            lappend plans {}
        } else {
            lassign [shifted_target $section 0 $ginv] radius theta
            lappend plans [dict create radius $radius theta $theta \
                gain [expr {[dict get $section gain] * $share}] scale [dict get $section scale]]
        }
        incr i
    }
    return $plans
}

proc synth::plan_ratios {plan} {
    section_ratios [dict get $plan radius] [dict get $plan theta] [dict get $plan gain] [dict get $plan scale] 0
}

# Ripple added by a relative error of each plain section's pole radius (as a share of
# 1 - r) and angle, from the ideal cascade with one pole moved at a time
proc synth::ripple_sensitivities {spec scaled core_index} {
    set base [dict get [analyze $spec [ideal_cascade $scaled] 0.0] ripple_db]
    set out {}
    for {set i 0} {$i < [llength $scaled]} {incr i} {
        if {$i == $core_index} {
            lappend out {}
            continue
        }
        set slopes {}
        foreach {key step} {radius 0.01 theta 0.003} {
            set worst 0.0
            foreach sign {1 -1} {
                set moved $scaled
                set section [lindex $moved $i]
                set value [dict get $section $key]
                if {$key eq "radius"} {
                    dict set section radius [expr {$value + $sign * $step * (1.0 - $value)}]
                } else {
                    dict set section theta [expr {$value * (1.0 + $sign * $step)}]
                }
                lset moved $i $section
                set ripple [dict get [analyze $spec [ideal_cascade $moved] 0.0] ripple_db]
                set worst [expr {max($worst, abs($ripple - $base) / $step)}]
            }
            lappend slopes $worst
        }
        lappend out $slopes
    }
    return $out
}

proc synth::ideal_cascade {scaled} {
    lmap section $scaled {
        dict create caps [section_ratios [dict get $section radius] [dict get $section theta] \
            [dict get $section gain] [dict get $section scale] [dict get $section sensitivity]]
    }
}

# Every rounded set of one plain section whose pole errors cost at most twice its even
# share of the ripple margin, as {units noise gain_db counts}. Errors of separate sections
# seldom add in full, and the built set is checked. K2 is k units and B lies within 12% of
# its count in group 2 rounded to K2 = k, A within two units of its ratio, and for each D
# the capacitors C, E and K1 are rounded from the rounded A/B. gain_db is the gain at
# the check frequency against the reference, the ideal section's gain there.
proc synth::plain_choices {spec plan reference integrals slopes allowance ginv} {
    set b_max [b_max $spec]
    set radius [dict get $plan radius]
    set theta [dict get $plan theta]
    set gain [dict get $plan gain]
    set scale [dict get $plan scale]
    lassign $slopes radius_slope angle_slope
    set point [lindex [frequency_points [list [dict get $spec gain_check_hz]] [dict get $spec fs_hz]] 0]
    set c_ratio [expr {2.0 - 2.0 * $radius * cos($theta)}]
    set e_ratio [expr {1.0 - $radius * $radius}]

    set choices {}
    for {set k 1} {1} {incr k} {
        set nominal [dict get [round_group [plan_ratios $plan] 2 $k] B]
        set b_low [expr {max(1, int(round(0.88 * $nominal)))}]
        set b_high [expr {min($b_max, int(round(1.12 * $nominal)))}]
        if {$b_low > $b_max} break
        for {set B $b_low} {$B <= $b_high} {incr B} {
            set a_count [expr {int(round($scale * $B))}]
            for {set A [expr {max(1, $a_count - 2)}]} {$A <= $a_count + 2} {incr A} {
                set a [expr {double($A) / $B}]
                for {set D 4} {$D <= $b_max} {incr D} {
                    set C [expr {max(1, int(round($c_ratio * $D / $a)))}]
                    set E [expr {max(1, int(round($e_ratio * $D / $a)))}]
                    set ae [expr {$a * $E / $D}]
                    if {$ae >= 1.0} continue
                    set r [expr {sqrt(1.0 - $ae)}]
                    set cosine [expr {(2.0 - $a * $C / $D) / (2.0 * $r)}]
                    if {abs($cosine) >= 1.0} continue
                    set cost [expr {$radius_slope * abs($r - $radius) / (1.0 - $radius) +
                                    $angle_slope * abs(acos($cosine) / $theta - 1.0)}]
                    if {$cost > $allowance} continue
                    set K1 [expr {max(1, int(round(4.0 * $k * $D / double($A))))}]
                    set counts [dict create D $D C $C E $E K1 $K1 B $B A $A K2 $k]
                    set gain_db [db [expr {[gain_at [list [dict create caps $counts]] $ginv $point] / $reference}]]
                    lappend choices [list [sum_values $counts] [scaled_noise $counts $integrals] $gain_db $counts]
                }
            }
        }
    }
    return $choices
}

proc synth::total_units {sections} {
    set total 0
    foreach section $sections { incr total [sum_values [dict get $section caps]] }
    return $total
}

# Loads of every OTA in both phases, in units and at cap high
proc synth::ota_loads {spec sections cells} {
    set unit_high [unit_farad $spec high]
    set rows {}
    set last [expr {[llength $sections] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set caps [dict get [lindex $sections $i] caps]
        foreach name {D C E K1 B A K2 Cs Ct} { set $name [cap $caps $name] }
        if {$i < $last} {
            set next [dict get [lindex $sections [expr {$i + 1}]] caps]
            set next_k1 [cap $next K1]
            set next_k2 [cap $next K2]
            set fixed 0.0
        } else {
            set next_k1 0
            set next_k2 0
            set fixed [expr {[dict get $spec codec_pf] + [dict get $spec comparator_pf]}]
        }
        set cell [lindex $cells $i]
        lappend rows [list $cell.ota1 p1 $D [expr {$C + $E + $K1}] 0 0.0 $i]
        lappend rows [list $cell.ota1 p2 $D 0 $A 0.0 $i]
        lappend rows [list $cell.ota2 p1 [expr {$B + $Cs}] [expr {$A + $K2 + $Ct}] [expr {$C + $next_k1 + $next_k2}] $fixed $i]
        lappend rows [list $cell.ota2 p2 $B $K2 [expr {$E + $Ct + $next_k2}] $fixed $i]
    }
    set out {}
    foreach row $rows {
        lassign $row ota phase feedback input load fixed section
        set series [expr {$feedback + $input > 0 ? double($feedback) * $input / ($feedback + $input) : 0.0}]
        set pf [expr {($load + $series) * $unit_high * 1e12 + $fixed}]
        lappend out [list $ota $phase $feedback $input $load $fixed $pf $section]
    }
    return $out
}

# SEARCH

proc synth::pareto {options} {
    set front {}
    set quietest Inf
    foreach option [lsort -integer -index 0 [lsort -real -index 1 $options]] {
        if {[lindex $option 1] < $quietest} {
            lappend front $option
            set quietest [lindex $option 1]
        }
    }
    return $front
}

proc synth::b_max {spec} {
    expr {int(floor([dict get $spec integrating_max_pf] * 1e-12 / [unit_farad $spec tt]))}
}

# Core candidates as {units noise candidate}, with the noise scaled from the ideal core
# of the same Q sensitivity
proc synth::core_options {spec scaled core_index candidates ginv} {
    set core [lindex $scaled $core_index]
    set cached {}
    set options {}
    foreach candidate $candidates {
        lassign $candidate units counts sensitivity
        set key [expr {[dict exists $counts Cs] ? [format %.2f $sensitivity] : "E"}]
        if {![dict exists $cached $key]} {
            set ideal [ideal_cascade $scaled]
            lset ideal $core_index [dict create caps [section_ratios [dict get $core radius] [dict get $core theta] \
                [dict get $core gain] [dict get $core scale] [expr {$key eq "E" ? 0 : $sensitivity}]]]
            dict set cached $key [node_integrals $spec $ideal $core_index $ginv]
        }
        lappend options [list $units [scaled_noise $counts [dict get $cached $key]] $candidate]
    }
    pareto $options
}

# Fewest units for each gain: choices {units noise gain_db ...} in bins of the gain, each
# bin reduced to its own front
proc synth::gain_fronts {choices bin} {
    set bins {}
    foreach choice $choices {
        dict lappend bins [expr {int(round([lindex $choice 2] / $bin))}] $choice
    }
    set out {}
    dict for {key list} $bins { lappend out {*}[pareto $list] }
    lsort -integer -index 0 $out
}

# Picks of one choice from each level within the noise left and the gain window. The
# levels run from the section nearest vout upstream, so that the gain from each section
# to vout (down) is known when it is picked. The last level gives its fewest-unit fits.
proc synth::combine {levels left window units noise gain down picks limit} {
    set level [lindex $levels 0]
    set out {}
    if {[llength $levels] == 1} {
        set taken 0
        foreach choice $level {
            lassign $choice choice_units choice_noise choice_gain
            if {$units + $choice_units > $limit} break
            if {abs($gain + $choice_gain) > $window} continue
            if {$noise + $choice_noise * $down > $left} continue
            lappend out [list [expr {$units + $choice_units}] [concat [list $choice] $picks] \
                [expr {$noise + $choice_noise * $down}]]
            if {[incr taken] == 3} break
        }
        return $out
    }
    foreach choice $level {
        lassign $choice choice_units choice_noise choice_gain
        if {$units + $choice_units > $limit} break
        set next [expr {$noise + $choice_noise * $down}]
        if {$next >= $left} continue
        lappend out {*}[combine [lrange $levels 1 end] $left $window [expr {$units + $choice_units}] $next \
            [expr {$gain + $choice_gain}] [expr {$down * pow(10.0, $choice_gain / 10.0)}] \
            [concat [list $choice] $picks] $limit]
    }
    return $out
}

# Smallest total over core candidates and rounded plain sections that holds every
# budget. Sets within the kT/C budget, as scaled from the ideal ratios, are ranked by
# their units and then checked in that order, so the first that holds is the smallest of
# those ranked. Only the three smallest fits of the first plain section are ranked for
# each pick of the others.
proc synth::search {spec scaled core_index candidates ideal ginv {tries 1000}} {
    set budget [noise_budget $spec]
    set plans [plain_plans $scaled $core_index 1.0 $ginv]
    set unit_sections [ideal_cascade $scaled]
    foreach plan $plans index [lsearch -all $plans *] {
        if {$plan eq ""} continue
        set ratios [plan_ratios $plan]
        lset unit_sections $index [dict create caps [dict merge [unit_group $ratios 1] [unit_group $ratios 2]]]
    }
    set point [lindex [frequency_points [list [dict get $spec gain_check_hz]] [dict get $spec fs_hz]] 0]
    set slopes [ripple_sensitivities $spec $scaled $core_index]
    set others [expr {[llength $plans] - 1}]
    set allowance [expr {2.0 * ([dict get $spec ripple_max_db] - [dict get $spec ripple_db]) / $others}]
    set levels {}
    set slots {}
    for {set i [expr {[llength $plans] - 1}]} {$i >= 0} {incr i -1} {
        if {$i == $core_index} continue
        set reference [gain_at [list [lindex [ideal_cascade $scaled] $i]] 0.0 $point]
        set choices [plain_choices $spec [lindex $plans $i] $reference [node_integrals $spec $unit_sections $i $ginv] \
            [lindex $slopes $i] $allowance $ginv]
        lappend levels [gain_fronts $choices 0.02]
        lappend slots $i
    }

    # The plain sections' gain errors and the core's must cancel at the check frequency
    # within most of the tolerance, and each of them moves the gain to vout from every
    # section ahead of it, and so its kT/C there.
    set window [expr {0.8 * [dict get $spec gain_tolerance_db]}]
    set ideal_gain [gain_at [list [lindex $unit_sections $core_index]] 0.0 $point]
    set combos {}
    foreach option [core_options $spec $scaled $core_index $candidates $ginv] {
        lassign $option units noise candidate
        if {$noise >= $budget} continue
        set ratio [expr {[gain_at [list [dict create caps [lindex $candidate 1]]] $ginv $point] / $ideal_gain}]
        foreach combo [combine $levels $budget $window $units $noise [db $ratio] [expr {$ratio * $ratio}] \
                           {} [dict get $spec units_max]] {
            lset combo 1 [concat [list [concat $option $ratio]] [lindex $combo 1]]
            lappend combos $combo
        }
    }
    set combos [lsort -integer -index 0 $combos]
    set slots [lsort -integer $slots]

    # Headroom of each node against the largest node peak, for a quick check of the
    # gain errors that pile up along the cascade. The first integrator's output also
    # goes as B/A of its own section.
    set headroom [lmap peaks [dict get $ideal node_peaks] {
        lmap peak $peaks { db [expr {[dict get $spec node_peak_max] / $peak}] }
    }]
    set scales [lmap section $scaled { dict get $section scale }]

    set misses {}
    set tried 0
    foreach combo $combos {
        lassign $combo estimate picks estimated_noise
        set sections [lrepeat [llength $plans] {}]
        lset sections $core_index [dict create caps [lindex $picks 0 2 1]]
        foreach slot $slots choice [lrange $picks 1 end] {
            lset sections $slot [dict create caps [lindex $choice 3]]
        }
        set gain 0.0
        set clipped 0
        foreach section $sections room $headroom scale $scales index [lsearch -all $sections *] {
            set caps [dict get $section caps]
            set own [expr {$index == $core_index ? [db [lindex $picks 0 3]] : [lindex $picks [expr {[lsearch $slots $index] + 1}] 2]}]
            set v1 [expr {$gain + $own + [db [expr {$scale * [cap $caps B] / [cap $caps A]}]]}]
            set gain [expr {$gain + $own}]
            if {$v1 > [lindex $room 0] || $gain > [lindex $room 1]} { set clipped 1 }
        }
        if {$clipped} continue
        set candidate [lindex $picks 0 2]
        set design [build_design $spec $sections $core_index $ideal $ginv 1]
        incr tried
        if {[dict get $design ok]} {
            lassign $candidate core_total counts sensitivity radius theta
            dict set design core_counts $counts
            dict set design sensitivity $sensitivity
            dict set design core_radius $radius
            dict set design core_theta $theta
            dict set design core_total $core_total
            dict set design core_spread [spread $counts]
            dict set design tried $tried
            dict set design ranked [llength $combos]
            dict set design misses $misses
            return $design
        }
        lappend misses "[dict get $design total] units ([format %.3f [expr {$estimated_noise / $budget}]] of the budget): [dict get $design reason]"
        if {$tried >= $tries} break
    }
    dict create ok 0 tried $tried ranked [llength $combos] misses $misses
}

# Check one set against every budget
proc synth::build_design {spec sections core_index ideal ginv {quick 0}} {
    dict with spec {}
    set loads [ota_loads $spec $sections $cells]
    set largest_load [tcl::mathfunc::max {*}[lmap row $loads { lindex $row 6 }]]
    if {$quick && $largest_load > $load_max_pf} {
        return [dict create ok 0 reason [format "load %.2f pF" $largest_load] total [total_units $sections]]
    }
    set analysis [analyze $spec $sections $ginv]
    set noise_fh [noise_at $spec [dict get $analysis group_noise] fast_hot]
    lassign [ktc_scale $spec fast_hot] temperature unit

    set largest_integrating 0
    foreach section $sections {
        set caps [dict get $section caps]
        set largest_integrating [expr {max($largest_integrating, [cap $caps D], [cap $caps B] + [cap $caps Cs])}]
    }
    set integrating_pf [expr {$largest_integrating * [unit_farad $spec tt] * 1e12}]
    set total [total_units $sections]
    set core_units [sum_values [dict get [lindex $sections $core_index] caps]]

    set reasons {}
    set ripple [dict get $analysis ripple_db]
    set gain_error [expr {abs([dict get $analysis gain_db] - [dict get $ideal gain_db])}]
    if {$ripple > $ripple_max_db} { lappend reasons [format "ripple %.3f dB" $ripple] }
    if {$gain_error > $gain_tolerance_db} { lappend reasons [format "gain error %.3f dB" $gain_error] }
    if {[dict get $analysis loss_stop_db] < $loss_min_db} {
        lappend reasons [format "loss %.2f dB" [dict get $analysis loss_stop_db]]
    }
    if {$noise_fh > $ktc_max_uv} { lappend reasons [format "kT/C %.1f uV" $noise_fh] }
    if {$total > $units_max} { lappend reasons "total $total units" }
    if {$core_units > $core_units_max} { lappend reasons "core $core_units units" }
    if {$integrating_pf > $integrating_max_pf} { lappend reasons [format "integrating %.2f pF" $integrating_pf] }
    if {$largest_load > $load_max_pf} { lappend reasons [format "load %.2f pF" $largest_load] }
    set largest_peak [tcl::mathfunc::max {*}[concat {*}[dict get $analysis node_peaks]]]
    if {$largest_peak > $node_peak_max} { lappend reasons [format "node peak %.2f" $largest_peak] }

    dict create ok [expr {[llength $reasons] == 0}] reason [join $reasons ", "] \
        sections $sections analysis $analysis loads [lmap row $loads { lrange $row 0 6 }] \
        total $total noise_fast_hot $noise_fh \
        noise_tt [noise_at $spec [dict get $analysis group_noise] tt] \
        core_noise [noise_uv [list [lindex [dict get $analysis group_noise] $core_index]] $temperature $unit] \
        largest_load $largest_load integrating_pf $integrating_pf
}

# COMPARISONS

# Smallest core among candidates (fewest units first) whose own kT/C at fast_hot is at
# most share_uv, as {candidate noise_uv}
proc synth::smallest_core {spec candidates share_uv ginv} {
    lassign [ktc_scale $spec fast_hot] temperature unit
    foreach candidate $candidates {
        set noise [noise_uv [group_noise $spec [list [dict create caps [lindex $candidate 1]]] $ginv] $temperature $unit]
        if {$noise <= $share_uv} { return [list $candidate $noise] }
    }
    return {}
}

# Spread that the gain capacitor alone sets: B / K2 = 1 / (g (1 + s)), s = Cs / B
proc synth::spread_floor {section sensitivity} {
    set ratios [section_ratios [dict get $section radius] [dict get $section theta] \
        [dict get $section gain] [dict get $section scale] $sensitivity]
    expr {[dict get $ratios B] / [dict get $ratios K2]}
}

# The three cores side by side at the chosen design's core kT/C: E type, F type, and
# positive feedback at each S of a half step in the allowed range
proc synth::core_kinds {spec forms candidates share_uv ginv} {
    set rows {}
    foreach kind {E F} {
        set smallest [smallest_core $spec [dict get $candidates $kind] $share_uv $ginv]
        set floor [spread_floor [dict get $forms $kind] [expr {$kind eq "E" ? 0 : 1.0}]]
        lappend rows [list $kind 1.0 $smallest $floor]
    }
    set s_min [dict get $spec core_s_min]
    set s_max [dict get $spec core_s_max]
    for {set sensitivity [expr {ceil(2.0 * $s_min) / 2.0}]} {$sensitivity <= $s_max + 1e-9} {set sensitivity [expr {$sensitivity + 0.5}]} {
        set subset [lmap candidate [dict get $candidates P] {
            if {abs([lindex $candidate 2] - $sensitivity) > 1e-6} continue
            set candidate
        }]
        lappend rows [list P $sensitivity [smallest_core $spec $subset $share_uv $ginv] \
            [spread_floor [dict get $forms P] $sensitivity]]
    }
    return $rows
}
