# Settling time in phase, its end points and instants

package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] trim]
lappend auto_path [file join [file dirname $here] model]
lappend auto_path [file join [file dirname $here] sim]
package require phasetrim
package require phasesim

proc Refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted"
    }
    return [lrange [dict get $options -errorcode] 0 1]
}

# Phase final + sign x amplitude x exp(-t / tau), sampled every step_ns from 0 to stop_ns
proc Exponential {final amplitude tau_ns step_ns stop_ns {sign 1}} {
    set points {}
    for {set time 0.0} {$time <= $stop_ns + 1e-9} {set time [expr {$time + $step_ns}]} {
        lappend points [list $time [phasetrim::Wrap [expr {$final + $sign * $amplitude * exp(-$time / $tau_ns)}]]]
    }
    return $points
}

proc Near {expected tolerance actual} {
    expr {abs($actual - $expected) <= $tolerance ? "ok" : "got $actual, expected $expected"}
}

# Known answers
# 10 deg decaying with 100 ns crosses 0.5 deg at 100 ln 20 = 299.57 ns; half or
# twice the time constant would give 150 or 599 ns.
test settling-1.1 {exponential crosses 0.5 deg at tau ln 20} -body {
    Near [expr {100.0 * log(20.0)}] 0.1 \
        [phasesim::settling::settling_time [Exponential 30.0 10.0 100.0 10.0 1000.0] 30.0]
} -result ok

test settling-1.2 {coarse instants interpolate between the last one out and the next} -body {
    # 0.5503 deg at 290 ns and 0.4979 deg at 300 ns, cut at 0.5
    set points [list {0 40} {290 30.550335} {300 30.497871} {900 30.0}]
    Near [expr {290.0 + 10.0 * 0.050335 / (0.550335 - 0.497871)}] 1e-6 \
        [phasesim::settling::settling_time $points 30.0]
} -result ok

test settling-1.3 {a phase falling onto its final value settles as a rising one} -body {
    list [Near 299.57 0.1 [phasesim::settling::settling_time [Exponential -20.0 10.0 100.0 10.0 1000.0 1] -20.0]] \
        [Near 299.57 0.1 [phasesim::settling::settling_time [Exponential -20.0 10.0 100.0 10.0 1000.0 -1] -20.0]]
} -result {ok ok}

test settling-1.4 {a 180-degree swing across the wrap settles by its error, not its raw phase} -body {
    # from 0 deg to 179.8 deg, the last part approaching from -179.x
    set points [Exponential 179.8 179.0 100.0 5.0 1500.0]
    Near [expr {100.0 * log(179.0 / 0.5)}] 0.2 [phasesim::settling::settling_time $points 179.8]
} -result ok

test settling-1.5 {an excursion back out of tolerance counts, the last one out wins} -body {
    set points {{0 10.0} {100 0.3} {200 -0.7} {300 -0.2} {400 0.1}}
    Near [expr {200.0 + 100.0 * 0.2 / 0.5}] 1e-9 [phasesim::settling::settling_time $points 0.0]
} -result ok

test settling-1.6 {tolerance is 0.5 deg unless given} -body {
    set points {{0 10.0} {100 0.6} {200 0.4} {300 0.0}}
    list [Near 150.0 1e-9 [phasesim::settling::settling_time $points 0.0]] \
        [Near 250.0 1e-9 [phasesim::settling::settling_time $points 0.0 0.2]]
} -result {ok ok}

test settling-1.7 {a phase inside tolerance from the first instant settles at once} -body {
    phasesim::settling::settling_time {{0 0.1} {100 0.0}} 0.0
} -result 0

# Refusals
test settling-2.1 {a phase still out at the last instant has not settled} -body {
    Refusal {phasesim::settling::settling_time [Exponential 30.0 10.0 100.0 10.0 250.0] 30.0}
} -result {PHASETRIM SETTLING}

test settling-2.2 {a phase that wanders out at the last instant has not settled} -body {
    Refusal {phasesim::settling::settling_time {{0 10.0} {100 0.1} {200 0.0} {300 0.51}} 0.0}
} -result {PHASETRIM SETTLING}

