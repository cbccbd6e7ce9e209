package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches startup.tcl]
set cases [file join $root tests cases]

proc run_script {directory} {
    global root
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $directory
    set status [catch {exec [info nameofexecutable] [file join $root benches startup.tcl] 2>@1} output]
    array set ::env $saved
    return [list $status $output]
}

# KNOWN ANSWERS

test startup-1.1 {linear rise enters the 10% band 36 us after a 1 us ramp} -body {
    set rows [startup::read_waveform [file join $cases startup_good startup_1us.txt]]
    format %.3f [expr {[startup::settle_time $rows 1e-6 1.2 0.1] * 1e6}]
} -result 36.000

test startup-1.2 {inside the band before the ramp ends gives 0} -body {
    set rows [startup::read_waveform [file join $cases startup_good startup_1ms.txt]]
    startup::settle_time $rows 1e-3 1.2 0.1
} -result 0.0

test startup-1.3 {overshoot enters through the upper edge} -body {
    set rows {{0 0} {1e-6 2.4} {11e-6 1.2} {21e-6 1.2}}
    format %.3f [expr {[startup::settle_time $rows 1e-6 1.2 0.1] * 1e6}]
} -result 9.000

test startup-1.4 {a current that never settles scores the run length} -body {
    set rows {{0 0} {1e-6 0.2} {50e-6 0.4} {300e-6 0.6}}
    format %.1f [expr {[startup::settle_time $rows 1e-6 1.2 0.1] * 1e6}]
} -result 300.0

test startup-1.5 {the last excursion counts, large one first} -body {
    set rows {{0 0} {1e-6 0} {10e-6 1.2} {20e-6 1.2} {30e-6 0.6} {40e-6 1.2} {50e-6 1.2}}
    format %.3f [expr {[startup::settle_time $rows 1e-6 1.2 0.1] * 1e6}]
} -result 37.000

test startup-1.6 {the last excursion counts, small one first} -body {
    set rows {{0 0} {1e-6 1.2} {10e-6 0.6} {20e-6 1.2} {30e-6 0} {40e-6 1.2} {50e-6 1.2}}
    format %.3f [expr {[startup::settle_time $rows 1e-6 1.2 0.1] * 1e6}]
} -result 38.000

test startup-1.7 {a current of the wrong sign never enters the band} -body {
    set rows {{0 0} {1e-6 -1.2} {50e-6 -1.2}}
    format %.1f [expr {[startup::settle_time $rows 1e-6 1.2 0.1] * 1e6}]
} -result 50.0

test startup-1.8 {the script prints both ramps} -body {
    run_script [file join $cases startup_good]
} -result [list 0 "bias_ua = 1.2\nstart_us = 36.000\nstart_us = 0.000"]

# BAD INPUT

test startup-2.1 {a missing folder fails} -body {
    lindex [run_script [file join $cases startup_none]] 0
} -result 1

test startup-2.2 {a garbled number fails with its line} -body {
    run_script [file join $cases startup_garbled]
} -match glob -result {1 {*line 4: '1,2' is not a number*}}

test startup-2.3 {a reference outside the window fails} -body {
    run_script [file join $cases startup_low]
} -match glob -result {1 {*0.3 uA is outside 0.6 to 2.4 uA*}}

test startup-2.4 {a wrong header fails} -body {
    set path [makeFile " time v(vbn)\n 0 0\n" startup_header.txt]
    startup::read_waveform $path
} -returnCodes error -match glob -result {*does not end in 'time ibias_ua'*}

test startup-2.5 {an empty waveform fails} -body {
    set path [makeFile " time ibias_ua\n" startup_empty.txt]
    startup::read_waveform $path
} -returnCodes error -match glob -result {*has no data*}

test startup-2.6 {a waveform that stops before the ramp ends fails} -body {
    startup::settle_time {{0 0} {0.5e-3 1.2}} 1e-3 1.2 0.1
} -returnCodes error -match glob -result {*before the ramp ends*}

cleanupTests
