# Fit of the model cards to the stage two-ports

namespace eval phasemodel {
    variable fit_freq 28e9
    variable knots {8 23}
    variable passivity_slack 1e-12
    variable zero_fraction 1e-6

    # A shunt branch of a drawn stage can come out with a conductance a little below zero
    # (the 90-degree bit's out arm at -1 % of its admittance), from coupling that the pi
    # does not hold. Such a branch, up to this fraction of its admittance below zero, is
    # fitted at zero conductance when no exact passive pi exists (slack_pi).
    variable conductance_slack 0.03
    variable modules_by_stage {
        1 line_stage_model 2 line_stage_model
        3 filter_stage_model 4 filter_stage_model 5 filter_stage_model
        6 stage180_model
    }
}

proc phasemodel::FitRefuse {message} {
    throw {PHASETRIM MODEL} $message
}

# Branch values of one state
# Y = (I - S)(I + S)^-1 / z0 with S12 and S21 taken as their mean, because the
# stage is reciprocal. Returns the admittances {in thru out} of the pi.
proc phasemodel::pi_admittances {s} {
    variable z0
    ::phasetrim::CheckMatrix "S matrix" $s
    lassign $s s11 s21 s12 s22
    set s21 [::phasetrim::complex::mul {0.5 0.0} [::phasetrim::complex::add $s21 $s12]]
    set square [::phasetrim::complex::mul $s21 $s21]
    set a11 [::phasetrim::complex::add {1.0 0.0} $s11]
    set a22 [::phasetrim::complex::add {1.0 0.0} $s22]
    set determinant [::phasetrim::complex::sub [::phasetrim::complex::mul $a11 $a22] $square]
    if {[::phasetrim::complex::abs $determinant] < 1e-12} {
        FitRefuse "I + S is singular, so the stage has no admittance matrix"
    }
    set scale [list [expr {1.0 / $z0}] 0.0]
    set b11 [::phasetrim::complex::sub {1.0 0.0} $s11]
    set b22 [::phasetrim::complex::sub {1.0 0.0} $s22]
    set y11 [::phasetrim::complex::div [::phasetrim::complex::add \
        [::phasetrim::complex::mul $b11 $a22] $square] $determinant]
    set y22 [::phasetrim::complex::div [::phasetrim::complex::add \
        [::phasetrim::complex::mul $b22 $a11] $square] $determinant]
    set y12 [::phasetrim::complex::div [::phasetrim::complex::mul {-2.0 0.0} $s21] $determinant]
    set y11 [::phasetrim::complex::mul $scale $y11]
    set y22 [::phasetrim::complex::mul $scale $y22]
    set y12 [::phasetrim::complex::mul $scale $y12]
    list [::phasetrim::complex::add $y11 $y12] [::phasetrim::complex::neg $y12] \
        [::phasetrim::complex::add $y22 $y12]
}

# {r l c} of one branch admittance, or "" where its conductance is not positive
proc phasemodel::branch_elements {y freq} {
    lassign $y g b
    if {$g <= 0.0} {
        return ""
    }
    set w [expr {2.0 * $::phasetrim::pi * $freq}]
    if {$b < 0.0} {
        set square [expr {$g * $g + $b * $b}]
        return [list [expr {$g / $square}] [expr {-$b / ($w * $square)}] 0.0]
    }
    list [expr {1.0 / $g}] 0.0 [expr {$b / $w}]
}

# S matrix seen behind a transformer of ratio n
proc phasemodel::behind_ratio {s n} {
    lassign $s s11 s21 s12 s22
    if {$n == -1} {
        return [list $s11 [::phasetrim::complex::neg $s21] [::phasetrim::complex::neg $s12] $s22]
    } elseif {$n != 1} {
        FitRefuse "transformer ratio '$n' is neither 1 nor -1"
    }
    return $s
}

# Pi of one state for a given transformer ratio, or "" where a branch would
# need a negative element
proc phasemodel::fit_pi {s n freq} {
    set branches {}
    foreach y [pi_admittances [behind_ratio $s $n]] {
        set branch [branch_elements $y $freq]
        if {$branch eq ""} {
            return ""
        }
        lappend branches $branch
    }
    return $branches
}

