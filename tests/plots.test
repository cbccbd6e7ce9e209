package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots.tcl]
set cases [file join $root tests cases]

# FIGURES
test plots-figure-last {the last value printed under a name is taken} -body {
    list [plots::figure [file join $cases plots_post.log] gain_db] \
        [plots::figure [file join $cases plots_post.log] thd_dbc]
} -result {-0.0975 -66.5000}

test plots-figure-missing {a name the log does not print fails} -body {
    plots::figure [file join $cases plots_post.log] noise_uvrms
} -returnCodes error -match glob -result {*no figure noise_uvrms}

test plots-figure-no-file {a missing log fails} -body {
    plots::figure [file join $cases no_such.log] gain_db
} -returnCodes error -match glob -result {no file *}

# RESPONSE
test plots-response {frequency and gain in order, header skipped} -body {
    set rows [plots::read_response [file join $cases plots_response.csv]]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {10 {0.0 -0.5975} {90.0 -0.5822}}

test plots-response-garbled {a gain that is not a number fails} -body {
    plots::read_response [file join $cases plots_response_garbled.csv]
} -returnCodes error -match glob -result {*'10.0,n/a' is not a frequency and a gain}

cleanupTests
