# Places the Chebyshev poles, solves the section equations and scales the cascade for dynamic range.

# CHEBYSHEV PROTOTYPE

proc synth::acosh {x} { expr {log($x + sqrt($x * $x - 1.0))} }
proc synth::asinh {x} { expr {log($x + sqrt($x * $x + 1.0))} }

proc synth::prewarp {f fs} {
    variable pi
    expr {2.0 * $fs * tan($pi * $f / $fs)}
}

proc synth::chebyshev_order {spec} {
    dict with spec {}
    set wp [prewarp $fpass_hz $fs_hz]
    set ws [prewarp $fstop_hz $fs_hz]
    set passband [expr {pow(10.0, $ripple_db / 10.0) - 1.0}]
    set stopband [expr {pow(10.0, $atten_db / 10.0) - 1.0}]
    if {$passband <= 0.0} {
        fail "'ripple_db' = $ripple_db dB is too small to compute with: 10^(ripple_db/10) - 1 rounds to 0"
    }
    if {$stopband == Inf} {
        fail "'atten_db' = $atten_db dB is too large to compute with: 10^(atten_db/10) overflows"
    }
    set order [expr {[acosh [expr {sqrt($stopband / $passband)}]] / [acosh [expr {$ws / $wp}]]}]
    if {$order > 1000} {
        fail "the response needs an order above 1000"
    }
    expr {int(ceil($order - 1e-9))}
}

# Pole pairs of the prewarped prototype, mapped by s = 2 fs (1 - 1/z) / (1 + 1/z)
proc synth::pole_pairs {spec} {
    variable pi
    dict with spec {}
    set order [chebyshev_order $spec]
    set wp [prewarp $fpass_hz $fs_hz]
    set epsilon [expr {sqrt(pow(10.0, $ripple_db / 10.0) - 1.0)}]
    set v [expr {[asinh [expr {1.0 / $epsilon}]] / $order}]

    set pairs {}
    for {set k 1} {$k <= $order / 2} {incr k} {
        set angle [expr {(2 * $k - 1) * $pi / (2.0 * $order)}]
        set sigma [expr {-$wp * sinh($v) * sin($angle)}]
        set omega [expr {$wp * cosh($v) * cos($angle)}]
        set w0 [expr {hypot($sigma, $omega)}]
        lassign [bilinear_pole $sigma $omega $fs_hz] radius theta
        lappend pairs [dict create q [expr {$w0 / (-2.0 * $sigma)}] f0 [expr {$w0 / (2.0 * $pi)}] \
            sigma $sigma omega $omega radius $radius theta $theta]
    }
    return $pairs
}

proc synth::bilinear_pole {sigma omega fs} {
    set x [expr {$sigma / (2.0 * $fs)}]
    set y [expr {$omega / (2.0 * $fs)}]
    set re_num [expr {1.0 + $x}]
    set re_den [expr {1.0 - $x}]
    set den [expr {$re_den * $re_den + $y * $y}]
    set re [expr {($re_num * $re_den - $y * $y) / $den}]
    set im [expr {($y * $re_den + $re_num * $y) / $den}]
    list [expr {hypot($re, $im)}] [expr {atan2($im, $re)}]
}

# SECTION EQUATIONS

proc synth::cap {caps name} {
    if {[dict exists $caps $name]} { return [dict get $caps $name] }
    return 0
}