# Pi of one state whose branches fall below zero conductance by up to slack of their
# admittance, or "". Those branches are taken at zero conductance, and the susceptance of
# the one that fell furthest is moved until the pi's S21 has the stage's phase again,
# because the phase is the figure the model is held to.
proc phasemodel::slack_pi {s n freq slack} {
    variable zero_fraction
    set admittances [pi_admittances [behind_ratio $s $n]]
    set worst -1
    set index 0
    foreach y $admittances {
        lassign $y g b
        set size [::phasetrim::complex::abs $y]
        if {$g <= 0.0} {
            if {-$g > $slack * $size} {
                return ""
            }
            lset admittances $index [list [expr {$zero_fraction * $size}] $b]
            if {$worst < 0 || -$g > -[lindex $admittances $worst 0]} {
                set worst $index
            }
        }
        incr index
    }
    if {$worst < 0} {
        return ""
    }

    set target [::phasetrim::s21_phase_deg $s]
    set b0 [lindex $admittances $worst 1]
    set steps [list $b0 [expr {$b0 * 1.001 + 1e-9}]]
    set errors {}
    foreach b $steps {
        lset admittances $worst 1 $b
        lappend errors [SlackError $admittances $n $freq $target]
    }
    for {set round 0} {$round < 30 && abs([lindex $errors end]) > 1e-7} {incr round} {
        lassign [lrange $steps end-1 end] b1 b2
        lassign [lrange $errors end-1 end] e1 e2
        if {$e2 == $e1} break
        set b [expr {$b2 - $e2 * ($b2 - $b1) / ($e2 - $e1)}]
        lset admittances $worst 1 $b
        lappend steps $b
        lappend errors [SlackError $admittances $n $freq $target]
    }
    if {abs([lindex $errors end]) > 1e-4} {
        return ""
    }
    set branches {}
    foreach y $admittances {
        set branch [branch_elements $y $freq]
        if {$branch eq ""} {
            return ""
        }
        lappend branches $branch
    }
    return $branches
}

# S21 phase of a pi of admittances against a target, wrapped, in degrees
proc phasemodel::SlackError {admittances n freq target} {
    set branches [lmap y $admittances { branch_elements $y $freq }]
    if {"" in $branches} {
        return 1e9
    }
    ::phasetrim::wrap [expr {[::phasetrim::s21_phase_deg [network_s $n $branches $freq]] - $target}]
}

# {r l c} of one branch at every code of a window
# A branch whose susceptance changes sign inside the window would switch from a
# capacitor to a coil there, and no cubic follows that kink without dipping below
# zero. Such a branch keeps a fixed capacitor of twice its largest susceptance
# over the window, and a resistor and coil take the rest of its admittance.
proc phasemodel::window_branches {admittances freq} {
    set capacitive 0
    set inductive 0
    set largest 0.0
    foreach y $admittances {
        lassign $y g b
        if {$b > 0.0} {
            incr capacitive
        } elseif {$b < 0.0} {
            incr inductive
        }
        set largest [expr {max($largest, $b)}]
    }
    set fixed 0.0
    if {$capacitive && $inductive} {
        set fixed [expr {2.0 * $largest / (2.0 * $::phasetrim::pi * $freq)}]
    }

    set branches {}
    foreach y $admittances {
        lassign $y g b
        set rest [list $g [expr {$b - 2.0 * $::phasetrim::pi * $freq * $fixed}]]
        set branch [branch_elements $rest $freq]
        if {$branch eq ""} {
            FitRefuse "branch admittance {$y} has no positive conductance"
        }
        if {$fixed > 0.0} {
            lset branch 2 $fixed
        }
        lappend branches $branch
    }
    return $branches
}

# Exact fit of one state, {n branches}
# The inversion is tried only where the plain pi needs a negative element, and the
# conductance slack only where neither fits exactly.
proc phasemodel::exact_fit {s {freq ""} {what "stage"}} {
    variable fit_freq
    variable conductance_slack
    if {$freq eq ""} {
        set freq $fit_freq
    }
    foreach n {1 -1} {
        set branches [fit_pi $s $n $freq]
        if {$branches ne ""} {
            return [list $n $branches]
        }
    }
    foreach n {1 -1} {
        set branches [slack_pi $s $n $freq $conductance_slack]
        if {$branches ne ""} {
            return [list $n $branches]
        }
    }
    FitRefuse "$what has a branch of negative conductance with and without\
        the inversion, so no passive pi fits it"
}

