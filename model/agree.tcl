package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join $model::root benches measure.tcl]

namespace eval model {
    variable tone_deck benches/tone.sp
    variable vin_limit 1e-3
}

# DECK
# The project's includes are written out in place, relative to the including file or the
# project's root, and every subcircuit that the run's netlist defines is left out, so the
# listed cells (the extracted core among them) are the ones simulated.
proc model::expand {path skip} {
    variable root
    if {![file readable $path]} { fail "cannot read deck file $path" }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set out {}
    set dropping 0
    foreach line $lines {
        if {$dropping} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} { set dropping 0 }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $skip} {
            set dropping 1
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set near [file join [file dirname $path] $name]
            set here [file join $root $name]
            if {[file readable $near]} {
                lappend out {*}[expand $near $skip]
            } elseif {[file readable $here]} {
                lappend out {*}[expand $here $skip]
            } else {
                fail "$path: cannot find the included file $name"
            }
            continue
        }
        lappend out $line
    }
    return $out
}

proc model::subcircuits {path} {
    if {![file readable $path]} { fail "cannot read netlist $path" }
    set fd [open $path]
    set names [lmap {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [read $fd]] {
        string tolower $name
    }]
    close $fd
    return $names
}

# The tone deck with the run's header and netlist in place of the project's copies
proc model::tone_deck {header netlist} {
    variable root
    variable tone_deck
    set lines [expand [file join $root $tone_deck] [subcircuits $netlist]]
    join [concat [lrange $lines 0 0] [list ".include $header" ".include $netlist"] [lrange $lines 1 end]] \n
}

proc model::run_ngspice {deck dir} {
    set log [file join $dir [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >$log 2>@1} message]
    cd $here
    if {$status} { fail "ngspice failed on $deck (see $log): $message" }
    set fd [open $log]
    set text [read $fd]
    close $fd
    if {[regexp -line {^.*\m(Error|error):.*$} $text line]} {
        fail "ngspice reported '[string trim $line]' (see $log)"
    }
    return $text
}

# STIMULUS
# Parameters of the deck that shape vin: .param lines and the preamplifier's R and C.
proc model::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        fail "'$text' is not a SPICE number"
    }
    if {$suffix ne ""} { set value [expr {$value * [dict get $scale [string tolower $suffix]]}] }
    expr {double($value)}
}

proc model::stimulus_params {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set found {}
    foreach {- name value} [regexp -all -inline -nocase {\m(amp|fade|ftone)=(\S+)} $text] {
        dict set found [string tolower $name] [spice_number $value]
    }
    if {[regexp -line -nocase {^rpre\s+sig\s+vin\s+(\S+)} $text -> r]} { dict set found r [spice_number $r] }
    if {[regexp -line -nocase {^cpre\s+vin\s+0\s+(\S+)} $text -> c]} { dict set found c [spice_number $c] }
    foreach name {amp fade ftone r c} {
        if {![dict exists $found $name]} { fail "$path: no $name for the stimulus" }
    }
    return $found
}

# vin - vdd/2 at time t: the raised-cosine fade-in of a sine through the RC pole, from rest.
# Under the fade the input is three sines, each answered from rest in closed form; after it
# the steady state plus what is left of the fade's state.
proc model::stimulus {params t} {
    variable pi
    dict with params {}
    set tau [expr {$r * $c}]
    set w [expr {2.0 * $pi * $ftone}]
    set a [expr {$pi / $fade}]
    if {$t <= $fade} {
        return [expr {$amp * (0.5 * [from_rest $w $tau $t] - 0.25 * [from_rest [expr {$w + $a}] $tau $t] \
            - 0.25 * [from_rest [expr {$w - $a}] $tau $t])}]
    }
    set start [stimulus $params $fade]
    set steady [expr {$amp * [steady $w $tau $t]}]
    set left [expr {$start - $amp * [steady $w $tau $fade]}]
    expr {$steady + $left * exp(-($t - $fade) / $tau)}
}

proc model::steady {w tau t} {
    expr {(sin($w * $t) - $w * $tau * cos($w * $t)) / (1.0 + $w * $w * $tau * $tau)}
}

