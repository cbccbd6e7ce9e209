package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root rtl bench.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set fd [open [file join $::cases $name]]
    set text [read $fd]
    close $fd
    return $text
}

set spec [synth::read_spec [file join $root design jorvaf.spec]]
set sections [synth::read_captable [file join $root design captable.csv]]

# MODEL PARAMETERS

test sequencer-1.1 {bank capacitance is the count times the 5 um unit at 2 fF/um2 on 5.15 um sides} -body {
    set params [sequencer_bench::parameters $spec $sections]
    set d [dict get [lindex $sections 0] caps D]
    set k2 [dict get [lindex $sections 2] caps K2]
    list [format %.5e [expr {[dict get $params s1_d] / $d}]] [format %.5e [expr {[dict get $params s3_k2] / $k2}]]
} -result {5.30450e-14 5.30450e-14}

test sequencer-1.2 {every name of the parameter file, once} -body {
    set params [sequencer_bench::parameters $spec $sections]
    llength [dict keys $params]
} -result 54

test sequencer-1.3 {OTA gain is the design's 75 dB} -body {
    set params [sequencer_bench::parameters $spec $sections]
    format %.2f [expr {20.0 * log10([dict get $params s2_ota1_gain])}]
} -result 75.00

# The core's update V2 = h2 V2' + a V1' ..., V1 = h1 V1' + o V2 ... has the characteristic
# z^2 - (h1 + h2 + o a) z + h1 h2, which must give the synthesis' own poles.
test sequencer-1.4 {core coefficients place the synthesis' core poles} -body {
    set params [sequencer_bench::parameters $spec $sections]
    dict with params {}
    set trace [expr {$s4_v1_hold + $s4_out_hold + $s4_v1_out * $s4_out_v1}]
    set product [expr {$s4_v1_hold * $s4_out_hold}]
    set radius [expr {sqrt($product)}]
    set angle [expr {acos($trace / (2.0 * $radius))}]
    set ginv [expr {pow(10.0, -75.0 / 20.0)}]
    set coef [synth::section_coefficients [dict get [lindex $sections 3] caps] $ginv]
    lassign [synth::denominator_poles [dict get $coef den]] design_radius design_angle
    list [expr {abs($radius - $design_radius) < 1e-9}] [expr {abs($angle - $design_angle) < 1e-9}] \
        [format %.4f $radius]
} -result {1 1 0.9839}

test sequencer-1.5 {core input step has the sign of -K2 and its size} -body {
    set params [sequencer_bench::parameters $spec $sections]
    set core [dict get [lindex $sections 3] caps]
    list [expr {[dict get $params s4_out_step] < 0}] \
        [format %.5f [expr {[dict get $params s4_out_step] / [dict get $params s4_out_v1] + double([dict get $core K2]) / [dict get $core A]}]]
} -result {1 0.00000}

test sequencer-1.6 {a table without the core fails} -body {
    sequencer_bench::parameters $spec [lrange $sections 0 2]
} -returnCodes error -result {expected four sections, found 3}

test sequencer-1.7 {a plain section missing a bank fails} -body {
    set broken [lreplace $sections 1 1 [dict create cell biquad2 caps {D 109 C 69 E 32 K1 22 B 66 A 20}]]
    sequencer_bench::parameters $spec $broken
} -returnCodes error -result {biquad2 has no K2 bank}

# CASE RESULTS

test sequencer-2.1 {one run with its judge counts} -body {
    set result [sequencer_bench::read_case [case_text sequencer_good.log] good]
    set run [lindex [dict get $result runs] 0]
    list [dict get $result failures] [dict get $result unknowns] [dict get $result checks] \
        [dict get $run reference_a] [dict get $run count_a] [dict get $run pass]
} -result {0 0 2591 22 22 1}

test sequencer-2.2 {two runs, failures and unknowns kept apart} -body {
    set result [sequencer_bench::read_case [case_text sequencer_two_runs.log] test_after_done]
    set second [lindex [dict get $result runs] 1]
    list [dict get $result failures] [dict get $result unknowns] [llength [dict get $result messages]] \
        [dict get $second reference_a] [dict get $second count_a] [dict get $second reference_b] \
        [dict get $second pass] [dict get $second expected]
} -result {1 1 2 21 20 3 0 0}

test sequencer-2.3 {a garbled summary fails} -body {
    sequencer_bench::read_case [case_text sequencer_garbled.log] good
} -returnCodes error -match glob -result {case good: garbled result line *}

test sequencer-2.4 {a run that never printed its summary fails} -body {
    sequencer_bench::read_case [case_text sequencer_no_result.log] good
} -returnCodes error -result {case good: 0 result lines where one was expected}

test sequencer-2.5 {a summary that counts more runs than were printed fails} -body {
    sequencer_bench::read_case [case_text sequencer_run_missing.log] test_after_done
} -returnCodes error -result {case test_after_done: 1 run lines where the summary counts 2}

test sequencer-2.6 {a summary of another case fails} -body {
    sequencer_bench::read_case [case_text sequencer_good.log] railed
} -returnCodes error -result {case railed: result line names case good}

test sequencer-2.7 {an empty output fails} -body {
    sequencer_bench::read_case "" good
} -returnCodes error -result {case good: 0 result lines where one was expected}

cleanupTests
