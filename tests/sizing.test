# Sizing search: damped step, one-sided terms, residuals and size files

package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project trim]
lappend auto_path [file join $project model]
lappend auto_path [file join $project sim]
package require phasetrim
package require phasesim

set cases [file join $project tests cases]

proc Close {expected actual tolerance} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > $tolerance} {
            return 0
        }
    }
    return 1
}

customMatch close {apply {{expected actual} { Close $expected $actual 1e-9 }}}
customMatch near {apply {{expected actual} { Close $expected $actual 1e-6 }}}

# Refusal of the trim package, as its errorcode's first two words
proc Refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no refusal"
    }
    lrange [dict get $options -errorcode] 0 1
}

# Linear model
# r = A x - b with b = A {3 -2}, so the least-squares minimum is {3 -2} with r = 0
set matrix {{1.0 0.0} {0.0 2.0} {1.0 1.0} {1.0 -1.0} {2.0 0.5}}
set target {3.0 -2.0}
set offsets [lmap row $matrix { expr {[lindex $row 0] * 3.0 - [lindex $row 1] * 2.0} }]

proc Linear {x} {
    set residuals [lmap row $::matrix offset $::offsets {
        expr {[lindex $row 0] * [lindex $x 0] + [lindex $row 1] * [lindex $x 1] - $offset}
    }]
    dict create residuals $residuals jacobian $::matrix
}

test sizing-1.1 {undamped step solves a linear model exactly} -body {
    set point [Linear {0.0 0.0}]
    phasesim::sizing::damped_step [dict get $point jacobian] [dict get $point residuals] 0.0
} -match close -result $target

test sizing-1.2 {damping shortens the step, not its direction on a diagonal model} -body {
    phasesim::sizing::damped_step {{2.0 0.0} {0.0 4.0}} {-2.0 -4.0} 1.0
} -match close -result {0.5 0.5}

test sizing-1.3 {search reaches the linear minimum} -body {
    set result [phasesim::sizing::solve Linear {10.0 10.0} max_evaluations 20 max_step 100.0 min_step 1e-12]
    dict get $result x
} -match near -result $target

test sizing-1.4 {search stops on its evaluation count} -body {
    set result [phasesim::sizing::solve Linear {10.0 10.0} max_evaluations 3 max_step 1.0]
    list [dict get $result evaluations] [dict get $result reason]
} -result {3 {evaluation limit (3)}}

test sizing-1.5 {search stops on a small step} -body {
    set result [phasesim::sizing::solve Linear $target max_evaluations 20 min_step 1e-6]
    list [dict get $result evaluations] [string match "step below*" [dict get $result reason]]
} -result {1 1}

test sizing-1.6 {step capped at max_step in its largest component} -body {
    set result [phasesim::sizing::solve Linear {0.0 0.0} max_evaluations 2 max_step 0.5 lambda 0.0]
    set x [dict get [lindex [dict get $result history] 1] x]
    format %.6f [tcl::mathfunc::max {*}[lmap value $x { expr {abs($value)} }]]
} -result 0.500000

# Nonlinear model
# Rosenbrock's valley as residuals, minimum {1 1}, from the usual start
proc Valley {x} {
    lassign $x a b
    dict create residuals [list [expr {10.0 * ($b - $a * $a)}] [expr {1.0 - $a}]] \
        jacobian [list [list [expr {-20.0 * $a}] 10.0] {-1.0 0.0}]
}

test sizing-2.1 {damped steps reach the minimum of a curved valley} -body {
    set result [phasesim::sizing::solve Valley {-1.2 1.0} max_evaluations 200 max_step 1.0 min_step 1e-10]
    dict get $result x
} -match near -result {1.0 1.0}

test sizing-2.2 {no accepted step raises the objective} -body {
    set result [phasesim::sizing::solve Valley {-1.2 1.0} max_evaluations 60 max_step 1.0]
    set last ""
    set rises 0
    foreach entry [dict get $result history] {
        if {![dict get $entry accepted]} continue
        if {$last ne "" && [dict get $entry objective] >= $last} { incr rises }
        set last [dict get $entry objective]
    }
    set rises
} -result 0

test sizing-2.3 {a zero Jacobian is refused} -body {
    Refusal { phasesim::sizing::damped_step {{0.0 0.0} {0.0 0.0}} {1.0 2.0} 0.1 }
} -result {PHASETRIM SIZING}

