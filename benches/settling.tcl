#!/usr/bin/env tclsh
# Settling bench: phase of the 180-degree stage after a state5 change, quasi-static

set root [pwd]
lappend auto_path [file join $root trim]
lappend auto_path [file join $root model]
lappend auto_path [file join $root sim]
package require phasetrim
package require phasesim

set freq 28e9
set chain_path [file join $root design/phase_shifter.spice]

# String codes of the slowest settling with the range bank out (codes 55 and 63), from a
# scan of string codes between 8 and 31 at both corners
# on the extracted core. Code 23 (about 0.6 V on the off island) is slowest at slow,
# because both devices of each tap tree gate are then close to off. Code 31 (the
# largest swing, 0.95 V at 1.08 V) is slowest at hot_low_supply.
set codes {23 31}

# state5 edge and transient
set edge_ns 10.0
set edge_length_ns 0.1
set step_ns 1.0
set window_ns 4000.0

# Instants: the edge, every 25 ns through the first 500 ns, 8 more to the window's
# end, then refine_count inside the bracket where the error last crosses 0.5 deg.
# The dense part is there because at code 31 the phase came within 0.5 deg and then
# swung out to 0.66 deg for about 60 ns. settling_ns is interpolated linearly in the
# error's magnitude between the last instant out and the next one.
set instant_step_ns 25.0
set dense_ns 500.0
set tail_count 8
set refine_count 6

set held_paths {
    xspdt.isl_plus_a xspdt.isl_plus_b xspdt.isl_minus_a xspdt.isl_minus_b
    xspdt.g_ser_plus xspdt.g_ser_minus xspdt.g_sh_plus xspdt.g_sh_minus
}
set island_paths [lrange $held_paths 0 3]

# old and new state5 level of each direction
set directions {rise {0 1} fall {1 0}}

# Two ngspice runs at a time
set parallel 2

interp alias {} fail {} phasesim::bench::fail settling
interp alias {} env_value {} phasesim::bench::env_value settling

# Lines of the 180-degree stage from the chain, between s6_in and s6_out
proc stage_lines {chain_path} {
    set names [lindex $phasesim::stages::stage_groups end 2]
    set lines [phasesim::stages::chain_includes $chain_path]
    set count 0
    foreach line [split [phasesim::stages::stage_netlist $chain_path] "\n"] {
        if {[lindex $line 0] in $names} {
            lappend lines $line
            incr count
        }
    }
    if {$count != [llength $names]} {
        fail "the chain holds $count of the stage's instances $names"
    }
    return $lines
}

proc deck_head {title} {
    list $title ".include $::header_path" ".include $::netlist_path" {*}$::stage
}

proc pin_lines {code state5_source} {
    set lines [list "vsup vdd 0 dc $::vdd" "vstate5 state5 0 $state5_source"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vtrim$bit trim$bit 0 dc [expr {(($code >> $bit) & 1) ? $::vdd : 0}]"
    }
    lappend lines "vtrim5 trim5 0 dc 0"
    return $lines
}

proc port_lines {} {
    list "vp1 s6_in 0 dc 0 ac 1 portnum 1 z0 50" "vp2 s6_out 0 dc 0 ac 1 portnum 2 z0 50"
}

proc sp_lines {label} {
    list "sp lin 1 $::freq $::freq" "echo RUN $label" "print frequency" \
        "print s_1_1" "print s_2_1" "print s_1_2" "print s_2_2"
}

proc write_deck {name lines} {
    phasesim::ngspice::write_text [file join $::dir $name.sp] [join [concat $lines {.endc .end}] "\n"]
    return $name
}

# Decks run $parallel at a time, each log checked for the faults that
# phasesim::ngspice::run looks for; returns a dict of name -> printed runs
proc run_decks {names} {
    set results [dict create]
    for {set first 0} {$first < [llength $names]} {incr first $::parallel} {
        set batch [lrange $names $first [expr {$first + $::parallel - 1}]]
        set channels {}
        foreach name $batch {
            set base [file join $::dir $name]
            lappend channels [open "|ngspice -b $base.sp > $base.log 2> $base.err" w]
        }
        set failures {}
        foreach name $batch channel $channels {
            if {[catch {close $channel} message]} {
                lappend failures "ngspice failed on $name.sp: $message"
            }
        }
        if {[llength $failures]} {
            fail [join $failures "; "]
        }
        foreach name $batch {
            set base [file join $::dir $name]
            set log [phasesim::ngspice::read_text $base.log]
            set text "$log\n[phasesim::ngspice::read_text $base.err]"
            foreach pattern $phasesim::ngspice::fault_patterns {
                if {[regexp -line $pattern $text match]} {
                    fail "ngspice reported '[string trim $match]' on $name.sp"
                }
            }
            dict set results $name [phasesim::ngspice::parse_runs $log]
        }
    }
    return $results
}

