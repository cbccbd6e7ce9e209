set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# load reads a cell from disk when it is there, so every run starts from an empty folder
foreach stale [glob -nocomplain *.mag *.gds] {
    file delete $stale
}
units microns

# SHAPES
# Every coordinate is in um and is snapped to the 5 nm grid.
proc grid {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc paint_rect {layer x0 y0 x1 y1} {
    box [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        paint_rect $layer [expr {$x0 - $half}] $y0 [expr {$x1 + $half}] $y1
    } else {
        paint_rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y1 + $half}]
    }
}

# metal pads first, cut last: half widths in x and y
set via_stack {
    via1 {{metal1 0.13 0.16} {metal2 0.16 0.13} {m2contact 0.13 0.13}}
    via2 {{metal2 0.185 0.14} {metal3 0.25 0.25} {m3contact 0.14 0.14}}
    via3 {{metal3 0.25 0.25} {metal4 0.165 0.165} {via3 0.16 0.16}}
}

proc via {kind x y} {
    foreach shape [dict get $::via_stack $kind] {
        lassign $shape layer half_x half_y
        paint_rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
            [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

proc vias {kinds x y} {
    foreach kind $kinds {
        via $kind $x $y
    }
}

proc pin {net layer x y} {
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $net center $layer
}

# NETLISTS
proc read_subckt {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set inside 0
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {[string tolower [lindex $words 0]] eq ".ends"} break
        if {![string match -nocase x* [lindex $words 0]]} continue
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        if {$model eq ""} {
            set model [lindex [lsearch -all -inline -not -glob $words *=*] end]
        }
        set position [lsearch $words $model]
        set device [dict create model $model nets [lrange $words 1 [expr {$position - 1}]]]
        foreach key {W L nf} {
            if {[regexp -nocase "\\m$key=(\[0-9.eE+-\]+)" $line -> value]} {
                dict set device $key $value
            }
        }
        dict set devices [string range [lindex $words 0] 1 end] $device
    }
    if {!$inside} {
        error "$path holds no subcircuit $name"
    }
    return [list $ports $devices]
}

proc unique {args} {
    set result {}
    foreach net [concat {*}$args] {
        if {$net ni $result} { lappend result $net }
    }
    return $result
}

proc read_counts {path cell} {
    set handle [open $path]
    set counts {}
    foreach line [split [read $handle] \n] {
        set fields [split $line ,]
        if {[lindex $fields 1] eq $cell} {
            dict set counts [lindex $fields 3] [lindex $fields 4]
        }
    }
    close $handle
    if {[dict size $counts] == 0} {
        error "$path holds no capacitors of $cell"
    }
    return $counts
}

# DEVICES
proc edit {cell} {
    set ::current $cell
    load $cell -silent
}

# Each definition is made once by gencell in a scratch cell. Instances are placed by getcell,
# which puts the FIXED_BBOX lower left corner on the box.
proc definition {generator args} {
    global definitions
    set key [list $generator {*}$args]
    if {![info exists definitions($key)]} {
        load scratch -silent
        box 0um 0um 0um 0um
        magic::gencell sky130::$generator g[array size definitions] {*}$args
        set definitions($key) [instance list celldef g[array size definitions]]
        load $::current -silent
    }
    return $definitions($key)
}

# Returns the origin and the size of the FIXED_BBOX
proc place_cell {name generator x y args} {
    set cell [definition $generator {*}$args]
    lassign [cellname property $cell FIXED_BBOX] fx0 fy0 fx1 fy1
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell
    identify $name
    select clear
    return [list [expr {$x - $fx0}] [expr {$y - $fy0}] [expr {$fx1 - $fx0}] [expr {$fy1 - $fy0}]]
}

# A capacitor or resistor is placed by its drawn bounds, returned as {x0 y0 x1 y1}
proc place_bounds {name generator x y args} {
    set cell [definition $generator {*}$args]
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell
    identify $name
    move to [grid $x] [grid $y]
    set bounds [box values]
    select clear
    return $bounds
}

# MOS devices get their gate contacts on top, the body tie on the left and nothing below
proc place_mos {name model w l nf x y} {
    return [place_cell $name $model $x $y w $w l $l nf $nf m 1 topc 1 botc 0 viagl 100]
}

# Track pitch and clearances of the device rows, in um
set track_pitch 0.7
set track_width 0.3
set row_clearance 0.4
set nwell_gap 1.5
set segment_gap 0.6

# A row holds segments, each {model finger_width length fingers drain gate source body}.
# Source, drain and body columns drop to tracks under the row, gates rise to tracks over it.
# Tracks run on metal2 from x0 to x1 and are returned as {net y}.
proc draw_row {prefix segments x0 y0 x1 {start 0.5}} {
    set bottom_nets {}
    set top_nets {}
    foreach segment $segments {
        lassign $segment model w l nf drain gate source body
        foreach net [list $source $body $drain] {
            if {$net ni $bottom_nets} { lappend bottom_nets $net }
        }
        if {$gate ni $top_nets} { lappend top_nets $gate }
    }
    set lower_tracks {}
    set upper_tracks {}
    set y [expr {$y0 + $::track_width / 2.0}]
    foreach net $bottom_nets {
        dict set lower_tracks $net $y
        set y [expr {$y + $::track_pitch}]
    }
    set base [expr {$y - $::track_pitch + $::track_width / 2.0 + $::row_clearance}]

    # devices
    set x [expr {max($x0, 0) + $start}]
    set previous ""
    set previous_body ""
    set top $base
    set nwells {}
    set gates {}
    set index 0
    foreach segment $segments {
        lassign $segment model w l nf drain gate source body
        set kind [string range $model 14 17]
        if {$previous ne "" && $previous ne [list $kind $body]} {
            set x [expr {$x + $::nwell_gap}]
        }
        if {$previous ne ""} {
            set x [expr {$x + $::segment_gap}]
        }
        set previous [list $kind $body]
        lassign [place_mos $prefix$index $model $w $l $nf $x $base] ox oy width height
        incr index
        set left $x
        set x [expr {$x + $width}]
        set top [expr {max($top, $base + $height)}]
        if {$kind eq "pfet"} {
            if {[dict exists $nwells $body] && $previous_body ne $body} {
                error "pfets on $body are not adjacent in row $prefix"
            }
            dict lappend nwells $body [list $left $base $x [expr {$base + $height}]]
        }
        set previous_body $body

        # source and drain columns alternate, the body tie is on the left edge
        set pitch [expr {$l + 0.29}]
        for {set column 0} {$column <= $nf} {incr column} {
            set cx [expr {$ox + ($column - $nf / 2.0) * $pitch}]
            set net [expr {$column % 2 ? $drain : $source}]
            wire metal1 0.23 $cx $oy $cx [dict get $lower_tracks $net]
            via via1 $cx [dict get $lower_tracks $net]
        }
        wire metal1 0.23 $left $oy $left [dict get $lower_tracks $body]
        via via1 $left [dict get $lower_tracks $body]

        # gate fingers joined over the device
        # the bar matches the generator's gate pads, which sit higher on a pfet
        set gate_y [expr {$oy + $w / 2.0 + ($kind eq "pfet" ? 0.14 : 0.12)}]
        set first [expr {$ox - ($nf - 1) / 2.0 * $pitch}]
        set last [expr {$ox + ($nf - 1) / 2.0 * $pitch}]
        wire metal1 0.23 [expr {$first - 0.1}] $gate_y [expr {$last + 0.1}] $gate_y
        lappend gates [list $ox $gate_y $gate]
    }
    # one well for each body net of the row's pfets
    dict for {body boxes} $nwells {
        set left [tcl::mathfunc::min {*}[lmap nwell $boxes {lindex $nwell 0}]]
        set bottom [tcl::mathfunc::min {*}[lmap nwell $boxes {lindex $nwell 1}]]
        set right [tcl::mathfunc::max {*}[lmap nwell $boxes {lindex $nwell 2}]]
        set upper [tcl::mathfunc::max {*}[lmap nwell $boxes {lindex $nwell 3}]]
        paint_rect nwell [expr {$left - 0.265}] [expr {$bottom - 0.265}] [expr {$right + 0.265}] [expr {$upper + 0.265}]
    }

    # gate tracks
    set y [expr {$top + $::row_clearance + $::track_width / 2.0}]
    foreach net $top_nets {
        dict set upper_tracks $net $y
        set y [expr {$y + $::track_pitch}]
    }
    foreach gate $gates {
        lassign $gate gx gy net
        wire metal1 0.23 $gx $gy $gx [dict get $upper_tracks $net]
        via via1 $gx [dict get $upper_tracks $net]
    }
    set x1 [expr {max($x1, $x + 0.5)}]
    set result {}
    foreach {net ty} [concat $lower_tracks $upper_tracks] {
        wire metal2 $::track_width $x0 $ty $x1 $ty
        lappend result [list $net $ty]
    }
    return [list $result $x1 [expr {$y - $::track_pitch + $::track_width / 2.0}]]
}

# A placement pattern names each device once for every segment that it is split into.
# Fingers wider than max_finger are split further, so every segment has the same fingers.
proc segments {devices pattern {max_finger 10.0}} {
    set result {}
    foreach name $pattern {
        set device [dict get $devices $name]
        set split [llength [lsearch -all $pattern $name]]
        set nf [expr {[dict exists $device nf] ? [dict get $device nf] : 1}]
        set total [dict get $device W]
        set fingers [expr {max($nf, int(ceil($total / $max_finger)))}]
        set fingers [expr {int(ceil(double($fingers) / $split)) * $split}]
        lassign [dict get $device nets] drain gate source body
        lappend result [list [dict get $device model] [expr {$total / $fingers}] [dict get $device L] \
            [expr {$fingers / $split}] $drain $gate $source $body]
    }
    return $result
}

# Rows are stacked upwards from y = 0. Every net gets a metal3 riser left of x = 0, in the
# order given, and its tracks end on it.
set riser_pitch 0.9
proc draw_block {rows risers} {
    set left [expr {-$::riser_pitch * [llength $risers]}]
    set y 0
    set index 0
    set right 0
    set first {}
    foreach row $rows {
        lassign [draw_row r$index $row $left $y 0] tracks x1 top
        incr index
        set right [expr {max($right, $x1)}]
        foreach track $tracks {
            lassign $track net ty
            if {![dict exists $first $net]} {
                dict set first $net [list $ty $x1]
            }
            set position [lsearch $risers $net]
            if {$position < 0} {
                error "no riser for net $net"
            }
            via via2 [expr {$left + $position * $::riser_pitch}] $ty
        }
        set y [expr {$top + 1.0}]
    }
    return [list $y $right $first]
}

proc riser_x {risers net} {
    return [expr {-$::riser_pitch * ([llength $risers] - [lsearch $risers $net])}]
}

# TRANSMISSION GATE
lassign [read_subckt $root/build/cells/tgate.spice tgate] tgate_ports tgate_devices
edit biquad_ppf
edit tgate
lassign [draw_row m [segments $tgate_devices [dict keys $tgate_devices]] 0 0 0] tgate_tracks tgate_width tgate_height
foreach track $tgate_tracks {
    lassign $track net ty
    pin $net metal2 [expr {$tgate_width - 0.3}] $ty
}
save tgate

# OTA
lassign [read_subckt $root/build/cells/ota.spice ota] ota_ports ota_devices
# The mirror is interleaved inside M6, with the step-path copies M8 and M10 at the ends.
set ota_rows {
    {M8 M6 M3 M4 M4 M3 M6 M10}
    {M1 M2 M2 M1}
    {M7 M9 M11 M7 M13 M12}
    {M5}
}
edit ota
set rows {}
set inner_nets {}
foreach pattern $ota_rows {
    set row [segments $ota_devices $pattern]
    lappend rows $row
    foreach segment $row {
        lappend inner_nets {*}[lrange $segment 4 7]
    }
}
# supplies between the input and output risers keep the Miller coupling off the integrators
set ota_risers [unique {inn vss out vdd} $ota_ports $inner_nets]
lassign [draw_block $rows $ota_risers] ota_top ota_right ota_tracks

# RESISTORS AND MILLER CAPACITOR
# Right of the rows stand the degeneration legs, each drawn as two halves joined at the top,
# then the nulling resistor and the Miller capacitor. The resistors start above the first
# row's lower tracks, so that the tracks carried on to them pass under their contacts.
set first_row_nets {}
foreach segment [lindex $rows 0] {
    lassign $segment model w l nf drain gate source body
    set first_row_nets [unique $first_row_nets [list $source $body $drain]]
}
set resistor_y [expr {[llength $first_row_nets] * $::track_pitch + 0.5}]

proc place_resistor {name device x} {
    lassign [place_bounds $name sky130_fd_pr__res_high_po_0p35 $x $::resistor_y \
        w [dict get $device W] l [dict get $device L] m 1 nx 1] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {$y0 + 1.7}] [expr {$y1 - 1.7}] $x1]
}

