package require Tcl 8.6

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fs 56e3
    variable pi [expr {acos(-1.0)}]
    variable sources {input_mux.sv comparator.sv biquad.sv biquad_ppf.sv jorvaf.sv}
}

proc model::fail {message} {
    return -code error -errorcode {JORVAF MODEL} $message
}

proc model::environment {name} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; run this as a signoff command bench"
    }
    return $::env($name)
}

# ICARUS

# Compiles the model with a testbench. Icarus says "sorry" and still exits 0 on what it
# ignores, so any message at all fails the build.
proc model::compile {output testbench {extra {}}} {
    variable root
    variable sources
    set files [list [file join $root model tb $testbench]]
    foreach name $sources { lappend files [file join $root model $name] }
    foreach path $extra { lappend files [file join $root $path] }
    if {[catch {exec iverilog -g2012 -Wall -o $output {*}$files 2>@1} message]} {
        fail "iverilog failed on $testbench: $message"
    }
    if {[string trim $message] ne ""} {
        fail "iverilog warned on $testbench: $message"
    }
    return $output
}

# Runs a compiled bench in dir and returns its standard output
proc model::simulate {vvp dir args} {
    set log [file join $dir [file rootname [file tail $vvp]].log]
    set status [catch {exec vvp -n $vvp {*}$args >$log 2>@1} message]
    set text ""
    if {[file readable $log]} {
        set fd [open $log]
        set text [read $fd]
        close $fd
    }
    if {[regexp -line {^.*(FATAL|ERROR|Error|error).*$} $text line]} {
        fail "vvp reported '[string trim $line]' (see $log)"
    }
    if {$status} {
        fail "vvp failed on [file tail $vvp] (see $log): $message"
    }
    return $text
}

# SAMPLES

proc model::write_levels {path levels} {
    set fd [open $path w]
    foreach level $levels { puts $fd [format %.12e $level] }
    close $fd
    return $path
}

# The lines "sample n vin vout" of stimulus_tb, which must run from 0 without a gap and end
# with "done count". Returns {vin {...} vout {...}} about vcm.
proc model::read_samples {text count} {
    set vin {}
    set vout {}
    set done ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            sample {
                lassign $fields - n a b
                if {[llength $fields] != 4 || $n ne [llength $vin] ||
                    ![string is double -strict $a] || ![string is double -strict $b] ||
                    [string match -nocase *n* $a$b]} {
                    fail "stimulus_tb: unexpected line '$line'"
                }
                lappend vin $a
                lappend vout $b
            }
            done { set done [lindex $fields 1] }
        }
    }
    if {$done ne $count || [llength $vin] != $count} {
        fail "stimulus_tb: [llength $vin] samples and done '$done' where $count were run"
    }
    dict create vin $vin vout $vout
}

# RESPONSE

# DC offset at vout (V about vcm): the mean of the last samples of the zero-input run, which
# the OTAs' offsets alone move
proc model::output_offset {zero count} {
    if {$count < 1 || [llength $zero] < 2 * $count} {
        fail "the zero-input run has [llength $zero] samples, fewer than twice the $count averaged"
    }
    set sum 0.0
    foreach value [lrange $zero end-[expr {$count - 1}] end] { set sum [expr {$sum + $value}] }
    expr {$sum / $count}
}

# Impulse response from an impulse run and the zero-input run, per volt of impulse
proc model::impulse_response {impulse zero height} {
    if {[llength $impulse] != [llength $zero] || $height == 0} {
        fail "impulse and zero-input runs differ in length, or the impulse is 0"
    }
    lmap a $impulse b $zero { expr {($a - $b) / $height} }
}

# Magnitude of the transform of samples h at frequency f (Hz)
proc model::magnitude {h f} {
    variable fs
    variable pi
    set w [expr {2.0 * $pi * $f / $fs}]
    set cw [expr {cos($w)}]
    set sw [expr {sin($w)}]
    set c 1.0
    set s 0.0
    set re 0.0
    set im 0.0
    foreach value $h {
        set re [expr {$re + $value * $c}]
        set im [expr {$im - $value * $s}]
        set next [expr {$c * $cw - $s * $sw}]
        set s [expr {$s * $cw + $c * $sw}]
        set c $next
    }
    expr {hypot($re, $im)}
}

proc model::grid {low high step} {
    set count [expr {int(round(($high - $low) / $step))}]
    set points {}
    for {set i 0} {$i <= $count} {incr i} { lappend points [expr {$low + $i * $step}] }
    return $points
}

# Gain in dB at every frequency
proc model::response {h frequencies} {
    lmap f $frequencies {
        set m [magnitude $h $f]
        if {$m <= 0} { fail "no response at $f Hz" }
        expr {20.0 * log10($m)}
    }
}

