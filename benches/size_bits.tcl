#!/usr/bin/env tclsh
# Joint sizing of the five phase bits by damped least squares on the stage cascade

set root [pwd]
lappend auto_path [file join $root trim]
lappend auto_path [file join $root model]
lappend auto_path [file join $root sim]
package require phasetrim
package require phasesim

set corners {typical slow fast cold_high_supply hot_low_supply}
set config benches/sizing.toml
set cores 3
set chain_path design/phase_shifter.spice

# Objective
# Phase terms count one per degree of each state: the untrimmed error at the typical
# trim point, its spread about the mean at the slow and fast trim points, and the drift
# of every state from each trim point to its corner, all at the middle code. The dB terms are
# one-sided for every state, so the worst state is inside its line once all of them
# are, at ten per dB: a tenth of a dB past the line costs as much as a degree of error
# in that state. S11 is held at -6.4 dB. Loss and amplitude error are held at the design
# targets of the budget, 14 dB at typical and 18 dB elsewhere (the slow target, the
# budget names no other) and 1.0 dB. The amplitude error is one figure a corner, so it
# counts as if all 64 states carried it (80 per dB). The reach margin at the three trim
# points (least range between codes 0 and 63 less the spread at the middle code) is held at
# 1 deg, one residual a trim point at four per degree short. The 45-degree bit's move in the
# cascade from the typical to the slow and fast trim points is held at 1.8 deg, and every
# corner's drift RMS at 1.8 deg, at twenty and forty per degree past the line, a little
# inside the design targets of 2 deg.
set objective {
    untrimmed typical
    spread {slow fast}
    reach {typical slow fast}
    reach_min 1.0
    move_max 1.8
    drift_max 1.8
    weights {untrimmed 1.0 spread 1.0 drift 1.0 s11 10.0 loss 10.0 amplitude 80.0 reach 4.0 move 20.0 drift_rms 40.0}
    s11_max -6.4
    loss_max {typical 14.0 slow 18.0 fast 18.0 cold_high_supply 18.0 hot_low_supply 18.0}
    amplitude_max 1.0
}

# Search limits, on the logarithm of each size, so steps are relative
set search {max_evaluations 12 min_step 0.002 max_step 0.1 lambda 0.01}

proc fail {message} {
    puts stderr "size_bits: $message"
    exit 1
}

proc sizes_of {x} {
    set sizes [dict create]
    foreach name $phasesim::sizing::names value $x {
        dict set sizes $name [expr {exp($value)}]
    }
    return $sizes
}

# Numbers written by the sizing bench at one corner
proc read_run {path corner sizes} {
    if {[catch {phasesim::ngspice::read_text $path} text]} {
        fail "$path: cannot be read"
    }
    set data [dict create]
    set ended 0
    foreach line [split $text "\n"] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$ended} { fail "$path: text after its end line" }
        set tokens [regexp -all -inline {\S+} $line]
        switch -- [lindex $tokens 0] {
            corner {
                if {[lindex $tokens 1] ne $corner} { fail "$path is of corner [lindex $tokens 1], not $corner" }
            }
            perturbation {
                if {[lindex $tokens 1] != $phasesim::sizing::perturbation} {
                    fail "$path was perturbed by [lindex $tokens 1]"
                }
            }
            size {
                lassign $tokens - name value
                if {abs($value / [dict get $sizes $name] - 1.0) > 1e-6} {
                    fail "$path was simulated with $name = $value, not [dict get $sizes $name]"
                }
            }
            two_port {
                lassign $tokens - condition label stage bit
                set numbers [lrange $tokens 5 end]
                phasetrim::CheckNumbers "$path two-port" $numbers 8
                set s {}
                foreach {re im} $numbers { lappend s [list $re $im] }
                dict set data $condition,$label,$stage,$bit $s
            }
            end { set ended 1 }
            default { fail "$path: unread line '$line'" }
        }
    }
    if {!$ended} { fail "$path has no end line" }
    return $data
}

