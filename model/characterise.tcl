package require Tcl 8.6

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sections {biquad1 biquad2 biquad3}
    variable banks {d c e k1 b a k2 cs}
    variable bank_frequency 10e3

    # CORE TRANSIENT
    # 110 cycles keep the run under a minute at tt. The first cycles hold the start from .ic,
    # so the fit begins at cycle 6.
    variable core_seed 48271
    variable core_cycles 110
    variable core_skip 6
    variable core_amplitude 0.15
    variable core_rise 20e-9
    # Each level moves 300 ns after the rising clk edge, once p2d has opened, as the output of
    # biquad3 moves only in p1. The drawn input runs beside the bottom plates of A and Cs, so a
    # level that moves while A still samples v1 reads K2 up to a third low.
    variable core_delay 300e-9

    # FIT BOUNDS
    # The whole filter shows -73 dBc of distortion at 0.8 Vpp, so a linear fit of a working core
    # leaves far less than 1% of the signal. A larger residual means a broken run or a wrong probe.
    # 1 - r is 0.016, so a radius 1e-3 off moves Q by 6%, several times what finite gain and
    # unit mismatch can do. A 25% bound on each coefficient catches a swapped sign or a factor
    # of 2 while leaving room for the two-unit K2.
    variable residual_limit 0.01
    variable radius_limit 1e-3
    variable angle_limit 0.01
    variable coefficient_limit 0.25
    variable bias_limit 0.02
}
source [file join $characterise::root design synth.tcl]
source [file join $characterise::root benches measure.tcl]

proc characterise::fail {message} {
    return -code error -errorcode {JORVAF CHARACTERISE} "characterise: $message"
}

# PARAMETER FILE

proc characterise::names {} {
    variable banks
    set names {vdd vcm seed}
    foreach section {1 2 3} {
        foreach bank $banks { lappend names s${section}_$bank }
    }
    foreach quantity {gain offset ugf} {
        foreach section {1 2 3} {
            foreach ota {1 2} { lappend names s${section}_ota${ota}_$quantity }
        }
    }
    lappend names s4_v1_hold s4_v1_out s4_v1_in s4_v1_bias
    lappend names s4_out_hold s4_out_v1 s4_out_step s4_out_bias
    lappend names comparator_trip
    return $names
}

proc characterise::is_number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *n* $value] &&
        ![string match -nocase *i* $value]}
}

proc characterise::write_params {path params} {
    set names [names]
    foreach name [dict keys $params] {
        if {$name ni $names} { fail "unknown parameter '$name'" }
    }
    set lines [list "# Jorvaf model parameters, one name and value a line, SI units"]
    foreach name $names {
        if {![dict exists $params $name]} { fail "parameter '$name' has no value" }
        set value [dict get $params $name]
        if {![is_number $value]} { fail "parameter '$name' is '$value', not a number" }
        lappend lines [format "%s %.10g" $name $value]
    }
    set fd [open $path w]
    puts $fd [join $lines \n]
    close $fd
}

proc characterise::read_params {path} {
    if {![file isfile $path] || ![file readable $path]} { fail "cannot read parameter file '$path'" }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set names [names]
    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} { fail "$path:$number: '$line' is not a name and a value" }
        lassign $fields name value
        if {$name ni $names} { fail "$path:$number: unknown parameter '$name'" }
        if {[dict exists $params $name]} { fail "$path:$number: '$name' given twice" }
        if {![is_number $value]} { fail "$path:$number: '$value' is not a number" }
        dict set params $name $value
    }
    foreach name $names {
        if {![dict exists $params $name]} { fail "$path: no value for '$name'" }
    }
    return $params
}

# ENVIRONMENT AND SIMULATION

proc characterise::environment {name {default ""}} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        if {$default ne ""} { return $default }
        fail "$name is not set; run this as a signoff command bench"
    }
    return $::env($name)
}

# ngspice reads .spiceinit from the folder that it runs in. The settings are those of the decks
# that signoff runs, so a bench deck run here behaves as it does there.
proc characterise::spiceinit {dir} {
    variable root
    set fd [open [file join $dir .spiceinit] w]
    puts $fd "set num_threads=1"
    puts $fd "set ng_nomodcheck"
    puts $fd "set norefvalue"
    puts $fd "set numdgt=10"
    puts $fd "set ngbehavior=hsa"
    puts $fd "setcs sourcepath = ( \$sourcepath '$root' )"
    close $fd
}

