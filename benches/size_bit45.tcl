#!/usr/bin/env tclsh
# Sizes of the 45-degree bit (xs4) off the MIM, on the stage cascade at the tt, ss and ff trim points

set root [pwd]
lappend auto_path [file join $root trim]
lappend auto_path [file join $root model]
lappend auto_path [file join $root sim]
package require phasetrim
package require phasesim

set freq 28e9
set trim_vdd 1.2
set slots_per_deck 3
set chain_path [file join $root design/phase_shifter.spice]

# Bypass on in the reference state, small MIM switched in for the delay state
set bypass_widths {20 40 80}
set mim_sides {5 6 7 8}
set shunt_widths {8 14 20}
set start_coils {120 180}
set secant_rounds 3

set move_limit 2.0
set step_tolerance 1.0

# Trim points and the corner runs they are taken from
set trim_points {tt typical ss slow ff fast}

proc usage {} {
    puts stderr "usage: tclsh benches/size_bit45.tcl RUNS OUT"
    puts stderr "RUNS holds the trim bench's run folders typical, slow and fast"
    exit 2
}

# The 45-degree stage of the chain between p<slot>_in and p<slot>_out, as the chain places it
# (coil, cell as its schematic, straps), with a candidate's sizes. Its nets of its own get the
# slot's suffix, so that several candidates share one deck.
proc candidate_lines {slot sizes} {
    lassign [lindex $phasesim::stages::stage_groups 3] in_net out_net names
    set lines {}
    foreach name $names {
        lassign [dict get $::stage4 $name] nodes rest
        set nodes [lmap node $nodes {
            switch -- $node [list $in_net {set _ p${slot}_in} $out_net {set _ p${slot}_out} \
                vss {set _ 0} vdd {set _ vdd} state3 {set _ bit} default {set _ ${node}_$slot}]
        }]
        set tokens {}
        foreach token $rest {
            if {$name eq "xl4" && [string match ind=* $token]} {
                set token [format "ind=%.4gp" [dict get $sizes lval]]
            } elseif {$name eq "xs4" && [regexp {^(cw|wbyp|wsh)=} $token -> parameter]} {
                set token [format "%s=%.4gu" $parameter [dict get $sizes $parameter]]
            }
            lappend tokens $token
        }
        lappend lines "${name}_$slot [join $nodes] [join $tokens]"
    }
    return $lines
}

# Sizes of a candidate as the coil's and the cell's lines write them
proc size_text {sizes} {
    dict with sizes {
        format "xl4 ind=%.4gp, bit45 cw=%.4gu wbyp=%.4gu wsh=%.4gu" $lval $cw $wbyp $wsh
    }
}

# One deck of up to three candidates between their own ports, both states at 28 GHz
proc run_deck {name point items} {
    set lines [list "* 45-degree bit candidates at the $point trim point" \
        ".include [dict get $::headers $point]" ".include [dict get $::netlists $point]" \
        {*}[phasesim::stages::chain_includes $::chain_path] \
        ".include [file join $::root design filter_stage.spice]"]
    set slot 0
    foreach sizes $items {
        incr slot
        lappend lines {*}[candidate_lines $slot $sizes]
    }
    lappend lines "vsup vdd 0 dc $::trim_vdd" "vbit bit 0 dc 0"
    for {set slot 1} {$slot <= [llength $items]} {incr slot} {
        set a [expr {2 * $slot - 1}]
        set b [expr {2 * $slot}]
        lappend lines "vp$a p${slot}_in 0 dc 0 ac 1 portnum $a z0 50"
        lappend lines "vp$b p${slot}_out 0 dc 0 ac 1 portnum $b z0 50"
    }
    lappend lines ".control" {*}[lmap path $::osdi_paths {string cat "pre_osdi " $path}] "set num_threads=1"
    foreach {run level} [list bit0 0 bit1 $::trim_vdd] {
        lappend lines "alter vbit dc = $level" [phasesim::stages::sweep [list $::freq]] "echo RUN $run"
        lappend lines {*}[phasesim::stages::PrintFrequencies 1]
        for {set slot 1} {$slot <= [llength $items]} {incr slot} {
            lappend lines {*}[phasesim::stages::PrintPorts [expr {2 * $slot - 1}] [expr {2 * $slot}] 1]
        }
    }
    lappend lines ".endc" ".end"
    set runs [phasesim::stages::RunDeck [file join $::out $name.sp] $lines {bit0 bit1} [list $::freq]]
    set result {}
    for {set slot 1} {$slot <= [llength $items]} {incr slot} {
        set a [expr {2 * $slot - 1}]
        set b [expr {2 * $slot}]
        lappend result [list [phasesim::ngspice::two_port $runs bit0 $a $b] \
            [phasesim::ngspice::two_port $runs bit1 $a $b]]
    }
    return $result
}