set unbalanced "{0 10.0} {100"

test settling-2.3 {missing and garbled points are refused} -body {
    list [Refusal {phasesim::settling::settling_time {} 0.0}] \
        [Refusal {phasesim::settling::settling_time {{0 10.0}} 0.0}] \
        [Refusal {phasesim::settling::settling_time {{0 10.0} {100 nan}} 0.0}] \
        [Refusal {phasesim::settling::settling_time {{0 10.0} {100}} 0.0}] \
        [Refusal {phasesim::settling::settling_time {{0 10.0} {100 0.1 2}} 0.0}] \
        [Refusal {phasesim::settling::settling_time $::unbalanced 0.0}] \
        [Refusal {phasesim::settling::settling_time {{0 10.0} {100 0.0}} final}]
} -result [list {PHASETRIM SETTLING} {PHASETRIM SETTLING} {PHASETRIM VALUE} {PHASETRIM SETTLING} \
    {PHASETRIM SETTLING} {PHASETRIM SETTLING} {PHASETRIM VALUE}]

test settling-2.4 {instants that do not rise are refused} -body {
    list [Refusal {phasesim::settling::settling_time {{0 10.0} {200 1.0} {100 0.0}} 0.0}] \
        [Refusal {phasesim::settling::settling_time {{0 10.0} {100 1.0} {100 0.0}} 0.0}]
} -result [lrepeat 2 {PHASETRIM SETTLING}]

# Worst direction
test settling-3.1 {worst of two directions, either order, either larger} -body {
    list [phasesim::settling::worst {rise 100.0 fall 200.0}] \
        [phasesim::settling::worst {fall 200.0 rise 100.0}] \
        [phasesim::settling::worst {rise 300.0 fall 200.0}] \
        [phasesim::settling::worst {fall 200.0 rise 300.0}]
} -result {{fall 200.0} {fall 200.0} {rise 300.0} {rise 300.0}}

test settling-3.2 {worst of the measured directions of two codes} -body {
    set rise [Exponential 30.0 10.0 100.0 10.0 1000.0]
    set fall [Exponential 30.0 10.0 200.0 10.0 1000.0 -1]
    set times [dict create rise [phasesim::settling::settling_time $rise 30.0] \
        fall [phasesim::settling::settling_time $fall 30.0]]
    lassign [phasesim::settling::worst $times] direction time
    list $direction [Near [expr {200.0 * log(20.0)}] 0.2 $time]
} -result {fall ok}

test settling-3.3 {no times or a garbled time is refused} -body {
    list [Refusal {phasesim::settling::worst {}}] \
        [Refusal {phasesim::settling::worst {rise 100.0 fall}}] \
        [Refusal {phasesim::settling::worst {rise 100.0 fall slow}}]
} -result [list {PHASETRIM SETTLING} {PHASETRIM SETTLING} {PHASETRIM VALUE}]

# End points
set points {{0 1.50} {100 -100.0} {1000 -178.40}}

test settling-4.1 {end points within 0.02 deg return their differences, first then last} -body {
    lmap value [phasesim::settling::end_points $points 1.49 -178.41] {format %.4f $value}
} -result {0.0100 0.0100}

test settling-4.2 {end points across the wrap} -body {
    lmap value [phasesim::settling::end_points {{0 -179.995} {10 179.99}} 179.995 -179.995] {format %.4f $value}
} -result {0.0100 -0.0150}

test settling-4.3 {first instant off the old state by more than 0.02 deg fails} -body {
    list [Refusal {phasesim::settling::end_points $points 1.47 -178.40}] \
        [Refusal {phasesim::settling::end_points $points 1.53 -178.40}]
} -result [lrepeat 2 {PHASETRIM SETTLING}]

