# Figures and pick of the 45-degree bit candidates

package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project trim]
lappend auto_path [file join $project model]
lappend auto_path [file join $project sim]
package require phasetrim
package require phasesim

proc Near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-6} {
            return 0
        }
    }
    return 1
}
customMatch near Near

# Line of a given phase and gain, with an input reflection and a matched output
proc Line {deg {gain 1.0} {reflection 0.0}} {
    set radians [expr {$deg * acos(-1.0) / 180.0}]
    set s21 [list [expr {$gain * cos($radians)}] [expr {$gain * sin($radians)}]]
    list [list $reflection 0.0] $s21 $s21 {0.0 0.0}
}

# Chain with exact steps. The 180-degree stage rises 0.2 deg a code in each window,
# and codes 0 to 31 (range bank in) lag codes 32 to 63 by 4.5 deg, so the stage spans
# 10.7 deg with a step back of 1.7 deg from code 31 to code 32.
proc Window {code} {
    expr {$code < 32 ? 0.2 * $code - 4.5 : 0.2 * ($code - 32)}
}

proc Chain {{bit1_error 0.0} {bit3_error 0.0}} {
    set matrices [dict create]
    dict set matrices 1,0 [Line -10 0.9 0.1]
    dict set matrices 1,1 [Line -15.625 0.9 0.1]
    dict set matrices 2,0 [Line -12]
    dict set matrices 2,1 [Line [expr {-23.25 + $bit1_error}]]
    dict set matrices 3,0 [Line -20]
    dict set matrices 3,1 [Line -42.5]
    dict set matrices 4,0 [Line -30]
    dict set matrices 4,1 [Line [expr {-75 + $bit3_error}] 0.5]
    dict set matrices 5,0 [Line -40]
    dict set matrices 5,1 [Line -130]
    for {set code 0} {$code < 64} {incr code} {
        dict set matrices 6,0,$code [Line [expr {-60 + [Window $code]}]]
        dict set matrices 6,1,$code [Line [expr {-240 + [Window $code]}]]
    }
    return $matrices
}

set typical [Chain]
set slow [Chain 0.0 -2.0]

test bit45-alone-1 {step, match and loss of the bit alone} -body {
    set figures [phasesim::bit45::alone [Line -10 0.5 0.1] [Line -55 0.25 0.01]]
    lmap key {step_deg s11_reference_db s11_delay_db loss_reference_db loss_delay_db} {
        dict get $figures $key
    }
} -match near -result {-45 -20 -40 6.020599913 12.04119983}

test bit45-figures-1 {exact steps leave no spread and both windows as range} -body {
    set figures [phasesim::bit45::figures $typical $typical]
    lmap key {spread_deg least_range_deg reach_margin_deg process_spread_deg untrimmed_rms_deg} {
        dict get $figures $key
    }
} -match near -result {0 10.7 10.7 0 0}

test bit45-figures-2 {steps in the cascade carry their sign} -body {
    dict get [phasesim::bit45::figures $typical $slow] steps
} -match near -result {-5.625 -11.25 -22.5 -47 -90 -180}

test bit45-figures-3 {a bit slipping by 2 deg moves, spreads and takes reach} -body {
    set figures [phasesim::bit45::figures $typical $slow]
    concat [dict get $figures moves] [lmap key {spread_deg reach_margin_deg process_spread_deg untrimmed_rms_deg untrimmed_peak_deg} {
        dict get $figures $key
    }]
} -match near -result [list 0 0 0 -2 0 0 2 8.7 2 [expr {2.0 * sqrt(32.0 / 63.0)}] 2]

test bit45-figures-4 {the slip the other way round changes sign} -body {
    dict get [phasesim::bit45::figures $slow $typical] moves
} -match near -result {0 0 0 2 0 0}

test bit45-figures-5 {process spread leaves out the error already at typical} -body {
    set figures [phasesim::bit45::figures [Chain 1.0] [Chain 1.0 -2.0]]
    list [dict get $figures spread_deg] [dict get $figures process_spread_deg]
} -match near -result {3 2}

