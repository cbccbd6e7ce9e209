# Folds the kT/C of the switched capacitors and the OTAs' held noise to vout, and ranks the section orders by it.

# NOISE POINTS AND FOLD

proc synth::noise_step {} { return 10.0 }

proc synth::noise_points {spec} {
    dict with spec {}
    frequency_points [linear_range $noise_low_hz $noise_high_hz [noise_step]] $fs_hz
}

# Gain from charge (in units) on each summing node to vout at every noise point,
# as {{q1 q2} ...} per section with one value per point
proc synth::charge_gains {spec sections ginv} {
    lmap gains [cascade_gains $sections $ginv [noise_points $spec]] { lrange $gains 0 1 }
}

# Charge gains as charge_gains gives them, at any points, and the power gain from each
# section's output to vout as a third list
proc synth::cascade_gains {sections ginv points} {
    set responses {}
    foreach section $sections {
        lappend responses [section_response [section_coefficients [dict get $section caps] $ginv \
            [core_flag $section]] $points]
    }
    set count [llength $sections]
    set n [llength $points]
    set gains {}
    for {set i 0} {$i < $count} {incr i} {
        set first {}
        set second {}
        set downstream {}
        for {set p 0} {$p < $n} {incr p} {
            set down 1.0
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $responses $j $p] hr hi
                set down [expr {$down * ($hr * $hr + $hi * $hi)}]
            }
            lassign [lindex $responses $i $p] - - - - q1 q2
            lappend first [expr {$q1 * $down}]
            lappend second [expr {$q2 * $down}]
            lappend downstream $down
        }
        lappend gains [list $first $second $downstream]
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
        lappend sections [dict create caps $caps core [dict get $section core]]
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

# OTA NOISE MODEL

proc synth::read_ota_model {path} {
    set keys {temperature_k held_c0 held_c1 held_c2 held_c3 held_fit_error held_beta_min
              held_load_min_pf held_load_max_pf flicker_1k flicker_slope thermal_100k}
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read the OTA noise model '$path'"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set model [dict create path $path]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {![regexp {^([a-z_0-9]+)\s*=\s*(\S+)$} $line -> key value]} {
            fail "$path:$number: expected 'key = value', got '$line'"
        }
        if {$key eq "corner"} {
            dict set model corner $value
            continue
        }
        if {$key ni $keys} { fail "$path:$number: unknown key '$key'" }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "$path:$number: '$key' must be a finite number, got '$value'"
        }
        dict set model $key [expr {double($value)}]
    }
    foreach key [concat corner $keys] {
        if {![dict exists $model $key]} { fail "$path: missing key '$key'" }
    }
    if {[dict get $model corner] ne "fast_hot"} {
        fail "$path: the model is fitted at [dict get $model corner], and the noise budget is at fast_hot"
    }
    foreach key {flicker_1k thermal_100k held_beta_min held_load_min_pf} {
        if {[dict get $model $key] <= 0} { fail "$path: '$key' must be positive" }
    }
    return $model
}

# Held white variance (V^2) at an OTA's summing node. Beta and load are held inside the
# range of the fit, because the log-linear model runs away outside it (at no load it has
# no bound).
proc synth::held_variance {model beta load_pf} {
    dict with model {}
    set beta [expr {min(1.0, max($beta, $held_beta_min))}]
    set load [expr {min($held_load_max_pf, max($load_pf, $held_load_min_pf))}]
    set lb [expr {log($beta)}]
    set ll [expr {log($load)}]
    expr {exp($held_c0 + $held_c1 * $lb + $held_c2 * $ll + $held_c3 * $lb * $ll)}
}

# Input-referred flicker PSD, V^2/Hz
proc synth::flicker_density {model f} {
    expr {[dict get $model flicker_1k] * pow(1000.0 / $f, [dict get $model flicker_slope])}
}

# Feedback factor and held variance of both OTAs of every section at the end of each
# phase, and the flicker at each noise point, as the fold takes them. loads are the
# rows of ota_loads.
proc synth::ota_noise {spec model loads} {
    set flicker [lmap point [noise_points $spec] { flicker_density $model [lindex $point 0] }]
    set otas {}
    foreach row $loads {
        lassign $row ota phase feedback input - - pf section
        set name [lindex [split $ota .] end]
        set beta [expr {double($feedback) / ($feedback + $input)}]
        dict set otas $section $name beta_$phase $beta
        dict set otas $section $name held_$phase [held_variance $model $beta $pf]
        dict set otas $section $name flicker $flicker
    }
    lmap section [lsort -integer [dict keys $otas]] {
        list [dict get $otas $section ota1] [dict get $otas $section ota2]
    }
}

