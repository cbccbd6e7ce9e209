package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory characterise_scratch]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Samples of the two core equations with known coefficients, driven by the bench's own levels
proc core_run {coefficients count} {
    dict with coefficients {}
    set x [characterise::levels 7 $count 0.15]
    set v1 {0.0}
    set v2 {0.0}
    for {set n 1} {$n < $count} {incr n} {
        set m [expr {$n - 1}]
        set out [expr {$s4_out_hold * [lindex $v2 $m] + $s4_out_v1 * [lindex $v1 $m] +
            $s4_out_step * ([lindex $x $n] - [lindex $x $m]) + $s4_out_bias}]
        lappend v2 $out
        lappend v1 [expr {$s4_v1_hold * [lindex $v1 $m] + $s4_v1_out * $out + $s4_v1_in * [lindex $x $n] + $s4_v1_bias}]
    }
    list $x $v1 $v2
}

set known [dict create s4_v1_hold 0.9985 s4_v1_out -0.45 s4_v1_in -0.39 s4_v1_bias 0.002 \
    s4_out_hold 0.968 s4_out_v1 0.317 s4_out_step -0.028 s4_out_bias -0.001]

# GENERATOR

# Park and Miller give 1043618065 as the state after 10000 steps from seed 1
test characterise-levels-1 {minimal standard generator, 10000th value from seed 1} -body {
    near [lindex [characterise::levels 1 10000 1.0] end] [expr {2.0 * 1043618065 / 2147483647.0 - 1.0}] 1e-12
} -result 1

test characterise-levels-2 {levels lie within the amplitude and are repeatable} -body {
    set levels [characterise::levels 48271 110 0.15]
    list [expr {[tcl::mathfunc::max {*}[lmap level $levels { expr {abs($level)} }]] < 0.15}] \
        [expr {$levels eq [characterise::levels 48271 110 0.15]}]
} -result {1 1}

test characterise-levels-3 {a seed of zero is refused} -body {
    characterise::levels 0 10 0.15
} -returnCodes error -match glob -result {*seed '0' is out of range}

# FIT

test characterise-fit-1 {both equations recover known coefficients} -body {
    set fit [characterise::fit_core [core_run $known 60] 1]
    set out {}
    dict for {name value} $known {
        lappend out [near [dict get $fit coefficients $name] $value 1e-9]
    }
    lappend out [expr {[dict get $fit residual_v1] < 1e-12 && [dict get $fit residual_out] < 1e-12}]
} -result {1 1 1 1 1 1 1 1 1}

# Each coefficient is moved in turn, so a swapped sign or a factor of 2 in the fit's rows
# shows up as a wrong value
test characterise-fit-2 {a changed coefficient is fitted as changed} -body {
    set out {}
    foreach {name factor} {s4_v1_out 2.0 s4_out_step -1.0 s4_out_v1 0.5 s4_v1_in -1.0} {
        set changed [dict replace $known $name [expr {$factor * [dict get $known $name]}]]
        set fit [characterise::fit_core [core_run $changed 60] 1]
        lappend out [near [dict get $fit coefficients $name] [dict get $changed $name] 1e-9]
    }
    set out
} -result {1 1 1 1}

test characterise-fit-3 {residual of a known error} -body {
    lassign [characterise::least_squares {{1 0} {0 1} {1 1} {2 1}} {1 1 2 3.1}] coefficients residual
    list [lmap value $coefficients { format %.6f $value }] [format %.6f $residual]
} -result {{1.033333 1.000000} 0.028868}