test settling-4.4 {last instant off the new state by more than 0.02 deg fails} -body {
    list [Refusal {phasesim::settling::end_points $points 1.50 -178.37}] \
        [Refusal {phasesim::settling::end_points $points 1.50 -178.43}]
} -result [lrepeat 2 {PHASETRIM SETTLING}]

test settling-4.5 {old and new state swapped fails} -body {
    Refusal {phasesim::settling::end_points $points -178.40 1.50}
} -result {PHASETRIM SETTLING}

test settling-4.6 {garbled end points are refused} -body {
    list [Refusal {phasesim::settling::end_points {} 1.50 -178.40}] \
        [Refusal {phasesim::settling::end_points $points old -178.40}]
} -result [list {PHASETRIM SETTLING} {PHASETRIM VALUE}]

# Instants
test settling-5.1 {instants: the edge, a uniform dense part, then geometric} -body {
    lmap time [phasesim::settling::instants 4000 25 100 3] {format %.1f $time}
} -result {0.0 25.0 50.0 75.0 100.0 342.0 1169.6 4000.0}

test settling-5.2 {instants out of order are refused} -body {
    list [Refusal {phasesim::settling::instants 4000 0 100 3}] \
        [Refusal {phasesim::settling::instants 4000 200 100 3}] \
        [Refusal {phasesim::settling::instants 100 25 100 3}] \
        [Refusal {phasesim::settling::instants 4000 25 100 0}] \
        [Refusal {phasesim::settling::instants 4000 25 long 3}]
} -result [list {*}[lrepeat 4 {PHASETRIM SETTLING}] {PHASETRIM VALUE}]

test settling-5.3 {refining splits the bracket of the last instant out} -body {
    set points {{0 10.0} {100 0.6} {200 -0.7} {400 0.1} {800 0.0}}
    phasesim::settling::refine $points 0.0 3
} -result {250.0 300.0 350.0}

test settling-5.4 {nothing to refine when every instant is in, a refusal when the last is out} -body {
    list [phasesim::settling::refine {{0 0.1} {100 0.0}} 0.0 3] \
        [Refusal {phasesim::settling::refine {{0 10.0} {100 1.0}} 0.0 3}]
} -result {{} {PHASETRIM SETTLING}}

# Waveforms
set waves_path [file join $here cases settling_waves.txt]

test settling-6.1 {waveforms read by name, the breakpoint written twice kept} -body {
    set waves [phasesim::settling::read_waveforms $waves_path]
    list [lsort [dict keys $waves]] [llength [dict get $waves time]] \
        [lindex [dict get $waves v(xcore.xspdt_g_ser_minus)] end]
} -result {{time v(xcore.xspdt_g_ser_minus) v(xcore.xspdt_isl_plus_a)} 5 1.0800000000e+00}

test settling-6.2 {values between points, at a double point and at the ends} -body {
    set waves [phasesim::settling::read_waveforms $waves_path]
    set times [dict get $waves time]
    set island [dict get $waves v(xcore.xspdt_isl_plus_a)]
    lmap at {0.0 5e-9 1e-8 1.5e-8 4e-8 6e-8 6.00000000000001e-8} {
        format %.4f [phasesim::settling::value_at $times $island $at]
    }
} -result {0.0010 0.0010 0.0010 0.1010 0.4010 0.6010 0.6010}

test settling-6.3 {a time off the waveform is refused} -body {
    set waves [phasesim::settling::read_waveforms $waves_path]
    list [Refusal {phasesim::settling::value_at [dict get $waves time] [dict get $waves v(xcore.xspdt_isl_plus_a)] 7e-8}] \
        [Refusal {phasesim::settling::value_at [dict get $waves time] [dict get $waves v(xcore.xspdt_isl_plus_a)] -1e-9}] \
        [Refusal {phasesim::settling::value_at {0 1} {0.5} 0.5}]
} -result [lrepeat 3 {PHASETRIM SETTLING}]

