# Magic drawing of switch_driver, two inverters that drive the SPDT gates from state5

namespace eval switch_driver {
    variable cell switch_driver
    variable width 10.0

    # pads at the top and bottom edges
    variable pads {
        vss  {0.0 7.5 2.0 9.5}
        on_b {2.5 7.5 4.5 9.5}
        on   {5.5 7.5 7.5 9.5}
        vdd  {8.0 7.5 10.0 9.5}
        bit  {1.7 0.0 3.7 2.0}
    }
}

proc switch_driver::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc switch_driver::via1 {x y} {
    set h 0.155
    rect metal1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# One-finger device with its diffusion bottom at y and its gate centred on x.
# The nmos takes its gate contact on top and the pmos below, so that both face the gap between rows.
proc switch_driver::mos {type name w x y} {
    variable cell
    if {$type eq "nmos"} {
        set half 0.405
        set below 0.18
        set contacts {topc 1 botc 0}
    } else {
        set half 0.715
        set below 0.37
        set contacts {topc 0 botc 1}
    }
    box [expr {$x - $half}]um [expr {$y - $below}]um [expr {$x - $half}]um [expr {$y - $below}]um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l 0.13 nf 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    load $cell
}

proc switch_driver::draw {} {
    variable cell
    variable width
    variable pads

    load $cell

    # rows and rails
    set nmos_bottom 3.0
    set pmos_bottom 4.6
    set vss_rail {1.9 2.4}
    set vdd_rail {6.2 6.7}
    set gates {3.5 6.5}

    foreach x $gates index {1 2} {
        mos nmos mn$index 0.5 $x $nmos_bottom
        mos pmos mp$index 1.0 $x $pmos_bottom
    }

    # substrate tie under vss, well tie under vdd
    rect metal1 0.0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
    rect psd 0.5 2.0 9.5 2.3
    rect psc 0.57 2.07 9.43 2.23
    rect metal1 0.0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    rect nwell 1.5 4.29 8.5 7.0
    rect nsd 2.0 6.3 8.0 6.6
    rect nsc 2.07 6.37 7.93 6.53

    # gates, each with a stub to the left for its input
    foreach x $gates {
        rect metal1 [expr {$x - 0.13}] 3.64 [expr {$x + 0.13}] 4.46
        rect metal1 [expr {$x - 0.95}] 3.9 $x 4.2
        via1 [expr {$x - 0.8}] 4.05
    }

    # first inverter drives from its left strips, the second from its right ones
    lassign $gates x1 x2
    set out1 [expr {$x1 - 0.255}]
    set rail1 [expr {$x1 + 0.255}]
    set out2 [expr {$x2 + 0.255}]
    set rail2 [expr {$x2 - 0.255}]
    foreach rail [list $rail1 $rail2] {
        rect metal1 [expr {$rail - 0.13}] [lindex $vss_rail 1] [expr {$rail + 0.13}] 3.1
        rect metal1 [expr {$rail - 0.13}] 5.5 [expr {$rail + 0.13}] [lindex $vdd_rail 0]
    }
    foreach out [list $out1 $out2] {
        via1 $out 3.25
        via1 $out 5.1
        rect metal2 [expr {$out - 0.1}] 3.25 [expr {$out + 0.1}] 7.5
    }

    # on_b into the second gate, bit into the first
    rect metal2 $out1 3.95 [expr {$x2 - 0.8}] 4.15
    set bit_x [expr {$x1 - 0.8}]
    rect metal2 [expr {$bit_x - 0.1}] 2.0 [expr {$bit_x + 0.1}] 4.05

    # vss strap and vdd drop to the top pads
    rect metal2 0.3 [lindex $vss_rail 0] 1.3 7.5
    rect via1 0.4 1.95 1.2 2.35
    rect metal2 8.0 [lindex $vdd_rail 0] 10.0 7.5
    rect via1 8.1 6.25 9.9 6.65

    # pins
    foreach {name pad} $pads {
        rect metal2 {*}$pad
        label $name c metal2
        port make
    }

    select clear
    box 0 0 0 0
}

proc switch_driver::pins {} {
    variable pads
    set result [dict create]
    foreach {name pad} $pads {
        lassign $pad x1 y1 x2 y2
        dict set result $name [list [expr {round(($x1 + $x2) * 500.0) / 1000.0}] [expr {round(($y1 + $y2) * 500.0) / 1000.0}] metal2]
    }
    return $result
}
