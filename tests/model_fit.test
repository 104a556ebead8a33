# Fit of the model cards: exact pi, inversion, refusals, passivity and the trim segments

package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] trim]
lappend auto_path [file join [file dirname $here] model]
package require phasetrim
package require phasemodel

set freq 28e9

proc CaseMatrix {name} {
    lindex [phasetrim::touchstone::read [file join $::here cases model_fit_$name.s2p] [list $::freq]] 0
}

set stage1_bit0 [CaseMatrix stage1_bit0]
set stage4_bit1 [CaseMatrix stage4_bit1]
set select0 [CaseMatrix stage6_select0_code16]
set select1 [CaseMatrix stage6_select1_code16]

# S with S12 and S21 replaced by their mean, which is what the pi can reproduce
proc Reciprocal {s} {
    lassign $s s11 s21 s12 s22
    set mean [phasetrim::complex::mul {0.5 0.0} [phasetrim::complex::add $s21 $s12]]
    list $s11 $mean $mean $s22
}

proc LargestDifference {a b} {
    set worst 0.0
    foreach x [concat {*}$a] y [concat {*}$b] {
        set worst [expr {max($worst, abs($x - $y))}]
    }
    return $worst
}

# Pi of the formulas without the sign check, for the networks the fitter refuses
proc UncheckedPi {s n} {
    lassign $s s11 s21 s12 s22
    if {$n == -1} {
        set s [list $s11 [phasetrim::complex::neg $s21] [phasetrim::complex::neg $s12] $s22]
    }
    set w [expr {2.0 * $phasetrim::pi * $::freq}]
    lmap y [phasemodel::pi_admittances $s] {
        lassign $y g b
        set square [expr {$g * $g + $b * $b}]
        if {$b < 0.0} {
            list [expr {$g / $square}] [expr {-$b / ($w * $square)}] 0.0
        } else {
            list [expr {1.0 / $g}] 0.0 [expr {$b / $w}]
        }
    }
}

# Error code of a call that must be refused, or what happened instead
proc Refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    dict get $options -errorcode
}

# Synthetic trim curve
# The tap voltage follows a string graded at codes 8 and 23, and the stage's input
# capacitor follows it as a junction does, on the pi fitted to each typed-in state.
# The range bank adds 30 fF at the output for codes 0 to 31.
proc GradedVolts {code} {
    if {$code <= 8} {
        set units [expr {1.3 * $code}]
    } elseif {$code <= 23} {
        set units [expr {10.4 + 1.0 * ($code - 8)}]
    } else {
        set units [expr {25.4 + 1.4 * ($code - 23)}]
    }
    expr {1.2 * $units / 36.6}
}

proc SyntheticStage180 {} {
    set matrices [dict create]
    foreach state {0 1} s [list $::select0 $::select1] {
        lassign [phasemodel::exact_fit $s] n fitted
        for {set code 0} {$code < 64} {incr code} {
            set branches $fitted
            lset branches 0 2 [expr {5e-14 + 6e-14 / sqrt(1.0 + [GradedVolts [expr {$code % 32}]] / 0.7)}]
            if {$code < 32} {
                lset branches 2 2 [expr {[lindex $branches 2 2] + 3e-14}]
            }
            dict set matrices 6,$state,$code [phasemodel::network_s $n $branches $::freq]
        }
    }
    return $matrices
}