proc characterise::ngspice {dir name text} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set fd [open $deck w]
    puts -nonewline $fd $text
    close $fd
    set here [pwd]
    cd $dir
    try {
        exec ngspice -b $name.sp >$log 2>@1
    } on error {message} {
        fail "ngspice failed on $deck (see $log): $message"
    } finally {
        cd $here
    }
    check_log $log
}

# ngspice exits 0 after many failures, so its log is read as well
proc characterise::check_log {path} {
    if {![file readable $path]} { fail "no ngspice log '$path'" }
    set fd [open $path]
    set text [read $fd]
    close $fd
    foreach pattern {{timestep too small} {singular matrix} {\merror\M} {aborted} {no such vector}
        {could not find} {unknown subckt}} {
        if {[regexp -line -nocase "^.*$pattern.*\$" $text line]} {
            fail "ngspice reported '[string trim $line]' (see $path)"
        }
    }
    return $text
}

# Values printed as "name = number", each exactly once
proc characterise::echoed {text path expected} {
    set values [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)\s*$} $text] {
        if {$name ni $expected} continue
        if {[dict exists $values $name]} { fail "$path: '$name' printed twice" }
        if {![is_number $value]} { fail "$path: $name = '$value' is not a number" }
        dict set values $name $value
    }
    foreach name $expected {
        if {![dict exists $values $name]} { fail "$path: no value for '$name'" }
    }
    return $values
}

proc characterise::unit_bank {prefix top bottom units} {
    set lines {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend lines "x${prefix}_$unit $top $bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5"
    }
    return $lines
}

# CAPACITOR BANKS

# Banks of each plain section in the capacitor table, as {index {bank units ...} ...}. A section
# is damped E or F type, so one of e and cs has no units and is not built.
proc characterise::built_banks {} {
    variable root
    variable sections
    variable banks
    set table [synth::read_captable [file join $root design captable.csv]]
    set out {}
    set index 0
    foreach cell $sections {
        incr index
        set section [lsearch -inline -index 1 $table $cell]
        if {$section eq ""} { fail "design/captable.csv has no $cell" }
        set built {}
        foreach bank $banks {
            set units [synth::cap [dict get $section caps] [dict get {d D c C e E k1 K1 b B a A k2 K2 cs Cs} $bank]]
            if {$units > 0} { lappend built $bank $units }
        }
        foreach bank {d c k1 b a k2} {
            if {![dict exists $built $bank]} { fail "$cell has no $bank bank in design/captable.csv" }
        }
        if {[dict exists $built e] == [dict exists $built cs]} {
            fail "$cell must have exactly one damping bank, e or cs, in design/captable.csv"
        }
        lappend out $index $built
    }
    return $out
}

proc characterise::bank_deck {header} {
    variable root
    variable sections
    variable bank_frequency
    set built [built_banks]
    set out [list "Jorvaf characterisation: capacitor banks of the plain sections"]
    lappend out ".include $header" ".include [file join $root spice banks.spice]" ".option num_threads=1" ""
    lappend out "* every bank from one 1 V source, its current read into a grounded bottom plate"
    lappend out "vdrive drive 0 dc 0 ac 1"
    dict for {index banks} $built {
        set cell [lindex $sections [expr {$index - 1}]]
        foreach bank [dict keys $banks] {
            set name s${index}_$bank
            lappend out "x$name drive bottom_$name ${cell}_$bank" "v$name bottom_$name 0 dc 0"
        }
    }
    lappend out "" ".control" "ac lin 1 $bank_frequency $bank_frequency"
    dict for {index banks} $built {
        foreach bank [dict keys $banks] {
            set name s${index}_$bank
            lappend out "let $name = imag(i(v$name)) / (2 * pi * $bank_frequency)" "print $name"
        }
    }
    lappend out ".endc" ".end"
    return "[join $out \n]\n"
}

# Every bank of the three plain sections; the damping bank that is not built reads 0
proc characterise::banks {dir header} {
    variable banks
    set built [built_banks]
    set expected {}
    dict for {index present} $built {
        foreach bank [dict keys $present] { lappend expected s${index}_$bank }
    }
    set values [echoed [ngspice $dir banks [bank_deck $header]] [file join $dir banks.log] $expected]
    dict for {index present} $built {
        foreach bank $banks {
            if {![dict exists $present $bank]} { dict set values s${index}_$bank 0.0 }
        }
    }
    return $values
}

