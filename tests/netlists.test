package require tcltest 2
namespace import tcltest::*

# One name, one body: ngspice keeps the first .subckt of a name that it reads and drops any later
# one with a warning, so two netlists that define a name differently make a deck's file order
# decide which circuit every instance gets.

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# The subcircuits of a netlist as a list of name, body pairs. A body is its .subckt line and its
# element lines, continuations joined, comments and blank lines dropped, lower case, single-spaced.
proc subckts {path} {
    if {![file readable $path]} {
        error "missing netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n[ \t]*\+} $text { } text
    set result {}
    set name {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string tolower [join [regexp -all -inline {\S+} $line] " "]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set keyword [lindex [split $line] 0]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "$path: .subckt on line $number inside $name"
            }
            set name [lindex [split $line] 1]
            set body [list $line]
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                error "$path: .ends on line $number with no .subckt open"
            }
            lappend result $name $body
            set name {}
        } elseif {$name ne ""} {
            lappend body $line
        }
    }
    if {$name ne ""} {
        error "$path: subcircuit $name has no .ends"
    }
    return $result
}

# Every name that the netlists define with more than one body, each with the files that define it
proc clashes {paths} {
    set bodies {}
    set files {}
    foreach path $paths {
        foreach {name body} [subckts $path] {
            dict lappend bodies $name $body
            dict lappend files $name [file tail $path]
        }
    }
    set result {}
    foreach name [lsort [dict keys $bodies]] {
        if {[llength [lsort -unique [dict get $bodies $name]]] > 1} {
            lappend result $name [lsort -unique [dict get $files $name]]
        }
    }
    return $result
}

# The netlists that the sign-off configurations name as the block's schematics, as the build writes them
proc block_netlists {root} {
    set paths {}
    foreach config [lsort [glob -directory [file join $root signoff] *.toml]] {
        if {[string match *.limits.toml $config]} continue
        set handle [open $config]
        foreach line [split [read $handle] \n] {
            if {[regexp {^\s*schematic\s*=\s*"([^"]+)"} $line -> path]} {
                lappend paths [file join $root $path]
            }
        }
        close $handle
    }
    if {![llength $paths]} {
        error "no schematic named in [file join $root signoff]"
    }
    return [lsort -unique $paths]
}

# THE CHECK ON CASES

test netlists-1.1 {one name with two bodies is a clash} -body {
    clashes [list [file join $cases netlists_ota_loaded.spice] [file join $cases netlists_ota_bare.spice]]
} -result {ota {netlists_ota_bare.spice netlists_ota_loaded.spice}}

test netlists-1.2 {comments, spacing, case and continuation lines are no difference} -body {
    clashes [list [file join $cases netlists_ota_loaded.spice] [file join $cases netlists_ota_respaced.spice]]
} -result {}

test netlists-1.3 {two bodies in one file are a clash} -body {
    clashes [list [file join $cases netlists_twice_in_one.spice]]
} -result {tgate netlists_twice_in_one.spice}

test netlists-1.4 {a subcircuit with no .ends fails} -body {
    clashes [list [file join $cases netlists_unclosed.spice]]
} -returnCodes error -match glob -result {*subcircuit tgate has no .ends}

test netlists-1.5 {an .ends with no .subckt fails} -body {
    clashes [list [file join $cases netlists_stray_ends.spice]]
} -returnCodes error -match glob -result {*.ends on line 3 with no .subckt open}

test netlists-1.6 {a missing netlist fails} -body {
    clashes [list [file join $cases netlists_absent.spice]]
} -returnCodes error -match glob -result {missing netlist *netlists_absent.spice}

# THE BLOCK'S NETLISTS
# The build writes them before the tests (make tests), and a missing one fails.

test netlists-2.1 {the configurations name the core's and the cells' netlists} -body {
    lmap path [block_netlists $root] {file tail $path}
} -result {bias.spice biquad_ppf.spice clock_gen.spice comparator.spice ota.spice tgate.spice}

test netlists-2.2 {no subcircuit name has two bodies across the block's netlists} -body {
    clashes [block_netlists $root]
} -result {}

cleanupTests
