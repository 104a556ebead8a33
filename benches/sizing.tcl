#!/usr/bin/env tclsh
# Sizing bench: two-ports of the five bits at the corner and its trim point, each size also perturbed

set root [pwd]
lappend auto_path [file join $root trim]
lappend auto_path [file join $root model]
lappend auto_path [file join $root sim]
package require phasetrim
package require phasesim

set trim_temp 27
set trim_vdd 1.2
set freqs {28e9}
set code $phasesim::sizing::trim_code
set chain_path [file join $root design/phase_shifter.spice]

# Three two-ports a deck keeps .sp at six ports
set slots_per_deck 3

interp alias {} fail {} phasesim::bench::fail sizing
interp alias {} env_value {} phasesim::bench::env_value sizing

# Instance lines of one stage between ports p<slot>_in and p<slot>_out, with its sizes,
# from the chain as drawn (view drawn), with each bit as its kind of stage at the sizes of
# the search (schematic) or at the sizes in its cell's file (drawn_schematic).
# A stage can sit in several slots of one deck, so its nets of its own get the slot's suffix.
proc two_port_lines {stage sizes view slot} {
    lassign [lindex $phasesim::stages::stage_groups [expr {$stage - 1}]] in_net out_net names
    set shared [list $in_net $out_net vss vdd {*}$phasesim::stages::pins]
    set lines {}
    foreach name $names {
        lassign [dict get $::instances $view $name] nodes rest
        set nodes [lmap node $nodes {expr {$node in $shared ? $node : "${node}_$slot"}}]
        set mapped [phasesim::stages::port_nodes $nodes $in_net $out_net p${slot}_in p${slot}_out]
        set tokens {}
        foreach token $rest {
            if {[regexp {^([a-z]+)=} $token -> parameter] && [dict exists $sizes $name.$parameter]} {
                set token "$parameter=[phasesim::sizing::netlist_value $name.$parameter [dict get $sizes $name.$parameter]]"
            }
            lappend tokens $token
        }
        lappend lines "${name}_$slot [join $mapped] [join $tokens]"
    }
    return $lines
}

# One deck of up to three two-ports, each item {label stage sizes view}, in both states at one code
proc run_deck {name header vdd items {code ""}} {
    if {$code eq ""} { set code $::code }
    set lines [list "* sizing two-ports: [join [lmap item $items {lindex $item 0}] {, }]" \
        ".include $header" ".include $::netlist_path" {*}$::stage_includes]
    set slot 0
    foreach item $items {
        incr slot
        lappend lines {*}[two_port_lines {*}[lrange $item 1 3] $slot]
    }
    lappend lines [phasesim::stages::pin_sources $vdd]
    for {set slot 1} {$slot <= [llength $items]} {incr slot} {
        set a [expr {2 * $slot - 1}]
        set b [expr {2 * $slot}]
        lappend lines "vp$a p${slot}_in 0 dc 0 ac 1 portnum $a z0 50"
        lappend lines "vp$b p${slot}_out 0 dc 0 ac 1 portnum $b z0 50"
    }
    lappend lines ".control" "set num_threads=1"
    foreach {run state} {bit0 0 bit1 63} {
        lappend lines [phasesim::stages::pin_alters $state $code $vdd]
        lappend lines [phasesim::stages::sweep $::freqs] "echo RUN $run"
        lappend lines {*}[phasesim::stages::PrintFrequencies [llength $::freqs]]
        for {set slot 1} {$slot <= [llength $items]} {incr slot} {
            lappend lines {*}[phasesim::stages::PrintPorts [expr {2 * $slot - 1}] [expr {2 * $slot}] [llength $::freqs]]
        }
    }
    lappend lines ".endc" ".end"
    set runs [phasesim::stages::RunDeck [file join $::dir $name.sp] $lines {bit0 bit1} $::freqs]

    set result {}
    set slot 0
    foreach item $items {
        incr slot
        foreach bit {0 1} {
            lappend result [list [lindex $item 0] [lindex $item 1] $bit \
                [phasesim::ngspice::two_port $runs bit$bit [expr {2 * $slot - 1}] [expr {2 * $slot}]]]
        }
    }
    return $result
}