test sizing-2.4 {a Jacobian of another length is refused} -body {
    Refusal { phasesim::sizing::damped_step {{1.0 0.0} {0.0 1.0}} {1.0 2.0 3.0} 0.1 }
} -result {PHASETRIM SIZING}

test sizing-2.5 {forward-difference Jacobian, one column a size} -body {
    set base {1.0 2.0}
    set perturbed [dict create]
    set index 0
    foreach name $phasesim::sizing::names {
        incr index
        dict set perturbed $name [list [expr {1.0 + 0.02 * $index}] [expr {2.0 - 0.04 * $index}]]
    }
    set jacobian [phasesim::sizing::jacobian $base $perturbed 0.02]
    list [llength $jacobian] [llength [lindex $jacobian 0]] \
        [format %.6f [lindex $jacobian 0 2]] [format %.6f [lindex $jacobian 1 2]]
} -result {2 15 3.000000 -6.000000}

# One-sided terms
test sizing-3.1 {max term is zero below its limit} -body {
    list [phasesim::sizing::one_sided -7.0 -6.4 max] [phasesim::sizing::one_sided -6.4 -6.4 max]
} -result {0.0 0.0}

test sizing-3.2 {max term grows past its limit} -body {
    list [phasesim::sizing::one_sided -5.4 -6.4 max] [phasesim::sizing::one_sided -4.4 -6.4 max]
} -match close -result {1.0 2.0}

test sizing-3.3 {min term is zero above its limit} -body {
    list [phasesim::sizing::one_sided 5.0 4.0 min] [phasesim::sizing::one_sided 4.0 4.0 min]
} -result {0.0 0.0}

test sizing-3.4 {min term grows below its limit} -body {
    list [phasesim::sizing::one_sided 3.5 4.0 min] [phasesim::sizing::one_sided 2.0 4.0 min]
} -match close -result {0.5 2.0}

test sizing-3.5 {unknown side is refused} -body {
    Refusal { phasesim::sizing::one_sided 1.0 2.0 above }
} -result {PHASETRIM SIZING}

test sizing-3.6 {non-number is refused} -body {
    Refusal { phasesim::sizing::one_sided nan -6.4 max }
} -result {PHASETRIM VALUE}

# Residuals on ideal stages
# Every stage a pure phase with a 0.9 magnitude and -80 dB reflection, so every
# state is exact. Stage 3's delay state lags 1 deg more at the corner only.
proc Stage {deg} {
    set s21 [phasetrim::complex::polar 0.9 $deg]
    list {1e-4 0.0} $s21 $s21 {1e-4 0.0}
}

proc IdealMatrices {extra_deg} {
    set matrices [dict create]
    for {set stage 1} {$stage <= 5} {incr stage} {
        set step [expr {-5.625 * (1 << ($stage - 1))}]
        if {$stage == 3} { set step [expr {$step - $extra_deg}] }
        dict set matrices $stage,0 [Stage -20.0]
        dict set matrices $stage,1 [Stage [expr {-20.0 + $step}]]
    }
    dict set matrices 6,0 [Stage 10.0]
    dict set matrices 6,1 [Stage -170.0]
    return $matrices
}

set objective {
    untrimmed typical
    spread {slow}
    weights {untrimmed 1.0 spread 1.0 drift 1.0 s11 10.0 loss 10.0 amplitude 80.0}
    s11_max -6.4
    loss_max {typical 14.0 slow 5.0}
    amplitude_max 1.0
}
set exact [phasesim::sizing::chain_states [IdealMatrices 0.0]]
set drifted [phasesim::sizing::chain_states [IdealMatrices 1.0]]
set conditions [dict create typical [dict create corner $exact trim $exact] \
    slow [dict create corner $drifted trim $exact]]

test sizing-4.1 {exact stages leave no phase residual} -body {
    set groups [dict get [phasesim::sizing::residuals $conditions $objective] groups]
    lmap group {untrimmed spread_slow drift_typical s11_typical loss_typical amplitude_typical} {
        format %.6f [dict get $groups $group]
    }
} -result {0.000000 0.000000 0.000000 0.000000 0.000000 0.000000}

test sizing-4.2 {a 1 deg lag in stage 3 drifts the 32 states that use it} -body {
    set result [phasesim::sizing::residuals $conditions $objective]
    set groups [dict get $result groups]
    format %.4f [dict get $groups drift_slow]
} -result 32.0000

