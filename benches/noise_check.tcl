package require Tcl 8.6

namespace eval check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]
    # settings read from the environment, with their defaults
    variable settings {
        NOISE_SECTION biquad3
        NOISE_MS 30
        NOISE_REUSE 0
        NOISE_SETTLE_MS 1.5
        NOISE_STEP_NS 50
        NOISE_SEEDS {1 2}
        NOISE_JOBS 3
        NOISE_PARTS {ota1_white ota1_flicker ota2_white ota2_flicker}
    }
    variable flicker_step 1e-6  ;# flicker source points
    variable flicker_poles {3.0 3e5 3}  ;# lowest and highest pole in Hz, poles a decade
    variable source_rc_hz 10e3
    variable source_ms 40
    variable running 0
    variable finished {}
}
source [file join $check::root benches noise.tcl]
source [file join $check::root benches measure.tcl]

proc check::fail {message} {
    return -code error -errorcode {JORVAF NOISE_CHECK} $message
}

# SPECTRUM

# Variance in the band low..high of a sequence sampled at fs: the one-sided PSD of the
# detrended, Hann-windowed sequence, summed over the bins inside the band
proc check::band_variance {values fs low high} {
    variable pi
    set n [llength $values]
    if {$n < 64} { fail "$n samples are too few for a spectrum" }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "sample '$value' is not a number"
        }
    }
    if {$low <= 0.0 || $high <= $low || $high > $fs / 2.0} { fail "band $low..$high Hz does not fit fs $fs Hz" }

    # straight-line fit
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    set k 0
    foreach y $values {
        set sx [expr {$sx + $k}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $k * $k}]
        set sxy [expr {$sxy + $k * $y}]
        incr k
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]

    set windowed {}
    set power 0.0
    set k 0
    foreach y $values {
        set w [expr {0.5 - 0.5 * cos(2.0 * $pi * $k / $n)}]
        lappend windowed [expr {$w * ($y - $offset - $slope * $k)}]
        set power [expr {$power + $w * $w}]
        incr k
    }

    set first [expr {int(ceil($low * $n / $fs - 1e-9))}]
    set last [expr {int(floor($high * $n / $fs + 1e-9))}]
    set sum 0.0
    for {set m $first} {$m <= $last} {incr m} {
        set step [expr {2.0 * $pi * $m / $n}]
        set re 0.0
        set im 0.0
        set k 0
        foreach y $windowed {
            set re [expr {$re + $y * cos($step * $k)}]
            set im [expr {$im - $y * sin($step * $k)}]
            incr k
        }
        set sum [expr {$sum + $re * $re + $im * $im}]
    }
    expr {2.0 * $sum / ($n * $power)}
}

# Output samples from a wrdata table: v(out) - v(vcm) at first + k period, count of them.
# A table that also holds the summing nodes has a row every half period, the end of p1
# first and then the end of p2.
proc check::samples {path first period count} {
    lindex [read_samples $path $first $period $count] 0
}

proc check::read_samples {path first period count} {
    set table [measure::read_table $path]
    set names [dict get $table names]
    set times [measure::column $table [lindex $names 0]]
    set nodes [expr {"v(xdut.x1)" in $names}]
    set rows [expr {$nodes ? 2 * $count - 1 : $count}]
    set step [expr {$nodes ? $period / 2.0 : $period}]
    if {[llength $times] != $rows} {
        fail "$path: [expr {$nodes ? ([llength $times] + 1) / 2 : [llength $times]}] samples where the run should give $count"
    }
    set k 0
    foreach t $times {
        if {abs($t - ($first + $k * $step)) > 1e-9} {
            fail "$path: sample $k at $t s is off the sampling instants"
        }
        incr k
    }
    set vcm [measure::column $table v(vcm)]
    set out {}
    set held [dict create x1_p1 {} x1_p2 {} x2_p1 {} x2_p2 {}]
    set k 0
    foreach o [measure::column $table v(out)] c $vcm {
        if {$k % ($nodes ? 2 : 1) == 0} { lappend out [expr {$o - $c}] }
        incr k
    }
    if {$nodes} {
        foreach node {x1 x2} {
            set k 0
            foreach x [measure::column $table v(xdut.$node)] c $vcm {
                dict lappend held ${node}_p[expr {$k % 2 + 1}] [expr {$x - $c}]
                incr k
            }
        }
    }
    list $out $held
}

