package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join $model::root model characterise.tcl]

namespace eval model {
    # The comparator's trip point over 24 mismatch samples at tt, from its schematic's note
    variable trip_sigma 3.1e-3
}

# A normal draw of the run's own seed (Box-Muller on Tcl's generator)
proc model::normal {seed} {
    expr {srand($seed + 1)}
    set u [expr {max(rand(), 1e-12)}]
    set v [expr {rand()}]
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * $model::pi * $v)}
}

# One mismatch sample of the self-test. The banks, the six plain OTAs and the core are
# characterised as in the model bench, so they carry the kit's mismatch of this sample. The
# comparator's own bench takes two minutes, so its trip point is drawn instead.
proc model::yield_sample {} {
    variable trip_sigma
    set dir [file normalize [environment SIGNOFF_DIR]]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 0}]

    set start [clock milliseconds]
    characterise::spiceinit $dir
    set params [dict create vdd $vdd vcm [expr {$vdd / 2.0}] seed $seed]
    set banks [characterise::banks $dir $header]
    characterise::check_banks $banks
    set otas [characterise::otas $dir $header $netlist]
    characterise::check_otas $otas
    set params [dict merge $params $banks $otas]
    set fit [characterise::core $dir $header $netlist $vdd]
    set params [dict merge $params [dict get $fit coefficients]]
    dict set params comparator_trip [expr {$trip_sigma * [normal $seed]}]
    set path [file join $dir model.params]
    characterise::write_params $path $params
    puts [format "yield: characterised in %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]

    set selftest [measure_selftest $path $dir]
    set response [measure_response $path $dir]
    puts "yield: seed $seed, comparator trip drawn from a normal distribution of [expr {1e3 * $trip_sigma}] mV sigma"
    puts [format "comparator_trip_mv = %.3f" [expr {1e3 * [dict get $params comparator_trip]}]]
    foreach index {1 2 3} {
        foreach ota {1 2} {
            puts [format "s%d_ota%d_offset_mv = %.3f" $index $ota [expr {1e3 * [dict get $params s${index}_ota${ota}_offset]}]]
        }
    }
    puts [format "vout_offset_mv = %.2f" [dict get $response offset_mv]]
    puts [format "ripple_db = %.4f" [dict get $response ripple_db]]
    puts [format "core_v1_bias_mv = %.3f" [expr {1e3 * [dict get $params s4_v1_bias]}]]
    puts [format "core_out_bias_mv = %.3f" [expr {1e3 * [dict get $params s4_out_bias]}]]
    puts [format "selftest_pass = %d" [dict get $selftest pass]]
    puts [format "judge_a_count = %d" [dict get $selftest count_a]]
    puts [format "judge_b_count = %d" [dict get $selftest count_b]]
    puts [format "judge_a_margin_mv = %.1f" [dict get $selftest judge_a_margin_mv]]
    puts [format "judge_b_margin_mv = %.1f" [dict get $selftest judge_b_margin_mv]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::yield_sample} message]} {
        puts stderr "yield: $message"
        exit 1
    }
}