# One cubic a element over the 32 string codes of each window, written as the
# window's third segment
proc SingleCubicCard {matrices} {
    set parameters [dict create n_s0 1 n_s1 1 knot1 0 knot2 0]
    foreach name [phasemodel::parameter_names stage180_model] {
        if {[string match *_p? $name]} {
            dict set parameters $name 0.0
        }
    }
    foreach state {0 1} {
        foreach window {0 1} {
            set fits {}
            for {set code 0} {$code < 32} {incr code} {
                lassign [phasemodel::exact_fit [dict get $matrices 6,$state,[expr {32 * $window + $code}]]] \
                    n branches
                lappend fits $branches
            }
            dict set parameters n_s$state $n
            foreach branch {in thru out} branch_index {0 1 2} {
                foreach element {r l c} element_index {0 1 2} {
                    set points {}
                    set code 0
                    foreach fit $fits {
                        lappend points [list $code [lindex $fit $branch_index $element_index]]
                        incr code
                    }
                    foreach power {0 1 2 3} coefficient [phasemodel::fit_cubic $points] {
                        dict set parameters ${element}_${branch}_s${state}_w${window}_g3_p$power $coefficient
                    }
                }
            }
        }
    }
    list stage180_model $parameters
}

set synthetic [SyntheticStage180]

# Exact fit
test model_fit-1.1 {exact fit reproduces each typed-in stage within 1e-9} -body {
    lmap s [list $stage1_bit0 $stage4_bit1 $select0 $select1] {
        lassign [phasemodel::exact_fit $s] n branches
        expr {[LargestDifference [phasemodel::network_s $n $branches $freq] [Reciprocal $s]] < 1e-9}
    }
} -result {1 1 1 1}

test model_fit-1.2 {line stage reference state is a series coil between two shunt capacitors} -body {
    lassign [phasemodel::exact_fit $stage1_bit0] n branches
    lassign $branches in thru out
    list $n [expr {[lindex $in 1] == 0.0 && [lindex $in 2] > 0.0}] \
        [format %.2f [lindex $thru 0]] [format %.2f [expr {[lindex $thru 1] * 1e12}]] \
        [expr {[lindex $out 1] == 0.0 && [lindex $out 2] > 0.0}]
} -result {1 1 5.80 16.15 1}

# Inversion
test model_fit-2.1 {the 180-degree stage at -171.8 deg is fitted behind the inversion} -body {
    list [format %.1f [phasetrim::s21_phase_deg $select1]] [lindex [phasemodel::exact_fit $select1] 0]
} -result {-171.8 -1}

test model_fit-2.2 {its plain pi would need a negative series resistance} -body {
    list [phasemodel::fit_pi $select1 1 $freq] \
        [format %.1f [lindex [UncheckedPi $select1 1] 1 0]]
} -result {{} -24.1}

test model_fit-2.3 {the 45-degree bit lagging 118.8 deg keeps the plain pi} -body {
    list [format %.1f [phasetrim::s21_phase_deg $stage4_bit1]] [lindex [phasemodel::exact_fit $stage4_bit1] 0] \
        [phasemodel::fit_pi $stage4_bit1 -1 $freq]
} -result {-118.8 1 {}}

test model_fit-2.4 {the other 180-degree state keeps the plain pi} -body {
    lindex [phasemodel::exact_fit $select0] 0
} -result 1

# Refusals
test model_fit-3.1 {a two-port with gain is refused} -body {
    Refusal {phasemodel::exact_fit {{0.0 0.0} {1.2 0.0} {1.2 0.0} {0.0 0.0}}}
} -result {PHASETRIM MODEL}

test model_fit-3.2 {a pi with a negative series resistance is refused both ways} -body {
    set s [phasemodel::network_s 1 {{1e6 0 1e-13} {-20 1e-10 0} {1e6 0 1e-13}} $freq]
    list [phasemodel::fit_pi $s 1 $freq] [phasemodel::fit_pi $s -1 $freq] \
        [Refusal {phasemodel::exact_fit $s}]
} -result {{} {} {PHASETRIM MODEL}}

test model_fit-3.3 {a branch of negative conductance gives no elements} -body {
    list [phasemodel::branch_elements {-1e-3 0.02} $freq] \
        [phasemodel::branch_elements {-1e-3 -0.02} $freq] \
        [phasemodel::branch_elements {0.0 0.02} $freq]
} -result {{} {} {}}