# a resistor end to its net's track, which is carried on under the resistor
proc end_to_track {net x y} {
    lassign [dict get $::ota_tracks $net] ty tx1
    wire metal2 $::track_width $tx1 $ty $x $ty
    via via2 $x $ty
    wire metal3 0.5 $x $ty $x $y
    vias {via2 via1} $x $y
}

set legs {}
dict for {name device} $ota_devices {
    if {$name eq "R1" || ![string match *res_high_po* [dict get $device model]]} continue
    dict lappend legs [lindex [dict get $device nets] 0] $name
}
set x [expr {$ota_right + 1.5}]
dict for {joint halves} $legs {
    if {[llength $halves] != 2} {
        error "degeneration leg $joint has [llength $halves] halves"
    }
    set tops {}
    foreach name $halves {
        set device [dict get $ota_devices $name]
        lassign [place_resistor [string tolower $name] $device $x] rx bottom top x
        end_to_track [lindex [dict get $device nets] 1] $rx $bottom
        lappend tops $rx $top
        set x [expr {$x + 1.5}]
    }
    lassign $tops left top right
    wire metal1 0.4 $left $top $right $top
}

set resistor [dict get $ota_devices R1]
lassign [dict get $resistor nets] resistor_top resistor_bottom
lassign [place_resistor rz $resistor [expr {$x + 0.5}]] rx resistor_low resistor_high rx1
end_to_track $resistor_bottom $rx $resistor_low

