#!/usr/bin/env tclsh
# Each phase bit alone between 50-ohm ports, with its coil and strap estimates as the chain places them

set root [pwd]
lappend auto_path [file join $root trim]
lappend auto_path [file join $root model]
lappend auto_path [file join $root sim]
package require phasetrim
package require phasesim

set freq 28e9
set chain_path [file join $root design/phase_shifter.spice]
set cells {1 bit5p6 2 bit11p2 3 bit22p5 4 bit45 5 bit90}

# Two decks keep .sp at six ports or fewer
set decks {{1 2 3} {4 5}}

interp alias {} fail {} phasesim::bench::fail bit_steps
interp alias {} env_value {} phasesim::bench::env_value bit_steps

proc magnitude_db {value} {
    lassign $value re im
    return [phasetrim::db [expr {hypot($re, $im)}]]
}

# The first five stages of the chain, each between its own ports, in the chain's order
proc bit_lines {} {
    set names {}
    foreach group [lrange $phasesim::stages::stage_groups 0 4] {
        lappend names {*}[lindex $group 2]
    }
    set lines [phasesim::stages::chain_includes $::chain_path]
    set count 0
    foreach line [split [phasesim::stages::stage_netlist $::chain_path] "\n"] {
        if {[lindex $line 0] in $names} {
            lappend lines $line
            incr count
        }
    }
    if {$count != [llength $names]} {
        fail "the chain holds $count of the bits' instances $names"
    }
    return $lines
}

# Both states of the ported stages; the others are ended in 50 ohms
proc run_deck {name ported} {
    set lines [list "* phase bits [join $ported {, }], each alone between its own ports" \
        ".include $::header" ".include $::netlist" {*}$::bits [phasesim::stages::pin_sources $::vdd]]
    for {set stage 1} {$stage <= 5} {incr stage} {
        set index [lsearch $ported $stage]
        if {$index < 0} {
            lappend lines "rin$stage s${stage}_in 0 50" "rout$stage s${stage}_out 0 50"
            continue
        }
        set a [expr {2 * $index + 1}]
        set b [expr {2 * $index + 2}]
        lappend lines "vp$a s${stage}_in 0 dc 0 ac 1 portnum $a z0 50"
        lappend lines "vp$b s${stage}_out 0 dc 0 ac 1 portnum $b z0 50"
    }
    lappend lines ".control" "set num_threads=1"
    foreach {run state} {reference 0 delay 31} {
        lappend lines [phasesim::stages::pin_alters $state $phasetrim::mid_code $::vdd]
        lappend lines [phasesim::stages::sweep [list $::freq]] "echo RUN $run"
        lappend lines {*}[phasesim::stages::PrintFrequencies 1]
        for {set index 0} {$index < [llength $ported]} {incr index} {
            lappend lines {*}[phasesim::stages::PrintPorts [expr {2 * $index + 1}] [expr {2 * $index + 2}] 1]
        }
    }
    lappend lines ".endc" ".end"
    phasesim::stages::RunDeck [file join $::dir $name.sp] $lines {reference delay} [list $::freq]
}

# Main
set dir [env_value SIGNOFF_DIR]
set netlist [phasesim::bench::netlist bit_steps $dir]
set header [env_value SIGNOFF_HEADER]
set vdd [env_value SIGNOFF_VDD]

try {
    set bits [bit_lines]
    set deck 0
    foreach ported $decks {
        incr deck
        set runs [run_deck bits_$deck $ported]
        set index 0
        foreach stage $ported {
            set a [expr {2 * $index + 1}]
            set b [expr {2 * $index + 2}]
            set reference [phasesim::ngspice::two_port $runs reference $a $b]
            set delay [phasesim::ngspice::two_port $runs delay $a $b]
            set cell [dict get $cells $stage]
            # the delay state lags, so its step is printed as a positive lag
            puts [format "step_%s_deg = %.4f" $cell [expr {-[phasetrim::step_deg $reference $delay]}]]
            puts [format "s11_reference_%s_db = %.4f" $cell [magnitude_db [lindex $reference 0]]]
            puts [format "s11_delay_%s_db = %.4f" $cell [magnitude_db [lindex $delay 0]]]
            puts [format "loss_reference_%s_db = %.4f" $cell [expr {-[magnitude_db [lindex $reference 1]]}]]
            puts [format "loss_delay_%s_db = %.4f" $cell [expr {-[magnitude_db [lindex $delay 1]]}]]
            incr index
        }
    }
} trap PHASETRIM message {
    fail $message
}
