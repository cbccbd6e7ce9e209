package require Tcl 8.6

namespace eval noise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23
    variable probe_load_pf 2.0
    variable offset_limit_mv 50.0
}
source [file join $noise::root design synth.tcl]
source [file join $noise::root design fold.tcl]

proc noise::fail {message} {
    return -code error -errorcode {JORVAF NOISE} $message
}

# RAW FILES

# An ASCII rawfile of one plot, as {plot NAME flags real|complex names {...} columns {NAME values ...}}
proc noise::read_raw {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no simulation output '$path'"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set at [string first "\nValues:\n" $text]
    if {$at < 0} {
        fail "$path: no 'Values:' section"
    }
    set header [split [string range $text 0 $at] \n]
    set body [string range $text [expr {$at + 9}] end]

    set plot ""
    set flags ""
    set count -1
    set points -1
    set names {}
    set in_variables 0
    foreach line $header {
        if {$in_variables} {
            if {[regexp {^\s+(\d+)\s+(\S+)} $line -> index name]} {
                if {$index != [llength $names]} { fail "$path: variable $index out of order" }
                lappend names $name
                continue
            }
            set in_variables 0
        }
        regexp {^Plotname:\s*(.*)$} $line -> plot
        regexp {^Flags:\s*(\S+)} $line -> flags
        regexp {^No. Variables:\s*(\d+)} $line -> count
        regexp {^No. Points:\s*(\d+)} $line -> points
        if {[string match Variables:* $line]} { set in_variables 1 }
    }
    if {$flags ni {real complex} || $count < 2 || $points < 2 || [llength $names] != $count} {
        fail "$path: header is not that of an ASCII rawfile with $count variables and $points points"
    }

    set tokens [regexp -all -inline {\S+} $body]
    if {[llength $tokens] != $points * ($count + 1)} {
        fail "$path: [llength $tokens] values where $points points of $count variables need [expr {$points * ($count + 1)}]"
    }
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set position 0
    for {set p 0} {$p < $points} {incr p} {
        if {[lindex $tokens $position] ne $p} { fail "$path: point $p is out of order" }
        incr position
        foreach name $names {
            set token [lindex $tokens $position]
            incr position
            if {$flags eq "complex"} {
                set parts [split $token ,]
                if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]] ||
                    ![string is double -strict [lindex $parts 1]]} {
                    fail "$path: '$token' is not a complex number"
                }
                if {$name eq "frequency"} { set parts [lindex $parts 0] }
                dict lappend columns $name $parts
            } else {
                if {![string is double -strict $token] || [string match -nocase *n* $token]} {
                    fail "$path: '$token' is not a number"
                }
                dict lappend columns $name $token
            }
        }
    }
    dict create plot $plot flags $flags names $names columns $columns
}

proc noise::column {raw name} {
    if {![dict exists $raw columns $name]} {
        fail "simulation output of plot '[dict get $raw plot]' has no vector '$name'"
    }
    dict get $raw columns $name
}

# SPECTRA

# Input-referred PSD (V^2/Hz) of the .noise plot, and its flicker part: every source
# whose name ends in 1overf, referred to the input by the gain onoise/inoise
proc noise::input_spectra {raw} {
    set frequencies [column $raw frequency]
    set inputs [column $raw inoise_spectrum]
    set outputs [column $raw onoise_spectrum]
    set sources [lsearch -all -inline -regexp [dict get $raw names] {1overf$}]
    if {![llength $sources]} {
        fail "the .noise output has no flicker sources (no vector ending in 1overf)"
    }
    set total {}
    set flicker {}
    for {set p 0} {$p < [llength $frequencies]} {incr p} {
        set in [lindex $inputs $p]
        set out [lindex $outputs $p]
        if {$in <= 0 || $out <= 0} {
            fail "the .noise output is not positive at [lindex $frequencies $p] Hz"
        }
        set sum 0.0
        foreach source $sources {
            set value [lindex [dict get $raw columns $source] $p]
            set sum [expr {$sum + $value * $value}]
        }
        lappend total [expr {$in * $in}]
        lappend flicker [expr {min($in * $in, $sum * $in * $in / ($out * $out))}]
    }
    dict create frequency $frequencies total $total flicker $flicker
}