set miller {}
dict for {name device} $ota_devices {
    if {[string match *cap_mim* [dict get $device model]]} {
        lappend miller $device
    }
}
lassign [dict get [lindex $miller 0] nets] miller_top miller_bottom
lassign [place_bounds cc sky130_fd_pr__cap_mim_m3_1 [expr {$rx1 + 4.0}] 0 \
    w [dict get [lindex $miller 0] W] l [dict get [lindex $miller 0] L] nx 1 ny [llength $miller]] \
    cx0 cy0 cx1 cy1

# bottom plate through a metal3 tab on the left edge
lassign [dict get $ota_tracks $miller_bottom] ty tx1
wire metal2 $::track_width $tx1 $ty [expr {$cx0 - 1.4}] $ty
wire metal3 0.5 [expr {$cx0 - 1.6}] $ty [expr {$cx0 + 0.2}] $ty
via via2 [expr {$cx0 - 1.4}] $ty

# top plate through the generator's metal4 stub on the top edge, kept 1.34 um clear of capm
set stub_x [expr {($cx0 + $cx1) / 2.0 - 0.73}]
set top_y [expr {max($resistor_high, $cy1 + 1.5)}]
wire metal4 0.52 $stub_x [expr {$cy1 - 0.2}] $stub_x $top_y
vias {via3 via2} $stub_x $top_y
wire metal2 $::track_width $rx $top_y $stub_x $top_y
via via2 $rx $top_y
wire metal3 0.5 $rx $top_y $rx $resistor_high
vias {via2 via1} $rx $resistor_high

