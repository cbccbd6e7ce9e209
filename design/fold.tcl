# Output noise at vout from kT/C and every OTA's held and flicker noise, through the charge equations of both phases.
package require Tcl 8.6

if {![namespace exists ::synth]} {
    source [file join [file dirname [file normalize [info script]]] synth.tcl]
}

namespace eval fold {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1.0)}]
    # unit inputs of a section: its input at the end of p1 (x) and of p2 (y), each OTA's
    # summing-node noise at the end of p1 (a) and p2 (b), a charge on each summing node, and
    # the part of an output's noise that the first integrator fails to follow through C (uc)
    # and through K1 (uk)
    variable inputs {x y a1 b1 a2 b2 q1 q2 uc uk}
    variable residual_keys {residual_c residual_c_cross residual_k residual_k_cross residual_ck}
    variable ota_keys {beta_p1 held_p1 beta_p2 held_p2 flicker}
}

proc fold::fail {message} {
    return -code error -errorcode {JORVAF FOLD} $message
}

# SECTION

# Every section form is one set of equations with the absent capacitors at zero: E form
# (E), F form (Cs, no E) and the core (Cs and Ct). The OTA-side plates are at vcm plus
# the summing-node voltage s at the end of each phase, s = noise - vout/A0:
#   p1, node 1:  D (s1 - V1) + K1 (s1 - X) + C (s1 - V2) + E s1 = QD/z - E W2 + q1
#   p2, node 1:  D (t1 - W1) = QD/z
#   p1, node 2:  (B + Cs)(s2 - V2) + (A + K2 + Ct) s2 - K2 X = QB/z - A W1 - Ct W2 + q2
#   p2, node 2:  B (t2 - W2) + K2 (t2 - Y) = QB/z
# with QD = D (s1 - V1), QB = (B + K2) s2 - B V2 - K2 X. V and W are the OTA outputs at
# the end of p1 and p2, X and Y the section input at the same instants. The section
# output that the next stage and the codec take is V2, and W2 is what E and Ct take.
# Returns, per point, V2 and W2 for a unit of each input as {re im re im} in the order
# of fold::inputs.
proc fold::section_transfers {caps ginv points} {
    foreach name {D C E K1 B A K2 Cs Ct} { set $name [expr {double([synth::cap $caps $name])}] }
    if {$Cs > 0} {
        foreach name {C K1 A} { set $name [expr {[set $name] * (1.0 - $synth::core_loss)}] }
    }
    set g $ginv
    set g1 [expr {1.0 + $g}]
    set alpha1 [expr {$D * $g1 + ($C + $E + $K1) * $g}]
    set beta1 [expr {$D * $g1}]
    set alpha2 [expr {($B + $Cs) * $g1 + ($A + $K2 + $Ct) * $g}]
    set h [expr {$B * $g1 + $K2 * $g}]
    set beta2 [expr {$h + $Ct}]
    set s1 [expr {$D + $C + $E + $K1}]
    set s2 [expr {$B + $Cs + $A + $K2 + $Ct}]
    set bk [expr {$B + $K2}]

    set out {}
    foreach point $points {
        lassign $point f cw sw
        set dr $cw
        set di [expr {-$sw}]

        # matrix of the p1 equations in V1 and V2, after W1 and W2 are put in
        set m11r [expr {-$alpha1 + $beta1 * $dr}]
        set m11i [expr {$beta1 * $di}]
        set m12r [expr {-$C + $E * $dr}]
        set m12i [expr {$E * $di}]
        set m21r [expr {$A * $dr}]
        set m21i [expr {$A * $di}]
        set m22r [expr {-$alpha2 + $beta2 * $dr}]
        set m22i [expr {$beta2 * $di}]
        set detr [expr {$m11r * $m22r - $m11i * $m22i - ($m12r * $m21r - $m12i * $m21i)}]
        set deti [expr {$m11r * $m22i + $m11i * $m22r - ($m12r * $m21i + $m12i * $m21r)}]
        set dm [expr {$detr * $detr + $deti * $deti}]
        # V2 = c1 R1 + c2 R2
        set c1r [expr {-($m21r * $detr + $m21i * $deti) / $dm}]
        set c1i [expr {-($m21i * $detr - $m21r * $deti) / $dm}]
        set c2r [expr {($m11r * $detr + $m11i * $deti) / $dm}]
        set c2i [expr {($m11i * $detr - $m11r * $deti) / $dm}]

        # each input as {r2 R1 R2}: its part of W2 - V2/z and the right-hand sides
        set rows {}
        set r2r [expr {$K2 / $h * $dr}]
        set r2i [expr {$K2 / $h * $di}]
        lappend rows [list $r2r $r2i [expr {$K1 - $E * $r2r}] [expr {-$E * $r2i}] \
            [expr {$K2 * (1.0 - $dr) - $Ct * $r2r}] [expr {-$K2 * $di - $Ct * $r2i}]]
        set r2r [expr {-$K2 / $h}]
        lappend rows [list $r2r 0.0 [expr {-$E * $r2r}] 0.0 [expr {-$Ct * $r2r}] 0.0]
        lappend rows [list 0.0 0.0 [expr {-$s1 + $D * $dr}] [expr {$D * $di}] \
            [expr {$A * $dr / $g1}] [expr {$A * $di / $g1}]]
        lappend rows [list 0.0 0.0 0.0 0.0 [expr {-$A / $g1}] 0.0]
        set r2r [expr {-$bk / $h * $dr}]
        set r2i [expr {-$bk / $h * $di}]
        lappend rows [list $r2r $r2i [expr {-$E * $r2r}] [expr {-$E * $r2i}] \
            [expr {-$Ct * $r2r - $s2 + $bk * $dr}] [expr {-$Ct * $r2i + $bk * $di}]]
        set r2r [expr {$bk / $h}]
        lappend rows [list $r2r 0.0 [expr {-$E * $r2r}] 0.0 [expr {-$Ct * $r2r}] 0.0]
        lappend rows {0.0 0.0 1.0 0.0 0.0 0.0}
        lappend rows {0.0 0.0 0.0 0.0 1.0 0.0}
        lappend rows [list 0.0 0.0 [expr {-$C}] 0.0 0.0 0.0]
        lappend rows [list 0.0 0.0 [expr {-$K1}] 0.0 0.0 0.0]

        set values {}
        foreach row $rows {
            lassign $row r2r r2i p1r p1i p2r p2i
            set vr [expr {$c1r * $p1r - $c1i * $p1i + $c2r * $p2r - $c2i * $p2i}]
            set vi [expr {$c1r * $p1i + $c1i * $p1r + $c2r * $p2i + $c2i * $p2r}]
            lappend values $vr $vi [expr {$dr * $vr - $di * $vi + $r2r}] [expr {$dr * $vi + $di * $vr + $r2i}]
        }
        lappend out $values
    }
    return $out
}

