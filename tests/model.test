package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model bench.tcl]
source [file join $root model edge.tcl]
source [file join $root benches design_values.tcl]

set cases [file join $root tests cases]
set scratch [makeDirectory model_scratch]
set pi [expr {acos(-1)}]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

proc read_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# Parameters of the design as drawn in the capacitor table: tt unit, 75 dB OTAs, no offset,
# and the core's coefficients from its charge equations.
proc ideal_params {{changes {}}} {
    set spec [synth::read_spec [file join $::root design jorvaf.spec]]
    set unit [synth::unit_farad $spec tt]
    set gain [expr {pow(10.0, [dict get $spec ota_gain_db] / 20.0)}]
    set sections [synth::read_captable [file join $::root design captable.csv]]
    set params [dict create vdd 1.8 vcm 0.9 seed 0]
    foreach index {1 2 3} section [lrange $sections 0 2] {
        foreach name {D C E K1 B A K2 Cs} {
            dict set params s${index}_[string tolower $name] [expr {[synth::cap [dict get $section caps] $name] * $unit}]
        }
        foreach ota {ota1 ota2} {
            dict set params s${index}_${ota}_gain $gain
            dict set params s${index}_${ota}_offset 0.0
            dict set params s${index}_${ota}_ugf 5e6
        }
    }
    # the design's core carries the charge loss that the synthesis counts
    set keep [expr {1.0 - [dict get $spec core_charge_loss]}]
    set synth::core_loss [dict get $spec core_charge_loss]
    set coef [synth::section_coefficients [dict get [lindex $sections 3] caps] [expr {1.0 / $gain}]]
    set synth::core_loss 0.0
    dict with coef {}
    set caps [dict get [lindex $sections 3] caps]
    dict set params s4_v1_hold [expr {$beta1 / $alpha1}]
    dict set params s4_v1_out [expr {-[dict get $caps C] * $keep / $alpha1}]
    dict set params s4_v1_in [expr {-[dict get $caps K1] * $keep / $alpha1}]
    dict set params s4_v1_bias 0.0
    dict set params s4_out_hold [expr {$beta2 / $alpha2}]
    dict set params s4_out_v1 [expr {$A / $alpha2}]
    dict set params s4_out_step [expr {-$K2 / $alpha2}]
    dict set params s4_out_bias 0.0
    dict set params comparator_trip 0.0
    return [dict merge $params $changes]
}

proc write_params {name params {extra {}}} {
    set path [file join $::scratch $name]
    set fd [open $path w]
    puts $fd "# test parameters"
    dict for {key value} $params { puts $fd "$key $value" }
    foreach line $extra { puts $fd $line }
    close $fd
    return $path
}

# RESPONSE FIGURES
test response-two-tap {a two-tap average reads cos(pi f / fs), not twice it} {
    set frequencies [model::grid 0.0 28000.0 10.0]
    set gains [model::response {0.5 0.5} $frequencies]
    list [near [model::loss_at $frequencies $gains 4700.0] [expr {-20 * log10(cos($pi * 4700 / 56000.0))}] 1e-9] \
        [near [model::ripple $frequencies $gains 3400.0 10.0] [expr {-20 * log10(cos($pi * 3400 / 56000.0))}] 1e-9] \
        [near [lindex [model::response {1.0 1.0} {0.0}] 0] [expr {20 * log10(2.0)}] 1e-9]
} {1 1 1}
test response-first-order {a one-pole response reads its closed-form loss} {
    set a 0.8
    set h {}
    for {set n 0} {$n < 400} {incr n} { lappend h [expr {(1 - $a) * pow($a, $n)}] }
    set w [expr {2 * $pi * 4700 / 56000.0}]
    set exact [expr {20 * log10(hypot(1 - $a * cos($w), $a * sin($w)) / (1 - $a))}]
    near [model::loss_at {0.0 4700.0} [model::response $h {0.0 4700.0}] 4700.0] $exact 1e-9
} 1
test ripple-orders {the ripple is highest less lowest whichever comes first} {
    set f {0.0 10.0 20.0 30.0}
    list [model::ripple $f {-0.5 -0.2 0.0 -0.3} 30.0 10.0] [model::ripple $f {0.0 -0.3 -0.5 -0.2} 30.0 10.0]
} {0.5 0.5}
test ripple-stops-at-edge {gain beyond the passband edge does not count} {
    model::ripple {0.0 10.0 20.0 30.0} {0.0 -0.1 -0.2 -40.0} 20.0 10.0
} 0.2
test ripple-coarse {a grid coarser than its step is refused} -body {
    model::ripple {0.0 10.0 30.0} {0.0 -0.1 -0.2} 30.0 10.0
} -returnCodes error -match glob -result {*more than 10.0 Hz*}
test ripple-short {a grid that stops short of the edge is refused} -body {
    model::ripple {0.0 10.0 20.0} {0.0 -0.1 -0.2} 30.0 10.0
} -returnCodes error -match glob -result {*does not hold 30.0 Hz*}
test loss-off-grid {a frequency off the grid is refused} -body {
    model::loss_at {0.0 10.0} {0.0 -1.0} 4700.0
} -returnCodes error -match glob -result {*not on the response grid*}
test impulse-subtracts-zero {the zero-input run is subtracted, per volt of impulse} {
    lmap value [model::impulse_response {0.2 0.15 0.1} {0.1 0.1 0.1} 0.1] { format %.6f $value }
} {1.000000 0.500000 0.000000}
test impulse-length {runs of different length are refused} -body {
    model::impulse_response {0.2 0.15} {0.1 0.1 0.1} 0.1
} -returnCodes error -match glob -result {*differ in length*}
test offset-tail-mean {the offset is the mean of the last samples, not the first} {
    format %.4f [model::output_offset {0.5 0.5 0.01 0.03} 2]
} 0.0200
test offset-short {a run shorter than twice the averaged samples is refused} -body {
    model::output_offset {0.01 0.02 0.03} 2
} -returnCodes error -match glob -result {*fewer than twice*}

