package require Tcl 8.6

namespace eval sequencer_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases {good gain_1db_low gain_3db_low leak_20db leak_6db railed held_decision test_again
        reset_mid_run test_after_done}
    variable models {input_mux.sv comparator.sv biquad.sv biquad_ppf.sv jorvaf.sv}

    # Nominal OTA figures for a logic bench: no offset, and a unity-gain frequency inside the
    # range that the loop bench sees, so every phase settles fully.
    variable ota_ugf_hz 500e3
}

source [file join $sequencer_bench::root design synth.tcl]

proc sequencer_bench::fail {message} {
    return -code error -errorcode {JORVAF SEQUENCER} $message
}

# MODEL PARAMETERS
# Plain sections from the capacitor counts at the typical unit and the design's OTA gain; the core's
# update from the same charge equations, so its coefficients are ideal but for the finite gain.
proc sequencer_bench::parameters {spec sections} {
    set unit [synth::unit_farad $spec tt]
    set gain [expr {pow(10.0, [dict get $spec ota_gain_db] / 20.0)}]
    set ginv [expr {1.0 / $gain}]
    variable ota_ugf_hz

    set params [dict create vdd 1.8 vcm 0.9 seed 0]
    if {[llength $sections] != 4} { fail "expected four sections, found [llength $sections]" }
    foreach section [lrange $sections 0 2] number {1 2 3} {
        set caps [dict get $section caps]
        foreach name {d c k1 b a k2} {
            set key [string toupper $name]
            if {![dict exists $caps $key]} { fail "[dict get $section cell] has no $key bank" }
        }
        # damped E or F type, so one of e and cs is zero
        foreach name {d c e k1 b a k2 cs} key {D C E K1 B A K2 Cs} {
            dict set params s${number}_$name [expr {[synth::cap $caps $key] * $unit}]
        }
        foreach ota {ota1 ota2} {
            dict set params s${number}_${ota}_gain $gain
            dict set params s${number}_${ota}_offset 0.0
            dict set params s${number}_${ota}_ugf $ota_ugf_hz
        }
    }

    set core [dict get [lindex $sections 3] caps]
    if {[synth::cap $core E] != 0 || [synth::cap $core Cs] == 0} {
        fail "the fourth section is not the positive-feedback core"
    }
    set coef [synth::section_coefficients $core $ginv]
    dict with coef {}
    set C [synth::cap $core C]
    set K1 [synth::cap $core K1]
    dict set params s4_v1_hold [expr {$beta1 / $alpha1}]
    dict set params s4_v1_out [expr {-$C / $alpha1}]
    dict set params s4_v1_in [expr {-$K1 / $alpha1}]
    dict set params s4_v1_bias 0.0
    dict set params s4_out_hold [expr {$beta2 / $alpha2}]
    dict set params s4_out_v1 [expr {$A / $alpha2}]
    dict set params s4_out_step [expr {-$K2 / $alpha2}]
    dict set params s4_out_bias 0.0
    dict set params comparator_trip 0.0
    return $params
}

proc sequencer_bench::write_parameters {path params} {
    set fd [open $path w]
    puts $fd "# sequencer bench: capacitor counts at the typical unit, design OTA gain, ideal core"
    dict for {name value} $params { puts $fd [format "%s %.12g" $name $value] }
    close $fd
    return $path
}

