# Network arithmetic, phase and dB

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

proc Flat {s} {
    concat {*}$s
}

# Hand values at 50 ohm, written out below so they do not come from the
# package: a line of theta has S21 = exp(-j theta) and S11 = 0, a shunt
# admittance y (normalized) has S21 = 2/(2+y) and S11 = -y/(2+y), and a
# series resistance r (normalized) has S21 = 2/(2+r) and S11 = r/(2+r).
proc Line {deg} {
    set angle [expr {$deg * acos(-1.0) / 180.0}]
    set s21 [list [expr {cos($angle)}] [expr {-sin($angle)}]]
    list {0.0 0.0} $s21 $s21 {0.0 0.0}
}

proc Rotate {value deg} {
    lassign $value re im
    set angle [expr {$deg * acos(-1.0) / 180.0}]
    list [expr {$re*cos($angle) - $im*sin($angle)}] [expr {$re*sin($angle) + $im*cos($angle)}]
}

# Shunt C of y = j1 (113.7 fF at 28 GHz) has S21 = 0.8 - 0.4j and S11 = -0.2 - 0.4j
set shunt_c {{-0.2 -0.4} {0.8 -0.4} {0.8 -0.4} {-0.2 -0.4}}
# Series 25 ohm (r = 0.5) has S21 = 0.8 and S11 = 0.2
set series_r {{0.2 0.0} {0.8 0.0} {0.8 0.0} {0.2 0.0}}

# Series 25 ohm then shunt C, from the ABCD product [1+zy z; y 1] with z = 0.5
# and y = j: the sum A+B+C+D is 2.5+1.5j, so S21 = (5-3j)/8.5,
# S11 = (0.5-0.5j)/(2.5+1.5j) = (0.5-2j)/8.5, S22 = (0.5-1.5j)/(2.5+1.5j) = (-1-4.5j)/8.5
set rc_s11 [list [expr {0.5/8.5}] [expr {-2.0/8.5}]]
set rc_s21 [list [expr {5.0/8.5}] [expr {-3.0/8.5}]]
set rc_s22 [list [expr {-1.0/8.5}] [expr {-4.5/8.5}]]

# T matrices
test network-1.1 {T matrix of a series resistor} -body {
    Flat [phasetrim::s_to_t $series_r]
} -match numbers -result {0.75 0.0 0.25 0.0 -0.25 0.0 1.25 0.0}

test network-1.2 {S to T and back keeps an asymmetric non-reciprocal matrix} -body {
    set s {{0.1 0.2} {0.5 -0.3} {0.05 0.01} {-0.2 0.4}}
    Flat [phasetrim::t_to_s [phasetrim::s_to_t $s]]
} -match numbers -result {0.1 0.2 0.5 -0.3 0.05 0.01 -0.2 0.4}

test network-1.3 {a stage without transmission has no T matrix} -body {
    phasetrim::s_to_t {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}
} -returnCodes error -errorCode {PHASETRIM NETWORK} -match glob -result {S21 is zero*}

test network-1.4 {a garbled S matrix is refused} -body {
    phasetrim::s_to_t {{0.1 0.2} {0.5 -0.3} {0.05 x} {-0.2 0.4}}
} -returnCodes error -errorCode {PHASETRIM VALUE} -match glob -result {*s12*not a number}

# Cascade of lines and a shunt capacitor
test network-2.1 {two lines add their phase} -body {
    set s [phasetrim::cascade [list [Line 30] [Line 45]]]
    list [phasetrim::s21_phase_deg $s] [phasetrim::complex::abs [lindex $s 1]]
} -match numbers -result {-75.0 1.0}

test network-2.2 {line then shunt C: phase and magnitude} -body {
    set s [phasetrim::cascade [list [Line 30] $shunt_c]]
    list [phasetrim::s21_phase_deg $s] [phasetrim::complex::abs [lindex $s 1]]
} -match numbers -result [list [expr {-30.0 - atan(0.5)*180.0/acos(-1.0)}] [expr {sqrt(0.8)}]]

test network-2.3 {line then shunt C: S11 turns twice the line, S22 does not} -body {
    Flat [phasetrim::cascade [list [Line 30] $shunt_c]]
} -match numbers -result [concat [Rotate {-0.2 -0.4} -60] [Rotate {0.8 -0.4} -30] \
    [Rotate {0.8 -0.4} -30] {-0.2 -0.4}]

test network-2.4 {shunt C then line: S22 turns twice the line, S11 does not} -body {
    Flat [phasetrim::cascade [list $shunt_c [Line 30]]]
} -match numbers -result [concat {-0.2 -0.4} [Rotate {0.8 -0.4} -30] \
    [Rotate {0.8 -0.4} -30] [Rotate {-0.2 -0.4} -60]]

test network-2.5 {two shunt C in a row are one of twice the susceptance} -body {
    Flat [phasetrim::cascade [list $shunt_c $shunt_c]]
} -match numbers -result {-0.5 -0.5 0.5 -0.5 0.5 -0.5 -0.5 -0.5}

