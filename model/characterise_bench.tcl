source [file join [file dirname [file normalize [info script]]] characterise.tcl]

if {[catch {characterise::run $env(SIGNOFF_DIR)} result]} {
    puts stderr $result
    exit 1
}
dict for {name value} [dict get $result params] {
    puts "$name = $value"
}

set start [clock milliseconds]
if {[catch {characterise::noise $env(SIGNOFF_DIR)} noise]} {
    puts stderr $noise
    exit 1
}
dict set result times noise [expr {([clock milliseconds] - $start) / 1000.0}]
dict for {name value} $noise {
    puts "$name = $value"
}
puts [join [characterise::summary $result] \n]