# S21 phase of one run, its frequency checked
proc run_phase {runs label} {
    set printed [lindex [phasesim::ngspice::value $runs $label frequency] 0]
    if {abs($printed - $::freq) > 1e-6 * $::freq} {
        fail "run $label simulated $printed Hz"
    }
    phasetrim::s21_phase_deg [phasesim::ngspice::two_port $runs $label 1 2]
}

# Plain .sp of the stage in both states at every code, no bias tee
proc plain_deck {} {
    set lines [deck_head "* settling: plain stage in both states"]
    lappend lines {*}[pin_lines [lindex $::codes 0] "dc 0"] {*}[port_lines] ".control" "set num_threads=1"
    foreach code $::codes {
        foreach state {0 1} {
            lappend lines "alter vstate5 dc = [expr {$state * $::vdd}]"
            for {set bit 0} {$bit < 5} {incr bit} {
                lappend lines "alter vtrim$bit dc = [expr {(($code >> $bit) & 1) ? $::vdd : 0}]"
            }
            lappend lines {*}[sp_lines c${code}s$state]
        }
    }
    write_deck plain $lines
}

# Bias transient of one change, no tone, the stage ended in 50 ohms
proc transient_deck {code direction old new} {
    set old_level [expr {$old * $::vdd}]
    set new_level [expr {$new * $::vdd}]
    set edge_end [expr {$::edge_ns + $::edge_length_ns}]
    set stop [expr {$::edge_ns + $::window_ns}]
    set lines [deck_head "* settling: bias transient at code $code, state5 $old to $new"]
    lappend lines {*}[pin_lines $code "pwl(0 $old_level ${::edge_ns}n $old_level ${edge_end}n $new_level)"]
    lappend lines "rin s6_in 0 50" "rout s6_out 0 50"
    set probes [lmap name [dict values $::held] {string cat "v(xcore.$name)"}]
    set name transient_c${code}_$direction
    lappend lines ".control" "set num_threads=1" "save [join $probes]" \
        "tran ${::step_ns}n ${stop}n 0 ${::step_ns}n" \
        "set wr_singlescale" "set wr_vecnames" "wrdata [file join $::dir $name.txt] [join $probes]"
    write_deck $name $lines
}

# Held voltage of every node at one instant after the edge
proc held_levels {waves time_ns} {
    set at [expr {($::edge_ns + $time_ns) * 1e-9}]
    set levels [dict create]
    dict for {path name} $::held {
        set key [string tolower "v(xcore.$name)"]
        if {![dict exists $waves $key]} {
            fail "the transient wrote no $key"
        }
        dict set levels $path [phasesim::settling::value_at [dict get $waves time] [dict get $waves $key] $at]
    }
    return $levels
}

# Stage at each instant, state pins at the new state and the held nodes fed
# through bench bias tees at their transient levels
proc held_deck {name code waves new times} {
    set lines [deck_head "* settling: stage at instants after the edge, nodes held"]
    lappend lines {*}[pin_lines $code "dc [expr {$new * $::vdd}]"] {*}[port_lines]
    lappend lines "* Bench bias tees, not part of the design: each source holds its node at the" \
        "* transient's level of the instant, behind 1 mH, which is open at 28 GHz."
    set index 0
    dict for {path net} $::held {
        incr index
        lappend lines "vhold$index hold$index 0 dc 0" "lhold$index hold$index xcore.$net 1m"
    }
    lappend lines ".control" "set num_threads=1"
    set run 0
    foreach time $times {
        set index 0
        dict for {path level} [held_levels $waves $time] {
            incr index
            lappend lines [format "alter vhold%d dc = %.9g" $index $level]
        }
        lappend lines {*}[sp_lines i$run]
        incr run
    }
    write_deck $name $lines
}

proc held_points {runs times} {
    set points {}
    set run 0
    foreach time $times {
        lappend points [list $time [run_phase $runs i$run]]
        incr run
    }
    return $points
}

# Sign-off's paths, and the held nets as named in the core simulated, schematic or extracted
proc setup {} {
    foreach {variable name} {dir SIGNOFF_DIR header_path SIGNOFF_HEADER netlist_path SIGNOFF_NETLIST vdd SIGNOFF_VDD} {
        set ::$variable [env_value $name]
    }
    set netlist [phasesim::ngspice::read_text $::netlist_path]
    set ::held [dict create]
    foreach path $::held_paths {
        dict set ::held $path [phasesim::inner_net $netlist rf_core $path]
    }
    set ::stage [stage_lines $::chain_path]
}

# Main, unless sourced by the tone check for its procedures
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

