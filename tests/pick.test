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
# code 63 leave d = 0 alone, and every other code0 is strictly worse.
proc TrimTable {base targets residuals} {
    set phases [dict create]
    for {set k 0} {$k < 64} {incr k} {
        set row {}
        for {set c 0} {$c < 64} {incr c} {
            lappend row [expr {$base - $k * 5.625 + ($c - [lindex $targets $k]) * 0.25 \
                + [lindex $residuals $k]}]
        }
        dict set phases $k $row
    }
    return $phases
}

# Targets of 7 (k - 1) mod 64 put state 1 at code 0 and state 10 at code 63
proc Targets {target0} {
    set targets [list $target0]
    for {set k 1} {$k < 64} {incr k} {
        lappend targets [expr {(7 * ($k - 1)) % 64}]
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
    set targets [Targets 63]
    set result [phasetrim::pick [TrimTable 55.0 $targets $residuals]]
    list [expr {[dict get $result codes] eq $targets}] [dict get $result rms_deg]
} -match numbers -result {1 0.1}

test pick-2.3 {errors of the pick are the residuals} -body {
    set result [phasetrim::pick [TrimTable -123.4 [Targets 0] $residuals]]
    dict get $result errors
} -match numbers -result [Alternating 0.1]

test pick-2.4 {pick in the middle of the range} -body {
    set targets [Targets 45]
    set result [phasetrim::pick [TrimTable 0.0 $targets $residuals]]
    list [lindex [dict get $result codes] 0] [dict get $result rms_deg]
} -match numbers -result {45 0.1}

test pick-2.5 {a state off by a turn is still picked} -body {
    set targets [Targets 0]
    set phases [TrimTable -123.4 $targets $residuals]
    dict set phases 40 [lmap phase [dict get $phases 40] {expr {$phase + 360.0}}]
    set result [phasetrim::pick $phases]
    list [expr {[dict get $result codes] eq $targets}] [dict get $result rms_deg]
} -match numbers -result {1 0.1}

test pick-2.6 {the pick agrees with rms_phase_error on its own phases} -body {
    set phases [TrimTable 20.0 [Targets 63] $residuals]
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
        dict set phases $k [lrepeat 64 [lindex $states $k]]
    }
    set result [phasetrim::pick $phases]
    list [lsort -unique [dict get $result codes]] [dict get $result rms_deg]
} -match numbers -result {0 0.7}

test pick-3.2 {of two equal codes of a state the lower is kept} -body {
    set targets [Targets 0]
    set phases [TrimTable 0.0 $targets [lrepeat 64 0.0]]
    # State 3 sits exactly halfway between codes 14 and 15.
    dict set phases 3 [lmap phase [dict get $phases 3] {expr {$phase - 0.125}}]
    lindex [dict get [phasetrim::pick $phases] codes] 3
} -result 14

# Two windows of the range bank
# The synthetic 180-degree stage rises 0.25 deg a code in each window. Codes 0 to 31
# have the bank in and lag by 6.125 deg, so the step back from code 31 to code 32
# is 1.625 deg and the windows overlap from 0 to 1.625 deg. The lag puts the two
# windows 0.125 deg apart in the overlap, so no code of one window ties exactly
# with a code of the other unless asked to.
proc WindowPhase {code} {
    if {$code < 32} {
        return [expr {0.25 * $code - 6.125}]
    }
    expr {0.25 * ($code - 32)}
}

# State k at code c has the phase base - k x 5.625 + stage(c) - wanted_k, so with
# state 0 at the code where stage(c) = wanted_0 the error of state k at code c is
# stage(c) - wanted_k.
proc WindowTable {base wanted} {
    set phases [dict create]
    for {set k 0} {$k < 64} {incr k} {
        set row {}
        for {set c 0} {$c < 64} {incr c} {
            lappend row [expr {$base - $k * 5.625 + [WindowPhase $c] - [lindex $wanted $k]}]
        }
        dict set phases $k $row
    }
    return $phases
}

