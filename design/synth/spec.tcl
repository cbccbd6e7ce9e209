# Reads and checks the specification file, and gives the unit capacitor at each capacitor corner.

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
                 noise_max_uv units_max core_units_max integrating_max_pf load_max_pf node_peak_max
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