test settling-6.4 {a missing, cut or garbled waveform file is refused} -body {
    list [Refusal {phasesim::settling::read_waveforms [file join $here cases settling_waves_absent.txt]}] \
        [Refusal {phasesim::settling::read_waveforms [file join $here cases settling_waves_cut.txt]}] \
        [Refusal {phasesim::settling::read_waveforms [file join $here cases settling_waves_garbled.txt]}]
} -result [list {PHASETRIM SETTLING} {PHASETRIM SETTLING} {PHASETRIM VALUE}]

# Tone phase
# A tone of known phase and amplitude on an uneven grid of about 40 points a period
proc Tone {freq amplitude phase_deg stop} {
    set times {}
    set values {}
    set step [expr {1.0 / $freq / 40.0}]
    set time 0.0
    set index 0
    while {$time <= $stop * (1.0 + 1e-12)} {
        lappend times $time
        lappend values [expr {$amplitude * cos(2.0 * $::phasetrim::pi * $freq * $time + $phase_deg * $::phasetrim::pi / 180.0)}]
        set time [expr {$time + $step * (($index % 3) ? 0.7 : 1.6)}]
        incr index
    }
    lappend times $stop
    lappend values [expr {$amplitude * cos(2.0 * $::phasetrim::pi * $freq * $stop + $phase_deg * $::phasetrim::pi / 180.0)}]
    list $times $values
}

test settling-7.1 {tone phase and amplitude, either sign of phase} -body {
    set result {}
    foreach phase {-123.4 37.0} {
        lassign [Tone 28e9 0.2 $phase 1e-9] times values
        lassign [phasesim::settling::tone_phase $times $values 28e9 [expr {1e-9 - 10 / 28e9}] 1e-9] measured amplitude
        lappend result [Near $phase 0.05 $measured] [Near 0.2 0.001 $amplitude]
    }
    return $result
} -result {ok ok ok ok}

test settling-7.2 {a sine source lags its cosine by 90 deg} -body {
    lassign [Tone 28e9 1.0 -90.0 1e-9] times values
    Near -90.0 0.05 [lindex [phasesim::settling::tone_phase $times $values 28e9 [expr {1e-9 - 20 / 28e9}] 1e-9] 0]
} -result ok

test settling-7.3 {a window of no whole number of periods, a sparse or short tone is refused} -body {
    lassign [Tone 28e9 1.0 0.0 1e-9] times values
    list [Refusal {phasesim::settling::tone_phase $times $values 28e9 [expr {1e-9 - 10.5 / 28e9}] 1e-9}] \
        [Refusal {phasesim::settling::tone_phase [lrange $times 0 end-40] [lrange $values 0 end-40] 28e9 [expr {1e-9 - 10 / 28e9}] 1e-9}] \
        [Refusal {phasesim::settling::tone_phase [lmap time $times {expr {$time * 3}}] $values 28e9 [expr {1e-9 - 10 / 28e9}] 1e-9}] \
        [Refusal {phasesim::settling::tone_phase $times [lrange $values 1 end] 28e9 [expr {1e-9 - 10 / 28e9}] 1e-9}]
} -result [lrepeat 4 {PHASETRIM SETTLING}]

test settling-7.4 {mean over a window of whole periods is the offset, its ends interpolated} -body {
    lassign [Tone 28e9 1.0 20.0 1e-9] times values
    set shifted [lmap value $values {expr {$value + 0.25}}]
    list [Near 0.25 1e-3 [phasesim::settling::window_mean $times $shifted [expr {1e-9 - 10 / 28e9}] 1e-9]] \
        [Near 0.5 1e-12 [phasesim::settling::window_mean {0 1 2} {0 1 0} 0 1]] \
        [Near 0.75 1e-12 [phasesim::settling::window_mean {0 1 2} {0 1 0} 0.5 1.5]]
} -result {ok ok ok}

test settling-7.5 {an empty window or one off the waveform is refused} -body {
    list [Refusal {phasesim::settling::window_mean {0 1 2} {0 1 0} 1 1}] \
        [Refusal {phasesim::settling::window_mean {0 1 2} {0 1 0} 1 3}]
} -result [lrepeat 2 {PHASETRIM SETTLING}]

cleanupTests