set ota_height [expr {$top_y + 1.0}]
foreach net $ota_risers {
    set x [riser_x $ota_risers $net]
    wire metal3 0.3 $x 0 $x $ota_height
    if {$net in $ota_ports} {
        pin $net metal3 $x [expr {$ota_height - 0.3}]
    }
}
save ota
select top cell
set ota_bounds [box values]
set ota_free [list [expr {$ota_top + 1.0}] [expr {$top_y - 1.0}]]
edit tgate
select top cell
set tgate_bounds [box values]

# CORE NETLIST
lassign [read_subckt $root/spice/biquad_ppf.spice biquad_ppf] core_ports core_parts
set counts [read_counts $root/design/captable.csv biquad_ppf]
set switch_sets {}
foreach kind {sw_iu sw_nd} {
    dict set switch_sets $kind [read_subckt $root/spice/switches.spice $kind]
}

# capacitors, top plate first as in the netlist
set plates {}
dict for {name part} $core_parts {
    set model [dict get $part model]
    if {[string match biquad_ppf_* $model]} {
        dict set plates [string range $model 11 end] [dict get $part nets]
        lassign [read_subckt $root/spice/banks.spice $model] bank_ports bank_units
        set unit [lindex [dict values $bank_units] 0]
    }
}
dict for {capacitor count} $counts {
    if {![dict exists $plates $capacitor]} {
        error "capacitor $capacitor of the table is not in the core netlist"
    }
}
set top_nets [unique [lmap pair [dict values $plates] {lindex $pair 0}]]
set bottom_nets [unique [lmap pair [dict values $plates] {lindex $pair 1}]]

