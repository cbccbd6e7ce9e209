# Bias start-up time from the waveforms that benches/startup.sp writes with wrdata.

namespace eval startup {
    variable design_ua 1.2       ;# bias cell supply current at tt
    variable window {0.5 2.0}    ;# accepted reference, as a multiple of design_ua
    variable tolerance 0.1       ;# settled band around the reference
    variable ramps {startup_1us.txt 1e-6 startup_1ms.txt 1e-3}
}

# READING

proc startup::read_columns {path names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd

    set header [lindex $lines 0]
    if {[lrange $header end-[expr {[llength $names] - 1}] end] ne $names} {
        error "$path: header '$header' does not end in '$names'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [lrange $line end-[expr {[llength $names] - 1}] end]
        if {[llength $line] < [llength $names]} {
            error "$path line $number: too few fields in '$line'"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path has no data"
    }
    return $rows
}

proc startup::read_reference {path} {
    set rows [read_columns $path bias_ua]
    if {[llength $rows] != 1} {
        error "$path: expected one operating point, found [llength $rows]"
    }
    return [lindex $rows 0 0]
}

proc startup::read_waveform {path} {
    set rows [read_columns $path {time ibias_ua}]
    set last -Inf
    foreach row $rows {
        if {[lindex $row 0] <= $last} {
            error "$path: time does not increase at [lindex $row 0]"
        }
        set last [lindex $row 0]
    }
    return $rows
}

# MEASUREMENT

# Seconds after ramp_end at which the current enters the band around final
# and stays there, 0 when it is inside from ramp_end on, and the run length
# when the last sample is still outside.
proc startup::settle_time {rows ramp_end final tolerance} {
    set low [expr {$final * (1.0 - $tolerance)}]
    set high [expr {$final * (1.0 + $tolerance)}]
    set run_length [lindex $rows end 0]
    if {$run_length < $ramp_end} {
        error "waveform ends at $run_length s, before the ramp ends at $ramp_end s"
    }

    set last_outside -1
    for {set index 0} {$index < [llength $rows]} {incr index} {
        set current [lindex $rows $index 1]
        if {$current < $low || $current > $high} {
            set last_outside $index
        }
    }
    if {$last_outside < 0} {
        return 0.0
    }
    if {$last_outside == [llength $rows] - 1} {
        return $run_length
    }

    lassign [lindex $rows $last_outside] t0 i0
    lassign [lindex $rows $last_outside+1] t1 i1
    set edge [expr {$i0 < $low ? $low : $high}]
    set entry [expr {$t0 + ($edge - $i0) / ($i1 - $i0) * ($t1 - $t0)}]
    return [expr {max(0.0, $entry - $ramp_end)}]
}

proc startup::main {directory} {
    variable design_ua
    variable window
    variable tolerance
    variable ramps

    set final [read_reference [file join $directory startup_op.txt]]
    puts "bias_ua = [format %.4g $final]"
    lassign $window low high
    if {$final < $low * $design_ua || $final > $high * $design_ua} {
        error "running bias current $final uA is outside [expr {$low * $design_ua}] to [expr {$high * $design_ua}] uA"
    }

    foreach {file ramp_end} $ramps {
        set rows [read_waveform [file join $directory $file]]
        set seconds [settle_time $rows $ramp_end $final $tolerance]
        puts "start_us = [format %.3f [expr {$seconds * 1e6}]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {startup::main $env(SIGNOFF_DIR)} message]} {
        puts stderr "startup: $message"
        exit 1
    }
}