# Passivity
proc phasemodel::largest_singular_value {s} {
    ::phasetrim::CheckMatrix "S matrix" $s
    lassign $s s11 s21 s12 s22
    lassign $s11 a b
    lassign $s21 c d
    lassign $s12 e f
    lassign $s22 g h

    # S^H S = [p q; q* t]
    set p [expr {$a*$a + $b*$b + $c*$c + $d*$d}]
    set t [expr {$e*$e + $f*$f + $g*$g + $h*$h}]
    set q_re [expr {$a*$e + $b*$f + $c*$g + $d*$h}]
    set q_im [expr {$a*$f - $b*$e + $c*$h - $d*$g}]
    set half [expr {0.5 * ($p - $t)}]
    set largest [expr {0.5 * ($p + $t) + sqrt($half*$half + $q_re*$q_re + $q_im*$q_im)}]
    expr {sqrt(max($largest, 0.0))}
}

proc phasemodel::passivity_freqs {{low 1e8} {high 60e9} {count 120}} {
    set ratio [expr {log($high / $low) / ($count - 1)}]
    set freqs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend freqs [expr {$low * exp($ratio * $index)}]
    }
    return $freqs
}

# Largest singular value of one state over the frequencies
proc phasemodel::worst_gain {n branches {freqs ""}} {
    if {$freqs eq ""} {
        set freqs [passivity_freqs]
    }
    set worst 0.0
    foreach freq $freqs {
        set worst [expr {max($worst, [largest_singular_value [network_s $n $branches $freq]])}]
    }
    return $worst
}

# Least squares
# Householder QR of the rows, so that the normal equations' squared
# condition number never enters.
proc phasemodel::least_squares {rows values} {
    set m [llength $rows]
    set columns [llength [lindex $rows 0]]
    if {$m < $columns} {
        FitRefuse "$m points cannot fix $columns coefficients"
    }
    set a $rows
    set y $values
    for {set k 0} {$k < $columns} {incr k} {
        set norm 0.0
        for {set i $k} {$i < $m} {incr i} {
            set norm [expr {$norm + [lindex $a $i $k] ** 2}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0.0} {
            FitRefuse "least-squares columns are dependent"
        }
        set pivot [lindex $a $k $k]
        set alpha [expr {$pivot > 0.0 ? -$norm : $norm}]
        set v [list]
        for {set i 0} {$i < $m} {incr i} {
            lappend v [expr {$i < $k ? 0.0 : [lindex $a $i $k]}]
        }
        lset v $k [expr {$pivot - $alpha}]
        set vv 0.0
        foreach element $v {
            set vv [expr {$vv + $element * $element}]
        }
        for {set j $k} {$j < $columns} {incr j} {
            set dot 0.0
            for {set i $k} {$i < $m} {incr i} {
                set dot [expr {$dot + [lindex $v $i] * [lindex $a $i $j]}]
            }
            set factor [expr {2.0 * $dot / $vv}]
            for {set i $k} {$i < $m} {incr i} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $v $i]}]
            }
        }
        set dot 0.0
        for {set i $k} {$i < $m} {incr i} {
            set dot [expr {$dot + [lindex $v $i] * [lindex $y $i]}]
        }
        set factor [expr {2.0 * $dot / $vv}]
        for {set i $k} {$i < $m} {incr i} {
            lset y $i [expr {[lindex $y $i] - $factor * [lindex $v $i]}]
        }
    }

    set solution [lrepeat $columns 0.0]
    for {set k [expr {$columns - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $y $k]
        for {set j [expr {$k + 1}]} {$j < $columns} {incr j} {
            set sum [expr {$sum - [lindex $a $k $j] * [lindex $solution $j]}]
        }
        lset solution $k [expr {$sum / [lindex $a $k $k]}]
    }
    return $solution
}