# ICARUS AND YOSYS
# Icarus says "sorry" and exits 0 on what it ignores, so any message fails the build.
proc sequencer_bench::compile {output files} {
    if {[catch {exec iverilog -g2012 -Wall -o $output {*}$files 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {[string trim $message] ne ""} { fail "iverilog warned: $message" }
    return $output
}

proc sequencer_bench::elaborate {rtl log} {
    set script "read_slang $rtl; hierarchy -check -top sequencer; proc; check -assert"
    if {[catch {exec yosys -q -l $log -p $script 2>@1} message]} {
        fail "yosys read_slang failed (see $log): $message"
    }
    if {[string trim $message] ne ""} { fail "yosys warned (see $log): $message" }
}

# RESULTS
# The summary line of one case's run, with its run lines. A missing, repeated or garbled
# summary is an error.
proc sequencer_bench::read_case {text name} {
    set summaries [regexp -all -inline -line {^result .*$} $text]
    if {[llength $summaries] != 1} {
        fail "case $name: [llength $summaries] result lines where one was expected"
    }
    set pattern {^result (\S+) runs (\d+) failures (\d+) unknowns (\d+) checks (\d+)$}
    if {![regexp $pattern [lindex $summaries 0] -> found runs failures unknowns checks]} {
        fail "case $name: garbled result line '[lindex $summaries 0]'"
    }
    if {$found ne $name} { fail "case $name: result line names case $found" }
    if {$runs < 1 || $checks < 1} { fail "case $name: $runs runs and $checks checks" }

    set outcomes {}
    set pattern {^run (\S+) (\d+) judge_a (\d+) (\d+) judge_b (\d+) (\d+) pass ([01x]) expected ([01])$}
    foreach line [regexp -all -inline -line {^run .*$} $text] {
        if {![regexp $pattern $line -> found number reference_a count_a reference_b count_b pass expected] ||
            $found ne $name} {
            fail "case $name: garbled run line '$line'"
        }
        lappend outcomes [dict create reference_a $reference_a count_a $count_a reference_b $reference_b \
            count_b $count_b pass $pass expected $expected]
    }
    if {[llength $outcomes] != $runs} {
        fail "case $name: [llength $outcomes] run lines where the summary counts $runs"
    }
    dict create failures $failures unknowns $unknowns checks $checks runs $outcomes \
        messages [regexp -all -inline -line {^check .*$} $text]
}

proc sequencer_bench::simulate {vvp dir name args} {
    set log [file join $dir $name.log]
    if {[catch {exec vvp -n $vvp +case=$name {*}$args >$log 2>@1} message]} {
        fail "vvp failed on case $name (see $log): $message"
    }
    set fd [open $log]
    set text [read $fd]
    close $fd
    if {[regexp -line {^.*(FATAL|ERROR|Error|error).*$} $text line]} {
        fail "vvp reported '[string trim $line]' on case $name (see $log)"
    }
    read_case $text $name
}

# MAIN
proc sequencer_bench::run {} {
    variable root
    variable cases
    variable models
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build sequencer]
    }
    file mkdir $dir
    set started [clock milliseconds]

    set spec [synth::read_spec [file join $root design jorvaf.spec]]
    set sections [synth::read_captable [file join $root design captable.csv]]
    set params [write_parameters [file join $dir model.params] [parameters $spec $sections]]

    set rtl [file join $root rtl sequencer.sv]
    compile [file join $dir sequencer.vvp] [list $rtl]
    elaborate $rtl [file join $dir yosys.log]
    set files [list [file join $root rtl sequencer_tb.sv] $rtl]
    foreach name $models { lappend files [file join $root model $name] }
    set vvp [compile [file join $dir sequencer_tb.vvp] $files]

    set failures 0
    set unknowns 0
    set checks 0
    foreach name $cases {
        set result [simulate $vvp $dir $name +params=$params]
        incr failures [dict get $result failures]
        incr unknowns [dict get $result unknowns]
        incr checks [dict get $result checks]
        set number 0
        foreach outcome [dict get $result runs] {
            incr number
            dict with outcome {}
            puts [format "sequencer: %s run %d: judge A %d of 64 above vth (sequencer %d), judge B %d (sequencer %d), pass %s, reference %s" \
                $name $number $reference_a $count_a $reference_b $count_b $pass $expected]
        }
        foreach line [dict get $result messages] { puts "sequencer: $line" }
    }
    puts "sequencer: Icarus -g2012 -Wall and Yosys read_slang elaborated rtl/sequencer.sv without a message"
    puts "failures = $failures"
    puts "unknowns = $unknowns"
    puts "checks = $checks"
    puts "cases = [llength $cases]"
    puts [format "bench_s = %.1f" [expr {([clock milliseconds] - $started) / 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sequencer_bench::run} message]} {
        puts stderr "sequencer: $message"
        exit 1
    }
}