test model_fit-3.7 {a shunt branch 1 % below zero conductance is fitted at zero with the stage's phase, 10 % below is refused} -body {
    # out arm of 0.0167 S capacitive with -1.8e-4 S, as the drawn 90-degree bit's reference state
    set w [expr {2.0 * $phasetrim::pi * $freq}]
    set slight [phasemodel::network_s 1 [list {1e6 0 1e-13} {4.0 1.2e-10 0} \
        [list [expr {-0.0167 / 1.8e-4 / 0.0167}] 0 [expr {0.0167 / $w}]]] $freq]
    set strong [phasemodel::network_s 1 [list {1e6 0 1e-13} {4.0 1.2e-10 0} \
        [list [expr {-1.0 / 1.7e-3}] 0 [expr {0.0167 / $w}]]] $freq]
    lassign [phasemodel::exact_fit $slight] n branches
    set fitted [phasemodel::network_s $n $branches $freq]
    set phase [expr {abs([phasetrim::wrap [expr {[phasetrim::s21_phase_deg $fitted] - [phasetrim::s21_phase_deg $slight]}]])}]
    list [phasemodel::fit_pi $slight 1 $freq] $n [expr {[lindex $branches 2 0] > 1e6}] [expr {$phase < 1e-4}] \
        [Refusal {phasemodel::exact_fit $strong}]
} -result {{} 1 1 1 {PHASETRIM MODEL}}

test model_fit-3.4 {a 180-degree state that no one ratio fits at every code is refused} -body {
    set mixed $synthetic
    dict set mixed 6,0,20 $select1
    Refusal {phasemodel::stage180_card $mixed $freq}
} -result {PHASETRIM MODEL}

test model_fit-3.5 {a missing code is refused} -body {
    list [Refusal {phasemodel::stage180_card [dict remove $synthetic 6,1,31] $freq}] \
        [Refusal {phasemodel::stage180_card [dict remove $synthetic 6,0,63] $freq}]
} -result {{PHASETRIM MODEL} {PHASETRIM MODEL}}

test model_fit-3.6 {the ratio holds over both windows, so one state off in the second window is refused} -body {
    set mixed $synthetic
    dict set mixed 6,0,50 $select1
    Refusal {phasemodel::stage180_card $mixed $freq}
} -result {PHASETRIM MODEL}

# Passivity
test model_fit-4.1 {largest singular value of hand matrices} -body {
    list [phasemodel::largest_singular_value {{0.0 0.0} {0.0 -1.0} {0.0 -1.0} {0.0 0.0}}] \
        [phasemodel::largest_singular_value {{0.6 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.8}}] \
        [format %.6f [phasemodel::largest_singular_value {{0.5 0.0} {0.5 0.0} {0.5 0.0} {0.5 0.0}}]]
} -result {1.0 0.8 1.000000}

test model_fit-4.2 {every typed-in state's fit is passive from 0.1 to 60 GHz} -body {
    lmap s [list $stage1_bit0 $stage4_bit1 $select0 $select1] {
        expr {[phasemodel::worst_gain {*}[phasemodel::exact_fit $s]] <= 1.0}
    }
} -result {1 1 1 1}

test model_fit-4.3 {the refused pi of the 180-degree stage has gain, |S21| above 1.2 at 1 GHz} -body {
    set branches [UncheckedPi $select1 1]
    list [expr {[phasemodel::worst_gain 1 $branches] > 1.2}] \
        [expr {[phasetrim::complex::abs [lindex [phasemodel::network_s 1 $branches 1e9] 1]] > 1.2}]
} -result {1 1}

test model_fit-4.4 {a whole card set is passive at every state and code} -body {
    set matrices $synthetic
    foreach bit {0 1} s [list $stage1_bit0 $stage4_bit1] {
        for {set stage 1} {$stage <= 5} {incr stage} {
            dict set matrices $stage,$bit $s
        }
    }
    set fit [phasemodel::fit_cards $matrices]
    list [lsort [dict keys [dict get $fit cards]]] \
        [expr {[phasemodel::cards_worst_gain [dict get $fit cards]] <= 1.0}] \
        [expr {[dict get $fit residual_deg] <= 0.02}]
} -result {{stage1 stage2 stage3 stage4 stage5 stage6} 1 1}