# Reference and delay matrices of every candidate at one trim point
proc measure {label point candidates} {
    set result {}
    set deck 0
    for {set first 0} {$first < [llength $candidates]} {incr first $::slots_per_deck} {
        incr deck
        lappend result {*}[run_deck ${label}_${point}_$deck $point \
            [lrange $candidates $first [expr {$first + $::slots_per_deck - 1}]]]
    }
    return $result
}

proc bit45_step {point pair} {
    set matrices [phasesim::bit45::with_stage4 [dict get $::matrices $point] {*}$pair]
    lindex [phasesim::chain_steps [phasesim::bit45::at_code $matrices $::phasetrim::mid_code]] 3
}

# Sizes of xs4 and its coil as the chain and the 45-degree cell give them, and the instances of
# the 45-degree stage with the cell as its schematic (::stage4)
proc landed_sizes {} {
    set text [phasesim::ngspice::read_text $::chain_path]
    set cells [phasesim::sizing::cell_files [file join $::root design] $text]
    set expanded [phasesim::sizing::expand_cells $text $cells]
    set path [file join $::out phase_shifter_expanded.spice]
    phasesim::ngspice::write_text $path $expanded
    lassign [phasesim::stages::chain_instances $path] ports instances
    set ::stage4 [dict create]
    foreach instance $instances {
        lassign $instance name nodes rest
        dict set ::stage4 $name [list $nodes $rest]
    }
    set chain [phasesim::sizing::chain_sizes $expanded]
    set sizes [dict create]
    foreach {name key scale} {xl4.ind lval 1e12 xs4.cw cw 1e6 xs4.wbyp wbyp 1e6 xs4.wsh wsh 1e6} {
        set value [dict get $chain $name]
        dict set sizes $key [format %.6g [expr {$value * $scale}]]
    }
    return $sizes
}

# Main
if {[llength $argv] != 2} usage
lassign $argv runs out
file mkdir $out
set out [file normalize $out]

