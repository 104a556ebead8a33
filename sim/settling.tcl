# Settling of the 180-degree stage after a state5 change, measured in phase

namespace eval phasesim::settling {
    variable tolerance_deg 0.5
    variable end_point_deg 0.02
}

proc phasesim::settling::Refuse {message} {
    throw {PHASETRIM SETTLING} $message
}

# Points are {time phase} pairs in increasing time
proc phasesim::settling::CheckPoints {points {least 2}} {
    if {[catch {llength $points} count]} {
        Refuse "points are not a list"
    }
    if {$count < $least} {
        Refuse "need at least $least {time phase} points, got $count"
    }
    set previous ""
    foreach point $points {
        if {[catch {llength $point} size] || $size != 2} {
            Refuse "point '$point' is not a {time phase} pair"
        }
        ::phasetrim::CheckNumbers "point" $point 2
        set time [lindex $point 0]
        if {$previous ne "" && $time <= $previous} {
            Refuse "instants do not rise ($previous then $time)"
        }
        set previous $time
    }
}

proc phasesim::settling::CheckPhase {what value} {
    ::phasetrim::CheckNumbers $what [list $value] 1
}

proc phasesim::settling::error_deg {phase final} {
    CheckPhase "phase" $phase
    CheckPhase "final phase" $final
    ::phasetrim::Wrap [expr {$phase - $final}]
}

# Instants after the edge
# The edge itself, then every step_ns through dense_ns, where the switches turn over
# and the phase can swing past the tolerance and back within a few tens of ns, then
# tail_count more spaced geometrically to the window's end, because the bias settles
# roughly exponentially there.
proc phasesim::settling::instants {window_ns step_ns dense_ns tail_count} {
    ::phasetrim::CheckNumbers "instant spacing" [list $window_ns $step_ns $dense_ns] 3
    if {![string is integer -strict $tail_count] || $tail_count < 1} {
        Refuse "need at least 1 instant after the dense part, got '$tail_count'"
    }
    if {$step_ns <= 0.0 || $dense_ns < $step_ns || $window_ns <= $dense_ns} {
        Refuse "instants need 0 < step ($step_ns) <= dense part ($dense_ns) < window ($window_ns)"
    }
    set times [list 0.0]
    set count [expr {int(floor($dense_ns / $step_ns + 1e-9))}]
    for {set index 1} {$index <= $count} {incr index} {
        lappend times [expr {$index * $step_ns}]
    }
    set last [lindex $times end]
    set ratio [expr {pow(double($window_ns) / $last, 1.0 / $tail_count)}]
    for {set index 1} {$index < $tail_count} {incr index} {
        lappend times [expr {$last * pow($ratio, $index)}]
    }
    lappend times [expr {double($window_ns)}]
    return $times
}

# Last instant out of tolerance, as an index, or -1 when none is
proc phasesim::settling::LastOut {points final tolerance} {
    set last -1
    set index 0
    foreach point $points {
        if {abs([error_deg [lindex $point 1] $final]) > $tolerance} {
            set last $index
        }
        incr index
    }
    return $last
}

# Settling time
# The time at which the error's magnitude crosses the tolerance is interpolated
# linearly between the last instant out of tolerance and the next one. A phase
# still out of tolerance at the last instant has not settled and is refused.
proc phasesim::settling::settling_time {points final {tolerance ""}} {
    variable tolerance_deg
    if {$tolerance eq ""} {
        set tolerance $tolerance_deg
    }
    CheckPoints $points
    CheckPhase "final phase" $final
    CheckPhase "tolerance" $tolerance
    set last [LastOut $points $final $tolerance]
    if {$last < 0} {
        return [lindex $points 0 0]
    }
    if {$last == [llength $points] - 1} {
        Refuse [format "phase is still %.3f deg from its final value at the last instant (%.6g)" \
            [error_deg [lindex $points end 1] $final] [lindex $points end 0]]
    }
    lassign [lindex $points $last] time_out phase_out
    lassign [lindex $points [expr {$last + 1}]] time_in phase_in
    set error_out [expr {abs([error_deg $phase_out $final])}]
    set error_in [expr {abs([error_deg $phase_in $final])}]
    expr {$time_out + ($time_in - $time_out) * ($error_out - $tolerance) / ($error_out - $error_in)}
}

# Instants that split the bracket of the crossing into count + 1 equal parts
proc phasesim::settling::refine {points final count {tolerance ""}} {
    variable tolerance_deg
    if {$tolerance eq ""} {
        set tolerance $tolerance_deg
    }
    CheckPoints $points
    CheckPhase "final phase" $final
    if {![string is integer -strict $count] || $count < 1} {
        Refuse "need at least 1 refining instant, got '$count'"
    }
    set last [LastOut $points $final $tolerance]
    if {$last < 0} {
        return {}
    }
    if {$last == [llength $points] - 1} {
        Refuse "phase has not settled by the last instant, so there is no bracket to refine"
    }
    set start [lindex $points $last 0]
    set step [expr {([lindex $points [expr {$last + 1}] 0] - $start) / ($count + 1.0)}]
    set times {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend times [expr {$start + $index * $step}]
    }
    return $times
}