try {
    setup

    # plain phases and bias transients
    set cases {}
    foreach code $codes {
        foreach {direction change} $directions {
            lappend cases [list $code $direction {*}$change]
        }
    }
    set names {}
    foreach case $cases {
        lappend names [transient_deck {*}$case]
    }
    lappend names [plain_deck]
    set results [run_decks $names]
    set plain [dict get $results plain]
    foreach case $cases {
        lassign $case code direction old new
        set key c${code}_$direction
        set waves($key) [phasesim::settling::read_waveforms [file join $dir transient_$key.txt]]
        set old_phase($key) [run_phase $plain c${code}s$old]
        set final($key) [run_phase $plain c${code}s$new]
    }

    # coarse instants
    set coarse [phasesim::settling::instants $window_ns $instant_step_ns $dense_ns $tail_count]
    set names {}
    foreach case $cases {
        lassign $case code direction old new
        lappend names [held_deck held_c${code}_$direction $code $waves(c${code}_$direction) $new $coarse]
    }
    set results [run_decks $names]
    foreach case $cases {
        lassign $case code direction
        set key c${code}_$direction
        set points($key) [held_points [dict get $results held_$key] $coarse]
    }

    # Refined instants inside each bracket of the crossing. A phase that never
    # settles has no bracket, and settling_time refuses it below.
    set names {}
    foreach case $cases {
        lassign $case code direction old new
        set key c${code}_$direction
        set extra($key) {}
        catch {set extra($key) [phasesim::settling::refine $points($key) $final($key) $refine_count]}
        if {[llength $extra($key)]} {
            lappend names [held_deck refined_$key $code $waves($key) $new $extra($key)]
        }
    }
    set results [run_decks $names]
    foreach case $cases {
        lassign $case code direction
        set key c${code}_$direction
        if {[llength $extra($key)]} {
            set points($key) [lsort -real -index 0 [concat $points($key) \
                [held_points [dict get $results refined_$key] $extra($key)]]]
        }
    }

    # figures
    set refusals {}
    set by_case [dict create]
    set by_direction [dict create]
    set csv_rows [dict create]
    foreach case $cases {
        lassign $case code direction
        set key c${code}_$direction
        foreach point $points($key) {
            lassign $point time phase
            dict lappend csv_rows $code [list $time $direction $phase [phasesim::settling::error_deg $phase $final($key)]]
        }
        set start [phasesim::settling::error_deg [lindex $points($key) 0 1] $old_phase($key)]
        set end [phasesim::settling::error_deg [lindex $points($key) end 1] $final($key)]
        puts [format "start_difference_code%d_%s_deg = %.4f" $code $direction $start]
        puts [format "end_difference_code%d_%s_deg = %.4f" $code $direction $end]
        dict for {path level} [held_levels $waves($key) [lindex $points($key) end 0]] {
            if {$path in $island_paths} {
                puts [format "held_%s_code%d_%s_mv = %.3f" [lindex [split $path .] end] $code $direction \
                    [expr {$level * 1e3}]]
            }
        }
        if {[catch {phasesim::settling::end_points $points($key) $old_phase($key) $final($key)} message]} {
            lappend refusals "code $code, $direction: $message"
        }
        if {[catch {phasesim::settling::settling_time $points($key) $final($key)} time]} {
            lappend refusals "code $code, $direction: $time"
            continue
        }
        puts [format "settling_code%d_%s_ns = %.2f" $code $direction $time]
        dict set by_case $key $time
        dict lappend by_direction $direction $key
    }

    # every code in settling_codes.csv, the slowest one in settling.csv for the datasheet
    set all "time_ns,direction,code,phase_deg,error_deg\n"
    dict for {code rows} $csv_rows {
        foreach row $rows {
            lassign $row time direction phase error
            append all [format "%.3f,%s,%d,%.4f,%.4f\n" $time $direction $code $phase $error]
        }
    }
    phasesim::ngspice::write_text [file join $dir settling_codes.csv] $all
    if {[llength $refusals]} {
        fail [join $refusals "; "]
    }

    foreach direction [dict keys $directions] {
        set times [dict filter $by_case script {key time} {expr {$key in [dict get $by_direction $direction]}}]
        lassign [phasesim::settling::worst $times] key time
        puts [format "settling_%s_ns = %.2f" $direction $time]
    }
    lassign [phasesim::settling::worst $by_case] key time
    set worst_code [string range [lindex [split $key _] 0] 1 end]
    set slowest "time_ns,direction,phase_deg,error_deg\n"
    foreach row [dict get $csv_rows $worst_code] {
        append slowest [format "%.3f,%s,%.4f,%.4f\n" {*}$row]
    }
    phasesim::ngspice::write_text [file join $dir settling.csv] $slowest
    puts "settling_worst_code = $worst_code"
    puts [format "settling_ns = %.2f" $time]
} trap PHASETRIM message {
    fail $message
}