# every transmission gate with its own nets; those on a top plate go left
set left_gates {}
set right_gates {}
dict for {name part} $core_parts {
    set kind [dict get $part model]
    if {![dict exists $switch_sets $kind]} continue
    lassign [dict get $switch_sets $kind] ports gates
    set map [concat {*}[lmap port $ports net [dict get $part nets] {list $port $net}]]
    dict for {gate gate_part} $gates {
        set nets [lmap port [dict get $gate_part nets] {dict get $map $port}]
        if {[lindex $nets 0] in $top_nets || [lindex $nets 1] in $top_nets} {
            lappend left_gates $nets
        } else {
            lappend right_gates $nets
        }
    }
}

# OTAs as maps from their ports to core nets
set otas {}
dict for {name part} $core_parts {
    if {[dict get $part model] eq "ota"} {
        lappend otas [concat {*}[lmap port $ota_ports net [dict get $part nets] {list $port $net}]]
    }
}

# COMMON CENTROID PLACEMENT
# The active units fill an odd square about one centre and every capacitor is placed in
# point-symmetric pairs. One odd capacitor takes the centre. The others, and the spare
# units, go in pairs of mirrored triples (k,0) (-k,k) (0,-k), whose centroid is the centre.
set total 0
dict for {capacitor count} $counts {
    incr total $count
}
set side 1
while {$side * $side < $total} {
    incr side 2
}
set half [expr {($side - 1) / 2}]
set remaining $counts
dict set remaining spare [expr {$side * $side - $total}]
set odd [lsort -command {apply {{a b} {
    upvar remaining remaining
    expr {[dict get $remaining $b] - [dict get $remaining $a]}
}}} [lmap {name count} $remaining {if {$count % 2} {set name} else continue}]]
set placement {}
dict set placement 0,0 [lindex $odd 0]
dict incr remaining [lindex $odd 0] -1
set k $half
foreach {first second} [lrange $odd 1 end] {
    foreach {u v} [list $k 0 [expr {-$k}] $k 0 [expr {-$k}]] {
        dict set placement $u,$v $first
        dict set placement [expr {-$u}],[expr {-$v}] $second
    }
    dict incr remaining $first -3
    dict incr remaining $second -3
    incr k -1
}

