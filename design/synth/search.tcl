# Rounds every section to integer unit counts and keeps the smallest set that holds every budget, or the quietest when none holds the noise.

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
    lassign [denominator_poles [dict get [section_coefficients $caps $ginv [core_flag $section]] den]] r_real theta_real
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

# Pole target, gain and scale of each plain section in each form (E and F), with the
# gains moved by the core's rounding error and the poles moved against the shift of
# finite-gain OTAs. forms holds the cascade scaled with every plain section in that form.
proc synth::plain_plans {forms core_index correction ginv} {
    set others [expr {[llength [dict get $forms E]] - 1}]
    set share [expr {pow($correction, 1.0 / $others)}]
    set plans {}
    for {set i 0} {$i <= $others} {incr i} {
        if {$i == $core_index} {
            lappend plans {}
            continue
        }
        set plan {}
        foreach form {E F} sensitivity {0 1.0} {
            set section [lindex [dict get $forms $form] $i]
            lassign [shifted_target $section $sensitivity $ginv] radius theta
            dict set plan $form [dict create radius $radius theta $theta form $form sensitivity $sensitivity \
                gain [expr {[dict get $section gain] * $share}] scale [dict get $section scale]]
        }
        lappend plans $plan
    }
    return $plans
}

proc synth::plan_ratios {plan} {
    section_ratios [dict get $plan radius] [dict get $plan theta] [dict get $plan gain] [dict get $plan scale] \
        [dict get $plan sensitivity]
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
            [dict get $section gain] [dict get $section scale] [dict get $section sensitivity]] \
            core [core_flag $section]
    }
}

