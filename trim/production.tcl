# Production trim of a die from measured Touchstone files
#
# Two sets of files are read, both as the trim bench names them:
#   stages  stage1_bit0.s2p .. stage5_bit1.s2p and stage6_select0_code0.s2p .. stage6_select1_code31.s2p
#   chain   chain_state0_code0.s2p .. chain_state63_code31.s2p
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

# S matrix of one state at one code, from the stage files
proc phasetrim::production::StageChain {dir freq state code} {
    set chain {}
    for {set stage 1} {$stage <= 5} {incr stage} {
        set bit [expr {($state >> ($stage - 1)) & 1}]
        lappend chain [Matrix [file join $dir stage${stage}_bit$bit.s2p] $freq]
    }
    set select [expr {($state >> 5) & 1}]
    lappend chain [Matrix [file join $dir stage6_select${select}_code$code.s2p] $freq]
    ::phasetrim::cascade $chain
}

# Phase table and S matrices of the 64 states over the 32 codes
# Returns a dict with phases (state -> 32 unwrapped phases) and matrices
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
    set phases [dict create]
    set matrices [dict create]
    for {set state 0} {$state < $state_count} {incr state} {
        set row {}
        for {set code 0} {$code < $code_count} {incr code} {
            if {$kind eq "stages"} {
                set s [StageChain $dir $freq $state $code]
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