# Trim segments
test model_fit-5.1 {segment fit of the graded curve is within 0.02 deg} -body {
    set card [phasemodel::stage180_card $synthetic $freq]
    expr {[phasemodel::phase_error [dict create stage6 $card] $synthetic $freq] <= 0.02}
} -result 1

test model_fit-5.2 {one cubic over the 32 string codes misses the graded curve} -body {
    expr {[phasemodel::phase_error [dict create stage6 [SingleCubicCard $synthetic]] $synthetic $freq] > 0.05}
} -result 1

test model_fit-5.3 {synthetic curve spans several degrees} -body {
    set first [phasetrim::s21_phase_deg [dict get $synthetic 6,0,32]]
    set last [phasetrim::s21_phase_deg [dict get $synthetic 6,0,63]]
    expr {abs($last - $first) > 3.0}
} -result 1

test model_fit-5.4 {the range bank lags every string code of the synthetic curve by several degrees} -body {
    set least ""
    foreach state {0 1} {
        for {set code 0} {$code < 32} {incr code} {
            set lag [phasetrim::wrap [expr {[phasetrim::s21_phase_deg [dict get $synthetic 6,$state,[expr {$code + 32}]]] \
                - [phasetrim::s21_phase_deg [dict get $synthetic 6,$state,$code]]}]]
            if {$least eq "" || $lag < $least} {
                set least $lag
            }
        }
    }
    expr {$least > 3.0}
} -result 1

# A fitter that fitted one window's set to the other window's codes, or wrote the
# sets under each other's names, would miss by the bank's lag.
test model_fit-5.5 {each window's set is fitted to its own codes} -body {
    lassign [phasemodel::stage180_card $synthetic $freq] module parameters
    set swapped [dict create]
    dict for {name value} $parameters {
        set other [string map {_w0_ _w1_ _w1_ _w0_} $name]
        dict set swapped $other $value
    }
    set own [phasemodel::phase_error [dict create stage6 [list $module $parameters]] $synthetic $freq]
    set other [phasemodel::phase_error [dict create stage6 [list $module $swapped]] $synthetic $freq]
    list [expr {$own <= 0.02}] [expr {$other > 3.0}]
} -result {1 1}

# Out branch of select 0 with the bank in, susceptance from +0.65 mS at code 0
# through zero near code 7 to -2.1 mS at code 31: the select-0 coil of 47.8 ohm
# and 155 pH with 55 fF less 0.5 fF a code across it
proc CrossingStage180 {} {
    set matrices $::synthetic
    lassign [phasemodel::exact_fit $::select0] n fitted
    for {set code 0} {$code < 32} {incr code} {
        set branches $fitted
        lset branches 0 2 [expr {5e-14 + 6e-14 / sqrt(1.0 + [GradedVolts $code] / 0.7)}]
        lset branches 2 2 [expr {55e-15 - 0.5e-15 * $code}]
        dict set matrices 6,0,$code [phasemodel::network_s $n $branches $::freq]
    }
    return $matrices
}

proc CrossingSusceptance {code} {
    set w [expr {2.0 * $phasetrim::pi * $::freq}]
    lassign [lindex [phasemodel::exact_fit $::select0] 1 2] r l
    expr {-$w * $l / ($r * $r + $w * $w * $l * $l) + $w * (55e-15 - 0.5e-15 * $code)}
}

set crossing [CrossingStage180]

test model_fit-5.6 {the crossing case changes sign near code 7} -body {
    list [expr {[CrossingSusceptance 7] > 0.0}] [expr {[CrossingSusceptance 8] < 0.0}]
} -result {1 1}

