package require Tcl 8.6

namespace eval synth {
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23
    variable numeric_keys {
        fpass_hz ripple_db fstop_hz atten_db fs_hz ota_gain_db order_max
        unit_w_um unit_l_um cap_density_ff_um2 cap_dw_um
        cap_density_high_ff_um2 cap_dw_high_um cap_density_low_ff_um2 cap_dw_low_um
        noise_low_hz noise_high_hz temp_tt_k temp_fast_hot_k
        ripple_max_db gain_check_hz gain_tolerance_db loss_min_db ktc_max_uv
        units_max core_units_max integrating_max_pf load_max_pf
        core_radius_tolerance core_angle_tolerance core_s_min core_s_max
        codec_pf comparator_pf
    }
    variable group_members {
        1 {D C E K1}
        2 {B A K2 Cs Ct}
    }
    variable switched {C E K1 A Cs Ct}
}

proc synth::fail {message} {
    return -code error -errorcode {JORVAF SYNTH} $message
}

# SPECIFICATION

proc synth::read_spec {path} {
    variable numeric_keys
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read specification '$path'"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd

    set spec {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path:$number: expected 'key = value', got '$line'"
        }
        if {[dict exists $spec $key]} {
            fail "$path:$number: '$key' is given twice"
        }
        dict set spec $key [string trim $value]
    }

    set known [concat $numeric_keys cells]
    foreach key [dict keys $spec] {
        if {$key ni $known} {
            fail "$path: unknown key '$key'"
        }
    }
    foreach key $known {
        if {![dict exists $spec $key]} {
            fail "$path: missing key '$key'"
        }
    }
    foreach key $numeric_keys {
        set value [dict get $spec $key]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "$path: '$key' must be a finite number, got '$value'"
        }
        dict set spec $key [expr {double($value)}]
    }
    foreach cell [dict get $spec cells] {
        if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
            fail "$path: cell name '$cell' is not a lower-case identifier"
        }
    }
    if {[llength [lsort -unique [dict get $spec cells]]] != [llength [dict get $spec cells]]} {
        fail "$path: cell names repeat"
    }
    check_spec $path $spec
    return $spec
}

proc synth::check_spec {path spec} {
    dict with spec {}
    foreach key {fpass_hz fstop_hz fs_hz ripple_db atten_db ota_gain_db unit_w_um unit_l_um
                 cap_density_ff_um2 cap_density_high_ff_um2 cap_density_low_ff_um2
                 noise_high_hz temp_tt_k temp_fast_hot_k ripple_max_db gain_tolerance_db
                 ktc_max_uv units_max core_units_max integrating_max_pf load_max_pf
                 core_radius_tolerance core_angle_tolerance} {
        if {[dict get $spec $key] <= 0} {
            fail "$path: '$key' must be positive, got [dict get $spec $key]"
        }
    }
    foreach key {noise_low_hz codec_pf comparator_pf cap_dw_um cap_dw_high_um cap_dw_low_um} {
        if {[dict get $spec $key] < 0} {
            fail "$path: '$key' must not be negative, got [dict get $spec $key]"
        }
    }
    if {$fpass_hz >= $fstop_hz} {
        fail "$path: passband edge $fpass_hz Hz must lie below the stopband edge $fstop_hz Hz"
    }
    if {$fstop_hz >= $fs_hz / 2.0} {
        fail "$path: stopband edge $fstop_hz Hz must lie below half the clock ([expr {$fs_hz / 2.0}] Hz)"
    }
    if {$atten_db <= $ripple_db} {
        fail "$path: stopband loss $atten_db dB must exceed the passband ripple $ripple_db dB"
    }
    if {$ripple_max_db < $ripple_db} {
        fail "$path: ripple budget $ripple_max_db dB is below the design ripple $ripple_db dB"
    }
    if {$noise_low_hz >= $noise_high_hz || $noise_high_hz > $fs_hz / 2.0} {
        fail "$path: noise band $noise_low_hz to $noise_high_hz Hz is empty or above half the clock"
    }
    if {$gain_check_hz <= 0 || $gain_check_hz >= $fpass_hz} {
        fail "$path: gain check frequency $gain_check_hz Hz must lie inside the passband"
    }
    if {$core_s_min < 1 || $core_s_max < $core_s_min} {
        fail "$path: core Q sensitivity range $core_s_min to $core_s_max is not a range at or above 1"
    }
    if {$order_max < 2 || $order_max != int($order_max)} {
        fail "$path: order_max must be an integer of at least 2"
    }
    if {$core_units_max > $units_max} {
        fail "$path: core budget $core_units_max units exceeds the total budget $units_max units"
    }

    set order [chebyshev_order $spec]
    if {$order > $order_max} {
        fail "$path: the response needs order $order, above the maximum $order_max"
    }
    set sections [llength $cells]
    if {$order % 2 != 0} {
        fail "$path: the response needs odd order $order, which biquads cannot build"
    }
    if {$order != 2 * $sections} {
        fail "$path: the response needs order $order, but $sections section cells are listed"
    }
}

# UNIT CAPACITOR

