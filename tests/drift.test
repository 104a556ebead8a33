# Trim point and drift figures: peak error, rail codes, drift and bit steps

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] trim]
package require phasetrim

proc NumbersMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch numbers NumbersMatch

# Ideal phases of the 64 states, each moved by its own error
proc StatePhases {base errors} {
    set phases [list $base]
    for {set k 1} {$k < 64} {incr k} {
        lappend phases [expr {$base - $k * 5.625 + [lindex $errors [expr {$k - 1}]]}]
    }
    return $phases
}

# Two-port with S21 of unit magnitude at the given phase
proc PhaseMatrix {deg} {
    set radians [expr {$deg * acos(-1.0) / 180.0}]
    set s21 [list [expr {cos($radians)}] [expr {sin($radians)}]]
    list {0.1 0.0} $s21 $s21 {0.1 0.0}
}

# Peak phase error
test drift-1.1 {ideal states have no peak error} -body {
    phasetrim::peak_phase_error [StatePhases 30.0 [lrepeat 63 0.0]]
} -match numbers -result 0.0

test drift-1.2 {largest error first, rising list} -body {
    set errors {}
    for {set k 1} {$k < 64} {incr k} {
        lappend errors [expr {$k == 1 ? 2.5 : 0.01 * $k}]
    }
    phasetrim::peak_phase_error [StatePhases 0.0 $errors]
} -match numbers -result 2.5

test drift-1.3 {largest error last, falling list} -body {
    set errors {}
    for {set k 1} {$k < 64} {incr k} {
        lappend errors [expr {$k == 63 ? 2.5 : 1.0 - 0.01 * $k}]
    }
    phasetrim::peak_phase_error [StatePhases 0.0 $errors]
} -match numbers -result 2.5

test drift-1.4 {a negative error counts by its size} -body {
    set errors [lrepeat 63 1.0]
    lset errors 40 -3.0
    phasetrim::peak_phase_error [StatePhases 100.0 $errors]
} -match numbers -result 3.0

test drift-1.5 {errors are taken against state 0, across the wrap} -body {
    # State 0 at 179 deg and state 1 at -176.625 deg is an error of +10 deg
    set phases [StatePhases 179.0 [lrepeat 63 0.0]]
    lset phases 1 -176.625
    phasetrim::peak_phase_error $phases
} -match numbers -result 10.0

test drift-1.6 {63 phases are refused} -body {
    phasetrim::peak_phase_error [lrange [StatePhases 0.0 [lrepeat 63 0.0]] 1 end]
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {state phases: expected 64 values, got 63}

# Rail codes
test drift-2.1 {state 0 at a rail does not count} -body {
    list [phasetrim::rail_codes [concat 0 [lrepeat 63 48]]] \
        [phasetrim::rail_codes [concat 63 [lrepeat 63 48]]]
} -result {0 0}

test drift-2.2 {both rails count, in either order} -body {
    set codes [lrepeat 64 15]
    lset codes 1 63
    lset codes 62 0
    set first [phasetrim::rail_codes $codes]
    lset codes 1 0
    lset codes 62 63
    list $first [phasetrim::rail_codes $codes]
} -result {2 2}

test drift-2.3 {codes 1 and 62 are not rails} -body {
    set codes [lrepeat 64 1]
    lset codes 10 62
    phasetrim::rail_codes $codes
} -result 0

test drift-2.4 {a code past the range is refused} -body {
    set codes [lrepeat 64 48]
    lset codes 5 64
    phasetrim::rail_codes $codes
} -returnCodes error -errorCode {PHASETRIM CODES} -result {state 5: code '64' is not an integer from 0 to 63}

test drift-2.5 {a garbled code is refused} -body {
    set codes [lrepeat 64 48]
    lset codes 5 x
    phasetrim::rail_codes $codes
} -returnCodes error -errorCode {PHASETRIM CODES} -result {state 5: code 'x' is not an integer from 0 to 63}

test drift-2.6 {the ends of the two windows inside the range are not rails} -body {
    set codes [lrepeat 64 31]
    lset codes 20 32
    lset codes 30 32
    set inner [phasetrim::rail_codes $codes]
    lset codes 40 63
    lset codes 50 0
    list $inner [phasetrim::rail_codes $codes]
} -result {0 2}

# Drift between two phase lists
test drift-3.1 {a common shift of every state is no drift} -body {
    set errors {}
    for {set k 1} {$k < 64} {incr k} {
        lappend errors [expr {0.1 * ($k % 5)}]
    }
    phasetrim::drift_rms [StatePhases 10.0 $errors] [StatePhases -150.0 $errors]
} -match numbers -result 0.0

test drift-3.2 {one bit moved by 2 deg drifts half the states} -body {
    # States with bit 3 set move by -2 deg: 32 of 63 states, RMS 2 sqrt(32/63)
    set moved {}
    for {set k 1} {$k < 64} {incr k} {
        lappend moved [expr {($k & 8) ? -2.0 : 0.0}]
    }
    phasetrim::drift_rms [StatePhases 0.0 [lrepeat 63 0.0]] [StatePhases 0.0 $moved]
} -match numbers -result [expr {2.0 * sqrt(32.0 / 63.0)}]

test drift-3.3 {drift is the same size from either side} -body {
    set errors {}
    for {set k 1} {$k < 64} {incr k} {
        lappend errors [expr {0.05 * $k}]
    }
    set ideal [StatePhases 0.0 [lrepeat 63 0.0]]
    set moved [StatePhases 0.0 $errors]
    list [phasetrim::drift_rms $ideal $moved] [phasetrim::drift_rms $moved $ideal]
} -match numbers -result [lrepeat 2 [expr {0.05 * sqrt(64.0 * 127.0 / 6.0)}]]

test drift-3.4 {a state moved across -180 deg drifts by its wrapped change} -body {
    # State 32 moves from +1 deg to -1 deg of error, a drift of 2 deg in one state
    set from [StatePhases 0.0 [lrepeat 63 0.0]]
    set to $from
    lset from 32 [expr {-180.0 + 1.0}]
    lset to 32 [expr {180.0 - 1.0}]
    phasetrim::drift_rms $from $to
} -match numbers -result [expr {2.0 / sqrt(63.0)}]

test drift-3.5 {a garbled phase is refused} -body {
    set to [StatePhases 0.0 [lrepeat 63 0.0]]
    lset to 7 nan
    phasetrim::drift_rms [StatePhases 0.0 [lrepeat 63 0.0]] $to
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {state phases: 'nan' is not a number}

# Bit step
test drift-4.1 {a delay state 45 deg behind gives -45} -body {
    phasetrim::step_deg [PhaseMatrix 10.0] [PhaseMatrix -35.0]
} -match numbers -result -45.0

test drift-4.2 {swapped states give the opposite sign} -body {
    phasetrim::step_deg [PhaseMatrix -35.0] [PhaseMatrix 10.0]
} -match numbers -result 45.0

test drift-4.3 {the step wraps across -180 deg} -body {
    phasetrim::step_deg [PhaseMatrix -170.0] [PhaseMatrix 100.0]
} -match numbers -result -90.0

test drift-4.4 {a matrix with a missing element is refused} -body {
    phasetrim::step_deg [lrange [PhaseMatrix 0.0] 0 2] [PhaseMatrix 0.0]
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {S matrix: an S matrix is {s11 s21 s12 s22}, got 3 elements}

cleanupTests