# OTAS

# Feedback, input and load units of each plain section's OTAs in p1, when they settle
proc characterise::p1_loads {} {
    variable root
    variable sections
    set path [file join $root design loads.csv]
    set loads [dict create]
    foreach row [synth::csv_rows $path "ota,phase,feedback,input,load,fixed_pf,load_pf_cap_high" "OTA loads"] {
        lassign $row number line
        set fields [split $line ,]
        lassign $fields ota phase feedback input load fixed_pf
        if {[llength $fields] != 7 || ![string is integer -strict $feedback] || $feedback < 1 ||
            ![string is integer -strict $input] || $input < 0 || ![string is integer -strict $load] ||
            $load < 0 || ![is_number $fixed_pf] || $phase ni {p1 p2}} {
            fail "$path:$number: bad row '$line'"
        }
        if {$phase eq "p1"} {
            dict set loads $ota [dict create feedback $feedback input $input load $load fixed_pf $fixed_pf]
        }
    }
    set out {}
    set index 0
    foreach cell $sections {
        incr index
        foreach ota {1 2} {
            if {![dict exists $loads $cell.ota$ota]} { fail "$path has no p1 row for $cell.ota$ota" }
            lappend out s${index}_ota$ota [dict get $loads $cell.ota$ota]
        }
    }
    return $out
}

# Each capacitor group hangs between its node and vcm through a switch held on at each side, as
# the loop bench places it. Load groups face the OTA output with their bottom plates, as the
# sections do.
proc characterise::ota_deck {header netlist loads} {
    set out [list "Jorvaf characterisation: gain, offset and unity-gain frequency of the plain sections' OTAs"]
    lappend out ".include $header" ".include $netlist" ".option num_threads=1" ""
    lappend out "* SUPPLY, REFERENCE AND BIAS" "vsupply vdd 0 {vdd}" "vcm cm 0 {vdd/2}" "xbias vdd 0 vbp bias" ""
    dict for {name group} $loads {
        dict with group {}
        lappend out "* $name in p1: feedback $feedback, input $input, load $load units, fixed $fixed_pf pF"
        lappend out "v$name inp_$name cm dc 0 ac 0"
        lappend out "x$name inp_$name sum_$name out_$name vbp vdd 0 ota"
        lappend out "r$name out_$name sum_$name 10g"
        lappend out {*}[unit_bank f_$name sum_$name out_$name $feedback]
        if {$input > 0} {
            lappend out "xsia_$name sum_$name itop_$name vdd 0 vdd 0 tgate"
            lappend out {*}[unit_bank i_$name itop_$name ibottom_$name $input]
            lappend out "xsib_$name ibottom_$name cm vdd 0 vdd 0 tgate"
        }
        if {$load > 0} {
            lappend out "xsla_$name out_$name lbottom_$name vdd 0 vdd 0 tgate"
            lappend out {*}[unit_bank l_$name ltop_$name lbottom_$name $load]
            lappend out "xslb_$name ltop_$name cm vdd 0 vdd 0 tgate"
        }
        if {$fixed_pf > 0} {
            lappend out "cfixed_$name out_$name cm ${fixed_pf}p"
        }
        lappend out ""
    }

    # The 10 Gohm closes each OTA as a follower at DC, so the operating point puts every output
    # at vcm plus its own offset, where an integrator's summing node settles. Each instance is
    # driven alone in its own AC run.
    lappend out ".control" "op"
    foreach name [dict keys $loads] {
        lappend out "let ${name}_offset = v(out_$name) - v(inp_$name)" "print ${name}_offset"
    }
    foreach name [dict keys $loads] {
        lappend out "alter v$name acmag=1"
        lappend out "ac dec 20 10m 1g"
        lappend out "let gain = v(out_$name) / (v(inp_$name) - v(sum_$name))"
        lappend out "let gain_db = db(gain)"
        lappend out "let ${name}_gain = mag(gain\[0\])" "print ${name}_gain"
        lappend out "meas ac unity_$name when gain_db=0 fall=1"
        lappend out "let ${name}_ugf = unity_$name" "print ${name}_ugf"
        lappend out "alter v$name acmag=0"
    }
    lappend out ".endc" ".end"
    return "[join $out \n]\n"
}