# Highest less lowest gain from DC to fpass; the grid must reach fpass and be no coarser
# than step.
proc model::ripple {frequencies gains fpass step} {
    set high -Inf
    set low Inf
    set last ""
    set reached 0
    foreach f $frequencies g $gains {
        if {$f > $fpass} break
        if {$last eq "" && $f != 0} { fail "the ripple grid does not start at DC" }
        if {$last ne "" && $f - $last > $step * (1 + 1e-9)} {
            fail "the ripple grid steps [expr {$f - $last}] Hz, more than $step Hz"
        }
        set high [expr {max($high, $g)}]
        set low [expr {min($low, $g)}]
        set last $f
        if {abs($f - $fpass) < 1e-6} { set reached 1 }
    }
    if {!$reached} { fail "the ripple grid does not hold $fpass Hz" }
    expr {$high - $low}
}

# Loss as a positive dB at f, read from the grid
proc model::loss_at {frequencies gains f} {
    set i [lsearch -exact -real $frequencies $f]
    if {$i < 0} { fail "$f Hz is not on the response grid" }
    expr {-[lindex $gains $i]}
}

proc model::write_response {path frequencies gains} {
    set fd [open $path w]
    puts $fd "frequency_hz,gain_db"
    foreach f $frequencies g $gains { puts $fd [format "%.1f,%.6f" $f $g] }
    close $fd
}

# SELF-TEST

# The report of selftest_tb: pass, test_ms, counts and every enabled strobe of each judge
# (vout - vth less the trip point). The margins are those of the sequencer's rule: judge A
# passes on its min_a highest strobes, judge B on its highest.
proc model::read_selftest {text min_a} {
    set result [dict create strobes_a {} strobes_b {}]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            selftest {
                lassign $fields - name value
                if {[llength $fields] != 3 || ![string is double -strict $value]} {
                    fail "selftest_tb: unexpected line '$line'"
                }
                dict set result $name $value
            }
            strobe {
                lassign $fields - judge value
                if {[llength $fields] != 3 || $judge ni {a b} || ![string is double -strict $value]} {
                    fail "selftest_tb: unexpected line '$line'"
                }
                dict lappend result strobes_$judge $value
            }
        }
    }
    foreach name {pass test_ms count_a count_b} {
        if {![dict exists $result $name]} { fail "selftest_tb: no $name in its report" }
    }
    set a [lsort -real -decreasing [dict get $result strobes_a]]
    set b [lsort -real -decreasing [dict get $result strobes_b]]
    if {[llength $a] < $min_a || ![llength $b]} {
        fail "selftest_tb: [llength $a] strobes in judge A and [llength $b] in judge B"
    }
    dict set result judge_a_margin_mv [expr {1e3 * [lindex $a [expr {$min_a - 1}]]}]
    dict set result judge_b_margin_mv [expr {-1e3 * [lindex $b 0]}]
    return $result
}

# PARAMETERS

# The model.params format: name value, # comments. Returns a dict.
proc model::read_params {path} {
    if {![file readable $path]} { fail "no parameter file $path" }
    set fd [open $path]
    set params [dict create]
    set number 0
    foreach line [split [read $fd] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            close $fd
            fail "$path line $number is not 'name value': $line"
        }
        dict set params {*}$fields
    }
    close $fd
    return $params
}

# Deviation in % of each bank of the three plain sections (the first three of the capacitor
# table) from its count of units, rms and largest
proc model::bank_deviation {params sections unit} {
    set squares 0.0
    set count 0
    set largest 0.0
    set worst ""
    set index 0
    foreach section $sections {
        if {[incr index] > 3} break
        dict for {name units} [dict get $section caps] {
            set key s${index}_[string tolower $name]
            if {![dict exists $params $key]} { fail "parameter file has no $key" }
            set deviation [expr {100.0 * ([dict get $params $key] / ($units * $unit) - 1.0)}]
            set squares [expr {$squares + $deviation * $deviation}]
            incr count
            if {abs($deviation) >= abs($largest)} {
                set largest $deviation
                set worst $key
            }
        }
    }
    if {!$count} { fail "no plain banks to compare" }
    dict create rms [expr {sqrt($squares / $count)}] largest $largest worst $worst
}

# Pole radius and angle (rad) of the core's update, V2 first and then V1 from it
proc model::core_pole {params} {
    foreach name {v1_hold v1_out out_hold out_v1} {
        if {![dict exists $params s4_$name]} { fail "parameter file has no s4_$name" }
        set $name [dict get $params s4_$name]
    }
    set trace [expr {$out_hold + $v1_hold + $v1_out * $out_v1}]
    set det [expr {$out_hold * $v1_hold}]
    if {$det <= 0 || $trace * $trace >= 4.0 * $det} { fail "the core's poles are not a complex pair" }
    set radius [expr {sqrt($det)}]
    list $radius [expr {acos($trace / (2.0 * $radius))}]
}