# Variance about a straight-line fit
proc check::variance {values} {
    set n [llength $values]
    if {$n < 16} { fail "$n samples are too few for a variance" }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    set k 0
    foreach y $values {
        set sx [expr {$sx + $k}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $k * $k}]
        set sxy [expr {$sxy + $k * $y}]
        incr k
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set sum 0.0
    set k 0
    foreach y $values {
        set sum [expr {$sum + ($y - $offset - $slope * $k) ** 2}]
        incr k
    }
    expr {$sum / ($n - 2)}
}

# SOURCES

# Normal deviates from Tcl's seeded generator (Box-Muller)
proc check::normals {count} {
    variable pi
    set out {}
    while {[llength $out] < $count} {
        set u [expr {1.0 - rand()}]
        set radius [expr {sqrt(-2.0 * log($u))}]
        set angle [expr {2.0 * $pi * rand()}]
        lappend out [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    lrange $out 0 [expr {$count - 1}]
}

# White points every step whose linear interpolation has the one-sided density psd
proc check::white_points {psd step count seed} {
    expr {srand($seed)}
    set sigma [expr {sqrt($psd / (2.0 * $step))}]
    lmap x [normals $count] { expr {$sigma * $x} }
}

# First-order processes with poles spread evenly on a log scale, each of variance
# K ln(ratio), add up to K/f between the poles
proc check::flicker_bank {k} {
    variable flicker_poles
    lassign $flicker_poles low high per_decade
    set count [expr {int(round(log10($high / $low) * $per_decade))}]
    set ratio [expr {pow(10.0, 1.0 / $per_decade)}]
    set poles {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend poles [list [expr {$low * pow($ratio, $i)}] [expr {$k * log($ratio)}]]
    }
    return $poles
}

proc check::flicker_psd {k f} {
    variable pi
    set sum 0.0
    foreach pole [flicker_bank $k] {
        lassign $pole fp variance
        set sum [expr {$sum + 2.0 * $variance / ($pi * $fp * (1.0 + ($f / $fp) ** 2))}]
    }
    return $sum
}

proc check::flicker_points {k step count seed} {
    variable pi
    expr {srand($seed)}
    set poles [flicker_bank $k]
    set states {}
    set decays {}
    set kicks {}
    # every process starts in its stationary spread, so there is no start-up drift
    foreach pole $poles x [normals [llength $poles]] {
        lassign $pole fp variance
        set decay [expr {exp(-2.0 * $pi * $fp * $step)}]
        lappend states [expr {sqrt($variance) * $x}]
        lappend decays $decay
        lappend kicks [expr {sqrt($variance * (1.0 - $decay * $decay))}]
    }
    set out {}
    for {set n 0} {$n < $count} {incr n} {
        set sum 0.0
        set next {}
        foreach state $states decay $decays kick $kicks x [normals [llength $poles]] {
            set state [expr {$decay * $state + $kick * $x}]
            lappend next $state
            set sum [expr {$sum + $state}]
        }
        set states $next
        lappend out $sum
    }
    return $out
}

proc check::interpolation {f step} {
    variable pi
    set x [expr {$pi * $f * $step}]
    expr {$x == 0.0 ? 1.0 : pow(sin($x) / $x, 4)}
}

proc check::write_points {path step values} {
    set fd [open $path w]
    set n 0
    foreach value $values {
        puts $fd [format "%.9e %.6e" [expr {$n * $step}] $value]
        incr n
    }
    close $fd
}

# DECKS

# The section with a port in series with the non-inverting input of each OTA
proc check::noisy_section {cell} {
    variable root
    set path [file join $root spice $cell.spice]
    if {![file readable $path]} { fail "no netlist $path for section '$cell'" }
    set fd [open $path]
    set text [read $fd]
    close $fd
    if {[regsub -line "^(\\.subckt $cell) (.*)$" $text "\\1_noisy \\2 nz1 nz2" text] != 1} {
        fail "$path: no subcircuit $cell"
    }
    foreach node {1 2} {
        if {[regsub -line "^(xota$node) vcm " $text "\\1 nz$node " text] != 1} {
            fail "$path: no xota$node on vcm"
        }
    }
    return $text
}

# Next-stage load: the next section's input capacitors and switch onto summing nodes
# held at vcm, or the codec and the idle comparator after the last section
proc check::load_lines {next} {
    if {$next eq ""} {
        return [list "cload out 0 2p" "cw_vout out 0 50f" "vth vths 0 {vdd/2 + 0.315}" "rth vths vth 1k" \
            "xtest out vth p2 0 0 decision vdd 0 test_comparator" "cdec decision 0 5f"]
    }
    set caps [dict get $next caps]
    set cell [dict get $next cell]
    set out [list "xnk1sw out vcms nk1l nk1r vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 sw_iu" \
        "xnk1 nk1r nk1l ${cell}_k1" "cw_nk1l nk1l 0 10f" "cw_nk1r nk1r 0 10f"]
    if {[synth::cap $caps K2] > 0} { lappend out "xnk2 vcms out ${cell}_k2" }
    return $out
}

# One transient run. sources: {ota1 path ota2 path}, an empty path holds that input at vcm.
proc check::deck {header netlist dir section next sources first last step} {
    variable root
    set cell [dict get $section cell]
    set out [list "Jorvaf noise check: $cell alone on transistors with noise in series with its OTA inputs"]
    lappend out ".include $header" ".include $netlist" ".include [file join $root spice banks.spice]" \
        ".include [file join $root spice switches.spice]" ".include [file join $root spice test_comparator.spice]" \
        ".include [file join $dir section.spice]" ".options num_threads=1" ""
    lappend out ".param fs=56k period={1/fs}" ""
    lappend out "* SUPPLIES, CLOCK AND REFERENCE" "vdd vdd 0 {vdd}" "vbench vddb 0 {vdd}" \
        "vclks clks 0 pulse({vdd} 0 0 2n 2n {period/2 - 2n} {period})" \
        "xclkinv clks 0 0 vddb vddb clk sky130_fd_sc_hd__inv_1" \
        "vvcm vcms 0 {vdd/2}" "rvcm vcms vcm 1k" "cw_vcm vcm 0 200f" \
        "xbias vdd 0 vbp bias" "xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clock_gen" ""
    lappend out "* SECTION" "* the stage ahead holds the input at vcm" "vin in vcms 0" \
        "xdut in out vcm p1 p1b p1d p1db p2 p2b p2d p2db vbp vdd 0 nz1 nz2 ${cell}_noisy" ""
    lappend out "* LOAD" {*}[load_lines $next] ""
    lappend out "* NOISE"
    foreach node {1 2} {
        set path [dict get $sources ota$node]
        if {$path eq ""} {
            lappend out "vnz$node nz$node vcm 0"
            continue
        }
        lappend out "anz$node %v(\[src$node\]) points$node" \
            ".model points$node filesource (file=\"$path\" amploffset=\[0\] amplscale=\[1\] timeoffset=0 timescale=1 timerelative=false amplstep=false)" \
            "rsrc$node src$node 0 1meg" "enz$node nz$node vcm src$node 0 1"
    }
    lappend out "" ".ic v(xdut.x1)={vdd/2} v(xdut.v1)={vdd/2} v(xdut.x2)={vdd/2} v(out)={vdd/2}" \
        "* a point at the end of each phase" \
        ".save v(out) v(vcm) v(xdut.x1) v(xdut.x2)" [format ".tran %.9e %.9e %.9e %.3e" [expr {0.5 / 56e3}] $last $first $step] ""
    lappend out ".control" "run" "linearize v(out) v(vcm) v(xdut.x1) v(xdut.x2)" "set wr_singlescale" "set wr_vecnames" \
        "wrdata [file join $dir out.data] v(out) v(vcm) v(xdut.x1) v(xdut.x2)" ".endc" ".end"
    return "[join $out \n]\n"
}

# The source alone through an RC low-pass, sampled as the section output is
proc check::source_deck {header dir path first last step} {
    variable source_rc_hz
    set out [list "Jorvaf noise check: source alone through an RC low-pass"]
    lappend out ".include $header" ".options num_threads=1" "vvcm vcm 0 0"
    lappend out "anz %v(\[src\]) points" \
        ".model points filesource (file=\"$path\" amploffset=\[0\] amplscale=\[1\] timeoffset=0 timescale=1 timerelative=false amplstep=false)" \
        "rsrc src 0 1meg" "rlow src out 1k" [format "clow out 0 %.6e" [expr {1.0 / (2.0 * acos(-1.0) * 1e3 * $source_rc_hz)}]]
    lappend out ".save v(out) v(vcm)" [format ".tran %.9e %.9e %.9e %.3e" [expr {1.0 / 56e3}] $last $first $step]
    lappend out ".control" "run" "linearize v(out) v(vcm)" "set wr_singlescale" "set wr_vecnames" \
        "wrdata [file join $dir out.data] v(out) v(vcm)" ".endc" ".end"
    return "[join $out \n]\n"
}

# RUNS

proc check::write {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc check::done {channel log name started} {
    variable running
    variable finished
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    close $log
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict set finished $name [list $status $message [expr {([clock milliseconds] - $started) / 1000.0}]]
    incr running -1
}

# Runs every {name deck} with at most jobs ngspice at once; returns {name seconds}
proc check::run_decks {runs jobs} {
    variable running
    variable finished
    set finished {}
    set running 0
    foreach run $runs {
        lassign $run name deck
        while {$running >= $jobs} { vwait check::running }
        set log [open [file rootname $deck].log w]
        set channel [open "|ngspice -b $deck 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list check::done $channel $log $name [clock milliseconds]]
        incr running
    }
    while {$running > 0} { vwait check::running }
    set seconds {}
    foreach run $runs {
        lassign $run name deck
        lassign [dict get $finished $name] status message time
        set log [file rootname $deck].log
        if {$status} { fail "ngspice failed on $deck (see $log): $message" }
        set fd [open $log]
        set text [read $fd]
        close $fd
        if {[regexp -line {^.*\m(Error|error):.*$} $text line]} {
            fail "ngspice reported '[string trim $line]' (see $log)"
        }
        dict set seconds $name $time
    }
    return $seconds
}

# MAIN

proc check::setting {name} {
    variable settings
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    dict get $settings $name
}

proc check::run {} {
    variable root
    variable flicker_step
    variable source_rc_hz
    variable source_ms
    set header [noise::environment SIGNOFF_HEADER]
    set netlist [noise::environment SIGNOFF_NETLIST]
    set dir [noise::environment SIGNOFF_DIR]
    set cell [setting NOISE_SECTION]
    set length [expr {[setting NOISE_MS] * 1e-3}]
    set settle [expr {[setting NOISE_SETTLE_MS] * 1e-3}]
    set step [expr {[setting NOISE_STEP_NS] * 1e-9}]
    set seeds [setting NOISE_SEEDS]
    set jobs [setting NOISE_JOBS]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} { fail "NOISE_JOBS '$jobs' is not 1 to 3" }
    if {[llength $seeds] < 2} { fail "NOISE_SEEDS '$seeds' needs two seeds for a spread" }
    foreach seed $seeds {
        if {![string is integer -strict $seed] || $seed < 1} { fail "seed '$seed' is not a positive integer" }
    }

    set spec [synth::read_spec [file join $root design jorvaf.spec]]
    set synth::core_loss [dict get $spec core_charge_loss]
    set ginv [expr {pow(10.0, -[dict get $spec ota_gain_db] / 20.0)}]
    set fs [dict get $spec fs_hz]
    set low [dict get $spec noise_low_hz]
    set high [dict get $spec noise_high_hz]
    set sections [synth::read_captable [file join $root design captable.csv]]
    set index [lsearch -exact [lmap s $sections { dict get $s cell }] $cell]
    if {$index < 0} { fail "no section '$cell' in the capacitor table" }
    set section [lindex $sections $index]
    set next [lindex $sections [expr {$index + 1}]]
    set loads [noise::read_loads [file join $root design loads.csv]]

    # OTA densities at this corner
    set own {}
    foreach node {ota1 ota2} { dict set own $cell.$node [dict get $loads $cell.$node] }
    set measured [noise::ota_noise $header $netlist $own $dir]
    set frequencies [dict get $measured frequency]
    set white [noise::interpolate $frequencies [dict get $measured thermal] 1e5]
    set k_flicker [expr {1e3 * [noise::interpolate $frequencies [dict get $measured flicker] 1e3]}]

    # estimate of the same case: the sources' own densities through fold::section_estimate
    # linear interpolation of points dt apart shapes a source by sinc^4(f dt)
    set flat [lmap f $frequencies { expr {$white * [interpolation $f $step]} }]
    set flicker [lmap point [synth::noise_points $spec] { flicker_psd $k_flicker [lindex $point 0] }]
    set zero [lrepeat [llength $flicker] 0.0]
    set above [lmap f $frequencies {
        expr {$f > $fs / 2.0 ? [flicker_psd $k_flicker $f] * [interpolation $f $flicker_step] : 0.0}
    }]
    set white_pair [lindex [noise::cascade_terms [list $section] $own $measured $flat $zero $fs] 0]
    set estimate [fold::section_estimate $spec $section $white_pair $ginv]
    # the flicker runs hold the bank above fs/2 as well
    set pair [lindex [noise::cascade_terms [list $section] $own $measured $above $flicker $fs] 0]
    foreach node {ota1 ota2} {
        set part [dict get [fold::section_estimate $spec $section $pair $ginv] $node]
        dict set estimate $node flicker_uv [dict get $part total_uv]
        dict set estimate $node flicker_own_uv [dict get $part flicker_uv]
    }

    # sampling instants: the end of p1, where the next stage takes the output
    set period [expr {1.0 / $fs}]
    set count [expr {int(round($length * $fs))}]
    set first [expr {ceil($settle / $period) * $period + $period / 2.0 - 100e-9}]
    set last [expr {$first + ($count - 1) * $period}]
    set span [expr {$last + 2e-6}]

    write [file join $dir section.spice] [noisy_section $cell]
    set runs {}
    set cases {}
    set parts [setting NOISE_PARTS]
    foreach item $parts {
        if {$item ni {ota1_white ota1_flicker ota2_white ota2_flicker}} { fail "NOISE_PARTS: unknown run '$item'" }
    }
    foreach node {ota1 ota2} {
        foreach part {white flicker} {
            if {"${node}_$part" ni $parts} continue
            foreach seed $seeds {
                # a seed per OTA and part, so no two runs share a sequence
                set stream [expr {1000 * $seed + 10 * [string index $node end] + ($part eq "flicker")}]
                set name ${node}_${part}_$seed
                set path [file join $dir $name.points]
                if {$part eq "white"} {
                    write_points $path $step [white_points $white $step [expr {int(ceil($span / $step)) + 1}] $stream]
                } else {
                    write_points $path $flicker_step [flicker_points $k_flicker $flicker_step \
                        [expr {int(ceil($span / $flicker_step)) + 1}] $stream]
                }
                set run_dir [file join $dir $name]
                file mkdir $run_dir
                set sources [dict create ota1 "" ota2 ""]
                dict set sources $node $path
                write [file join $run_dir check.sp] [deck $header $netlist $run_dir $section $next $sources $first $last $step]
                file copy -force [file join $dir section.spice] [file join $run_dir section.spice]
                lappend runs [list $name [file join $run_dir check.sp]]
                lappend cases [list $name $node $part $seed $stream $run_dir]
            }
        }
    }
    set run_dir [file join $dir floor]
    file mkdir $run_dir
    file copy -force [file join $dir section.spice] [file join $run_dir section.spice]
    write [file join $run_dir check.sp] [deck $header $netlist $run_dir $section $next {ota1 "" ota2 ""} $first $last $step]
    lappend runs [list floor [file join $run_dir check.sp]]

    # sizing: the first seed's sources alone through the RC low-pass
    set source_count [expr {int(round($source_ms * 1e-3 * $fs))}]
    set source_last [expr {$first + ($source_count - 1) * $period}]
    set source_span [expr {$source_last + 2e-6}]
    set stream [expr {1000 * [lindex $seeds 0] + 99}]
    foreach part {white flicker} {
        set run_dir [file join $dir source_$part]
        file mkdir $run_dir
        set path [file join $run_dir source.points]
        if {$part eq "white"} {
            write_points $path $step [white_points $white $step [expr {int(ceil($source_span / $step)) + 1}] $stream]
        } else {
            write_points $path $flicker_step [flicker_points $k_flicker $flicker_step \
                [expr {int(ceil($source_span / $flicker_step)) + 1}] $stream]
        }
        write [file join $run_dir check.sp] [source_deck $header $run_dir $path $first $source_last $step]
        set runs [linsert $runs 0 [list source_$part [file join $run_dir check.sp]]]
    }

    # NOISE_REUSE=1 analyses the runs already in the folder again
    set times [file join $dir times.txt]
    if {[setting NOISE_REUSE]} {
        if {![file readable $times]} { fail "no earlier runs in $dir" }
        set fd [open $times]
        lassign [read $fd] seconds wall
        close $fd
    } else {
        set started [clock seconds]
        set seconds [run_decks $runs $jobs]
        set wall [expr {[clock seconds] - $started}]
        write $times [list $seconds $wall]
    }

    # source sizing against the density it was made for
    set sizing {}
    foreach part {white flicker} {
        set values [samples [file join $dir source_$part out.data] $first $period $source_count]
        set measured_source [band_variance $values $fs $low $high]
        set psd {}
        foreach point [synth::noise_points $spec] {
            set f [lindex $point 0]
            set sum 0.0
            for {set alias -200} {$alias <= 200} {incr alias} {
                set g [expr {abs($f + $alias * $fs)}]
                set density [expr {$part eq "white" ? $white : [flicker_psd $k_flicker $g]}]
                set sum [expr {$sum + $density / (1.0 + ($g / $source_rc_hz) ** 2)}]
            }
            lappend psd $sum
        }
        # band_integral takes a PSD as S fs/2
        set expected [synth::band_integral $spec [lmap s $psd { expr {$s * $fs / 2.0} }]]
        dict set sizing $part [list [expr {1e6 * sqrt($measured_source)}] [expr {1e6 * sqrt($expected)}]]
    }

    set floor [band_variance [samples [file join $dir floor out.data] $first $period $count] $fs $low $high]
    set results {}
    set held {}
    foreach item $cases {
        lassign $item name node part seed stream run_dir
        lassign [read_samples [file join $run_dir out.data] $first $period $count] values nodes
        set variance [band_variance $values $fs $low $high]
        dict lappend results ${node}_$part [list $seed $stream $variance]
        if {$part eq "white" && [llength [dict get $nodes x1_p1]]} {
            foreach key [dict keys $nodes] {
                set earlier [expr {[dict exists $held $node $key] ? [dict get $held $node $key] : {}}]
                dict set held $node $key [linsert $earlier end [variance [dict get $nodes $key]]]
            }
        }
    }

    # the model's held variances at the summing nodes; OTA2's output moves x1 by what OTA1
    # does not follow, C/(C + E + K1) of the residual through C
    set caps [dict get $section caps]
    lassign $white_pair ota1 ota2
    set share [expr {double([synth::cap $caps C]) / ([synth::cap $caps C] + [synth::cap $caps E] + [synth::cap $caps K1])}]
    set model_held [dict create \
        ota1 [dict create x1_p1 [dict get $ota1 held_p1] x1_p2 [dict get $ota1 held_p2]] \
        ota2 [dict create x2_p1 [dict get $ota2 held_p1] x2_p2 [dict get $ota2 held_p2] \
            x1_p1 [expr {$share * $share * [dict get $ota2 residual_c]}]]]
    dict create cell $cell corner [noise::environment SIGNOFF_CORNER] white $white k_flicker $k_flicker \
        estimate $estimate results $results floor $floor sizing $sizing seconds $seconds wall $wall \
        held $held model_held $model_held \
        count $count first $first step $step length $length settle $settle
}

proc check::report {result} {
    dict with result {}
    puts [format "check: %s alone on transistors (schematic), %s, %d samples at the end of p1 from %.2f ms, %.0f ns step" \
        $cell $corner $count [expr {$first * 1e3}] [expr {$step * 1e9}]]
    puts [format "check: sources from .noise, white %.1f nV/rtHz, flicker %.0f nV/rtHz at 1 kHz" \
        [expr {1e9 * sqrt($white)}] [expr {1e9 * sqrt($k_flicker / 1e3)}]]
    foreach part {white flicker} {
        lassign [dict get $sizing $part] got expected
        puts [format "check: source alone, %s through the RC low-pass: %.2f uV measured, %.2f uV expected, ratio %.3f" \
            $part $got $expected [expr {$got / $expected}]]
    }
    puts [format "check: floor with the sources off %.1f uV, subtracted in quadrature below" [expr {1e6 * sqrt($floor)}]]
    puts [format "%-6s %-8s %-10s %12s %10s %12s %7s" ota part seeds measured_uv spread estimate_uv ratio]
    set totals {}
    set figures {}
    foreach node {ota1 ota2} {
        foreach part {white flicker} {
            if {![dict exists $results ${node}_$part]} {
                dict lappend totals $node 0.0 0.0
                continue
            }
            set runs [dict get $results ${node}_$part]
            set values [lmap run $runs { expr {1e6 * sqrt(max([lindex $run 2] - $floor, 0.0))} }]
            set mean [expr {sqrt([tcl::mathop::+ {*}[lmap v $values { expr {$v * $v} }]] / [llength $values])}]
            set spread [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $mean}]
            set key [dict get {white white_uv flicker flicker_uv} $part]
            set expected [dict get $estimate $node $key]
            dict lappend totals $node $mean $expected
            lappend figures ${node}_${part} $mean [expr {$mean / $expected}]
            puts [format "%-6s %-8s %-10s %12.1f %9.1f%% %12.1f %7.3f" $node $part \
                [join [lmap run $runs { lindex $run 1 }] ,] $mean [expr {100.0 * $spread}] $expected [expr {$mean / $expected}]]
        }
        lassign [dict get $totals $node] w ew f ef
        set got [expr {hypot($w, $f)}]
        set expected [expr {hypot($ew, $ef)}]
        lappend figures ${node}_both $got [expr {$got / $expected}]
        puts [format "%-6s %-8s %-10s %12.1f %10s %12.1f %7.3f" $node both - $got - $expected [expr {$got / $expected}]]
    }
    if {[dict size $held]} {
        puts [format "%-6s %-6s %16s %14s %7s" ota node measured_uv model_uv ratio]
        dict for {node keys} $held {
            dict for {key values} $keys {
                if {![dict exists $model_held $node $key]} continue
                set got [expr {1e6 * sqrt([tcl::mathop::+ {*}$values] / [llength $values])}]
                set expected [expr {1e6 * sqrt([dict get $model_held $node $key])}]
                puts [format "%-6s %-6s %16.1f %14.1f %7.3f" $node $key $got $expected [expr {$expected > 0 ? $got / $expected : 0.0}]]
            }
        }
    }
    puts "check: run times in s, [join [lmap {name time} $seconds { format "%s %.0f" $name $time }] {, }]"
    puts [format "check: %.0f s of wall time" $wall]
    foreach {name got ratio} $figures {
        puts [format "check_%s_uv = %.1f" $name $got]
        puts [format "check_%s_ratio = %.3f" $name $ratio]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check::run} result]} {
        puts stderr "noise_check: $result"
        exit 1
    }
    check::report $result
}