# Every two-port at one condition, as {label stage bit S}
proc measure {condition header vdd items} {
    set result {}
    set deck 0
    for {set first 0} {$first < [llength $items]} {incr first $::slots_per_deck} {
        incr deck
        lappend result {*}[run_deck ${condition}_$deck $header $vdd \
            [lrange $items $first [expr {$first + $::slots_per_deck - 1}]]]
    }
    return $result
}

# Two-ports of the search with the extraction's effect added
# Each bit's stage as drawn differs from its schematic at the drawn sizes by what the
# extraction adds (capacitance at every node, coupling across the switches). That
# difference, taken at the sizes now in the cells' files, is added to every two-port of
# the bit, so the search moves the schematic's sizes on the extracted nodes. The search's
# step is then redrawn and extracted, which checks the prediction.
proc with_extraction {two_ports} {
    set found [dict create]
    foreach entry $two_ports {
        lassign $entry label stage bit s
        if {$label in {drawn drawn_schematic}} {
            dict set found $label,$stage,$bit $s
        }
    }
    set result {}
    foreach entry $two_ports {
        lassign $entry label stage bit s
        if {$label in {drawn drawn_schematic}} continue
        if {[dict exists $found drawn,$stage,$bit]} {
            set s [lmap value $s drawn [dict get $found drawn,$stage,$bit] schematic [dict get $found drawn_schematic,$stage,$bit] {
                lmap part $value a $drawn b $schematic { expr {$part + $a - $b} }
            }]
        }
        lappend result [list $label $stage $bit $s]
    }
    return $result
}

# Stage matrices keyed stage,bit of the unperturbed sizes
proc base_matrices {two_ports} {
    set matrices [dict create]
    foreach entry $two_ports {
        lassign $entry label stage bit s
        if {$label eq "base"} {
            dict set matrices $stage,$bit $s
        }
    }
    return $matrices
}

# Main
set dir [env_value SIGNOFF_DIR]
set netlist_path [env_value SIGNOFF_NETLIST]
set corner_header [env_value SIGNOFF_HEADER]
set corner_name [env_value SIGNOFF_CORNER]
set corner_vdd [env_value SIGNOFF_VDD]
set corner_temp [env_value SIGNOFF_TEMP]
if {[llength $argv] != 1} {
    fail "usage: tclsh benches/sizing.tcl SIZE_FILE"
}