proc model::from_rest {w tau t} {
    expr {[steady $w $tau $t] + $w * $tau * exp(-$t / $tau) / (1.0 + $w * $w * $tau * $tau)}
}

# The window's cycles from the deck's sample times, which must be the ends of p1
proc model::window_cycles {times} {
    variable fs
    set period [expr {1.0 / $fs}]
    set cycles {}
    foreach t $times {
        set n [expr {($t - $period / 2.0 + 100e-9) / $period}]
        if {abs($n - round($n)) * $period > 1e-9} {
            fail "sample at $t s is not at the end of a p1"
        }
        lappend cycles [expr {int(round($n))}]
    }
    for {set i 1} {$i < [llength $cycles]} {incr i} {
        if {[lindex $cycles $i] != [lindex $cycles [expr {$i - 1}]] + 1} {
            fail "the deck's samples skip a cycle at [lindex $times $i] s"
        }
    }
    return $cycles
}

proc model::gain_db {vin vout} {
    set f [expr {2.0 / [llength $vin]}]
    measure::db [expr {[measure::magnitude [measure::tone $vout $f]] / [measure::magnitude [measure::tone $vin $f]]}]
}

# MAIN

proc model::agree {} {
    variable root
    variable tone_deck
    variable fs
    variable vin_limit
    set dir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]

    # TRANSISTORS
    set start [clock milliseconds]
    set deck [file join $dir tone.sp]
    set fd [open $deck w]
    puts $fd [tone_deck $header $netlist]
    close $fd
    file delete -force [file join $dir tone.data]
    run_ngspice $deck $dir
    set table [measure::read_table [file join $dir tone.data]]
    set times [measure::column $table [lindex [dict get $table names] 0]]
    set vin_deck [measure::column $table v(vin)]
    set vout_deck [measure::column $table v(vout)]
    if {[llength $vin_deck] != 64} { fail "the tone deck wrote [llength $vin_deck] samples, not 64" }
    set cycles [window_cycles $times]
    puts [format "agree: tone deck in %.1f s, cycles %d to %d" \
        [expr {([clock milliseconds] - $start) / 1e3}] [lindex $cycles 0] [lindex $cycles end]]

    # MODEL
    set start [clock milliseconds]
    source [file join $root model characterise.tcl]
    characterise::run $dir
    set params [file join $dir model.params]
    set vcm [dict get [read_params $params] vcm]
    set shape [stimulus_params [file join $root $tone_deck]]
    set period [expr {1.0 / $fs}]
    set levels {}
    for {set n 0} {$n <= [lindex $cycles end]} {incr n} {
        set t [expr {$n * $period + $period / 2.0 - 100e-9}]
        lappend levels [expr {$vdd / 2.0 + [stimulus $shape $t] - $vcm}]
    }
    set vvp [compile [file join $dir stimulus_tb.vvp] stimulus_tb.sv]
    set stimulus [write_levels [file join $dir tone.levels] $levels]
    set samples [read_samples [simulate $vvp $dir +params=$params +stimulus=$stimulus] [llength $levels]]
    set first [lindex $cycles 0]
    set last [lindex $cycles end]
    set vin_model [lmap v [lrange [dict get $samples vin] $first $last] { expr {$v + $vcm} }]
    set vout_model [lmap v [lrange [dict get $samples vout] $first $last] { expr {$v + $vcm} }]
    puts [format "agree: model characterised and run in %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]

    # COMPARISON
    set difference 0.0
    foreach a $vin_model b $vin_deck { set difference [expr {max($difference, abs($a - $b))}] }
    set gain_model [gain_db $vin_model $vout_model]
    set gain_deck [gain_db $vin_deck $vout_deck]
    puts [format "gain_model_db = %.4f" $gain_model]
    puts [format "gain_transistors_db = %.4f" $gain_deck]
    puts [format "vin_difference_mv = %.4f" [expr {1e3 * $difference}]]
    puts [format "error_db = %.4f" [expr {$gain_model - $gain_deck}]]
    if {$difference > $vin_limit} {
        fail [format "the vin samples differ by %.3f mV, so the two runs did not see the same stimulus" \
            [expr {1e3 * $difference}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::agree} message]} {
        puts stderr "agree: $message"
        exit 1
    }
}
