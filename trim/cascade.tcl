# Cascade of the stage two-ports over the 64 states and 64 trim codes, and the code pick on it

# Matrices of every stage key at one point of a sweep
proc phasetrim::at_point {sweeps index} {
    set result [dict create]
    dict for {key sweep} $sweeps {
        if {$index < 0 || $index >= [llength $sweep]} {
            throw {PHASETRIM CASCADE} "stage $key has no point $index in its sweep of [llength $sweep]"
        }
        dict set result $key [lindex $sweep $index]
    }
    return $result
}

# One state at one code
# matrices: dict stage,bit (stages 1 to 5) and 6,select,code -> S matrix
proc phasetrim::cascade_state {matrices state code} {
    set chain {}
    for {set stage 1} {$stage <= 5} {incr stage} {
        set key $stage,[expr {($state >> ($stage - 1)) & 1}]
        if {![dict exists $matrices $key]} {
            throw {PHASETRIM CASCADE} "no two-port of stage $stage, bit [lindex [split $key ,] 1]"
        }
        lappend chain [dict get $matrices $key]
    }
    set key 6,[expr {($state >> 5) & 1}],$code
    if {![dict exists $matrices $key]} {
        throw {PHASETRIM CASCADE} "no two-port of stage 6 at select [expr {($state >> 5) & 1}], code $code"
    }
    lappend chain [dict get $matrices $key]
    cascade $chain
}

# Phase of S21 (deg, wrapped) and loss (dB) of every state at every code,
# each a list of 64 rows of 64
# The product of the first five stages is kept for each combination of their bits, so a
# state at a code costs one product. The products are taken in the order of cascade, so
# the figures are the same to the last bit.
proc phasetrim::cascade_table {matrices} {
    variable state_count
    variable code_count
    for {set low 0} {$low < 32} {incr low} {
        set t {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}
        for {set stage 1} {$stage <= 5} {incr stage} {
            set key $stage,[expr {($low >> ($stage - 1)) & 1}]
            if {![dict exists $matrices $key]} {
                throw {PHASETRIM CASCADE} "no two-port of stage $stage, bit [lindex [split $key ,] 1]"
            }
            if {![info exists stage_t($key)]} {
                set stage_t($key) [s_to_t [dict get $matrices $key]]
            }
            set t [MatrixProduct $t $stage_t($key)]
        }
        set low_t($low) $t
    }

    set phases {}
    set losses {}
    for {set state 0} {$state < $state_count} {incr state} {
        set select [expr {($state >> 5) & 1}]
        set phase_row {}
        set loss_row {}
        for {set code 0} {$code < $code_count} {incr code} {
            set key 6,$select,$code
            if {![info exists stage_t($key)]} {
                if {![dict exists $matrices $key]} {
                    throw {PHASETRIM CASCADE} "no two-port of stage 6 at select $select, code $code"
                }
                set stage_t($key) [s_to_t [dict get $matrices $key]]
            }
            set s [t_to_s [MatrixProduct $low_t([expr {$state & 31}]) $stage_t($key)]]
            lappend phase_row [s21_phase_deg $s]
            lassign [lindex $s 1] re im
            lappend loss_row [expr {-[db [expr {hypot($re, $im)}]]}]
        }
        lappend phases $phase_row
        lappend losses $loss_row
    }
    dict create phases $phases losses $losses
}

# Code pick on a table of wrapped phases, each state unwrapped over its codes
proc phasetrim::pick_table {phases} {
    set rows [dict create]
    set state 0
    foreach row $phases {
        dict set rows $state [unwrap $row]
        incr state
    }
    pick $rows
}

proc phasetrim::pick_codes {matrices} {
    dict get [pick_table [dict get [cascade_table $matrices] phases]] codes
}

# Phase of each state at its own code
proc phasetrim::cascade_phases {matrices codes} {
    CheckCodes $codes
    set phases {}
    set state 0
    foreach code $codes {
        lappend phases [s21_phase_deg [cascade_state $matrices $state $code]]
        incr state
    }
    return $phases
}