try {
    set size_set [phasesim::sizing::names_of_file [lindex $argv 0]]
    phasesim::sizing::use_names $size_set
    set sizes [phasesim::sizing::read_sizes [lindex $argv 0]]

    # The chain as drawn, and with each drawn bit as its kind of stage at the sizes in its
    # cell's file. A search of the coils alone runs on the cells as extracted.
    set chain_text [phasesim::ngspice::read_text $chain_path]
    set views [dict create drawn $chain_text]
    if {$size_set eq "all"} {
        set expanded [phasesim::sizing::expand_cells $chain_text \
            [phasesim::sizing::cell_files [file join $root design] $chain_text]]
        dict set views schematic $expanded
        dict set views drawn_schematic $expanded
    } else {
        dict set views schematic $chain_text
    }
    set stage_includes [phasesim::stages::chain_includes $chain_path]
    foreach stage_file {line_stage filter_stage} {
        lappend stage_includes ".include [file join $root design $stage_file.spice]"
    }
    set instances [dict create]
    dict for {view text} $views {
        set path [file join $dir phase_shifter_$view.spice]
        set chosen [expr {$view eq "schematic" ? $phasesim::sizing::names : $phasesim::sizing::coil_names}]
        phasesim::ngspice::write_text $path [phasesim::sizing::sized_chain $text $sizes $chosen]
        lassign [phasesim::stages::chain_instances $path] ports chain
        foreach instance $chain {
            lassign $instance name nodes rest
            dict set instances $view $name [list $nodes $rest]
        }
    }

    # base stages, then each size perturbed in its own stage, and each bit as drawn and as
    # its schematic at the drawn sizes, both with the coils of this evaluation
    set items {}
    for {set stage 1} {$stage <= 6} {incr stage} {
        lappend items [list base $stage $sizes schematic]
    }
    set factor [expr {exp($phasesim::sizing::perturbation)}]
    foreach name $phasesim::sizing::names {
        set perturbed $sizes
        dict set perturbed $name [expr {[dict get $sizes $name] * $factor}]
        lappend items [list $name [phasesim::sizing::stage_of $name] $perturbed schematic]
    }
    if {$size_set eq "all"} {
        set coils [dict filter $sizes key xl*]
        for {set stage 1} {$stage <= 5} {incr stage} {
            lappend items [list drawn $stage $coils drawn] [list drawn_schematic $stage $coils drawn_schematic]
        }
    }

    # corner, and the trim point unless the corner is its own
    set trim_header [file join $dir trim_header.spice]
    phasesim::ngspice::write_text $trim_header \
        [phasesim::stages::header_at [phasesim::ngspice::read_text $corner_header] $trim_temp $trim_vdd]
    set measured(corner) [with_extraction [measure corner $corner_header $corner_vdd $items]]
    if {$corner_temp == $trim_temp && $corner_vdd == $trim_vdd} {
        set measured(trim) $measured(corner)
    } else {
        set measured(trim) [with_extraction [measure trim $trim_header $trim_vdd $items]]
    }

    # 180-degree stage at the ends of its codes, for the reach at the trim point
    set last_code [expr {$phasetrim::code_count - 1}]
    set ends [run_deck trim_ends_low $trim_header $trim_vdd [list [list code_low 6 $sizes drawn]] 0]
    lappend ends {*}[run_deck trim_ends_high $trim_header $trim_vdd [list [list code_high 6 $sizes drawn]] $last_code]
    lappend measured(trim) {*}$ends

    # numbers for the search
    set lines [list "# stage two-ports at 28 GHz, code $code, written by benches/sizing.tcl" \
        "corner $corner_name" "perturbation $phasesim::sizing::perturbation"]
    foreach name $phasesim::sizing::names {
        lappend lines [format "size %s %.9g" $name [dict get $sizes $name]]
    }
    foreach condition {corner trim} {
        foreach entry $measured($condition) {
            lassign $entry label stage bit s
            lappend lines "two_port $condition $label $stage $bit [join [concat {*}$s]]"
        }
    }
    lappend lines "end"
    phasesim::ngspice::write_text [file join $dir sizing_stages.txt] "[join $lines \n]\n"

    # figures of the unperturbed sizes
    set corner_states [phasesim::sizing::chain_states [base_matrices $measured(corner)]]
    set trim_matrices [base_matrices $measured(trim)]
    set trim_states [phasesim::sizing::chain_states $trim_matrices]
    set pair [dict create corner $corner_states trim $trim_states]
    foreach {key label} {trim_low code_low trim_high code_high} {
        set matrices $trim_matrices
        foreach entry $ends {
            lassign $entry entry_label stage bit s
            if {$entry_label eq $label} { dict set matrices 6,$bit $s }
        }
        dict set pair $key [phasesim::sizing::chain_states $matrices]
    }
    set figures [dict get [phasesim::sizing::figures [dict create $corner_name $pair]] $corner_name]
    puts [format "untrimmed_code16_rms_deg = %.4f" [dict get $figures untrimmed_rms_deg]]
    puts [format "untrimmed_code16_peak_deg = %.4f" [dict get $figures untrimmed_peak_deg]]
    puts [format "untrimmed_code16_spread_deg = %.4f" [dict get $figures spread_deg]]
    puts [format "drift_code16_rms_deg = %.4f" [dict get $figures drift_rms_deg]]
    puts [format "s11_worst_db = %.4f" [dict get $figures s11_worst_db]]
    puts [format "insertion_loss_worst_db = %.4f" [dict get $figures loss_worst_db]]
    puts [format "rms_amplitude_error_db = %.4f" [dict get $figures amplitude_rms_db]]
    puts [format "least_trim_range_deg = %.4f" [dict get $figures least_range_deg]]
    puts [format "reach_margin_deg = %.4f" [dict get $figures reach_margin_deg]]
} trap PHASETRIM message {
    fail $message
}