proc synth::unit_farad {spec {corner tt}} {
    dict with spec {}
    switch -- $corner {
        tt       { set density $cap_density_ff_um2;      set dw $cap_dw_um }
        high     { set density $cap_density_high_ff_um2; set dw $cap_dw_high_um }
        low      { set density $cap_density_low_ff_um2;  set dw $cap_dw_low_um }
        default  { fail "unknown capacitor corner '$corner'" }
    }
    return [expr {$density * ($unit_w_um + $dw) * ($unit_l_um + $dw) * 1e-15}]
}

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
    set ratio [expr {sqrt((pow(10.0, $atten_db / 10.0) - 1.0) / (pow(10.0, $ripple_db / 10.0) - 1.0))}]
    expr {int(ceil([acosh $ratio] / [acosh [expr {$ws / $wp}]] - 1e-9))}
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

# Second-order section of an analog low-pass through the bilinear transform,
# returned as {b0 b1 b2 a1 a2} with a0 = 1
proc synth::bilinear_biquad {w0 q fs} {
    set k [expr {2.0 * $fs}]
    set a0 [expr {$k * $k + $k * $w0 / $q + $w0 * $w0}]
    set g [expr {$w0 * $w0 / $a0}]
    list $g [expr {2.0 * $g}] $g \
        [expr {(2.0 * $w0 * $w0 - 2.0 * $k * $k) / $a0}] \
        [expr {($k * $k - $k * $w0 / $q + $w0 * $w0) / $a0}]
}

# SECTION EQUATIONS

proc synth::cap {caps name} {
    if {[dict exists $caps $name]} { return [dict get $caps $name] }
    return 0
}

# Charge equations of one section in p1, with every OTA input at -vout/A0:
#   alpha1 V1 - beta1 V1/z = (E/z - C) V2 - K1 X + Q1
#   alpha2 V2 - beta2 V2/z = A V1/z - K2 (1 - 1/z) X + Q2
proc synth::section_coefficients {caps ginv} {
    foreach name {D C E K1 B A K2 Cs Ct} { set $name [cap $caps $name] }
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

proc synth::noise_step {} { return 10.0 }

proc synth::noise_points {spec} {
    dict with spec {}
    frequency_points [linear_range $noise_low_hz $noise_high_hz [noise_step]] $fs_hz
}

# kT/C noise of every group at vout, in units of 2kT/Cu (variance)
proc synth::group_noise {spec sections ginv} {
    set points [noise_points $spec]
    set step [expr {2.0 * [noise_step] / [dict get $spec fs_hz]}]
    set responses {}
    foreach section $sections {
        lappend responses [section_response [section_coefficients [dict get $section caps] $ginv] $points]
    }
    set count [llength $sections]
    set n [llength $points]
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        set integral1 0.0
        set integral2 0.0
        for {set p 0} {$p < $n} {incr p} {
            set down 1.0
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $responses $j $p] hr hi
                set down [expr {$down * ($hr * $hr + $hi * $hi)}]
            }
            lassign [lindex $responses $i $p] - - - - q1 q2
            set weight [expr {($p == 0 || $p == $n - 1) ? 0.5 : 1.0}]
            set integral1 [expr {$integral1 + $weight * $step * $q1 * $down}]
            set integral2 [expr {$integral2 + $weight * $step * $q2 * $down}]
        }
        set caps [dict get [lindex $sections $i] caps]
        set switched1 [expr {[cap $caps C] + [cap $caps E] + [cap $caps K1]}]
        set switched2 [expr {[cap $caps A] + [cap $caps Cs] + [cap $caps Ct]}]
        lappend groups [list [expr {$switched1 * $integral1}] [expr {$switched2 * $integral2}]]
    }
    return $groups
}

