# SPDT of the 180-degree bit, drawn from the kit's device generators

namespace eval spdt {
    variable cell spdt
    variable side 1
    variable made {}

    # RF row and control lines
    variable rf_y 42.5
    variable line_y {bias 10.5 series 8.5 shunt 6.5 vss 4.5}
    variable pad_size 3.0

    # Plus arm centres (the minus arm is the same drawing with x negated)
    variable edge_x -127.0
    variable shunt_x -111.0
    variable cin_x -81.205
    variable series_x -48.6
    variable cout_x -18.005
    variable control_pad_x -8.0

    # MIM unit, two of them make one 2.5 pF block
    variable cap_unit 28.81

    # Series switch rows and the buses between them
    variable row_pitch 6.8
    variable bus_height 2.6

    # Feed resistors
    variable feed_y -24.5

    # Range bank above the SPDT, its MIM on the axis and its switch to the right
    variable bank_y 38.0
    variable bank_cap 5.5
    variable bank_switch_x 12.0
    variable bank_fingers 10
    variable bank_gate_feed 7.4
}

proc spdt::fmt {value} {
    return [format %.3f $value]
}

# Paint in arm coordinates, so the minus arm mirrors the plus arm
proc spdt::paint_rect {layer x1 y1 x2 y2} {
    variable side
    set xa [expr {$side * $x1}]
    set xb [expr {$side * $x2}]
    box values [fmt [expr {min($xa, $xb)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($xa, $xb)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

# Metal from one level to another over a rectangle, cut areas set back for the end caps
proc spdt::stack {x1 y1 x2 y2 from to} {
    set insets {1 0.06 2 0.06 3 0.06 4 0.06 5 0.35 6 0.05}
    for {set level $from} {$level <= $to} {incr level} {
        paint_rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [dict get $insets $level]
        paint_rect via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

proc spdt::label_rect {name layer x1 y1 x2 y2 {port 0}} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# Place a generated device with its centre at (x, y) in arm coordinates.
# Equal parameter sets share one generated cell, because the generator names
# its cell after the parameters and would draw a second copy into it.
proc spdt::place {generator name x y args} {
    variable cell
    variable side
    variable made
    set turn 0
    if {[dict exists $args turn]} {
        set turn [dict get $args turn]
        dict unset args turn
    }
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
    if {$turn} {
        clockwise $turn
    }
    lassign [box values] llx lly urx ury
    set half_w [expr {($urx - $llx) / 2.0}]
    set half_h [expr {($ury - $lly) / 2.0}]
    move to [fmt [expr {$side * $x - $half_w}]] [fmt [expr {$y - $half_h}]]
    if {$side < 0} {
        sideways
    }
    select clear
}

# Finger straps of one device, even strips one way and odd strips the other.
# The generator's Metal2 and Via1 along each strip are left off and each strip is tapped
# by one Via1 at its end, because the stacked strips, 0.31 um apart on Metal2, carried half of the
# coupling across the switch.
proc spdt::comb {x y even_up {fingers 50}} {
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set finger_x [expr {$x - 0.255 * $fingers + 0.51 * $strip}]
        set sign [expr {(($strip % 2 == 0) == $even_up) ? 1 : -1}]
        paint_rect via1 [expr {$finger_x - 0.1}] [expr {$y + $sign * 0.65}] \
            [expr {$finger_x + 0.1}] [expr {$y + $sign * 0.85}]
        paint_rect metal2 [expr {$finger_x - 0.1}] [expr {$y + $sign * 0.60}] \
            [expr {$finger_x + 0.1}] [expr {$y + $sign * 2.2}]
    }
}

# Both gate rows out past the guard ring to a gate line on the outer end
proc spdt::gate_rows {x y {fingers 50}} {
    set half [expr {0.255 * $fingers}]
    foreach row {1.14 -1.30} {
        paint_rect metal1 [expr {$x - $half - 1.85}] [expr {$y + $row}] \
            [expr {$x - $half + 0.05}] [expr {$y + $row + 0.16}]
    }
}

# One feed resistor with metal1 stubs at both ends, returns the end heights
proc spdt::feed {name x y} {
    place sg13g2::rhigh $name $x $y w 0.5 l 10 bar 0 vias 0 guard 0
    paint_rect metal1 [expr {$x - 0.3}] [expr {$y + 5.2}] [expr {$x + 0.3}] [expr {$y + 5.8}]
    paint_rect metal1 [expr {$x - 0.3}] [expr {$y - 5.8}] [expr {$x + 0.3}] [expr {$y - 5.2}]
    return [list [expr {$y + 5.8}] [expr {$y - 5.8}]]
}

# Metal1 drop from a resistor end down to a control line on metal2
proc spdt::drop {x top line} {
    paint_rect metal1 [expr {$x - 0.3}] [expr {$line - 0.4}] [expr {$x + 0.3}] $top
    stack [expr {$x - 0.3}] [expr {$line - 0.4}] [expr {$x + 0.3}] [expr {$line + 0.4}] 1 2
}

# Bottom-edge pad on metal3 with a riser up to its control line
proc spdt::pad {x line} {
    variable pad_size
    set half [expr {$pad_size / 2.0}]
    paint_rect metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$line + 0.5}]
    stack [expr {$x - 0.5}] [expr {$line - 0.5}] [expr {$x + 0.5}] [expr {$line + 0.5}] 2 3
    paint_rect metal3 [expr {$x - $half}] 0 [expr {$x + $half}] $pad_size
}

# The generator's own straps between stacked units sit too close to the MIM
# for Magic's DRC, so a row of two is drawn and turned upright instead
proc spdt::cap_block {name x} {
    variable rf_y
    variable cap_unit
    place sg13g2::cap_cmim $name $x $rf_y w $cap_unit l $cap_unit nx 2 ny 1 turn 90
    set half [expr {$cap_unit / 2.0 + 0.6}]
    paint_rect metal5 [expr {$x - $half}] [expr {$rf_y - 0.3}] [expr {$x + $half}] [expr {$rf_y + 0.3}]
}

# Top plates of a two-unit block on TopMetal2, one via field over each unit
proc spdt::cap_top {x} {
    variable rf_y
    variable cap_unit
    set half [expr {$cap_unit / 2.0 - 0.2}]
    set pitch [expr {$cap_unit + 1.8}]
    paint_rect metal7 [expr {$x - $half}] [expr {$rf_y - $pitch / 2.0 - $half}] \
        [expr {$x + $half}] [expr {$rf_y + $pitch / 2.0 + $half}]
    foreach unit {-0.5 0.5} {
        set y [expr {$rf_y + $unit * $pitch}]
        paint_rect via6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Heights of the shunt switch's ground bus
proc spdt::ground_bus {} {
    variable rf_y
    set top [expr {$rf_y - 3.6 - 2.1}]
    list [expr {$top - 3.0}] $top
}

# Centre of the bank's ground pin, right of the plate feed on the ground bus
proc spdt::bank_ground {} {
    variable rf_y
    variable bank_y
    variable bank_switch_x
    variable bank_fingers
    set feed_x [expr {$bank_switch_x + 0.255 * $bank_fingers + 2.2}]
    list [expr {$feed_x + 3.0}] [expr {$rf_y + $bank_y - 2.8}]
}

proc spdt::arm {arm} {
    variable side
    variable rf_y
    variable line_y
    variable edge_x
    variable shunt_x
    variable cin_x
    variable series_x
    variable cout_x
    variable control_pad_x
    variable row_pitch
    variable bus_height
    variable feed_y
    variable cap_unit

    set side [expr {$arm eq "plus" ? 1 : -1}]
    set cap_half [expr {$cap_unit / 2.0 + 0.6}]
    set feed_center [expr {$rf_y + $feed_y}]
    set island_a isl_${arm}_a
    set island_b isl_${arm}_b

    # Series switch, five rows between six buses
    set bus_half [expr {$bus_height / 2.0}]
    for {set row 1} {$row <= 5} {incr row} {
        set y [expr {$rf_y + ($row - 3) * $row_pitch}]
        place sg13g2::sg13_lv_nmos xser_${arm}_$row $series_x $y \
            w 2 l 0.13 nf 50 guard 1 viagate 0 conn_gates 1 glc 0 grc 0 full_metal 0 viasrc 0 viadrn 0
        comb $series_x $y [expr {$row % 2}]
        gate_rows $series_x $y
    }
    for {set bus 0} {$bus <= 5} {incr bus} {
        set y [expr {$rf_y + ($bus - 2.5) * $row_pitch}]
        set y1 [expr {$y - $bus_half}]
        set y2 [expr {$y + $bus_half}]
        stack [expr {$series_x - 12.95}] $y1 [expr {$series_x + 12.95}] $y2 2 5
        if {$bus % 2 == 0} {
            paint_rect metal5 [expr {$series_x - 13.7}] $y1 $series_x $y2
        } else {
            paint_rect metal5 $series_x $y1 [expr {$series_x + 13.7}] $y2
        }
    }
    set stack_bottom [expr {$rf_y - 2.5 * $row_pitch - $bus_half}]
    set stack_top [expr {$rf_y + 2.5 * $row_pitch + $bus_half}]
    set gate_top [expr {$rf_y + 2 * $row_pitch + 1.3}]

    # Islands on Metal5, from each block's bottom plate to the switch buses
    cap_block xcin_$arm $cin_x
    cap_block xcout_$arm $cout_x
    set island_a_x1 [expr {$cin_x + $cap_half - 0.5}]
    set island_a_x2 [expr {$series_x - 13.6}]
    set island_b_x1 [expr {$series_x + 13.6}]
    set island_b_x2 [expr {$cout_x - $cap_half + 0.5}]
    paint_rect metal5 $island_a_x1 $stack_bottom $island_a_x2 $stack_top
    paint_rect metal5 $island_b_x1 $stack_bottom $island_b_x2 $stack_top
    label_rect $island_a metal5 [expr {$island_a_x2 - 1}] $rf_y $island_a_x2 [expr {$rf_y + 1}]
    label_rect $island_b metal5 $island_b_x1 $rf_y [expr {$island_b_x1 + 1}] [expr {$rf_y + 1}]

    # Island feeds under the island ends, and the series gate feed beside them
    set feed_a_x [expr {$series_x - 16.0}]
    set feed_b_x [expr {$series_x + 14.8}]
    set gate_x [expr {$series_x - 14.4}]
    set bias_y [dict get $line_y bias]
    foreach {name x} [list xrfa_$arm $feed_a_x xrfb_$arm $feed_b_x] {
        lassign [feed $name $x $feed_center] top bottom
        set landing [expr {$stack_bottom + 0.1}]
        paint_rect metal1 [expr {$x - 0.3}] $top [expr {$x + 0.3}] $landing
        stack [expr {$x - 0.4}] $landing [expr {$x + 0.4}] [expr {$landing + 0.8}] 1 5
        drop $x $bottom $bias_y
    }
    paint_rect metal2 [expr {$feed_a_x - 0.5}] [expr {$bias_y - 0.5}] \
        [expr {$feed_b_x + 0.5}] [expr {$bias_y + 0.5}]
    pad $series_x $bias_y

    lassign [feed xrg_ser_$arm $gate_x $feed_center] top bottom
    paint_rect metal1 [expr {$gate_x - 0.2}] $top [expr {$gate_x + 0.2}] $gate_top
    label_rect g_ser_$arm metal1 [expr {$gate_x - 0.2}] $rf_y [expr {$gate_x + 0.2}] [expr {$rf_y + 0.4}]
    drop $gate_x $bottom [dict get $line_y series]

    # Shunt switch with drains up to the input bus and sources down to ground
    set shunt_y [expr {$rf_y - 3.6}]
    place sg13g2::sg13_lv_nmos xsh_$arm $shunt_x $shunt_y \
        w 2 l 0.13 nf 50 guard 1 viagate 0 conn_gates 1 glc 0 grc 0 full_metal 0 viasrc 0 viadrn 0
    comb $shunt_x $shunt_y 1
    gate_rows $shunt_x $shunt_y
    stack [expr {$shunt_x - 12.95}] [expr {$rf_y - 1.5}] [expr {$shunt_x + 12.95}] [expr {$rf_y + 1.5}] 2 7

    # Ground bus out to the arm's own ground pin on the outer edge, clear of the guard ring.
    # The bus used to reach vss through the guard ring and a 1 um line to the axis, about
    # 140 pH and 10 ohm that resonated the off arm near 28 GHz and left under 1 deg of trim.
    lassign [ground_bus] ground_bottom ground_top
    stack $edge_x $ground_bottom [expr {$shunt_x + 12.95}] $ground_top 2 3

    set shunt_gate_x [expr {$shunt_x - 14.4}]
    lassign [feed xrg_sh_$arm $shunt_gate_x $feed_center] top bottom
    paint_rect metal1 [expr {$shunt_gate_x - 0.2}] $top [expr {$shunt_gate_x + 0.2}] [expr {$shunt_y + 1.3}]
    label_rect g_sh_$arm metal1 [expr {$shunt_gate_x - 0.2}] $shunt_y \
        [expr {$shunt_gate_x + 0.2}] [expr {$shunt_y + 0.4}]
    drop $shunt_gate_x $bottom [dict get $line_y shunt]

    # Control lines on metal2, from the centre crossover outwards
    foreach {kind end} [list series [expr {$gate_x - 0.5}] shunt [expr {$shunt_gate_x - 0.5}]] {
        set y [dict get $line_y $kind]
        paint_rect metal2 -2.6 [expr {$y - 0.5}] $end [expr {$y + 0.5}]
    }
    pad $control_pad_x [dict get $line_y series]

    # RF wiring on TopMetal2
    cap_top $cin_x
    cap_top $cout_x
    set cap_inner [expr {$cap_unit / 2.0 - 0.2}]
    paint_rect metal7 $edge_x [expr {$rf_y - 5}] $cin_x [expr {$rf_y + 5}]
    paint_rect metal7 [expr {$cout_x + $cap_inner - 0.5}] [expr {$rf_y - 5}] 0 [expr {$rf_y + 5}]
}

# Switched MIM from out to ground, gated from its own pad on the top edge
proc spdt::bank {} {
    variable side
    variable rf_y
    variable line_y
    variable bank_y
    variable bank_cap
    variable bank_switch_x
    variable bank_fingers
    variable bank_gate_feed
    set side 1
    set y [expr {$rf_y + $bank_y}]
    set x $bank_switch_x
    set half [expr {0.255 * $bank_fingers}]
    set bus_x1 [expr {$x - $half - 0.2}]
    set bus_x2 [expr {$x + $half + 0.2}]

    # MIM, top plate on TopMetal2 and down the axis to out
    place sg13g2::cap_cmim xcbank 0 $y w $bank_cap l $bank_cap nx 1 ny 1
    set plate [expr {$bank_cap / 2.0 - 0.2}]
    paint_rect metal7 -$plate [expr {$y - $plate}] $plate [expr {$y + $plate}]
    paint_rect via6 -$plate [expr {$y - $plate}] $plate [expr {$y + $plate}]
    paint_rect metal7 -1.5 [expr {$rf_y + 4.0}] 1.5 $y

    # Switch, bottom plate on the inner strips above, ground on the outer strips below
    place sg13g2::sg13_lv_nmos xbank $x $y \
        w 2 l 0.13 nf $bank_fingers guard 1 viagate 0 conn_gates 1 glc 0 grc 0 full_metal 0 viasrc 0 viadrn 0
    comb $x $y 0 $bank_fingers
    gate_rows $x $y $bank_fingers

    # Bottom plate bus, and the bottom plate's DC feed to ground beside the switch
    set feed_x [expr {$bus_x2 + 2.0}]
    stack $bus_x1 [expr {$y + 2.1}] $bus_x2 [expr {$y + 3.5}] 2 5
    paint_rect metal5 0 [expr {$y + 2.1}] [expr {$feed_x + 0.5}] [expr {$y + 3.5}]
    label_rect bank_plate metal5 $x [expr {$y + 2.6}] [expr {$x + 1}] [expr {$y + 3.0}]
    set feed_y [expr {$y + 2.7}]
    lassign [feed xrbank $feed_x $feed_y] top bottom
    stack [expr {$feed_x - 0.4}] [expr {$top - 0.6}] [expr {$feed_x + 0.4}] [expr {$top + 0.2}] 1 5
    paint_rect metal5 [expr {$feed_x - 0.5}] [expr {$y + 2.1}] [expr {$feed_x + 0.5}] [expr {$top + 0.2}]

    # Ground bus out to the bank's own ground pin beside the plate feed. A Metal4 spine
    # down the axis to vss put about 90 pH in series with the bank, 0.23 deg off the
    # windows' overlap.
    lassign [bank_ground] pin_x ground_y
    paint_rect metal2 $bus_x1 [expr {$y - 3.5}] $pin_x [expr {$y - 2.1}]
    stack [expr {$feed_x - 0.4}] [expr {$bottom - 0.2}] [expr {$feed_x + 0.4}] [expr {$bottom + 0.6}] 1 2
    stack [expr {$pin_x - 1.5}] [expr {$ground_y - 1.5}] [expr {$pin_x + 1.5}] [expr {$ground_y + 1.5}] 2 3

    # Gate line, its 30 kohm feed and the trim5 pad above it
    set gate_x [expr {$x - $half - 1.65}]
    set gate_feed_y [expr {$y + $bank_gate_feed}]
    lassign [feed xrg_bank $gate_x $gate_feed_y] top bottom
    paint_rect metal1 [expr {$gate_x - 0.2}] [expr {$y - 1.3}] [expr {$gate_x + 0.2}] $bottom
    label_rect g_bank metal1 [expr {$gate_x - 0.2}] $y [expr {$gate_x + 0.2}] [expr {$y + 0.4}]
    paint_rect metal1 [expr {$gate_x - 0.3}] [expr {$top - 0.6}] [expr {$gate_x + 0.3}] [expr {$top + 0.8}]
    stack [expr {$gate_x - 0.4}] $top [expr {$gate_x + 0.4}] [expr {$top + 0.8}] 1 3
}

# on_plus and on_minus swap lines at the axis, so both arms keep the same drawing
proc spdt::crossover {} {
    variable side
    variable line_y
    set side 1
    set upper [dict get $line_y series]
    set lower [dict get $line_y shunt]

    paint_rect metal2 -2.6 [expr {$lower - 0.5}] 0.4 [expr {$lower + 0.5}]
    paint_rect metal2 -0.4 [expr {$lower - 0.5}] 0.4 [expr {$upper + 0.5}]
    paint_rect metal2 -0.4 [expr {$upper - 0.5}] 2.6 [expr {$upper + 0.5}]

    paint_rect metal2 -2.6 [expr {$upper - 0.5}] -1.2 [expr {$upper + 0.5}]
    stack -2.2 [expr {$upper - 0.5}] -1.2 [expr {$upper + 0.5}] 2 3
    paint_rect metal3 -2.2 [expr {$lower - 0.5}] -1.2 [expr {$upper + 0.5}]
    paint_rect metal3 -2.2 [expr {$lower - 0.5}] 2.2 [expr {$lower + 0.5}]
    stack 1.2 [expr {$lower - 0.5}] 2.2 [expr {$lower + 0.5}] 2 3
    paint_rect metal2 1.2 [expr {$lower - 0.5}] 2.6 [expr {$lower + 0.5}]
}

proc spdt::draw {} {
    variable cell
    variable side
    variable made
    variable line_y
    variable pad_size

    set saved_units [units]
    units microns
    snap internal
    set made {}

    load $cell -silent
    select top cell
    select area
    delete
    select clear

    arm plus
    arm minus
    crossover
    bank
    set side 1
    pad 0 [dict get $line_y vss]

    # Ports in the schematic's order
    set pins [pins]
    foreach name {in_plus in_minus out bias_plus bias_minus on_plus on_minus bank vss gnd_plus gnd_minus gnd_bank} {
        lassign [dict get $pins $name] x y layer
        set half [expr {$layer eq "metal7" ? 3.0 : $pad_size / 2.0 - 0.2}]
        label_rect $name $layer [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}] 1
    }

    units {*}$saved_units
    select clear
}

proc spdt::pins {} {
    variable rf_y
    variable edge_x
    variable series_x
    variable control_pad_x
    variable pad_size
    variable bank_y
    variable bank_switch_x
    variable bank_fingers
    variable bank_gate_feed
    set pad_y [expr {$pad_size / 2.0}]
    set in_x [expr {$edge_x + 5.0}]
    set bank_x [expr {$bank_switch_x - 0.255 * $bank_fingers - 1.65}]
    set bank_pad_y [expr {$rf_y + $bank_y + $bank_gate_feed + 5.8 + $pad_y}]
    set ground_x [expr {$edge_x + 1.5}]
    lassign [ground_bus] bottom top
    set ground_y [expr {($bottom + $top) / 2.0}]
    return [dict create \
        in_plus [list $in_x $rf_y metal7] \
        in_minus [list [expr {-$in_x}] $rf_y metal7] \
        out [list 0.0 $rf_y metal7] \
        bias_plus [list $series_x $pad_y metal3] \
        bias_minus [list [expr {-$series_x}] $pad_y metal3] \
        on_plus [list $control_pad_x $pad_y metal3] \
        on_minus [list [expr {-$control_pad_x}] $pad_y metal3] \
        bank [list $bank_x $bank_pad_y metal3] \
        vss [list 0.0 $pad_y metal3] \
        gnd_plus [list $ground_x $ground_y metal3] \
        gnd_minus [list [expr {-$ground_x}] $ground_y metal3] \
        gnd_bank [list {*}[bank_ground] metal3]]
}

# Inner nets that benches probe, as {x y layer} on their metal
proc spdt::probes {} {
    variable rf_y
    variable series_x
    set island_a_x [expr {$series_x - 14.1}]
    set island_b_x [expr {$series_x + 14.1}]
    set y [expr {$rf_y + 0.5}]
    return [dict create \
        isl_plus_a [list $island_a_x $y metal5] \
        isl_plus_b [list $island_b_x $y metal5] \
        isl_minus_a [list [expr {-$island_a_x}] $y metal5] \
        isl_minus_b [list [expr {-$island_b_x}] $y metal5]]
}

# RF straps carried beside the cell, as name metal width length count (um), for make straps.
# Lengths run from a pin to the edge of the MIM plate or to the middle of the switch whose
# current it carries. The common node's own TopMetal2 (3.8 um to each output block) and
# the bank's 3 um feed from it are left inside: at typical they move the trim figures by
# under 0.2 deg.
proc spdt::straps {} {
    variable cin_x
    variable cap_unit
    variable shunt_x
    variable bank_switch_x
    set pins [pins]
    set plate_edge [expr {$cin_x - ($cap_unit / 2.0 - 0.2)}]
    set in_length [expr {$plate_edge - [lindex [dict get $pins in_plus] 0]}]
    set ground_length [expr {$shunt_x - [lindex [dict get $pins gnd_plus] 0]}]
    lassign [ground_bus] bottom top
    set bank_length [expr {[lindex [dict get $pins gnd_bank] 0] - $bank_switch_x}]
    set lines {}
    foreach arm {plus minus} {
        lappend lines [format "in_%s TopMetal2 10 %.2f 1" $arm $in_length]
    }
    foreach arm {plus minus} {
        lappend lines [format "gnd_%s Metal3 %.2f %.2f 1" $arm [expr {$top - $bottom}] $ground_length]
    }
    lappend lines [format "gnd_bank Metal2 1.4 %.2f 1" $bank_length]
    return $lines
}
