package require Tcl 8.6

namespace eval plots {
    variable corners {tt slow_cold fast_hot}
    variable colours {tt "#1f77b4" slow_cold "#2ca02c" fast_hot "#d62728"}
}

proc plots::fail {message} {
    return -code error -errorcode {JORVAF PLOTS} $message
}

proc plots::read_text {path} {
    if {![file readable $path]} { fail "no file $path" }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# FIGURES
# The value of the last "name = number" line of a bench's log.
proc plots::figure {path name} {
    set value ""
    foreach line [split [read_text $path] \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> number]} {
            set value $number
        }
    }
    if {![string is double -strict $value]} { fail "$path: no figure $name" }
    return $value
}

# A response table: a header, then frequency (Hz) and gain (dB) in the first two columns.
proc plots::read_response {path} {
    set rows {}
    set lines [split [string trim [read_text $path]] \n]
    foreach line [lrange $lines 1 end] {
        set fields [split [string map {, " "} [string trim $line]]]
        set fields [lsearch -all -inline -not -exact $fields ""]
        lassign $fields f g
        if {![string is double -strict $f] || ![string is double -strict $g]} {
            fail "$path: '$line' is not a frequency and a gain"
        }
        lappend rows [list $f $g]
    }
    if {[llength $rows] < 10} { fail "$path: [llength $rows] points, too few for a response" }
    return $rows
}

# Rows of the self-test waveform at least step seconds apart, and every row at which a logic
# column (the last two names) changes state, read line by line because the file is large.
proc plots::read_waveform {path names step} {
    if {![file readable $path]} { fail "no file $path" }
    set fd [open $path]
    set header [regexp -all -inline {\S+} [gets $fd]]
    set index {}
    foreach name $names {
        set at [lsearch -exact $header $name]
        if {$at < 0} { close $fd; fail "$path: no column $name" }
        lappend index $at
    }
    set rows {}
    set count 0
    set last_time -1.0
    set last_state ""
    while {[gets $fd line] >= 0} {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            close $fd
            fail "$path: line [expr {$count + 1}] has [llength $fields] fields"
        }
        set row {}
        foreach at $index { lappend row [lindex $fields $at] }
        set time [lindex $row 0]
        set half [expr {[lindex $row end] / 2.0}]
        set state {}
        foreach value [lrange $row end-2 end-1] { lappend state [expr {$value > $half}] }
        if {$time - $last_time >= $step || $state ne $last_state} {
            lappend rows $row
            set last_time $time
            set last_state $state
        }
    }
    close $fd
    if {[llength $rows] < 100} { fail "$path: too few rows for a waveform" }
    return $rows
}

proc plots::write_data {path rows} {
    set fd [open $path w]
    foreach row $rows { puts $fd [join $row " "] }
    close $fd
}

proc plots::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} { fail "gnuplot: $message" }
}

proc plots::terminal {png} {
    return "set terminal pngcairo size 720,420 font 'DejaVu Sans,10' noenhanced\nset output '$png'\nset grid\n"
}

# PLOTS
proc plots::response {run work png label} {
    variable corners
    variable colours
    set curves {}
    foreach corner $corners {
        set data [file join $work response_$corner.dat]
        write_data $data [read_response [file join $run spec model $corner response.csv]]
        lappend curves "'$data' using 1:2 with lines lw 1.5 lc rgb '[dict get $colours $corner]' title 'model, $corner'"
    }
    set points {}
    foreach corner $corners {
        lappend points [list 1750 [figure [file join $run spec tone $corner post.log] gain_db]]
    }
    lappend points [list 4700 [expr {-[figure [file join $run spec stopband tt post.log] atten_db]}]]
    set measured [file join $work measured.dat]
    write_data $measured $points
    lappend curves "'$measured' using 1:2 with points pt 7 ps 1.2 lc rgb 'black' title 'transistors, extracted core'"
    gnuplot "[terminal $png]
set title 'Frequency response ($label)'
set logscale x
set xrange \[100:28000\]
set yrange \[-100:5\]
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set key bottom left
plot [join $curves {, }]
"
}