test sizing-4.3 {drift has the sign of the lag, state by state} -body {
    set values [dict get [phasesim::sizing::residuals $conditions $objective] values]
    # untrimmed 63 and spread 64, then typical's drift 63, S11 and loss 2 x 64 and
    # amplitude 1, then slow's drift
    set first [expr {63 + 64 + 63 + 128 + 1}]
    set slow_drift [lrange $values $first [expr {$first + 62}]]
    list [format %.4f [lindex $slow_drift 3]] [format %.4f [lindex $slow_drift 2]]
} -result {-1.0000 0.0000}

test sizing-4.4 {loss past its line counts at ten per dB in every state} -body {
    # six stages at 0.9 give 5.4909 dB, 0.4909 dB past the 5 dB line of slow
    set groups [dict get [phasesim::sizing::residuals $conditions $objective] groups]
    list [format %.1f [dict get $groups loss_slow]] [format %.1f [dict get $groups loss_typical]]
} -result [list [format %.1f [expr {64 * pow(10.0 * (-120.0 * log10(0.9) - 5.0), 2)}]] 0.0]

test sizing-4.5 {spread is taken about the mean} -body {
    # the stage 3 lag at the slow trim point puts 32 states at -1 and 32 at 0
    set moved [dict create typical [dict create corner $exact trim $exact] \
        slow [dict create corner $drifted trim $drifted]]
    set groups [dict get [phasesim::sizing::residuals $moved $objective] groups]
    format %.4f [dict get $groups spread_slow]
} -result 16.0000

test sizing-4.6 {figures of the drifted corner} -body {
    set figures [phasesim::sizing::figures $conditions]
    lmap key {untrimmed_rms_deg drift_rms_deg loss_worst_db amplitude_rms_db} {
        format %.4f [dict get $figures slow $key]
    }
} -result [list 0.0000 [format %.4f [expr {sqrt(32.0 / 63.0)}]] 5.4909 0.0000]

# Reach at a trim point
# The 180-degree stage moves by -3 deg at code 0 and +3 deg at code 31, so every state
# has 6 deg of range.
proc ShiftedMatrices {extra_deg shift_deg} {
    set matrices [IdealMatrices $extra_deg]
    dict set matrices 6,0 [Stage [expr {10.0 + $shift_deg}]]
    dict set matrices 6,1 [Stage [expr {-170.0 + $shift_deg}]]
    return $matrices
}

proc ReachPair {extra_deg} {
    dict create corner [phasesim::sizing::chain_states [IdealMatrices $extra_deg]] \
        trim [phasesim::sizing::chain_states [IdealMatrices $extra_deg]] \
        trim_low [phasesim::sizing::chain_states [ShiftedMatrices $extra_deg -3.0]] \
        trim_high [phasesim::sizing::chain_states [ShiftedMatrices $extra_deg 3.0]]
}

test sizing-6.1 {reach of exact stages is the whole range} -body {
    set reach [phasesim::sizing::reach [ReachPair 0.0]]
    lmap key {least_range_deg spread_deg margin_deg} { format %.4f [dict get $reach $key] }
} -result {6.0000 0.0000 6.0000}

test sizing-6.2 {a 1 deg lag in half the states takes 1 deg of margin} -body {
    format %.4f [dict get [phasesim::sizing::reach [ReachPair 1.0]] margin_deg]
} -result 5.0000

test sizing-6.3 {a lead takes margin as a lag does} -body {
    format %.4f [dict get [phasesim::sizing::reach [ReachPair -2.0]] margin_deg]
} -result 4.0000

test sizing-6.4 {reach term is one-sided at its weight} -body {
    set with_reach [dict merge $objective {reach {typical slow} reach_min 5.5}]
    dict set with_reach weights reach 4.0
    set pairs [dict create typical [ReachPair 0.0] slow [ReachPair 1.0]]
    set groups [dict get [phasesim::sizing::residuals $pairs $with_reach] groups]
    list [format %.4f [dict get $groups reach_typical]] [format %.4f [dict get $groups reach_slow]]
} -result {0.0000 4.0000}

test sizing-6.5 {a trim point without its end codes is refused} -body {
    Refusal { phasesim::sizing::reach [dict remove [ReachPair 0.0] trim_high] }
} -result {PHASETRIM SIZING}

test sizing-6.6 {figures carry the reach where the end codes are given} -body {
    set figures [phasesim::sizing::figures [dict create slow [ReachPair 1.0]]]
    list [format %.4f [dict get $figures slow least_range_deg]] [format %.4f [dict get $figures slow reach_margin_deg]]
} -result {6.0000 5.0000}

