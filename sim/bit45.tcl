# Candidates for the 45-degree bit, judged in the stage cascade at the three trim points

namespace eval phasesim::bit45 {
    variable bit 3
}

proc phasesim::bit45::Refuse {message} {
    throw {PHASETRIM BIT45} $message
}

# Stage matrices of one trim point, from the files of a trim bench run
proc phasesim::bit45::read_trim_point {dir freq} {
    set matrices [dict create]
    foreach bit {0 1} {
        for {set stage 1} {$stage <= 5} {incr stage} {
            set path [file join $dir stage${stage}_bit$bit.s2p]
            dict set matrices $stage,$bit [lindex [::phasetrim::touchstone::read $path [list $freq]] 0]
        }
        for {set code 0} {$code < $::phasetrim::code_count} {incr code} {
            set path [file join $dir stage6_select${bit}_code$code.s2p]
            dict set matrices 6,$bit,$code [lindex [::phasetrim::touchstone::read $path [list $freq]] 0]
        }
    }
    return $matrices
}

proc phasesim::bit45::with_stage4 {matrices reference delay} {
    ::phasetrim::CheckMatrix "reference state of stage 4" $reference
    ::phasetrim::CheckMatrix "delay state of stage 4" $delay
    dict set matrices 4,0 $reference
    dict set matrices 4,1 $delay
}

proc phasesim::bit45::MagnitudeDb {value} {
    lassign $value re im
    ::phasetrim::db [expr {hypot($re, $im)}]
}

# The bit alone between 50-ohm ports
proc phasesim::bit45::alone {reference delay} {
    dict create \
        step_deg [::phasetrim::step_deg $reference $delay] \
        s11_reference_db [MagnitudeDb [lindex $reference 0]] \
        s11_delay_db [MagnitudeDb [lindex $delay 0]] \
        loss_reference_db [expr {-[MagnitudeDb [lindex $reference 1]]}] \
        loss_delay_db [expr {-[MagnitudeDb [lindex $delay 1]]}]
}

# Six stages with the 180-degree stage at one code, as chain_steps takes them
proc phasesim::bit45::at_code {matrices code} {
    set result [dict create]
    for {set stage 1} {$stage <= 6} {incr stage} {
        foreach bit {0 1} {
            set key [expr {$stage == 6 ? "6,$bit,$code" : "$stage,$bit"}]
            if {![dict exists $matrices $key]} {
                Refuse "no two-port of stage $stage, bit $bit"
            }
            dict set result $stage,$bit [dict get $matrices $key]
        }
    }
    return $result
}

# Figures of a trim point against the typical one
# The process spread is the spread over the 64 states of each state's error at the
# middle code less its error at the typical trim point, the part of the reach that
# centring at typical cannot take back.
proc phasesim::bit45::figures {typical point} {
    set code $::phasetrim::mid_code
    set table [::phasetrim::cascade_table $point]
    set errors [::phasesim::map_errors [dict get $table phases] $code]
    set least_range [::phasesim::least_trim_range $errors]
    set spread [dict get [::phasesim::code_spread $errors $code] spread_deg]

    set typical_phases {}
    set phases {}
    set s11_db {}
    set s21_db {}
    for {set state 0} {$state < $::phasetrim::state_count} {incr state} {
        set s [::phasetrim::cascade_state $point $state $code]
        lappend phases [::phasetrim::s21_phase_deg $s]
        lappend s11_db [MagnitudeDb [lindex $s 0]]
        lappend s21_db [MagnitudeDb [lindex $s 1]]
        lappend typical_phases [::phasetrim::s21_phase_deg [::phasetrim::cascade_state $typical $state $code]]
    }
    set shifts [list 0.0]
    foreach from [::phasetrim::phase_errors $typical_phases] to [::phasetrim::phase_errors $phases] {
        lappend shifts [::phasetrim::Wrap [expr {$to - $from}]]
    }

    set at_code [at_code $point $code]
    dict create \
        steps [::phasesim::chain_steps $at_code] \
        moves [::phasesim::step_moves [at_code $typical $code] $at_code] \
        spread_deg $spread \
        least_range_deg $least_range \
        reach_margin_deg [expr {$least_range - $spread}] \
        process_spread_deg [expr {[tcl::mathfunc::max {*}$shifts] - [tcl::mathfunc::min {*}$shifts]}] \
        untrimmed_rms_deg [::phasetrim::rms_phase_error $phases] \
        untrimmed_peak_deg [::phasetrim::peak_phase_error $phases] \
        s11_worst_db [::phasetrim::worst_s11_db $s11_db] \
        loss_worst_db [::phasetrim::worst_loss_db $s21_db]
}

# Pick among candidates, each a dict with sizes and figures of tt, ss and ff
# A candidate is kept when its move is within move_limit at ss and ff, its step in the
# cascade at tt within step_tolerance of 45 deg, and its worst cascade S11 at or below
# s11_limit. The least worst process spread wins.
proc phasesim::bit45::pick {candidates move_limit step_tolerance s11_limit} {
    variable bit
    ::phasetrim::CheckNumbers "pick limits" [list $move_limit $step_tolerance $s11_limit] 3
    set best ""
    set best_spread ""
    foreach candidate $candidates {
        foreach point {tt ss ff} {
            if {![dict exists $candidate $point]} {
                Refuse "candidate [dict get $candidate sizes] has no figures at $point"
            }
        }
        set step [lindex [dict get $candidate tt steps] $bit]
        if {abs($step + 45.0) > $step_tolerance} continue
        set kept 1
        set spread 0.0
        foreach point {tt ss ff} {
            set figures [dict get $candidate $point]
            if {abs([lindex [dict get $figures moves] $bit]) > $move_limit
                || [dict get $figures s11_worst_db] > $s11_limit} {
                set kept 0
            }
            set spread [expr {max($spread, [dict get $figures process_spread_deg])}]
        }
        if {!$kept} continue
        if {$best eq "" || $spread < $best_spread} {
            set best $candidate
            set best_spread $spread
        }
    }
    if {$best eq ""} {
        Refuse [format "no candidate meets a move of %.2f deg, a step within %.2f deg and S11 of %.2f dB" \
            $move_limit $step_tolerance $s11_limit]
    }
    return $best
}
