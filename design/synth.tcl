package require Tcl 8.6

namespace eval synth {
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23
    variable numeric_keys {
        fpass_hz ripple_db fstop_hz atten_db fs_hz ota_gain_db order_max
        unit_w_um unit_l_um cap_density_ff_um2 cap_dw_um
        cap_density_high_ff_um2 cap_dw_high_um cap_density_low_ff_um2 cap_dw_low_um
        noise_low_hz noise_high_hz temp_tt_k temp_fast_hot_k
        ripple_max_db gain_check_hz gain_tolerance_db loss_min_db noise_max_uv
        units_max core_units_max integrating_max_pf load_max_pf node_peak_max
        core_radius_tolerance core_angle_tolerance core_s_min core_s_max
        codec_pf comparator_pf core_charge_loss
    }
    variable group_members {
        1 {D C E K1}
        2 {B A K2 Cs Ct}
    }
    variable switched {C E K1 A Cs Ct}
    # fraction of the switched charge that the drawn core's integrators leave untransferred,
    # set from the specification file by run
    variable core_loss 0.0
}

proc synth::fail {message} {
    return -code error -errorcode {JORVAF SYNTH} $message
}

# STAGES
set synth::home [file dirname [file normalize [info script]]]
source [file join $synth::home synth spec.tcl]
source [file join $synth::home synth sections.tcl]
source [file join $synth::home synth noise.tcl]
source [file join $synth::home synth search.tcl]
source [file join $synth::home synth report.tcl]
if {[file exists [file join $synth::home fold.tcl]]} {
    source [file join $synth::home fold.tcl]
}

# MAIN

proc synth::run {spec_path design_dir spice_dir {model_path {}}} {
    variable core_loss
    set spec [read_spec $spec_path]
    if {$model_path eq ""} { set model_path [file join $::synth::home ota_noise.txt] }
    set model [read_ota_model $model_path]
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
    set scaled_f [scale_sections $spec $ordered $core_index 1.0 1.0]
    set ideal [analyze $spec [ideal_cascade $scaled] 0.0]

    # candidates of each core kind; the E type is scaled in its own form
    set scaled_e [scale_sections $spec $ordered $core_index 0]
    set kind_forms [dict create E [lindex $scaled_e $core_index] F [lindex $scaled $core_index] P [lindex $scaled $core_index]]
    set candidates {}
    foreach kind {E F P} {
        dict set candidates $kind [core_candidates $spec [dict get $kind_forms $kind] $kind $ginv]
    }

    # the trade of units against noise, and the built set on it
    set prepared [prepare $spec [dict create E $scaled F $scaled_f] $core_index [dict get $candidates P] $ideal $ginv $model]
    set trade [trade_sets $spec $prepared $ideal $ginv $model]
    if {![llength $trade]} {
        fail "no capacitor set with S in [dict get $spec core_s_min] to [dict get $spec core_s_max] holds the budgets\
            other than the noise"
    }
    set ppf [choose $spec $trade]
    set weight [dict get $ppf weight]

    # each plain section in the form not chosen, the rest free, at the built set's weight
    set slots [lsort -integer [dict get $prepared slots]]
    set swapped {}
    foreach slot $slots {
        set form [dict get [lindex [dict get $ppf sections] $slot] form]
        set other [dict get {E F F E} $form]
        set sets [weighted_sets $spec $prepared $ginv $weight 6 [dict create $slot $other]]
        dict set swapped $slot [first_holding $spec $prepared $sets $ideal $ginv $model]
    }
    set all_e [first_holding $spec $prepared [weighted_sets $spec $prepared $ginv $weight 6 \
        [dict create {*}[concat {*}[lmap slot $slots { list $slot E }]]]] $ideal $ginv $model]

    # the whole filter with an E or F core in place of the positive-feedback one
    set kinds [dict create P $ppf]
    set context [noise_context $spec $model]
    foreach kind {E F} kind_scaled [list $scaled_e $scaled] {
        set kind_prepared [dict replace $prepared scaled $kind_scaled \
            options [core_options $spec $kind_scaled $core_index [dict get $candidates $kind] $ginv $context]]
        dict set kinds $kind [first_holding $spec $kind_prepared \
            [weighted_sets $spec $kind_prepared $ginv $weight 6] $ideal $ginv $model]
    }
    set core_rows [core_kinds $spec $kind_forms $candidates [dict get $ppf core_noise] $ginv]

    # outputs, renamed into place only once every one of them is written
    set point [lindex [frequency_points [list [dict get $spec gain_check_hz]] [dict get $spec fs_hz]] 0]
    set core_gain [db [gain_at [list [lindex [dict get $ppf sections] $core_index]] $ginv $point]]
    set targets [list [file join $design_dir captable.csv] [file join $design_dir loads.csv] \
        [file join $design_dir report.txt] [file join $design_dir values.txt] [file join $spice_dir banks.spice]]
    set texts [list [captable_text [dict get $ppf sections] $cells] [loads_text [dict get $ppf loads]] \
        [report_text $spec $ranking $chosen $scaled $scaled_f $ideal $ppf $kinds $core_rows $trade $swapped $all_e \
            $core_gain $model $cells] \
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
        chosen $chosen scaled $scaled scaled_f $scaled_f core_gain_db $core_gain swapped $swapped all_e $all_e
}


if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname $synth::home]
    set options [dict create -spec [file join $root design jorvaf.spec] -ota [file join $root design ota_noise.txt] \
        -design [file join $root design] -spice [file join $root spice]]
    if {[llength $argv] % 2 != 0} {
        puts stderr "usage: tclsh design/synth.tcl ?-spec FILE? ?-ota FILE? ?-design DIR? ?-spice DIR?"
        exit 2
    }
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            puts stderr "synth: unknown option '$option'"
            exit 2
        }
        dict set options $option $value
    }
    if {[catch {synth::run [dict get $options -spec] [dict get $options -design] [dict get $options -spice] \
                    [dict get $options -ota]} result]} {
        puts stderr "synth: $result"
        exit 1
    }
    set ppf [dict get $result ppf]
    set analysis [dict get $ppf analysis]
    puts [format "synth: forms %s, S %.2f, %d units, ripple %.3f dB, gain %.3f dB, loss %.2f dB, noise %.1f uV at fast_hot" \
        [join [lmap section [dict get $ppf sections] { dict get $section form }] ""] \
        [dict get $ppf sensitivity] [dict get $ppf total] [dict get $analysis ripple_db] \
        [dict get $analysis gain_db] [dict get $analysis loss_stop_db] [dict get $ppf noise_uv]]
}