# Charge equations of one section in p1, with every OTA input at -vout/A0:
#   alpha1 V1 - beta1 V1/z = (E/z - C) V2 - K1 X + Q1
#   alpha2 V2 - beta2 V2/z = A V1/z - K2 (1 - 1/z) X + Q2
# The drawn core (a core set with Cs) transfers its switched charge into D and B short by
# core_loss. A set is taken as the core when core is 1, or when core is empty and the set
# has Ct, because an F-type plain section has Cs as well.
proc synth::section_coefficients {caps ginv {core {}}} {
    variable core_loss
    foreach name {D C E K1 B A K2 Cs Ct} { set $name [cap $caps $name] }
    if {$core eq ""} { set core [expr {$Ct > 0}] }
    if {$core && $Cs > 0} {
        foreach name {C K1 A} { set $name [expr {[set $name] * (1.0 - $core_loss)}] }
    }
    set alpha1 [expr {$D * (1.0 + $ginv) + ($C + $E + $K1) * $ginv}]
    set beta1  [expr {$D * (1.0 + $ginv)}]
    set alpha2 [expr {($B + $Cs) * (1.0 + $ginv) + ($A + $K2 + $Ct) * $ginv}]
    set beta2  [expr {$B * (1.0 + $ginv) + $K2 * $ginv + $Ct}]
    set den [list [expr {$alpha1 * $alpha2}] \
        [expr {$A * $C - $alpha1 * $beta2 - $alpha2 * $beta1}] \
        [expr {$beta1 * $beta2 - $A * $E}]]
    set num [list [expr {-$K2 * $alpha1}] \
        [expr {-($A * $K1 - $K2 * $alpha1 - $K2 * $beta1)}] \
        [expr {-$K2 * $beta1}]]
    dict create num $num den $den alpha1 $alpha1 beta1 $beta1 alpha2 $alpha2 beta2 $beta2 A $A K2 $K2
}

# Core flag of a section dict, empty when the dict does not say
proc synth::core_flag {section} {
    if {[dict exists $section core]} { return [dict get $section core] }
    return {}
}

proc synth::denominator_poles {den} {
    lassign $den d0 d1 d2
    set radius [expr {sqrt($d2 / $d0)}]
    set cosine [expr {-$d1 / (2.0 * $d0 * $radius)}]
    if {abs($cosine) >= 1.0} {
        fail "section poles are real (cos = $cosine)"
    }
    list $radius [expr {acos($cosine)}]
}

# Frequency points as {f cos(w) sin(w) cos(2w) sin(2w)}
proc synth::frequency_points {frequencies fs} {
    variable pi
    set points {}
    foreach f $frequencies {
        set w [expr {2.0 * $pi * $f / $fs}]
        lappend points [list $f [expr {cos($w)}] [expr {sin($w)}] [expr {cos(2.0 * $w)}] [expr {sin(2.0 * $w)}]]
    }
    return $points
}