# CASCADE

# Gain from every input of every section to vout (V2 of the last section), as
# {section {point {re im ...}}} in the order of fold::inputs. With last set, the cascade
# ends at that section's own output.
proc fold::cascade_gains {sections ginv points {last {}}} {
    if {$last eq ""} { set last [expr {[llength $sections] - 1}] }
    set transfers {}
    for {set i 0} {$i <= $last} {incr i} {
        lappend transfers [section_transfers [dict get [lindex $sections $i] caps] $ginv $points]
    }

    # the output as u V2 + w W2 of each section, from the last one back
    set weights [lrepeat [llength $points] {1.0 0.0 0.0 0.0}]
    set gains {}
    for {set i $last} {$i >= 0} {incr i -1} {
        set section_gains {}
        set next_weights {}
        foreach values [lindex $transfers $i] weight $weights {
            lassign $weight ur ui wr wi
            set point_gains {}
            foreach {vr vi xr xi} $values {
                lappend point_gains [expr {$ur * $vr - $ui * $vi + $wr * $xr - $wi * $xi}] \
                    [expr {$ur * $vi + $ui * $vr + $wr * $xi + $wi * $xr}]
            }
            lappend section_gains $point_gains
            # the section ahead reaches this one through x (its V2) and y (its W2)
            lappend next_weights [lrange $point_gains 0 3]
        }
        set gains [linsert $gains 0 $section_gains]
        set weights $next_weights
    }
    return $gains
}