# End points
# The first instant must hold the old state's phase and the last the new state's,
# each from a plain .sp of the stage. Returns {start_deg end_deg}, the differences.
proc phasesim::settling::end_points {points old_phase new_phase {tolerance ""}} {
    variable end_point_deg
    if {$tolerance eq ""} {
        set tolerance $end_point_deg
    }
    CheckPoints $points
    set start [error_deg [lindex $points 0 1] $old_phase]
    set end [error_deg [lindex $points end 1] $new_phase]
    if {abs($start) > $tolerance} {
        Refuse [format "first instant is %.4f deg from the old state's phase, more than %g deg" $start $tolerance]
    }
    if {abs($end) > $tolerance} {
        Refuse [format "last instant is %.4f deg from the new state's phase, more than %g deg" $end $tolerance]
    }
    list $start $end
}

# Worst of a dict of direction -> settling time, returned as {direction time}
proc phasesim::settling::worst {times} {
    if {[catch {dict size $times} size] || $size == 0} {
        Refuse "no settling times to compare"
    }
    set worst_direction ""
    dict for {direction time} $times {
        ::phasetrim::CheckNumbers "settling time of $direction" [list $time] 1
        if {$worst_direction eq "" || $time > $worst_time} {
            set worst_direction $direction
            set worst_time $time
        }
    }
    list $worst_direction $worst_time
}

# Waveforms of a wrdata file written with wr_singlescale and wr_vecnames,
# as a dict of vector name -> values, the scale under "time"
proc phasesim::settling::read_waveforms {path} {
    if {[catch {::phasesim::ngspice::read_text $path} text]} {
        Refuse "cannot read waveforms: $text"
    }
    set lines [split [string trim $text] "\n"]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        Refuse "$path does not begin with a time column and vector names"
    }
    set width [llength $names]
    for {set index 0} {$index < $width} {incr index} {
        set column($index) {}
    }
    set row_count 0
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        incr row_count
        if {[llength $values] != $width} {
            Refuse "$path: row $row_count has [llength $values] values, expected $width"
        }
        ::phasetrim::CheckNumbers "$path row $row_count" $values
        set index 0
        foreach value $values {
            lappend column($index) $value
            incr index
        }
    }
    set columns {}
    for {set index 0} {$index < $width} {incr index} {
        lappend columns $column($index)
    }
    if {$row_count < 2} {
        Refuse "$path holds $row_count rows"
    }
    set previous ""
    foreach time [lindex $columns 0] {
        if {$previous ne "" && $time < $previous} {
            Refuse "$path: time falls from $previous to $time"
        }
        set previous $time
    }
    set result [dict create]
    foreach name $names values $columns {
        dict set result [string tolower $name] $values
    }
    return $result
}

# Value of a waveform at one time, linear between its points
# A simulator writes a breakpoint twice, so equal times are passed over.
proc phasesim::settling::value_at {times values at} {
    ::phasetrim::CheckNumbers "time" [list $at] 1
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        Refuse "waveform has [llength $times] times and [llength $values] values"
    }
    # A time that differs from an end by rounding alone is taken as that end
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$at < $first - $slack || $at > $last + $slack} {
        Refuse "time $at lies outside the waveform ($first to $last)"
    }
    set at [expr {min(max($at, $first), $last)}]
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}
}

# Phase of a tone, from its correlation with cosine and sine
# The window from start to stop must hold a whole number of periods, and its ends are
# interpolated. Returns {phase_deg amplitude} of v = amplitude cos(2 pi freq t + phase),
# by the trapezoid rule on the waveform's own points, which need not be evenly spaced.
proc phasesim::settling::tone_phase {times values freq start stop} {
    ::phasetrim::CheckNumbers "tone window" [list $freq $start $stop] 3
    if {[llength $times] != [llength $values]} {
        Refuse "tone has [llength $times] times and [llength $values] values"
    }
    set periods [expr {($stop - $start) * $freq}]
    if {$freq <= 0.0 || $periods < 1.0 - 1e-6 || abs($periods - round($periods)) > 1e-6} {
        Refuse "window of $start to $stop s holds [format %.6g $periods] periods, not a whole number"
    }
    set points [list [list $start [value_at $times $values $start]]]
    foreach time $times value $values {
        ::phasetrim::CheckNumbers "tone point" [list $time $value] 2
        if {$time > $start && $time < $stop} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $stop [value_at $times $values $stop]]
    if {[llength $points] < 16 * round($periods)} {
        Refuse "tone has [llength $points] points in [expr {round($periods)}] periods, fewer than 16 a period"
    }

    set omega [expr {2.0 * $::phasetrim::pi * $freq}]
    set in_phase 0.0
    set quadrature 0.0
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        set width [expr {$t1 - $t0}]
        set in_phase [expr {$in_phase + 0.5 * $width * ($v0 * cos($omega * $t0) + $v1 * cos($omega * $t1))}]
        set quadrature [expr {$quadrature + 0.5 * $width * ($v0 * sin($omega * $t0) + $v1 * sin($omega * $t1))}]
        set t0 $t1
        set v0 $v1
    }
    list [::phasetrim::Wrap [expr {atan2(-$quadrature, $in_phase) * 180.0 / $::phasetrim::pi}]] \
        [expr {2.0 * hypot($in_phase, $quadrature) / ($stop - $start)}]
}

# Mean of a waveform over a window, its ends interpolated
proc phasesim::settling::window_mean {times values start stop} {
    ::phasetrim::CheckNumbers "window" [list $start $stop] 2
    if {$stop <= $start} {
        Refuse "window of $start to $stop s is empty"
    }
    set points [list [list $start [value_at $times $values $start]]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $stop [value_at $times $values $stop]]
    set area 0.0
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
        set t0 $t1
        set v0 $v1
    }
    expr {$area / ($stop - $start)}
}