# Stage matrices of one condition with one size perturbed, or none (base), the
# 180-degree stage at the middle code or at an end of its codes (code_low, code_high)
proc matrices {data condition label {end ""}} {
    set changed [expr {$label eq "base" ? 0 : [phasesim::sizing::stage_of $label]}]
    set result [dict create]
    for {set stage 1} {$stage <= 6} {incr stage} {
        foreach bit {0 1} {
            set key $condition,[expr {$stage == $changed ? $label : "base"}],$stage,$bit
            if {$stage == 6 && $end ne ""} { set key $condition,$end,6,$bit }
            if {![dict exists $data $key]} { fail "no two-port $key" }
            dict set result $stage,$bit [dict get $data $key]
        }
    }
    return $result
}

proc conditions {runs label} {
    set result [dict create]
    foreach corner $::corners {
        set data [dict get $runs $corner]
        dict set result $corner [dict create \
            corner [phasesim::sizing::chain_states [matrices $data corner $label]] \
            trim [phasesim::sizing::chain_states [matrices $data trim $label]] \
            trim_low [phasesim::sizing::chain_states [matrices $data trim $label code_low]] \
            trim_high [phasesim::sizing::chain_states [matrices $data trim $label code_high]]]
    }
    return $result
}

# Corners of one process share a trim point, two-port for two-port
proc check_trim_points {runs} {
    foreach {first second} {slow cold_high_supply fast hot_low_supply} {
        set a [dict get $runs $first]
        set b [dict get $runs $second]
        dict for {key s} $a {
            if {![string match trim,* $key]} continue
            foreach x [concat {*}$s] y [concat {*}[dict get $b $key]] {
                if {abs($x - $y) > 1e-9} {
                    fail "trim points of $first and $second differ at $key"
                }
            }
        }
    }
}

# One evaluation: a signoff sim of every corner, residuals and Jacobian
proc evaluate {x} {
    incr ::evaluation
    set sizes [sizes_of $x]
    set size_path [file join $::out sizes_$::evaluation.txt]
    phasesim::sizing::write_sizes $size_path $sizes "evaluation $::evaluation"
    set run_dir [file join $::out iteration_$::evaluation]
    set log_path $run_dir.log
    puts "evaluation $::evaluation: signoff sim into $run_dir"
    if {[catch {exec $::env(SIGNOFF) sim $::config sizing --samples 0 --corner [join $::corners ,] \
            -j $::cores -D size_file=$size_path --out $run_dir > $log_path 2>@1} message]} {
        fail "signoff sim failed at evaluation $::evaluation ($message), see $log_path"
    }

    set runs [dict create]
    foreach corner $::corners {
        dict set runs $corner [read_run [file join $run_dir spec sizing $corner sizing_stages.txt] $corner $sizes]
    }
    check_trim_points $runs

    set base_conditions [conditions $runs base]
    set base [phasesim::sizing::residuals $base_conditions $::objective]
    set perturbed [dict create]
    foreach name $phasesim::sizing::names {
        dict set perturbed $name [dict get [phasesim::sizing::residuals [conditions $runs $name] $::objective] values]
    }
    set values [dict get $base values]
    set ::record($::evaluation) [dict create sizes $sizes groups [dict get $base groups] \
        objective [phasesim::sizing::sum_of_squares $values] \
        figures [phasesim::sizing::figures $base_conditions]]
    puts [format "evaluation %d: objective %.2f" $::evaluation [dict get $::record($::evaluation) objective]]
    dict create residuals $values \
        jacobian [phasesim::sizing::jacobian $values $perturbed $phasesim::sizing::perturbation]
}

# Tables
proc figure_rows {first last} {
    set rows {}
    set a [dict get $::record($first) figures]
    set b [dict get $::record($last) figures]
    lappend rows [list "Objective (sum of squares)" all \
        [format %.1f [dict get $::record($first) objective]] [format %.1f [dict get $::record($last) objective]]]
    foreach {key label} {
        untrimmed_rms_deg "Untrimmed error at the trim point, RMS (deg)"
        untrimmed_peak_deg "Untrimmed error at the trim point, peak (deg)"
        spread_deg "Untrimmed spread at the trim point, lowest to highest (deg)"
        drift_rms_deg "Drift from the trim point, RMS (deg)"
        s11_worst_db "S11, worst state (dB)"
        loss_worst_db "Loss, worst state (dB)"
        amplitude_rms_db "RMS amplitude error (dB)"
        least_range_deg "Least trim range at the trim point, codes 0 to 63 (deg)"
        reach_margin_deg "Reach margin at the trim point (deg)"
    } {
        foreach corner $::corners {
            lappend rows [list $label $corner [format %.2f [dict get $a $corner $key]] [format %.2f [dict get $b $corner $key]]]
        }
    }
    foreach group [dict keys [dict get $::record($first) groups]] {
        lappend rows [list "Objective term $group" "" \
            [format %.1f [dict get $::record($first) groups $group]] [format %.1f [dict get $::record($last) groups $group]]]
    }
    return $rows
}

