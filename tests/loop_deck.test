package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root benches loop_deck.tcl]
# Paths are taken from the project's root, so the deck goes to a relative path under build/.
proc generate {args} {
    global root script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $status $output]
}

proc deck_lines {path} {
    global root
    set fd [open [file join $root $path]]
    set lines [split [read $fd] \n]
    close $fd
    return $lines
}

set relative build/tests/loop_deck_[pid]
file mkdir [file join $root $relative]

# STEP PATH HELD ON

test loop_deck-1.1 {every OTA of the loads gets its detector node held at vdd} -body {
    generate -step design/loads.csv $relative/step.sp
    set lines [deck_lines $relative/step.sp]
    list [llength [lsearch -all -regexp $lines {^vstep\d+ }]] [lsearch -all -inline -regexp $lines {^vstep1 }]
} -result {16 {{vstep1 xota1.h 0 {vdd}}}}

test loop_deck-1.2 {the holding source follows its own OTA} -body {
    set lines [deck_lines $relative/step.sp]
    set position [lsearch -regexp $lines {^vstep7 }]
    lindex $lines [expr {$position - 1}]
} -result {xota7 vcm7 inn7 out7 vbp vdd 0 ota}

test loop_deck-1.3 {the plain deck holds nothing and differs only by the holding sources} -body {
    generate design/loads.csv $relative/plain.sp
    set plain [deck_lines $relative/plain.sp]
    set step [lsearch -all -inline -not -regexp [deck_lines $relative/step.sp] {^vstep\d+ |held on|-step}]
    list [llength [lsearch -all -regexp $plain {^vstep}]] [expr {[lrange $plain 2 end] eq [lrange $step 1 end]}]
} -result {0 1}

# BAD INPUT

test loop_deck-2.1 {a missing loads file fails} -body {
    lassign [generate -step tests/cases/no_such_loads.csv $relative/missing.sp] status output
    list $status [string match {*cannot read*} $output] [file exists [file join $root $relative/missing.sp]]
} -result {1 1 0}

test loop_deck-2.2 {a phase other than p1 or p2 fails} -body {
    lassign [generate -step tests/cases/loads_bad_phase.csv $relative/bad.sp] status output
    list $status [string match {*phase 'p3'*} $output]
} -result {1 1}

file delete -force [file join $root $relative]
cleanupTests
