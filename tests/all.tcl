# Runs every tcltest suite in its own tclsh and sums the results.
# A failure named in tests/misses is printed as a listed miss and does not fail the run.

set here [file dirname [file normalize [info script]]]

set listed {}
set fd [open [file join $here misses]]
foreach line [split [read $fd] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    dict set listed [lindex $line 0] [lrange $line 1 end]
}
close $fd

set passed 0
set failed 0
set missed {}

foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    catch {exec [info nameofexecutable] $suite -verbose e 2>@1} out
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> total pass skip fail]} {
        puts "$name: no tcltest summary, counted as a failure"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "$name: $skip skipped, counted as failures"
        incr failed $skip
    }
    incr passed $pass
    foreach {- test} [regexp -all -inline {==== (\S+) FAILED} $out] {
        if {[dict exists $listed $test]} {
            lappend missed "$test: [dict get $listed $test]"
        } else {
            incr failed
        }
    }
}

if {[llength $missed]} {
    puts "listed misses (failing, kept in, not counted):"
    foreach line $missed { puts "  $line" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
