# Switched-line phase bit: bypass switch between two RF collectors, its driver below

source [file join [file dirname [file normalize [info script]]] switch_driver.tcl]

namespace eval line_bit {
    variable cell ""
    variable made {}

    # Switch rows and the buses between them, as in the core's series switch
    variable row_pitch 6.8
    variable bus_height 2.6
    variable finger_pitch 0.51
    variable row_fingers 24   ;# keeps the array near square, so buses and collectors stay short

    # RF collector on each side, Metal5 up to TopMetal2
    variable collector 3.0   ;# room for the TopVia1 and TopVia2 fields, and a short strap

    # Gate feed, line_stage's xrg
    variable feed_w 0.5
    variable feed_l 20

    # Driver rows and the gap up to the lowest bus
    variable driver_height 9.5
    variable driver_gap 1.0
    variable pad 2.0
}

proc line_bit::fmt {value} {
    return [format %.3f $value]
}

proc line_bit::rect {layer x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

# Metal from one level to another over a rectangle, cut areas set back for the end caps
proc line_bit::stack {x1 y1 x2 y2 from to} {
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

proc line_bit::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Generated device centred at (x, y). Equal parameter sets share one cell, because
# the generator names its cell after the parameters and would draw into it again.
proc line_bit::place {generator name x y args} {
    variable cell
    variable made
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
    move to [fmt [expr {$x - ($urx - $llx) / 2.0}]] [fmt [expr {$y - ($ury - $lly) / 2.0}]]
    select clear
}

# Each strip tapped once at its end by one Via1, even strips one way and odd strips the
# other, because Metal2 stacked along the strips doubles the coupling across the off switch
proc line_bit::comb {x y fingers even_up} {
    variable finger_pitch
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set finger_x [expr {$x - $finger_pitch * $fingers / 2.0 + $finger_pitch * $strip}]
        set sign [expr {(($strip % 2 == 0) == $even_up) ? 1 : -1}]
        rect via1 [expr {$finger_x - 0.1}] [expr {$y + $sign * 0.65}] \
            [expr {$finger_x + 0.1}] [expr {$y + $sign * 0.85}]
        rect metal2 [expr {$finger_x - 0.1}] [expr {$y + $sign * 0.60}] \
            [expr {$finger_x + 0.1}] [expr {$y + $sign * 2.2}]
    }
}

proc line_bit::draw {name sizes} {
    variable cell
    variable made
    variable row_pitch
    variable bus_height
    variable finger_pitch
    variable row_fingers
    variable collector
    variable feed_w
    variable feed_l
    variable driver_height
    variable driver_gap
    variable pad

    set cell $name
    set made {}
    units microns
    snap internal

    # Fingers as the schematic counts them, drawn on the 10 nm grid that keeps a
    # centred device on the 5 nm grid
    set width [dict get $sizes wsw]
    set fingers [expr {int(floor($width / 2.0 + 0.5))}]
    set finger_w [expr {round($width / $fingers * 100.0) / 100.0}]
    set rows [expr {($fingers + $row_fingers - 1) / $row_fingers}]
    set row_list {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend row_list [expr {$fingers / $rows + ($row < $fingers % $rows ? 1 : 0)}]
    }
    set half [expr {$finger_pitch * [lindex $row_list 0] / 2.0}]
    set edge [expr {$finger_w / 2.0}]

    # Columns, from the left edge: rf_in collector, feed, gate line, switch, vss strap,
    # rf_out collector
    set centre [expr {$half + 0.85 + $collector}]
    set right_edge [expr {2.0 * $centre}]
    set gate_x [expr {$centre - $half - 1.65}]
    set feed_x [expr {$centre - $half - 2.85}]
    set strap_x1 [expr {$centre + $half + 0.38}]
    set strap_x2 [expr {$centre + $half + 0.85}]
    set driver_x [expr {$feed_x + 0.8}]

    # Rows up from the driver, and the feed with its top end at the top gate row
    set feed_half [expr {$feed_l / 2.0 + 0.8}]
    set gate_top [expr {$edge + 0.30}]
    set feed_room [expr {0.5 + 2 * $feed_half - $gate_top - 4.7 - ($rows - 1) * $row_pitch}]
    set stack_bottom [expr {max($driver_height + $driver_gap, $feed_room)}]
    set first_y [expr {$stack_bottom + $bus_height + 2.1}]
    set last_y [expr {$first_y + ($rows - 1) * $row_pitch}]
    set stack_top [expr {$last_y + 2.1 + $bus_height}]
    set rf_y [expr {($stack_bottom + $stack_top) / 2.0}]
    set feed_y [expr {$last_y + $gate_top - $feed_half}]

    # Driver cell, drawn first because it is its own edit cell
    switch_driver::draw
    load switch_driver
    select top cell
    lassign [box values] driver_llx driver_lly
    load $cell -silent
    select top cell
    select area
    delete
    select clear
    box values 0 0 0 0
    getcell switch_driver
    identify xdrv
    select cell xdrv
    move to [fmt $driver_x] 0
    select clear
    set driver_y [expr {-$driver_lly}]
    set driver_x [expr {$driver_x - $driver_llx}]
    set driver_pins {}
    dict for {pin point} [switch_driver::pins] {
        lassign $point x y
        dict set driver_pins $pin [list [expr {$x + $driver_x}] [expr {$y + $driver_y}]]
    }

    # Bypass switch rows
    set index 0
    foreach row_count $row_list {
        set y [expr {$first_y + $index * $row_pitch}]
        set row_half [expr {$finger_pitch * $row_count / 2.0}]
        place sg13g2::sg13_lv_nmos xbyp_[expr {$index + 1}] $centre $y \
            w $finger_w l 0.13 nf $row_count guard 0 viagate 0 conn_gates 1 full_metal 0 viasrc 0 viadrn 0
        comb $centre $y $row_count [expr {($index + 1) % 2}]

        # Gate rows out to the gate line
        foreach sign {1 -1} {
            rect metal1 [expr {$gate_x - 0.2}] [expr {$y + $sign * ($edge + 0.14)}] \
                [expr {$centre - $row_half + 0.05}] [expr {$y + $sign * $gate_top}]
        }
        incr index
    }

    # Buses between the rows, even ones out to rf_in and odd ones to rf_out
    set bus_x1 [expr {$centre - $half - 0.2}]
    set bus_x2 [expr {$centre + $half + 0.2}]
    for {set bus 0} {$bus <= $rows} {incr bus} {
        set y1 [expr {$stack_bottom + $bus * $row_pitch}]
        set y2 [expr {$y1 + $bus_height}]
        stack $bus_x1 $y1 $bus_x2 $y2 2 5
        if {$bus % 2 == 0} {
            rect metal5 [expr {$centre - $half - 0.95}] $y1 $bus_x1 $y2
        } else {
            rect metal5 $bus_x2 $y1 [expr {$centre + $half + 0.95}] $y2
        }
    }

    # Collectors up to TopMetal2, which runs on to the cell's edges
    stack 0 $stack_bottom $collector $stack_top 5 7
    stack [expr {$right_edge - $collector}] $stack_bottom $right_edge $stack_top 5 7

    # Gate line, and the feed's top end on the top gate row
    rect metal1 [expr {$gate_x - 0.2}] [expr {$first_y - $gate_top}] [expr {$gate_x + 0.2}] [expr {$last_y + $gate_top}]
    place sg13g2::rhigh xrg $feed_x $feed_y w $feed_w l $feed_l bar 0 vias 0 guard 0
    set feed_top [expr {$feed_y + $feed_l / 2.0}]
    set feed_bottom [expr {$feed_y - $feed_l / 2.0}]
    rect metal1 [expr {$feed_x - 0.3}] [expr {$feed_top + 0.2}] [expr {$feed_x + 0.3}] [expr {$feed_top + 0.8}]
    rect metal1 [expr {$feed_x - 0.3}] [expr {$feed_bottom - 0.8}] [expr {$feed_x + 0.3}] [expr {$feed_bottom - 0.2}]
    rect metal1 [expr {$feed_x - 0.3}] [expr {$last_y + $edge + 0.14}] $gate_x [expr {$last_y + $gate_top}]

    # on_b from the driver's top pad to the feed's lower end on Metal3
    lassign [dict get $driver_pins on_b] on_x on_y
    stack [expr {$feed_x - 0.3}] [expr {$feed_bottom - 0.8}] [expr {$feed_x + 0.3}] [expr {$feed_bottom - 0.2}] 1 3
    rect metal3 [expr {$feed_x - 0.3}] [expr {$on_y - 0.3}] [expr {$feed_x + 0.3}] [expr {$feed_bottom - 0.5}]
    rect metal3 [expr {$feed_x - 0.3}] [expr {$on_y - 0.3}] [expr {$on_x + 0.3}] [expr {$on_y + 0.3}]
    stack [expr {$on_x - 0.3}] [expr {$on_y - 0.3}] [expr {$on_x + 0.3}] [expr {$on_y + 0.3}] 2 3

    # Substrate tie along the switch's right side under the vss strap. The generator's guard
    # rings are left off, because their contact rows ran 0.22 um from the gate rows over the
    # whole width and doubled the gate's capacitance to ground.
    set tie_bottom [expr {$first_y - $edge - 0.7}]
    set tie_top [expr {$last_y + $edge + 0.7}]
    rect psd [expr {$centre + $half + 0.36}] $tie_bottom [expr {$centre + $half + 0.66}] $tie_top
    rect psc [expr {$centre + $half + 0.43}] [expr {$tie_bottom + 0.07}] \
        [expr {$centre + $half + 0.59}] [expr {$tie_top - 0.07}]

    # vss strap, fed from the driver's ground rail
    rect metal1 $strap_x1 [expr {$driver_y + 1.9}] $strap_x2 $tie_top
    rect metal1 [expr {$driver_x + 9.9}] [expr {$driver_y + 1.9}] $strap_x2 [expr {$driver_y + 2.4}]
    set vss_x1 [expr {$strap_x2 - $pad - 0.2}]
    stack $vss_x1 0 $strap_x2 [expr {$pad + 0.2}] 1 3

    # vdd down from the driver's top pad to the bottom edge
    lassign [dict get $driver_pins vdd] vdd_x vdd_y
    stack [expr {$vdd_x - 0.5}] [expr {$vdd_y - 0.5}] [expr {$vdd_x + 0.5}] [expr {$vdd_y + 0.5}] 2 3
    rect metal3 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] $vdd_y

    # bit straight up from the bottom edge
    lassign [dict get $driver_pins bit] bit_x bit_y
    stack [expr {$bit_x - $pad / 2.0}] 0 [expr {$bit_x + $pad / 2.0}] $pad 2 3

    # Ports in the schematic's order
    pin rf_in metal7 0 [expr {$rf_y - 1.5}] $collector [expr {$rf_y + 1.5}]
    pin rf_out metal7 [expr {$right_edge - $collector}] [expr {$rf_y - 1.5}] $right_edge [expr {$rf_y + 1.5}]
    pin bit metal3 [expr {$bit_x - $pad / 2.0}] 0 [expr {$bit_x + $pad / 2.0}] $pad
    pin vdd metal3 [expr {$vdd_x - $pad / 2.0}] 0 [expr {$vdd_x + $pad / 2.0}] $pad
    pin vss metal3 $vss_x1 0 $strap_x2 $pad
    select clear

    # RF straps: TopMetal2 from each edge pin across its collector to the buses
    set strap_width [fmt [expr {$stack_top - $stack_bottom}]]
    set strap_length [fmt $collector]
    list [list in TopMetal2 $strap_width $strap_length 1] [list out TopMetal2 $strap_width $strap_length 1]
}