# FOLD

proc fold::check_otas {sections otas count} {
    variable ota_keys
    if {[llength $otas] != [llength $sections]} {
        fail "[llength $otas] OTA pairs for [llength $sections] sections"
    }
    foreach pair $otas section $sections {
        if {[llength $pair] != 2} { fail "[dict get $section cell]: not an {ota1 ota2} pair" }
        foreach ota $pair node {ota1 ota2} {
            set name [dict get $section cell].$node
            if {[catch {dict size $ota}]} { fail "$name: not a dict" }
            foreach key $ota_keys {
                if {![dict exists $ota $key]} { fail "$name: no $key" }
            }
            foreach key {beta_p1 held_p1 beta_p2 held_p2} {
                set value [dict get $ota $key]
                if {![string is double -strict $value] || $value != $value || $value < 0.0 ||
                    ($key in {beta_p1 beta_p2} && $value > 1.0)} {
                    fail "$name: $key '$value' is out of range"
                }
            }
            foreach key [lmap key [concat $fold::residual_keys held_cross] { expr {[dict exists $ota $key] ? $key : [continue]} }] {
                set value [dict get $ota $key]
                if {![string is double -strict $value] || $value != $value ||
                    ($key in {residual_c residual_k} && $value < 0.0)} {
                    fail "$name: $key '$value' is out of range"
                }
            }
            set flicker [dict get $ota flicker]
            if {[llength $flicker] != $count} {
                fail "$name: [llength $flicker] flicker values for $count noise points"
            }
            foreach value $flicker {
                if {![string is double -strict $value] || $value != $value || $value < 0.0} {
                    fail "$name: flicker '$value' is not a PSD"
                }
            }
        }
    }
}

# Squared gains of one section at every point as
# {q1 q2 a1 b1 a2 b2 flicker1 flicker2 cross1 cross2}. The flicker is slow, so b is a taken
# half a period earlier and the two add as voltages. cross is 2 Re(Ta conj(Tb h)), the
# weight of a covariance between the two samples.
proc fold::squared_gains {points section_gains fs} {
    variable pi
    set out {}
    foreach point $points values $section_gains {
        set f [lindex $point 0]
        lassign [lrange $values 4 19] a1r a1i b1r b1i a2r a2i b2r b2i q1r q1i q2r q2i
        set hr [expr {cos($pi * $f / $fs)}]
        set hi [expr {-sin($pi * $f / $fs)}]
        set f1r [expr {$a1r + $b1r * $hr - $b1i * $hi}]
        set f1i [expr {$a1i + $b1r * $hi + $b1i * $hr}]
        set f2r [expr {$a2r + $b2r * $hr - $b2i * $hi}]
        set f2i [expr {$a2i + $b2r * $hi + $b2i * $hr}]
        set row {}
        foreach {re im} [list $q1r $q1i $q2r $q2i $a1r $a1i $b1r $b1i $a2r $a2i $b2r $b2i $f1r $f1i $f2r $f2i] {
            lappend row [expr {$re * $re + $im * $im}]
        }
        foreach {ar ai br bi} [list $a1r $a1i $b1r $b1i $a2r $a2i $b2r $b2i] {
            set tr [expr {$br * $hr - $bi * $hi}]
            set ti [expr {$br * $hi + $bi * $hr}]
            lappend row [expr {2.0 * ($ar * $tr + $ai * $ti)}]
        }
        lappend out $row
    }
    return $out
}

proc fold::column {rows index} {
    lmap row $rows { lindex $row $index }
}

