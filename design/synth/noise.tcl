# Folds the switched capacitors' kT/C to vout and ranks the section orders by it.

# NOISE POINTS AND FOLD

proc synth::noise_step {} { return 10.0 }

proc synth::noise_points {spec} {
    dict with spec {}
    frequency_points [linear_range $noise_low_hz $noise_high_hz [noise_step]] $fs_hz
}

# Gain from charge (in units) on each summing node to vout at every noise point,
# as {{q1 q2} ...} per section with one value per point
proc synth::charge_gains {spec sections ginv} {
    set points [noise_points $spec]
    set responses {}
    foreach section $sections {
        lappend responses [section_response [section_coefficients [dict get $section caps] $ginv] $points]
    }
    set count [llength $sections]
    set n [llength $points]
    set gains {}
    for {set i 0} {$i < $count} {incr i} {
        set first {}
        set second {}
        for {set p 0} {$p < $n} {incr p} {
            set down 1.0
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $responses $j $p] hr hi
                set down [expr {$down * ($hr * $hr + $hi * $hi)}]
            }
            lassign [lindex $responses $i $p] - - - - q1 q2
            lappend first [expr {$q1 * $down}]
            lappend second [expr {$q2 * $down}]
        }
        lappend gains [list $first $second]
    }
    return $gains
}

# Integral over the noise band of white charge of unit variance a sample, folded to vout
proc synth::band_integral {spec values {weights {}}} {
    set step [expr {2.0 * [noise_step] / [dict get $spec fs_hz]}]
    set n [llength $values]
    set sum 0.0
    for {set p 0} {$p < $n} {incr p} {
        set value [lindex $values $p]
        if {[llength $weights]} { set value [expr {$value * [lindex $weights $p]}] }
        set end [expr {($p == 0 || $p == $n - 1) ? 0.5 : 1.0}]
        set sum [expr {$sum + $end * $step * $value}]
    }
    return $sum
}

# Units switched onto the two summing nodes once a clock period
proc synth::switched_units {caps} {
    list [expr {[cap $caps C] + [cap $caps E] + [cap $caps K1]}] \
        [expr {[cap $caps A] + [cap $caps Cs] + [cap $caps Ct]}]
}

# kT/C noise of every group at vout, in units of 2kT/Cu (variance)
proc synth::group_noise {spec sections ginv} {
    set groups {}
    foreach section $sections gains [charge_gains $spec $sections $ginv] {
        lassign [switched_units [dict get $section caps]] switched1 switched2
        lassign $gains first second
        lappend groups [list [expr {$switched1 * [band_integral $spec $first]}] \
            [expr {$switched2 * [band_integral $spec $second]}]]
    }
    return $groups
}


proc synth::noise_uv {group_noise temperature unit} {
    variable boltzmann
    set total 0.0
    foreach pair $group_noise {
        foreach value $pair { set total [expr {$total + $value}] }
    }
    expr {1e6 * sqrt(2.0 * $boltzmann * $temperature / $unit * $total)}
}

proc synth::ktc_scale {spec corner} {
    dict with spec {}
    if {$corner eq "tt"} {
        return [list $temp_tt_k [unit_farad $spec tt]]
    }
    list $temp_fast_hot_k [unit_farad $spec low]
}

proc synth::noise_at {spec group_noise corner} {
    lassign [ktc_scale $spec $corner] temperature unit
    noise_uv $group_noise $temperature $unit
}


# NOISE ORDER

proc synth::permutations {items} {
    if {[llength $items] <= 1} { return [list $items] }
    set out {}
    foreach item $items {
        set rest [lsearch -all -inline -exact -not $items $item]
        foreach tail [permutations $rest] {
            lappend out [concat [list $item] $tail]
        }
    }
    return $out
}

# kT/C noise of one order at the best continuous split of a fixed number of units
# among the groups: noise^2 = (sum sqrt(N U))^2 / total
proc synth::order_noise {spec pairs order units} {
    set ordered [lmap index $order { lindex $pairs $index }]
    set qs [lmap pair $ordered { dict get $pair q }]
    set core_index [lsearch -exact $qs [tcl::mathfunc::max {*}$qs]]
    set scaled [scale_sections $spec $ordered $core_index]
    set sections {}
    set group_units {}
    foreach section $scaled {
        set ratios [section_ratios [dict get $section radius] [dict get $section theta] \
            [dict get $section gain] [dict get $section scale] [dict get $section sensitivity]]
        set caps [dict merge [unit_group $ratios 1] [unit_group $ratios 2]]
        lappend sections [dict create caps $caps]
        lappend group_units [list [sum_values [unit_group $ratios 1]] [sum_values [unit_group $ratios 2]]]
    }
    set sum 0.0
    foreach noise [group_noise $spec $sections 0.0] used $group_units {
        foreach n $noise u $used { set sum [expr {$sum + sqrt($n * $u)}] }
    }
    set index [expr {$sum * $sum / $units}]
    dict create order $order qs $qs gains [inband_gains $spec $scaled] \
        noise_tt [noise_uv [list [list $index 0]] {*}[ktc_scale $spec tt]] \
        noise_fast_hot [noise_uv [list [list $index 0]] {*}[ktc_scale $spec fast_hot]]
}

proc synth::rank_orders {spec pairs} {
    set indices {}
    for {set i 0} {$i < [llength $pairs]} {incr i} { lappend indices $i }
    set results {}
    foreach order [permutations $indices] {
        lappend results [order_noise $spec $pairs $order [dict get $spec units_max]]
    }
    lsort -real -index [expr {[lsearch [lindex $results 0] noise_fast_hot] + 1}] $results
}

# KT/C OF A ROUNDED SET

# kT/C budget at fast_hot in units of 2kT/Cu
proc synth::noise_budget {spec} {
    variable boltzmann
    lassign [ktc_scale $spec fast_hot] temperature unit
    expr {pow([dict get $spec ktc_max_uv] * 1e-6, 2) / (2.0 * $boltzmann * $temperature / $unit)}
}

# Charge-gain integrals of both nodes of a section at one set of counts. The gain from
# x1 goes as A / D (B + Cs) and the gain from x2 as 1 / (B + Cs) while the poles hold, so
# the kT/C of any rounded set with the same poles can be scaled from them.
proc synth::node_integrals {spec sections index ginv} {
    set gains [lindex [charge_gains $spec $sections $ginv] $index]
    set caps [dict get [lindex $sections $index] caps]
    set feedback [expr {[cap $caps B] + [cap $caps Cs]}]
    list [band_integral $spec [lindex $gains 0]] [expr {double([cap $caps A]) / ([cap $caps D] * $feedback)}] \
        [band_integral $spec [lindex $gains 1]] [expr {1.0 / $feedback}]
}

proc synth::scaled_noise {caps integrals} {
    lassign $integrals first gain1 second gain2
    lassign [switched_units $caps] switched1 switched2
    set feedback [expr {[cap $caps B] + [cap $caps Cs]}]
    set scale1 [expr {double([cap $caps A]) / ([cap $caps D] * $feedback) / $gain1}]
    set scale2 [expr {1.0 / $feedback / $gain2}]
    expr {$switched1 * $first * $scale1 * $scale1 + $switched2 * $second * $scale2 * $scale2}
}

