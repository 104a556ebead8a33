#!/usr/bin/env tclsh
# Trim bench: stage two-ports at 27 C and 1.2 V, code pick, whole chain at the corner

set root [pwd]
lappend auto_path [file join $root trim]
lappend auto_path [file join $root model]
lappend auto_path [file join $root sim]
package require phasetrim
package require phasesim

set trim_temp 27
set trim_vdd 1.2
set freq 28e9
set freqs [list $freq]

# The trim-point stages are swept over the band in 0.5 GHz steps, and a code table is
# picked at every point, one a channel. The 28 GHz table is the product's. The corner
# chain runs with it over the band in 1 GHz steps, and the channels of those steps run
# once more with their own codes.
set band {26e9 26.5e9 27e9 27.5e9 28e9 28.5e9 29e9 29.5e9 30e9}
set band_index [lsearch -exact $band $freq]
set corner_band {26e9 27e9 28e9 29e9 30e9}
set corner_index [lsearch -exact $corner_band $freq]
set channel_figures {26e9 27e9 29e9 30e9}
set chain_path [file join $root design/phase_shifter.spice]

interp alias {} fail {} phasesim::bench::fail trim
interp alias {} env_value {} phasesim::bench::env_value trim

proc magnitude_db {value} {
    lassign $value re im
    return [phasetrim::db [expr {hypot($re, $im)}]]
}

# S matrices of one stage over the band, read back out of its band file
proc stage_band {sweeps key path comment} {
    phasetrim::touchstone::write $path $::band [dict get $sweeps $key] $comment
    phasetrim::touchstone::read $path $::band
}

# Cascade of the six stages in one state, from a dict of stage,bit matrices
proc chain_at {matrices state} {
    set chain {}
    for {set stage 1} {$stage <= 6} {incr stage} {
        lappend chain [dict get $matrices $stage,[expr {($state >> ($stage - 1)) & 1}]]
    }
    return [phasetrim::cascade $chain]
}

# One state of the cascade at one code
proc cascade_state {state code} {
    set chain {}
    for {set stage 1} {$stage <= 5} {incr stage} {
        lappend chain $::stage_s($stage,[expr {($state >> ($stage - 1)) & 1}])
    }
    lappend chain $::stage_s(6,[expr {($state >> 5) & 1}],$code)
    return [phasetrim::cascade $chain]
}

# Main
set dir [env_value SIGNOFF_DIR]
set netlist_path [phasesim::bench::netlist trim $dir]
set corner_header [env_value SIGNOFF_HEADER]
set corner_vdd [env_value SIGNOFF_VDD]

# A mismatch sample runs the 28 GHz pick and chain alone. The band, the channel tables
# and the per-bit drift and moves come from the nominal runs, and they doubled the
# bench's time in the 40 samples.
if {[catch {phasesim::stages::mismatch_sample [phasesim::ngspice::read_text $corner_header]} sample]} {
    fail $sample
}
if {$sample} {
    set band [list $freq]
    set band_index 0
    set corner_band [list $freq]
    set corner_index 0
    set channel_figures {}
}

