#!/usr/bin/env tclsh
# Check of the settling bench's quasi-static phase against a 28 GHz tone through the stage

set root [pwd]
source [file join $root benches/settling.tcl]

set code 23
set direction rise
lassign [dict get $directions $direction] old new

# Mid-settling instant: the first on a 5 ns grid where the error is down to a few
# degrees, after the swing of the on switch
set search_ns {50.0 300.0 5.0}
set largest_error_deg 6.0
set least_error_deg 2.0

# Tone from a 50-ohm source at -36 dBm, small enough to stay linear. At 32 steps
# a period the trapezoidal rule alone lagged the stage by 1.4 deg, so the tone runs
# at 128, and a second run at a settled instant measures what is left of that lag.
set tone_amplitude 0.01
set tone_stop_ns 3.0
set tone_periods 28
set tone_step_ps [expr {1e12 / $freq / 128.0}]

proc tone_deck {name instant_ns} {
    set lines [deck_head "* settling: 28 GHz tone from [format %.1f $instant_ns] ns after the edge"]
    lappend lines {*}[pin_lines $::code "dc [expr {$::new * $::vdd}]"]
    lappend lines "vsource source 0 dc 0 sin(0 $::tone_amplitude $::freq)" \
        "rsource source s6_in 50" "rload s6_out 0 50"
    dict for {path level} [held_levels $::waves $instant_ns] {
        lappend lines [format ".ic v(xcore.%s)=%.9g" [dict get $::held $path] $level]
    }
    set probes [concat v(source) v(s6_out) [lmap net [dict values $::held] {string cat "v(xcore.$net)"}]]
    lappend lines ".control" "set num_threads=1" "save [join $probes]" \
        "tran ${::tone_step_ps}p ${::tone_stop_ns}n 0 ${::tone_step_ps}p" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata [file join $::dir $name.txt] [join $probes]"
    write_deck $name $lines
}

# S21 phase and dB of a tone run over the read window, and the largest difference
# of a held node's mean there from the bias transient
proc tone_reading {name instant_ns start stop} {
    set tone [phasesim::settling::read_waveforms [file join $::dir $name.txt]]
    set times [dict get $tone time]
    lassign [phasesim::settling::tone_phase $times [dict get $tone v(source)] $::freq $start $stop] \
        source_phase source_amplitude
    lassign [phasesim::settling::tone_phase $times [dict get $tone v(s6_out)] $::freq $start $stop] \
        output_phase output_amplitude

    # The source's open voltage is twice the incident wave.
    set phase [phasetrim::Wrap [expr {$output_phase - $source_phase}]]
    set db [expr {20.0 * log10(2.0 * $output_amplitude / $source_amplitude)}]

    set largest 0.0
    set levels [held_levels $::waves [expr {$instant_ns + 0.5 * ($start + $stop) * 1e9}]]
    dict for {path net} $::held {
        set mean [phasesim::settling::window_mean $times [dict get $tone [string tolower "v(xcore.$net)"]] $start $stop]
        set largest [expr {max($largest, abs($mean - [dict get $levels $path]))}]
    }
    list $phase $db $largest
}

try {
    setup
    set codes [list $code]

    # bias transient and the quasi-static phase on the search grid
    set results [run_decks [list [transient_deck $code $direction $old $new] [plain_deck]]]
    set final [run_phase [dict get $results plain] c${code}s$new]
    set waves [phasesim::settling::read_waveforms [file join $dir transient_c${code}_$direction.txt]]
    lassign $search_ns from to step
    set grid {}
    for {set index 0} {$from + $index * $step <= $to} {incr index} {
        lappend grid [expr {$from + $index * $step}]
    }
    set results [run_decks [list [held_deck grid $code $waves $new $grid]]]
    set instant ""
    foreach point [held_points [dict get $results grid] $grid] {
        lassign $point time phase
        set error [expr {abs([phasesim::settling::error_deg $phase $final])}]
        if {$error <= $largest_error_deg && $error >= $least_error_deg} {
            set instant $time
            break
        }
    }
    if {$instant eq ""} {
        fail "no instant from $from to $to ns lies between $least_error_deg and $largest_error_deg deg from the final phase"
    }

    # Tone runs from the instant and from a settled one near the window's end, each read
    # over its last periods and set against the quasi-static phase at the read's middle
    set settled [expr {$window_ns - 2.0 * $tone_stop_ns}]
    set stop [expr {$tone_stop_ns * 1e-9}]
    set start [expr {$stop - $tone_periods / $freq}]
    set offset_ns [expr {0.5 * ($start + $stop) * 1e9}]
    set middles [list [expr {$instant + $offset_ns}] [expr {$settled + $offset_ns}]]
    set results [run_decks [list [tone_deck tone $instant] [tone_deck tone_settled $settled]]]
    set results [run_decks [list [held_deck middles $code $waves $new $middles]]]
    lassign [held_points [dict get $results middles] $middles] quasi_static quasi_static_settled
    lassign [tone_reading tone $instant $start $stop] tone_phase tone_db tone_bias
    lassign [tone_reading tone_settled $settled $start $stop] settled_phase settled_db settled_bias

    # the same read half a window earlier, to show that the tone itself has settled
    set early_stop $start
    set early_start [expr {$start - 0.5 * $tone_periods / $freq}]
    lassign [tone_reading tone $instant $early_start $early_stop] early_phase

    set difference [phasetrim::Wrap [expr {$tone_phase - [lindex $quasi_static 1]}]]
    set settled_difference [phasetrim::Wrap [expr {$settled_phase - [lindex $quasi_static_settled 1]}]]
    puts "tone_code = $code"
    puts [format "tone_instant_ns = %.1f" $instant]
    puts [format "tone_read_middle_ns = %.3f" [lindex $middles 0]]
    puts [format "final_phase_deg = %.4f" $final]
    puts [format "quasi_static_phase_deg = %.4f" [lindex $quasi_static 1]]
    puts [format "quasi_static_error_from_final_deg = %.4f" [phasesim::settling::error_deg [lindex $quasi_static 1] $final]]
    puts [format "tone_phase_deg = %.4f" $tone_phase]
    puts [format "tone_early_phase_deg = %.4f" $early_phase]
    puts [format "tone_s21_db = %.3f" $tone_db]
    puts [format "tone_bias_difference_mv = %.3f" [expr {$tone_bias * 1e3}]]
    puts [format "tone_minus_quasi_static_deg = %.4f" $difference]
    puts [format "settled_tone_instant_ns = %.1f" $settled]
    puts [format "settled_quasi_static_phase_deg = %.4f" [lindex $quasi_static_settled 1]]
    puts [format "settled_tone_phase_deg = %.4f" $settled_phase]
    puts [format "settled_tone_minus_quasi_static_deg = %.4f" $settled_difference]
    puts [format "settled_tone_bias_difference_mv = %.3f" [expr {$settled_bias * 1e3}]]
    puts [format "method_difference_deg = %.4f" [phasetrim::Wrap [expr {$difference - $settled_difference}]]]
} trap PHASETRIM message {
    fail $message
}
