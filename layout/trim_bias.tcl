# Magic drawing of trim_bias, the rppd string, its tap tree, select inverters and steering

namespace eval trim_bias {
    variable cell trim_bias

    # String column and tree grid, in um. Every tap has a slot of the same pitch and every
    # level-1 mux a band of two slots, so a tap enters its mux band at a fixed height.
    # The slot leaves 0.75 um of poly between the longest segments, because EXTBlock grows
    # 0.18 um from each and two marks closer than 0.31 um fail EXTB.b.
    variable string_x 1.2
    variable base_y 5.5
    variable slot 7.2
    variable band 14.4
    variable first_column 2.7
    variable column_pitch 10.9
    variable columns 6

    # Offsets inside a column, from its left edge
    variable at [dict create \
        channel_a 0.4 channel_b 1.0 ptap 1.8 na 2.805 nb 4.105 \
        select 5.2 select_b 6.0 pa 7.0 pb 8.5 ntap 9.8 well_left 6.285 well_right 10.25]

    # Heights inside a band, from its bottom
    variable track_a 8.6
    variable track_out 9.4
    variable track_b 10.2

    # Rails and top edge, from the bottom of band 0
    variable vdd_rail {248.2 250.2}
    variable vss_rail {250.7 252.7}

    variable flavors [dict create \
        n3_top   {sg13_lv_nmos 0.405 {w 3 topc 1 botc 0}} \
        n3_bot   {sg13_lv_nmos 0.405 {w 3 topc 0 botc 1}} \
        p6_top   {sg13_lv_pmos 0.715 {w 6 topc 1 botc 0}} \
        p6_bot   {sg13_lv_pmos 0.715 {w 6 topc 0 botc 1}} \
        n015_top {sg13_lv_nmos 0.435 {w 0.15 topc 1 botc 0}} \
        p03_top  {sg13_lv_pmos 0.715 {w 0.3 topc 1 botc 0}} \
        n03_top  {sg13_lv_nmos 0.405 {w 0.3 topc 1 botc 0}} \
        n03_bot  {sg13_lv_nmos 0.405 {w 0.3 topc 0 botc 1}}]
    variable celldefs [dict create]
}