proc characterise::otas {dir header netlist} {
    set loads [p1_loads]
    set expected {}
    foreach name [dict keys $loads] {
        lappend expected ${name}_gain ${name}_offset ${name}_ugf
    }
    echoed [ngspice $dir otas [ota_deck $header $netlist $loads]] [file join $dir otas.log] $expected
}

# CORE

# Park and Miller's minimal standard generator, so the sequence is the same in every Tcl
proc characterise::levels {seed count amplitude} {
    if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        fail "sequence seed '$seed' is out of range"
    }
    set state $seed
    set out {}
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {($state * 16807) % 2147483647}]
        lappend out [expr {$amplitude * (2.0 * $state / 2147483647.0 - 1.0)}]
    }
    return $out
}

# The extracted core as benches/section.sp runs it, driven through an OTA follower by a new
# level early in every p1. One sample a cycle is kept, at the end of p1.
proc characterise::core_deck {header netlist vcm levels data} {
    variable root
    variable core_rise
    variable core_delay
    set count [llength $levels]
    set out [list "Jorvaf characterisation: extracted core under pseudo-random input levels"]
    lappend out ".include $header" ".include $netlist" ".include [file join $root spice test_comparator.spice]"
    lappend out ".option num_threads=1" ""
    lappend out ".param fs=56k period={1/fs}"
    lappend out ".param tfirst={period/2 - 100n} tlast={tfirst + [expr {$count - 1}]*period}" ""
    lappend out "* SUPPLIES" "vdd vdd 0 {vdd}" "vbench vddb 0 {vdd}" ""
    lappend out "* CLOCK AND BIAS"
    lappend out "vclks clks 0 pulse({vdd} 0 0 2n 2n {period/2 - 2n} {period})"
    lappend out "xclkinv clks 0 0 vddb vddb clk sky130_fd_sc_hd__inv_1"
    lappend out "xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clock_gen"
    lappend out "xbias vdd 0 vbp bias" "vvcm vcms 0 {vdd/2}" "rvcm vcms vcm 1k" ""

    lappend out "* SOURCE"
    set points [list 0 [format %.6f [expr {$vcm + [lindex $levels 0]}]]]
    set period [expr {1.0 / 56e3}]
    for {set n 1} {$n < $count} {incr n} {
        set edge [expr {$n * $period + $core_delay}]
        lappend points [format %.9e $edge] [format %.6f [expr {$vcm + [lindex $levels [expr {$n - 1}]]}]]
        lappend points [format %.9e [expr {$edge + $core_rise}]] [format %.6f [expr {$vcm + [lindex $levels $n]}]]
    }
    set pwl "vsig sig 0 pwl("
    foreach {time level} $points {
        append pwl "\n+ $time $level"
    }
    lappend out "$pwl)"
    lappend out "xsource sig vin vin vbp vdd 0 ota" "cw_vin vin 0 30f" ""

    lappend out "* LOAD"
    lappend out "cload vout 0 2p" "cw_vout vout 0 50f"
    lappend out "vth vths 0 {vdd/2 + 0.315}" "rth vths vth 1k"
    lappend out "xtest vout vth p2 0 0 decision vdd 0 test_comparator" "cdec decision 0 5f" ""
    lappend out "* SAMPLE MARKS"
    lappend out "vmark mark 0 pulse(0 1 {tfirst} 1n 1n 1n {period})" "rmark mark 0 1k" ""
    lappend out "* SECTION"
    lappend out "xdut vin vout vcm p1 p1b p1d p1db p2 p2b p2d p2db vbp vdd 0 biquad_ppf"
    lappend out ".ic v(xdut.x1)={vdd/2} v(xdut.v1)={vdd/2} v(xdut.x2)={vdd/2} v(vout)={vdd/2} v(vin)={vdd/2}" ""
    lappend out ".save v(vin) v(xdut.v1) v(vout) v(p2d)"
    lappend out ".tran {period} {tlast} {tfirst}" ""
    lappend out ".control" "run"
    lappend out "meas tran p2d_fall when v(p2d)=$vcm fall=2" "print p2d_fall"
    lappend out "linearize v(vin) v(xdut.v1) v(vout)"
    lappend out "set wr_singlescale" "set wr_vecnames" "wrdata $data v(vin) v(xdut.v1) v(vout)"
    lappend out ".endc" ".end"
    return "[join $out \n]\n"
}

