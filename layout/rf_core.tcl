# Drawn core of the 180-degree bit: SPDT on top, state5 driver, trim bias below
# Run from the project's root (make layout); writes build/layout/rf_core.gds and the RF
# straps to build/layout/rf_core.straps

set layout_dir [file dirname [file normalize [info script]]]
set build_dir [file join [file dirname $layout_dir] build layout]
foreach block {spdt switch_driver trim_bias} {
    source [file join $layout_dir $block.tcl]
}

namespace eval rf_core {
    variable cell rf_core

    # Lower-left corners of the blocks. The driver sits under the SPDT's gate pads
    # and the trim bias below it, with routing channels in between.
    variable corners {spdt {-127.0 0.0} switch_driver {-5.0 -16.0} trim_bias {-34.4 -300.0}}
    variable instances {spdt xspdt switch_driver xdrv trim_bias xbias}
    variable offsets {}

    # Channel heights of the horizontal runs on Metal4 (state5 runs on Metal5)
    variable channels {bias_plus -30.0 bias_minus -34.0 vdd -20.0 vss -4.5 state5 -18.0}
    variable wire 1.0
}

proc rf_core::rect {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

# Square stack of metal and vias at a point, from one level to another
proc rf_core::stack {x y from to {half 0.8}} {
    set insets {1 0.06 2 0.06 3 0.06 4 0.06 5 0.35 6 0.05}
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {[dict get $insets $level] + 0.1}]
        rect via$level [expr {$x - $half + $inset}] [expr {$y - $half + $inset}] \
            [expr {$x + $half - $inset}] [expr {$y + $half - $inset}]
    }
}

# Straight wire of the standard width between two points on one axis
proc rf_core::run {layer x1 y1 x2 y2} {
    variable wire
    set half [expr {$wire / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc rf_core::level {layer} {
    return [string range $layer 5 end]
}

# Pin or probe point of a placed block, in the core's coordinates
proc rf_core::point {block name {kind pins}} {
    variable offsets
    lassign [dict get [${block}::$kind] $name] x y layer
    lassign [dict get $offsets $block] dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}] $layer]
}

proc rf_core::place {block} {
    variable corners
    variable instances
    variable offsets
    variable cell

    load $block
    select top cell
    lassign [box values] llx lly
    load $cell
    box values 0 0 0 0
    getcell $block
    identify [dict get $instances $block]
    select cell [dict get $instances $block]
    lassign [dict get $corners $block] x y
    move to [format %.3f $x] [format %.3f $y]
    select clear
    dict set offsets $block [list [expr {$x - $llx}] [expr {$y - $lly}]]
}

# Vertical on Metal3 from a pad up or down to a channel, across on Metal4, and on
# Metal3 again to the other pad. Pads on Metal2 are stacked up to Metal3 first.
proc rf_core::route {net from to} {
    variable channels
    set channel [dict get $channels $net]
    lassign $from x1 y1 layer1
    lassign $to x2 y2 layer2
    if {[level $layer1] < 3} { stack $x1 $y1 [level $layer1] 3 }
    if {[level $layer2] < 3} { stack $x2 $y2 [level $layer2] 3 }
    run metal3 $x1 $y1 $x1 $channel
    stack $x1 $channel 3 4
    run metal4 $x1 $channel $x2 $channel
    stack $x2 $channel 3 4
    run metal3 $x2 $channel $x2 $y2
}

