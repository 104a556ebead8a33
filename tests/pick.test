# RMS phase error and the code pick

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

# Errors of +e on odd states and -e on even states
proc Alternating {e} {
    set errors {}
    for {set k 1} {$k < 64} {incr k} {
        lappend errors [expr {$k % 2 ? $e : -$e}]
    }
    return $errors
}

# Synthetic trim table. State k at code c has the phase
#   base - k x 5.625 + (c - target_k) x 0.25 + residual_k,
# with residual_0 = 0 and every other residual below half a step. With
# code0 = target_0 the best code of state k is target_k and its error is
# residual_k. Moving code0 by d shifts every best code by d too, so the RMS
# stays put until a state runs out of codes. One state at code 0 and one at
# code 31 leave d = 0 alone, and every other code0 is strictly worse.
proc TrimTable {base targets residuals} {
    set phases [dict create]
    for {set k 0} {$k < 64} {incr k} {
        set row {}
        for {set c 0} {$c < 32} {incr c} {
            lappend row [expr {$base - $k * 5.625 + ($c - [lindex $targets $k]) * 0.25 \
                + [lindex $residuals $k]}]
        }
        dict set phases $k $row
    }
    return $phases
}

# Targets of (7 k) mod 32 put state 9 at code 31 and state 32 at code 0
proc Targets {target0} {
    set targets [list $target0]
    for {set k 1} {$k < 64} {incr k} {
        lappend targets [expr {(7 * $k) % 32}]
    }
    return $targets
}

set residuals [concat 0.0 [Alternating 0.1]]

# RMS phase error
test pick-1.1 {ideal phases give no error} -body {
    phasetrim::rms_phase_error [StatePhases 77.0 [lrepeat 63 0.0]]
} -match numbers -result 0.0

test pick-1.2 {alternating +e and -e give e} -body {
    phasetrim::rms_phase_error [StatePhases 0.0 [Alternating 2.0]]
} -match numbers -result 2.0

test pick-1.3 {one state off is averaged over 63 states} -body {
    set errors [lrepeat 63 0.0]
    lset errors end 6.3
    phasetrim::rms_phase_error [StatePhases -20.0 $errors]
} -match numbers -result [expr {6.3 / sqrt(63.0)}]

test pick-1.4 {errors carry their sign, a lead is positive} -body {
    phasetrim::phase_errors [StatePhases 10.0 [concat 0.5 -0.25 [lrepeat 61 0.0]]]
} -match numbers -result [concat 0.5 -0.25 [lrepeat 61 0.0]]

test pick-1.5 {phases wrapped into (-180, 180] cross the wrap} -body {
    set phases [lmap deg [StatePhases -170.0 [Alternating 1.5]] {phasetrim::wrap $deg}]
    list [expr {[lindex $phases 1] < 0.0 && [lindex $phases 2] > 0.0}] \
        [phasetrim::rms_phase_error $phases]
} -match numbers -result {1 1.5}

test pick-1.6 {phases a turn apart count as equal} -body {
    set phases [StatePhases -179.0 [Alternating 1.5]]
    foreach k {5 17 40} turns {1 -1 2} {
        lset phases $k [expr {[lindex $phases $k] + 360.0 * $turns}]
    }
    phasetrim::rms_phase_error $phases
} -match numbers -result 1.5

test pick-1.7 {an error near half a turn is taken the short way} -body {
    set errors [lrepeat 63 0.0]
    lset errors 0 179.0
    lset errors 1 181.0
    phasetrim::phase_errors [StatePhases 0.0 $errors]
} -match numbers -result [concat 179.0 -179.0 [lrepeat 61 0.0]]