# Cubic through points {x value}, coefficients p0..p3 in x
# x and the values are scaled to about one before the fit, because the
# coils are near 1e-10 H and the capacitors near 1e-13 F.
proc phasemodel::fit_cubic {points} {
    set span 0.0
    set scale 0.0
    foreach point $points {
        lassign $point x value
        set span [expr {max($span, abs(double($x)))}]
        set scale [expr {max($scale, abs(double($value)))}]
    }
    if {$scale == 0.0} {
        return {0.0 0.0 0.0 0.0}
    }
    if {$span == 0.0} {
        set span 1.0
    }
    set rows {}
    set values {}
    foreach point $points {
        lassign $point x value
        set t [expr {$x / $span}]
        lappend rows [list 1.0 $t [expr {$t * $t}] [expr {$t * $t * $t}]]
        lappend values [expr {$value / $scale}]
    }
    set power 0
    lmap coefficient [least_squares $rows $values] {
        set p [expr {$coefficient * $scale / $span ** $power}]
        incr power
        set p
    }
}

proc phasemodel::cubic_at {coefficients x} {
    lassign $coefficients p0 p1 p2 p3
    expr {$p0 + $x * ($p1 + $x * ($p2 + $x * $p3))}
}

# Piecewise cubic of one element over the codes
# Each segment is fitted on its own codes and the knot that ends it, and is
# used only below that knot, as the module does. Returns {g1 g2 g3}.
proc phasemodel::fit_segments {values knot1 knot2} {
    set last [expr {[llength $values] - 1}]
    set segments {}
    foreach {first end} [list 0 $knot1 $knot1 $knot2 $knot2 $last] {
        set points {}
        for {set code $first} {$code <= $end} {incr code} {
            lappend points [list [expr {$code - $first}] [lindex $values $code]]
        }
        lappend segments [fit_cubic $points]
    }
    return $segments
}

proc phasemodel::segments_at {segments knot1 knot2 code} {
    lassign [segment $code $knot1 $knot2] index x
    cubic_at [lindex $segments [expr {$index - 1}]] $x
}

# Two-state cards
proc phasemodel::two_state_card {stage matrices freq} {
    set parameters [dict create]
    set module [dict get $::phasemodel::modules_by_stage $stage]
    foreach state {0 1} {
        if {![dict exists $matrices $stage,$state]} {
            FitRefuse "no two-port of stage $stage, bit $state"
        }
        lassign [exact_fit [dict get $matrices $stage,$state] $freq "stage $stage, bit $state"] n branches
        dict set parameters n_s$state $n
        foreach branch $::phasemodel::branch_names values $branches {
            foreach element $::phasemodel::element_names value $values {
                dict set parameters ${element}_${branch}_s$state $value
            }
        }
    }
    ordered_card $module $parameters
}

# Parameters in the module's order, every one present
proc phasemodel::ordered_card {module parameters} {
    set ordered [dict create]
    foreach name [parameter_names $module] {
        if {![dict exists $parameters $name]} {
            FitRefuse "$module card lacks $name"
        }
        dict set ordered $name [dict get $parameters $name]
    }
    list $module $ordered
}

# 180-degree stage card
# One transformer ratio a state over every code of both windows, so that a code
# change never flips the sign of the stage. Each window gets its own cubics over
# its 32 string codes, because the range bank moves every element at once.
proc phasemodel::stage180_card {matrices freq} {
    variable string_code_count
    variable window_count
    variable knots
    variable zero_fraction
    lassign $knots knot1 knot2
    set code_count [expr {$string_code_count * $window_count}]
    set parameters [dict create n_s0 1 n_s1 1 knot1 $knot1 knot2 $knot2]
    foreach state {0 1} {
        for {set code 0} {$code < $code_count} {incr code} {
            if {![dict exists $matrices 6,$state,$code]} {
                FitRefuse "no two-port of stage 6, select $state, code $code"
            }
        }

        set chosen ""
        foreach n {1 -1} {
            set fitted 0
            for {set code 0} {$code < $code_count} {incr code} {
                if {[fit_pi [dict get $matrices 6,$state,$code] $n $freq] eq ""} {
                    break
                }
                incr fitted
            }
            if {$fitted == $code_count} {
                set chosen $n
                break
            }
        }
        if {$chosen eq ""} {
            FitRefuse "stage 6, select $state: no one transformer ratio gives a passive pi at all $code_count codes"
        }
        dict set parameters n_s$state $chosen

        for {set window 0} {$window < $window_count} {incr window} {
            set first [expr {$window * $string_code_count}]
            set admittances {}
            for {set code $first} {$code < $first + $string_code_count} {incr code} {
                lappend admittances [pi_admittances [behind_ratio [dict get $matrices 6,$state,$code] $chosen]]
            }
            foreach branch $::phasemodel::branch_names branch_index {0 1 2} {
                set branches [window_branches [lmap y $admittances {lindex $y $branch_index}] $freq]
                foreach element $::phasemodel::element_names element_index {0 1 2} {
                    set exact [lmap values $branches {lindex $values $element_index}]
                    set segments [fit_segments $exact $knot1 $knot2]
                    set stem ${element}_${branch}_s${state}_w$window

                    # A fitted value below zero is refused, except the rounding left
                    # where the exact value is zero.
                    set largest [tcl::mathfunc::max {*}[lmap value $exact {expr {abs($value)}}]]
                    for {set string_code 0} {$string_code < $string_code_count} {incr string_code} {
                        set value [segments_at $segments $knot1 $knot2 $string_code]
                        if {$value >= 0.0} continue
                        if {[lindex $exact $string_code] == 0.0 && abs($value) <= $zero_fraction * $largest} continue
                        FitRefuse [format "stage 6, select %d: %s is %.4g at code %d, below zero" \
                            $state $stem $value [expr {$first + $string_code}]]
                    }

                    foreach coefficients $segments segment_index {1 2 3} {
                        foreach coefficient $coefficients power {0 1 2 3} {
                            dict set parameters ${stem}_g${segment_index}_p$power $coefficient
                        }
                    }
                }
            }
        }
    }
    ordered_card stage180_model $parameters
}