# WHOLE FOLD

# Charge paths of each OTA's held noise as {phase units node}. The noise held at the
# summing node leaves with every capacitor switched off it (node 1 or 2 of the same
# section). The OTA's output carries the same held noise and is sampled by C and E or Cs
# and Ct into its own section, and by the next section's input (out, a voltage at the
# input of everything downstream, so units 1).
proc synth::ota_paths {caps} {
    foreach name {C E K1 A Cs Ct} { set $name [cap $caps $name] }
    dict create \
        ota1 [list [list p1 [expr {$C + $E + $K1}] 1] [list p2 $A 2]] \
        ota2 [list [list p1 [expr {$A + $Cs + $Ct}] 2] [list p1 $C 1] [list p2 $E 1] \
                  [list p1 $Cs 2] [list p2 $Ct 2] [list p1 1 out]]
}

# Output noise at vout of the kT/C and of every OTA's held white noise and flicker, with
# the interface and figures of the noise bench's estimate. Paths add in power.
proc synth::fold_estimate {spec sections otas temperature unit ginv} {
    variable boltzmann
    set gains [cascade_gains $sections $ginv [noise_points $spec]]
    set fs [dict get $spec fs_hz]
    set ktc 0.0
    set thermal 0.0
    set low 0.0
    set rows {}
    foreach section $sections gain $gains pair $otas {
        set caps [dict get $section caps]
        set paths [ota_paths $caps]
        lassign [switched_units $caps] switched1 switched2
        set node_gain [dict create 1 [lindex $gain 0] 2 [lindex $gain 1] out [lindex $gain 2]]
        foreach name {ota1 ota2} ota $pair switched [list $switched1 $switched2] node {1 2} {
            set weights [lmap value [dict get $ota flicker] { expr {$value * $fs / 2.0} }]
            set part_ktc [expr {2.0 * $boltzmann * $temperature / $unit * $switched *
                                [band_integral $spec [dict get $node_gain $node]]}]
            set part_thermal 0.0
            set part_flicker 0.0
            foreach path [dict get $paths $name] {
                lassign $path phase units target
                if {$units == 0} continue
                set values [dict get $node_gain $target]
                set part_thermal [expr {$part_thermal + $units * $units * [dict get $ota held_$phase] *
                                        [band_integral $spec $values]}]
                set part_flicker [expr {$part_flicker + $units * $units * [band_integral $spec $values $weights]}]
            }
            set ktc [expr {$ktc + $part_ktc}]
            set thermal [expr {$thermal + $part_thermal}]
            set low [expr {$low + $part_flicker}]
            lappend rows [list [dict get $section cell].$name $switched [dict get $ota beta_p1] \
                [expr {1e6 * sqrt([dict get $ota held_p1])}] [expr {1e6 * sqrt($part_thermal)}] \
                [expr {1e6 * sqrt($part_flicker)}] [expr {1e6 * sqrt($part_ktc)}]]
        }
    }
    dict create ktc_uv [expr {1e6 * sqrt($ktc)}] thermal_uv [expr {1e6 * sqrt($thermal)}] \
        flicker_uv [expr {1e6 * sqrt($low)}] ota_uv [expr {1e6 * sqrt($thermal + $low)}] \
        total_uv [expr {1e6 * sqrt($ktc + $thermal + $low)}] rows $rows
}

# The whole estimate at fast_hot of a set, with its source: fold::estimate once the noise
# bench's fold is in the tree, the synthesis's own fold until then
proc synth::whole_noise {spec sections loads model ginv} {
    lassign [ktc_scale $spec fast_hot] temperature unit
    set otas [ota_noise $spec $model $loads]
    if {[info commands ::fold::estimate] ne ""} {
        set estimate [::fold::estimate $spec $sections $otas $temperature $unit $ginv]
        dict set estimate source fold::estimate
    } else {
        set estimate [fold_estimate $spec $sections $otas $temperature $unit $ginv]
        dict set estimate source synth::fold_estimate
    }
    return $estimate
}