# the remaining pairs, nearest the centre first; spares take the outermost
set slots {}
for {set v 0} {$v <= $half} {incr v} {
    for {set u [expr {-$half}]} {$u <= $half} {incr u} {
        if {($v == 0 && $u <= 0) || [dict exists $placement $u,$v]} continue
        lappend slots [list [expr {$u * $u + $v * $v}] [expr {atan2($v, $u)}] $u $v]
    }
}
set slots [lsort -real -index 1 $slots]
set slots [lsort -integer -index 0 $slots]
set spare_pairs [expr {[dict get $remaining spare] / 2}]
dict unset remaining spare
set active_pairs [expr {[llength $slots] - $spare_pairs}]
set assigned {}
set pairs {}
dict for {name count} $remaining {
    dict set assigned $name 0
    dict set pairs $name [expr {$count / 2}]
}
set total_pairs [expr {max(1, $active_pairs)}]
set index 0
foreach slot $slots {
    lassign $slot radius angle u v
    set best spare
    if {[incr index] <= $active_pairs} {
        set best_deficit -1e9
        dict for {name count} $pairs {
            if {[dict get $assigned $name] >= $count} continue
            set deficit [expr {double($count) * $index / $total_pairs - [dict get $assigned $name]}]
            if {$deficit > $best_deficit} {
                set best $name
                set best_deficit $deficit
            }
        }
        dict incr assigned $best
    }
    dict set placement $u,$v $best
    dict set placement [expr {-$u}],[expr {-$v}] $best
}

# CAPACITOR ARRAY
# Rows alternate between normal units and units turned by 180 degrees, so the channel between
# two rows holds either top plate tracks (T, even channels) or bottom plate tracks (B), never
# both. Every channel has the same height, so the unit grid stays regular. A ring of dummy
# units surrounds the active square, and dummies and spares are tied to vss.
edit biquad_ppf
set columns [expr {$side + 2}]
set rows [expr {$side + 2}]
set unit_cell [definition sky130_fd_pr__cap_mim_m3_1 w [dict get $unit W] l [dict get $unit L] nx 1 ny 1]
lassign [cellname property $unit_cell FIXED_BBOX] fx0 fy0 fx1 fy1
set shift [expr {-($fx0 + $fx1) / 2.0}]  ;# capm centre to unit origin
set strip [expr {-$fx0 - 0.26}]          ;# bottom plate via column from the unit origin
set column_pitch 9.0
set top_tracks [concat vss $top_nets vss]  ;# vss shields the top plate tracks from the bottom plates on both sides
set bottom_tracks [concat vss $bottom_nets]
set channel_start [expr {[dict get $unit L] / 2.0 + 1.34 + 0.25}]
set channel_pitch 0.8
set row_pitch [expr {2 * $channel_start + \
    (max([llength $top_tracks], [llength $bottom_tracks]) - 1) * $channel_pitch}]