# ICARUS OUTPUT
test samples-gap {a sample index that skips fails} -body {
    model::read_samples [read_text [file join $cases model_samples_gap.txt]] 4
} -returnCodes error -match glob -result {*unexpected line 'sample 3*}
test samples-garbled {a sample that is not a number fails} -body {
    model::read_samples [read_text [file join $cases model_samples_garbled.txt]] 3
} -returnCodes error -match glob -result {*unexpected line*}
test samples-truncated {output without its done line fails} -body {
    model::read_samples [read_text [file join $cases model_samples_truncated.txt]] 3
} -returnCodes error -match glob -result {*done ''*}
test selftest-margins {judge A's margin is its third highest strobe, judge B's its highest, in either order} {
    set good [read_text [file join $cases model_selftest_good.txt]]
    set lines [split [string trim $good] \n]
    set reversed [join [concat [lrange $lines 0 3] [lreverse [lrange $lines 4 end]]] \n]
    lmap text [list $good $reversed] {
        set result [model::read_selftest $text 3]
        format "%.1f %.1f %d" [dict get $result judge_a_margin_mv] [dict get $result judge_b_margin_mv] \
            [dict get $result pass]
    }
} {{40.0 125.0 1} {40.0 125.0 1}}
test selftest-no-pass {a report without the pass bit fails} -body {
    model::read_selftest [read_text [file join $cases model_selftest_no_pass.txt]] 1
} -returnCodes error -match glob -result {*no pass*}
test selftest-garbled {a strobe of an unknown judge fails} -body {
    model::read_selftest [read_text [file join $cases model_selftest_garbled.txt]] 1
} -returnCodes error -match glob -result {*unexpected line 'strobe c*}
test simulate-missing {a missing compiled bench fails} -body {
    model::simulate [file join $scratch none.vvp] $scratch
} -returnCodes error -match glob -result {*vvp failed*}

# THE MODEL IN ICARUS
set stimulus_vvp [model::compile [file join $scratch stimulus_tb.vvp] stimulus_tb.sv]

proc run_response {params} {
    set path [write_params response.params $params]
    set dir [file join $::scratch response]
    file mkdir $dir
    model::measure_response $path $dir
}

test model-design-values {the model with the design's capacitors gives the synthesis' figures} {
    set figures [run_response [ideal_params]]
    list [near [dict get $figures atten_db] [design_value loss_4k7_db] 0.01] \
        [near [dict get $figures gain_1k75_db] [design_value gain_1k75_db] 0.001] \
        [near [dict get $figures dc_db] [design_value dc_db] 0.001] \
        [near [dict get $figures ripple_db] [design_value ripple_db] 0.005]
} {1 1 1 1}
test model-offset-cancels {OTA offsets move the output, not the response} {
    set figures [run_response [ideal_params {s1_ota1_offset 0.005 s3_ota2_offset -0.004 s4_out_bias 0.002}]]
    list [near [dict get $figures atten_db] [design_value loss_4k7_db] 0.01] \
        [expr {abs([dict get $figures offset_mv]) > 1.0}] \
        [near [dict get [run_response [ideal_params]] offset_mv] 0.0 0.01]
} {1 1 1}
test model-low-gain {a 40 dB OTA in the first section moves the response} {
    set figures [run_response [ideal_params {s1_ota1_gain 100.0 s1_ota2_gain 100.0}]]
    expr {abs([dict get $figures gain_1k75_db] - [design_value gain_1k75_db]) > 0.05}
} 1
test model-missing-name {a parameter file without a name stops the model} -body {
    set params [ideal_params]
    dict unset params s2_k1
    model::simulate $stimulus_vvp $scratch +params=[write_params missing.params $params] \
        +stimulus=[model::write_levels [file join $scratch short.levels] {0.1 0 0}]
} -returnCodes error -match glob -result {*has no s2_k1*}
test model-unknown-name {an unknown name stops the model} -body {
    model::simulate $stimulus_vvp $scratch +params=[write_params unknown.params [ideal_params] [list "s5_d 1e-12"]] \
        +stimulus=[model::write_levels [file join $scratch short.levels] {0.1 0 0}]
} -returnCodes error -match glob -result {*unknown name s5_d*}
test model-garbled-value {a value that is not a number stops the model} -body {
    model::simulate $stimulus_vvp $scratch +params=[write_params garbled.params [ideal_params] [list "seed 3x"]] \
        +stimulus=[model::write_levels [file join $scratch short.levels] {0.1 0 0}]
} -returnCodes error -match glob -result {*is not 'name value'*}
test model-selftest {the self-test passes on the design, with about 22 of 64 strobes above vth in judge A} {
    set dir [file join $scratch selftest]
    file mkdir $dir
    set result [model::measure_selftest [write_params selftest.params [ideal_params]] $dir]
    list [dict get $result pass] [dict get $result count_a] [dict get $result count_b]
} {1 22 0}
test model-selftest-low-gain {a core with half its input gain fails judge A} {
    set dir [file join $scratch selftest]
    set params [ideal_params]
    dict set params s4_v1_in [expr {0.5 * [dict get $params s4_v1_in]}]
    set result [model::measure_selftest [write_params selftest_low.params $params] $dir]
    list [dict get $result pass] [expr {[dict get $result count_a] < 8}]
} {0 1}

# CAPACITORS
test bank-deviation {the largest deviation keeps its sign and wins in either position} {
    set spec [synth::read_spec [file join $root design jorvaf.spec]]
    set unit [synth::unit_farad $spec tt]
    set sections [synth::read_captable [file join $root design captable.csv]]
    set params [ideal_params]
    set first [dict merge $params [dict create s1_d [expr {1.01 * [dict get $params s1_d]}] \
        s3_b [expr {0.98 * [dict get $params s3_b]}]]]
    set second [dict merge $params [dict create s1_d [expr {0.98 * [dict get $params s1_d]}] \
        s3_b [expr {1.01 * [dict get $params s3_b]}]]]
    lmap params [list $first $second] {
        set banks [model::bank_deviation $params $sections $unit]
        format "%.3f %.4f %s" [dict get $banks largest] [dict get $banks rms] [dict get $banks worst]
    }
} {{-2.000 0.4880 s3_b} {-2.000 0.4880 s1_d}}
test core-pole {the core's pole from its update equals the synthesis' pole} {
    set spec [synth::read_spec [file join $root design jorvaf.spec]]
    set sections [synth::read_captable [file join $root design captable.csv]]
    set synth::core_loss [dict get $spec core_charge_loss]
    set coef [synth::section_coefficients [dict get [lindex $sections 3] caps] \
        [expr {pow(10.0, -[dict get $spec ota_gain_db] / 20.0)}]]
    set synth::core_loss 0.0
    lassign [synth::denominator_poles [dict get $coef den]] radius angle
    lassign [model::core_pole [ideal_params]] fitted_radius fitted_angle
    list [near $fitted_radius $radius 1e-12] [near $fitted_angle $angle 1e-12]
} {1 1}
test core-pole-real {real poles are refused} -body {
    model::core_pole {s4_v1_hold 0.9 s4_v1_out 0.0 s4_out_hold 0.5 s4_out_v1 0.1}
} -returnCodes error -match glob -result {*not a complex pair*}

# AGREEMENT STIMULUS
set shape [dict create amp 0.4066 fade 1e-3 ftone 1750.0 r 10e3 c 1e-9]

# The same pole by small steps of the exact discretisation of a first-order lag
proc integrate {shape t} {
    dict with shape {}
    set tau [expr {$r * $c}]
    set h 1e-8
    set y 0.0
    set decay [expr {exp(-$h / $tau)}]
    for {set k 0} {$k * $h < $t - 1e-15} {incr k} {
        set time [expr {($k + 0.5) * $h}]
        set window [expr {$time < $fade ? 0.5 - 0.5 * cos($::pi * $time / $fade) : 1.0}]
        set s [expr {$amp * $window * sin(2 * $::pi * $ftone * $time)}]
        set y [expr {$y * $decay + (1 - $decay) * $s}]
    }
    return $y
}

test stimulus-fade {the closed form follows a stepped solution through the fade} {
    lmap t {0.2e-3 0.7e-3 1.05e-3} { near [model::stimulus $shape $t] [integrate $shape $t] 2e-6 }
} {1 1 1}
test stimulus-steady {after the fade the amplitude is 0.994 of the source's and lags by atan(w tau)} {
    set w [expr {2 * $pi * 1750.0}]
    set gain [expr {0.4066 / sqrt(1 + pow($w * 1e-5, 2))}]
    set lag [expr {atan($w * 1e-5)}]
    set t 4.0e-3
    near [model::stimulus $shape $t] [expr {$gain * sin($w * $t - $lag)}] 1e-12
} 1
test spice-numbers {SPICE suffixes scale, meg before m} {
    lmap text {10k 1n 1.75k 1meg 2m 0.4066} { model::spice_number $text }
} {10000.0 1e-9 1750.0 1000000.0 0.002 0.4066}
test spice-garbled {a word is not a SPICE number} -body {
    model::spice_number 10kohm
} -returnCodes error -match glob -result {*not a SPICE number*}
test stimulus-deck {the tone deck's stimulus parameters are read} {
    set found [model::stimulus_params [file join $root benches tone.sp]]
    list [dict get $found amp] [dict get $found fade] [dict get $found ftone] [dict get $found r] [dict get $found c]
} {0.4066 0.001 1750.0 10000.0 1e-9}

# AGREEMENT WINDOW
proc window_times {first count {shift 0.0}} {
    set period [expr {1 / 56e3}]
    lmap n [model::grid $first [expr {$first + $count - 1}] 1] {
        expr {$n * $period + $period / 2 - 100e-9 + $shift}
    }
}
test window-cycles {the tone deck's window is cycles 252 to 315} {
    set cycles [model::window_cycles [window_times 252 64]]
    list [lindex $cycles 0] [lindex $cycles end] [llength $cycles]
} {252 315 64}
test window-shifted {samples 50 ns off the end of p1 are refused} -body {
    model::window_cycles [window_times 252 64 50e-9]
} -returnCodes error -match glob -result {*not at the end of a p1*}
test window-skip {a window that skips a cycle is refused} -body {
    set times [window_times 252 64]
    model::window_cycles [lreplace $times 10 10]
} -returnCodes error -match glob -result {*skip a cycle*}

# DECK
test deck-expand {includes are written out and the netlist's subcircuits left out} {
    set lines [model::expand [file join $cases model_deck_top.sp] \
        [model::subcircuits [file join $cases model_deck_netlist.spice]]]
    list [llength [lsearch -all -regexp $lines {^\.subckt}]] [lsearch -inline -regexp $lines {drop a b}] \
        [llength [lsearch -all -regexp $lines {^\.include}]] [lsearch -inline -regexp $lines {^x2}]
} {2 {} 0 {x2 n1 0 drop}}
test deck-missing-include {an include that cannot be found fails} -body {
    set path [file join $scratch lost.sp]
    set fd [open $path w]
    puts $fd "Lost include\n.include nowhere.spice\n.end"
    close $fd
    model::expand $path {}
} -returnCodes error -match glob -result {*cannot find the included file nowhere.spice*}

test edge-deck-changed {a tone deck that no longer sets its tone as expected is refused} -setup {
    set saved $model::tone_deck
    set model::tone_deck [file join $cases model_deck_top.sp]
    set ::env(SIGNOFF_DIR) $scratch
} -body {
    model::edge
} -cleanup {
    set model::tone_deck $saved
    unset ::env(SIGNOFF_DIR)
} -returnCodes error -match glob -result {*no longer sets ftone and tlast*}

cleanupTests
