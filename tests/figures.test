# Amplitude error, worst loss and worst S11 over 64 states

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

# 64 unequal values start + k x step, with the last one moved to the middle
proc Ramp {start step} {
    set values {}
    for {set k 0} {$k < 64} {incr k} {
        lappend values [expr {$start + $k * $step}]
    }
    return $values
}

proc LastToMiddle {values} {
    linsert [lrange $values 0 end-1] 32 [lindex $values end]
}

# RMS amplitude error
test figures-1.1 {equal losses give no amplitude error} -body {
    phasetrim::rms_amplitude_error_db [lrepeat 64 -12.5]
} -match numbers -result 0.0

test figures-1.2 {alternating -10 and -12 dB give 1 dB, a population deviation} -body {
    set values {}
    for {set k 0} {$k < 64} {incr k} {
        lappend values [expr {$k % 2 ? -12.0 : -10.0}]
    }
    phasetrim::rms_amplitude_error_db $values
} -match numbers -result 1.0

test figures-1.3 {one state 8 dB down among 63 equal ones} -body {
    # Mean -10.125 dB, variance (63 x 0.125^2 + 7.875^2) / 64 = 63/64
    set values [lrepeat 64 -10.0]
    lset values 20 -18.0
    phasetrim::rms_amplitude_error_db $values
} -match numbers -result [expr {sqrt(63.0 / 64.0)}]

test figures-1.4 {a garbled value is refused} -body {
    set values [lrepeat 64 -10.0]
    lset values 3 -10dB
    phasetrim::rms_amplitude_error_db $values
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {S21 in dB: '-10dB' is not a number}

# Worst loss
test figures-2.1 {worst loss of a falling list} -body {
    phasetrim::worst_loss_db [Ramp -5.0 -0.1]
} -match numbers -result 11.3

test figures-2.2 {worst loss of a rising list} -body {
    phasetrim::worst_loss_db [lreverse [Ramp -5.0 -0.1]]
} -match numbers -result 11.3

test figures-2.3 {worst loss in the middle} -body {
    set values [LastToMiddle [Ramp -5.0 -0.1]]
    list [lsearch $values -11.3] [phasetrim::worst_loss_db $values]
} -match numbers -result {32 11.3}

test figures-2.4 {worst loss is positive} -body {
    phasetrim::worst_loss_db [lrepeat 64 -0.5]
} -match numbers -result 0.5

test figures-2.5 {63 states are refused} -body {
    phasetrim::worst_loss_db [lrange [Ramp -5.0 -0.1] 1 end]
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {S21 in dB: expected 64 values, got 63}

# Worst S11
test figures-3.1 {worst S11 of a rising list} -body {
    phasetrim::worst_s11_db [Ramp -20.0 0.2]
} -match numbers -result -7.4

test figures-3.2 {worst S11 of a falling list} -body {
    phasetrim::worst_s11_db [lreverse [Ramp -20.0 0.2]]
} -match numbers -result -7.4

test figures-3.3 {worst S11 in the middle} -body {
    set values [LastToMiddle [Ramp -20.0 0.2]]
    list [expr {[lindex $values 32] == [lindex [lsort -real $values] end]}] \
        [phasetrim::worst_s11_db $values]
} -match numbers -result {1 -7.4}

test figures-3.4 {a garbled value is refused} -body {
    phasetrim::worst_s11_db [lreplace [Ramp -20.0 0.2] 10 10 {}]
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {S11 in dB: '' is not a number}

cleanupTests
