package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] agree.tcl]

# The agreement bench at fs/17 (3294 Hz), near the passband's last peak, where the core's Q
# shows. The tone deck is rewritten for the tone and a window of four periods (68 samples).
proc model::edge {} {
    variable root
    variable tone_deck
    variable window_length
    set dir [environment SIGNOFF_DIR]
    set fd [open [file join $root $tone_deck]]
    set text [read $fd]
    close $fd
    set count [regsub {ftone=1.75k} $text {ftone=3294.117647058824} text]
    incr count [regsub {tlast=\{tfirst \+ 63\*period\}} $text {tlast={tfirst + 67*period}} text]
    if {$count != 2} { fail "$tone_deck no longer sets ftone and tlast as expected" }
    set path [file join $dir tone_edge.sp]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    set tone_deck $path
    set window_length 68
    agree
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::edge} message]} {
        puts stderr "edge: $message"
        exit 1
    }
}
