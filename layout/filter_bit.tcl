# Switched-filter phase bit (bit22p5, bit45, bit90), drawn from the kit's device generators

source [file join [file dirname [file normalize [info script]]] switch_driver.tcl]

namespace eval filter_bit {
    variable cell ""
    variable made {}
    variable mirror 0
    variable middle 0.0

    # Switch rows as in the core's SPDT: at most 50 fingers a row, buses 2.6 um high
    # between rows, each strip tapped once at its end
    variable row_fingers 50
    variable bus_height 2.6

    # The bypass carries the through current in the reference state, so its rows are
    # kept at half that length, which brings the two ports' collectors closer together.
    variable bypass_fingers 25

    # One MIM and switch unit for about 140 shunt fingers, the rule of design/filter_stage.spice
    variable unit_fingers 140

    # cap_cmim at the typical corner: fF/um2 and fF per um of side (perimeter term over four sides)
    variable cap_area 1.5
    variable cap_side 0.16

    # RF bars on TopMetal2, at least this wide
    variable feed_width 10.0

    # Rows of the control strip, from the bottom edge: driver, then the lines, then the rhigh feeds
    variable line_y {vss 11.5 on_b 13.5 on 15.5}
    variable feed_bottom 17.0
    variable feed_length 20.0
}

proc filter_bit::fmt {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint in arm coordinates, so the out arm is the in arm mirrored about the middle
proc filter_bit::rect {layer x1 y1 x2 y2} {
    variable mirror
    variable middle
    if {$mirror} {
        set x1 [expr {2.0 * $middle - $x1}]
        set x2 [expr {2.0 * $middle - $x2}]
    }
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

# Metal from one level to another over a rectangle, cut areas set back for the end caps
proc filter_bit::stack {x1 y1 x2 y2 from to} {
    set insets {1 0.06 2 0.06 3 0.06 4 0.06 5 0.35 6 0.05}
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [dict get $insets $level]
        rect via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

proc filter_bit::label_rect {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# Generated device with its centre at (x, y) in arm coordinates. Equal parameter sets
# share one generated cell, because the generator names its cell after the parameters.
proc filter_bit::place {generator name x y args} {
    variable cell
    variable made
    variable mirror
    variable middle
    set key [list $generator {*}$args]
    box values 0 0 0 0
    if {[dict exists $made $key]} {
        getcell [dict get $made $key]
        identify $name
    } else {
        magic::gencell $generator $name {*}$args
        load $cell
        dict set made $key [instance list celldef $name]
    }
    select cell $name
    lassign [box values] llx lly urx ury
    set centre_x [expr {$mirror ? 2.0 * $middle - $x : $x}]
    move to [fmt [expr {$centre_x - ($urx - $llx) / 2.0}]] [fmt [expr {$y - ($ury - $lly) / 2.0}]]
    if {$mirror} {
        sideways
    }
    select clear
}

proc filter_bit::nmos {name x y width fingers} {
    place sg13g2::sg13_lv_nmos $name $x $y w $width l 0.13 nf $fingers \
        guard 1 viagate 0 conn_gates 1 glc 0 grc 0 full_metal 0 viasrc 0 viadrn 0
}

# Finger straps of one row, even strips one way and odd strips the other, each strip
# tapped by one Via1 at its end (as spdt::comb, for any finger width)
proc filter_bit::comb {x y fingers half even_up} {
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set finger_x [expr {$x - 0.255 * $fingers + 0.51 * $strip}]
        set sign [expr {(($strip % 2 == 0) == $even_up) ? 1 : -1}]
        rect via1 [expr {$finger_x - 0.1}] [expr {$y + $sign * ($half - 0.35)}] \
            [expr {$finger_x + 0.1}] [expr {$y + $sign * ($half - 0.15)}]
        rect metal2 [expr {$finger_x - 0.1}] [expr {$y + $sign * ($half - 0.4)}] \
            [expr {$finger_x + 0.1}] [expr {$y + $sign * ($half + 1.2)}]
    }
}

# Switch rows centred on x and stacked about y, buses between and around them on
# Metal2 to Metal5 (bus b at y + (b - rows / 2) * pitch), and both gate rows of every
# row out to a gate line on the left
proc filter_bit::rows {prefix x y width fingers_list line_x} {
    variable bus_height
    set half [expr {$width / 2.0}]
    set pitch [expr {$width + 4.8}]
    set count [llength $fingers_list]
    set longest [tcl::mathfunc::max {*}$fingers_list]
    set bus_half [expr {0.255 * $longest + 0.2}]

    set row 0
    foreach fingers $fingers_list {
        set row_y [expr {$y + ($row - ($count - 1) / 2.0) * $pitch}]
        nmos ${prefix}_$row $x $row_y $width $fingers
        comb $x $row_y $fingers $half [expr {$row % 2}]
        set row_end [expr {$x - 0.255 * $fingers + 0.05}]
        foreach sign {1 -1} {
            rect metal1 [expr {$line_x - 0.2}] [expr {$row_y + $sign * ($half + 0.14)}] \
                $row_end [expr {$row_y + $sign * ($half + 0.30)}]
        }
        incr row
    }
    for {set bus 0} {$bus <= $count} {incr bus} {
        set bus_y [expr {$y + ($bus - $count / 2.0) * $pitch}]
        stack [expr {$x - $bus_half}] [expr {$bus_y - $bus_height / 2.0}] \
            [expr {$x + $bus_half}] [expr {$bus_y + $bus_height / 2.0}] 2 5
    }
}

# One rhigh feed, w 0.5 um and l 20 um, with Metal1 stubs at both ends; returns the
# stubs' outer edges, top first
proc filter_bit::feed {name x y} {
    variable feed_length
    place sg13g2::rhigh $name $x $y w 0.5 l $feed_length bar 0 vias 0 guard 0
    set inner [expr {$feed_length / 2.0 + 0.2}]
    set outer [expr {$inner + 0.6}]
    rect metal1 [expr {$x - 0.3}] [expr {$y + $inner}] [expr {$x + 0.3}] [expr {$y + $outer}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - $outer}] [expr {$x + 0.3}] [expr {$y - $inner}]
    return [list [expr {$y + $outer}] [expr {$y - $outer}]]
}

# Metal1 drop from a resistor end down to a control line on Metal2
proc filter_bit::drop {x top line} {
    rect metal1 [expr {$x - 0.3}] [expr {$line - 0.4}] [expr {$x + 0.3}] $top
    stack [expr {$x - 0.3}] [expr {$line - 0.4}] [expr {$x + 0.3}] [expr {$line + 0.4}] 1 2
}

# Fingers spread over rows as evenly as they go, the longer rows first
proc filter_bit::spread {fingers rows} {
    set base [expr {$fingers / $rows}]
    set extra [expr {$fingers % $rows}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [expr {$base + ($row < $extra ? 1 : 0)}]
    }
    return $result
}

# Finger count and finger width of a switch of total width (um): the schematic's count of
# 2 um fingers, and the generator's finger width on its 10 nm grid
proc filter_bit::fingers {width} {
    set width [expr {double($width)}]
    set count [expr {max(1, int(floor($width / 2.0 + 0.5)))}]
    set finger [expr {round($width / $count * 100.0) / 100.0}]
    list $count $finger
}

# Side of one MIM unit: the units together keep the arm's capacitance, area and perimeter
# terms both, at the typical corner
proc filter_bit::unit_side {side units} {
    variable cap_area
    variable cap_side
    set total [expr {$cap_area * $side * $side + $cap_side * $side}]
    set each [expr {$total / $units}]
    set unit [expr {(sqrt($cap_side * $cap_side + 4.0 * $cap_area * $each) - $cap_side) / (2.0 * $cap_area)}]
    return [expr {round($unit * 100.0) / 100.0}]
}

# Shunt arm at the in port, in arm coordinates; the out arm is the same drawing mirrored.
# The MIM units stand in a column at the port edge under the port's TopMetal2, each beside
# its own rows of shunt switch. Even buses reach left to the MIMs' bottom plates on Metal5,
# odd buses right to the ground spine, which is the arm's ground pin.
proc filter_bit::arm {arm geometry} {
    variable bus_height
    dict with geometry {}

    # MIM units, Metal5 bottom plates in one column down to the DC feed's stack
    set column_right [expr {$mim_x + $unit / 2.0 + 0.6}]
    rect metal5 $column_left $dc_stack_y $column_right $arm_top
    for {set index 0} {$index < $units} {incr index} {
        set y [lindex $unit_y $index]
        place sg13g2::cap_cmim xc${arm}_$index $mim_x $y w $unit l $unit nx 1 ny 1
        set plate [expr {$unit / 2.0 - 0.2}]
        rect via6 [expr {$mim_x - $plate}] [expr {$y - $plate}] [expr {$mim_x + $plate}] [expr {$y + $plate}]
    }

    # Shunt switch rows, their buses out to the plates and the spine
    rows xsh$arm $row_x $rf_y $width $row_list $gate_x
    set pitch [expr {$width + 4.8}]
    set count [llength $row_list]
    for {set bus 0} {$bus <= $count} {incr bus} {
        set bus_y [expr {$rf_y + ($bus - $count / 2.0) * $pitch}]
        set y1 [expr {$bus_y - $bus_height / 2.0}]
        set y2 [expr {$bus_y + $bus_height / 2.0}]
        if {$bus % 2 == 0} {
            rect metal5 [expr {$column_right - 0.5}] $y1 [expr {$bus_left + 0.5}] $y2
        } else {
            stack [expr {$bus_right - 0.5}] $y1 [expr {$spine_left + 0.5}] $y2 2 5
        }
    }
    stack $spine_left $join_bottom $spine_right $arm_top 2 5

    # Gate line down to its feed, and the plates' DC feed to vss
    lassign [feed xrg$arm $gate_x $feed_y] top bottom
    rect metal1 [expr {$gate_x - 0.2}] [expr {$top - 0.6}] [expr {$gate_x + 0.2}] $gate_top
    drop $gate_x $bottom $on_y
    lassign [feed xr$arm $dc_x $feed_y] top bottom
    rect metal1 [expr {$dc_x - 0.3}] [expr {$top - 0.6}] [expr {$dc_x + 0.3}] [expr {$dc_stack_y + 0.8}]
    stack [expr {$dc_x - 0.4}] $dc_stack_y [expr {$dc_x + 0.4}] [expr {$dc_stack_y + 0.8}] 1 5
    drop $dc_x $bottom $vss_y

    # Port on TopMetal2 over the MIM column and along the axis to the bypass
    rect metal7 0 $pin_bottom $pin_right $pin_top
    rect metal7 0 [expr {$rf_y - $bar / 2.0}] $collector_right [expr {$rf_y + $bar / 2.0}]
}

# Bypass switch in the middle: even buses to the in collector on the left, odd buses
# to the out collector, each collector stacked from Metal5 up to its port's TopMetal2
proc filter_bit::bypass {geometry} {
    variable bus_height
    dict with geometry {}
    rows xbyp $middle $rf_y $bypass_width $bypass_list $bypass_gate_x
    set pitch [expr {$bypass_width + 4.8}]
    set count [llength $bypass_list]
    for {set bus 0} {$bus <= $count} {incr bus} {
        set bus_y [expr {$rf_y + ($bus - $count / 2.0) * $pitch}]
        set y1 [expr {$bus_y - $bus_height / 2.0}]
        set y2 [expr {$bus_y + $bus_height / 2.0}]
        if {$bus % 2 == 0} {
            rect metal5 [expr {$collector_left + 0.5}] $y1 [expr {$middle - $bypass_half + 0.5}] $y2
        } else {
            rect metal5 [expr {$middle + $bypass_half - 0.5}] $y1 [expr {2.0 * $middle - $collector_left - 0.5}] $y2
        }
    }
    foreach left [list $collector_left [expr {2.0 * $middle - $collector_right}]] {
        stack $left $collector_bottom [expr {$left + $collector_right - $collector_left}] $collector_top 5 7
    }

    # Gate line down through the ground join to its feed
    lassign [feed xrgbyp $bypass_gate_x $feed_y] top bottom
    rect metal1 [expr {$bypass_gate_x - 0.2}] [expr {$top - 0.6}] [expr {$bypass_gate_x + 0.2}] $bypass_gate_top
    drop $bypass_gate_x $bottom $on_b_y
}

# Floorplan of the cell from its sizes (um)
proc filter_bit::plan {sizes} {
    variable row_fingers
    variable bypass_fingers
    variable unit_fingers
    variable bus_height
    variable feed_width
    variable line_y
    variable feed_bottom
    variable feed_length
    set plan [dict create]
    foreach name {cw wsh wbyp} {
        if {![dict exists $sizes $name]} {
            error "no size $name"
        }
    }

    # Shunt arm: units, rows and fingers
    lassign [fingers [dict get $sizes wsh]] count width
    set units [expr {max(1, int(floor($count / double($unit_fingers) + 0.5)))}]
    set unit_rows [expr {int(ceil($count / double($units * $row_fingers)))}]
    set row_list [spread $count [expr {$units * $unit_rows}]]
    set unit [unit_side [dict get $sizes cw] $units]
    set pitch [expr {$width + 4.8}]
    if {$unit_rows * $pitch < $unit + 0.6} {
        error "MIM units of $unit um do not fit beside their $unit_rows rows"
    }
    set rows [llength $row_list]
    set longest [tcl::mathfunc::max {*}$row_list]

    # Bypass rows
    lassign [fingers [dict get $sizes wbyp]] bypass_count bypass_width
    set bypass_list [spread $bypass_count [expr {int(ceil($bypass_count / double($bypass_fingers)))}]]
    set bypass_pitch [expr {$bypass_width + 4.8}]
    set bypass_longest [tcl::mathfunc::max {*}$bypass_list]
    set bypass_half [expr {0.255 * $bypass_longest + 0.2}]

    # Columns, left to right: MIM column, gate line, rows, spine, collector, bypass
    set column_left 0.5
    set mim_x [expr {$column_left + 0.6 + $unit / 2.0}]
    set bus_left [expr {$mim_x + $unit / 2.0 + 1.5}]
    set gate_x [expr {$bus_left - 1.45}]
    set dc_x [expr {min($mim_x, $gate_x - 2.5)}]
    if {$dc_x < 1.0} {
        set shift [expr {1.0 - $dc_x}]
        foreach name {column_left mim_x bus_left gate_x dc_x} {
            set $name [expr {[set $name] + $shift}]
        }
    }
    set bus_half [expr {0.255 * $longest + 0.2}]
    set row_x [expr {$bus_left + $bus_half}]
    set bus_right [expr {$row_x + $bus_half}]
    set spine_left [expr {$bus_right + 0.6}]
    set spine_right [expr {$spine_left + 4.0}]
    set collector_left [expr {$spine_right + 1.0}]
    set collector_right [expr {$collector_left + 3.0}]
    # The two collectors stand at least 5 um apart, the recommended space of wide TopMetal2.
    set gap [expr {max(1.7, 2.5 - $bypass_half)}]
    set middle [expr {$collector_right + $gap + $bypass_half}]
    set bypass_gate_x [expr {$middle - $bypass_half - 1.45}]

    # Heights, bottom up: driver, lines, feeds, ground join, rows
    set feed_y [expr {$feed_bottom + $feed_length / 2.0 + 0.8}]
    set feed_top [expr {$feed_y + $feed_length / 2.0 + 0.8}]
    set dc_stack_y [expr {$feed_top - 0.6}]
    set join_bottom [expr {$feed_top + 1.0}]
    set join_top [expr {$join_bottom + 3.0}]
    set arm_half [expr {$rows / 2.0 * $pitch + $bus_height / 2.0}]
    set bypass_rows_half [expr {[llength $bypass_list] / 2.0 * $bypass_pitch + $bus_height / 2.0}]
    set rf_y [expr {$join_top + 1.5 + max($arm_half, $bypass_rows_half)}]
    set arm_top [expr {$rf_y + $arm_half}]
    set unit_y {}
    for {set index 0} {$index < $units} {incr index} {
        lappend unit_y [expr {$rf_y + (($index + 0.5) * $unit_rows - $rows / 2.0) * $pitch}]
    }

    # TopMetal2: the pin over the MIM column, the bar along the axis, the collectors
    set bar [expr {max($feed_width, $unit + 1.0)}]
    set pin_right [expr {$mim_x + $unit / 2.0 + 0.5}]
    set pin_bottom [expr {min($rf_y - $bar / 2.0, [lindex $unit_y 0] - $unit / 2.0 - 0.5)}]
    set pin_top [expr {max($rf_y + $bar / 2.0, [lindex $unit_y end] + $unit / 2.0 + 0.5)}]
    set collector_bottom [expr {$rf_y - max($bar / 2.0, $bypass_rows_half)}]
    set collector_top [expr {$rf_y + max($bar / 2.0, $bypass_rows_half)}]

    set gate_top [expr {$rf_y + ($rows - 1) / 2.0 * $pitch + $width / 2.0 + 0.30}]
    set bypass_gate_top [expr {$rf_y + ([llength $bypass_list] - 1) / 2.0 * $bypass_pitch + $bypass_width / 2.0 + 0.30}]
    set vss_y [dict get $line_y vss]
    set on_b_y [dict get $line_y on_b]
    set on_y [dict get $line_y on]

    foreach name {width units row_list unit rows bypass_width bypass_list bypass_half
            column_left mim_x bus_left gate_x dc_x row_x bus_right spine_left spine_right
            collector_left collector_right middle bypass_gate_x feed_y dc_stack_y join_bottom join_top
            rf_y arm_top unit_y bar pin_right pin_bottom pin_top collector_bottom collector_top
            gate_top bypass_gate_top vss_y on_b_y on_y} {
        dict set plan $name [set $name]
    }
    return $plan
}

# Driver under the bypass, its pads tied to the lines, and the pins on the bottom edge
proc filter_bit::controls {geometry} {
    variable cell
    variable line_y
    dict with geometry {}

    load switch_driver
    select top cell
    lassign [box values] llx lly
    load $cell
    box values 0 0 0 0
    getcell switch_driver
    identify xdrv
    select cell xdrv
    set corner_x [expr {$middle - 5.0}]
    move to [fmt $corner_x] 0
    select clear
    set dx [expr {$corner_x - $llx}]
    set dy [expr {-$lly}]
    set pads [dict create]
    dict for {name pad} [switch_driver::pins] {
        lassign $pad x y
        dict set pads $name [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }

    # Lines on Metal2 across the cell
    set in_gate $gate_x
    set out_gate [expr {2.0 * $middle - $gate_x}]
    rect metal2 [expr {$dc_x - 0.5}] [expr {$vss_y - 0.5}] [expr {2.0 * $middle - $dc_x + 0.5}] [expr {$vss_y + 0.5}]
    rect metal2 [expr {$in_gate - 0.5}] [expr {$on_y - 0.5}] [expr {$out_gate + 0.5}] [expr {$on_y + 0.5}]
    lassign [dict get $pads on_b] pad_x
    rect metal2 [expr {min($bypass_gate_x, $pad_x) - 0.5}] [expr {$on_b_y - 0.5}] \
        [expr {max($bypass_gate_x, $pad_x) + 0.5}] [expr {$on_b_y + 0.5}]

    # Risers on Metal3 from the driver's top pads to their lines, vdd and vss on to the bottom edge
    foreach {name line} [list on_b $on_b_y on $on_y vss $vss_y vdd {}] {
        lassign [dict get $pads $name] x y
        stack [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] 2 3
        if {$line ne ""} {
            rect metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$line + 0.5}]
            stack [expr {$x - 0.5}] [expr {$line - 0.5}] [expr {$x + 0.5}] [expr {$line + 0.5}] 2 3
        }
        if {$name in {vss vdd}} {
            rect metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $y
        }
    }
    return $pads
}

# RF straps as drawn: name metal width length count (um). The port's bar splits over the
# MIM column, one branch to the MIMs and one along the axis to the bypass, so in and out
# end there, and each branch is a strap of its own.
proc filter_bit::straps {geometry} {
    dict with geometry {}
    set bypass [expr {($collector_left + $collector_right) / 2.0 - $mim_x}]
    set result {}
    foreach port {in out} {
        lappend result [list $port TopMetal2 $bar $mim_x 1] [list ${port}_bypass TopMetal2 $bar $bypass 1]
        if {$units > 1} {
            lappend result [list ${port}_feed TopMetal2 $pin_right [expr {[lindex $unit_y end] - $rf_y}] 2]
        }
    }

    # Buses are Metal2 to Metal5 stacks, given as Metal5 alone, each from the MIM column
    # or to the spine as far as the middle of its rows, in parallel within an arm
    set column_right [expr {$mim_x + $unit / 2.0 + 0.6}]
    set drains [expr {$rows / 2 + 1}]
    set sources [expr {($rows + 1) / 2}]
    foreach port {in out} {
        lappend result [list ${port}_drain Metal5 2.6 [expr {$row_x - $column_right}] $drains]
        lappend result [list ${port}_gnd Metal5 2.6 [expr {$spine_left - $row_x}] $sources]
    }
    return [lmap strap $result {
        lassign $strap name metal strap_width length strap_count
        list $name $metal [format %.2f $strap_width] [format %.2f $length] $strap_count
    }]
}

proc filter_bit::draw {cell_name sizes} {
    variable cell
    variable made
    variable mirror
    variable middle

    set cell $cell_name
    set saved_units [units]
    units microns
    snap internal
    set made {}
    set mirror 0

    switch_driver::draw
    load $cell -silent
    select top cell
    select area
    delete
    select clear

    set geometry [plan $sizes]
    set middle [dict get $geometry middle]
    arm in $geometry
    set mirror 1
    arm out $geometry
    set mirror 0
    bypass $geometry

    # The two spines stay apart, one ground pin an arm, so that each arm's strap is
    # carried on its own beside the cell.
    set pads [controls $geometry]

    # Ports in the schematic's order
    dict with geometry {
        label_rect rf_in metal7 0 [expr {$rf_y - $bar / 2.0}] 3.0 [expr {$rf_y + $bar / 2.0}] 1
        set mirror 1
        label_rect rf_out metal7 0 [expr {$rf_y - $bar / 2.0}] 3.0 [expr {$rf_y + $bar / 2.0}] 1
        set mirror 0
        lassign [dict get $pads bit] x
        label_rect bit metal2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0 1
        lassign [dict get $pads vdd] x
        label_rect vdd metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0 1
        lassign [dict get $pads vss] x
        label_rect vss metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0 1
        label_rect gnd_in metal5 $spine_left $join_bottom $spine_right $arm_top 1
        set mirror 1
        label_rect gnd_out metal5 $spine_left $join_bottom $spine_right $arm_top 1
        set mirror 0
    }

    units {*}$saved_units
    select clear
    return [straps $geometry]
}