proc table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines "\n"
}

# Main
set start_path ""
set out build/sizing
foreach {option value} $argv {
    switch -- $option {
        -start { set start_path $value }
        -out { set out $value }
        -evaluations {
            if {![string is integer -strict $value] || $value < 1} { fail "-evaluations '$value' is not a count" }
            dict set search max_evaluations $value
        }
        -max_step {
            if {![string is double -strict $value] || $value <= 0.0} { fail "-max_step '$value' is not a step" }
            dict set search max_step $value
        }
        -sizes {
            if {[catch {phasesim::sizing::use_names $value} message]} { fail $message }
        }
        -weight {
            if {![regexp {^([a-z_]+)=([0-9.eE+-]+)$} $value -> term weight] || ![dict exists $objective weights $term]
                    || ![string is double -strict $weight] || $weight < 0.0} {
                fail "-weight '$value' is not TERM=WEIGHT of a term of the objective"
            }
            dict set objective weights $term $weight
        }
        default { fail "usage: tclsh benches/size_bits.tcl ?-start SIZE_FILE? ?-out FOLDER? ?-evaluations COUNT? ?-max_step LOG? ?-sizes all|coils? ?-weight TERM=WEIGHT ...?" }
    }
}
if {![info exists env(SIGNOFF)] || $env(SIGNOFF) eq ""} {
    set env(SIGNOFF) signoff
}
file mkdir $out
set evaluation 0

try {
    if {$start_path eq ""} {
        set chain_text [phasesim::ngspice::read_text $chain_path]
        set chain [phasesim::sizing::chain_sizes [phasesim::sizing::expand_cells $chain_text \
            [phasesim::sizing::cell_files [file join $root design] $chain_text]]]
        set start [dict filter $chain key {*}$phasesim::sizing::names]
        set start_label "sizes of $chain_path"
    } else {
        set start [phasesim::sizing::read_sizes $start_path]
        set start_label "sizes of $start_path"
    }
    set x0 [lmap name $phasesim::sizing::names { expr {log([dict get $start $name])} }]
    set result [phasesim::sizing::solve ::evaluate $x0 {*}$search]
} trap PHASETRIM message {
    fail $message
}

set best [dict get $result best_evaluation]
set sizes [dict get $::record($best) sizes]
phasesim::sizing::write_sizes [file join $out sizes.txt] $sizes \
    "sizing search from the $start_label, evaluation $best of [dict get $result evaluations] (benches/size_bits.tcl)"

set size_rows {}
foreach name $phasesim::sizing::names {
    set before [dict get $start $name]
    set after [dict get $sizes $name]
    lappend size_rows [list $name [phasesim::sizing::netlist_value $name $before] \
        [phasesim::sizing::netlist_value $name $after] [format %+.1f%% [expr {100.0 * ($after / $before - 1.0)}]]]
}
set history_rows {}
foreach entry [dict get $result history] {
    lappend history_rows [list [dict get $entry evaluation] [format %.1f [dict get $entry objective]] \
        [expr {[dict get $entry accepted] ? "yes" : "no"}] [format %.3g [dict get $entry lambda]]]
}

set report [join [list \
    "Sizing search from the $start_label, stopped on the [dict get $result reason] after [dict get $result evaluations] evaluations; evaluation $best is kept." \
    "" [table {Size Start End Change} $size_rows] \
    "" [table {Figure Corner Start End} [figure_rows 1 $best]] \
    "" [table {Evaluation Objective Accepted Damping} $history_rows]] "\n"]
phasesim::ngspice::write_text [file join $out figures.md] "$report\n"
puts $report
puts "sizes: [file join $out sizes.txt], figures: [file join $out figures.md]"