# Variance of the white part held at the end of a phase: the OTA noise at its summing
# node through the closed loop beta A / (1 + beta A)
proc noise::sampled_variance {frequencies thermal gains beta} {
    set sum 0.0
    set last {}
    foreach f $frequencies s $thermal gain $gains {
        lassign $gain re im
        set tr [expr {$beta * $re}]
        set ti [expr {$beta * $im}]
        set value [expr {$s * ($tr * $tr + $ti * $ti) / ((1.0 + $tr) * (1.0 + $tr) + $ti * $ti)}]
        if {$last ne ""} {
            lassign $last f0 v0
            set sum [expr {$sum + 0.5 * ($value + $v0) * ($f - $f0)}]
        }
        set last [list $f $value]
    }
    return $sum
}

# Log-log interpolation of a positive spectrum
proc noise::interpolate {frequencies values f} {
    set n [llength $frequencies]
    if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
        fail "$f Hz lies outside the simulated range"
    }
    for {set p 1} {$p < $n} {incr p} {
        if {[lindex $frequencies $p] >= $f} break
    }
    set f0 [lindex $frequencies [expr {$p - 1}]]
    set f1 [lindex $frequencies $p]
    set v0 [expr {max([lindex $values [expr {$p - 1}]], 1e-300)}]
    set v1 [expr {max([lindex $values $p], 1e-300)}]
    if {$f1 == $f0} { return $v1 }
    set x [expr {log($f / $f0) / log($f1 / $f0)}]
    expr {exp(log($v0) + $x * (log($v1) - log($v0)))}
}

# LOADS

# Feedback factor and load of every OTA at the end of p1 and p2, from design/loads.csv,
# as {ota {p1 {beta load_pf} p2 {beta load_pf}}}
proc noise::read_loads {path} {
    set loads {}
    set header "ota,phase,feedback,input,load,fixed_pf,load_pf_cap_high"
    foreach row [synth::csv_rows $path $header "OTA loads"] {
        set line [lindex $row 1]
        lassign [split $line ,] ota phase feedback input - - load_pf
        if {[llength [split $line ,]] != 7 || ![string is integer -strict $feedback] || $feedback < 1 ||
            ![string is integer -strict $input] || $input < 0 || ![string is double -strict $load_pf] ||
            $load_pf <= 0.0 || $phase ni {p1 p2}} {
            fail "$path: bad row '$line'"
        }
        if {[dict exists $loads $ota $phase]} { fail "$path: two $phase rows for $ota" }
        dict set loads $ota $phase [dict create beta [expr {double($feedback) / ($feedback + $input)}] load_pf $load_pf]
    }
    if {![dict size $loads]} { fail "$path: no OTA loads" }
    dict for {ota phases} $loads {
        foreach phase {p1 p2} {
            if {![dict exists $phases $phase]} { fail "$path: no $phase row for $ota" }
        }
    }
    return $loads
}

# DECK

# .noise of the OTA and its open-loop gain under each load in load_pfs (gain_1.raw ...)
proc noise::deck {header netlist load_pfs dir} {
    variable probe_load_pf
    set out [list "* OTA input-referred noise and open-loop gain under each of its loads"]
    lappend out ".include $header" ".include $netlist"
    # plain ngspice matrix solver: KLU breaks .noise
    lappend out ".options num_threads=1" ""
    lappend out "vsupply vdd 0 {vdd}" "vcm cm 0 {vdd/2}" "vin inp cm dc 0 ac 1"
    lappend out "xbias vdd 0 vbp bias" "xota inp inn out vbp vdd 0 ota"
    # open loop above a few nHz, unity-gain follower at DC
    lappend out "rdc out inn 1g noisy=0" "cdc inn 0 1" "cload out 0 ${probe_load_pf}p" ""
    lappend out ".control" "set filetype=ascii" "op"
    lappend out "let offset_mv = 1000*(v(out) - v(cm))" {echo "op_offset_mv: $&offset_mv"}
    lappend out "noise v(out) vin dec 20 1 1g 1" "setplot noise1" "write [file join $dir noise.raw]"
    set k 0
    foreach load_pf $load_pfs {
        incr k
        lappend out "alter cload ${load_pf}p" "ac dec 20 1 1g" "write [file join $dir gain_$k.raw] v(out)"
    }
    lappend out ".endc" ".end"
    return "[join $out \n]\n"
}