proc track_y {channel net} {
    global row_pitch channel_start channel_pitch top_tracks bottom_tracks
    set nets [expr {$channel % 2 ? $bottom_tracks : $top_tracks}]
    return [expr {$channel * $row_pitch + $channel_start + [lsearch $nets $net] * $channel_pitch}]
}

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    set turned [expr {$row % 2}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $column_pitch}]
        set key [expr {$column - $half - 1}],[expr {$row - $half - 1}]
        set nets {vss vss}
        if {[dict exists $placement $key] && [dict get $placement $key] ne "spare"} {
            set nets [dict get $plates [dict get $placement $key]]
        }
        lassign $nets top bottom
        set origin [expr {$turned ? $x - $shift : $x + $shift}]
        box [grid [expr {$origin + $fx0}]] [grid [expr {$y + $fy0}]] [grid [expr {$origin + $fx0}]] [grid [expr {$y + $fy0}]]
        getcell $unit_cell
        identify c${column}_$row
        if {$turned} {
            sideways
            upsidedown
        }
        select clear

        # top plate drop into the T channel, bottom plate drop into the B channel
        set sign [expr {$turned ? -1 : 1}]
        set channel [expr {$turned ? $row - 1 : $row}]
        set drop_x [expr {$x - $sign * 1.5}]
        set ty [track_y $channel $top]
        wire metal4 0.4 $drop_x [expr {$y + $sign * 2.0}] $drop_x $ty
        via via3 $drop_x $ty
        set channel [expr {$turned ? $row : $row - 1}]
        set drop_x [expr {$x + $sign * ($shift + $strip)}]
        set ty [track_y $channel $bottom]
        wire metal4 0.48 $drop_x [expr {$y - $sign * 2.0}] $drop_x $ty
        via via3 $drop_x $ty
    }
}
set array_left [expr {-$column_pitch / 2.0}]
set array_right [expr {($columns - 0.5) * $column_pitch}]

# SPINES
# Nearest the array are the nets of its channel tracks, then the quiet nets, and the clocks
# last, away from the top plates
set left_spines [unique vss $top_nets vcm vdd [concat {*}[lmap map $otas {dict values $map}]] [concat {*}$left_gates]]
set right_spines [unique vss $bottom_nets vcm vdd [concat {*}$right_gates]]
set spine_pitch 0.8
proc spine_x {side net} {
    global left_spines right_spines array_left array_right spine_pitch
    if {$side eq "left"} {
        return [expr {$array_left - 1.0 - [lsearch $left_spines $net] * $spine_pitch}]
    }
    return [expr {$array_right + 1.0 + [lsearch $right_spines $net] * $spine_pitch}]
}

# channel tracks on metal3: T tracks end on the left spines, B tracks on the right
for {set channel -1} {$channel < $rows} {incr channel} {
    set nets [expr {$channel % 2 ? $bottom_tracks : $top_tracks}]
    if {$channel < 0 || $channel == $rows - 1} {
        set nets vss
    }
    set track -1
    foreach net $nets {
        set ty [expr {$channel * $row_pitch + $channel_start + [incr track] * $channel_pitch}]
        if {$channel % 2} {
            set x0 [expr {$array_left + 0.3}]
            set x1 [spine_x right $net]
        } else {
            set x0 [spine_x left $net]
            set x1 [expr {$array_right - 0.3}]
        }
        wire metal3 0.3 [expr {$x0 - 0.25}] $ty [expr {$x1 + 0.25}] $ty
        via via3 [expr {$channel % 2 ? $x1 : $x0}] $ty
    }
}

# SWITCH BANKS
# One transmission gate in each unit row, so its metal2 tracks reach the spines where the
# spine zone has no channel tracks
set array_bottom [expr {-$row_pitch + $channel_start - 1.0}]
set array_top [expr {($rows - 1) * $row_pitch + $channel_start + 1.0}]
lassign $tgate_bounds gx0 gy0 gx1 gy1
set track_ys [lmap track $tgate_tracks {lindex $track 1}]
set track_low [tcl::mathfunc::min {*}$track_ys]
set track_high [tcl::mathfunc::max {*}$track_ys]
if {$track_high - $track_low > 2 * ($channel_start - 0.8)} {
    error "the transmission gate is taller than a unit row"
}
foreach side {left right} gates [list $left_gates $right_gates] {
    set first [expr {($rows - [llength $gates]) / 2}]
    if {$first < 0} {
        error "more transmission gates on the $side than unit rows"
    }
    set spine_edge [spine_x $side [lindex [set ${side}_spines] end]]
    set x [expr {$side eq "left" ? $spine_edge - 1.5 - ($gx1 - $gx0) : $spine_edge + 1.5}]
    set index 0
    foreach gate $gates {
        set y [expr {($first + $index) * $row_pitch - ($track_low + $track_high) / 2.0 + $gy0}]
        box [grid $x] [grid $y] [grid $x] [grid $y]
        getcell tgate
        identify x${side}$index
        if {$side eq "right"} {
            sideways
        }
        select clear
        set map [concat {*}[lmap port $tgate_ports net $gate {list $port $net}]]
        foreach track $tgate_tracks {
            lassign $track port ty
            set net [dict get $map $port]
            set ty [expr {$y + $ty - $gy0}]
            set end [expr {$side eq "left" ? $x + $gx1 - $gx0 : $x}]
            set spine [spine_x $side $net]
            wire metal2 0.3 $end $ty $spine $ty
            vias {via2 via3} $spine $ty
        }
        incr index
    }
}