test pick-1.8 {63 phases are refused} -body {
    phasetrim::rms_phase_error [lrange [StatePhases 0.0 [lrepeat 63 0.0]] 1 end]
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {state phases: expected 64 values, got 63}

# Code pick on the synthetic table
test pick-2.1 {best code of state 0 is the first in the scan} -body {
    set targets [Targets 0]
    set result [phasetrim::pick [TrimTable -123.4 $targets $residuals]]
    list [expr {[dict get $result codes] eq $targets}] [dict get $result rms_deg]
} -match numbers -result {1 0.1}

test pick-2.2 {best code of state 0 is the last in the scan} -body {
    set targets [Targets 31]
    set result [phasetrim::pick [TrimTable 55.0 $targets $residuals]]
    list [expr {[dict get $result codes] eq $targets}] [dict get $result rms_deg]
} -match numbers -result {1 0.1}

test pick-2.3 {errors of the pick are the residuals} -body {
    set result [phasetrim::pick [TrimTable -123.4 [Targets 0] $residuals]]
    dict get $result errors
} -match numbers -result [Alternating 0.1]

test pick-2.4 {pick in the middle of the range} -body {
    set targets [Targets 13]
    lset targets 9 31
    lset targets 32 0
    set result [phasetrim::pick [TrimTable 0.0 $targets $residuals]]
    list [lindex [dict get $result codes] 0] [dict get $result rms_deg]
} -match numbers -result {13 0.1}

test pick-2.5 {a state off by a turn is still picked} -body {
    set targets [Targets 0]
    set phases [TrimTable -123.4 $targets $residuals]
    dict set phases 40 [lmap phase [dict get $phases 40] {expr {$phase + 360.0}}]
    set result [phasetrim::pick $phases]
    list [expr {[dict get $result codes] eq $targets}] [dict get $result rms_deg]
} -match numbers -result {1 0.1}

test pick-2.6 {the pick agrees with rms_phase_error on its own phases} -body {
    set phases [TrimTable 20.0 [Targets 31] $residuals]
    set result [phasetrim::pick $phases]
    set picked {}
    set k 0
    foreach code [dict get $result codes] {
        lappend picked [lindex [dict get $phases $k] $code]
        incr k
    }
    expr {[phasetrim::rms_phase_error $picked] - [dict get $result rms_deg]}
} -match numbers -result 0.0

# Ties
test pick-3.1 {a table without trim keeps the lowest codes} -body {
    set phases [dict create]
    set states [StatePhases 0.0 [Alternating 0.7]]
    for {set k 0} {$k < 64} {incr k} {
        dict set phases $k [lrepeat 32 [lindex $states $k]]
    }
    set result [phasetrim::pick $phases]
    list [lsort -unique [dict get $result codes]] [dict get $result rms_deg]
} -match numbers -result {0 0.7}

test pick-3.2 {of two equal codes of a state the lower is kept} -body {
    set targets [Targets 0]
    set phases [TrimTable 0.0 $targets [lrepeat 64 0.0]]
    # State 3 sits exactly halfway between codes 21 and 22.
    dict set phases 3 [lmap phase [dict get $phases 3] {expr {$phase - 0.125}}]
    lindex [dict get [phasetrim::pick $phases] codes] 3
} -result 21

# Refused tables
test pick-4.1 {a table without state 5 is refused} -body {
    phasetrim::pick [dict remove [TrimTable 0.0 [Targets 0] $residuals] 5]
} -returnCodes error -errorCode {PHASETRIM PICK} -result {phase table must be a dict of 64 states}

test pick-4.2 {a table with state 64 in place of 5 is refused} -body {
    set phases [TrimTable 0.0 [Targets 0] $residuals]
    dict set phases 64 [dict get $phases 5]
    phasetrim::pick [dict remove $phases 5]
} -returnCodes error -errorCode {PHASETRIM PICK} -result {phase table has no state 5}

test pick-4.3 {a state with 31 codes is refused} -body {
    set phases [TrimTable 0.0 [Targets 0] $residuals]
    dict set phases 7 [lrange [dict get $phases 7] 0 end-1]
    phasetrim::pick $phases
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {phases of state 7: expected 32 values, got 31}

cleanupTests