test characterise-fit-4 {collinear regressors fail} -body {
    characterise::least_squares {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {*regressor 1 depends on the others}

test characterise-fit-5 {too few samples fail} -body {
    characterise::fit_core [core_run $known 20] 1
} -returnCodes error -match glob -result {*too few}

# POLES

# The equations of the fit, closed, must give the synthesis's own denominator
test characterise-pole-1 {ideal core coefficients give the synthesis's poles} -body {
    set ideal [characterise::ideal_core]
    lassign [characterise::core_pole [dict get $ideal coefficients]] radius angle
    lassign [dict get $ideal pole] expected_radius expected_angle
    list [near $radius $expected_radius 1e-12] [near $angle $expected_angle 1e-12] \
        [format %.4f $expected_radius]
} -result {1 1 0.9839}

test characterise-pole-2 {pole of known coefficients} -body {
    lassign [characterise::core_pole {s4_v1_hold 1.0 s4_out_hold 0.81 s4_v1_out -0.5 s4_out_v1 0.2}] radius angle
    list [format %.6f $radius] [format %.6f $angle]
} -result {0.900000 0.317560}

test characterise-check-1 {the ideal core passes its own check} -body {
    set ideal [characterise::ideal_core]
    set fit [dict create coefficients [dict merge [dict get $ideal coefficients] {s4_v1_bias 0 s4_out_bias 0}] \
        residual_v1 1e-5 residual_out 1e-5 rms_v1 0.05 rms_out 0.05]
    lassign [characterise::check_core $fit $ideal] radius angle
    lassign [dict get $ideal pole] ideal_radius ideal_angle
    list [format %.4f $radius] [expr {abs($angle - $ideal_angle) < 1e-9}] [expr {abs($angle - 0.3834) < 0.001}]
} -result {0.9839 1 1}

test characterise-check-2 {a swapped sign fails the check} -body {
    set ideal [characterise::ideal_core]
    set coefficients [dict merge [dict get $ideal coefficients] {s4_v1_bias 0 s4_out_bias 0}]
    dict set coefficients s4_out_step [expr {-[dict get $coefficients s4_out_step]}]
    characterise::check_core [dict create coefficients $coefficients residual_v1 1e-5 residual_out 1e-5 \
        rms_v1 0.05 rms_out 0.05] $ideal
} -returnCodes error -match glob -result {*s4_out_step is*}

test characterise-check-3 {a pole moved by 2e-3 in radius fails the check} -body {
    set ideal [characterise::ideal_core]
    set coefficients [dict merge [dict get $ideal coefficients] {s4_v1_bias 0 s4_out_bias 0}]
    dict set coefficients s4_out_hold [expr {[dict get $coefficients s4_out_hold] + 0.004}]
    characterise::check_core [dict create coefficients $coefficients residual_v1 1e-5 residual_out 1e-5 \
        rms_v1 0.05 rms_out 0.05] $ideal
} -returnCodes error -match glob -result {*pole radius*}

test characterise-check-4 {a large residual fails the check} -body {
    set ideal [characterise::ideal_core]
    characterise::check_core [dict create coefficients [dict merge [dict get $ideal coefficients] {s4_v1_bias 0 s4_out_bias 0}] \
        residual_v1 1e-5 residual_out 1e-3 rms_v1 0.05 rms_out 0.05] $ideal
} -returnCodes error -match glob -result {*out equation is 2.00% of its signal*}

test characterise-source-1 {a core with Magic's wiring capacitors is the extracted one} -body {
    characterise::core_source [file join $cases core_extracted.spice]
} -result extracted

# Estimated wire loads, named cw_ by hand, must not count
test characterise-source-2 {a core without them is the schematic} -body {
    characterise::core_source [file join $cases core_schematic.spice]
} -result schematic

test characterise-source-3 {a netlist without the core fails} -body {
    characterise::core_source [file join $cases ngspice_banks.log]
} -returnCodes error -match glob -result {*holds no biquad_ppf}

test characterise-summary-1 {summary lines of a run} -body {
    set ideal [characterise::ideal_core]
    set fit [dict create coefficients [dict merge [dict get $ideal coefficients] {s4_v1_bias 0 s4_out_bias 0}] \
        residual_v1 1e-4 residual_out 5e-5 rms_v1 0.054 rms_out 0.042 pole {0.984 0.3828} ideal $ideal source extracted]
    set lines [characterise::summary [dict create fit $fit times {core 45.6}]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} -result {10 {characterise: core from the extracted netlist} {characterise: core fit residual 0.100 mV (v1) and 0.050 mV (out), signal 54.0 mV and 42.0 mV rms} {characterise: core took 45.6 s}}

# PARAMETER FILE

test characterise-params-1 {a complete file is read} -body {
    set params [characterise::read_params [file join $cases params_good.txt]]
    list [dict size $params] [dict get $params s2_k1] [dict get $params s4_out_step] [dict get $params seed]
} -result {54 1.113945e-12 -0.02790 0}

test characterise-params-2 {written and read back unchanged} -body {
    set params [characterise::read_params [file join $cases params_good.txt]]
    set path [file join $scratch model.params]
    characterise::write_params $path $params
    set back [characterise::read_params $path]
    set same 1
    dict for {name value} $params {
        if {![near [dict get $back $name] $value 1e-12] && !($value == 0 && [dict get $back $name] == 0)} { set same 0 }
    }
    list $same [expr {[dict keys $back] eq [characterise::names]}]
} -result {1 1}

test characterise-params-3 {the writer refuses a missing value} -body {
    set params [characterise::read_params [file join $cases params_good.txt]]
    characterise::write_params [file join $scratch missing.params] [dict remove $params s3_a]
} -returnCodes error -match glob -result {*'s3_a' has no value}

test characterise-params-4 {the writer refuses an unknown name} -body {
    set params [characterise::read_params [file join $cases params_good.txt]]
    characterise::write_params [file join $scratch unknown.params] [dict replace $params vth 1.215]
} -returnCodes error -match glob -result {*unknown parameter 'vth'}

test characterise-params-5 {the writer refuses a value that is not a number} -body {
    set params [characterise::read_params [file join $cases params_good.txt]]
    characterise::write_params [file join $scratch nan.params] [dict replace $params s1_ota1_gain NaN]
} -returnCodes error -match glob -result {*s1_ota1_gain' is 'NaN', not a number}

foreach {name file message} {
    truncated params_truncated.txt {*no value for 's2_ota1_ugf'}
    fields params_three_fields.txt {*'s2_k1 1.16699e-12 F' is not a name and a value}
    number params_not_number.txt {*'18292,1' is not a number}
    unknown params_unknown.txt {*unknown parameter 'vth'}
    duplicate params_duplicate.txt {*'s4_out_hold' given twice}
    absent params_absent.txt {*cannot read parameter file*}
} {
    test characterise-read-$name "the reader refuses $file" -body {
        characterise::read_params [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# RANGES

set good [characterise::read_params [file join $cases params_good.txt]]

# Banks of the capacitor table at the tt unit, the damping bank that is not built at 0
proc table_banks {} {
    set values {}
    dict for {index built} [characterise::built_banks] {
        foreach bank {d c e k1 b a k2 cs} {
            set units [expr {[dict exists $built $bank] ? [dict get $built $bank] : 0}]
            dict set values s${index}_$bank [expr {$units * 53.045e-15}]
        }
    }
    return $values
}
set banks [table_banks]
set c2_units [dict get [characterise::built_banks] 2 c]

test characterise-banks-1 {banks of a good run pass} -body {
    characterise::check_banks $banks
} -result {}

test characterise-banks-2 {a bank at twice its units fails} -body {
    characterise::check_banks [dict replace $banks s2_c [expr {2 * [dict get $banks s2_c]}]]
} -returnCodes error -match glob -result "*s2_c is * for $c2_units units*"

test characterise-banks-5 {a damping bank that is not built but reads a capacitance fails} -body {
    set absent [expr {[dict get $banks s1_e] == 0.0 ? "s1_e" : "s1_cs"}]
    characterise::check_banks [dict replace $banks $absent 1e-13]
} -returnCodes error -match glob -result {*for a bank that is not built*}

# The odd bank is placed first and last in the table, so the spread is found in either place
test characterise-banks-3 {one bank 5% high fails, first or last} -body {
    set out {}
    foreach name {s1_d s3_k2} {
        set changed [dict replace $banks $name [expr {1.05 * [dict get $banks $name]}]]
        lappend out [catch {characterise::check_banks $changed} message] [string match {*spread from 53.05 to 55.70 fF} $message]
    }
    set out
} -result {1 1 1 1}

test characterise-banks-4 {one bank 5% low fails, first or last} -body {
    set out {}
    foreach name {s1_d s3_k2} {
        set changed [dict replace $banks $name [expr {0.95 * [dict get $banks $name]}]]
        lappend out [catch {characterise::check_banks $changed} message] [string match {*spread from 50.39 to 53.05 fF} $message]
    }
    set out
} -result {1 1 1 1}

test characterise-otas-1 {OTAs of a good run pass} -body {
    characterise::check_otas $good
} -result {}

test characterise-otas-2 {an offset of 30 mV fails} -body {
    characterise::check_otas [dict replace $good s3_ota2_offset -0.03]
} -returnCodes error -match glob -result {*s3_ota2_offset is -0.03 V}

test characterise-otas-3 {a gain in dB in place of V/V fails} -body {
    characterise::check_otas [dict replace $good s1_ota1_gain 85.2]
} -returnCodes error -match glob -result {*s1_ota1_gain is 85.2 V/V}

# SIMULATION OUTPUT

test characterise-log-1 {printed values of a good log} -body {
    set text [characterise::check_log [file join $cases ngspice_banks.log]]
    set values [characterise::echoed $text banks.log {s1_d s2_k1 s3_k2}]
    list [dict get $values s1_d] [dict get $values s2_k1] [dict get $values s3_k2]
} -result {4.7740500000e-12 1.1669900000e-12 5.3045000000e-14}

test characterise-log-2 {a value that was not printed fails} -body {
    characterise::echoed [characterise::check_log [file join $cases ngspice_banks.log]] banks.log {s1_d s4_d}
} -returnCodes error -match glob -result {*no value for 's4_d'}

test characterise-log-3 {an ngspice error in the log fails} -body {
    characterise::check_log [file join $cases ngspice_error.log]
} -returnCodes error -match glob -result {*Error: indexing a scalar*}

test characterise-log-4 {an aborted transient fails} -body {
    characterise::check_log [file join $cases ngspice_timestep.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test characterise-log-5 {a missing log fails} -body {
    characterise::check_log [file join $cases ngspice_absent.log]
} -returnCodes error -match glob -result {*no ngspice log*}

test characterise-samples-1 {a truncated core run fails} -body {
    characterise::core_samples [file join $cases core_truncated.data] 0.9 110
} -returnCodes error -match glob -result {*line 13 has 3 fields*}

test characterise-samples-2 {a core run with a value that is not a number fails} -body {
    characterise::core_samples [file join $cases core_garbled.data] 0.9 11
} -returnCodes error -match glob -result {*'nan' is not a number}

test characterise-samples-3 {a core run shorter than its cycle count fails} -body {
    characterise::core_samples [file join $cases core_short.data] 0.9 110
} -returnCodes error -match glob -result {*11 samples of v(vin), expected 110}

test characterise-samples-4 {samples are taken about vcm} -body {
    lassign [characterise::core_samples [file join $cases core_short.data] 0.9 11] x v1 v2
    list [llength $x] [format %.6f [lindex $x 0]] [format %.6f [lindex $v2 end]]
} -result {11 -0.036547 0.002713}

cleanupTests