# Port or probe label on a square of metal in the top cell
proc rf_core::tag {name point {port 0} {half 0.8}} {
    lassign $point x y layer
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

proc rf_core::draw {} {
    variable cell
    variable channels

    units microns
    snap internal
    spdt::draw
    switch_driver::draw
    trim_bias::draw

    load $cell -silent
    units microns
    snap internal
    foreach block {spdt switch_driver trim_bias} {
        place $block
    }

    # trim tap to the off arm's islands
    route bias_plus [point trim_bias bias_plus] [point spdt bias_plus]
    route bias_minus [point trim_bias bias_minus] [point spdt bias_minus]

    # gate lines, on_b to the plus arm and on to the minus arm, straight up on Metal3
    foreach {from to} {on_b on_plus on on_minus} {
        lassign [point switch_driver $from] x1 y1
        lassign [point spdt $to] x2 y2
        stack $x1 $y1 2 3
        run metal3 $x1 $y1 $x1 -2.0
        run metal3 $x1 -2.0 $x2 -2.0
        run metal3 $x2 -2.0 $x2 $y2
    }

    # supplies
    # The vss spine leaves the trim bias above its top edge and runs up beside the
    # driver, because the tree's Metal3 channels lie under the rail.
    set channel [dict get $channels vss]
    lassign [point spdt vss] spdt_x spdt_y
    lassign [point switch_driver vss] driver_x driver_y
    lassign [point trim_bias vss] bias_x bias_y
    set spine_y [expr {$bias_y + 2.3}]
    run metal2 $bias_x $bias_y $bias_x $spine_y
    stack $bias_x $spine_y 2 3
    run metal3 $bias_x $spine_y $bias_x $channel
    stack $bias_x $channel 3 4 0.5
    run metal4 $bias_x $channel $spdt_x $channel
    stack $spdt_x $channel 3 4 0.5
    run metal3 $spdt_x $channel $spdt_x $spdt_y
    run metal4 $driver_x $channel $driver_x $driver_y
    stack $driver_x $driver_y 2 4

    set channel [dict get $channels vdd]
    lassign [point trim_bias vdd] bias_x bias_y
    lassign [point switch_driver vdd] driver_x driver_y
    run metal3 $bias_x $bias_y $bias_x $channel
    stack $bias_x $channel 3 4
    run metal4 $bias_x $channel $driver_x $channel
    run metal4 $driver_x $channel $driver_x $driver_y
    stack $driver_x $driver_y 2 4

    # state5 on Metal5, over the trim bias, from its select pad to the driver input
    set channel [dict get $channels state5]
    lassign [point trim_bias select] select_x select_y
    lassign [point switch_driver bit] bit_x bit_y
    stack $select_x $select_y 3 5
    run metal5 $select_x $select_y $select_x $channel
    run metal5 $select_x $channel $bit_x $channel
    run metal5 $bit_x $channel $bit_x $bit_y
    stack $bit_x $bit_y 2 5

    # ports, in the schematic's order
    foreach name {in_plus in_minus out} {
        tag $name [point spdt $name] 1 3.0
    }
    tag state5 [point trim_bias select] 1
    foreach name {trim0 trim1 trim2 trim3 trim4} {
        tag $name [point trim_bias $name] 1
    }
    tag trim5 [point spdt bank] 1
    tag vdd [point trim_bias vdd] 1
    tag vss [point spdt vss] 1
    foreach name {gnd_plus gnd_minus gnd_bank} {
        tag $name [point spdt $name] 1 1.5
    }

    # inner nets that benches probe, named as the flat netlist names them
    tag xbias_tap [point trim_bias tap probes] 0 0.1
    foreach name {isl_plus_a isl_plus_b isl_minus_a isl_minus_b} {
        tag xspdt_$name [point spdt $name probes] 0 0.4
    }
    select clear
}

# Main
if {[catch {
    file mkdir $build_dir
    foreach old [glob -nocomplain -directory $build_dir *.mag] {
        file delete $old
    }
    cd $build_dir
    drc off
    rf_core::draw
    load rf_core
    writeall force
    gds write rf_core.gds

    # RF straps as drawn, for the inductance estimates (make straps)
    set channel [open rf_core.straps w]
    foreach strap [spdt::straps] {
        puts $channel $strap
    }
    close $channel
} message]} {
    puts stderr "rf_core: $message"
    exit 1
}
quit -noprompt