# Asymmetric chains, S11 differs from S22
test network-3.1 {series R then shunt C} -body {
    Flat [phasetrim::cascade [list $series_r $shunt_c]]
} -match numbers -result [concat $rc_s11 $rc_s21 $rc_s21 $rc_s22]

test network-3.2 {shunt C then series R swaps S11 and S22} -body {
    Flat [phasetrim::cascade [list $shunt_c $series_r]]
} -match numbers -result [concat $rc_s22 $rc_s21 $rc_s21 $rc_s11]

test network-3.3 {series R then shunt C: phase and magnitude of S21} -body {
    set s [phasetrim::cascade [list $series_r $shunt_c]]
    list [phasetrim::s21_phase_deg $s] [phasetrim::complex::abs [lindex $s 1]]
} -match numbers -result [list [expr {-atan(0.6)*180.0/acos(-1.0)}] [expr {2.0/sqrt(8.5)}]]

test network-3.4 {lines on both sides of the R-C section} -body {
    Flat [phasetrim::cascade [list [Line 30] $series_r $shunt_c [Line 45]]]
} -match numbers -result [concat [Rotate $rc_s11 -60] [Rotate $rc_s21 -75] \
    [Rotate $rc_s21 -75] [Rotate $rc_s22 -90]]

test network-3.5 {non-reciprocal stage keeps S21 and S12 apart} -body {
    set isolator {{0.0 0.0} {0.9 0.0} {0.1 0.0} {0.0 0.0}}
    Flat [phasetrim::cascade [list $isolator [Line 90]]]
} -match numbers -result {0.0 0.0 0.0 -0.9 0.0 -0.1 0.0 0.0}

test network-3.6 {a single stage comes back unchanged} -body {
    Flat [phasetrim::cascade [list $shunt_c]]
} -match numbers -result [Flat $shunt_c]

test network-3.7 {an empty chain is refused} -body {
    phasetrim::cascade {}
} -returnCodes error -errorCode {PHASETRIM NETWORK} -result {cascade of no stages}

# Phase of S21
test network-4.1 {S21 phase reads S21, not S12} -body {
    phasetrim::s21_phase_deg {{0.0 0.0} {0.0 -0.5} {0.5 0.0} {0.0 0.0}}
} -match numbers -result -90.0

test network-4.2 {S21 phase of a positive imaginary S21} -body {
    phasetrim::s21_phase_deg {{0.0 0.0} {0.0 0.5} {0.0 0.0} {0.0 0.0}}
} -match numbers -result 90.0

test network-4.3 {S21 phase of a negative real S21 is +180} -body {
    list [phasetrim::s21_phase_deg {{0.0 0.0} {-0.5 0.0} {0.0 0.0} {0.0 0.0}}] \
        [phasetrim::s21_phase_deg {{0.0 0.0} {-0.5 -0.0} {0.0 0.0} {0.0 0.0}}]
} -match numbers -result {180.0 180.0}

# dB
test network-5.1 {dB of a magnitude} -body {
    list [phasetrim::db 1.0] [phasetrim::db 10.0] [phasetrim::db 0.5] [phasetrim::db 0.01]
} -match numbers -result [list 0.0 20.0 [expr {20.0*log10(0.5)}] -40.0]

test network-5.2 {dB of zero is refused} -body {
    phasetrim::db 0.0
} -returnCodes error -errorCode {PHASETRIM VALUE} -match glob -result {*no value in dB}

test network-5.3 {dB of a garbled magnitude is refused} -body {
    phasetrim::db 0.5dB
} -returnCodes error -errorCode {PHASETRIM VALUE} -match glob -result {*not a number}

# Wrap and unwrap
test network-6.1 {wrap to (-180, 180]} -body {
    lmap deg {0 179.5 180 -180 190 -190 359 540 -540 -179.5 725.25} {phasetrim::wrap $deg}
} -match numbers -result {0 179.5 180 180 -170 170 -1 180 180 -179.5 5.25}

test network-6.2 {unwrap removes jumps either way and keeps the first value} -body {
    phasetrim::unwrap {170 -170 -150 175 -5}
} -match numbers -result {170 190 210 175 355}

test network-6.3 {unwrap of a falling phase that crosses -180 twice} -body {
    phasetrim::unwrap {-100 -170 170 100 30 -40 -110 -180 110}
} -match numbers -result {-100 -170 -190 -260 -330 -400 -470 -540 -610}

test network-6.4 {unwrap undoes wrap on 64 states} -body {
    set phases {}
    for {set k 0} {$k < 64} {incr k} {
        lappend phases [expr {-33.0 - $k * 5.625}]
    }
    set unwrapped [phasetrim::unwrap [lmap deg $phases {phasetrim::wrap $deg}]]
    set worst 0.0
    foreach a $phases b $unwrapped {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
} -match numbers -result 0.0

test network-6.5 {unwrap of an empty list} -body {
    phasetrim::unwrap {}
} -result {}

cleanupTests