# SIMULATION

proc noise::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this as a signoff command bench"
    }
    return $::env($name)
}

proc noise::ngspice {deck_path log_path} {
    if {[catch {exec ngspice -b $deck_path >$log_path 2>@1} message]} {
        fail "ngspice failed on $deck_path (see $log_path): $message"
    }
    set fd [open $log_path]
    set log [read $fd]
    close $fd
    if {[regexp -line {^.*\m(Error|error):.*$} $log line]} {
        fail "ngspice reported '[string trim $line]' (see $log_path)"
    }
    return $log
}

# OTA spectra and the open-loop gain under each load of loads (as read_loads returns them),
# as {offset_mv frequency thermal flicker gains {ota {p1 gain p2 gain}}}
proc noise::ota_noise {header netlist loads dir} {
    variable offset_limit_mv
    set load_pfs {}
    dict for {ota phases} $loads {
        foreach phase {p1 p2} { lappend load_pfs [dict get $phases $phase load_pf] }
    }
    set deck_path [file join $dir noise.sp]
    set fd [open $deck_path w]
    puts -nonewline $fd [deck $header $netlist $load_pfs $dir]
    close $fd
    foreach old [glob -nocomplain -directory $dir noise.raw gain_*.raw] { file delete $old }
    set log_path [file join $dir noise.log]
    set log [ngspice $deck_path $log_path]
    if {![regexp {op_offset_mv: (\S+)} $log -> offset] || ![string is double -strict $offset]} {
        fail "no operating point in $log_path"
    }
    if {abs($offset) > $offset_limit_mv} {
        fail "the OTA output sits [format %.1f $offset] mV from vcm, so its .noise means nothing"
    }

    set spectra [input_spectra [read_raw [file join $dir noise.raw]]]
    set frequencies [dict get $spectra frequency]
    set thermal [lmap t [dict get $spectra total] f [dict get $spectra flicker] { expr {$t - $f} }]
    set gains {}
    set k 0
    dict for {ota phases} $loads {
        foreach phase {p1 p2} {
            incr k
            set raw [read_raw [file join $dir gain_$k.raw]]
            if {[column $raw frequency] ne $frequencies} { fail "gain and noise frequencies differ" }
            dict set gains $ota $phase [column $raw v(out)]
        }
    }
    dict create offset_mv $offset frequency $frequencies thermal $thermal \
        flicker [dict get $spectra flicker] gains $gains
}

# Covariance of the p1 summing-node sample with the p2 one half a period before. A component
# at f folds to the band with the two samples half a turn apart for each odd harmonic of fs.
proc noise::sampled_covariance {frequencies spectrum gain1 beta1 gain2 beta2 fs} {
    set sum 0.0
    set last {}
    foreach f $frequencies s $spectrum g1 $gain1 g2 $gain2 {
        set h {}
        foreach g [list $g1 $g2] beta [list $beta1 $beta2] {
            lassign $g re im
            set tr [expr {$beta * $re}]
            set ti [expr {$beta * $im}]
            set dm [expr {(1.0 + $tr) * (1.0 + $tr) + $ti * $ti}]
            lappend h [expr {($tr * (1.0 + $tr) + $ti * $ti) / $dm}] [expr {$ti / $dm}]
        }
        lassign $h h1r h1i h2r h2i
        set value [expr {$s * ($h1r * $h2r + $h1i * $h2i)}]
        if {$last ne ""} {
            lassign $last f0 v0
            # split the step where the sign turns, at odd multiples of fs/2
            set edges [list $f0]
            for {set m [expr {int(floor($f0 / $fs - 0.5)) + 1}]} {($m + 0.5) * $fs < $f} {incr m} {
                lappend edges [expr {($m + 0.5) * $fs}]
            }
            lappend edges $f
            for {set i 1} {$i < [llength $edges]} {incr i} {
                set a [lindex $edges [expr {$i - 1}]]
                set b [lindex $edges $i]
                set middle [expr {0.5 * ($a + $b)}]
                set sign [expr {int(round($middle / $fs)) % 2 ? -1.0 : 1.0}]
                set level [expr {$v0 + ($value - $v0) * ($middle - $f0) / ($f - $f0)}]
                set sum [expr {$sum + $sign * $level * ($b - $a)}]
            }
        }
        set last [list $f $value]
    }
    return $sum
}

