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

# STAGES
set synth::home [file dirname [file normalize [info script]]]
source [file join $synth::home synth spec.tcl]
source [file join $synth::home synth sections.tcl]
source [file join $synth::home synth noise.tcl]
source [file join $synth::home synth search.tcl]
source [file join $synth::home synth report.tcl]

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
