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
        units_max core_units_max integrating_max_pf load_max_pf node_peak_max
        core_radius_tolerance core_angle_tolerance core_s_min core_s_max
        codec_pf comparator_pf core_charge_loss
    }
    variable group_members {
        1 {D C E K1}
        2 {B A K2 Cs Ct}
    }
    variable switched {C E K1 A Cs Ct}
    # units and kT/C at fast_hot of the set that the first-fit search of the first cut kept
    variable first_cut {1321 336.4}
    # fraction of the switched charge that the drawn core's integrators leave untransferred,
    # set from the specification file by run
    variable core_loss 0.0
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
        if {![string is double -strict $value] || [string match -nocase *n* $value] ||
            abs(double($value)) == Inf} {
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
                 ktc_max_uv units_max core_units_max integrating_max_pf load_max_pf node_peak_max
                 core_radius_tolerance core_angle_tolerance} {
        if {[dict get $spec $key] <= 0} {
            fail "$path: '$key' must be positive, got [dict get $spec $key]"
        }
    }
    foreach key {noise_low_hz codec_pf comparator_pf cap_dw_um cap_dw_high_um cap_dw_low_um core_charge_loss} {
        if {[dict get $spec $key] < 0} {
            fail "$path: '$key' must not be negative, got [dict get $spec $key]"
        }
    }
    if {$core_charge_loss >= 0.01} {
        fail "$path: core charge loss $core_charge_loss is not a small fraction"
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

    if {[catch {chebyshev_order $spec} order]} {
        fail "$path: $order"
    }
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
# The core (a set with Cs) transfers its switched charge into D and B short by core_loss.
proc synth::section_coefficients {caps ginv} {
    variable core_loss
    foreach name {D C E K1 B A K2 Cs Ct} { set $name [cap $caps $name] }
    if {$Cs > 0} {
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

# Options as {units noise ...}: fewest units first, each one quieter than the one before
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

# Data rows of a generated CSV file as {line_number line}, after its header line
proc synth::csv_rows {path header what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $what '$path'"
    }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set rows {}
    set seen_header 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {!$seen_header} {
            if {$line ne $header} { fail "$path:$number: expected header '$header'" }
            set seen_header 1
            continue
        }
        lappend rows [list $number $line]
    }
    return $rows
}

# Sections of a capacitor table as written by captable_text, in table order
proc synth::read_captable {path} {
    set cells {}
    set caps {}
    foreach row [csv_rows $path "section,cell,group,capacitor,units,ratio" "capacitor table"] {
        lassign $row number line
        lassign [split $line ,] section cell group capacitor units
        set names {d D c C e E k1 K1 b B a A k2 K2 cs Cs ct Ct}
        if {[llength [split $line ,]] != 6 || ![string is integer -strict $units] || $units < 1 ||
            ![dict exists $names $capacitor]} {
            fail "$path:$number: bad row '$line'"
        }
        if {$cell ni $cells} { lappend cells $cell }
        dict set caps $cell [dict get $names $capacitor] $units
    }
    if {![llength $cells]} { fail "$path: no capacitors" }
    lmap cell $cells { dict create cell $cell caps [dict get $caps $cell] }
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

# Design values of the rounded filter with 75 dB OTAs, read by the benches. The core's
# own gain is from its input to its output.
proc synth::values_text {ppf core_gain} {
    set analysis [dict get $ppf analysis]
    set out [list "# generated by design/synth.tcl from design/jorvaf.spec; do not edit"]
    lappend out [format "gain_1k75_db = %.4f" [dict get $analysis gain_db]]
    lappend out [format "loss_4k7_db = %.3f" [dict get $analysis loss_stop_db]]
    lappend out [format "ripple_db = %.4f" [dict get $analysis ripple_db]]
    lappend out [format "dc_db = %.4f" [dict get $analysis dc_db]]
    lappend out [format "loss_7k_db = %.2f" [dict get $analysis loss_fs8_db]]
    lappend out [format "ppf_gain_1k75_db = %.4f" $core_gain]
    return "[join $out \n]\n"
}

proc synth::report_text {spec ranking chosen scaled ideal ppf kinds core_rows trade core_gain cells} {
    variable first_cut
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

    lappend out "SMALLEST SET AGAINST THE KT/C SHARE"
    lappend out "Every set holds the ripple, gain, loss, node peak ([format %g $node_peak_max]), load and capacitor budgets."
    lappend out [format "%-16s %7s %9s %7s %5s %9s %9s" "kT/C budget, uV" units fast_hot tt core S "load, pF"]
    foreach row $trade {
        lassign $row share design
        if {![dict get $design ok]} {
            lappend out [format "%-16.1f %7s   none within %d units and %g pF" $share - [expr {int($units_max)}] $load_max_pf]
            continue
        }
        lappend out [format "%-16.1f %7d %9.1f %7.1f %5d %5.2f %9.2f" $share [dict get $design total] \
            [dict get $design noise_fast_hot] [dict get $design noise_tt] [dict get $design core_total] \
            [dict get $design sensitivity] [dict get $design largest_load]]
        if {abs($share - [lindex $first_cut 1]) < 1e-6} { set at_first_cut [dict get $design total] }
    }
    if {[info exists at_first_cut]} {
        lappend out [format "The first cut kept the first set that held (%d units at %.1f uV). At that kT/C the smallest\nset has %d units, %d fewer (%.0f%%)." \
            {*}$first_cut $at_first_cut [expr {[lindex $first_cut 0] - $at_first_cut}] \
            [expr {100.0 * ([lindex $first_cut 0] - $at_first_cut) / [lindex $first_cut 0]}]]
    }
    lappend out ""

    lappend out [format "CORE KINDS AT %.1f uV OF CORE KT/C (FAST_HOT)" [dict get $ppf core_noise]]
    lappend out [format "Radius within %g and angle within %g of the target; smallest core of each kind." \
        $core_radius_tolerance $core_angle_tolerance]
    lappend out [format "%-18s %6s %6s %7s %7s %9s  %s" kind S units spread floor kTC_uv counts]
    foreach row $core_rows {
        lassign $row kind sensitivity smallest floor
        set label [dict get {E "E (damping E)" F "F (damping Cs)" P "positive feedback"} $kind]
        if {$smallest eq ""} {
            lappend out [format "%-18s %6.2f %6s" $label $sensitivity none]
            continue
        }
        lassign $smallest candidate noise
        lassign $candidate units counts
        lappend out [format "%-18s %6.2f %6d %7.1f %7.1f %9.1f  %s" $label $sensitivity $units [spread $counts] \
            $floor $noise $counts]
    }
    lappend out "floor is B/K2 of the ideal ratios, which the gain capacitor K2 = g (B + Cs) sets."
    set floors {}
    set built {}
    foreach row $core_rows {
        lassign $row kind sensitivity smallest floor
        dict set floors $kind,$sensitivity $floor
        if {$smallest ne ""} {
            dict set built $kind,$sensitivity [list [lindex $smallest 0 0] [spread [lindex $smallest 0 1]]]
        }
    }
    set p_floors [lmap key [dict keys $floors P,*] { dict get $floors $key }]
    set lowest [tcl::mathfunc::min {*}$p_floors]
    set plain_floor [tcl::mathfunc::min [dict get $floors E,1.0] [dict get $floors F,1.0]]
    lappend out [format "Positive feedback lowers the floor from %.1f (E) and %.1f (F) to %.1f, by at most %.0f%%, since K2 grows" \
        [dict get $floors E,1.0] [dict get $floors F,1.0] $lowest [expr {100.0 * (1.0 - $lowest / $plain_floor)}]]
    lappend out "only with Cs/B. K2 is two units here, so D or B sets the spread of every core above its floor."
    set key P,[format %.1f [dict get $ppf sensitivity]]
    if {[dict exists $built $key]} {
        lassign [dict get $built $key] units core_spread
        set below {}
        set above {}
        foreach kind {E F} {
            if {![dict exists $built $kind,1.0]} { lappend below $kind; continue }
            lassign [dict get $built $kind,1.0] other_units other_spread
            if {$units < $other_units && $core_spread < $other_spread} { lappend below $kind } else { lappend above $kind }
        }
        lappend out [format "At S %.2f the core is below %s in both units and spread%s." [dict get $ppf sensitivity] \
            [expr {[llength $below] ? [join $below " and "] : "neither plain core"}] \
            [expr {[llength $above] ? ", and not below [join $above { and }]" : ""}]]
    }
    lappend out [format "%-18s %6s %6s %9s %7s %7s" "whole filter with" S units fast_hot core spread]
    foreach kind {E F P} label {"E core" "F core" "positive feedback"} {
        set design [dict get $kinds $kind]
        if {![dict get $design ok]} {
            lappend out [format "%-18s %6s %6s" $label - none]
            continue
        }
        lappend out [format "%-18s %6.2f %6d %9.1f %7d %7.1f" $label [dict get $design sensitivity] \
            [dict get $design total] [dict get $design noise_fast_hot] [dict get $design core_total] [dict get $design core_spread]]
    }
    lappend out [format "The built core is the positive-feedback one, S %.2f, the S of the smallest filter total." \
        [dict get $ppf sensitivity]]
    lappend out [format "counts %s, radius %.6f, angle %.6f rad" [dict get $ppf core_counts] \
        [dict get $ppf core_radius] [dict get $ppf core_theta]]
    lappend out ""

    set analysis [dict get $ppf analysis]
    lappend out "ROUNDED FILTER WITH [format %g $ota_gain_db] dB OTAS"
    lappend out [format "%-28s %10s %10s" figure design ideal]
    lappend out [format "%-28s %10.3f %10.3f" "gain at [format %g $gain_check_hz] Hz, dB" [dict get $analysis gain_db] [dict get $ideal gain_db]]
    lappend out [format "%-28s %10.3f %10.3f" "ripple to [format %g $fpass_hz] Hz, dB" [dict get $analysis ripple_db] [dict get $ideal ripple_db]]
    lappend out [format "%-28s %10.3f %10.3f" "dc gain, dB" [dict get $analysis dc_db] [dict get $ideal dc_db]]
    lappend out [format "%-28s %10.2f %10.2f" "loss at [format %g $fstop_hz] Hz, dB" [dict get $analysis loss_stop_db] [dict get $ideal loss_stop_db]]
    lappend out [format "%-28s %10.1f %10.1f" "loss at [format %g [expr {$fs_hz / 8}]] Hz, dB" [dict get $analysis loss_fs8_db] [dict get $ideal loss_fs8_db]]
    lappend out [format "%-28s %10.3f" "[lindex $cells end] alone at [format %g $gain_check_hz] Hz, dB" $core_gain]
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

# MAIN

proc synth::run {spec_path design_dir spice_dir} {
    variable core_loss
    set spec [read_spec $spec_path]
    set core_loss [dict get $spec core_charge_loss]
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
    set ideal [analyze $spec [ideal_cascade $scaled] 0.0]

    # candidates of each core kind; the E type is scaled in its own form
    set scaled_e [scale_sections $spec $ordered $core_index 0]
    set forms [dict create E [lindex $scaled_e $core_index] F [lindex $scaled $core_index] P [lindex $scaled $core_index]]
    set candidates {}
    foreach kind {E F P} {
        dict set candidates $kind [core_candidates $spec [dict get $forms $kind] $kind $ginv]
    }

    # the built design keeps the positive-feedback core
    set ppf [search $spec $scaled $core_index [dict get $candidates P] $ideal $ginv]
    if {![dict get $ppf ok]} {
        fail "no capacitor set with S in [dict get $spec core_s_min] to [dict get $spec core_s_max] holds every budget;\
            the smallest sets tried miss by\n  [join [lrange [dict get $ppf misses] 0 4] "\n  "]"
    }
    set kinds {}
    foreach kind {E F} forms_scaled [list $scaled_e $scaled] {
        set ideal_kind [analyze $spec [ideal_cascade $forms_scaled] 0.0]
        dict set kinds $kind [search $spec $forms_scaled $core_index [dict get $candidates $kind] $ideal_kind $ginv]
    }
    dict set kinds P $ppf
    set core_rows [core_kinds $spec $forms $candidates [dict get $ppf core_noise] $ginv]

    # smallest set against the kT/C share, and at the share that the first cut kept
    variable first_cut
    set trade {}
    foreach share [lsort -real -decreasing -unique [concat [dict get $spec ktc_max_uv] [lindex $first_cut 1] {350 340 330 310 300}]] {
        if {$share == [dict get $spec ktc_max_uv]} {
            set design $ppf
        } else {
            set design [search [dict replace $spec ktc_max_uv $share] $scaled $core_index [dict get $candidates P] $ideal $ginv]
        }
        lappend trade [list $share $design]
    }

    # outputs, renamed into place only once every one of them is written
    set point [lindex [frequency_points [list [dict get $spec gain_check_hz]] [dict get $spec fs_hz]] 0]
    set core_gain [db [gain_at [list [lindex [dict get $ppf sections] $core_index]] $ginv $point]]
    set targets [list [file join $design_dir captable.csv] [file join $design_dir loads.csv] \
        [file join $design_dir report.txt] [file join $design_dir values.txt] [file join $spice_dir banks.spice]]
    set texts [list [captable_text [dict get $ppf sections] $cells] [loads_text [dict get $ppf loads]] \
        [report_text $spec $ranking $chosen $scaled $ideal $ppf $kinds $core_rows $trade $core_gain $cells] \
        [values_text $ppf $core_gain]]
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
    dict create ppf $ppf kinds $kinds core_rows $core_rows trade $trade ideal $ideal ranking $ranking \
        chosen $chosen scaled $scaled core_gain_db $core_gain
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