# Overall response, node peaks and design values of a cascade
proc synth::analyze {spec sections ginv} {
    dict with spec {}
    set points [peak_points $spec]
    set count [llength $points]

    set cumulative [lrepeat $count {1.0 0.0}]
    set node_peaks {}
    foreach section $sections {
        set coef [section_coefficients [dict get $section caps] $ginv]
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

# Output noise in uV rms from group noise indices at a temperature and unit capacitance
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

# Gain at one frequency of a cascade, for the gain trim
proc synth::gain_at {sections ginv point} {
    set re 1.0
    set im 0.0
    foreach section $sections {
        set coef [section_coefficients [dict get $section caps] $ginv]
        lassign [lindex [section_response $coef [list $point]] 0] hr hi
        set next [expr {$re * $hr - $im * $hi}]
        set im [expr {$re * $hi + $im * $hr}]
        set re $next
    }
    expr {hypot($re, $im)}
}

# SCALING

# Gains g and first-integrator scales a so that every section output and every
# first-integrator output peaks at the level of vout (0 dB overall)
proc synth::scale_sections {spec pairs core_index {core_sensitivity 1.0}} {
    set points [peak_points $spec]
    set cumulative [lrepeat [llength $points] {1.0 0.0}]
    set out {}
    set i 0
    foreach pair $pairs {
        set sensitivity [expr {$i == $core_index ? $core_sensitivity : 0}]
        set ratios [section_ratios [dict get $pair radius] [dict get $pair theta] 1.0 1.0 $sensitivity]
        set response [section_response [section_coefficients $ratios 0.0] $points]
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
        lappend out [dict merge $pair [dict create gain $gain scale $scale sensitivity $sensitivity]]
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
        lappend responses [section_response [section_coefficients $ratios 0.0] $points]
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

# Joint integer search: radius from B, Cs and Ct, angle from A C / D, zeros from A K1 = 4 K2 D
proc synth::core_candidates {spec section plain ginv} {
    dict with spec {}
    set b_max [expr {int(floor($integrating_max_pf * 1e-12 / [unit_farad $spec tt]))}]
    set gain [dict get $section gain]
    set scale [dict get $section scale]
    set candidates {}

    set targets {}
    for {set B 8} {$B <= $b_max} {incr B} {
        for {set Cs 1} {$Cs <= $B / 4} {incr Cs} {
            if {$plain} {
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
                foreach K2 [lsort -unique [list [expr {max(1, int(floor($k2_ideal)))}] \
                                               [expr {max(1, int(ceil($k2_ideal)))}]]] {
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

# Group 2 is rounded first, and group 1 is then solved for the rounded A/B and K2/B.
# The pole angle of a low-f0 section rests on the small difference ac - ae, so D is
# searched within 30% of its nominal size, and A within two units, for the counts that land closest to the target.
proc synth::plain_counts {plan m1 m2 {b_offset 0}} {
    set second [round_group [plan_ratios $plan] 2 $m2]
    dict incr second B $b_offset
    set B [dict get $second B]
    set K2 [dict get $second K2]
    set radius [dict get $plan radius]
    set theta [dict get $plan theta]
    set a0 [expr {double([dict get $second A]) / $B}]
    set nominal [round_group [dict create D 1.0 C [expr {(2.0 - 2.0 * $radius * cos($theta)) / $a0}] \
        E [expr {(1.0 - $radius * $radius) / $a0}] K1 [expr {4.0 * $K2 / ($a0 * $B)}]] 1 $m1]
    set d0 [dict get $nominal D]
    set best $nominal
    set best_error Inf
    set a_count [dict get $second A]
    for {set A [expr {max(1, $a_count - 2)}]} {$A <= $a_count + 2} {incr A} {
        set a [expr {double($A) / $B}]
        set c [expr {(2.0 - 2.0 * $radius * cos($theta)) / $a}]
        set e [expr {(1.0 - $radius * $radius) / $a}]
        for {set D [expr {max(1, int(floor(0.7 * $d0)))}]} {$D <= int(ceil(1.3 * $d0))} {incr D} {
            set C [expr {max(1, int(round($c * $D)))}]
            set E [expr {max(1, int(round($e * $D)))}]
            set ae [expr {$a * $E / $D}]
            set ac [expr {$a * $C / $D}]
            if {$ae >= 1.0} continue
            set r [expr {sqrt(1.0 - $ae)}]
            set cosine [expr {(2.0 - $ac) / (2.0 * $r)}]
            if {abs($cosine) >= 1.0} continue
            set error [expr {abs($r - $radius) / (1.0 - $radius) + abs(acos($cosine) / $theta - 1.0)}]
            if {$error < $best_error} {
                set best_error $error
                set best [dict create D $D C $C E $E K1 [expr {max(1, int(round(4.0 * $K2 * $D / double($A))))}] A $A]
            }
        }
    }
    dict merge $second $best
}

proc synth::assemble {plans multipliers core_index core_counts} {
    set sections {}
    set i 0
    foreach plan $plans {
        if {$i == $core_index} {
            lappend sections [dict create caps $core_counts]
        } else {
            lappend sections [dict create caps [plain_counts $plan {*}[lindex $multipliers $i]]]
        }
        incr i
    }
    return $sections
}

# Trim B of the plain sections by up to two units to hold the passband gain. K2 is
# often a single unit, so B carries the gain, and group 1 follows the trimmed A/B.
proc synth::trim_gain {spec plans multipliers core_index core_counts ginv target_db} {
    set point [lindex [frequency_points [list [dict get $spec gain_check_hz]] [dict get $spec fs_hz]] 0]
    set plain {}
    for {set i 0} {$i < [llength $plans]} {incr i} {
        if {$i != $core_index} { lappend plain $i }
    }
    set sections [assemble $plans $multipliers $core_index $core_counts]
    set offsets [lrepeat [llength $plain] -2]
    set best $sections
    set best_error Inf
    while 1 {
        set trial $sections
        foreach index $plain offset $offsets {
            if {![info exists built($index,$offset)]} {
                set built($index,$offset) [plain_counts [lindex $plans $index] {*}[lindex $multipliers $index] $offset]
            }
            lset trial $index [dict create caps $built($index,$offset)]
        }
        set error [expr {abs([db [gain_at $trial $ginv $point]] - $target_db)}]
        if {$error < $best_error - 1e-6} {
            set best_error $error
            set best $trial
        }
        set position 0
        while {$position < [llength $offsets] && [lindex $offsets $position] == 2} {
            lset offsets $position -2
            incr position
        }
        if {$position == [llength $offsets]} break
        lset offsets $position [expr {[lindex $offsets $position] + 1}]
    }
    return $best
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

# Fewest units with sum(N/m) within the budget and 1 <= m <= limit, by a continuous
# split (m ~ sqrt(N/U)) rounded up, then shedding units while the estimate holds
proc synth::allocate {noise units limits floors budget} {
    set count [llength $noise]
    set fixed [lrepeat $count 0]
    while 1 {
        set sum 0.0
        set held 0.0
        for {set g 0} {$g < $count} {incr g} {
            if {[lindex $fixed $g] > 0} {
                set held [expr {$held + [lindex $noise $g] / [lindex $fixed $g]}]
            } else {
                set sum [expr {$sum + sqrt([lindex $noise $g] * [lindex $units $g])}]
            }
        }
        set remaining [expr {$budget - $held}]
        if {$remaining <= 0} { return {} }
        set changed 0
        set multipliers {}
        for {set g 0} {$g < $count} {incr g} {
            if {[lindex $fixed $g] > 0} {
                lappend multipliers [lindex $fixed $g]
                continue
            }
            set m [expr {sqrt([lindex $noise $g] / [lindex $units $g]) * $sum / $remaining}]
            if {$m > [lindex $limits $g]} {
                lset fixed $g [lindex $limits $g]
                set changed 1
            } elseif {$m < [lindex $floors $g]} {
                lset fixed $g [expr {min([lindex $floors $g], [lindex $limits $g])}]
                set changed 1
            }
            lappend multipliers $m
        }
        if {!$changed} break
    }
    set multipliers [lmap m $multipliers limit $limits { expr {min($limit, int(ceil($m - 1e-9)))} }]
    set variance [list apply {{noise multipliers} {
        set v 0.0
        foreach n $noise m $multipliers { set v [expr {$v + $n / $m}] }
        return $v
    }}]
    if {[{*}$variance $noise $multipliers] > $budget} { return {} }
    while 1 {
        set best {}
        set best_saving 0
        for {set g 0} {$g < $count} {incr g} {
            set m [lindex $multipliers $g]
            if {$m <= max(1, [lindex $floors $g])} continue
            set trial [lreplace $multipliers $g $g [expr {$m - 1}]]
            if {[{*}$variance $noise $trial] > $budget} continue
            if {[lindex $units $g] > $best_saving} {
                set best_saving [lindex $units $g]
                set best $trial
            }
        }
        if {$best eq ""} break
        set multipliers $best
    }
    return $multipliers
}

# Complete the plain sections around one core set and check every budget
proc synth::design_with_core {spec scaled core_index core_counts ideal ginv} {
    variable boltzmann
    dict with spec {}
    lassign [ktc_scale $spec fast_hot] temperature unit
    set to_var [expr {2.0 * $boltzmann * $temperature / $unit}]
    set budget [expr {pow($ktc_max_uv * 1e-6, 2) / $to_var}]
    set b_max [expr {floor($integrating_max_pf * 1e-12 / [unit_farad $spec tt])}]

    # gain error of the rounded core against its ideal form
    set core [lindex $scaled $core_index]
    set point [lindex [frequency_points [list $gain_check_hz] $fs_hz] 0]
    set ideal_core [section_ratios [dict get $core radius] [dict get $core theta] \
        [dict get $core gain] [dict get $core scale] 1.0]
    set correction [expr {[gain_at [list [dict create caps $ideal_core]] 0.0 $point] /
                          [gain_at [list [dict create caps $core_counts]] 0.0 $point]}]
    set plans [plain_plans $scaled $core_index $correction $ginv]

    # noise and units of every plain group at m = 1
    set sections {}
    set unit_groups {}
    foreach plan $plans {
        if {$plan eq ""} {
            lappend sections [dict create caps $core_counts]
            lappend unit_groups {}
            continue
        }
        set ratios [plan_ratios $plan]
        set g1 [unit_group $ratios 1]
        set g2 [unit_group $ratios 2]
        lappend sections [dict create caps [dict merge $g1 $g2]]
        lappend unit_groups [list $g1 $g2]
    }
    set base [group_noise $spec $sections $ginv]
    set core_noise [expr {[lindex $base $core_index 0] + [lindex $base $core_index 1]}]
    set noise {}
    set units {}
    set limits {}
    set slots {}
    for {set i 0} {$i < [llength $plans]} {incr i} {
        if {$i == $core_index} continue
        foreach g {0 1} {
            set members [lindex $unit_groups $i $g]
            lappend noise [lindex $base $i $g]
            lappend units [sum_values $members]
            lappend limits [expr {max(1, int(floor($b_max / [tcl::mathfunc::max {*}[dict values $members]])))}]
            lappend slots [list $i $g]
        }
    }

    # allocate, build and check; an overloaded OTA lowers the cap on its section's
    # first group, and a response out of budget raises the floor of every first group
    set floors [lrepeat [llength $noise] 1]
    set reasons {}
    set scale 1.0
    for {set attempt 0} {$attempt < 60} {incr attempt} {
        set chosen [allocate $noise $units $limits $floors [expr {$scale * ($budget - $core_noise)}]]
        if {$chosen eq ""} {
            set reasons [list "kT/C budget out of reach within the capacitor limits"]
            break
        }
        set multipliers [lrepeat [llength $plans] {0 0}]
        foreach slot $slots m $chosen { lset multipliers {*}$slot $m }
        set sections [trim_gain $spec $plans $multipliers $core_index $core_counts $ginv [dict get $ideal gain_db]]
        set loads [ota_loads $spec $sections $cells]
        set overloaded {}
        foreach row $loads {
            if {[lindex $row 6] > $load_max_pf} { lappend overloaded [lindex $row 7] }
        }
        if {[llength $overloaded]} {
            set moved 0
            foreach section [lsort -unique $overloaded] {
                if {$section == $core_index} continue
                set slot [lsearch -exact $slots [list $section 0]]
                set m [lindex $multipliers $section 0]
                if {$m > 1} {
                    lset limits $slot [expr {$m - 1}]
                    lset floors $slot [expr {min([lindex $floors $slot], $m - 1)}]
                    set moved 1
                }
            }
            if {$moved} continue
        }
        set analysis [analyze $spec $sections $ginv]
        set noise_fh [noise_at $spec [dict get $analysis group_noise] fast_hot]
        set gain_error [expr {abs([dict get $analysis gain_db] - [dict get $ideal gain_db])}]
        if {[dict get $analysis ripple_db] > $ripple_max_db || $gain_error > $gain_tolerance_db} {
            set raised 0
            foreach slot $slots m $chosen limit $limits {
                if {[lindex $slot 1] == 0 && $m < $limit} {
                    set index [lsearch -exact $slots $slot]
                    lset floors $index [expr {min($limit, max($m + 1, int(ceil(1.25 * $m))))}]
                    set raised 1
                }
            }
            if {$raised} continue
        }
        if {$noise_fh > $ktc_max_uv} {
            set scale [expr {$scale * 0.97}]
            continue
        }
        break
    }
    if {![info exists analysis] || [llength $reasons]} {
        return [dict create ok 0 reason [join $reasons ", "]]
    }

    set largest_load [tcl::mathfunc::max {*}[lmap row $loads { lindex $row 6 }]]
    set largest_integrating 0
    foreach section $sections {
        set caps [dict get $section caps]
        set largest_integrating [expr {max($largest_integrating, [cap $caps D], [cap $caps B])}]
    }
    set integrating_pf [expr {$largest_integrating * [unit_farad $spec tt] * 1e12}]
    set total [total_units $sections]

    set ripple [dict get $analysis ripple_db]
    set gain_error [expr {abs([dict get $analysis gain_db] - [dict get $ideal gain_db])}]
    if {$ripple > $ripple_max_db} { lappend reasons [format "ripple %.3f dB" $ripple] }
    if {$gain_error > $gain_tolerance_db} { lappend reasons [format "gain error %.3f dB" $gain_error] }
    if {[dict get $analysis loss_stop_db] < $loss_min_db} {
        lappend reasons [format "loss %.2f dB" [dict get $analysis loss_stop_db]]
    }
    if {$noise_fh > $ktc_max_uv} { lappend reasons [format "kT/C %.1f uV" $noise_fh] }
    if {$total > $units_max} { lappend reasons "total $total units" }
    if {$integrating_pf > $integrating_max_pf} { lappend reasons [format "integrating %.2f pF" $integrating_pf] }
    if {$largest_load > $load_max_pf} { lappend reasons [format "load %.2f pF" $largest_load] }

    dict create ok [expr {[llength $reasons] == 0}] reason [join $reasons ", "] \
        sections $sections multipliers $multipliers analysis $analysis \
        loads [lmap row $loads { lrange $row 0 6 }] \
        total $total noise_fast_hot $noise_fh \
        noise_tt [noise_at $spec [dict get $analysis group_noise] tt] \
        core_noise [noise_uv [list [lindex [dict get $analysis group_noise] $core_index]] $temperature $unit] \
        largest_load $largest_load integrating_pf $integrating_pf
}

# Best full design over the core candidates of one kind: candidates are ranked by
# their own units plus the plain units that their kT/C leaves room for
proc synth::best_design {spec scaled core_index candidates ideal ginv {accept {}}} {
    variable boltzmann
    lassign [ktc_scale $spec fast_hot] temperature unit
    set to_var [expr {2.0 * $boltzmann * $temperature / $unit}]
    set budget [expr {pow([dict get $spec ktc_max_uv] * 1e-6, 2) / $to_var}]

    set plans [plain_plans $scaled $core_index 1.0 0.0]
    set sections {}
    set units {}
    foreach plan $plans {
        if {$plan eq ""} {
            lappend sections [dict create caps {D 1 C 1 B 1 A 1 K2 1}]
            continue
        }
        set ratios [plan_ratios $plan]
        set g1 [unit_group $ratios 1]
        set g2 [unit_group $ratios 2]
        lappend sections [dict create caps [dict merge $g1 $g2]]
        lappend units [sum_values $g1] [sum_values $g2]
    }
    set base [group_noise $spec $sections 0.0]
    set sum 0.0
    set u 0
    for {set i 0} {$i < [llength $plans]} {incr i} {
        if {$i == $core_index} continue
        foreach g {0 1} {
            set sum [expr {$sum + sqrt([lindex $base $i $g] * [lindex $units $u])}]
            incr u
        }
    }

    set ranked {}
    foreach candidate $candidates {
        lassign $candidate core_total counts
        if {$accept ne "" && ![{*}$accept $counts]} continue
        set own [group_noise $spec [list [dict create caps $counts]] $ginv]
        set left [expr {$budget - [lindex $own 0 0] - [lindex $own 0 1]}]
        if {$left <= 0} continue
        lappend ranked [list [expr {$core_total + $sum * $sum / $left}] $candidate]
    }
    set ranked [lsort -real -index 0 $ranked]

    set best {}
    foreach item [lrange $ranked 0 9] {
        lassign [lindex $item 1] core_total counts sensitivity radius theta
        set design [design_with_core $spec $scaled $core_index $counts $ideal $ginv]
        if {![dict get $design ok]} {
            variable misses
            lappend misses [format "S %.2f, core %s: %s" $sensitivity [join $counts { }] [dict get $design reason]]
            continue
        }
        dict set design core_counts $counts
        dict set design sensitivity $sensitivity
        dict set design core_radius $radius
        dict set design core_theta $theta
        dict set design core_total $core_total
        dict set design core_spread [spread $counts]
        if {$best eq "" || [dict get $design total] < [dict get $best total]} {
            set best $design
        }
    }
    return $best
}

# OUTPUT FILES

proc synth::captable_text {sections cells} {
    set lines [list "# generated by design/synth.tcl; do not edit" "section,cell,group,capacitor,units,ratio"]
    set i 0
    foreach section $sections {
        set caps [dict get $section caps]
        foreach group {1 2} reference {D B} {
            foreach name {D C E K1 B A K2 Cs Ct} {
                if {![dict exists $caps $name] || [group_of $name] != $group} continue
                set units [dict get $caps $name]
                lappend lines [format "%d,%s,%d,%s,%d,%.6f" [expr {$i + 1}] [lindex $cells $i] \
                    $group [string tolower $name] $units [expr {double($units) / [dict get $caps $reference]}]]
            }
        }
        incr i
    }
    return "[join $lines \n]\n"
}

proc synth::loads_text {loads} {
    set lines [list "# generated by design/synth.tcl; do not edit" \
        "ota,phase,feedback,input,load,fixed_pf,load_pf_cap_high"]
    foreach row $loads {
        lassign $row ota phase feedback input load fixed pf
        lappend lines [format "%s,%s,%d,%d,%d,%.2f,%.3f" $ota $phase $feedback $input $load $fixed $pf]
    }
    return "[join $lines \n]\n"
}

# Design values of the rounded filter with 75 dB OTAs, read by the benches.
proc synth::values_text {ppf} {
    set analysis [dict get $ppf analysis]
    set out [list "# generated by design/synth.tcl from design/jorvaf.spec; do not edit"]
    lappend out [format "gain_1k75_db = %.4f" [dict get $analysis gain_db]]
    lappend out [format "loss_4k7_db = %.3f" [dict get $analysis loss_stop_db]]
    lappend out [format "ripple_db = %.4f" [dict get $analysis ripple_db]]
    lappend out [format "dc_db = %.4f" [dict get $analysis dc_db]]
    lappend out [format "loss_7k_db = %.2f" [dict get $analysis loss_fs8_db]]
    return "[join $out \n]\n"
}

proc synth::report_text {spec pairs ranking chosen scaled ideal plain ppf ppf_note cells} {
    dict with spec {}
    set out {}
    lappend out "# generated by design/synth.tcl from design/jorvaf.spec; do not edit"
    lappend out ""
    lappend out "POLES"
    lappend out [format "order %d, Chebyshev %.2f dB on the prewarped edge %.1f Hz" \
        [chebyshev_order $spec] $ripple_db $fpass_hz]
    lappend out [format "%-12s %8s %10s %8s %9s %9s %9s" cell Q f0_hz radius theta gain scale]
    foreach section $scaled cell $cells {
        lappend out [format "%-12s %8.3f %10.1f %8.4f %9.5f %9.5f %9.5f" $cell [dict get $section q] \
            [dict get $section f0] [dict get $section radius] [dict get $section theta] \
            [dict get $section gain] [dict get $section scale]]
    }
    lappend out ""
    lappend out "NOISE AGAINST ORDER"
    lappend out [format "kT/C at the best split of %d units, 300 K and %.1f fF (tt), %.0f K and %.1f fF (fast_hot)" \
        [expr {int($units_max)}] [expr {[unit_farad $spec tt] * 1e15}] $temp_fast_hot_k [expr {[unit_farad $spec low] * 1e15}]]
    lappend out [format "%-28s %-20s %9s %9s" "Q order" "rms gain to vout" tt_uv fast_hot_uv]
    foreach result $ranking {
        set qs [join [lmap q [dict get $result qs] { format %.2f $q }] " "]
        set gains [join [lmap g [dict get $result gains] { format %.1f $g }] " "]
        lappend out [format "%-28s %-20s %9.1f %9.1f" $qs $gains [dict get $result noise_tt] [dict get $result noise_fast_hot]]
    }
    lappend out "chosen order: [join [lmap q [dict get $chosen qs] { format %.2f $q }] { }]"
    lappend out ""

    lappend out "IDEAL RESPONSE"
    lappend out [format "dc %.2f dB, %g Hz %.2f dB, %g Hz %.2f dB, loss at %g Hz %.2f dB, loss at %g Hz %.1f dB" \
        [dict get $ideal dc_db] $gain_check_hz [dict get $ideal gain_db] $fpass_hz [dict get $ideal edge_db] \
        $fstop_hz [dict get $ideal loss_stop_db] [expr {$fs_hz / 8}] [dict get $ideal loss_fs8_db]]
    lappend out ""

    lappend out "CORE, PLAIN AGAINST POSITIVE FEEDBACK"
    lappend out [format "%-22s %10s %10s" "" plain positive_feedback]
    set rows {
        sensitivity "Q sensitivity S" %.2f
        core_total "core units" %d
        core_spread "core spread" %.1f
        core_noise "core kT/C, uV fast_hot" %.1f
        total "filter units" %d
        noise_fast_hot "filter kT/C, uV fast_hot" %.1f
    }
    foreach {key label fmt} $rows {
        set values {}
        foreach design [list $plain $ppf] {
            lappend values [expr {$design eq "" ? "none" : [format $fmt [dict get $design $key]]}]
        }
        lappend out [format "%-26s %10s %10s" $label {*}$values]
    }
    foreach design [list $plain $ppf] label {plain positive_feedback} {
        if {$design eq ""} continue
        lappend out "$label counts: [dict get $design core_counts]"
        lappend out [format "$label radius %.6f (target within %g), angle %.6f rad" \
            [dict get $design core_radius] $core_radius_tolerance [dict get $design core_theta]]
    }
    lappend out $ppf_note
    lappend out ""

    set analysis [dict get $ppf analysis]
    lappend out "ROUNDED FILTER WITH [format %g $ota_gain_db] dB OTAS"
    lappend out [format "%-28s %10s %10s" figure design ideal]
    lappend out [format "%-28s %10.3f %10.3f" "gain at [format %g $gain_check_hz] Hz, dB" [dict get $analysis gain_db] [dict get $ideal gain_db]]
    lappend out [format "%-28s %10.3f %10.3f" "ripple to [format %g $fpass_hz] Hz, dB" [dict get $analysis ripple_db] [dict get $ideal ripple_db]]
    lappend out [format "%-28s %10.3f %10.3f" "dc gain, dB" [dict get $analysis dc_db] [dict get $ideal dc_db]]
    lappend out [format "%-28s %10.2f %10.2f" "loss at [format %g $fstop_hz] Hz, dB" [dict get $analysis loss_stop_db] [dict get $ideal loss_stop_db]]
    lappend out [format "%-28s %10.1f %10.1f" "loss at [format %g [expr {$fs_hz / 8}]] Hz, dB" [dict get $analysis loss_fs8_db] [dict get $ideal loss_fs8_db]]
    lappend out [format "%-28s %10.1f" "kT/C at tt, uV rms" [dict get $ppf noise_tt]]
    lappend out [format "%-28s %10.1f" "kT/C at fast_hot, uV rms" [dict get $ppf noise_fast_hot]]
    lappend out [format "%-28s %10d" "total units" [dict get $ppf total]]
    lappend out [format "%-28s %10.2f" "largest integrating, pF" [dict get $ppf integrating_pf]]
    lappend out [format "%-28s %10.2f" "largest OTA load, pF" [dict get $ppf largest_load]]
    lappend out ""

    lappend out "SECTIONS"
    lappend out [format "%-12s %6s %6s %6s %5s %6s %5s %5s %5s %5s %6s %7s %7s %7s" \
        cell D C E K1 B A K2 Cs Ct units spread v1_peak v2_peak]
    foreach section [dict get $ppf sections] cell $cells peaks [dict get $analysis node_peaks] {
        set caps [dict get $section caps]
        set values [lmap name {D C E K1 B A K2 Cs Ct} { expr {[dict exists $caps $name] ? [dict get $caps $name] : 0} }]
        lappend out [format "%-12s %6d %6d %6d %5d %6d %5d %5d %5d %5d %6d %7.1f %7.3f %7.3f" $cell {*}$values \
            [sum_values $caps] [spread $caps] {*}$peaks]
    }
    lappend out "K3 is 0 in every section and is not built."
    lappend out ""

    lappend out "OTA LOADS AT CAP HIGH"
    lappend out [format "%-18s %5s %8s %6s %5s %8s %8s" ota phase feedback input load fixed_pf load_pf]
    foreach row [dict get $ppf loads] {
        lappend out [format "%-18s %5s %8d %6d %5d %8.2f %8.3f" {*}$row]
    }
    return "[join $out \n]\n"
}

# MAIN

proc synth::run {spec_path design_dir spice_dir} {
    variable misses {}
    set spec [read_spec $spec_path]
    set ginv [expr {pow(10.0, -[dict get $spec ota_gain_db] / 20.0)}]
    set cells [dict get $spec cells]

    set pairs [pole_pairs $spec]
    set ranking [rank_orders $spec $pairs]
    set chosen [lindex $ranking 0]
    set ordered [lmap index [dict get $chosen order] { lindex $pairs $index }]
    set qs [lmap pair $ordered { dict get $pair q }]
    set core_index [lsearch -exact $qs [tcl::mathfunc::max {*}$qs]]
    if {$core_index != [llength $ordered] - 1} {
        fail "the quietest order puts the highest-Q section at position [expr {$core_index + 1}], not in the last cell"
    }
    set scaled [scale_sections $spec $ordered $core_index]

    # ideal response
    set ideal_sections {}
    foreach section $scaled {
        lappend ideal_sections [dict create caps [section_ratios [dict get $section radius] \
            [dict get $section theta] [dict get $section gain] [dict get $section scale] [dict get $section sensitivity]]]
    }
    set ideal [analyze $spec $ideal_sections 0.0]

    # core designs
    set core [lindex $scaled $core_index]
    set plain_candidates [core_candidates $spec $core 1 $ginv]
    set plain [best_design $spec $scaled $core_index $plain_candidates $ideal $ginv]
    set ppf_candidates [core_candidates $spec $core 0 $ginv]
    set ppf {}
    set ppf_note ""
    if {$plain ne ""} {
        set accept [list apply {{spread_limit total_limit counts} {
            expr {[synth::spread $counts] < $spread_limit && [synth::sum_values $counts] < $total_limit}
        }} [dict get $plain core_spread] [dict get $plain core_total]]
        set ppf [best_design $spec $scaled $core_index $ppf_candidates $ideal $ginv $accept]
        if {$ppf ne ""} {
            set ppf_note "The positive-feedback core is below the plain core in both spread and total."
        }
    }
    if {$ppf eq ""} {
        set ppf [best_design $spec $scaled $core_index $ppf_candidates $ideal $ginv]
        set ppf_note "No positive-feedback set is below the plain core in both spread and total; the smallest one that holds every limit is kept."
    }
    if {$ppf eq ""} {
        variable misses
        fail "no capacitor set with S in [dict get $spec core_s_min] to [dict get $spec core_s_max] holds every budget; the first sets tried (plain core first) miss by\n  [join [lrange $misses 0 4] "\n  "]"
    }

    # outputs, renamed into place only once every one of them is written
    set here [file dirname [file normalize [info script]]]
    set targets [list [file join $design_dir captable.csv] [file join $design_dir loads.csv] \
        [file join $design_dir report.txt] [file join $design_dir values.txt] [file join $spice_dir banks.spice]]
    set texts [list [captable_text [dict get $ppf sections] $cells] [loads_text [dict get $ppf loads]] \
        [report_text $spec $pairs $ranking $chosen $scaled $ideal $plain $ppf $ppf_note $cells] \
        [values_text $ppf]]
    set temporaries [lmap target $targets { format %s.tmp[pid] $target }]
    try {
        foreach temporary [lrange $temporaries 0 3] text $texts {
            set fd [open $temporary w]
            puts -nonewline $fd $text
            close $fd
        }
        exec [info nameofexecutable] [file join $::synth::home banks.tcl] \
            [lindex $temporaries 0] [lindex $temporaries 4] 2>@1
        foreach temporary $temporaries target $targets {
            file rename -force $temporary $target
        }
    } on error {message} {
        foreach temporary $temporaries { file delete -force $temporary }
        fail "writing outputs failed: $message"
    }
    dict create ppf $ppf plain $plain ideal $ideal ranking $ranking chosen $chosen scaled $scaled
}

set synth::home [file dirname [file normalize [info script]]]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname $synth::home]
    set options [dict create -spec [file join $root design jorvaf.spec] \
        -design [file join $root design] -spice [file join $root spice]]
    if {[llength $argv] % 2 != 0} {
        puts stderr "usage: tclsh design/synth.tcl ?-spec FILE? ?-design DIR? ?-spice DIR?"
        exit 2
    }
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            puts stderr "synth: unknown option '$option'"
            exit 2
        }
        dict set options $option $value
    }
    if {[catch {synth::run [dict get $options -spec] [dict get $options -design] [dict get $options -spice]} result]} {
        puts stderr "synth: $result"
        exit 1
    }
    set ppf [dict get $result ppf]
    set analysis [dict get $ppf analysis]
    puts [format "synth: S %.2f, %d units, ripple %.3f dB, gain %.3f dB, loss %.2f dB, kT/C %.1f uV at fast_hot" \
        [dict get $ppf sensitivity] [dict get $ppf total] [dict get $analysis ripple_db] \
        [dict get $analysis gain_db] [dict get $analysis loss_stop_db] [dict get $ppf noise_fast_hot]]
}