# One OTA as fold::estimate takes it, from the held input PSD at the simulated frequencies
# and a flicker PSD at the noise points
proc noise::ota_terms {measured thermal flicker phases gains fs} {
    set out [dict create flicker $flicker]
    foreach phase {p1 p2} {
        set beta [dict get $phases $phase beta]
        dict set out beta_$phase $beta
        dict set out held_$phase [sampled_variance [dict get $measured frequency] $thermal [dict get $gains $phase] $beta]
    }
    dict set out held_cross [sampled_covariance [dict get $measured frequency] $thermal [dict get $gains p1] \
        [dict get $phases p1 beta] [dict get $gains p2] [dict get $phases p2 beta] $fs]
    return $out
}

# The spectrum that is held and sampled like white noise: the thermal part, and the flicker
# above fs/2, which folds into the band as the thermal part does. Flicker below fs/2
# counts at its own frequency.
proc noise::sampled_spectrum {frequencies thermal flicker fs} {
    lmap f $frequencies t $thermal s $flicker { expr {$f > $fs / 2.0 ? $t + $s : $t} }
}

# What a first integrator fails to follow of an OTA2's output noise in p1, as the
# residual keys of fold::residuals. receivers: {c {gain beta} k {gain beta}}, the OTA1
# behind C and the one behind the next section's K1 (absent after the last section).
proc noise::residual_terms {frequencies thermal gain beta receivers} {
    set sums [dict create residual_c 0.0 residual_c_cross 0.0 residual_k 0.0 residual_k_cross 0.0 residual_ck 0.0]
    set last {}
    for {set p 0} {$p < [llength $frequencies]} {incr p} {
        # output noise density: S |A / (1 + beta A)|^2
        lassign [lindex $gain $p] re im
        set dr [expr {1.0 + $beta * $re}]
        set di [expr {$beta * $im}]
        set density [expr {[lindex $thermal $p] * ($re * $re + $im * $im) / ($dr * $dr + $di * $di)}]
        # G = (1 - beta_r) / (1 + beta_r A_r) of each receiver
        set g {}
        foreach key {c k} {
            if {![dict exists $receivers $key]} {
                dict set g $key {0.0 0.0}
                continue
            }
            lassign [dict get $receivers $key] receiver_gain receiver_beta
            lassign [lindex $receiver_gain $p] rr ri
            set nr [expr {1.0 + $receiver_beta * $rr}]
            set ni [expr {$receiver_beta * $ri}]
            set scale [expr {(1.0 - $receiver_beta) / ($nr * $nr + $ni * $ni)}]
            dict set g $key [list [expr {$scale * $nr}] [expr {-$scale * $ni}]]
        }
        lassign [dict get $g c] cr ci
        lassign [dict get $g k] kr ki
        set values [list [expr {$density * ($cr * $cr + $ci * $ci)}] [expr {$density * $beta * $cr}] \
            [expr {$density * ($kr * $kr + $ki * $ki)}] [expr {$density * $beta * $kr}] \
            [expr {$density * ($cr * $kr + $ci * $ki)}]]
        if {$last ne ""} {
            set step [expr {[lindex $frequencies $p] - [lindex $frequencies [expr {$p - 1}]]}]
            foreach key [dict keys $sums] value $values previous $last {
                dict set sums $key [expr {[dict get $sums $key] + 0.5 * ($value + $previous) * $step}]
            }
        }
        set last $values
    }
    return $sums
}

# Every OTA of the cascade as fold::estimate takes it
proc noise::cascade_terms {sections loads measured thermal flicker fs} {
    set frequencies [dict get $measured frequency]
    set otas {}
    set count [llength $sections]
    for {set i 0} {$i < $count} {incr i} {
        set cell [dict get [lindex $sections $i] cell]
        set pair {}
        foreach node {ota1 ota2} {
            set name $cell.$node
            lappend pair [ota_terms $measured $thermal $flicker [dict get $loads $name] [dict get $measured gains $name] $fs]
        }
        set receivers [dict create c [list [dict get $measured gains $cell.ota1 p1] [dict get $loads $cell.ota1 p1 beta]]]
        if {$i + 1 < $count} {
            set next [dict get [lindex $sections [expr {$i + 1}]] cell].ota1
            dict set receivers k [list [dict get $measured gains $next p1] [dict get $loads $next p1 beta]]
        }
        set residuals [residual_terms $frequencies $thermal [dict get $measured gains $cell.ota2 p1] \
            [dict get $loads $cell.ota2 p1 beta] $receivers]
        lset pair 1 [dict merge [lindex $pair 1] $residuals]
        lappend otas $pair
    }
    return $otas
}