proc plots::passband {run work png label} {
    variable corners
    variable colours
    set curves {}
    foreach corner $corners {
        set data [file join $work passband_$corner.dat]
        set rows {}
        foreach row [read_response [file join $run spec model $corner response.csv]] {
            if {[lindex $row 0] <= 4000} { lappend rows $row }
        }
        write_data $data $rows
        lappend curves "'$data' using 1:2 with lines lw 1.5 lc rgb '[dict get $colours $corner]' title 'model, $corner'"
    }
    gnuplot "[terminal $png]
set title 'Passband ($label)'
set xrange \[0:4000\]
set yrange \[-1.5:0.5\]
set arrow from 3400, graph 0 to 3400, graph 1 nohead dt 2
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set key bottom left
plot [join $curves {, }]
"
}

proc plots::thd_noise {run work png label} {
    variable corners
    set rows {}
    set i 0
    foreach corner $corners {
        lappend rows [list $i $corner \
            [figure [file join $run spec tone $corner post.log] thd_dbc] \
            [figure [file join $run spec model $corner command.log] noise_uvrms]]
        incr i
    }
    set data [file join $work thd_noise.dat]
    write_data $data $rows
    gnuplot "[terminal $png]
set title 'Distortion and noise by corner ($label)'
set style fill solid 0.6
set boxwidth 0.35
set xrange \[-0.5:2.5\]
set ylabel 'THD at 1.75 kHz, 0.8 Vpp (dBc)'
set yrange \[-90:0\]
set y2label 'output noise estimate, 300 Hz to 3.4 kHz (uV rms)'
set y2range \[0:1000\]
set y2tics
set ytics nomirror
set key top center opaque box
plot '$data' using (\$1 + 0.2):4:xtic(2) axes x1y2 with boxes lc rgb '#ff7f0e' title 'noise estimate, model', \
     '$data' using (\$1 - 0.2):3 with points pt 7 ps 2 lc rgb '#1f77b4' title 'THD, transistors', \
     -50 with lines dt 2 lc rgb '#1f77b4' title 'THD limit (stretch)', \
     400 axes x1y2 with lines dt 2 lc rgb '#ff7f0e' title 'noise limit'
"
}

proc plots::selftest {run work png label} {
    set rows [read_waveform [file join $run spec selftest tt selftest.data] \
        {time v(vout) v(vth) v(decision) v(done) v(vdd)} 2e-6]
    set data [file join $work selftest.dat]
    set scaled {}
    foreach row $rows {
        lassign $row t vout vth decision done vdd
        lappend scaled [list [expr {$t * 1e3}] $vout $vth [expr {$decision / $vdd}] [expr {$done / $vdd}]]
    }
    write_data $data $scaled
    gnuplot "[terminal $png]
set multiplot layout 2,1 title 'Self-test on transistors, tt ($label)'
set xrange \[0:7.7\]
set ylabel 'V'
set format x ''
plot '$data' using 1:2 with lines lc rgb '#1f77b4' title 'vout', \
     '$data' using 1:3 with lines dt 2 lc rgb 'black' title 'vth'
set format x '%g'
set xlabel 'time (ms)'
set ylabel 'logic'
set yrange \[-0.2:1.4\]
plot '$data' using 1:4 with steps lc rgb '#d62728' title 'decision', \
     '$data' using 1:(\$5 * 1.1) with steps lc rgb '#2ca02c' title 'done'
unset multiplot
"
}

# MAIN
proc plots::main {argv} {
    if {[llength $argv] != 3} {
        fail "usage: tclsh doc/plots.tcl SIGNOFF_RUN_FOLDER OUTPUT_FOLDER LABEL"
    }
    lassign $argv run out label
    if {![file isdirectory [file join $run spec]]} { fail "$run holds no signoff run (no spec folder)" }
    file mkdir $out
    set work [file join $out data]
    file mkdir $work
    response $run $work [file join $out response.png] $label
    passband $run $work [file join $out passband.png] $label
    thd_noise $run $work [file join $out thd_noise.png] $label
    selftest $run $work [file join $out selftest.png] $label
    file delete -force $work
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