# Magic names its wiring capacitors Cw, so a core with them is the extracted one
proc characterise::core_source {netlist} {
    if {![file readable $netlist]} { fail "cannot read '$netlist'" }
    set fd [open $netlist]
    set text [read $fd]
    close $fd
    if {![regexp -line -indices {^\.subckt biquad_ppf\s} $text start]} {
        fail "$netlist holds no biquad_ppf"
    }
    set body [string range $text [lindex $start 0] end]
    set body [string range $body 0 [string first "\n.ends" $body]]
    expr {[regexp -line {^Cw[0-9]+\s} $body] ? "extracted" : "schematic"}
}

# Samples about vcm, one a cycle, as three lists {x v1 v2}
proc characterise::core_samples {path vcm count} {
    set table [measure::read_table $path]
    set columns [dict get $table names]
    if {[llength $columns] != 4} { fail "$path: expected time and three columns, found '$columns'" }
    lassign $columns - in v1 out
    set samples {}
    foreach column [list $in $v1 $out] {
        set values [measure::column $table $column]
        if {[llength $values] != $count} {
            fail "$path: [llength $values] samples of $column, expected $count"
        }
        lappend samples [lmap value $values { expr {$value - $vcm} }]
    }
    return $samples
}

# Least squares by modified Gram-Schmidt, orthogonalised twice for accuracy. Returns the
# coefficients and the rms residual.
proc characterise::least_squares {rows targets} {
    set count [llength $rows]
    set width [llength [lindex $rows 0]]
    if {$count != [llength $targets] || $count <= $width} {
        fail "least squares with $count rows of $width regressors and [llength $targets] targets"
    }
    foreach row $rows {
        if {[llength $row] != $width} { fail "least squares: rows of unequal length" }
    }
    set columns {}
    for {set j 0} {$j < $width} {incr j} {
        lappend columns [lmap row $rows { lindex $row $j }]
    }
    set q {}
    set r [lrepeat $width [lrepeat $width 0.0]]
    for {set j 0} {$j < $width} {incr j} {
        set v [lindex $columns $j]
        set norm [expr {sqrt([dot $v $v])}]
        if {$norm == 0} { fail "least squares: regressor $j is zero" }
        for {set pass 0} {$pass < 2} {incr pass} {
            for {set i 0} {$i < $j} {incr i} {
                set qi [lindex $q $i]
                set projection [dot $qi $v]
                lset r $i $j [expr {[lindex $r $i $j] + $projection}]
                set v [lmap a $v b $qi { expr {$a - $projection * $b} }]
            }
        }
        set length [expr {sqrt([dot $v $v])}]
        if {$length <= 1e-9 * $norm} { fail "least squares: regressor $j depends on the others" }
        lset r $j $j $length
        lappend q [lmap a $v { expr {$a / $length} }]
    }
    set projected [lmap qi $q { dot $qi $targets }]
    set coefficients [lrepeat $width 0.0]
    for {set j [expr {$width - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $projected $j]
        for {set k [expr {$j + 1}]} {$k < $width} {incr k} {
            set sum [expr {$sum - [lindex $r $j $k] * [lindex $coefficients $k]}]
        }
        lset coefficients $j [expr {$sum / [lindex $r $j $j]}]
    }
    set square 0.0
    foreach row $rows target $targets {
        set residual [expr {$target - [dot $row $coefficients]}]
        set square [expr {$square + $residual * $residual}]
    }
    list $coefficients [expr {sqrt($square / $count)}]
}

proc characterise::dot {a b} {
    set sum 0.0
    foreach x $a y $b { set sum [expr {$sum + $x * $y}] }
    return $sum
}

proc characterise::rms {values} {
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    expr {sqrt($sum / [llength $values])}
}

# Both equations of the core from samples {x v1 v2}, fitted from cycle skip on:
#   V1[n] = hold V1[n-1] + out V2[n] + in X[n] + bias
#   V2[n] = hold V2[n-1] + v1 V1[n-1] + step (X[n] - X[n-1]) + bias
proc characterise::fit_core {samples skip} {
    lassign $samples x v1 v2
    set count [llength $x]
    if {$skip < 1 || $count - $skip < 20} { fail "core fit: $count samples less $skip skipped are too few" }
    set rows1 {}
    set rows2 {}
    set targets1 {}
    set targets2 {}
    for {set n $skip} {$n < $count} {incr n} {
        set m [expr {$n - 1}]
        lappend rows1 [list [lindex $v1 $m] [lindex $v2 $n] [lindex $x $n] 1.0]
        lappend targets1 [lindex $v1 $n]
        lappend rows2 [list [lindex $v2 $m] [lindex $v1 $m] [expr {[lindex $x $n] - [lindex $x $m]}] 1.0]
        lappend targets2 [lindex $v2 $n]
    }
    lassign [least_squares $rows1 $targets1] first residual1
    lassign [least_squares $rows2 $targets2] second residual2
    set fit [dict create]
    foreach name {s4_v1_hold s4_v1_out s4_v1_in s4_v1_bias} value $first { dict set fit $name $value }
    foreach name {s4_out_hold s4_out_v1 s4_out_step s4_out_bias} value $second { dict set fit $name $value }
    dict create coefficients $fit residual_v1 $residual1 residual_out $residual2 \
        rms_v1 [rms $targets1] rms_out [rms $targets2]
}

# Pole radius and angle of the loop that the two equations close
proc characterise::core_pole {coefficients} {
    dict with coefficients {}
    set product [expr {$s4_v1_hold * $s4_out_hold}]
    if {$product <= 0} { fail "core fit: hold product $product gives no pole radius" }
    set radius [expr {sqrt($product)}]
    set cosine [expr {($s4_v1_hold + $s4_out_hold + $s4_v1_out * $s4_out_v1) / (2.0 * $radius)}]
    if {abs($cosine) >= 1.0} { fail "core fit: the poles are real (cos = $cosine)" }
    list $radius [expr {acos($cosine)}]
}

# Coefficients of the core from the capacitor table and the synthesis's OTA gain
proc characterise::ideal_core {} {
    variable root
    set spec [synth::read_spec [file join $root design jorvaf.spec]]
    set ginv [expr {pow(10.0, -[dict get $spec ota_gain_db] / 20.0)}]
    set caps {}
    foreach section [synth::read_captable [file join $root design captable.csv]] {
        if {[dict get $section cell] eq "biquad_ppf"} { set caps [dict get $section caps] }
    }
    if {$caps eq ""} { fail "design/captable.csv has no biquad_ppf" }

    # the design's core carries the charge loss that the synthesis counts
    set keep [expr {1.0 - [dict get $spec core_charge_loss]}]
    set synth::core_loss [dict get $spec core_charge_loss]
    set coef [synth::section_coefficients $caps $ginv]
    set synth::core_loss 0.0
    dict with coef {}
    set C [expr {[synth::cap $caps C] * $keep}]
    set K1 [expr {[synth::cap $caps K1] * $keep}]
    set ideal [dict create s4_v1_hold [expr {$beta1 / $alpha1}] s4_v1_out [expr {-$C / $alpha1}] \
        s4_v1_in [expr {-$K1 / $alpha1}] s4_out_hold [expr {$beta2 / $alpha2}] \
        s4_out_v1 [expr {$A / $alpha2}] s4_out_step [expr {-$K2 / $alpha2}]]
    dict create coefficients $ideal pole [synth::denominator_poles $den]
}

# A fit that strays this far from the design is a broken run, not a property of the core
proc characterise::check_core {fit ideal} {
    variable residual_limit
    variable radius_limit
    variable angle_limit
    variable coefficient_limit
    variable bias_limit
    set coefficients [dict get $fit coefficients]
    foreach equation {v1 out} {
        set ratio [expr {[dict get $fit residual_$equation] / [dict get $fit rms_$equation]}]
        if {$ratio > $residual_limit} {
            fail [format "core fit: rms residual of the %s equation is %.2f%% of its signal, above %.2f%%" \
                $equation [expr {100 * $ratio}] [expr {100 * $residual_limit}]]
        }
    }
    dict for {name value} [dict get $ideal coefficients] {
        set fitted [dict get $coefficients $name]
        if {abs($fitted - $value) > $coefficient_limit * abs($value)} {
            fail [format "core fit: %s is %.6g against %.6g from the capacitor table" $name $fitted $value]
        }
    }
    foreach name {s4_v1_bias s4_out_bias} {
        if {abs([dict get $coefficients $name]) > $bias_limit} {
            fail [format "core fit: %s is %.4g V" $name [dict get $coefficients $name]]
        }
    }
    lassign [core_pole $coefficients] radius angle
    lassign [dict get $ideal pole] ideal_radius ideal_angle
    if {abs($radius - $ideal_radius) > $radius_limit} {
        fail [format "core fit: pole radius %.6f against %.6f from the capacitor table" $radius $ideal_radius]
    }
    if {abs($angle - $ideal_angle) > $angle_limit * $ideal_angle} {
        fail [format "core fit: pole angle %.6f rad against %.6f from the capacitor table" $angle $ideal_angle]
    }
    list $radius $angle
}

proc characterise::core {dir header netlist vdd} {
    variable core_delay
    variable core_seed
    variable core_cycles
    variable core_skip
    variable core_amplitude
    set vcm [expr {$vdd / 2.0}]
    set data [file join $dir core.data]
    file delete $data
    set levels [levels $core_seed $core_cycles $core_amplitude]
    set log [ngspice $dir core [core_deck $header $netlist $vcm $levels $data]]
    set p2d_fall [dict get [echoed $log [file join $dir core.log] p2d_fall] p2d_fall]
    set p2d_delay [expr {fmod($p2d_fall, 1.0 / 56e3)}]
    if {$p2d_delay <= 0 || $p2d_delay >= $core_delay} {
        fail [format "p2d opens %.0f ns after the clk edge, not before the input moves at %.0f ns" \
            [expr {1e9 * $p2d_delay}] [expr {1e9 * $core_delay}]]
    }
    set fit [fit_core [core_samples $data $vcm $core_cycles] $core_skip]
    set ideal [ideal_core]
    lassign [check_core $fit $ideal] radius angle
    dict set fit pole [list $radius $angle]
    dict set fit ideal $ideal
    dict set fit source [core_source $netlist]
    return $fit
}

# COMPARATOR

# benches/comparator.sp made into a deck as signoff makes it: its own lines after the header and
# the cells, and its trip points as benches/comparator.tcl prints them
proc characterise::comparator {dir header netlist} {
    variable root
    set path [file join $root benches comparator.sp]
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set out [list [lindex $lines 0] ".include $header" ".include $netlist" {*}[lrange $lines 1 end]]
    file delete [file join $dir comparator.data]
    ngspice $dir comparator [join $out \n]
    set script [file join $root benches comparator.tcl]
    if {[catch {exec [info nameofexecutable] $script $dir 2>@1} output]} {
        fail "benches/comparator.tcl failed on $dir: $output"
    }
    set trips [lmap {- value} [regexp -all -line -inline {^trip_mv = (\S+)$} $output] { set value }]
    if {[llength $trips] != 2 || ![is_number [lindex $trips 0]] || ![is_number [lindex $trips 1]]} {
        fail "benches/comparator.tcl printed '$output', not a rising and a falling trip point"
    }
    set trip [expr {([lindex $trips 0] + [lindex $trips 1]) / 2000.0}]
    if {abs($trip) > 0.025} { fail "the comparator trips $trip V from vth, outside the bench's ramp" }
    return $trip
}

# NOISE

# benches/noise.tcl run unchanged in its own folder with the same environment; returns its figures
proc characterise::noise {dir} {
    variable root
    set folder [file join $dir noise]
    file mkdir $folder
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    try {
        set status [catch {exec [info nameofexecutable] [file join $root benches noise.tcl] 2>@1} output]
    } finally {
        if {$saved eq ""} { unset ::env(SIGNOFF_DIR) } else { set ::env(SIGNOFF_DIR) $saved }
    }
    set fd [open [file join $folder noise.out] w]
    puts $fd $output
    close $fd
    if {$status} { fail "benches/noise.tcl failed: $output" }
    set figures [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    if {![dict exists $figures noise_uvrms] || ![is_number [dict get $figures noise_uvrms]]} {
        fail "benches/noise.tcl printed no noise_uvrms"
    }
    return $figures
}

# RANGES

# Every unit of the plain sections' banks, at any corner and sample, lies between the kit's cap
# low and cap high values, and the units of one run agree within 3%
proc characterise::check_banks {values} {
    set per_unit {}
    dict for {index built} [built_banks] {
        foreach {bank units} $built {
            set value [dict get $values s${index}_$bank]
            set unit [expr {$value / $units}]
            if {$unit < 40e-15 || $unit > 70e-15} {
                fail [format "s%d_%s is %.4g F for %d units, %.2f fF a unit" $index $bank $value $units [expr {1e15 * $unit}]]
            }
            lappend per_unit $unit
        }
        foreach bank {e cs} {
            if {![dict exists $built $bank] && [dict get $values s${index}_$bank] != 0.0} {
                fail "s${index}_$bank is [dict get $values s${index}_$bank] F for a bank that is not built"
            }
        }
    }
    set sorted [lsort -real $per_unit]
    set median [lindex $sorted [expr {[llength $sorted] / 2}]]
    if {[lindex $sorted end] > 1.03 * $median || [lindex $sorted 0] < 0.97 * $median} {
        fail [format "bank units spread from %.2f to %.2f fF" [expr {1e15 * [lindex $sorted 0]}] [expr {1e15 * [lindex $sorted end]}]]
    }
}

# The gain at the operating point swings with mismatch (7.9e3 to 8.7e5 over two samples at tt),
# so only a gain too low for an integrator fails. The offsets stay under 8 mV there.
proc characterise::check_otas {values} {
    foreach index {1 2 3} {
        foreach ota {1 2} {
            set name s${index}_ota$ota
            set gain [dict get $values ${name}_gain]
            set offset [dict get $values ${name}_offset]
            set ugf [dict get $values ${name}_ugf]
            if {$gain < 1e3 || $gain > 1e9} { fail "${name}_gain is $gain V/V" }
            if {abs($offset) > 0.02} { fail "${name}_offset is $offset V" }
            if {$ugf < 1e5 || $ugf > 1e9} { fail "${name}_ugf is $ugf Hz" }
        }
    }
}

# MAIN

proc characterise::run {dir} {
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set temp [environment SIGNOFF_TEMP]
    set seed [environment SIGNOFF_SEED 0]
    if {![is_number $vdd] || $vdd < 1.5 || $vdd > 2.1} { fail "SIGNOFF_VDD '$vdd' is no supply of this design" }
    if {![is_number $temp]} { fail "SIGNOFF_TEMP '$temp' is not a number" }
    if {![string is integer -strict $seed] || $seed < 0} { fail "SIGNOFF_SEED '$seed' is not a seed" }
    foreach path [list $header $netlist] {
        if {![file readable $path]} { fail "cannot read '$path'" }
    }
    file mkdir $dir
    set dir [file normalize $dir]
    spiceinit $dir

    set params [dict create vdd $vdd vcm [expr {$vdd / 2.0}] seed $seed]
    set times [dict create]

    set start [clock milliseconds]
    set values [banks $dir $header]
    check_banks $values
    set params [dict merge $params $values]
    dict set times banks [expr {([clock milliseconds] - $start) / 1000.0}]

    set start [clock milliseconds]
    set values [otas $dir $header $netlist]
    check_otas $values
    set params [dict merge $params $values]
    dict set times otas [expr {([clock milliseconds] - $start) / 1000.0}]

    set start [clock milliseconds]
    set fit [core $dir $header $netlist $vdd]
    set params [dict merge $params [dict get $fit coefficients]]
    dict set times core [expr {([clock milliseconds] - $start) / 1000.0}]

    set start [clock milliseconds]
    dict set params comparator_trip [comparator $dir $header $netlist]
    dict set times comparator [expr {([clock milliseconds] - $start) / 1000.0}]
    set path [file join $dir model.params]
    write_params $path $params
    set params [read_params $path]
    dict create params $params fit $fit times $times path $path
}

# Lines for a run log: the core's source, fit and poles against the design, and each part's time
proc characterise::summary {result} {
    set fit [dict get $result fit]
    lassign [dict get $fit pole] radius angle
    lassign [dict get $fit ideal pole] ideal_radius ideal_angle
    set lines [list "characterise: core from the [dict get $fit source] netlist"]
    lappend lines [format "characterise: core fit residual %.3f mV (v1) and %.3f mV (out), signal %.1f mV and %.1f mV rms" \
        [expr {1e3 * [dict get $fit residual_v1]}] [expr {1e3 * [dict get $fit residual_out]}] \
        [expr {1e3 * [dict get $fit rms_v1]}] [expr {1e3 * [dict get $fit rms_out]}]]
    lappend lines [format "characterise: core pole radius %.6f (design %.6f), angle %.6f rad (design %.6f)" \
        $radius $ideal_radius $angle $ideal_angle]
    dict for {name value} [dict get $fit ideal coefficients] {
        lappend lines [format "characterise: %-12s fitted %.6g, design %.6g" $name [dict get $fit coefficients $name] $value]
    }
    dict for {part seconds} [dict get $result times] {
        lappend lines [format "characterise: %s took %.1f s" $part $seconds]
    }
    return $lines
}