# Bit move and drift RMS terms
test sizing-7.1 {a 1 deg lag of stage 3 at the slow trim point moves bit 2 by -1 deg} -body {
    format %.4f [phasesim::sizing::bit_move $exact $drifted 2]
} -result -1.0000

test sizing-7.2 {the other bits do not move} -body {
    lmap bit {0 1 3 4} { format %.4f [phasesim::sizing::bit_move $exact $drifted $bit] }
} -result {0.0000 0.0000 0.0000 0.0000}

test sizing-7.3 {the 45-degree bit's move is one-sided at its weight} -body {
    proc Moved {extra_deg} {
        set matrices [IdealMatrices 0.0]
        dict set matrices 4,1 [Stage [expr {-20.0 - 45.0 - $extra_deg}]]
        phasesim::sizing::chain_states $matrices
    }
    set with_move [dict merge $objective {move_max 2.0}]
    dict set with_move weights move 10.0
    set moved [dict create typical [dict create corner $exact trim $exact] \
        slow [dict create corner [Moved 3.0] trim [Moved 3.0]]]
    set small [dict create typical [dict create corner $exact trim $exact] \
        slow [dict create corner [Moved -1.5] trim [Moved -1.5]]]
    list [format %.4f [dict get [phasesim::sizing::residuals $moved $with_move] groups move_slow]] \
        [format %.4f [dict get [phasesim::sizing::residuals $small $with_move] groups move_slow]]
} -result {100.0000 0.0000}

test sizing-7.4 {drift RMS past its line counts at its weight} -body {
    # stage 3 lags 1 deg in 32 of 63 states, sqrt(32/63) = 0.7127 deg RMS
    set with_drift [dict merge $objective {drift_max 0.5}]
    dict set with_drift weights drift_rms 10.0
    set groups [dict get [phasesim::sizing::residuals $conditions $with_drift] groups]
    list [format %.4f [dict get $groups drift_rms_slow]] [format %.4f [dict get $groups drift_rms_typical]]
} -result [list [format %.4f [expr {pow(10.0 * (sqrt(32.0 / 63.0) - 0.5), 2)}]] 0.0000]

# Size files
test sizing-5.1 {size file read in the search's order} -body {
    set sizes [phasesim::sizing::read_sizes [file join $cases sizing_good.txt]]
    list [dict keys $sizes] [dict get $sizes xs4.wsh]
} -result [list [list {*}$phasesim::sizing::names] 0.001133]

foreach {number name} {
    2 sizing_missing.txt
    3 sizing_not_number.txt
    4 sizing_unknown.txt
    5 sizing_twice.txt
    6 sizing_negative.txt
    7 sizing_no_value.txt
    8 sizing_absent.txt
} {
    test sizing-5.$number "size file $name is refused" -body {
        Refusal { phasesim::sizing::read_sizes [file join $cases $name] }
    } -result {PHASETRIM SIZING}
}

test sizing-5.9 {written sizes read back} -body {
    set sizes [phasesim::sizing::read_sizes [file join $cases sizing_good.txt]]
    set path [makeFile "" sizing_written.txt]
    phasesim::sizing::write_sizes $path $sizes "round trip"
    expr {[phasesim::sizing::read_sizes $path] eq $sizes}
} -result 1

# Chain netlist
set chain_text [phasesim::ngspice::read_text [file join $cases sizing_chain.spice]]

test sizing-6.1 {sizes of a chain netlist} -body {
    set sizes [phasesim::sizing::chain_sizes $chain_text]
    lmap name {xl1.ind xs4.wsh xs5.cw} { format %.5g [dict get $sizes $name] }
} -result {7.838e-11 0.001133 2.997e-06}

test sizing-6.2 {sizes put into the chain, fixed bypasses untouched} -body {
    set sizes [phasesim::sizing::chain_sizes $chain_text]
    dict set sizes xs3.cw 1.2e-05
    dict set sizes xl1.ind 9.5e-11
    set text [phasesim::sizing::sized_chain $chain_text $sizes]
    list [lindex [regexp -inline -line {^xs3 .*$} $text] 0] [lindex [regexp -inline -line {^xl1 .*$} $text] 0]
} -result [list "xs3 n2 n3 state2 vdd vss vss filter_stage cw=12u wbyp=1u wsh=266u" \
    "xl1 rf_in n1 coil ind=95p"]

