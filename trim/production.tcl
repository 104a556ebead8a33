# Production trim of a die from measured Touchstone files
#
# Two sets of files are read, both as the trim bench names them:
#   stages  stage1_bit0.s2p .. stage5_bit1.s2p and stage6_select0_code0.s2p .. stage6_select1_code63.s2p
#   chain   chain_state0_code0.s2p .. chain_state63_code63.s2p
# Each file may hold a band sweep, and the trim frequency is read out of it.

namespace eval phasetrim::production {}

proc phasetrim::production::Refuse {message} {
    throw {PHASETRIM PRODUCTION} $message
}

proc phasetrim::production::Matrix {path freq} {
    if {![file exists $path]} {
        Refuse "$path is missing"
    }
    lindex [::phasetrim::touchstone::read $path [list $freq]] 0
}

# Stage matrices keyed as cascade_state takes them, each file read once
proc phasetrim::production::StageMatrices {dir freq} {
    set matrices [dict create]
    for {set stage 1} {$stage <= 5} {incr stage} {
        foreach bit {0 1} {
            dict set matrices $stage,$bit [Matrix [file join $dir stage${stage}_bit$bit.s2p] $freq]
        }
    }
    foreach select {0 1} {
        for {set code 0} {$code < $::phasetrim::code_count} {incr code} {
            dict set matrices 6,$select,$code \
                [Matrix [file join $dir stage6_select${select}_code$code.s2p] $freq]
        }
    }
    return $matrices
}

# Phase table and S matrices of the 64 states over the 64 codes
# Returns a dict with phases (state -> 64 unwrapped phases) and matrices
# (state,code -> S matrix).
proc phasetrim::production::table {kind dir freq} {
    variable ::phasetrim::state_count
    variable ::phasetrim::code_count
    if {$kind ni {stages chain}} {
        Refuse "file set '$kind' is neither stages nor chain"
    }
    if {![file isdirectory $dir]} {
        Refuse "$dir is not a folder"
    }
    if {$kind eq "stages"} {
        set stages [StageMatrices $dir $freq]
    }
    set phases [dict create]
    set matrices [dict create]
    for {set state 0} {$state < $state_count} {incr state} {
        set row {}
        for {set code 0} {$code < $code_count} {incr code} {
            if {$kind eq "stages"} {
                set s [::phasetrim::cascade_state $stages $state $code]
            } else {
                set s [Matrix [file join $dir chain_state${state}_code$code.s2p] $freq]
            }
            dict set matrices $state,$code $s
            lappend row [::phasetrim::s21_phase_deg $s]
        }
        dict set phases $state [::phasetrim::unwrap $row]
    }
    dict create phases $phases matrices $matrices
}

# Codes of a die, with the figures of its trimmed states
proc phasetrim::production::trim {kind dir freq} {
    set measured [table $kind $dir $freq]
    set pick [::phasetrim::pick [dict get $measured phases]]
    set codes [dict get $pick codes]
    set s21_db {}
    set s11_db {}
    set state 0
    foreach code $codes {
        lassign [dict get $measured matrices $state,$code] s11 s21
        lappend s21_db [::phasetrim::db [::phasetrim::complex::abs $s21]]
        lappend s11_db [::phasetrim::db [::phasetrim::complex::abs $s11]]
        incr state
    }
    dict create codes $codes \
        rms_phase_error_deg [dict get $pick rms_deg] \
        errors [dict get $pick errors] \
        rail_codes [::phasetrim::rail_codes $codes] \
        insertion_loss_worst_db [::phasetrim::worst_loss_db $s21_db] \
        rms_amplitude_error_db [::phasetrim::rms_amplitude_error_db $s21_db] \
        s11_worst_db [::phasetrim::worst_s11_db $s11_db]
}

# Code table of every channel, each picked on its own frequency of the files
# Returns a dict channel -> {codes ... rms_phase_error_deg ...}.
proc phasetrim::production::trim_channels {kind dir channels} {
    ::phasetrim::CheckChannels $channels
    set sweep [dict create]
    foreach channel $channels {
        dict set sweep $channel [dict get [table $kind $dir $channel] phases]
    }
    dict map {channel pick} [::phasetrim::channel_pick $sweep $channels] {
        dict create codes [dict get $pick codes] rms_phase_error_deg [dict get $pick rms_deg]
    }
}