# In-band rms gain to vout of a held white sample at each OTA, and its DC gain (offset
# gain), both as the root sum of squares over the OTA's paths
proc synth::ota_gains {spec sections ginv} {
    set points [noise_points $spec]
    set inband [cascade_gains $sections $ginv $points]
    set dc [cascade_gains $sections $ginv [frequency_points 0.0 [dict get $spec fs_hz]]]
    set flat [band_integral $spec [lrepeat [llength $points] 1.0]]
    set out {}
    foreach section $sections gain $inband gain_dc $dc {
        set paths [ota_paths [dict get $section caps]]
        set row {}
        foreach name {ota1 ota2} {
            set noise 0.0
            set offset 0.0
            foreach path [dict get $paths $name] {
                lassign $path phase units target
                set index [dict get {1 0 2 1 out 2} $target]
                set noise [expr {$noise + $units * $units * [band_integral $spec [lindex $gain $index]] / $flat}]
                set offset [expr {$offset + $units * $units * [lindex $gain_dc $index 0]}]
            }
            lappend row [expr {sqrt($noise)}] [expr {sqrt($offset)}]
        }
        lappend out $row
    }
    return $out
}

# NOISE OF A ROUNDED SET

# Whole noise budget at fast_hot as a variance at vout, V^2
proc synth::noise_budget {spec} {
    expr {pow([dict get $spec noise_max_uv] * 1e-6, 2)}
}

# Constants of the quick noise of a set: 2kT/Cu at fast_hot, the unit at cap high and the
# OTA model
proc synth::noise_context {spec model} {
    variable boltzmann
    lassign [ktc_scale $spec fast_hot] temperature unit
    set weights [lmap point [noise_points $spec] {
        expr {[flicker_density $model [lindex $point 0]] * [dict get $spec fs_hz] / 2.0}
    }]
    dict create ktc [expr {2.0 * $boltzmann * $temperature / $unit}] unit_high [unit_farad $spec high] \
        model $model weights $weights
}

# Fold integrals of one section at one set of counts. The gain from x1 goes as A / D (B + Cs)
# and the gain from x2 as 1 / (B + Cs) while the poles hold, so the noise of any rounded
# set with the same poles can be scaled from them. The gain downstream does not change.
proc synth::node_integrals {spec sections index ginv context} {
    set gains [lindex [cascade_gains $sections $ginv [noise_points $spec]] $index]
    set caps [dict get [lindex $sections $index] caps]
    set feedback [expr {[cap $caps B] + [cap $caps Cs]}]
    set weights [dict get $context weights]
    set out [dict create gain1 [expr {double([cap $caps A]) / ([cap $caps D] * $feedback)}] \
        gain2 [expr {1.0 / $feedback}] last [expr {$index == [llength $sections] - 1}]]
    foreach node {1 2 out} values $gains {
        dict set out white$node [band_integral $spec $values]
        dict set out flicker$node [band_integral $spec $values $weights]
    }
    return $out
}

# Quick whole noise of one section's counts at vout (V^2), from its integrals. The next
# section's input is left off the second OTA's load, which overstates its held noise a
# little, and the last section carries the codec and the comparator.
proc synth::set_noise {spec caps integrals context} {
    dict with integrals {}
    set fixed [expr {$last ? [dict get $spec codec_pf] + [dict get $spec comparator_pf] : 0.0}]
    set model [dict get $context model]
    set unit_high [dict get $context unit_high]
    set feedback [expr {[cap $caps B] + [cap $caps Cs]}]
    set scale(1) [expr {pow(double([cap $caps A]) / ([cap $caps D] * $feedback) / $gain1, 2)}]
    set scale(2) [expr {pow(1.0 / $feedback / $gain2, 2)}]
    set scale(out) 1.0
    lassign [switched_units $caps] switched1 switched2
    set total [expr {[dict get $context ktc] * ($switched1 * $white1 * $scale(1) + $switched2 * $white2 * $scale(2))}]
    set held {}
    foreach row [phase_loads $caps 0 0 $fixed] name {ota1 ota1 ota2 ota2} phase {p1 p2 p1 p2} {
        lassign $row feedback input load fixed_pf
        set series [expr {$input > 0 ? double($feedback) * $input / ($feedback + $input) : 0.0}]
        set beta [expr {double($feedback) / ($feedback + $input)}]
        dict set held $name $phase [held_variance $model $beta [expr {($load + $series) * $unit_high * 1e12 + $fixed_pf}]]
    }
    dict for {name paths} [ota_paths $caps] {
        foreach path $paths {
            lassign $path phase units node
            set total [expr {$total + $units * $units * $scale($node) *
                             ([dict get $held $name $phase] * [set white$node] + [set flicker$node])}]
        }
    }
    return $total
}