# Every rounded set of one plain section in the plan's form whose pole errors cost at most
# the allowance, as {units noise gain_db counts form}. K2 is k units and
# B lies within 12% of its count in group 2 rounded to K2 = k, A within two units of its
# ratio (Cs within one unit of its own in the F form), and for each D the capacitors C,
# E and K1 are rounded from the rounded A/B. gain_db is the gain at the check frequency
# against the reference, the ideal section's gain there. noise is the quick whole noise
# at vout with the downstream sections ideal.
proc synth::plain_choices {spec plan reference integrals slopes allowance ginv context} {
    set b_max [b_max $spec]
    set radius [dict get $plan radius]
    set theta [dict get $plan theta]
    set scale [dict get $plan scale]
    set form [dict get $plan form]
    set ratios [plan_ratios $plan]
    lassign $slopes radius_slope angle_slope
    set point [lindex [frequency_points [list [dict get $spec gain_check_hz]] [dict get $spec fs_hz]] 0]
    set c_ratio [expr {2.0 - 2.0 * $radius * cos($theta)}]
    set e_ratio [expr {1.0 - $radius * $radius}]
    set s_ratio [expr {$form eq "F" ? [dict get $ratios Cs] : 0.0}]

    set choices {}
    for {set k 1} {1} {incr k} {
        set nominal [dict get [round_group $ratios 2 $k] B]
        set b_low [expr {max(1, int(round(0.88 * $nominal)))}]
        set b_high [expr {min($b_max, int(round(1.12 * $nominal)))}]
        if {$b_low > $b_max} break
        for {set B $b_low} {$B <= $b_high} {incr B} {
            set a_count [expr {int(round($scale * $B))}]
            if {$form eq "E"} {
                set damping {0}
            } else {
                set middle [expr {int(round($s_ratio * $B))}]
                set damping {}
                for {set Cs [expr {max(1, $middle - 1)}]} {$Cs <= $middle + 1} {incr Cs} { lappend damping $Cs }
            }
            foreach Cs $damping {
                if {$B + $Cs > $b_max} continue
                if {$form eq "F"} {
                    set r [expr {sqrt(double($B) / ($B + $Cs))}]
                    set radius_cost [expr {$radius_slope * abs($r - $radius) / (1.0 - $radius)}]
                    if {$radius_cost > $allowance} continue
                    set product [expr {2.0 * $B + $Cs - 2.0 * $r * cos($theta) * ($B + $Cs)}]
                }
                for {set A [expr {max(1, $a_count - 2)}]} {$A <= $a_count + 2} {incr A} {
                    set a [expr {double($A) / $B}]
                    for {set D 4} {$D <= $b_max} {incr D} {
                        if {$form eq "E"} {
                            set C [expr {max(1, int(round($c_ratio * $D / $a)))}]
                            set E [expr {max(1, int(round($e_ratio * $D / $a)))}]
                            set ae [expr {$a * $E / $D}]
                            if {$ae >= 1.0} continue
                            set r [expr {sqrt(1.0 - $ae)}]
                            set cosine [expr {(2.0 - $a * $C / $D) / (2.0 * $r)}]
                        } else {
                            set C [expr {max(1, int(round($product * $D / $A)))}]
                            set cosine [expr {(2.0 * $B + $Cs - double($A) * $C / $D) / (2.0 * $r * ($B + $Cs))}]
                        }
                        if {abs($cosine) >= 1.0} continue
                        set cost [expr {$radius_slope * abs($r - $radius) / (1.0 - $radius) +
                                        $angle_slope * abs(acos($cosine) / $theta - 1.0)}]
                        if {$cost > $allowance} continue
                        set K1 [expr {max(1, int(round(4.0 * $k * $D / double($A))))}]
                        if {$form eq "E"} {
                            set counts [dict create D $D C $C E $E K1 $K1 B $B A $A K2 $k]
                        } else {
                            set counts [dict create D $D C $C K1 $K1 B $B A $A K2 $k Cs $Cs]
                        }
                        set gain_db [db [expr {[gain_at [list [dict create caps $counts core 0]] $ginv $point] / $reference}]]
                        lappend choices [list [sum_values $counts] [set_noise $spec $counts $integrals $context] \
                            $gain_db $counts $form]
                    }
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

# Feedback, input and load (in units) and fixed load (pF) of a section's OTAs, as
# {ota1 p1} {ota1 p2} {ota2 p1} {ota2 p2}. In p1 Cs is part of the second integrator's
# feedback, and in p2 it sits on vcm at both plates.
proc synth::phase_loads {caps next_k1 next_k2 fixed} {
    foreach name {D C E K1 B A K2 Cs Ct} { set $name [cap $caps $name] }
    list [list $D [expr {$C + $E + $K1}] 0 0.0] [list $D 0 $A 0.0] \
        [list [expr {$B + $Cs}] [expr {$A + $K2 + $Ct}] [expr {$C + $next_k1 + $next_k2}] $fixed] \
        [list $B $K2 [expr {$E + $Ct + $next_k2}] $fixed]
}

# Loads of every OTA in both phases, in units and at cap high
proc synth::ota_loads {spec sections cells} {
    set unit_high [unit_farad $spec high]
    set rows {}
    set last [expr {[llength $sections] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set caps [dict get [lindex $sections $i] caps]
        if {$i < $last} {
            set next [dict get [lindex $sections [expr {$i + 1}]] caps]
            set loads [phase_loads $caps [cap $next K1] [cap $next K2] 0.0]
        } else {
            set loads [phase_loads $caps 0 0 [expr {[dict get $spec codec_pf] + [dict get $spec comparator_pf]}]]
        }
        set cell [lindex $cells $i]
        foreach load $loads ota {ota1 ota1 ota2 ota2} phase {p1 p2 p1 p2} {
            lappend rows [list $cell.$ota $phase {*}$load $i]
        }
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
proc synth::core_options {spec scaled core_index candidates ginv context} {
    set core [lindex $scaled $core_index]
    set cached {}
    set options {}
    foreach candidate $candidates {
        lassign $candidate units counts sensitivity
        set key [expr {[dict exists $counts Cs] ? [format %.2f $sensitivity] : "E"}]
        if {![dict exists $cached $key]} {
            set ideal [ideal_cascade $scaled]
            lset ideal $core_index [dict create caps [section_ratios [dict get $core radius] [dict get $core theta] \
                [dict get $core gain] [dict get $core scale] [expr {$key eq "E" ? 0 : $sensitivity}]] core 1]
            dict set cached $key [node_integrals $spec $ideal $core_index $ginv $context]
        }
        lappend options [list $units [set_noise $spec $counts [dict get $cached $key] $context] $candidate]
    }
    pareto $options
}

# Rounded choices of every plain section in its allowed forms and the core options, which
# do not depend on the noise budget. allowed gives the forms a plain section may take
# (index to a list of E and F), both when it is not given.
proc synth::prepare {spec forms core_index candidates ideal ginv model {allowed {}}} {
    set context [noise_context $spec $model]
    set scaled [dict get $forms E]
    set plans [plain_plans $forms $core_index 1.0 $ginv]
    set point [lindex [frequency_points [list [dict get $spec gain_check_hz]] [dict get $spec fs_hz]] 0]
    set slopes [ripple_sensitivities $spec $scaled $core_index]
    set others [expr {[llength $plans] - 1}]
    set allowance [expr {([dict get $spec ripple_max_db] - [dict get $spec ripple_db]) / $others}]
    set levels {}
    set slots {}
    for {set i [expr {[llength $plans] - 1}]} {$i >= 0} {incr i -1} {
        if {$i == $core_index} continue
        set choices {}
        foreach form [expr {[dict exists $allowed $i] ? [dict get $allowed $i] : {E F}}] {
            set plan [dict get [lindex $plans $i] $form]
            set ratios [plan_ratios $plan]
            set unit_sections [ideal_cascade [dict get $forms $form]]
            lset unit_sections $i [dict create caps [dict merge [unit_group $ratios 1] [unit_group $ratios 2]] core 0]
            set reference [gain_at [list [lindex [ideal_cascade [dict get $forms $form]] $i]] 0.0 $point]
            lappend choices {*}[plain_choices $spec $plan $reference \
                [node_integrals $spec $unit_sections $i $ginv $context] [lindex $slopes $i] $allowance $ginv $context]
        }
        lappend levels [lsort -integer -index 0 $choices]
        lappend slots $i
    }
    set headroom [lmap peaks [dict get $ideal node_peaks] {
        lmap peak $peaks { db [expr {[dict get $spec node_peak_max] / $peak}] }
    }]
    dict create levels $levels slots $slots plans $plans scaled $scaled core_index $core_index point $point \
        headroom $headroom options [core_options $spec $scaled $core_index $candidates $ginv $context]
}

# Sets of least cost, quick noise (V^2) plus weight times units, as {cost units noise
# picks} with the core's pick first and the plain sections' in cascade order. The levels
# run from the section nearest vout upstream, so that the gain from each section to vout
# (down) is known when it is picked, and the running gain error at the check frequency is
# the state: the plain sections' errors and the core's must cancel within most of the
# tolerance. Each state keeps its keep cheapest sets, and each level its keep cheapest
# choices in each bin of gain. forms limits a level (index to the forms it may take).
# Since the errors cancel at vout, the gain from vin to a section's output is about
# minus the state ahead of it, which must leave that node its headroom.
proc synth::weighted_sets {spec prepared ginv weight {keep 3} {forms {}}} {
    dict with prepared {}
    set bin 0.02
    set reach 2.0
    set limit [dict get $spec units_max]
    set unit_pf [expr {[unit_farad $spec high] * 1e12}]
    set load_max [dict get $spec load_max_pf]
    set window [expr {0.8 * [dict get $spec gain_tolerance_db]}]
    set ideal_gain [gain_at [list [lindex [ideal_cascade $scaled] $core_index]] 0.0 $point]
    set states {}
    foreach option $options {
        lassign $option units noise candidate
        set ratio [expr {[gain_at [list [dict create caps [lindex $candidate 1] core 1]] $ginv $point] / $ideal_gain}]
        set gain [db $ratio]
        if {abs($gain) > $reach} continue
        dict lappend states [expr {int(round($gain / $bin))}] \
            [list [expr {$noise + $weight * $units}] $units $noise $gain [expr {$ratio * $ratio}] \
                [list [concat $option $ratio]]]
    }
    set states [cheapest $states $keep]
    foreach level $levels slot [lsort -integer -decreasing $slots] {
        lassign [lindex $headroom $slot] room1 room2
        set bins {}
        foreach choice $level {
            lassign $choice units noise gain counts form
            if {[dict exists $forms $slot] && $form ni [dict get $forms $slot]} continue
            set swing [db [expr {[dict get [lindex $plans $slot] $form scale] * [dict get $counts B] / [dict get $counts A]}]]
            lassign [lrange [phase_loads $counts 0 0 0.0] 2 3] first second
            set base {}
            foreach row [list $first $second] {
                lassign $row feedback input load
                lappend base [expr {($load + double($feedback) * $input / ($feedback + $input)) * $unit_pf}]
            }
            dict lappend bins [expr {int(round($gain / $bin))}] \
                [concat [list [expr {$noise + $weight * $units}]] [lrange $choice 0 4] $swing $base]
        }
        set reduced {}
        dict for {key list} $bins {
            lappend reduced {*}[lrange [lsort -real -index 0 $list] 0 [expr {$keep - 1}]]
        }
        set next {}
        dict for {key entries} $states {
            foreach entry $entries {
                lassign $entry - units noise gain down picks
                if {-$gain > $room2} continue
                set next_caps [expr {[llength $picks] == 1 ? [lindex $picks 0 2 1] : [lindex $picks 1 3]}]
                set next_k1 [expr {[cap $next_caps K1] * $unit_pf}]
                set next_k2 [expr {[cap $next_caps K2] * $unit_pf}]
                foreach choice $reduced {
                    lassign $choice - choice_units choice_noise choice_gain - - swing load1 load2
                    set total_gain [expr {$gain + $choice_gain}]
                    if {abs($total_gain) > $reach || $swing - $gain > $room1} continue
                    if {$load1 + $next_k1 + $next_k2 > $load_max || $load2 + $next_k2 > $load_max} continue
                    set total_units [expr {$units + $choice_units}]
                    if {$total_units > $limit} continue
                    set total_noise [expr {$noise + $choice_noise * $down}]
                    dict lappend next [expr {int(round($total_gain / $bin))}] \
                        [list [expr {$total_noise + $weight * $total_units}] $total_units $total_noise $total_gain \
                            [expr {$down * pow(10.0, $choice_gain / 10.0)}] \
                            [linsert $picks 1 [lrange $choice 1 5]]]
                }
            }
        }
        set states [cheapest $next $keep]
    }
    set out {}
    dict for {key entries} $states {
        foreach entry $entries {
            lassign $entry cost units noise gain - picks
            if {abs($gain) <= $window} { lappend out [list $cost $units $noise $picks] }
        }
    }
    lsort -real -index 0 $out
}

proc synth::cheapest {states keep} {
    dict map {key entries} $states { lrange [lsort -real -index 0 $entries] 0 [expr {$keep - 1}] }
}

# Rounded sections of a set of picks, and the first-integrator scale of each section
proc synth::pick_sections {prepared picks} {
    dict with prepared {}
    set sections [lrepeat [llength $plans] {}]
    set scales [lrepeat [llength $plans] {}]
    lset sections $core_index [dict create caps [lindex $picks 0 2 1] core 1 form P]
    lset scales $core_index [dict get [lindex $scaled $core_index] scale]
    foreach slot [lsort -integer $slots] choice [lrange $picks 1 end] {
        lassign $choice - - - counts form
        lset sections $slot [dict create caps $counts core 0 form $form]
        lset scales $slot [dict get [lindex $plans $slot] $form scale]
    }
    list $sections $scales
}

# First set of the cheapest that holds every budget but the noise, checked in order of
# cost, with at most tries full checks. Sets whose gain errors pile up past a node's
# headroom along the cascade are passed over without a full check. The first integrator's
# output also goes as B/A of its own section, at the scale of its own form.
proc synth::first_holding {spec prepared sets ideal ginv model {tries 12}} {
    set headroom [lmap peaks [dict get $ideal node_peaks] {
        lmap peak $peaks { db [expr {[dict get $spec node_peak_max] / $peak}] }
    }]
    set core_index [dict get $prepared core_index]
    set slots [lsort -integer [dict get $prepared slots]]
    set loose [dict replace $spec noise_max_uv Inf]
    set misses {}
    set tried 0
    foreach set $sets {
        lassign $set cost units quick picks
        lassign [pick_sections $prepared $picks] sections scales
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
        set design [build_design $loose $sections $core_index $ideal $ginv $model 1]
        incr tried
        if {[dict get $design ok]} {
            lassign [lindex $picks 0 2] core_total counts sensitivity radius theta
            dict set design core_counts $counts
            dict set design sensitivity $sensitivity
            dict set design core_radius $radius
            dict set design core_theta $theta
            dict set design core_total $core_total
            dict set design core_spread [spread $counts]
            dict set design quick_uv [expr {1e6 * sqrt($quick)}]
            dict set design misses $misses
            return $design
        }
        lappend misses "[dict get $design total] units: [dict get $design reason]"
        if {$tried >= $tries} break
    }
    dict create ok 0 misses $misses
}

# Sets on the trade of units against noise, one for each weight of a ladder, each the
# first of its cheapest that holds every budget but the noise. The ladder runs from a
# weight that buys noise at any cost in units to one that buys units at any noise.
proc synth::trade_sets {spec prepared ideal ginv model {forms {}}} {
    set out {}
    foreach exponent {-11.0 -10.75 -10.5 -10.25 -10.0 -9.75 -9.5 -9.25 -9.0} {
        set weight [expr {pow(10.0, $exponent)}]
        set design [first_holding $spec $prepared [weighted_sets $spec $prepared $ginv $weight 3 $forms] $ideal $ginv $model]
        if {![dict get $design ok]} continue
        dict set design weight $weight
        lappend out $design
    }
    return $out
}

# The built set: the smallest of the trade within the noise budget, or the quietest of
# the trade when none is
proc synth::choose {spec trade} {
    set within [lmap design $trade {
        if {[dict get $design noise_uv] > [dict get $spec noise_max_uv]} continue
        set design
    }]
    if {[llength $within]} {
        return [lindex [lsort -integer -index 1 [lmap design $within { list $design [dict get $design total] }]] 0 0]
    }
    lindex [lsort -real -index 1 [lmap design $trade { list $design [dict get $design noise_uv] }]] 0 0
}

# Check one set against every budget
proc synth::build_design {spec sections core_index ideal ginv model {quick 0}} {
    dict with spec {}
    set sections [lmap section $sections cell $cells { dict set section cell $cell }]
    set loads [ota_loads $spec $sections $cells]
    set largest_load [tcl::mathfunc::max {*}[lmap row $loads { lindex $row 6 }]]
    if {$quick && $largest_load > $load_max_pf} {
        return [dict create ok 0 reason [format "load %.2f pF" $largest_load] total [total_units $sections]]
    }
    set analysis [analyze $spec $sections $ginv]
    set noise [whole_noise $spec $sections $loads $model $ginv]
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
    if {[dict get $noise total_uv] > $noise_max_uv} { lappend reasons [format "noise %.1f uV" [dict get $noise total_uv]] }
    if {$total > $units_max} { lappend reasons "total $total units" }
    if {$core_units > $core_units_max} { lappend reasons "core $core_units units" }
    if {$integrating_pf > $integrating_max_pf} { lappend reasons [format "integrating %.2f pF" $integrating_pf] }
    if {$largest_load > $load_max_pf} { lappend reasons [format "load %.2f pF" $largest_load] }
    set largest_peak [tcl::mathfunc::max {*}[concat {*}[dict get $analysis node_peaks]]]
    if {$largest_peak > $node_peak_max} { lappend reasons [format "node peak %.2f" $largest_peak] }

    dict create ok [expr {[llength $reasons] == 0}] reason [join $reasons ", "] \
        sections $sections analysis $analysis loads [lmap row $loads { lrange $row 0 6 }] \
        total $total noise $noise noise_uv [dict get $noise total_uv] \
        noise_fast_hot [noise_at $spec [dict get $analysis group_noise] fast_hot] \
        noise_tt [noise_at $spec [dict get $analysis group_noise] tt] \
        core_noise [noise_uv [list [lindex [dict get $analysis group_noise] $core_index]] $temperature $unit] \
        largest_load $largest_load integrating_pf $integrating_pf \
        gains [ota_gains $spec $sections $ginv]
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
