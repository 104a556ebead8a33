#!/usr/bin/env tclsh
# Trim map: 64 states by 64 codes at the trim point and at the corner, transistor stages and model cards

set root [pwd]
lappend auto_path [file join $root trim]
lappend auto_path [file join $root model]
lappend auto_path [file join $root sim]
package require phasetrim
package require phasesim

set trim_temp 27
set trim_vdd 1.2
set freq 28e9
set spread_code $phasetrim::mid_code
set model_limit_deg 0.5
set chain_path [file join $root design/phase_shifter.spice]
set module_names {line_stage_model filter_stage_model stage180_model}

interp alias {} fail {} phasesim::bench::fail trim_map
interp alias {} env_value {} phasesim::bench::env_value trim_map

# 180-degree stage alone, phase over the 64 codes, one list a select
# Select 1 is written as a lag (code 0 between -360 and 0 deg), so that its curves
# at every corner lie together although its phase sits near the wrap at 180 deg.
proc stage180_phases {matrices select} {
    set phases [phasetrim::unwrap [lmap code [phasetrim::codes] {phasetrim::s21_phase_deg [dict get $matrices 6,$select,$code]}]]
    if {$select == 1 && [lindex $phases 0] > 0.0} {
        set phases [lmap phase $phases {expr {$phase - 360.0}}]
    }
    return $phases
}

# Main
set dir [file normalize [env_value SIGNOFF_DIR]]
set netlist_path [env_value SIGNOFF_NETLIST]
set corner_header [env_value SIGNOFF_HEADER]
set corner_vdd [env_value SIGNOFF_VDD]
set corner_name [env_value SIGNOFF_CORNER]

