#!/usr/bin/env tclsh
# Model bench: cards fitted at the trim point and the corner, codes picked on the model, model chain judged at the corner

set root [pwd]
lappend auto_path [file join $root trim]
lappend auto_path [file join $root model]
lappend auto_path [file join $root sim]
package require phasetrim
package require phasesim

set trim_temp 27
set trim_vdd 1.2
set freqs {26e9 28e9 30e9}
set freq 28e9
set freq_index 1
set chain_path [file join $root design/phase_shifter.spice]
set model_chain_path [file join $root model/phase_shifter_model.spice]
set module_names {line_stage_model filter_stage_model stage180_model}
set residual_limit_deg 0.02
set identity_limit_deg 0.01
set pins {state0 state1 state2 state3 state4 state5 trim0 trim1 trim2 trim3 trim4 trim5}

interp alias {} fail {} phasesim::bench::fail model
interp alias {} env_value {} phasesim::bench::env_value model

# Model decks
proc pin_sources {vdd} {
    set lines [list "vsup vdd 0 dc $vdd"]
    foreach pin $::pins {
        lappend lines "v$pin $pin 0 dc 0"
    }
    return $lines
}

proc osdi_lines {} {
    lmap path $::osdi_paths { string cat "pre_osdi " $path }
}

proc print_lines {port_pairs} {
    set lines [list "print frequency"]
    foreach pair $port_pairs {
        lassign $pair a b
        foreach name [list s_${a}_$a s_${b}_$a s_${a}_$b s_${b}_$b] {
            lappend lines "print $name"
        }
    }
    return $lines
}

proc run_deck {name lines runs} {
    set path [file join $::dir $name.sp]
    phasesim::ngspice::write_text $path "[join $lines \n]\n"
    set result [phasesim::ngspice::parse_runs [phasesim::ngspice::run $path]]
    foreach run $runs {
        set printed [lindex [phasesim::ngspice::value $result $run frequency] 0]
        if {abs($printed - $::freq) > 1e-6 * $::freq} {
            throw {PHASETRIM MODEL} "$name run $run simulated $printed Hz, not $::freq Hz"
        }
    }
    return $result
}

# Model stages, each between its own ports, three to a deck to keep six ports
proc model_stages {name cards_path stages runs vdd} {
    set lines [list "* model stages [join $stages {, }], each between its own ports" ".include $cards_path"]
    set pairs {}
    set index 0
    foreach stage $stages {
        set a [expr {2 * $index + 1}]
        set b [expr {2 * $index + 2}]
        set bit state[expr {$stage - 1}]
        if {$stage == 6} {
            lappend lines "ns6 s6_in s6_out state5 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 stage6"
        } else {
            lappend lines "ns$stage s${stage}_in s${stage}_out $bit vdd 0 stage$stage"
        }
        lappend lines "vp$a s${stage}_in 0 dc 0 ac 1 portnum $a z0 50"
        lappend lines "vp$b s${stage}_out 0 dc 0 ac 1 portnum $b z0 50"
        lappend pairs [list $a $b]
        incr index
    }
    lappend lines {*}[pin_sources $vdd] ".control" {*}[osdi_lines] "set num_threads=1"
    set labels {}
    foreach run $runs {
        lassign $run label state code
        lappend lines [phasesim::stages::pin_alters $state $code $vdd]
        lappend lines [phasesim::stages::sweep [list $::freq]] "echo RUN $label" {*}[print_lines $pairs]
        lappend labels $label
    }
    lappend lines ".endc" ".end"
    run_deck $name $lines $labels
}

# Main
set dir [file normalize [env_value SIGNOFF_DIR]]
set netlist_path [env_value SIGNOFF_NETLIST]
set corner_header [env_value SIGNOFF_HEADER]
set corner_vdd [env_value SIGNOFF_VDD]
set corner_name [env_value SIGNOFF_CORNER]