test bit45-figures-6 {worst S11 and loss over the 64 states} -body {
    set figures [phasesim::bit45::figures $typical $typical]
    list [dict get $figures s11_worst_db] [dict get $figures loss_worst_db]
} -match near -result [list -20 [expr {-20.0 * log10(0.45)}]]

test bit45-figures-7 {a missing stage is refused} -body {
    phasesim::bit45::figures $typical [dict remove $slow 6,1,48]
} -returnCodes error -errorCode {PHASETRIM CASCADE} -match glob -result {no two-port of stage 6*}

test bit45-figures-8 {the untrimmed figures are taken at the middle code, 48} -body {
    # Select 1 lags 1 deg at code 48 and 0.05 deg more for every code below it.
    set point [Chain]
    for {set code 0} {$code < 64} {incr code} {
        dict set point 6,1,$code [Line [expr {-241 + [Window $code] + 0.05 * ($code - 48)}]]
    }
    set figures [phasesim::bit45::figures $point $point]
    list [dict get $figures untrimmed_rms_deg] [dict get $figures untrimmed_peak_deg]
} -match near -result [list [expr {sqrt(32.0 / 63.0)}] 1.0]

# Candidates with their figures at the three trim points
proc Candidate {name step moves spreads {s11 -8.0}} {
    set candidate [dict create sizes $name]
    foreach point {tt ss ff} move $moves spread $spreads {
        dict set candidate $point [dict create steps [list 0 0 0 $step 0 0] moves [list 0 0 0 $move 0 0] \
            process_spread_deg $spread s11_worst_db $s11]
    }
    return $candidate
}

set narrow [Candidate narrow -45.2 {0 1.5 -1.8} {0 1.5 0.5}]
set wide [Candidate wide -44.9 {0 -1.0 1.2} {0 1.0 2.0}]

test bit45-pick-1 {the least worst process spread wins} -body {
    dict get [phasesim::bit45::pick [list $narrow $wide] 2.0 1.0 -4.5] sizes
} -result narrow

test bit45-pick-2 {the order of the candidates does not matter} -body {
    dict get [phasesim::bit45::pick [list $wide $narrow] 2.0 1.0 -4.5] sizes
} -result narrow

test bit45-pick-3 {a move past the limit at ff rules a candidate out} -body {
    dict get [phasesim::bit45::pick [list $narrow $wide] 1.7 1.0 -4.5] sizes
} -result wide

test bit45-pick-4 {a step off 45 deg rules a candidate out} -body {
    dict get [phasesim::bit45::pick [list [Candidate off -47.5 {0 0.1 0.1} {0 0.1 0.1}] $wide] 2.0 1.0 -4.5] sizes
} -result wide

test bit45-pick-5 {a cascade S11 above the limit rules a candidate out} -body {
    dict get [phasesim::bit45::pick [list [Candidate loud -45.0 {0 0.1 0.1} {0 0.1 0.1} -4.0] $wide] 2.0 1.0 -4.5] sizes
} -result wide

test bit45-pick-6 {no candidate left is refused} -body {
    phasesim::bit45::pick [list $narrow $wide] 0.5 1.0 -4.5
} -returnCodes error -errorCode {PHASETRIM BIT45} -match glob -result {no candidate meets*}

test bit45-pick-7 {a candidate without its ff figures is refused} -body {
    phasesim::bit45::pick [list [dict remove $narrow ff]] 2.0 1.0 -4.5
} -returnCodes error -errorCode {PHASETRIM BIT45} -match glob -result {*no figures at ff}

test bit45-pick-8 {a garbled limit is refused} -body {
    phasesim::bit45::pick [list $narrow] two 1.0 -4.5
} -returnCodes error -errorCode {PHASETRIM VALUE} -match glob -result {*not a number}

test bit45-read-1 {a run folder without its stage files is refused} -setup {
    set folder [makeDirectory bit45_empty]
} -body {
    phasesim::bit45::read_trim_point $folder 28e9
} -cleanup {
    removeDirectory bit45_empty
} -returnCodes error -errorCode {PHASETRIM TOUCHSTONE} -match glob -result {*cannot be opened*}

cleanupTests