# Output noise that C and the next section's K1 take in p1 reaches their integrators only
# as far as the first OTA there follows it, because the summing node moves with what the
# OTA cannot follow and keeps that charge off D. The rest, u = G o with
# G = (1 - beta) / (1 + beta A) of the receiving OTA, enters as its own input, correlated
# with the output sample o = a2 / beta2. An OTA2 dict may carry, in V^2:
#   residual_c, residual_k            variance of u through C and through the next K1
#   residual_c_cross, residual_k_cross  covariance of a2 with u
#   residual_ck                       covariance of the two u
# Without them both integrators are taken to follow exactly.
proc fold::residuals {ota} {
    variable residual_keys
    lmap key $residual_keys { expr {[dict exists $ota $key] ? [dict get $ota $key] : 0.0} }
}

# Band integral of the p1 white noise of OTA2 of a section, from the gains of a2 and uc in
# that section and of uk in the next one (gains: {point {re im ...}} in fold::inputs order)
proc fold::ota2_p1 {spec ota gains next} {
    lassign [residuals $ota] vc cc vk ck ckk
    set va [dict get $ota held_p1]
    set values {}
    foreach point_gains $gains next_gains [expr {$next eq "" ? [lrepeat [llength $gains] {}] : $next}] {
        lassign [lrange $point_gains 8 9] ar ai
        lassign [lrange $point_gains 16 17] cr ci
        if {[llength $next_gains]} {
            lassign [lrange $next_gains 18 19] kr ki
        } else {
            set kr 0.0
            set ki 0.0
        }
        lappend values [expr {$va * ($ar * $ar + $ai * $ai) + $vc * ($cr * $cr + $ci * $ci) + $vk * ($kr * $kr + $ki * $ki) +
            2.0 * $cc * ($ar * $cr + $ai * $ci) + 2.0 * $ck * ($ar * $kr + $ai * $ki) + 2.0 * $ckk * ($cr * $kr + $ci * $ki)}]
    }
    synth::band_integral $spec $values
}

# Variances (V^2) of one OTA at the output: white from the p1 and p2 samples and flicker.
# An OTA may carry held_cross, the covariance (V^2, signed) of its p1 sample with the p2
# sample half a period before, which gives the signed cross part. It comes from noise that
# folds in from near the harmonics of fs, where the two samples of one component differ
# by half a turn for each odd harmonic.
proc fold::ota_variances {spec squared node ota gains next} {
    set offset [expr {$node == 0 ? 2 : 4}]
    set fs [dict get $spec fs_hz]
    set weights [lmap s [dict get $ota flicker] { expr {$s * $fs / 2.0} }]
    if {$node == 0} {
        set p1 [expr {[dict get $ota held_p1] * [synth::band_integral $spec [column $squared $offset]]}]
    } else {
        set p1 [ota2_p1 $spec $ota $gains $next]
    }
    set p2 [expr {[dict get $ota held_p2] * [synth::band_integral $spec [column $squared [expr {$offset + 1}]]]}]
    set cross 0.0
    if {[dict exists $ota held_cross]} {
        set cross [expr {[dict get $ota held_cross] * [synth::band_integral $spec [column $squared [expr {8 + $node}]]]}]
    }
    set flicker [synth::band_integral $spec [column $squared [expr {6 + $node}]] $weights]
    list $p1 $p2 $flicker $cross
}

# A signed variance as a signed rms figure in uV
proc fold::signed_uv {variance} {
    expr {($variance < 0.0 ? -1e6 : 1e6) * sqrt(abs($variance))}
}

proc fold::switched_units {caps} {
    list [expr {[synth::cap $caps C] + [synth::cap $caps E] + [synth::cap $caps K1]}] \
        [expr {[synth::cap $caps A] + [synth::cap $caps Cs] + [synth::cap $caps Ct]}]
}

