# rodscope core layout

# Device sizes as total width, length and fingers (um)
set signal_nmos {96 0.15 12}
set signal_pmos {40 0.35 5}
set cal_nmos {12 0.15 1}
set cal_pmos {8 0.35 1}
set input_switch {128 0.15 16}
set input_dummy {64 0.15 8}
set plate_switch {16 0.15 2}
set hold_nmos {10 0.15 2}
set hold_pmos {10 0.35 2}

# Sampling capacitor unit side and active array, ringed by dummies
set cap_side 5
set cap_columns 4
set cap_rows 2

# Follower sizes, the mirror reference being one source unit
set source_width 24
set source_length 1
set source_units 16
set follower_width 6
set follower_length 0.5
set follower_units 16

set out_dir build/layout
file mkdir $out_dir

# Geometry helpers in um on the 5 nm grid
proc grid {value} { expr {round($value * 200.0) / 200.0} }
proc um {value} { format %.3fum [grid $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {level x y {width 0} {height 0}} {
    set least [dict get {1 0.26 2 0.28 3 0.32} $level]
    set half_width [expr {max($width, $least) / 2.0}]
    set half_height [expr {max($height, $least) / 2.0}]
    box values [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]] \
        [um [expr {$x + $half_width}]] [um [expr {$y + $half_height}]]
    sky130::via${level}_draw
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Draw a met3 riser with a via2 at every listed height: narrow with one
# cut, tall with two cuts up the riser, or wide with two by two cuts
proc riser {x size args} {
    lassign [dict get {narrow {0.4 0.28 0.28} tall {0.4 0.28 0.68} wide {0.8 0.68 0.68}} $size] width cut_x cut_y
    foreach y $args { via 2 $x $y $cut_x $cut_y }
    set low [tcl::mathfunc::min {*}$args]
    set high [tcl::mathfunc::max {*}$args]
    set reach [expr {$cut_y / 2.0 + 0.025}]
    rect m3 [expr {$x - $width / 2.0}] [expr {$low - $reach}] [expr {$x + $width / 2.0}] [expr {$high + $reach}]
}

proc track {layer y x1 x2 {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Place a generated MOS with its guard ring's lower centreline at level,
# or its centre there when anchor is centre. The generator's well box
# reaches 0.265 um past the ring's centreline.
proc mos {type size x level {anchor bottom} args} {
    lassign $size total length fingers
    set width [expr {double($total) / $fingers}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $width l $length nf $fingers {*}$args]
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent 0um 0um]
    select cell $instance
    set half_x [expr {[magic::i2u [box width]] / 2.0 - 0.265}]
    set half_y [expr {[magic::i2u [box height]] / 2.0 - 0.265}]
    set x [grid [expr {$x + $half_x + 0.265}]]
    set y [grid [expr {$anchor eq "centre" ? $level : $level + $half_y}]]
    if {$x != 0} { move e [um $x] }
    if {$y != 0} { move n [um $y] }
    select clear

    # Derive finger pitch and poly contact offset as the generator does
    set effective [expr {$fingers > 1 ? max($length, 0.185) : $length}]
    set pitch [expr {2 * [grid [expr {$effective / 2.0 + 0.145}]]}]
    set pad [expr {$width / 2.0 + ([string index $type 0] eq "p" ? 0.32 : 0.275)}]
    set interleaved [expr {$fingers > 1 && $length < 0.26}]
    return [dict create x $x y $y w $width nf $fingers pitch $pitch pad $pad \
        half_x $half_x half_y $half_y interleaved $interleaved \
        left [expr {$x - $half_x - 0.265}] right [expr {$x + $half_x + 0.265}]]
}

proc column_x {device k} {
    dict with device { return [grid [expr {$x + ($k - $nf / 2.0) * $pitch}]] }
}
proc finger_x {device i} {
    dict with device { return [grid [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]] }
}

# Draw a source or drain bar on met2 above (upper) or below (lower) the centre
proc bar_y {device side} {
    dict with device {
        set height [expr {min(1.0, $w / 2.0 - 0.55)}]
        set middle [expr {0.45 + $height / 2.0}]
        return [grid [expr {$side eq "upper" ? $y + $middle : $y - $middle}]]
    }
}
proc sd_bar {device side columns {x1 ""} {x2 ""}} {
    dict with device {
        set height [expr {min(1.0, $w / 2.0 - 0.55)}]
        if {$x1 eq ""} { set x1 [expr {$x - $half_x - 0.2}] }
        if {$x2 eq ""} { set x2 [expr {$x + $half_x + 0.2}] }
    }
    set middle [bar_y $device $side]
    track m2 $middle $x1 $x2 [expr {$height / 2.0}]
    foreach k $columns { via 1 [column_x $device $k] $middle 0.26 [expr {$height - 0.1}] }
    return $middle
}

# Draw a gate bar on met2 over the top or bottom poly contacts
proc gate_y {device side} {
    dict with device { return [grid [expr {$side eq "top" ? $y + $pad : $y - $pad}]] }
}
proc gate_bar {device side fingers {x1 ""} {x2 ""}} {
    dict with device {
        if {$x1 eq ""} { set x1 [expr {$x - $half_x - 0.2}] }
        if {$x2 eq ""} { set x2 [expr {$x + $half_x + 0.2}] }
    }
    set middle [gate_y $device $side]
    track m2 $middle $x1 $x2 0.19
    foreach i $fingers { via 1 [finger_x $device $i] $middle }
    return $middle
}

proc range {from to {step 1}} {
    set values {}
    for {set i $from} {$i <= $to} {incr i $step} { lappend values $i }
    return $values
}

# Tie a guard ring's lower side to a met2 rail through a met1 apron
proc tie_down {device rail} {
    dict with device {
        set x1 [expr {$x - $half_x + 0.3}]
        set x2 [expr {$x + $half_x - 0.3}]
        set ring [expr {$y - $half_y}]
    }
    rect m1 $x1 [expr {$rail - 0.25}] $x2 $ring
    set count [expr {max(1, int(($x2 - $x1 - 0.2) / 0.6))}]
    set step [expr {($x2 - $x1) / ($count + 1)}]
    for {set i 1} {$i <= $count} {incr i} { via 1 [expr {$x1 + $i * $step}] $rail }
}

# Wire one device with its bars and risers, each riser given as
# {net x-offset bar...} and carried on to the net's track if it has one.
# Nets listed in wide get wide risers, the other sampling loop nets tall
# ones, and clocks run down to the pin row.
proc wire {device lower upper gates risers {wide {}}} {
    global track clocks clock_row clock_pins
    set bars {}
    if {$lower ne ""} { dict set bars lower [sd_bar $device lower $lower] }
    if {$upper ne ""} { dict set bars upper [sd_bar $device upper $upper] }
    if {[dict get $device interleaved]} {
        set even {}
        set odd {}
        foreach i [range 0 [expr {[dict get $device nf] - 1}]] {
            if {$i % 2} { lappend odd $i } else { lappend even $i }
        }
        dict set bars bottom [gate_bar $device bottom $even]
        dict set bars top [gate_bar $device top $odd]
    } else {
        dict set bars top [gate_bar $device top $gates]
        gate_bar $device bottom $gates
    }
    set tops {}
    foreach entry $risers {
        set net [lindex $entry 0]
        set x [grid [expr {[dict get $device x] + [lindex $entry 1]}]]
        set size [expr {$net in $wide ? "wide" : $net in {a x y vss} ? "tall" : "narrow"}]
        set heights {}
        foreach bar [lrange $entry 2 end] { lappend heights [dict get $bars $bar] }
        if {[info exists track($net)]} { lappend heights $track($net) }
        if {[llength $heights] > 1 || $net in $clocks} { riser $x $size {*}$heights }
        if {$net in $clocks} {
            set low [tcl::mathfunc::min {*}$heights]
            rect m3 [expr {$x - 0.2}] $clock_row [expr {$x + 0.2}] $low
            dict set clock_pins $net $x
        }
        lappend tops $net $x [tcl::mathfunc::max {*}$heights]
    }
    return $tops
}

proc fingers {device} { range 0 [expr {[dict get $device nf] - 1}] }
proc evens {device} { range 0 [dict get $device nf] 2 }
proc odds {device} { range 1 [dict get $device nf] 2 }

# Ring a box with a vss substrate tap and tie its lower side down to the rail
proc ptap_ring {x1 y1 x2 y2 rail} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
    set count [expr {max(1, int(($x2 - $x1 - 1.0) / 2.0))}]
    set step [expr {($x2 - $x1) / ($count + 1)}]
    for {set i 1} {$i <= $count} {incr i} {
        set x [grid [expr {$x1 + $i * $step}]]
        box values [um [expr {$x - 0.085}]] [um [expr {$y1 - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y1 + 0.085}]]
        sky130::mcon_draw
        rect m1 [expr {$x - 0.2}] [expr {$rail - 0.25}] [expr {$x + 0.2}] [expr {$y1 + 0.145}]
        via 1 $x $rail
    }
}

# Draw sampler_core
puts "drawing sampler_core"
load sampler_core -silent
box values 0 0 0 0
set clocks {phi1 phi1_b phi1e phi2 phi2_b}
set clock_pins {}

# Place the switch row, nmos first and then the pmos on their own rail
set gap 1.4
set cursor 0
foreach {name type size extra} {
    signal_n nfet_01v8_lvt signal_nmos {viagb 100}
    cal_n nfet_01v8_lvt cal_nmos {viagb 100}
    switch nfet_01v8_lvt input_switch {viagb 100}
    dummy nfet_01v8_lvt input_dummy {viagb 100}
    hold_n nfet_01v8_lvt hold_nmos {viagb 100}
    hold_p pfet_01v8_lvt hold_pmos {viagb 100}
    cal_p pfet_01v8_lvt cal_pmos {viagb 100}
    signal_p pfet_01v8_lvt signal_pmos {viagb 100}
} {
    set dev($name) [mos $type [set $size] $cursor 0 bottom {*}$extra]
    set cursor [expr {[dict get $dev($name) right] + $gap}]
}
set row_end [expr {$cursor - $gap}]

# Tie the rings to the rails under the row, clock pins below them
set vss_rail -0.6
set vdd_rail -1.7
set clock_row -2.8
foreach name {signal_n cal_n switch dummy hold_n} { tie_down $dev($name) $vss_rail }
foreach name {hold_p cal_p signal_p} { tie_down $dev($name) $vdd_rail }

# Stack the channel tracks above the row, the wide x strap lowest and a
# vss shield between it and a
set top 0
foreach name [array names dev] {
    set top [expr {max($top, [dict get $dev($name) y] + [dict get $dev($name) half_y])}]
}
set level [expr {$top + 1.0}]
foreach {net half} {x 0.6 shield 0.2 a 0.4 vin 0.4 vcal 0.2 cal_sel 0.2 cal_sel_b 0.2 vhold 0.2} {
    set height [grid [expr {$level + $half}]]
    if {$net eq "shield"} { set shield_y $height } else { set track($net) $height }
    set track_half($net) $half
    set level [expr {$level + 2 * $half + 0.4}]
}

# Wire the switch row, with two wide risers a side on the mux and M1
set risers {
    signal_n {{cal_sel_b 0 bottom top} {vin -2.4 lower} {vin -1.2 lower} {a 1.2 upper} {a 2.4 upper}}
    cal_n {{vcal -0.7 lower} {cal_sel 0 top} {a 0.7 upper}}
    switch {{a -3.2 lower} {a -1.6 lower} {phi1 0 bottom top} {x 1.6 upper} {x 3.2 upper}}
    dummy {{phi1_b -1 bottom top} {x 1 lower upper}}
    hold_n {{vhold -0.7 lower} {phi2 0 bottom top} {x 0.7 upper}}
    hold_p {{vhold -0.75 lower} {phi2_b 0 top} {x 0.75 upper}}
    cal_p {{vcal -0.7 lower} {cal_sel_b 0 top} {a 0.7 upper}}
    signal_p {{vin -1.5 lower} {cal_sel 0 top} {a 1.5 upper}}
}
set taps {}
foreach {name list} $risers {
    set device $dev($name)
    set wide [expr {$name in {signal_n switch dummy signal_p} ? {a x vin} : {}}]
    lappend taps {*}[wire $device [evens $device] [odds $device] [fingers $device] $list $wide]
}

# Collect riser ends per net
foreach {net x height} $taps { lappend ends($net) $x $height }

# Size the capacitor array east of the row, its middle row gap on the x strap
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_side l $cap_side]
set ring_columns [expr {$cap_columns + 2}]
set ring_rows [expr {$cap_rows + 2}]

# The generator centres a unit's met3 plate on its origin, puts the capm
# 0.73 um west of centre and runs the bottom plate contact strip down
# the east side.
set plate_x [expr {$cap_side / 2.0 + 0.93}]
set plate_y [expr {$cap_side / 2.0 + 0.2}]
set cap_shift -0.73
set top_x1 [expr {$cap_shift - $cap_side / 2.0 + 0.195}]
set top_x2 [expr {$cap_shift + $cap_side / 2.0 - 0.195}]
set top_half [expr {$cap_side / 2.0 - 0.195}]
set strip_x2 [expr {$plate_x - 0.02}]
set pitch_x [grid [expr {2 * $plate_x + 1.2}]]
set pitch_y [grid [expr {2 * $plate_y + 1.2}]]
set array_left [grid [expr {$row_end + 3.5}]]
set array_bottom [grid [expr {$track(x) - $ring_rows / 2.0 * $pitch_y + 0.6}]]

for {set column 0} {$column < $ring_columns} {incr column} {
    for {set row 0} {$row < $ring_rows} {incr row} {
        set ox [grid [expr {$array_left + $plate_x + $column * $pitch_x}]]
        set oy [grid [expr {$array_bottom + $plate_y + $row * $pitch_y}]]
        box values 0 0 0 0
        getcell $unit_cell child 0 0 parent [um $ox] [um $oy]
        set active [expr {$column > 0 && $column <= $cap_columns && $row > 0 && $row <= $cap_rows}]
        set origin($column,$row) [list $ox $oy]
        if {!$active} {
            # Short the dummy's plates together on met4
            rect m4 [expr {$ox + $top_x1}] [expr {$oy - $top_half}] \
                [expr {$ox + $strip_x2}] [expr {$oy + $top_half}]
        }
    }
}
proc ox {column} { global origin; lindex $origin($column,0) 0 }
proc oy {row} { global origin; lindex $origin(0,$row) 1 }

# Join the bottom plates, one met3 plane under the active units and one ring
# under the dummies
set core_x1 [expr {[ox 1] - $plate_x}]
set core_x2 [expr {[ox $cap_columns] + $plate_x}]
set core_y1 [expr {[oy 1] - $plate_y}]
set core_y2 [expr {[oy $cap_rows] + $plate_y}]
rect m3 $core_x1 $core_y1 $core_x2 $core_y2
set last_column [expr {$ring_columns - 1}]
set last_row [expr {$ring_rows - 1}]
foreach row [list 0 $last_row] {
    rect m3 [expr {[ox 0] - $plate_x}] [expr {[oy $row] - $plate_y}] \
        [expr {[ox $last_column] + $plate_x}] [expr {[oy $row] + $plate_y}]
}
foreach column [list 0 $last_column] {
    rect m3 [expr {[ox $column] - $plate_x}] [expr {[oy 0] - $plate_y}] \
        [expr {[ox $column] + $plate_x}] [expr {[oy $last_row] + $plate_y}]
}

# Tie the dummy ring to the vss rail between the bottom dummies
for {set column 0} {$column < $last_column} {incr column} {
    set gap_x [expr {([ox $column] + [ox [expr {$column + 1}]]) / 2.0}]
    rect m3 [expr {$gap_x - 0.2}] [expr {$vss_rail - 0.365}] [expr {$gap_x + 0.2}] [oy 0]
    via 2 $gap_x $vss_rail 0.28 0.68
}

# Drop the x strap into the bottom plate plane between the rows of the first
# active column. The strap stops there, since the thick plane spreads x
# with less added capacitance than a strap under the whole array.
set middle $track(x)
via 2 [expr {[ox 1] + $cap_shift}] $middle [expr {$cap_side - 1.0}] 0.68

# Join the top plates of each active column on met4
for {set column 1} {$column <= $cap_columns} {incr column} {
    rect m4 [expr {[ox $column] + $top_x1}] [expr {[oy 1] + $top_half - 0.3}] \
        [expr {[ox $column] + $top_x2}] [expr {[oy $cap_rows] - $top_half + 0.3}]
}

# Place the plate switch against the east dummies, its drain bar level with the strap
set dummy_east [expr {[ox $last_column] + $plate_x}]
lassign $plate_switch plate_total plate_length plate_fingers
set drain_offset [bar_y [dict create y 0 w [expr {$plate_total / $plate_fingers}]] upper]
set dev(plate) [mos nfet_01v8 $plate_switch [expr {$dummy_east + 2.0}] [expr {$middle - $drain_offset}] centre viagb 100]
set plate_x0 [dict get $dev(plate) x]
set plate_east [expr {$plate_x0 + [dict get $dev(plate) half_x]}]

# Run M2's source bar west into the dummy ring, the vss pin on it
set plate_vss [sd_bar $dev(plate) lower [evens $dev(plate)] [expr {$dummy_east - 2.2}] [expr {$plate_east + 0.2}]]
via 2 [expr {$dummy_east - 0.55}] $plate_vss 0.68 0.68

# Take M2's drain east of the gate riser and up to y through stacked arrays
set plate_drain [sd_bar $dev(plate) upper [odds $dev(plate)] [expr {$plate_x0 - [dict get $dev(plate) half_x] - 0.2}] [expr {$plate_east + 1.6}]]
set y_stack [grid [expr {$plate_east + 0.9}]]
via 2 $y_stack $plate_drain 0.68 0.68
via 3 $y_stack $plate_drain 0.72 0.72
wire $dev(plate) {} {} {} {{phi1e 0 bottom top}}
tie_down $dev(plate) $vss_rail

# Place the follower east of M2 with its gate bar level with the strap,
# and the mirror row beyond it in its own well
set well_gap 2.4
set follower_size [list [expr {$follower_width * $follower_units}] $follower_length $follower_units]
set follower_pad [expr {$follower_width / 2.0 + 0.32}]
set follower_centre [grid [expr {$middle - $follower_pad}]]
set follower [mos pfet_01v8_lvt $follower_size [expr {$plate_east + 3.2}] $follower_centre centre \
    viagl 100 viagr 100]
set mirror_fingers [expr {2 * $source_units + 4}]
set mirror_size [list [expr {$source_width / 2.0 * $mirror_fingers}] $source_length $mirror_fingers]
set mirror [mos pfet_01v8_lvt $mirror_size [expr {[dict get $follower right] + $well_gap}] $follower_centre centre \
    viagl 100 viagr 100]

# Run y on met4 along the row gap, narrow between the plate contact
# strips and wider from the east dummies over M2 to the follower gate
set strip_clear [expr {$dummy_east + 0.45}]
track m4 $middle [expr {[ox 1] + $top_x1}] [expr {$strip_clear + 0.5}] 0.3
rect m4 $strip_clear [expr {$middle - 0.55}] [expr {[dict get $follower right] - 0.3}] [expr {$middle + 0.55}]

# Ring both wells with a vss substrate tap
foreach device [list $follower $mirror] {
    set reach [expr {[dict get $device half_y] + 0.265 + 0.55}]
    ptap_ring [expr {[dict get $device left] - 0.55}] [expr {[dict get $device y] - $reach}] \
        [expr {[dict get $device right] + 0.55}] [expr {[dict get $device y] + $reach}] $vss_rail
}
set cell_east [expr {[dict get $mirror right] + 2.0}]

# Wire the follower with vss on even columns, ybuf on odd columns and the well ring
set follower_columns [range 0 $follower_units]
set even {}
set odd {}
foreach k $follower_columns { if {$k % 2} { lappend odd $k } else { lappend even $k } }
set fw_west [expr {[dict get $follower x] - [dict get $follower half_x]}]
set fw_east [expr {[dict get $follower x] + [dict get $follower half_x]}]
set vss_y [sd_bar $follower upper $even [expr {[column_x $follower 0] - 0.3}] \
    [expr {[column_x $follower $follower_units] + 0.3}]]
set out_y [sd_bar $follower lower $odd [expr {$fw_west - 0.2}] [expr {$fw_east + 0.2}]]
via 1 $fw_west $out_y
via 1 $fw_east $out_y
set y_y [gate_bar $follower top [range 0 [expr {$follower_units - 1}]]]

# Drop y onto the gate bar and take the follower's drains down to the vss rail
foreach offset {-4 0 4} {
    set x [grid [expr {[dict get $follower x] + $offset}]]
    via 2 $x $y_y 0.68 0.28
    via 3 $x $middle 0.72 0.72
    rect m3 [expr {$x - 0.4}] [expr {min($y_y, $middle) - 0.2}] [expr {$x + 0.4}] [expr {max($y_y, $middle) + 0.2}]
    riser $x wide $vss_y $vss_rail
}

# Sort the mirror columns, two fingers to a unit, with sources and dummy
# ends on vdd, drains on ybuf and the reference's drain on ibias
set reference [expr {$source_units / 2}]
set supply_columns [list 0 $mirror_fingers]
set drain_columns {}
set source_fingers {}
for {set unit 0} {$unit <= $source_units} {incr unit} {
    lappend supply_columns [expr {2 * $unit + 1}] [expr {2 * $unit + 3}]
    if {$unit == $reference} continue
    lappend drain_columns [expr {2 * $unit + 2}]
    lappend source_fingers [expr {2 * $unit + 1}] [expr {2 * $unit + 2}]
}
set supply_columns [lsort -integer -unique $supply_columns]
set reference_column [expr {2 * $reference + 2}]

# Draw the mirror bars, vdd out to both ring sides and down to the rail,
# ybuf back to the follower and out to the east edge
set ring_west [expr {[dict get $mirror x] - [dict get $mirror half_x]}]
set ring_east [expr {[dict get $mirror x] + [dict get $mirror half_x]}]
set vdd_x [grid [expr {[dict get $mirror right] + 1.2}]]
set vdd_y [sd_bar $mirror upper $supply_columns [expr {$ring_west - 0.5}] [expr {$vdd_x + 0.4}]]
via 1 $ring_west $vdd_y
via 1 $ring_east $vdd_y
riser $vdd_x wide $vdd_y $vdd_rail
set ybuf_y [sd_bar $mirror lower $drain_columns [expr {$fw_east - 0.2}] $cell_east]
set gate_x1 [expr {[finger_x $mirror 1] - 0.5}]
set gate_x2 [expr {[finger_x $mirror [expr {$mirror_fingers - 2}]] + 0.5}]
set source_gate_y [gate_bar $mirror top $source_fingers $gate_x1 $gate_x2]

# Tie the dummy gates to vdd
foreach finger [list 0 [expr {$mirror_fingers - 1}]] {
    set x [finger_x $mirror $finger]
    via 1 $x [gate_y $mirror top]
    riser $x narrow [gate_y $mirror top] $vdd_y
}

# Connect the reference as a diode from its lower gate contacts
set x [column_x $mirror $reference_column]
set bias_gate_y [gate_bar $mirror bottom [list [expr {$reference_column - 1}] $reference_column] \
    [expr {$x - [dict get $mirror pitch] - 0.5}] [expr {$x + [dict get $mirror pitch] + 0.5}]]
via 1 $x [dict get $mirror y]
riser $x narrow $bias_gate_y [dict get $mirror y]
set ibias_x $x

# Draw the rails and channel tracks, the shield tied down at both ends
set west -1.4
track m2 $vss_rail [expr {$west + 0.4}] [expr {$vdd_x - 0.6}]
track m2 $vdd_rail [dict get $dev(hold_p) left] [expr {$vdd_x + 0.4}]
foreach net [array names track] {
    set xs {}
    foreach {x height} $ends($net) { lappend xs $x }
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    if {$net eq "x"} { set x2 [expr {[ox 1] + $cap_shift + 2.0}] }
    track m2 $track($net) $west $x2 $track_half($net)
}
track m2 $shield_y $west [expr {$array_left - 1.6}]
riser [expr {$west + 0.8}] tall $shield_y $vss_rail
riser [expr {$array_left - 2.0}] tall $shield_y $vss_rail

# Label the ports, clocks on the south edge and ybuf on the east edge
foreach net {vin vcal cal_sel cal_sel_b vhold} {
    pin $net m2 [expr {$west + 0.2}] $track($net)
}
foreach {net x} $clock_pins {
    pin $net m3 $x [expr {$clock_row + 0.2}]
}
pin y m4 [expr {$y_stack + 1.0}] $middle
pin ybuf m2 [expr {$cell_east - 0.2}] $ybuf_y
pin ibias m3 $ibias_x [expr {($bias_gate_y + [dict get $mirror y]) / 2.0}]
pin source_gate m2 [expr {$gate_x1 + 0.1}] $source_gate_y
pin vdd m2 [expr {[dict get $dev(hold_p) left] + 0.3}] $vdd_rail
pin vss m2 [expr {$dummy_east + 0.4}] $plate_vss

select top cell
puts "sampler_core box [box values]"
gds write $out_dir/sampler_core.gds
puts "layout written to $out_dir"
quit -noprompt
