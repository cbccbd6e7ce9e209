# Design values of the rounded filter, as the synthesis wrote them in design/values.txt.

set design_values_file [file join [file dirname [file dirname [file normalize [info script]]]] design values.txt]

proc design_value {name {path ""}} {
    if {$path eq ""} { set path $::design_values_file }
    if {![file readable $path]} {
        error "design values: $path is missing; run make synth"
    }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    foreach line $lines {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            if {![string is double -strict $value]} {
                error "design values: $name = '$value' is not a number"
            }
            return $value
        }
    }
    error "design values: no $name in $path"
}