# Refusals of the package end the run with their message
try {
    # transistor stages at the trim point and at the corner
    set corner_text [phasesim::ngspice::read_text $corner_header]
    set trim_text [phasesim::stages::header_at $corner_text $trim_temp $trim_vdd]
    set trim_header [file join $dir trim_header.spice]
    phasesim::ngspice::write_text $trim_header $trim_text
    set trim_sweeps [phasesim::stages::measure $dir stages $trim_header $netlist_path $chain_path \
        $trim_vdd [list $freq] [phasetrim::codes]]

    # The typical corner is its own trim point, so its stages are not simulated twice.
    if {$trim_text eq $corner_text && $corner_vdd == $trim_vdd} {
        set corner_sweeps $trim_sweeps
    } else {
        set corner_sweeps [phasesim::stages::measure $dir corner_stages $corner_header $netlist_path $chain_path \
            $corner_vdd [list $freq] [phasetrim::codes]]
    }
    set matrices(trim_point) [phasetrim::at_point $trim_sweeps 0]
    set matrices(corner) [phasetrim::at_point $corner_sweeps 0]

    # model cards, read back before use
    set modules [dict create]
    foreach module $module_names {
        dict set modules {*}[phasemodel::module_parameters [file join $root model $module.va]]
    }
    set residual 0.0
    foreach set_name {trim_point corner} condition [list "27 C and 1.2 V" "its own supply ($corner_vdd V) and temperature"] {
        set fit [phasemodel::fit_cards $matrices($set_name) $freq]
        set path [file join $dir cards_$set_name.spice]
        phasemodel::write_cards $path \
            "Stage model cards fitted at 28 GHz, corner $corner_name at $condition" [dict get $fit cards]
        set cards [phasemodel::read_cards $path $modules]
        set residual [expr {max($residual, [phasemodel::phase_error $cards $matrices($set_name) $freq])}]
        set model_matrices($set_name) [phasesim::card_matrices $cards $freq]
    }

    # cascades over every state and code
    foreach set_name {trim_point corner} {
        set table($set_name) [phasetrim::cascade_table $matrices($set_name)]
        set model_table($set_name) [phasetrim::cascade_table $model_matrices($set_name)]
    }

    # codes picked at the trim point, on the transistors and on the model
    set pick [phasetrim::pick_table [dict get $table(trim_point) phases]]
    set codes [dict get $pick codes]
    set code0 [lindex $codes 0]
    phasetrim::write_codes [file join $dir codes.csv] $codes
    set model_codes [dict get [phasetrim::pick_table [dict get $model_table(trim_point) phases]] codes]
    phasetrim::write_codes [file join $dir model_codes.csv] $model_codes
    set code_differences 0
    set bank_in_states 0
    foreach model_code $model_codes code $codes {
        if {$model_code != $code} { incr code_differences }
        if {$code < 32} { incr bank_in_states }
    }

    # Both maps and both models take state 0 at its trim-point code as reference,
    # so a model point differs from its transistor point by the stages alone.
    set worst_difference 0.0
    set model_misses [dict create]
    foreach set_name {trim_point corner} {
        set errors($set_name) [phasesim::map_errors [dict get $table($set_name) phases] $code0]
        set model_errors($set_name) [phasesim::map_errors [dict get $model_table($set_name) phases] $code0]
        phasesim::write_map [file join $dir ${set_name}_map.csv] $errors($set_name) \
            [dict get $table($set_name) losses] $model_errors($set_name) [dict get $model_table($set_name) losses]
        set differences [phasesim::model_differences $errors($set_name) $model_errors($set_name) $model_limit_deg]
        set difference($set_name) [dict get $differences worst_deg]
        set worst_difference [expr {max($worst_difference, $difference($set_name))}]
        dict set model_misses $set_name [dict get $differences misses]
    }

    # reach and spread at the trim point
    set reach [phasesim::reach_misses $errors(trim_point)]
    set reach_worst 0.0
    foreach miss $reach {
        set reach_worst [expr {max($reach_worst, abs([lindex $miss 1]))}]
    }
    set spread [phasesim::code_spread $errors(trim_point) $spread_code]
    set least_range [phasesim::least_trim_range $errors(trim_point)]
    phasesim::write_misses [file join $dir misses.txt] $reach $model_misses

    # held codes at the corner
    foreach set_name {trim_point corner} {
        set phases {}
        foreach row [dict get $table($set_name) phases] code $codes {
            lappend phases [lindex $row $code]
        }
        set trimmed_rms($set_name) [phasetrim::rms_phase_error $phases]
    }

    # 180-degree stage alone between 50-ohm ports
    set lines [list "select,code,trim_point_phase_deg,corner_phase_deg"]
    foreach select {0 1} {
        foreach code [phasetrim::codes] trim_phase [stage180_phases $matrices(trim_point) $select] \
            corner_phase [stage180_phases $matrices(corner) $select] {
            lappend lines [format "%d,%d,%.4f,%.4f" $select $code $trim_phase $corner_phase]
        }
    }
    phasesim::ngspice::write_text [file join $dir stage180_phase.csv] "[join $lines \n]\n"

    set model_miss_count 0
    dict for {set_name misses} $model_misses {
        incr model_miss_count [llength $misses]
    }
    # code16 in the untrimmed names is string code 16 with the bank out (code 48), as in the trim bench
    set figures [list \
        [format "state0_code = %d" $code0] \
        [format "trim_point_rms_deg = %.4f" $trimmed_rms(trim_point)] \
        [format "corner_rms_deg = %.4f" $trimmed_rms(corner)] \
        [format "rail_codes = %d" [phasetrim::rail_codes $codes]] \
        [format "bank_in_states = %d" $bank_in_states] \
        [format "untrimmed_code16_rms_deg = %.4f" [dict get $spread rms_deg]] \
        [format "untrimmed_code16_spread_deg = %.4f" [dict get $spread spread_deg]] \
        [format "least_trim_range_deg = %.4f" $least_range] \
        [format "reach_margin_deg = %.4f" [expr {$least_range - [dict get $spread spread_deg]}]] \
        [format "out_of_reach_states = %d" [llength $reach]] \
        [format "out_of_reach_worst_deg = %.4f" $reach_worst] \
        [format "model_difference_worst_deg = %.4f" $worst_difference] \
        [format "model_difference_trim_point_deg = %.4f" $difference(trim_point)] \
        [format "model_difference_corner_deg = %.4f" $difference(corner)] \
        [format "model_misses = %d" $model_miss_count] \
        [format "model_code_differences = %d" $code_differences] \
        [format "fit_residual_worst_deg = %.4f" $residual]]
    phasesim::ngspice::write_text [file join $dir figures.txt] "[join $figures \n]\n"
    puts [join $figures \n]
} trap PHASETRIM message {
    fail $message
}