# Output noise of the cascade. otas holds an {ota1 ota2} pair of dicts per section with
# beta_p1, held_p1, beta_p2, held_p2 (feedback factor and white variance in V^2 at the
# summing node at the end of each phase) and flicker (input-referred PSD in V^2/Hz at
# every point of synth::noise_points). The output noise that C, E, Cs, Ct and the next
# section take follows from the held summing-node noise and the capacitors. The
# residual keys of fold::residuals, where given, count what the first integrators fail
# to follow. The beta keys are only reported.
proc fold::estimate {spec sections otas temperature unit ginv} {
    variable boltzmann
    set points [synth::noise_points $spec]
    check_otas $sections $otas [llength $points]
    set fs [dict get $spec fs_hz]
    set ktc_scale [expr {2.0 * $boltzmann * $temperature / $unit}]

    set ktc 0.0
    set thermal 0.0
    set low 0.0
    set rows {}
    set parts {}
    set gains [cascade_gains $sections $ginv $points]
    set index 0
    foreach section $sections pair $otas section_gains $gains {
        incr index
        set squared [squared_gains $points $section_gains $fs]
        set switched [switched_units [dict get $section caps]]
        foreach node {0 1} ota $pair {
            set units [lindex $switched $node]
            set part_ktc [expr {$ktc_scale * $units * [synth::band_integral $spec [column $squared $node]]}]
            lassign [ota_variances $spec $squared $node $ota $section_gains [lindex $gains $index]] p1 p2 part_flicker cross
            set ktc [expr {$ktc + $part_ktc}]
            set thermal [expr {$thermal + $p1 + $p2 + $cross}]
            set low [expr {$low + $part_flicker}]
            set name [dict get $section cell].ota[expr {$node + 1}]
            lappend rows [list $name $units [dict get $ota beta_p1] [expr {1e6 * sqrt([dict get $ota held_p1])}] \
                [signed_uv [expr {$p1 + $p2 + $cross}]] [expr {1e6 * sqrt($part_flicker)}] [expr {1e6 * sqrt($part_ktc)}]]
            lappend parts $name [dict create p1_uv [expr {1e6 * sqrt($p1)}] p2_uv [expr {1e6 * sqrt($p2)}] \
                cross_uv [signed_uv $cross] \
                held_p2_uv [expr {1e6 * sqrt([dict get $ota held_p2])}]]
        }
    }
    dict create ktc_uv [expr {1e6 * sqrt($ktc)}] thermal_uv [expr {1e6 * sqrt($thermal)}] \
        flicker_uv [expr {1e6 * sqrt($low)}] ota_uv [expr {1e6 * sqrt($thermal + $low)}] \
        total_uv [expr {1e6 * sqrt($ktc + $thermal + $low)}] rows $rows parts $parts
}

# One section at its own output (V2 at the end of p1), each OTA and each part on its own.
# The next stage counts through the held variances, which come from the OTA under its
# loads, and its K1 takes nothing here, because the output is read directly.
# Returns {ota1 {white_uv p1_uv p2_uv cross_uv flicker_uv total_uv} ota2 {...}}.
proc fold::section_estimate {spec section pair ginv} {
    set points [synth::noise_points $spec]
    check_otas [list $section] [list $pair] [llength $points]
    set gains [lindex [cascade_gains [list $section] $ginv $points] 0]
    set squared [squared_gains $points $gains [dict get $spec fs_hz]]
    set out {}
    foreach node {0 1} ota $pair {
        lassign [ota_variances $spec $squared $node $ota $gains {}] p1 p2 flicker cross
        dict set out ota[expr {$node + 1}] [dict create white_uv [signed_uv [expr {$p1 + $p2 + $cross}]] \
            p1_uv [expr {1e6 * sqrt($p1)}] p2_uv [expr {1e6 * sqrt($p2)}] cross_uv [signed_uv $cross] \
            flicker_uv [expr {1e6 * sqrt($flicker)}] total_uv [signed_uv [expr {$p1 + $p2 + $cross + $flicker}]]]
    }
    return $out
}