# Every state on a code of its own, (7 k) mod 64, except for these:
#   state 5 at code 0 and state 6 at code 63, the two ends of the union
#   state 40 wants 0.1 deg, nearer code 25 (0.125) than code 32 (0)
#   state 41 wants 0.23 deg, nearer code 33 (0.25) than code 25 (0.125)
#   state 42 wants 0.1875 deg, halfway between code 25 and code 33
proc WindowWanted {code0} {
    set wanted [list [WindowPhase $code0]]
    for {set k 1} {$k < 64} {incr k} {
        lappend wanted [WindowPhase [expr {(7 * $k) % 64}]]
    }
    lset wanted 5 [WindowPhase 0]
    lset wanted 6 [WindowPhase 63]
    lset wanted 40 0.1
    lset wanted 41 0.23
    lset wanted 42 0.1875
    return $wanted
}

proc WindowCodes {result} {
    lmap k {0 5 6 40 41 42} {lindex [dict get $result codes] $k}
}

set window_rms [expr {sqrt((0.025 ** 2 + 0.02 ** 2 + 0.0625 ** 2) / 63.0)}]

test pick-5.1 {with state 0 in the upper window, states are picked in both windows} -body {
    set result [phasetrim::pick [WindowTable 12.5 [WindowWanted 48]]]
    concat [WindowCodes $result] [lrange [dict get $result errors] 39 41] [dict get $result rms_deg]
} -result [list 48 0 63 25 33 25 0.025 0.02 -0.0625 $window_rms] -match numbers

test pick-5.2 {with state 0 in the lower window, the other states keep their codes} -body {
    set result [phasetrim::pick [WindowTable 12.5 [WindowWanted 20]]]
    concat [WindowCodes $result] [dict get $result rms_deg]
} -result [list 20 0 63 25 33 25 $window_rms] -match numbers

test pick-5.3 {a state near the step back takes the upper window when it is nearer} -body {
    set wanted [WindowWanted 48]
    lset wanted 40 1.6
    lset wanted 41 1.7
    set result [phasetrim::pick [WindowTable 0.0 $wanted]]
    concat [lrange [dict get $result codes] 40 41] [lrange [dict get $result errors] 39 40]
} -result {31 39 0.025 0.05} -match numbers

test pick-5.4 {wrapped phases of both windows give the same pick} -body {
    set phases [WindowTable 178.0 [WindowWanted 48]]
    set wrapped [lmap k [lsort -integer [dict keys $phases]] {
        lmap phase [dict get $phases $k] {phasetrim::wrap $phase}
    }]
    set result [phasetrim::pick_table $wrapped]
    concat [WindowCodes $result] [dict get $result rms_deg]
} -result [list 48 0 63 25 33 25 $window_rms] -match numbers

# Refused tables
test pick-4.1 {a table without state 5 is refused} -body {
    phasetrim::pick [dict remove [TrimTable 0.0 [Targets 0] $residuals] 5]
} -returnCodes error -errorCode {PHASETRIM PICK} -result {phase table must be a dict of 64 states}

test pick-4.2 {a table with state 64 in place of 5 is refused} -body {
    set phases [TrimTable 0.0 [Targets 0] $residuals]
    dict set phases 64 [dict get $phases 5]
    phasetrim::pick [dict remove $phases 5]
} -returnCodes error -errorCode {PHASETRIM PICK} -result {phase table has no state 5}

test pick-4.3 {a state with 63 codes is refused} -body {
    set phases [TrimTable 0.0 [Targets 0] $residuals]
    dict set phases 7 [lrange [dict get $phases 7] 0 end-1]
    phasetrim::pick $phases
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {phases of state 7: expected 64 values, got 63}

test pick-4.4 {a state with the 32 codes of one window is refused} -body {
    set phases [TrimTable 0.0 [Targets 0] $residuals]
    dict set phases 7 [lrange [dict get $phases 7] 32 end]
    phasetrim::pick $phases
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {phases of state 7: expected 64 values, got 32}

cleanupTests
