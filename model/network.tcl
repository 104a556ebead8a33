# Two-port of one model state: an ideal transformer of ratio n at rf_in, then a pi

# A branch is {r l c}: r in series with l, and c across the pair, so its admittance
# is 1/(r + jwl) + jwc. The pi is {in thru out}: in from the transformer's far side
# to vss, thru on to rf_out, out from rf_out to vss. n is +1, or -1 where the stage
# needs its inversion written apart to keep every element positive.

namespace eval phasemodel {
    variable z0 50.0
    variable branch_names {in thru out}
    variable element_names {r l c}
    variable string_code_count 32
    variable window_count 2
}

proc phasemodel::CheckBranch {what branch} {
    if {[llength $branch] != 3} {
        throw {PHASETRIM MODEL} "$what: a branch is {r l c}, got '$branch'"
    }
    ::phasetrim::CheckNumbers $what $branch 3
}

proc phasemodel::CheckState {n branches} {
    if {$n != 1 && $n != -1} {
        throw {PHASETRIM MODEL} "transformer ratio '$n' is neither 1 nor -1"
    }
    if {[llength $branches] != 3} {
        throw {PHASETRIM MODEL} "a pi has three branches {in thru out}, got [llength $branches]"
    }
    foreach branch $branches name $::phasemodel::branch_names {
        CheckBranch "branch $name" $branch
    }
}

proc phasemodel::branch_admittance {branch freq} {
    lassign $branch r l c
    set w [expr {2.0 * $::phasetrim::pi * $freq}]
    if {$r == 0.0 && $l == 0.0} {
        throw {PHASETRIM MODEL} "branch {$branch} is a short, so it has no admittance"
    }
    set series [::phasetrim::complex::div {1.0 0.0} [list [expr {double($r)}] [expr {$w * $l}]]]
    ::phasetrim::complex::add $series [list 0.0 [expr {$w * $c}]]
}

# S matrix {s11 s21 s12 s22} of one state at one frequency
proc phasemodel::network_s {n branches freq} {
    variable z0
    CheckState $n $branches
    lassign [lmap branch $branches {branch_admittance $branch $freq}] y_in y_thru y_out

    # normalized Y of the pi, then S = (1 - y)(1 + y)^-1
    set scale [list $z0 0.0]
    set y11 [::phasetrim::complex::mul $scale [::phasetrim::complex::add $y_in $y_thru]]
    set y22 [::phasetrim::complex::mul $scale [::phasetrim::complex::add $y_out $y_thru]]
    set y12 [::phasetrim::complex::mul $scale [::phasetrim::complex::neg $y_thru]]
    set a11 [::phasetrim::complex::add {1.0 0.0} $y11]
    set a22 [::phasetrim::complex::add {1.0 0.0} $y22]
    set determinant [::phasetrim::complex::sub [::phasetrim::complex::mul $a11 $a22] \
        [::phasetrim::complex::mul $y12 $y12]]
    set b11 [::phasetrim::complex::sub {1.0 0.0} $y11]
    set b22 [::phasetrim::complex::sub {1.0 0.0} $y22]
    set s11 [::phasetrim::complex::div [::phasetrim::complex::add \
        [::phasetrim::complex::mul $b11 $a22] [::phasetrim::complex::mul $y12 $y12]] $determinant]
    set s22 [::phasetrim::complex::div [::phasetrim::complex::add \
        [::phasetrim::complex::mul $b22 $a11] [::phasetrim::complex::mul $y12 $y12]] $determinant]
    set s21 [::phasetrim::complex::div [::phasetrim::complex::mul {-2.0 0.0} $y12] $determinant]

    # the transformer turns the sign of the transmission terms only
    set s21 [::phasetrim::complex::mul [list [expr {double($n)}] 0.0] $s21]
    list $s11 $s21 $s21 $s22
}

# Parameters of the three modules
# line_stage_model and filter_stage_model carry one pi a state, named
# {r,l,c}_{in,thru,out}_s{0,1}. stage180_model carries each element as a cubic in
# the string code on each of three segments, one set a window, named
# {r,l,c}_{in,thru,out}_s{0,1}_w{0,1}_g{1,2,3}_p{0..3}, because the string is graded
# and the phase bends at its segment ends (knot1, knot2). Window 0 holds codes 0 to
# 31 (range bank in) and window 1 codes 32 to 63 (bank out).
proc phasemodel::parameter_names {module} {
    variable branch_names
    variable element_names
    variable window_count
    set names {n_s0 n_s1}
    switch -- $module {
        line_stage_model - filter_stage_model {
            foreach state {0 1} {
                foreach branch $branch_names {
                    foreach element $element_names {
                        lappend names ${element}_${branch}_s$state
                    }
                }
            }
        }
        stage180_model {
            lappend names knot1 knot2
            foreach state {0 1} {
                for {set window 0} {$window < $window_count} {incr window} {
                    foreach branch $branch_names {
                        foreach element $element_names {
                            foreach segment {1 2 3} {
                                foreach power {0 1 2 3} {
                                    lappend names ${element}_${branch}_s${state}_w${window}_g${segment}_p$power
                                }
                            }
                        }
                    }
                }
            }
        }
        default {
            throw {PHASETRIM MODEL} "no model module '$module'"
        }
    }
    return $names
}

# Segment of a trim code and the code's offset in it
proc phasemodel::segment {code knot1 knot2} {
    if {$code < $knot1} {
        return [list 1 $code]
    } elseif {$code < $knot2} {
        return [list 2 [expr {$code - $knot1}]]
    }
    list 3 [expr {$code - $knot2}]
}

# Window of a trim code and its string code
proc phasemodel::window {code} {
    variable string_code_count
    variable window_count
    if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code >= $string_code_count * $window_count} {
        throw {PHASETRIM MODEL} "trim code '$code' is not an integer from 0 to\
            [expr {$string_code_count * $window_count - 1}]"
    }
    list [expr {$code / $string_code_count}] [expr {$code % $string_code_count}]
}

# {n branches} of one state and code, from a card's parameter dict
proc phasemodel::card_state {module parameters state code} {
    variable branch_names
    variable element_names
    if {$state ni {0 1}} {
        throw {PHASETRIM MODEL} "state '$state' is neither 0 nor 1"
    }
    foreach name [parameter_names $module] {
        if {![dict exists $parameters $name]} {
            throw {PHASETRIM MODEL} "$module card lacks $name"
        }
    }
    set n [dict get $parameters n_s$state]
    set branches {}
    if {$module eq "stage180_model"} {
        lassign [window $code] window string_code
        lassign [segment $string_code [dict get $parameters knot1] [dict get $parameters knot2]] segment x
        foreach branch $branch_names {
            set values {}
            foreach element $element_names {
                set stem ${element}_${branch}_s${state}_w${window}_g$segment
                set value 0.0
                foreach power {3 2 1 0} {
                    set value [expr {$value * $x + [dict get $parameters ${stem}_p$power]}]
                }
                lappend values $value
            }
            lappend branches $values
        }
    } else {
        foreach branch $branch_names {
            lappend branches [lmap element $element_names {dict get $parameters ${element}_${branch}_s$state}]
        }
    }
    list $n $branches
}