# MAIN

proc noise::run {} {
    variable root
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set dir [environment SIGNOFF_DIR]
    set temp_c [environment SIGNOFF_TEMP]
    set cap [environment SIGNOFF_CAP]
    if {![string is double -strict $temp_c]} { fail "SIGNOFF_TEMP '$temp_c' is not a number" }

    set spec [synth::read_spec [file join $root design jorvaf.spec]]
    set synth::core_loss [dict get $spec core_charge_loss]
    set ginv [expr {pow(10.0, -[dict get $spec ota_gain_db] / 20.0)}]
    set sections [synth::read_captable [file join $root design captable.csv]]
    set loads [read_loads [file join $root design loads.csv]]
    foreach section $sections {
        foreach node {ota1 ota2} {
            if {![dict exists $loads [dict get $section cell].$node]} {
                fail "design/loads.csv has no rows for [dict get $section cell].$node"
            }
        }
    }

    set measured [ota_noise $header $netlist $loads $dir]
    set frequencies [dict get $measured frequency]
    set flicker [lmap point [synth::noise_points $spec] {
        interpolate $frequencies [dict get $measured flicker] [lindex $point 0]
    }]
    set fs [dict get $spec fs_hz]
    set otas [cascade_terms $sections $loads $measured \
        [sampled_spectrum $frequencies [dict get $measured thermal] [dict get $measured flicker] $fs] $flicker $fs]

    set temperature [expr {$temp_c + 273.15}]
    set unit [synth::unit_farad $spec [dict get {typ tt tt tt high high low low} $cap]]
    set result [fold::estimate $spec $sections $otas $temperature $unit $ginv]
    dict set result offset_mv [dict get $measured offset_mv]
    dict set result unit_ff [expr {$unit * 1e15}]
    dict set result temperature $temperature
    dict set result flicker_1k [interpolate $frequencies [dict get $measured flicker] 1000.0]
    dict set result thermal_100k [interpolate $frequencies [dict get $measured thermal] 1e5]
    dict set result band [list [dict get $spec noise_low_hz] [dict get $spec noise_high_hz]]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::run} result]} {
        puts stderr "noise: $result"
        exit 1
    }
    dict with result {}
    puts [format "noise: an estimate at vout from %g to %g Hz, from OTA .noise folded through both clock phases (flicker above fs/2 held as white) and kT/C, because ngspice has no periodic noise analysis" {*}$band]
    puts [format "noise: %.1f K, unit %.1f fF, OTA offset %.2f mV, input flicker %.0f nV/rtHz at 1 kHz, thermal %.1f nV/rtHz at 100 kHz" \
        $temperature $unit_ff $offset_mv [expr {1e9 * sqrt($flicker_1k)}] [expr {1e9 * sqrt($thermal_100k)}]]
    puts [format "%-18s %8s %6s %9s %9s %9s %9s %9s %10s %9s" \
        ota switched beta held_p1 held_p2 p1_uv p2_uv cross_uv flicker_uv ktc_uv]
    foreach row $rows {
        lassign $row name units beta held white low ktc
        set part [dict get $parts $name]
        puts [format "%-18s %8d %6.3f %9.1f %9.1f %9.1f %9.1f %9.1f %10.1f %9.1f" $name $units $beta $held \
            [dict get $part held_p2_uv] [dict get $part p1_uv] [dict get $part p2_uv] [dict get $part cross_uv] $low $ktc]
    }
    puts [format "noise_ktc_uvrms = %.1f" $ktc_uv]
    puts [format "noise_ota_thermal_uvrms = %.1f" $thermal_uv]
    puts [format "noise_ota_flicker_uvrms = %.1f" $flicker_uv]
    puts [format "noise_ota_uvrms = %.1f" $ota_uv]
    puts [format "noise_uvrms = %.1f" $total_uv]
}