proc trim_bias::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc trim_bias::pad {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc trim_bias::via1 {x y} {
    pad metal1 $x $y 0.155 0.155
    pad metal2 $x $y 0.155 0.155
    pad via1 $x $y 0.1 0.1
}

proc trim_bias::via2 {x y} {
    pad metal2 $x $y 0.155 0.155
    pad metal3 $x $y 0.155 0.155
    pad via2 $x $y 0.1 0.1
}

# Metal1 up to metal3. The metal2 landing is stretched to meet the minimum area.
proc trim_bias::stack {x y} {
    pad metal1 $x $y 0.155 0.155
    pad metal2 $x $y 0.155 0.25
    pad metal3 $x $y 0.155 0.155
    pad via1 $x $y 0.1 0.1
    pad via2 $x $y 0.1 0.1
}

# Generator cell of a flavour, made once and then placed by its lower left corner
proc trim_bias::place {flavor x y} {
    variable cell
    variable flavors
    variable celldefs
    box ${x}um ${y}um ${x}um ${y}um
    if {[dict exists $celldefs $flavor]} {
        getcell [dict get $celldefs $flavor]
        return
    }
    if {[string match r* $flavor]} {
        set length [string range $flavor 1 end]
        set name [string map {. _} $flavor]
        magic::gencell sg13g2::rppd $name w 1 l $length bar 0 guard 0 vias 0
    } else {
        set name $flavor
        lassign [dict get $flavors $flavor] generator half options
        magic::gencell sg13g2::$generator $name l 0.13 nf 1 \
            viasrc 0 viadrn 0 viagate 0 {*}$options
    }
    load $cell
    dict set celldefs $flavor [instance list celldef $name]
}

# Transistor by gate centre and lower edge of its cell
proc trim_bias::mos {flavor x y} {
    variable flavors
    set half [lindex [dict get $flavors $flavor] 1]
    place $flavor [expr {$x - $half}] $y
}

# rppd segment by centre, R1 at the top and R2 at the bottom
proc trim_bias::resistor {length y} {
    variable string_x
    place r$length [expr {$string_x - 0.7}] [expr {$y - $length / 2.0 - 0.61}]
}

proc trim_bias::column_x {level} {
    variable first_column
    variable column_pitch
    return [expr {$first_column + ($level - 1) * $column_pitch}]
}

proc trim_bias::band_y {row} {
    variable base_y
    variable band
    return [expr {$base_y + $row * $band}]
}

proc trim_bias::x {column name} {
    variable at
    return [expr {$column + [dict get $at $name]}]
}

# Two transmission gates into one output. Input a passes while select is low, b while it is high.
# The steering uses the same cell with the tap on the output track and the two arms on a and b.
proc trim_bias::mux {column y {steering 0}} {
    variable column_pitch
    variable at
    variable track_a
    variable track_out
    variable track_b

    set na [x $column na]
    set nb [x $column nb]
    set pa [x $column pa]
    set pb [x $column pb]
    mos n3_bot $na [expr {$y + 7.63}]
    mos n3_top $nb [expr {$y + 7.82}]
    mos p6_top $pa [expr {$y + 4.69}]
    mos p6_bot $pb [expr {$y + 4.63}]

    # select on the top contacts, select_b on the bottom ones
    rect metal1 [expr {$nb - 0.13}] [expr {$y + 11.14}] [expr {$pa + 0.13}] [expr {$y + 11.36}]
    stack [x $column select] [expr {$y + 11.25}]
    set bar [x $column select_b]
    rect metal1 [expr {$na - 0.13}] [expr {$y + 7.70}] [expr {$bar + 0.13}] [expr {$y + 7.86}]
    rect metal1 [expr {$bar - 0.13}] [expr {$y + 4.70}] [expr {$bar + 0.13}] [expr {$y + 7.86}]
    rect metal1 [expr {$bar - 0.13}] [expr {$y + 4.70}] [expr {$pb + 0.13}] [expr {$y + 4.86}]
    stack $bar [expr {$y + 6.5}]

    # source and drain strips onto the three tracks
    set ya [expr {$y + $track_a}]
    set yo [expr {$y + $track_out}]
    set yb [expr {$y + $track_b}]
    foreach strip [list [expr {$na - 0.255}] [expr {$pa - 0.255}]] {
        via1 $strip $ya
    }
    foreach strip [list [expr {$na + 0.255}] [expr {$nb - 0.255}] [expr {$pa + 0.255}] [expr {$pb - 0.255}]] {
        via1 $strip $yo
    }
    foreach strip [list [expr {$nb + 0.255}] [expr {$pb + 0.255}]] {
        via1 $strip $yb
    }

    if {$steering} {
        set a_from [expr {$na - 0.255}]
        set a_to [expr {$column + 10.5}]
        set b_from [expr {$nb + 0.255}]
        set out_from [expr {$column - 0.1}]
        set out_to [expr {$pb - 0.255}]
    } else {
        set a_from [x $column channel_a]
        set a_to [expr {$pa - 0.255}]
        set b_from [x $column channel_b]
        set out_from [expr {$na + 0.255}]
        set out_to [expr {$column + $column_pitch + [dict get $at channel_b] + 0.155}]
    }
    rect metal2 $a_from [expr {$ya - 0.1}] $a_to [expr {$ya + 0.1}]
    rect metal2 $b_from [expr {$yb - 0.1}] [expr {$pb + 0.255}] [expr {$yb + 0.1}]
    rect metal2 $out_from [expr {$yo - 0.1}] $out_to [expr {$yo + 0.1}]
}

# Select line inverter at the head of a column, input on select and output on select_b
proc trim_bias::inverter {column y} {
    set n [x $column nb]
    set p [x $column pa]
    mos n015_top $n [expr {$y + 10.595}]
    mos p03_top $p [expr {$y + 10.39}]

    rect metal1 [expr {$n - 0.13}] [expr {$y + 11.14}] [expr {$p + 0.13}] [expr {$y + 11.36}]
    stack [x $column select] [expr {$y + 11.25}]

    # output strips reach down to a metal2 bridge
    rect metal1 [expr {$n + 0.155}] [expr {$y + 10.2}] [expr {$n + 0.415}] [expr {$y + 10.93}]
    rect metal1 [expr {$p - 0.385}] [expr {$y + 10.2}] [expr {$p - 0.125}] [expr {$y + 10.93}]
    via1 [expr {$n + 0.285}] [expr {$y + 10.35}]
    via1 [expr {$p - 0.255}] [expr {$y + 10.35}]
    rect metal2 [expr {$n + 0.285}] [expr {$y + 10.25}] [expr {$p - 0.255}] [expr {$y + 10.45}]
    via2 [x $column select_b] [expr {$y + 10.35}]

    # sources to the tap strips
    rect metal1 [expr {[x $column ptap] - 0.08}] [expr {$y + 10.77}] [expr {$n - 0.155}] [expr {$y + 10.93}]
    rect metal1 [expr {$p + 0.125}] [expr {$y + 10.77}] [expr {[x $column ntap] + 0.08}] [expr {$y + 10.93}]
}

# Pull-downs that hold the on arm at 0 V, in the band below the steering
proc trim_bias::pulldowns {column y} {
    set na [x $column na]
    set nb [x $column nb]
    set plus [expr {$column + 8.0}]
    set minus [expr {$column + 10.5}]

    # xnpp on select_b, xnpm on select
    mos n03_bot $na [expr {$y + 7.63}]
    mos n03_top $nb [expr {$y + 10.52}]
    set bar [x $column select_b]
    rect metal1 [expr {$na - 0.13}] [expr {$y + 7.70}] [expr {$bar + 0.13}] [expr {$y + 7.86}]
    rect metal1 [expr {$bar - 0.13}] [expr {$y + 6.3}] [expr {$bar + 0.13}] [expr {$y + 7.86}]
    stack $bar [expr {$y + 6.5}]
    rect metal1 [expr {$nb - 0.13}] [expr {$y + 11.14}] [expr {[x $column select] + 0.155}] [expr {$y + 11.36}]
    stack [x $column select] [expr {$y + 11.25}]

    # sources to vss
    set tie [expr {[x $column ptap] - 0.08}]
    rect metal1 $tie [expr {$y + 8.07}] [expr {$na - 0.255}] [expr {$y + 8.23}]
    rect metal1 $tie [expr {$y + 10.77}] [expr {$nb - 0.255}] [expr {$y + 10.93}]

    # drains to the arms
    rect metal1 [expr {$na + 0.125}] [expr {$y + 8.07}] [expr {$na + 0.385}] [expr {$y + 8.6}]
    via1 [expr {$na + 0.255}] [expr {$y + 8.45}]
    rect metal2 [expr {$na + 0.255}] [expr {$y + 8.35}] $plus [expr {$y + 8.55}]
    via2 $plus [expr {$y + 8.45}]
    rect metal1 [expr {$nb + 0.125}] [expr {$y + 10.2}] [expr {$nb + 0.385}] [expr {$y + 10.93}]
    via1 [expr {$nb + 0.255}] [expr {$y + 10.35}]
    rect metal2 [expr {$nb + 0.255}] [expr {$y + 10.25}] $minus [expr {$y + 10.45}]
    via2 $minus [expr {$y + 10.35}]
}

proc trim_bias::draw {} {
    variable cell
    variable string_x
    variable base_y
    variable slot
    variable columns
    variable track_a
    variable track_out
    variable track_b
    variable vdd_rail
    variable vss_rail
    variable celldefs

    set celldefs [dict create]
    load $cell
    set top_y [expr {$base_y + [lindex $vss_rail 1]}]
    set vdd_low [expr {$base_y + [lindex $vdd_rail 0]}]
    set vdd_high [expr {$base_y + [lindex $vdd_rail 1]}]
    set vss_low [expr {$base_y + [lindex $vss_rail 0]}]
    set right [expr {[column_x $columns] + 11.6}]

    # string segments, code 0 at the bottom
    set lengths {}
    foreach count {8 15 8} length {2.67 4.13 5.59} {
        lappend lengths {*}[lrepeat $count $length]
    }
    set heads {}
    for {set index 0} {$index < 31} {incr index} {
        set length [lindex $lengths $index]
        set centre [expr {$base_y + ($index + 0.5) * $slot}]
        resistor $length $centre
        lappend heads [expr {$centre - $length / 2.0 - 0.24}] [expr {$centre + $length / 2.0 + 0.24}]
    }
    # top segment and dummies at the same 0.75 um poly gap as the longest segments
    set top_centre [expr {$base_y + 30.5 * $slot + 5.59 / 2.0 + 0.43 + 0.75 + 18.72 / 2.0 + 0.43}]
    resistor 18.72 $top_centre
    set top_head [expr {$top_centre + 18.72 / 2.0 + 0.24}]
    lappend heads [expr {$top_centre - 18.72 / 2.0 - 0.24}] $top_head

    # end dummies, each shorted to vss
    set low_dummy [expr {$base_y + 0.5 * $slot - 2 * 1.765 - 0.75}]
    resistor 2.67 $low_dummy
    set high_dummy [expr {$top_centre + 18.72 / 2.0 + 0.43 + 0.75 + 1.765}]
    resistor 2.67 $high_dummy
    set left [expr {$string_x - 1.16}]
    set edge [expr {$string_x - 0.9}]
    rect metal1 $left [expr {$low_dummy - 1.72}] $edge [expr {$low_dummy + 1.72}]
    rect metal1 $left [expr {$low_dummy - 1.72}] [expr {$string_x + 0.48}] [expr {$low_dummy - 1.43}]
    rect metal1 $left [expr {$low_dummy + 1.43}] [expr {$string_x + 0.48}] [expr {$low_dummy + 1.72}]
    rect metal1 $left [expr {$high_dummy - 1.72}] $edge [expr {$vss_low + 0.5}]
    rect metal1 $left [expr {$high_dummy - 1.72}] [expr {$string_x + 0.48}] [expr {$high_dummy - 1.43}]
    rect metal1 $left [expr {$high_dummy + 1.43}] [expr {$string_x + 0.48}] [expr {$high_dummy + 1.72}]
    rect via1 [expr {$left + 0.03}] [expr {$vss_low + 0.1}] [expr {$edge - 0.03}] [expr {$vss_low + 0.4}]

    # joints between segments, each one a tap
    rect metal1 [expr {$string_x - 0.48}] [expr {$low_dummy + 1.43}] [expr {$string_x + 0.48}] [expr {[lindex $heads 0] + 0.145}]
    for {set index 0} {$index < 31} {incr index} {
        set low [lindex $heads [expr {2 * $index + 1}]]
        set high [lindex $heads [expr {2 * $index + 2}]]
        rect metal1 [expr {$string_x - 0.48}] [expr {$low - 0.145}] [expr {$string_x + 0.48}] [expr {$high + 0.145}]
    }

    # vdd end of the top segment, up the right side past the dummy
    set side [expr {$string_x + 0.9}]
    rect metal1 [expr {$string_x - 0.48}] [expr {$top_head - 0.145}] [expr {$side + 0.26}] [expr {$top_head + 0.145}]
    rect metal1 $side [expr {$top_head - 0.145}] [expr {$side + 0.26}] [expr {$vdd_low + 0.5}]
    rect via1 [expr {$side + 0.03}] [expr {$vdd_low + 0.1}] [expr {$side + 0.23}] [expr {$vdd_low + 0.4}]

    # taps into the level 1 channel
    set first [column_x 1]
    for {set tap 0} {$tap < 32} {incr tap} {
        set y [expr {$base_y + $tap * $slot}]
        if {$tap == 0} {
            # the joint to the low dummy sits above the slot edge
            set y [expr {$base_y + 1.4}]
        }
        set row [expr {$tap / 2}]
        via1 $string_x $y
        if {$tap % 2 == 0} {
            set to [x $first channel_a]
            set up [expr {[band_y $row] + $track_a}]
        } else {
            set to [x $first channel_b]
            set up [expr {[band_y $row] + $track_b}]
        }
        rect metal2 $string_x [expr {$y - 0.1}] $to [expr {$y + 0.1}]
        via2 $to $y
        via2 $to $up
        rect metal3 [expr {$to - 0.1}] $y [expr {$to + 0.1}] $up
    }
    # code 0 is vss, tied to the first column's strip
    rect metal2 $string_x [expr {$base_y + 1.3}] [x $first ptap] [expr {$base_y + 1.5}]
    via1 [x $first ptap] [expr {$base_y + 1.4}]

    # tree, each mux in the top band of the rows it serves
    for {set level 1} {$level <= 5} {incr level} {
        set column [column_x $level]
        set span [expr {1 << ($level - 1)}]
        for {set index 0} {$index < 16 / $span} {incr index} {
            set row [expr {$index * $span + $span - 1}]
            mux $column [band_y $row]
            if {$level == 1} {
                continue
            }
            # input b from the same band, input a from the band below
            set y [band_y $row]
            set channel [x $column channel_b]
            via2 $channel [expr {$y + $track_out}]
            via2 $channel [expr {$y + $track_b}]
            rect metal3 [expr {$channel - 0.1}] [expr {$y + $track_out}] [expr {$channel + 0.1}] [expr {$y + $track_b}]
            set below [band_y [expr {$row - $span / 2}]]
            set channel [x $column channel_a]
            via2 $channel [expr {$below + $track_out}]
            via2 $channel [expr {$y + $track_a}]
            rect metal3 [expr {$channel - 0.1}] [expr {$below + $track_out}] [expr {$channel + 0.1}] [expr {$y + $track_a}]
        }
    }

    # steering beside the tree output, pull-downs below it
    set steer [column_x 6]
    mux $steer [band_y 15] 1
    pulldowns $steer [band_y 14]
    set output_y [expr {[band_y 15] + $track_out}]
    box [expr {[column_x 5] + 10.3}]um [expr {$output_y - 0.1}]um [expr {[column_x 5] + 10.5}]um [expr {$output_y + 0.1}]um
    label tap c metal2

    # arms up to their pads
    set arm_y [expr {$top_y - 2.0}]
    set plus [expr {$steer + 8.0}]
    set minus [expr {$steer + 10.5}]
    via2 $plus [expr {[band_y 15] + $track_b}]
    via2 $minus [expr {[band_y 15] + $track_a}]
    rect metal3 [expr {$plus - 0.1}] [expr {[band_y 14] + 8.45}] [expr {$plus + 0.1}] $arm_y
    rect metal3 [expr {$minus - 0.1}] [expr {[band_y 14] + 10.35}] [expr {$minus + 0.1}] $arm_y

    # per column, wells, tap strips, select lines and the select inverter
    set strip_low [expr {$base_y + 4.0}]
    set strip_high [expr {[band_y 16] + 11.6}]
    set line_low [expr {$base_y - 5.5}]
    for {set level 1} {$level <= $columns} {incr level} {
        set column [column_x $level]
        set ptap [x $column ptap]
        set ntap [x $column ntap]
        rect nwell [x $column well_left] [expr {$base_y + 4.3}] [x $column well_right] [expr {$strip_high + 0.3}]
        rect psd [expr {$ptap - 0.15}] $strip_low [expr {$ptap + 0.15}] $strip_high
        rect psc [expr {$ptap - 0.08}] [expr {$strip_low + 0.07}] [expr {$ptap + 0.08}] [expr {$strip_high - 0.07}]
        rect nsd [expr {$ntap - 0.15}] [expr {$strip_low + 0.6}] [expr {$ntap + 0.15}] $strip_high
        rect nsc [expr {$ntap - 0.08}] [expr {$strip_low + 0.67}] [expr {$ntap + 0.08}] [expr {$strip_high - 0.07}]
        rect metal1 [expr {$ptap - 0.08}] [expr {$base_y - 0.1}] [expr {$ptap + 0.08}] [expr {$vss_low + 0.5}]
        rect metal1 [expr {$ntap - 0.08}] [expr {$strip_low + 0.55}] [expr {$ntap + 0.08}] [expr {$vdd_low + 0.5}]
        rect metal1 [expr {$ptap - 0.155}] [expr {$vss_low + 0.05}] [expr {$ptap + 0.155}] [expr {$vss_low + 0.45}]
        rect metal1 [expr {$ntap - 0.155}] [expr {$vdd_low + 0.05}] [expr {$ntap + 0.155}] [expr {$vdd_low + 0.45}]
        rect via1 [expr {$ptap - 0.1}] [expr {$vss_low + 0.1}] [expr {$ptap + 0.1}] [expr {$vss_low + 0.4}]
        rect via1 [expr {$ntap - 0.1}] [expr {$vdd_low + 0.1}] [expr {$ntap + 0.1}] [expr {$vdd_low + 0.4}]

        set select [x $column select]
        set select_b [x $column select_b]
        rect metal3 [expr {$select - 0.1}] $line_low [expr {$select + 0.1}] [expr {$strip_high - 0.35}]
        rect metal3 [expr {$select_b - 0.1}] [expr {$base_y + 6.3}] [expr {$select_b + 0.1}] [expr {$strip_high - 1.25}]
        inverter $column [band_y 16]
    }

    # rails
    rect metal2 0 $vdd_low $right $vdd_high
    rect metal2 0 $vss_low $right $top_y
    rect metal3 [expr {$string_x - 1.0}] [expr {$vdd_low + 0.5}] [expr {$string_x + 1.0}] $top_y
    rect via2 [expr {$string_x - 0.8}] [expr {$vdd_low + 0.6}] [expr {$string_x + 0.8}] [expr {$vdd_high - 0.1}]

    # pins
    foreach {name pad} [pads] {
        lassign $pad x1 y1 x2 y2 layer
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }

    select clear
    box 0 0 0 0
}

# Pin pads as {x1 y1 x2 y2 layer}
proc trim_bias::pads {} {
    variable string_x
    variable base_y
    variable columns
    variable vdd_rail
    variable vss_rail
    set top_y [expr {$base_y + [lindex $vss_rail 1]}]
    set result {}
    for {set level 1} {$level <= $columns} {incr level} {
        set select [x [column_x $level] select]
        set name [expr {$level < $columns ? "trim[expr {$level - 1}]" : "select"}]
        lappend result $name [list [expr {$select - 1.0}] 0.0 [expr {$select + 1.0}] 2.0 metal3]
    }
    set steer [column_x $columns]
    lappend result bias_plus [list [expr {$steer + 7.0}] [expr {$top_y - 2.0}] [expr {$steer + 9.0}] $top_y metal3]
    lappend result bias_minus [list [expr {$steer + 9.5}] [expr {$top_y - 2.0}] [expr {$steer + 11.5}] $top_y metal3]
    lappend result vdd [list [expr {$string_x - 1.0}] [expr {$top_y - 2.0}] [expr {$string_x + 1.0}] $top_y metal3]
    set middle [expr {[column_x 3] + 5.0}]
    lappend result vss [list [expr {$middle - 1.0}] [expr {$top_y - 2.0}] [expr {$middle + 1.0}] $top_y metal2]
    return $result
}

proc trim_bias::pins {} {
    set result [dict create]
    foreach {name pad} [pads] {
        lassign $pad x1 y1 x2 y2 layer
        dict set result $name [list [expr {round(($x1 + $x2) * 500.0) / 1000.0}] [expr {round(($y1 + $y2) * 500.0) / 1000.0}] $layer]
    }
    return $result
}

# Inner nets that benches probe, as {x y layer} on their metal
proc trim_bias::probes {} {
    variable track_out
    set x [expr {[column_x 5] + 10.4}]
    set y [expr {[band_y 15] + $track_out}]
    return [dict create tap [list $x $y metal2]]
}
