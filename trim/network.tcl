# Complex arithmetic and 2-port network algebra

namespace eval phasetrim::complex {}

proc phasetrim::complex::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc phasetrim::complex::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc phasetrim::complex::neg {a} {
    lassign $a ar ai
    list [expr {-$ar}] [expr {-$ai}]
}

proc phasetrim::complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc phasetrim::complex::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br*$br + $bi*$bi}]
    if {$denominator == 0.0} {
        throw {PHASETRIM NETWORK} "complex division by zero"
    }
    list [expr {($ar*$br + $ai*$bi) / $denominator}] \
        [expr {($ai*$br - $ar*$bi) / $denominator}]
}

proc phasetrim::complex::abs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc phasetrim::complex::polar {magnitude deg} {
    set angle [expr {$deg * $::phasetrim::pi / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# Input checks
# A complex number is the list {re im}, and an S matrix at one frequency is
# the list {s11 s21 s12 s22} of complex numbers.
proc phasetrim::CheckComplex {what value} {
    if {[llength $value] != 2} {
        throw {PHASETRIM VALUE} "$what: '$value' is not a complex number {re im}"
    }
    CheckNumbers $what $value
}

proc phasetrim::CheckMatrix {what s} {
    if {[llength $s] != 4} {
        throw {PHASETRIM VALUE} "$what: an S matrix is {s11 s21 s12 s22}, got [llength $s] elements"
    }
    foreach value $s name {s11 s21 s12 s22} {
        CheckComplex "$what $name" $value
    }
}

# S and T conversion
# T is {t11 t12 t21 t22} in row order, defined by [b1 a1] = T [a2 b2], so the
# T matrix of a chain is the product of its stages taken from the input.
proc phasetrim::s_to_t {s} {
    CheckMatrix "S matrix" $s
    lassign $s s11 s21 s12 s22
    if {[complex::abs $s21] == 0.0} {
        throw {PHASETRIM NETWORK} "S21 is zero, so the 2-port has no T matrix"
    }
    set determinant [complex::sub [complex::mul $s11 $s22] [complex::mul $s12 $s21]]
    list [complex::div [complex::neg $determinant] $s21] \
        [complex::div $s11 $s21] \
        [complex::div [complex::neg $s22] $s21] \
        [complex::div {1.0 0.0} $s21]
}

proc phasetrim::t_to_s {t} {
    lassign $t t11 t12 t21 t22
    if {[complex::abs $t22] == 0.0} {
        throw {PHASETRIM NETWORK} "T22 is zero, so the 2-port has no S matrix"
    }
    set determinant [complex::sub [complex::mul $t11 $t22] [complex::mul $t12 $t21]]
    list [complex::div $t12 $t22] \
        [complex::div {1.0 0.0} $t22] \
        [complex::div $determinant $t22] \
        [complex::div [complex::neg $t21] $t22]
}

proc phasetrim::MatrixProduct {a b} {
    lassign $a a11 a12 a21 a22
    lassign $b b11 b12 b21 b22
    list [complex::add [complex::mul $a11 $b11] [complex::mul $a12 $b21]] \
        [complex::add [complex::mul $a11 $b12] [complex::mul $a12 $b22]] \
        [complex::add [complex::mul $a21 $b11] [complex::mul $a22 $b21]] \
        [complex::add [complex::mul $a21 $b12] [complex::mul $a22 $b22]]
}

# Chain of 2-ports, first nearest the input
proc phasetrim::cascade {slist} {
    if {[llength $slist] == 0} {
        throw {PHASETRIM NETWORK} "cascade of no stages"
    }
    set t {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}
    foreach s $slist {
        set t [MatrixProduct $t [s_to_t $s]]
    }
    t_to_s $t
}

# Phase and magnitude
proc phasetrim::s21_phase_deg {s} {
    CheckMatrix "S matrix" $s
    lassign [lindex $s 1] re im
    Wrap [expr {atan2($im, $re) * 180.0 / $::phasetrim::pi}]
}

proc phasetrim::db {mag} {
    CheckNumbers "magnitude" [list $mag] 1
    if {$mag <= 0.0} {
        throw {PHASETRIM VALUE} "magnitude $mag has no value in dB"
    }
    expr {20.0 * log10($mag)}
}

proc phasetrim::wrap {deg} {
    CheckNumbers "phase" [list $deg] 1
    Wrap $deg
}

proc phasetrim::Wrap {deg} {
    set wrapped [expr {$deg - 360.0 * floor(($deg + 180.0) / 360.0)}]
    if {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

proc phasetrim::unwrap {degs} {
    CheckNumbers "phases" $degs
    set result {}
    set offset 0.0
    set previous ""
    foreach deg $degs {
        if {$previous ne ""} {
            set offset [expr {$offset - 360.0 * round(($deg - $previous) / 360.0)}]
        }
        lappend result [expr {$deg + $offset}]
        set previous $deg
    }
    return $result
}
