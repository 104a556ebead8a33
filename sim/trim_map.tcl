# Trim map: phase error of every state at every code, its reach and the model beside it

proc phasesim::MapRefuse {message} {
    throw {PHASETRIM MAP} $message
}

# A table is a list of 64 rows of 32 numbers, one row a state
proc phasesim::CheckTable {what table} {
    variable ::phasetrim::state_count
    variable ::phasetrim::code_count
    if {[llength $table] != $state_count} {
        MapRefuse "$what: expected $state_count states, got [llength $table]"
    }
    set state 0
    foreach row $table {
        if {[llength $row] != $code_count} {
            MapRefuse "$what: state $state has [llength $row] codes, expected $code_count"
        }
        foreach value $row {
            if {![IsNumber $value]} {
                MapRefuse "$what: state $state holds '$value', which is not a number"
            }
        }
        incr state
    }
}

proc phasesim::CheckCode {code} {
    variable ::phasetrim::code_count
    if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code >= $code_count} {
        MapRefuse "code '$code' is not an integer from 0 to [expr {$code_count - 1}]"
    }
}

# Phase error of state k at code c against state 0 at its own code:
# wrap(phase(k, c) - phase(0, code0) + k x LSB)
proc phasesim::map_errors {phases code0} {
    variable ::phasetrim::lsb_deg
    CheckTable "phase table" $phases
    CheckCode $code0
    set reference [lindex $phases 0 $code0]
    set errors {}
    set state 0
    foreach row $phases {
        lappend errors [lmap phase $row {Wrap [expr {$phase - $reference + $state * $lsb_deg}]}]
        incr state
    }
    return $errors
}

# Errors of one state over its codes, unwrapped from the first code
proc phasesim::StateErrors {errors state} {
    unwrap [lindex $errors $state]
}

# States whose error over the codes does not straddle zero, as {state outside_deg}.
# outside_deg is the error at the nearer end, so it is above zero for a state that
# leads its ideal phase at every code and below zero for one that lags.
proc phasesim::reach_misses {errors} {
    CheckTable "error table" $errors
    set misses {}
    for {set state 0} {$state < [llength $errors]} {incr state} {
        set row [StateErrors $errors $state]
        set low [tcl::mathfunc::min {*}$row]
        set high [tcl::mathfunc::max {*}$row]
        if {$low > 0.0} {
            lappend misses [list $state $low]
        } elseif {$high < 0.0} {
            lappend misses [list $state $high]
        }
    }
    return $misses
}

# Least over the states of the span of each state's phase over the codes
proc phasesim::least_trim_range {errors} {
    CheckTable "error table" $errors
    set least ""
    for {set state 0} {$state < [llength $errors]} {incr state} {
        set row [StateErrors $errors $state]
        set span [expr {[tcl::mathfunc::max {*}$row] - [tcl::mathfunc::min {*}$row]}]
        if {$least eq "" || $span < $least} {
            set least $span
        }
    }
    return $least
}

# Untrimmed error with every state at one code, state 0 counted at zero:
# RMS over states 1 to 63 and the spread from lowest to highest over all 64
proc phasesim::code_spread {errors code} {
    CheckTable "error table" $errors
    CheckCode $code
    set reference [lindex $errors 0 $code]
    set relative [list 0.0]
    for {set state 1} {$state < [llength $errors]} {incr state} {
        lappend relative [Wrap [expr {[lindex $errors $state $code] - $reference}]]
    }
    dict create rms_deg [Rms [lrange $relative 1 end]] \
        spread_deg [expr {[tcl::mathfunc::max {*}$relative] - [tcl::mathfunc::min {*}$relative]}]
}

# Model against transistors, point by point: the largest |difference| and the
# points above the limit as {state code difference}
proc phasesim::model_differences {transistor_errors model_errors limit_deg} {
    CheckTable "transistor errors" $transistor_errors
    CheckTable "model errors" $model_errors
    CheckNumbers "difference limit" [list $limit_deg] 1
    set worst 0.0
    set misses {}
    set state 0
    foreach transistor_row $transistor_errors model_row $model_errors {
        set code 0
        foreach transistor $transistor_row model $model_row {
            set difference [Wrap [expr {$model - $transistor}]]
            set worst [expr {max($worst, abs($difference))}]
            if {abs($difference) > $limit_deg} {
                lappend misses [list $state $code $difference]
            }
            incr code
        }
        incr state
    }
    dict create worst_deg $worst misses $misses
}

# One row a point: state, code, then the transistor and the model error and loss
proc phasesim::write_map {path errors losses model_errors model_losses} {
    foreach what {errors losses model_errors model_losses} {
        CheckTable [string map {_ " "} $what] [set $what]
    }
    set lines [list "state,code,phase_error_deg,loss_db,model_phase_error_deg,model_loss_db"]
    set state 0
    foreach error_row $errors loss_row $losses model_error_row $model_errors model_loss_row $model_losses {
        set code 0
        foreach error $error_row loss $loss_row model_error $model_error_row model_loss $model_loss_row {
            lappend lines [format "%d,%d,%.4f,%.4f,%.4f,%.4f" $state $code $error $loss $model_error $model_loss]
            incr code
        }
        incr state
    }
    WriteLines $path $lines
}

# Misses, one a line: "out_of_reach STATE OUTSIDE_DEG" and
# "model_miss MAP STATE CODE DIFFERENCE_DEG"
proc phasesim::write_misses {path reach model_misses} {
    set lines [list "# out_of_reach state outside_deg (trim point)" \
        "# model_miss map state code difference_deg (model minus transistors)"]
    foreach miss $reach {
        lassign $miss state outside
        lappend lines [format "out_of_reach %d %.4f" $state $outside]
    }
    dict for {map misses} $model_misses {
        foreach miss $misses {
            lassign $miss state code difference
            lappend lines [format "model_miss %s %d %d %.4f" $map $state $code $difference]
        }
    }
    WriteLines $path $lines
}

proc phasesim::WriteLines {path lines} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
}

# S matrices of every card state at one frequency, keyed as the stage two-ports
proc phasesim::card_matrices {cards freq} {
    set matrices [dict create]
    foreach entry [::phasemodel::card_states $cards] {
        lassign $entry key n branches
        dict set matrices $key [::phasemodel::network_s $n $branches $freq]
    }
    return $matrices
}