# Refusals of the package end the run with their message
try {
    # Tap name in the core as simulated, schematic or extracted
    set tap_net [phasesim::inner_net [phasesim::ngspice::read_text $netlist_path] rf_core xbias.tap]

    set trim_header [file join $dir trim_header.spice]
    phasesim::ngspice::write_text $trim_header \
        [phasesim::stages::header_at [phasesim::ngspice::read_text $corner_header] $trim_temp $trim_vdd]

    # stage two-ports at the trim point
    set all_codes [phasetrim::codes]
    set mid_code $phasetrim::mid_code
    set trim_sweeps [phasesim::stages::measure $dir stages $trim_header $netlist_path $chain_path \
        $trim_vdd $band $all_codes $tap_net]
    set band_sweeps [dict create]
    foreach bit {0 1} {
        for {set stage 1} {$stage <= 5} {incr stage} {
            dict set band_sweeps $stage,$bit [stage_band $trim_sweeps $stage,$bit \
                [file join $dir stage${stage}_bit$bit.s2p] "stage $stage, bit $bit, 27 C, 1.2 V"]
            set stage_s($stage,$bit) [lindex [dict get $band_sweeps $stage,$bit] $band_index]
        }
        foreach code $all_codes {
            dict set band_sweeps 6,$bit,$code [stage_band $trim_sweeps 6,$bit,$code \
                [file join $dir stage6_select${bit}_code$code.s2p] "stage 6, select $bit, code $code, 27 C, 1.2 V"]
            set stage_s(6,$bit,$code) [lindex [dict get $band_sweeps 6,$bit,$code] $band_index]
        }
    }

    # cascade of the 64 states over the 64 codes
    set phases [dict create]
    for {set state 0} {$state < 64} {incr state} {
        set row {}
        foreach code $all_codes {
            set cascaded($state,$code) [cascade_state $state $code]
            lappend row [phasetrim::s21_phase_deg $cascaded($state,$code)]
        }
        dict set phases $state [phasetrim::unwrap $row]
    }
    set pick [phasetrim::pick $phases]
    set codes [dict get $pick codes]
    phasetrim::write_codes [file join $dir codes.csv] $codes

    # code table a channel, each from the cascade at its own point of the band
    if {!$sample} {
        set channel_tables [dict create]
        set index 0
        foreach band_freq $band {
            set table [dict get [phasetrim::cascade_table [phasetrim::at_point $band_sweeps $index]] phases]
            set rows [dict create]
            set state 0
            foreach row $table {
                dict set rows $state [phasetrim::unwrap $row]
                incr state
            }
            dict set channel_tables $band_freq $rows
            incr index
        }
        set channel_picks [phasetrim::channel_pick $channel_tables $band]
        set channel_codes [dict create]
        dict for {channel channel_pick} $channel_picks {
            dict set channel_codes $channel [dict get $channel_pick codes]
        }
        phasetrim::write_channel_codes [file join $dir codes_channels.csv] $band $channel_codes
        if {[dict get $channel_codes $freq] ne $codes} {
            fail "the 28 GHz column of the channel table differs from the 28 GHz code table"
        }
    }

    # untrimmed: every state at the code picked for state 0, and every state at the middle code
    set untrimmed {}
    set untrimmed_mid {}
    for {set state 0} {$state < 64} {incr state} {
        lappend untrimmed [phasetrim::s21_phase_deg $cascaded($state,[lindex $codes 0])]
        lappend untrimmed_mid [phasetrim::s21_phase_deg $cascaded($state,$mid_code)]
    }

    # reach: least trim range over the states, both windows, against the spread at the middle code
    set phase_rows {}
    for {set state 0} {$state < 64} {incr state} { lappend phase_rows [dict get $phases $state] }
    set errors [phasesim::map_errors $phase_rows $mid_code]
    set least_range [phasesim::least_trim_range $errors]
    set spread [dict get [phasesim::code_spread $errors $mid_code] spread_deg]

    # cascade after trim at the trim point
    set trim_point_phase {}
    for {set state 0} {$state < 64} {incr state} {
        lappend trim_point_phase [phasetrim::s21_phase_deg $cascaded($state,[lindex $codes $state])]
    }

    # identity at the trim point: tap voltage and cascade against chain
    set check_states [list 0 45]
    set points {}
    foreach state $check_states { lappend points [list $state [lindex $codes $state]] }
    set check_runs [phasesim::stages::chain_deck $dir identity $trim_header $netlist_path $chain_path \
        $trim_vdd $points $freqs $tap_net]
    set tap_stage [dict get $trim_sweeps tap]
    set tap_chain [phasesim::ngspice::value $check_runs tap v(x1.xcore.$tap_net)]
    set tap_difference_uv [expr {abs($tap_stage - $tap_chain) * 1e6}]
    set phase_difference 0.0
    set db_difference 0.0
    foreach state $check_states {
        set code [lindex $codes $state]
        set chain_s [phasesim::ngspice::two_port $check_runs p$state 1 2]
        set cascade_s $cascaded($state,$code)
        set delta [expr {abs([phasetrim::wrap [expr {[phasetrim::s21_phase_deg $chain_s] - [phasetrim::s21_phase_deg $cascade_s]}]])}]
        set phase_difference [expr {max($phase_difference, $delta)}]
        set delta [expr {abs([magnitude_db [lindex $chain_s 1]] - [magnitude_db [lindex $cascade_s 1]])}]
        set db_difference [expr {max($db_difference, $delta)}]
    }

    # whole chain at the corner with the picked codes
    set points {}
    for {set state 0} {$state < 64} {incr state} { lappend points [list $state [lindex $codes $state]] }
    set corner_runs [phasesim::stages::chain_deck $dir corner $corner_header $netlist_path $chain_path \
        $corner_vdd $points $corner_band]
    set chain_phase {}
    set chain_s21_db {}
    set chain_s11_db {}
    for {set state 0} {$state < 64} {incr state} {
        set s [phasesim::ngspice::two_port $corner_runs p$state 1 2 $corner_index [llength $corner_band]]
        lappend chain_phase [phasetrim::s21_phase_deg $s]
        lappend chain_s21_db [magnitude_db [lindex $s 1]]
        lappend chain_s11_db [magnitude_db [lindex $s 0]]
    }
    set rms [phasetrim::rms_phase_error $chain_phase]

    # band, codes of 28 GHz held
    set band_rms {}
    foreach band_freq $corner_band {
        set index [lsearch -exact $corner_band $band_freq]
        set phases {}
        for {set state 0} {$state < 64} {incr state} {
            lappend phases [phasetrim::s21_phase_deg \
                [phasesim::ngspice::two_port $corner_runs p$state 1 2 $index [llength $corner_band]]]
        }
        lappend band_rms [phasetrim::rms_phase_error $phases]
    }

    # each channel's own codes at its frequency
    if {!$sample} {
        set channel_rms [dict create]
        foreach channel $channel_figures {
            set channel_points {}
            set state 0
            foreach code [dict get $channel_codes $channel] {
                lappend channel_points [list $state $code]
                incr state
            }
            set name channel_[format %.1f [expr {$channel / 1e9}]]ghz
            set channel_runs [phasesim::stages::chain_deck $dir [string map {. _} $name] $corner_header \
                $netlist_path $chain_path $corner_vdd $channel_points [list $channel]]
            set phases {}
            for {set state 0} {$state < 64} {incr state} {
                lappend phases [phasetrim::s21_phase_deg [phasesim::ngspice::two_port $channel_runs p$state 1 2]]
            }
            dict set channel_rms $channel [phasetrim::rms_phase_error $phases]
        }
    }

    # drift of each bit and its move from the typical trim point
    if {!$sample} {
        # stage two-ports at the corner's own supply and temperature
        set corner_sweeps [phasesim::stages::measure $dir corner_stages $corner_header $netlist_path $chain_path \
            $corner_vdd $freqs [list $mid_code]]
        foreach bit {0 1} {
            for {set stage 1} {$stage <= 5} {incr stage} {
                set corner_s($stage,$bit) [lindex [dict get $corner_sweeps $stage,$bit] 0]
            }
            set corner_s(6,$bit) [lindex [dict get $corner_sweeps 6,$bit,$mid_code] 0]
        }

        # Step of each bit from the trim point to the corner, alone between 50 ohms and
        # in the cascade with every other bit in its reference state and the middle code
        set trim_point_matrices [dict create]
        set corner_matrices [dict create]
        for {set stage 1} {$stage <= 6} {incr stage} {
            foreach bit {0 1} {
                if {$stage == 6} {
                    dict set trim_point_matrices 6,$bit $stage_s(6,$bit,$mid_code)
                } else {
                    dict set trim_point_matrices $stage,$bit $stage_s($stage,$bit)
                }
                dict set corner_matrices $stage,$bit $corner_s($stage,$bit)
            }
        }
        set reference_drift {}
        set delay_drift {}
        set step_drift {}
        set chain_step_drift {}
        for {set stage 1} {$stage <= 6} {incr stage} {
            foreach bit {0 1} name {reference_drift delay_drift} {
                lappend $name [phasetrim::wrap [expr {[phasetrim::s21_phase_deg [dict get $corner_matrices $stage,$bit]]
                    - [phasetrim::s21_phase_deg [dict get $trim_point_matrices $stage,$bit]]}]]
            }
            set alone_trim [phasetrim::step_deg [dict get $trim_point_matrices $stage,0] [dict get $trim_point_matrices $stage,1]]
            set alone_corner [phasetrim::step_deg [dict get $corner_matrices $stage,0] [dict get $corner_matrices $stage,1]]
            lappend step_drift [phasetrim::wrap [expr {$alone_corner - $alone_trim}]]
            set state [expr {1 << ($stage - 1)}]
            set in_trim [phasetrim::step_deg [chain_at $trim_point_matrices 0] [chain_at $trim_point_matrices $state]]
            set in_corner [phasetrim::step_deg [chain_at $corner_matrices 0] [chain_at $corner_matrices $state]]
            lappend chain_step_drift [phasetrim::wrap [expr {$in_corner - $in_trim}]]
        }

        # Step of each bit in the cascade at this trim point against the typical trim point,
        # every other bit in its reference state and the middle code
        set trim_header_text [phasesim::ngspice::read_text $trim_header]
        set typical_text [phasesim::stages::header_typical $trim_header_text $trim_temp $trim_vdd]
        if {$typical_text eq $trim_header_text} {
            set typical_matrices $trim_point_matrices
        } else {
            set typical_header [file join $dir typical_trim_header.spice]
            phasesim::ngspice::write_text $typical_header $typical_text
            set typical_sweeps [phasesim::stages::measure $dir typical_stages $typical_header $netlist_path \
                $chain_path $trim_vdd $freqs [list $mid_code]]
            set typical_matrices [dict create]
            for {set stage 1} {$stage <= 6} {incr stage} {
                foreach bit {0 1} {
                    set key [expr {$stage == 6 ? "6,$bit,$mid_code" : "$stage,$bit"}]
                    dict set typical_matrices $stage,$bit [lindex [dict get $typical_sweeps $key] 0]
                }
            }
        }
        set step_moves [phasesim::step_moves $typical_matrices $trim_point_matrices]
    }

    # code table with phase error and loss
    set table "state,code,phase_error_deg,loss_db\n"
    set reference [lindex $chain_phase 0]
    for {set state 0} {$state < 64} {incr state} {
        set error [phasetrim::wrap [expr {[lindex $chain_phase $state] - $reference + $state * 5.625}]]
        append table [format "%d,%d,%.3f,%.3f\n" $state [lindex $codes $state] $error [expr {-[lindex $chain_s21_db $state]}]]
    }
    phasesim::ngspice::write_text [file join $dir trim_table.csv] $table

    puts [format "rms_phase_error_deg = %.4f" $rms]
    puts [format "insertion_loss_worst_db = %.4f" [phasetrim::worst_loss_db $chain_s21_db]]
    puts [format "rms_amplitude_error_db = %.4f" [phasetrim::rms_amplitude_error_db $chain_s21_db]]
    puts [format "s11_worst_db = %.4f" [phasetrim::worst_s11_db $chain_s11_db]]
    puts [format "rms_within_limit = %d" [expr {$rms <= 5.0}]]
    puts [format "untrimmed_rms_phase_error_deg = %.4f" [phasetrim::rms_phase_error $untrimmed]]
    # code16 in these names is the string's code 16 with the bank out (code 48)
    puts [format "untrimmed_code16_rms_deg = %.4f" [phasetrim::rms_phase_error $untrimmed_mid]]
    puts [format "untrimmed_code16_peak_deg = %.4f" [phasetrim::peak_phase_error $untrimmed_mid]]
    puts [format "trim_point_rms_deg = %.4f" [dict get $pick rms_deg]]
    puts [format "rail_codes = %d" [phasetrim::rail_codes $codes]]
    puts [format "drift_rms_deg = %.4f" [phasetrim::drift_rms $trim_point_phase $chain_phase]]
    puts [format "state0_code = %d" [lindex $codes 0]]
    puts [format "untrimmed_code16_spread_deg = %.4f" $spread]
    puts [format "least_trim_range_deg = %.4f" $least_range]
    puts [format "reach_margin_deg = %.4f" [expr {$least_range - $spread}]]
    if {!$sample} {
        foreach band_freq $corner_band value $band_rms {
            if {$band_freq in $channel_figures} {
                set ghz [expr {round($band_freq / 1e9)}]
                puts [format "rms_phase_error_%dghz_deg = %.4f" $ghz $value]
                puts [format "rms_phase_error_%dghz_channel_deg = %.4f" $ghz [dict get $channel_rms $band_freq]]
                puts [format "trim_point_rms_%dghz_channel_deg = %.4f" $ghz \
                    [dict get $channel_picks $band_freq rms_deg]]
            }
        }
        for {set bit 0} {$bit < 6} {incr bit} {
            puts [format "reference_drift_bit%d_deg = %.4f" $bit [lindex $reference_drift $bit]]
            puts [format "delay_drift_bit%d_deg = %.4f" $bit [lindex $delay_drift $bit]]
            puts [format "step_drift_bit%d_deg = %.4f" $bit [lindex $step_drift $bit]]
            puts [format "chain_step_drift_bit%d_deg = %.4f" $bit [lindex $chain_step_drift $bit]]
        }
        set worst_bit 0
        for {set bit 0} {$bit < 6} {incr bit} {
            puts [format "bit_step_move_bit%d_deg = %.4f" $bit [lindex $step_moves $bit]]
            if {abs([lindex $step_moves $bit]) > abs([lindex $step_moves $worst_bit])} {
                set worst_bit $bit
            }
        }
        puts [format "bit_step_move_worst_deg = %.4f" [expr {abs([lindex $step_moves $worst_bit])}]]
        puts [format "bit_step_move_worst_bit = %d" $worst_bit]
        puts [format "bit45_step_move_deg = %.4f" [expr {abs([lindex $step_moves 3])}]]
    }
    puts [format "tap_code16_mv = %.4f" [expr {$tap_chain * 1e3}]]
    puts [format "tap_identity_uv = %.4f" $tap_difference_uv]
    puts [format "cascade_phase_difference_deg = %.4f" $phase_difference]
    puts [format "cascade_db_difference_db = %.4f" $db_difference]

    if {$tap_difference_uv > 1.0} {
        fail [format "tap voltage at the middle code differs by %.3f uV between the stage and chain decks" $tap_difference_uv]
    }
    if {$phase_difference > 0.1 || $db_difference > 0.05} {
        fail [format "cascade and chain differ by %.4f deg and %.4f dB" $phase_difference $db_difference]
    }
} trap PHASETRIM message {
    fail $message
}