test sizing-6.3 {a chain without a sized parameter is refused} -body {
    set sizes [phasesim::sizing::chain_sizes $chain_text]
    Refusal { phasesim::sizing::sized_chain [string map {wsh=21.48u w=21.48u} $chain_text] $sizes }
} -result {PHASETRIM SIZING}

test sizing-6.4 {a chain without an instance is refused} -body {
    Refusal { phasesim::sizing::chain_sizes [regsub -line {^xs2 .*$} $chain_text ""] }
} -result {PHASETRIM SIZING}

# Coils alone
test sizing-9.1 {a size file of the coils alone is read as that set, and the full set as all} -body {
    list [phasesim::sizing::names_of_file [file join $cases sizing_coils.txt]] \
        [phasesim::sizing::names_of_file [file join $cases sizing_good.txt]]
} -result {coils all}

test sizing-9.2 {the coil set reads a coil file in its order and refuses a full one} -body {
    phasesim::sizing::use_names coils
    set coils [phasesim::sizing::read_sizes [file join $cases sizing_coils.txt]]
    set full [Refusal { phasesim::sizing::read_sizes [file join $cases sizing_good.txt] }]
    phasesim::sizing::use_names all
    list [dict keys $coils] [format %.4g [dict get $coils xl4.ind]] $full
} -result {{xl1.ind xl2.ind xl3.ind xl4.ind xl5.ind} 8.321e-11 {PHASETRIM SIZING}}

test sizing-9.3 {an unknown size set is refused} -body {
    Refusal { phasesim::sizing::use_names bits }
} -result {PHASETRIM SIZING}

test sizing-9.4 {cell files are read for the chain's bits, and a missing one is refused} -body {
    set chain [phasesim::ngspice::read_text [file join $cases sizing_cells_chain.spice]]
    set folder [file join [temporaryDirectory] sizing_cells]
    file mkdir $folder
    foreach cell {bit_line bit_filter} {
        set channel [open [file join $folder $cell.spice] w]
        puts $channel "* $cell"
        close $channel
    }
    set found [dict keys [phasesim::sizing::cell_files $folder $chain]]
    file delete [file join $folder bit_filter.spice]
    set refusal [Refusal { phasesim::sizing::cell_files $folder $chain }]
    file delete -force $folder
    list $found $refusal
} -result {{bit_line bit_filter} {PHASETRIM SIZING}}

# Drawn bits expanded to their kind of stage
set cells_text [phasesim::ngspice::read_text [file join $cases sizing_cells.spice]]
set cells [dict create bit_line $cells_text bit_filter $cells_text]

test sizing-8.1 {a drawn cell gives its stage and sizes} -body {
    list [phasesim::sizing::cell_sizes $cells_text bit_line] [phasesim::sizing::cell_sizes $cells_text bit_filter]
} -result {{line_stage wsw=88.64u} {filter_stage {cw=19.69u wbyp=2u wsh=1133u}}}

test sizing-8.2 {bits of the chain become stages on their own nets, other lines untouched} -body {
    set text [phasesim::sizing::expand_cells \
        [phasesim::ngspice::read_text [file join $cases sizing_cells_chain.spice]] $cells]
    regexp -all -inline -line {^x[slg][14] .*$} $text
} -result [list "xs1 rf_in n1 state0 vdd vss line_stage wsw=88.64u   \$ line bit" \
    "xl1 rf_in n1 coil ind=78.38p" \
    "xs4 n1 n2 state1 vdd vss n1_gnd filter_stage cw=19.69u wbyp=2u wsh=1133u" \
    "xl4 n1 n2 coil ind=83.21p" \
    "xg4 n1_gnd vss strap ind=2p res=0.01"]

test sizing-8.3 {a cell with no file is refused} -body {
    Refusal { phasesim::sizing::expand_cells \
        [phasesim::ngspice::read_text [file join $cases sizing_cells_chain.spice]] [dict create bit_line $cells_text] }
} -result {PHASETRIM SIZING}

test sizing-8.4 {a cell that swaps its ports, holds two lines or is missing is refused} -body {
    lmap cell {bit_swapped bit_two bit_none} {
        Refusal { phasesim::sizing::cell_sizes $cells_text $cell }
    }
} -result {{PHASETRIM SIZING} {PHASETRIM SIZING} {PHASETRIM SIZING}}

cleanupTests