test model_fit-5.7 {a coil written from code 1 on dips below zero at code 0 once fitted} -body {
    set inductances {}
    for {set code 0} {$code < 32} {incr code} {
        set s [dict get $crossing 6,0,$code]
        lappend inductances [lindex [phasemodel::branch_elements \
            [lindex [phasemodel::pi_admittances $s] 2] $freq] 1]
    }
    set segments [phasemodel::fit_segments $inductances 8 23]
    set dip [phasemodel::segments_at $segments 8 23 0]
    list [lindex $inductances 0] [expr {$dip < -1e-6 * [tcl::mathfunc::max {*}$inductances]}]
} -result {0.0 1}

test model_fit-5.8 {that branch keeps a fixed capacitor of twice its largest susceptance} -body {
    lassign [phasemodel::stage180_card $crossing $freq] module parameters
    set w [expr {2.0 * $phasetrim::pi * $freq}]
    set expected [expr {2.0 * [CrossingSusceptance 0] / $w}]
    set fixed {}
    foreach segment {1 2 3} {
        lappend fixed [expr {abs([dict get $parameters c_out_s0_w0_g${segment}_p0] - $expected) < 1e-9 * $expected}]
    }
    list {*}$fixed [dict get $parameters c_out_s0_w1_g1_p0] \
        [expr {[phasemodel::phase_error [dict create stage6 [list $module $parameters]] $crossing $freq] <= 0.02}]
} -result {1 1 1 0.0 1}

test model_fit-5.9 {the crossing card is read back, every element positive} -body {
    set path [makeFile {} crossing_cards.spice]
    phasemodel::write_cards $path "" [dict create stage6 [phasemodel::stage180_card $crossing $freq]]
    set modules [dict create {*}[phasemodel::module_parameters \
        [file join $phasemodel::module_directory stage180_model.va]]]
    dict keys [phasemodel::read_cards $path $modules]
} -result stage6

test model_fit-6.1 {cubic data is fitted exactly} -body {
    set expected {1.5e-13 -2.25e-15 4e-17 -3e-18}
    set points {}
    for {set x 0} {$x <= 15} {incr x} {
        lappend points [list $x [phasemodel::cubic_at $expected $x]]
    }
    set fitted [phasemodel::fit_cubic $points]
    set worst 0.0
    foreach e $expected f $fitted {
        set worst [expr {max($worst, abs($f - $e) / abs($e))}]
    }
    expr {$worst < 1e-9}
} -result 1

test model_fit-6.2 {a continuous curve of three cubics is fitted exactly on every code} -body {
    # each cubic starts where the one before ends, as the string's tap voltage does
    set first {2e-10 1e-12 -3e-14 5e-16}
    set second [list [phasemodel::cubic_at $first 8] 4e-13 2e-14 -1e-15]
    set third [list [phasemodel::cubic_at $second 15] -2e-12 1e-13 -7e-15]
    set cubics [list $first $second $third]
    set values {}
    for {set code 0} {$code < 32} {incr code} {
        lassign [phasemodel::segment $code 8 23] index x
        lappend values [phasemodel::cubic_at [lindex $cubics [expr {$index - 1}]] $x]
    }

    set fitted [phasemodel::fit_segments $values 8 23]
    set worst 0.0
    for {set code 0} {$code < 32} {incr code} {
        set value [phasemodel::segments_at $fitted 8 23 $code]
        set worst [expr {max($worst, abs($value - [lindex $values $code]) / abs([lindex $values $code]))}]
    }
    expr {$worst < 1e-9}
} -result 1

test model_fit-6.3 {window and string code of a trim code} -body {
    lmap code {0 31 32 47 63} {phasemodel::window $code}
} -result {{0 0} {0 31} {1 0} {1 15} {1 31}}

test model_fit-6.4 {codes beyond both windows are refused} -body {
    lmap code {64 -1 1.5 {} 0x10} {Refusal {phasemodel::window $code}}
} -result {{PHASETRIM MODEL} {PHASETRIM MODEL} {PHASETRIM MODEL} {PHASETRIM MODEL} {PHASETRIM MODEL}}

cleanupTests
