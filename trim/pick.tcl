# Phase error, code pick and the figures over the 64 states

proc phasetrim::CheckStateValues {what values} {
    variable state_count
    CheckNumbers $what $values $state_count
}

proc phasetrim::Rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum / [llength $values])}
}

# Phase error of states 1..63 against -k x LSB, relative to state 0
proc phasetrim::phase_errors {states_phase_deg} {
    variable state_count
    variable lsb_deg
    CheckStateValues "state phases" $states_phase_deg
    set reference [lindex $states_phase_deg 0]
    set errors {}
    for {set k 1} {$k < $state_count} {incr k} {
        set phase [lindex $states_phase_deg $k]
        lappend errors [Wrap [expr {$phase - $reference + $k * $lsb_deg}]]
    }
    return $errors
}

proc phasetrim::rms_phase_error {states_phase_deg} {
    Rms [phase_errors $states_phase_deg]
}

# Phase table as a list of 64 rows of 64 phases, one a trim code
proc phasetrim::PhaseTable {phases} {
    variable state_count
    variable code_count
    if {[catch {dict size $phases} size] || $size != $state_count} {
        throw {PHASETRIM PICK} "phase table must be a dict of $state_count states"
    }
    set table {}
    for {set k 0} {$k < $state_count} {incr k} {
        if {![dict exists $phases $k]} {
            throw {PHASETRIM PICK} "phase table has no state $k"
        }
        set row [dict get $phases $k]
        CheckNumbers "phases of state $k" $row $code_count
        lappend table $row
    }
    return $table
}

# Code pick
# Ties keep the first found, which is the lowest code of state 0 and the
# lowest code of every other state, so a tie across the two windows keeps the
# bank-in code.
proc phasetrim::pick {phases} {
    variable state_count
    variable lsb_deg
    set table [PhaseTable $phases]

    set best ""
    set code0 0
    foreach reference [lindex $table 0] {
        set codes [list $code0]
        set state_phases [list $reference]
        for {set k 1} {$k < $state_count} {incr k} {
            set best_code 0
            set best_deviation Inf
            set code 0
            foreach phase [lindex $table $k] {
                # |Wrap| inline, because this loop runs 64 x 63 x 64 times a pick
                set error [expr {$phase - $reference + $k * $lsb_deg}]
                set deviation [expr {abs($error - 360.0 * round($error / 360.0))}]
                if {$deviation < $best_deviation} {
                    set best_code $code
                    set best_deviation $deviation
                }
                incr code
            }
            lappend codes $best_code
            lappend state_phases [lindex $table $k $best_code]
        }

        set rms [rms_phase_error $state_phases]
        if {$best eq "" || $rms < [dict get $best rms_deg]} {
            set best [dict create codes $codes rms_deg $rms \
                errors [phase_errors $state_phases]]
        }
        incr code0
    }
    return $best
}

# Figures over the 64 states
proc phasetrim::rms_amplitude_error_db {s21db_list} {
    CheckStateValues "S21 in dB" $s21db_list
    set mean [expr {[tcl::mathop::+ 0.0 {*}$s21db_list] / [llength $s21db_list]}]
    set deviations [lmap value $s21db_list {expr {$value - $mean}}]
    Rms $deviations
}

proc phasetrim::worst_loss_db {s21db_list} {
    CheckStateValues "S21 in dB" $s21db_list
    expr {-double([tcl::mathfunc::min {*}$s21db_list])}
}

proc phasetrim::worst_s11_db {s11db_list} {
    CheckStateValues "S11 in dB" $s11db_list
    expr {double([tcl::mathfunc::max {*}$s11db_list])}
}

# Trim point and drift figures

# Largest |phase error| over states 1..63
proc phasetrim::peak_phase_error {states_phase_deg} {
    set peak 0.0
    foreach error [phase_errors $states_phase_deg] {
        set peak [expr {max($peak, abs($error))}]
    }
    return $peak
}

# States other than 0 at code 0 or 63, the two ends of the trim range, where the
# trim has nothing left on one side. Codes 31 and 32 are the inner ends of the two
# windows and have the other window beyond them, so they do not count.
proc phasetrim::rail_codes {codes} {
    variable code_count
    CheckCodes $codes
    set count 0
    foreach code [lrange $codes 1 end] {
        if {$code == 0 || $code == $code_count - 1} {
            incr count
        }
    }
    return $count
}

# Change of each state's error between two 64-state phase lists, state by
# state, as RMS over states 1..63
proc phasetrim::drift_rms {from_phase_deg to_phase_deg} {
    set changes {}
    foreach from [phase_errors $from_phase_deg] to [phase_errors $to_phase_deg] {
        lappend changes [Wrap [expr {$to - $from}]]
    }
    Rms $changes
}

# Phase step of a bit from its reference-state to its delay-state S matrix
proc phasetrim::step_deg {reference_s delay_s} {
    Wrap [expr {[s21_phase_deg $delay_s] - [s21_phase_deg $reference_s]}]
}