try {
    # The kit's compact models, loaded as the sign-off command's own .spiceinit does
    if {![info exists env(PDK_ROOT)]} {
        phasesim::bit45::Refuse "PDK_ROOT is not set"
    }
    set osdi_paths {}
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $env(PDK_ROOT) ihp-sg13g2/libs.tech/ngspice/osdi $name.osdi]
        if {![file readable $path]} {
            phasesim::bit45::Refuse "$path is missing"
        }
        lappend osdi_paths $path
    }

    set headers [dict create]
    set netlists [dict create]
    set matrices [dict create]
    foreach {point corner} $trim_points {
        set dir [file join $runs $corner]
        dict set headers $point [file normalize [file join $dir trim_header.spice]]
        dict set netlists $point [file normalize [file join $dir cells.spice]]
        foreach path [list [dict get $headers $point] [dict get $netlists $point]] {
            if {![file readable $path]} {
                phasesim::bit45::Refuse "$path is missing, run the trim bench at $corner first"
            }
        }
        dict set matrices $point [phasesim::bit45::read_trim_point $dir $freq]
    }

    # These decks must give the trim bench's own stage 4
    set landed [landed_sizes]
    foreach {point corner} $trim_points {
        lassign [lindex [measure landed $point [list $landed]] 0] reference delay
        foreach bit {0 1} simulated [list $reference $delay] {
            set bench [dict get $matrices $point 4,$bit]
            set phase [expr {abs([phasetrim::wrap [expr {[phasetrim::s21_phase_deg $simulated]
                - [phasetrim::s21_phase_deg $bench]}]])}]
            set db [expr {abs([phasesim::bit45::MagnitudeDb [lindex $simulated 1]]
                - [phasesim::bit45::MagnitudeDb [lindex $bench 1]])}]
            if {$phase > 0.01 || $db > 0.01} {
                phasesim::bit45::Refuse [format "landed xs4 at %s, bit %d: %.4f deg and %.4f dB from the trim bench" \
                    $point $bit $phase $db]
            }
        }
    }
    set baseline [dict create]
    foreach {point corner} $trim_points {
        dict set baseline $point [phasesim::bit45::figures [dict get $matrices tt] [dict get $matrices $point]]
    }
    set s11_limit [expr {0.5 + max([dict get $baseline tt s11_worst_db], [dict get $baseline ss s11_worst_db],
        [dict get $baseline ff s11_worst_db])}]

    # Coil of each candidate by secant on its step in the cascade at tt
    set shapes {}
    foreach wbyp $bypass_widths {
        foreach cw $mim_sides {
            foreach wsh $shunt_widths {
                lappend shapes [dict create cw $cw wbyp $wbyp wsh $wsh]
            }
        }
    }
    set history [lmap shape $shapes {list}]
    foreach lval $start_coils {
        set candidates [lmap shape $shapes {dict replace $shape lval $lval}]
        set index 0
        foreach pair [measure start$lval tt $candidates] {
            lset history $index end+1 [list $lval [bit45_step tt $pair]]
            incr index
        }
    }
    for {set round 1} {$round <= $secant_rounds} {incr round} {
        set candidates {}
        foreach shape $shapes points $history {
            lassign [lindex $points end-1] l1 s1
            lassign [lindex $points end] l2 s2
            if {$s2 == $s1} {
                set lval $l2
            } else {
                set lval [expr {$l2 + (-45.0 - $s2) * ($l2 - $l1) / ($s2 - $s1)}]
            }
            set lval [expr {min(max($lval, 50.0), 600.0)}]
            lappend candidates [dict replace $shape lval [format %.4g $lval]]
        }
        set index 0
        foreach pair [measure secant$round tt $candidates] {
            lset history $index end+1 [list [dict get [lindex $candidates $index] lval] [bit45_step tt $pair]]
            incr index
        }
    }

    # Figures of the final coils at the three trim points
    set pairs [dict create]
    foreach {point corner} $trim_points {
        dict set pairs $point [measure final $point $candidates]
    }
    set judged {}
    set index 0
    foreach sizes $candidates {
        set candidate [dict create sizes $sizes]
        dict set candidate alone [phasesim::bit45::alone {*}[lindex [dict get $pairs tt] $index]]
        foreach {point corner} $trim_points {
            set stage4 [lindex [dict get $pairs $point] $index]
            set point_matrices [phasesim::bit45::with_stage4 [dict get $matrices $point] {*}$stage4]
            set typical_matrices [phasesim::bit45::with_stage4 [dict get $matrices tt] {*}[lindex [dict get $pairs tt] $index]]
            dict set candidate $point [phasesim::bit45::figures $typical_matrices $point_matrices]
        }
        lappend judged $candidate
        incr index
    }

    # Table of every candidate, then the pick
    set table [list "| lval | cw | wbyp | wsh | step alone | S11 alone ref / delay | loss alone ref / delay\
        | step in cascade tt | move ss / ff | process spread ss / ff | reach margin tt / ss / ff | untrimmed RMS tt\
        | cascade S11 worst | cascade loss worst |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    set rows [list [list $landed \
        [phasesim::bit45::alone [dict get $matrices tt 4,0] [dict get $matrices tt 4,1]] $baseline]]
    foreach candidate $judged {
        lappend rows [list [dict get $candidate sizes] [dict get $candidate alone] \
            [dict filter $candidate key tt ss ff]]
    }
    foreach row $rows {
        lassign $row sizes alone figures
        set alone_text [format "%.2f | %.1f / %.1f dB | %.2f / %.2f dB |" [dict get $alone step_deg] \
            [dict get $alone s11_reference_db] [dict get $alone s11_delay_db] \
            [dict get $alone loss_reference_db] [dict get $alone loss_delay_db]]
        set s11 [tcl::mathfunc::max {*}[lmap point {tt ss ff} {dict get $figures $point s11_worst_db}]]
        set loss [tcl::mathfunc::max {*}[lmap point {tt ss ff} {dict get $figures $point loss_worst_db}]]
        lappend table [format "| %sp | %su | %su | %su | %s %.2f | %+.2f / %+.2f | %.2f / %.2f | %.2f / %.2f / %.2f | %.2f | %.2f dB | %.2f dB |" \
            [dict get $sizes lval] [dict get $sizes cw] [dict get $sizes wbyp] [dict get $sizes wsh] $alone_text \
            [lindex [dict get $figures tt steps] 3] \
            [lindex [dict get $figures ss moves] 3] [lindex [dict get $figures ff moves] 3] \
            [dict get $figures ss process_spread_deg] [dict get $figures ff process_spread_deg] \
            [dict get $figures tt reach_margin_deg] [dict get $figures ss reach_margin_deg] \
            [dict get $figures ff reach_margin_deg] [dict get $figures tt untrimmed_rms_deg] $s11 $loss]
    }
    phasesim::ngspice::write_text [file join $out candidates.md] "[join $table \n]\n"
    puts [join $table \n]

    set best [phasesim::bit45::pick $judged $move_limit $step_tolerance $s11_limit]
    puts ""
    puts [format "pick (move at most %.1f deg, step within %.1f deg, cascade S11 at most %.2f dB): xs4 %s" \
        $move_limit $step_tolerance $s11_limit [size_text [dict get $best sizes]]]
} trap PHASETRIM message {
    puts stderr "size_bit45: $message"
    exit 1
}