# BANDS OVER THE ARRAY
# Nets on both sides are joined by metal2 bands above the top channel
set band [expr {$array_top + 1.0}]
foreach net $left_spines {
    if {$net ni $right_spines} continue
    set x0 [spine_x left $net]
    set x1 [spine_x right $net]
    wire metal2 0.3 $x0 $band $x1 $band
    vias {via2 via3} $x0 $band
    vias {via2 via3} $x1 $band
    set band [expr {$band + $channel_pitch}]
}
set right_top $band

# OTAS
# One above and one below the array, mirrored about its axis with their rows towards it.
# Their risers face the left spines and reach them by metal2 stubs over the nulling
# resistor and Miller capacitor, where the OTA has no metal2.
lassign $ota_bounds ox0 oy0 ox1 oy1
set ota_height [expr {$oy1 - $oy0}]
set index 0
foreach map $otas {
    set lower [expr {$index == 1}]
    set y [expr {$lower ? $array_bottom - 2.0 - $ota_height : $band + 2.0}]
    set x $array_left
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell ota
    identify xota[expr {$index + 1}]
    if {$lower} {
        upsidedown
    }
    select clear
    set free [lmap value $ota_free {expr {$lower ? $y + $oy1 - $value : $y + $value - $oy0}}]
    set slot [expr {[tcl::mathfunc::min {*}$free] + 0.5}]
    foreach port [lmap net $ota_risers {if {$net in $ota_ports} {set net} else continue}] {
        set riser [expr {$x + [riser_x $ota_risers $port] - $ox0}]
        set spine [spine_x left [dict get $map $port]]
        wire metal2 0.3 $riser $slot $spine $slot
        via via2 $riser $slot
        vias {via2 via3} $spine $slot
        set slot [expr {$slot + $channel_pitch}]
    }
    if {$slot > [tcl::mathfunc::max {*}$free]} {
        error "no room for the stubs of an OTA"
    }
    if {$lower} {
        set left_bottom $y
    } else {
        set left_top [expr {$y + $ota_height}]
    }
    incr index
}

foreach side {left right} y0 [list $left_bottom $array_bottom] y1 [list $left_top $right_top] {
    foreach net [set ${side}_spines] {
        set x [spine_x $side $net]
        wire metal4 0.3 $x $y0 $x $y1
    }
}
# PORTS
set index 0
foreach net $core_ports {
    set side [expr {$net in $left_spines ? "left" : "right"}]
    set x [spine_x $side $net]
    pin $net metal4 $x [expr {($side eq "left" ? $left_top : $right_top) - 0.3}]
    port make [incr index]
}

# integrator nodes
# Benches set these nets by .ic, and a layout that fails LVS keeps only labelled names.
foreach map $otas {
    foreach net [list [dict get $map inn] [dict get $map out]] {
        if {$net in $core_ports} continue
        pin $net metal4 [spine_x left $net] [expr {$left_bottom + 0.3}]
    }
}

save biquad_ppf
writeall force
gds write biquad_ppf
quit -noprompt
