# Dry run of the README's first command (`make`) on a clean tree: make must know how to build
# every file that the benches of `make` read, and `make` must build it before it runs them.
#   tclsh .ci/first_command.tcl ?config.toml ...?

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc fail {message} {
    puts stderr "first command: $message"
    exit 1
}

set configs [expr {[llength $argv] ? $argv : [list signoff/jorvaf.toml]}]

# FILES THE BENCHES READ
set needed {}
foreach config $configs {
    if {![file readable $config]} { fail "cannot read $config" }
    set fd [open $config]
    set text [read $fd]
    close $fd
    foreach {- key path} [regexp -all -line -inline {^\s*(schematic|layout)\s*=\s*"([^"]+)"\s*$} $text] {
        lappend needed $path
    }
}
if {![llength $needed]} { fail "no schematic or layout entry in [join $configs {, }]" }

# DRY RUN
if {[file exists build]} { fail "build/ exists, so this is no clean tree" }
if {[catch {exec make -n all 2>@1} commands]} {
    fail "make -n all failed:\n$commands"
}
set missing {}
foreach path [lsort -unique $needed] {
    if {[file exists $path]} continue
    if {[string first $path $commands] < 0} { lappend missing $path }
}
if {[llength $missing]} {
    fail "make does not build [join $missing {, }], which its benches read"
}
puts "first command: make -n all builds every one of [llength [lsort -unique $needed]] netlists and layouts that its benches read"
