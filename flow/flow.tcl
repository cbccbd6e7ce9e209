package require json

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable variant base
    variable short_period_ns 20
}

proc flow::fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc flow::read_file {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# METRICS
# One number from a flow's metrics JSON; a missing key or a value that is no number is an error.
proc flow::metric {path key} {
    set text [read_file $path]
    if {[catch {::json::json2dict $text} metrics]} { error "$path is not JSON" }
    if {![dict exists $metrics $key]} { error "$path has no $key" }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} { error "$path: $key is '$value', not a number" }
    return $value
}

# SLACK
# The period, setup and hold slack (ns) that one timing session printed.
proc flow::session_slacks {path} {
    set text [read_file $path]
    set found {}
    foreach key {period setup hold} {
        set lines [regexp -all -inline -line "^slack $key (\\S+)\$" $text]
        if {[llength $lines] != 2} { error "$path: expected one '$key' slack line, found [expr {[llength $lines] / 2}]" }
        set value [lindex $lines 1]
        if {![string is double -strict $value] || abs($value) >= 1e20} {
            error "$path: $key slack is '$value'"
        }
        dict set found $key $value
    }
    return $found
}

proc flow::worst {values} {
    if {![llength $values]} { error "no slack to compare" }
    tcl::mathfunc::min {*}$values
}

# STEPS
proc flow::time_layout {liberty rules period_ns label} {
    variable variant
    set results [file join build flow results sky130hd sequencer $variant]
    set folder [file join build flow timing]
    file mkdir $folder
    set log [file join $folder $label.log]
    set ::env(SLACK_LIBERTY) $liberty
    set ::env(SLACK_ODB) [file join $results 6_final.odb]
    set ::env(SLACK_RULES) $rules
    set ::env(SLACK_SPEF) [file join $folder $label.spef]
    set ::env(SLACK_SDC) [file join flow constraint.sdc]
    if {$period_ns eq ""} {
        unset -nocomplain ::env(SLACK_PERIOD_NS)
    } else {
        set ::env(SLACK_PERIOD_NS) $period_ns
    }
    if {[catch {exec openroad -exit -no_init -no_splash -threads 1 [file join flow slack.tcl] >& $log}]} {
        fail "timing at $label failed, see $log"
    }
    session_slacks $log
}

proc flow::main {} {
    variable root
    variable variant
    variable short_period_ns
    cd $root
    if {![info exists ::env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }

    # FRESH RUN FOLDERS
    # make does not see a changed environment, so every run starts from nothing.
    foreach stage {results logs reports objects timing} {
        file delete -force [file join build flow $stage]
    }
    file mkdir build/flow

    # PLACE AND ROUTE
    set started [clock milliseconds]
    set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : [string trim [exec nproc]]}]
    set log build/flow/make.log
    if {[catch {exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk \
            WORK_HOME=build/flow FLOW_VARIANT=$variant NUM_CORES=$cores finish >& $log}]} {
        fail "the ORFS flow failed, see $log"
    }
    set flow_s [expr {([clock milliseconds] - $started) / 1000.0}]

    set logs [file join build flow logs sky130hd sequencer $variant]
    set results [file join build flow results sky130hd sequencer $variant]
    foreach view {6_final.odb 6_final.gds 6_final.v} {
        if {![file isfile [file join $results $view]]} { fail "the flow wrote no $view" }
    }

    # ROUTING AND SIZE
    if {[catch {
        set violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
        set report [file join $logs 6_report.json]
        set cells [metric $report finish__design__instance__count__stdcell]
        set area [metric $report finish__design__instance__area__stdcell]
    } message]} {
        fail $message
    }

    # TIMING AT EACH CORNER
    set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
    set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane
    set corners [list \
        slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib $rules/rules.openrcx.sky130A.max.calibre \
        fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib $rules/rules.openrcx.sky130A.min.calibre]
    set started [clock milliseconds]
    set setup {}
    set hold {}
    set short {}
    if {[catch {
        foreach {corner lib rcx} $corners {
            set slacks [time_layout $lib $rcx "" $corner]
            dict set setup $corner [dict get $slacks setup]
            dict set hold $corner [dict get $slacks hold]
            set slacks [time_layout $lib $rcx $short_period_ns ${corner}_${short_period_ns}ns]
            if {abs([dict get $slacks period] - $short_period_ns) > 1e-3} {
                error "the ${short_period_ns} ns session timed a [dict get $slacks period] ns clock"
            }
            dict set short $corner [dict get $slacks setup]
        }
    } message]} {
        fail $message
    }
    set timing_s [expr {([clock milliseconds] - $started) / 1000.0}]

    # FIGURES
    foreach corner {slow fast} {
        puts [format "setup_slack_%s_ns = %.3f" $corner [dict get $setup $corner]]
        puts [format "hold_slack_%s_ns = %.3f" $corner [dict get $hold $corner]]
    }
    puts [format "setup_slack_ns = %.3f" [worst [dict values $setup]]]
    puts [format "hold_slack_ns = %.3f" [worst [dict values $hold]]]
    puts [format "setup_slack_%sns_ns = %.3f" $short_period_ns [worst [dict values $short]]]
    puts [format "route_violations = %d" $violations]
    puts [format "cells = %d" $cells]
    puts [format "cell_area_um2 = %.1f" $area]
    puts [format "flow_s = %.1f" $flow_s]
    puts [format "timing_s = %.1f" $timing_s]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow::main
}