proc synth::linear_range {low high step} {
    set values {}
    set count [expr {int(round(($high - $low) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {$low + $i * $step}]
    }
    return $values
}

# Section response at each point: {Hre Him V1re V1im Q1mag2 Q2mag2}, where Q1 and Q2
# are the gains from charge (in units) on x1 and x2 to the section output
proc synth::section_response {coef points} {
    lassign [dict get $coef num] n0 n1 n2
    lassign [dict get $coef den] d0 d1 d2
    dict with coef {}
    set out {}
    foreach point $points {
        lassign $point f c1 s1 c2 s2
        set nr [expr {$n0 + $n1 * $c1 + $n2 * $c2}]
        set ni [expr {-$n1 * $s1 - $n2 * $s2}]
        set dr [expr {$d0 + $d1 * $c1 + $d2 * $c2}]
        set di [expr {-$d1 * $s1 - $d2 * $s2}]
        set dm [expr {$dr * $dr + $di * $di}]
        set hr [expr {($nr * $dr + $ni * $di) / $dm}]
        set hi [expr {($ni * $dr - $nr * $di) / $dm}]
        # V1 = z ((alpha2 - beta2/z) H + K2 (1 - 1/z)) / A
        set pr [expr {$alpha2 - $beta2 * $c1}]
        set pi_ [expr {$beta2 * $s1}]
        set ur [expr {$pr * $hr - $pi_ * $hi + $K2 * (1.0 - $c1)}]
        set ui [expr {$pr * $hi + $pi_ * $hr + $K2 * $s1}]
        set vr [expr {($ur * $c1 - $ui * $s1) / $A}]
        set vi [expr {($ur * $s1 + $ui * $c1) / $A}]
        set q1 [expr {$A * $A / $dm}]
        set qr [expr {$alpha1 - $beta1 * $c1}]
        set qi [expr {$beta1 * $s1}]
        set q2 [expr {($qr * $qr + $qi * $qi) / $dm}]
        lappend out [list $hr $hi $vr $vi $q1 $q2]
    }
    return $out
}

# Ideal capacitor ratios (D = B = 1) of a section with gain g and first-integrator
# scale a; sensitivity 0 selects the E-type section, S >= 1 the core with Cs and Ct
proc synth::section_ratios {radius theta gain scale sensitivity} {
    set r2 [expr {$radius * $radius}]
    set rc [expr {2.0 * $radius * cos($theta)}]
    if {$sensitivity == 0} {
        return [dict create D 1.0 C [expr {(2.0 - $rc) / $scale}] E [expr {(1.0 - $r2) / $scale}] \
            K1 [expr {4.0 * $gain / $scale}] B 1.0 A $scale K2 $gain]
    }
    set s [expr {(1.0 - $r2) / ($r2 - 1.0 + 1.0 / $sensitivity)}]
    set t [expr {$s * ($sensitivity - 1.0) / $sensitivity}]
    set ac [expr {2.0 + $s + $t - $rc * (1.0 + $s)}]
    set k2 [expr {$gain * (1.0 + $s)}]
    set ratios [dict create D 1.0 C [expr {$ac / $scale}] K1 [expr {4.0 * $k2 / $scale}] \
        B 1.0 A $scale K2 $k2 Cs $s]
    if {$t > 0} { dict set ratios Ct $t }
    return $ratios
}

# ANALYSIS

proc synth::complex_product {a b} {
    set out {}
    foreach x $a y $b {
        lassign $x ar ai
        lassign $y br bi
        lappend out [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
    }
    return $out
}

proc synth::db {x} { expr {20.0 * log10($x)} }

proc synth::magnitude {c} { expr {hypot([lindex $c 0], [lindex $c 1])} }

proc synth::peak_points {spec} {
    dict with spec {}
    set fine [linear_range 0.0 [expr {$fstop_hz * 1.3}] 2.5]
    set coarse [linear_range [expr {$fstop_hz * 1.3 + 50.0}] [expr {$fs_hz / 2.0}] 50.0]
    frequency_points [concat $fine $coarse $fpass_hz $gain_check_hz $fstop_hz [expr {$fs_hz / 8.0}]] $fs_hz
}

proc synth::analyze {spec sections ginv} {
    dict with spec {}
    set points [peak_points $spec]
    set count [llength $points]

    set cumulative [lrepeat $count {1.0 0.0}]
    set node_peaks {}
    foreach section $sections {
        set coef [section_coefficients [dict get $section caps] $ginv [core_flag $section]]
        set h {}
        set v1 {}
        foreach item [section_response $coef $points] {
            lappend h [lrange $item 0 1]
            lappend v1 [lrange $item 2 3]
        }
        set v1_peak 0.0
        foreach c [complex_product $cumulative $v1] {
            set v1_peak [expr {max($v1_peak, [magnitude $c])}]
        }
        set cumulative [complex_product $cumulative $h]
        set v2_peak 0.0
        foreach c $cumulative {
            set v2_peak [expr {max($v2_peak, [magnitude $c])}]
        }
        lappend node_peaks [list $v1_peak $v2_peak]
    }

    set passband_max 0.0
    set passband_min Inf
    set overall {}
    foreach point $points c $cumulative {
        set m [magnitude $c]
        lappend overall $m
        if {[lindex $point 0] <= $fpass_hz} {
            set passband_max [expr {max($passband_max, $m)}]
            set passband_min [expr {min($passband_min, $m)}]
        }
    }
    set at [lrange $overall end-3 end]

    dict create node_peaks $node_peaks \
        dc_db [db [lindex $overall 0]] \
        ripple_db [expr {[db $passband_max] - [db $passband_min]}] \
        passband_max_db [db $passband_max] \
        edge_db [db [lindex $at 0]] \
        gain_db [db [lindex $at 1]] \
        loss_stop_db [expr {-[db [lindex $at 2]]}] \
        loss_fs8_db [expr {-[db [lindex $at 3]]}] \
        group_noise [group_noise $spec $sections $ginv]
}


proc synth::gain_at {sections ginv point} {
    set re 1.0
    set im 0.0
    foreach section $sections {
        set coef [section_coefficients [dict get $section caps] $ginv [core_flag $section]]
        lassign [lindex [section_response $coef [list $point]] 0] hr hi
        set next [expr {$re * $hr - $im * $hi}]
        set im [expr {$re * $hi + $im * $hr}]
        set re $next
    }
    expr {hypot($re, $im)}
}

# SCALING

# Gains g and first-integrator scales a so that every section output and every
# first-integrator output peaks at the level of vout (0 dB overall). A plain section is
# E type at sensitivity 0 and F type at 1; plain gives one sensitivity for all of them
# or one for each section.
proc synth::scale_sections {spec pairs core_index {core_sensitivity 1.0} {plain 0}} {
    set points [peak_points $spec]
    set cumulative [lrepeat [llength $points] {1.0 0.0}]
    set out {}
    set i 0
    foreach pair $pairs {
        set core [expr {$i == $core_index}]
        set sensitivity [expr {$core ? $core_sensitivity : [lindex $plain [expr {[llength $plain] > 1 ? $i : 0}]]}]
        set ratios [section_ratios [dict get $pair radius] [dict get $pair theta] 1.0 1.0 $sensitivity]
        set response [section_response [section_coefficients $ratios 0.0 $core] $points]
        set h {}
        set v1 {}
        foreach item $response {
            lappend h [lrange $item 0 1]
            lappend v1 [lrange $item 2 3]
        }
        set peak 0.0
        foreach c [complex_product $cumulative $h] { set peak [expr {max($peak, [magnitude $c])}] }
        set gain [expr {1.0 / $peak}]
        set peak 0.0
        foreach c [complex_product $cumulative $v1] { set peak [expr {max($peak, [magnitude $c])}] }
        set scale [expr {$gain * $peak}]
        set cumulative [complex_product $cumulative [lmap c $h {
            list [expr {$gain * [lindex $c 0]}] [expr {$gain * [lindex $c 1]}]
        }]]
        lappend out [dict merge $pair [dict create gain $gain scale $scale sensitivity $sensitivity core $core]]
        incr i
    }
    return $out
}

# In-band rms gain from each section output to vout
proc synth::inband_gains {spec scaled} {
    set points [noise_points $spec]
    set responses {}
    foreach section $scaled {
        set ratios [section_ratios [dict get $section radius] [dict get $section theta] \
            [dict get $section gain] [dict get $section scale] [dict get $section sensitivity]]
        lappend responses [section_response [section_coefficients $ratios 0.0 [core_flag $section]] $points]
    }
    set gains {}
    set n [llength $points]
    for {set i 0} {$i < [llength $scaled] - 1} {incr i} {
        set sum 0.0
        for {set p 0} {$p < $n} {incr p} {
            set down 1.0
            for {set j [expr {$i + 1}]} {$j < [llength $scaled]} {incr j} {
                lassign [lindex $responses $j $p] hr hi
                set down [expr {$down * ($hr * $hr + $hi * $hi)}]
            }
            set sum [expr {$sum + $down}]
        }
        lappend gains [expr {sqrt($sum / $n)}]
    }
    return $gains
}