# Every card's states as {key n branches}, keys as in the two-port dict
proc phasemodel::card_states {cards} {
    variable string_code_count
    variable window_count
    set code_count [expr {$string_code_count * $window_count}]
    set states {}
    dict for {name card} $cards {
        if {![regexp {^stage([1-6])$} $name -> stage]} {
            FitRefuse "card '$name' is no stage"
        }
        lassign $card module parameters
        foreach state {0 1} {
            if {$stage == 6} {
                for {set code 0} {$code < $code_count} {incr code} {
                    lappend states [list 6,$state,$code {*}[card_state $module $parameters $state $code]]
                }
            } else {
                lappend states [list $stage,$state {*}[card_state $module $parameters $state 0]]
            }
        }
    }
    return $states
}

# Worst |phase of S21| difference between the cards and the two-ports at one frequency
proc phasemodel::phase_error {cards matrices freq} {
    set worst 0.0
    foreach entry [card_states $cards] {
        lassign $entry key n branches
        if {![dict exists $matrices $key]} {
            FitRefuse "no two-port $key to compare the cards with"
        }
        set model [::phasetrim::s21_phase_deg [network_s $n $branches $freq]]
        set stage [::phasetrim::s21_phase_deg [dict get $matrices $key]]
        set worst [expr {max($worst, abs([::phasetrim::wrap [expr {$model - $stage}]]))}]
    }
    return $worst
}

# Largest singular value of every card state over the frequencies
proc phasemodel::cards_worst_gain {cards {freqs ""}} {
    set worst 0.0
    foreach entry [card_states $cards] {
        lassign $entry key n branches
        set worst [expr {max($worst, [worst_gain $n $branches $freqs])}]
    }
    return $worst
}

# Cards of the six stages from their two-ports at the fit frequency
# matrices: dict stage,bit (stages 1 to 5) and 6,select,code -> S matrix.
# Returns a dict with cards (for write_cards), residual_deg and worst_gain. A set
# that is not passive is refused; the residual is returned for the caller to judge.
proc phasemodel::fit_cards {matrices {freq ""}} {
    variable fit_freq
    variable passivity_slack
    if {$freq eq ""} {
        set freq $fit_freq
    }
    set cards [dict create]
    for {set stage 1} {$stage <= 5} {incr stage} {
        dict set cards stage$stage [two_state_card $stage $matrices $freq]
    }
    dict set cards stage6 [stage180_card $matrices $freq]

    set gain [cards_worst_gain $cards]
    if {$gain > 1.0 + $passivity_slack} {
        FitRefuse [format "fitted cards have gain: largest singular value %.6f between 0.1 and 60 GHz" $gain]
    }
    dict create cards $cards residual_deg [phase_error $cards $matrices $freq] worst_gain $gain
}