# Refusals of the package end the run with their message
try {
    # modules
    set osdi_paths {}
    set modules [dict create]
    foreach module $module_names {
        set va_path [file join $root model $module.va]
        lappend osdi_paths [phasemodel::compile $va_path $dir]
        dict set modules {*}[phasemodel::module_parameters $va_path]
    }

    # transistor stages at the trim point and at the corner
    set corner_text [phasesim::ngspice::read_text $corner_header]
    set trim_text [phasesim::stages::header_at $corner_text $trim_temp $trim_vdd]
    set trim_header [file join $dir trim_header.spice]
    phasesim::ngspice::write_text $trim_header $trim_text
    set trim_sweeps [phasesim::stages::measure $dir stages $trim_header $netlist_path $chain_path \
        $trim_vdd $freqs [phasetrim::codes]]

    # The typical corner is its own trim point, so its stages are not simulated twice.
    if {$trim_text eq $corner_text && $corner_vdd == $trim_vdd} {
        set corner_sweeps $trim_sweeps
    } else {
        set corner_sweeps [phasesim::stages::measure $dir corner_stages $corner_header $netlist_path $chain_path \
            $corner_vdd $freqs [phasetrim::codes]]
    }
    set trim_matrices [phasetrim::at_point $trim_sweeps $freq_index]
    set corner_matrices [phasetrim::at_point $corner_sweeps $freq_index]

    # transistor figure
    set transistor_codes [phasetrim::pick_codes $trim_matrices]
    phasetrim::write_codes [file join $dir transistor_codes.csv] $transistor_codes
    set transistor_rms [phasetrim::rms_phase_error [phasetrim::cascade_phases $corner_matrices $transistor_codes]]

    # cards, read back before use
    set residual 0.0
    foreach set_name {trim_point corner} matrices [list $trim_matrices $corner_matrices] \
        condition [list "27 C and 1.2 V" "its own supply ($corner_vdd V) and temperature"] {
        set fit [phasemodel::fit_cards $matrices $freq]
        set path [file join $dir cards_$set_name.spice]
        phasemodel::write_cards $path \
            "Stage model cards fitted at 28 GHz, corner $corner_name at $condition" [dict get $fit cards]
        set cards($set_name) [phasemodel::read_cards $path $modules]
        set residual [expr {max($residual, [phasemodel::phase_error $cards($set_name) $matrices $freq])}]
    }
    set band_26 [phasemodel::phase_error $cards(trim_point) [phasetrim::at_point $trim_sweeps 0] [lindex $freqs 0]]
    set band_30 [phasemodel::phase_error $cards(trim_point) [phasetrim::at_point $trim_sweeps 2] [lindex $freqs 2]]

    # model stages with the trim-point cards
    set cards_path [file join $dir cards_trim_point.spice]
    set low_runs [model_stages model_stages_low $cards_path {1 2 3} {{bit0 0 0} {bit1 63 0}} $trim_vdd]
    set runs {}
    foreach select {0 1} {
        foreach code [phasetrim::codes] {
            lappend runs [list s${select}c$code [expr {$select ? 63 : 0}] $code]
        }
    }
    set high_runs [model_stages model_stages_high $cards_path {4 5 6} $runs $trim_vdd]

    set model_matrices [dict create]
    foreach bit {0 1} {
        foreach stage {1 2 3} ports {{1 2} {3 4} {5 6}} {
            dict set model_matrices $stage,$bit [phasesim::ngspice::two_port $low_runs bit$bit {*}$ports]
        }
        foreach stage {4 5} ports {{1 2} {3 4}} {
            dict set model_matrices $stage,$bit [phasesim::ngspice::two_port $high_runs s${bit}c0 {*}$ports]
        }
        foreach code [phasetrim::codes] {
            dict set model_matrices 6,$bit,$code [phasesim::ngspice::two_port $high_runs s${bit}c$code 5 6]
        }
    }
    set identity [phasemodel::phase_error $cards(trim_point) $model_matrices $freq]

    set model_codes [phasetrim::pick_codes $model_matrices]
    phasetrim::write_codes [file join $dir model_codes.csv] $model_codes
    set code_differences 0
    foreach model_code $model_codes transistor_code $transistor_codes {
        if {$model_code != $transistor_code} { incr code_differences }
    }

    # model chain with the corner cards at the model's codes
    set lines [list "* model chain at the corner" ".include [file join $dir cards_corner.spice]" \
        ".include $model_chain_path" "x1 rf_in rf_out [join $pins] vdd 0 phase_shifter_model" \
        {*}[pin_sources $corner_vdd] \
        "vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" "vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50" \
        ".control" {*}[osdi_lines] "set num_threads=1"]
    set labels {}
    for {set state 0} {$state < 64} {incr state} {
        lappend lines [phasesim::stages::pin_alters $state [lindex $model_codes $state] $corner_vdd]
        lappend lines [phasesim::stages::sweep [list $freq]] "echo RUN p$state" {*}[print_lines {{1 2}}]
        lappend labels p$state
    }
    lappend lines ".endc" ".end"
    set chain_runs [run_deck model_chain $lines $labels]
    set model_phases {}
    foreach label $labels {
        lappend model_phases [phasetrim::s21_phase_deg [phasesim::ngspice::two_port $chain_runs $label 1 2]]
    }
    set model_rms [phasetrim::rms_phase_error $model_phases]

    puts [format "model_rms_phase_error_deg = %.4f" $model_rms]
    puts [format "rms_phase_error_difference_deg = %.4f" [expr {abs($model_rms - $transistor_rms)}]]
    puts [format "transistor_rms_phase_error_deg = %.4f" $transistor_rms]
    puts [format "fit_residual_worst_deg = %.4f" $residual]
    puts [format "model_band_error_26ghz_deg = %.4f" $band_26]
    puts [format "model_band_error_30ghz_deg = %.4f" $band_30]
    puts [format "model_identity_deg = %.4f" $identity]
    puts [format "model_code_differences = %d" $code_differences]

    if {$residual > $residual_limit_deg} {
        fail [format "fit residual %.4f deg is above %.2f deg" $residual $residual_limit_deg]
    }
    if {$identity > $identity_limit_deg} {
        fail [format "simulated model stages differ from their cards by %.4f deg, above %.2f deg" \
            $identity $identity_limit_deg]
    }
} trap PHASETRIM message {
    fail $message
}
