package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] synth.tcl]

namespace eval section_forms {}

# Bank and switch-set instances of a section netlist, as {banks {name ...} switches {name ...}},
# where a bank is named by its capacitor (cs for biquad1_cs) and a switch set by the
# capacitor it serves (cs for xcssw)
proc section_forms::instances {path cell} {
    if {![file isfile $path] || ![file readable $path]} {
        synth::fail "cannot read section netlist '$path'"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {![regexp -line "^\\.subckt $cell\\s" $text]} {
        synth::fail "$path has no subcircuit $cell"
    }
    set banks {}
    set switches {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^x(\S+)\s} $line -> name]} continue
        set last [lindex $line end]
        if {[regexp "^${cell}_(\[a-z0-9\]+)\$" $last -> capacitor]} { lappend banks $capacitor }
        if {[regexp {^(sw_iu|sw_nd)$} $last] && [regexp {^([a-z0-9]+)sw$} [string tolower $name] -> capacitor]} {
            lappend switches $capacitor
        }
    }
    dict create banks [lsort -unique $banks] switches [lsort -unique $switches]
}

# Mismatches between the capacitor table and the section netlists, one line each. Every
# switched capacitor of the table needs its bank and its switch set in the netlist, and
# the netlist may hold no bank or switch set that the table lacks. The integrating
# capacitors and K2 are not switched.
proc section_forms::mismatches {table_path spice_dir} {
    set problems {}
    foreach section [synth::read_captable $table_path] {
        set cell [dict get $section cell]
        set table [lsort [lmap name [dict keys [dict get $section caps]] { string tolower $name }]]
        set netlist [instances [file join $spice_dir $cell.spice] $cell]
        foreach capacitor $table {
            if {$capacitor ni [dict get $netlist banks]} {
                lappend problems "$cell: the table has $capacitor and the netlist no ${cell}_$capacitor bank"
            }
            if {$capacitor in {c e k1 a cs ct} && $capacitor ni [dict get $netlist switches]} {
                lappend problems "$cell: the table has $capacitor and the netlist no x${capacitor}sw switch set"
            }
        }
        foreach capacitor [lsort -unique [concat [dict get $netlist banks] [dict get $netlist switches]]] {
            if {$capacitor ni $table} {
                lappend problems "$cell: the netlist has $capacitor and the table does not"
            }
        }
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh design/section_forms.tcl CAPTABLE.csv SPICE_DIR"
        exit 2
    }
    if {[catch {section_forms::mismatches {*}$argv} problems]} {
        puts stderr "section_forms: $problems"
        exit 1
    }
    if {[llength $problems]} {
        foreach problem $problems { puts stderr "section_forms: $problem" }
        exit 1
    }
    puts "section_forms: every section netlist matches the capacitor table"
}
