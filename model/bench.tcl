package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join $model::root model characterise.tcl]

namespace eval model {
    variable impulse_height 0.1
    variable impulse_length 2048
    variable response_step 10.0
    variable fpass 3400.0
    variable fstop 4700.0
}

# RESPONSE
# An impulse at cycle 0 less the zero-input run, so offsets and the start from vcm cancel.
# The slowest pole decays with 62 cycles, so 2048 cycles leave nothing of it.
proc model::measure_response {params dir} {
    variable impulse_height
    variable impulse_length
    variable response_step
    variable fs
    variable fpass
    variable fstop
    set vvp [compile [file join $dir stimulus_tb.vvp] stimulus_tb.sv]
    set runs {}
    foreach {name height} [list zero 0.0 impulse $impulse_height] {
        set levels [concat [list $height] [lrepeat [expr {$impulse_length - 1}] 0.0]]
        set stimulus [write_levels [file join $dir $name.levels] $levels]
        set text [simulate $vvp $dir +params=$params +stimulus=$stimulus]
        dict set runs $name [dict get [read_samples $text $impulse_length] vout]
    }
    set h [impulse_response [dict get $runs impulse] [dict get $runs zero] $impulse_height]
    set offset [output_offset [dict get $runs zero] 64]

    set frequencies [grid 0.0 [expr {$fs / 2.0}] $response_step]
    set gains [response $h $frequencies]
    write_response [file join $dir response.csv] $frequencies $gains
    dict create atten_db [loss_at $frequencies $gains $fstop] \
        ripple_db [ripple $frequencies $gains $fpass $response_step] \
        dc_db [lindex $gains 0] \
        gain_1k75_db [lindex $gains [lsearch -exact -real $frequencies 1750.0]] \
        offset_mv [expr {1e3 * $offset}]
}

# SELF-TEST
proc model::measure_selftest {params dir} {
    set vvp [compile [file join $dir selftest_tb.vvp] selftest_tb.sv rtl/sequencer.sv]
    set text [simulate $vvp $dir +params=$params]
    read_selftest $text [sequencer_min_a]
}

# Judge A's least count, from the sequencer's own parameter
proc model::sequencer_min_a {} {
    variable root
    set fd [open [file join $root rtl sequencer.sv]]
    set text [read $fd]
    close $fd
    if {![regexp {parameter\s+int\s+MIN_A\s*=\s*(\d+)} $text -> count]} {
        fail "rtl/sequencer.sv has no MIN_A parameter"
    }
    return $count
}

# CAPACITORS
proc model::capacitor_figures {params} {
    variable root
    set spec [synth::read_spec [file join $root design jorvaf.spec]]
    set sections [synth::read_captable [file join $root design captable.csv]]
    set corner [dict get {typ tt tt tt high high low low} [environment SIGNOFF_CAP]]
    set banks [bank_deviation $params $sections [synth::unit_farad $spec $corner]]

    lassign [dict get [characterise::ideal_core] pole] design_radius design_angle
    lassign [core_pole $params] radius angle
    dict create banks $banks radius $radius angle $angle design_radius $design_radius design_angle $design_angle
}

# MAIN

proc model::bench {} {
    variable root
    set dir [environment SIGNOFF_DIR]
    environment SIGNOFF_HEADER
    environment SIGNOFF_NETLIST
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]

    set start [clock milliseconds]
    set fit [dict get [characterise::run $dir] fit]
    set params [file join $dir model.params]
    set values [read_params $params]
    puts [format "model: characterised in %.1f s, parameters in %s" \
        [expr {([clock milliseconds] - $start) / 1e3}] $params]
    puts [format "model: core fit residual %.3f mV (v1) and %.3f mV (out)" \
        [expr {1e3 * [dict get $fit residual_v1]}] [expr {1e3 * [dict get $fit residual_out]}]]

    set start [clock milliseconds]
    set noise [characterise::noise $dir]
    puts [format "model: noise estimate in %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]

    set start [clock milliseconds]
    set response [measure_response $params $dir]
    set selftest [measure_selftest $params $dir]
    set caps [capacitor_figures $values]
    puts [format "model: Icarus runs and response in %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]

    # RESPONSE
    dict with response {}
    puts [format "atten_db = %.3f" $atten_db]
    puts [format "ripple_db = %.4f" $ripple_db]
    puts [format "dc_gain_db = %.4f" $dc_db]
    puts [format "gain_1k75_db = %.4f" $gain_1k75_db]
    puts [format "vout_offset_mv = %.2f" $offset_mv]

    # OTA GAIN
    # The characterisation drives both inputs of each OTA, so its gain counts common-mode rejection
    # as well and reads lower than an integrator sees.
    set gains {}
    foreach index {1 2 3} {
        foreach ota {1 2} { lappend gains [dict get $values s${index}_ota${ota}_gain] }
    }
    puts [format "ota_gain_min_db = %.2f" [expr {20.0 * log10([tcl::mathfunc::min {*}$gains])}]]

    # NOISE
    puts "noise: an estimate from 300 Hz to 3.4 kHz from OTA .noise and the kT/C of every switched capacitor (benches/noise.tcl), because ngspice has no periodic noise analysis"
    foreach name {noise_ktc_uvrms noise_ota_uvrms noise_uvrms} {
        puts [format "%s = %.1f" $name [dict get $noise $name]]
    }

    # SELF-TEST
    puts [format "selftest_pass = %d" [dict get $selftest pass]]
    puts [format "test_ms = %.4f" [dict get $selftest test_ms]]
    puts [format "judge_a_count = %d" [dict get $selftest count_a]]
    puts [format "judge_b_count = %d" [dict get $selftest count_b]]
    puts [format "judge_a_margin_mv = %.1f" [dict get $selftest judge_a_margin_mv]]
    puts [format "judge_b_margin_mv = %.1f" [dict get $selftest judge_b_margin_mv]]

    # CAPACITORS
    # In a mismatch sample the plain banks carry the kit's MIM draw. The core's units are drawn
    # inside its extracted transient, so their draw shows as the fitted pole against the design's.
    if {$seed ne ""} { puts "model: mismatch sample, seed $seed" }
    set banks [dict get $caps banks]
    puts [format "bank_deviation_rms_pct = %.3f" [dict get $banks rms]]
    puts [format "bank_deviation_max_pct = %.3f" [dict get $banks largest]]
    puts "model: largest bank deviation in [dict get $banks worst]"
    puts [format "core_radius = %.5f" [dict get $caps radius]]
    puts [format "core_radius_design = %.5f" [dict get $caps design_radius]]
    puts [format "core_angle_deg = %.4f" [expr {[dict get $caps angle] * 180.0 / $model::pi}]]
    puts [format "core_angle_design_deg = %.4f" [expr {[dict get $caps design_angle] * 180.0 / $model::pi}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::bench} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
