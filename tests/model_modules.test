# Stage models compiled by OpenVAF and simulated in ngspice, held to their reference networks

package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] trim]
lappend auto_path [file join [file dirname $here] model]
package require phasetrim
package require phasemodel

set folder [makeDirectory model_modules]
set model_directory $phasemodel::module_directory
set cards_path [file join $here cases model_stages.spice]
set phase_tolerance_deg 0.01
set gain_tolerance_db 0.001
set match_tolerance_db 0.01

proc WriteText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc Refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted"
    }
    return [list [dict get $options -errorcode] $message]
}

# Compiled modules, built once
set osdi [dict create]
proc Osdi {module} {
    if {![dict exists $::osdi $module]} {
        set source [file join $::model_directory $module.va]
        dict set ::osdi $module [phasemodel::compile $source $::folder]
    }
    dict get $::osdi $module
}

proc Modules {} {
    set modules [dict create]
    foreach module {line_stage_model filter_stage_model stage180_model} {
        dict set modules {*}[phasemodel::module_parameters [file join $::model_directory $module.va]]
    }
    return $modules
}

proc Card {name} {
    dict get [phasemodel::read_cards $::cards_path [Modules]] $name
}

# One ngspice deck, one .sp analysis a run. A run is a dict of control pin
# voltages, altered from the last run. Returns for every run the rows
# {freq {s11 s21 s12 s22}}.
proc Simulate {name modules netlist controls runs} {
    set deck [file join $::folder $name.sp]
    set data [file join $::folder $name.txt]
    file delete $data

    set lines [list "* $name" ".include $::cards_path" $netlist "vdd vdd 0 1.2" \
        "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50"]
    foreach pin $controls {
        lappend lines "v$pin $pin 0 0"
    }
    lappend lines ".control" "set num_threads=1"
    foreach module $modules {
        lappend lines "pre_osdi [Osdi $module]"
    }
    lappend lines "set wr_singlescale" "set appendwrite"
    foreach run $runs {
        dict for {pin volts} $run {
            lappend lines "alter v$pin dc=$volts"
        }
        lappend lines "sp lin 3 10e9 28e9" "wrdata $data S_1_1 S_2_1 S_1_2 S_2_2"
    }
    lappend lines ".endc" ".end"
    WriteText $deck "[join $lines \n]\n"

    # A user's .spiceinit could load the kit's devices, so ngspice looks for one here.
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $::folder
    set status [catch {exec ngspice -b $deck 2>@1} log]
    array unset ::env SPICE_USERINIT_DIR
    array set ::env $saved
    if {$status || ![file exists $data]} {
        error "ngspice failed on $deck: $log"
    }

    set channel [open $data r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $rows] != 3 * [llength $runs]} {
        error "$data holds [llength $rows] rows for [llength $runs] runs of 3 frequencies"
    }
    set results {}
    foreach {first second third} $rows {
        set run {}
        foreach row [list $first $second $third] {
            set fields [regexp -all -inline {\S+} $row]
            if {[llength $fields] != 9} {
                error "$data: row '$row' is not a frequency and four complex values"
            }
            set s [lmap {re im} [lrange $fields 1 end] {list $re $im}]
            lappend run [list [lindex $fields 0] $s]
        }
        lappend results $run
    }
    return $results
}

# Differences beyond tolerance between simulated rows and expected S matrices
proc Misses {label rows expected_of} {
    set misses {}
    foreach row $rows {
        lassign $row freq simulated
        set expected [{*}$expected_of $freq]
        lassign $simulated s11 s21 s12 s22
        lassign $expected e11 e21 e12 e22
        set differences [dict create \
            phase_deg [phasetrim::wrap [expr {[phasetrim::s21_phase_deg $simulated] \
                - [phasetrim::s21_phase_deg $expected]}]] \
            s21_db [expr {[phasetrim::db [phasetrim::complex::abs $s21]] \
                - [phasetrim::db [phasetrim::complex::abs $e21]]}] \
            s11_db [expr {[phasetrim::db [phasetrim::complex::abs $s11]] \
                - [phasetrim::db [phasetrim::complex::abs $e11]]}] \
            s22_db [expr {[phasetrim::db [phasetrim::complex::abs $s22]] \
                - [phasetrim::db [phasetrim::complex::abs $e22]]}]]
        set limits [list phase_deg $::phase_tolerance_deg s21_db $::gain_tolerance_db \
            s11_db $::match_tolerance_db s22_db $::match_tolerance_db]
        dict for {key limit} $limits {
            if {abs([dict get $differences $key]) > $limit} {
                lappend misses [format "%s at %.4g GHz: %s off by %.4g" \
                    $label [expr {$freq / 1e9}] $key [dict get $differences $key]]
            }
        }
        if {abs([phasetrim::complex::abs $s12] - [phasetrim::complex::abs $s21]) > 1e-6} {
            lappend misses "$label: S12 differs from S21, so the model is not reciprocal"
        }
    }
    return $misses
}

proc StageS {module parameters state code freq} {
    phasemodel::network_s {*}[phasemodel::card_state $module $parameters $state $code] $freq
}

# Cascade of the six cards at one state and code
proc ChainS {cards state code freq} {
    set slist {}
    foreach stage {1 2 3 4 5 6} {
        lassign [dict get $cards stage$stage] module parameters
        set bit [expr {($state >> ($stage - 1)) & 1}]
        lappend slist [StageS $module $parameters $bit $code $freq]
    }
    phasetrim::cascade $slist
}

# Two-state stage at both states, and at levels either side of half the supply
proc TwoStateMisses {card} {
    lassign [Card $card] module parameters
    set runs {{bit 0} {bit 1.2} {bit 0.59} {bit 0.61}}
    set states {0 1 0 1}
    set results [Simulate $card [list $module] "n1 rf_in rf_out bit vdd 0 $card" {bit} $runs]
    set misses {}
    foreach rows $results run $runs state $states {
        lappend misses {*}[Misses "$card bit [dict get $run bit] V" $rows \
            [list StageS $module $parameters $state 0]]
    }
    return $misses
}

# Control voltages of the 180-degree stage at one state and code. Codes 0 to 31
# have the range bank in (trim5 high).
proc Stage180Run {state code} {
    set run [dict create state5 [expr {$state ? 1.2 : 0}]]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set run trim$bit [expr {($code >> $bit) & 1 ? 1.2 : 0}]
    }
    dict set run trim5 [expr {$code < 32 ? 1.2 : 0}]
    return $run
}

# Compiler
test model_modules-1.1 {line stage module compiles} -body {
    file exists [Osdi line_stage_model]
} -result 1

test model_modules-1.2 {filter stage module compiles} -body {
    file exists [Osdi filter_stage_model]
} -result 1

test model_modules-1.3 {180-degree stage module compiles} -body {
    file exists [Osdi stage180_model]
} -result 1

test model_modules-1.4 {ddt under a condition on a voltage is refused} -body {
    set source [file join $folder conditional_capacitor.va]
    WriteText $source [join {
        {`include "disciplines.vams"}
        {module conditional_capacitor (a, bit, vss);}
        {    inout a, bit, vss;}
        {    electrical a, bit, vss;}
        {    analog begin}
        {        if (V(bit, vss) > 0.6)}
        {            I(a, vss) <+ 1e-12 * ddt(V(a, vss));}
        {        else}
        {            I(a, vss) <+ 2e-12 * ddt(V(a, vss));}
        {    end}
        {endmodule}
    } \n]\n
    lassign [Refusal {phasemodel::compile $source $folder}] code message
    list $code [string match "*not allowed in conditions*" $message] \
        [file exists [file join $folder conditional_capacitor.osdi]]
} -result {{PHASETRIM MODEL} 1 0}

test model_modules-1.5 {a missing compiler is named} -setup {
    set saved $phasemodel::openvaf
    set phasemodel::openvaf openvaf_missing_for_test
} -body {
    lassign [Refusal {phasemodel::compile [file join $model_directory line_stage_model.va] $folder}] \
        code message
    list $code [string match "openvaf is not installed*" $message]
} -cleanup {
    set phasemodel::openvaf $saved
} -result {{PHASETRIM MODEL} 1}

test model_modules-1.6 {a source with an error is refused with the compiler's message} -body {
    set source [file join $folder broken_stage.va]
    WriteText $source "`include \"disciplines.vams\"\nmodule broken_stage (a);\n    electrical a;\n    analog I(a) <+ missing_name;\nendmodule\n"
    lassign [Refusal {phasemodel::compile $source $folder}] code message
    list $code [string match "openvaf refused*missing_name*" $message] \
        [regexp {\x1b} $message]
} -result {{PHASETRIM MODEL} 1 0}

# Stages in ngspice against the reference network
test model_modules-2.1 {line stage card stage1 at both states} -body {
    TwoStateMisses stage1
} -result {}

test model_modules-2.2 {line stage card stage2 at both states} -body {
    TwoStateMisses stage2
} -result {}

test model_modules-2.3 {filter stage card stage3 at both states, r = 0 in the coil} -body {
    TwoStateMisses stage3
} -result {}

test model_modules-2.4 {filter stage card stage4 at both states} -body {
    TwoStateMisses stage4
} -result {}

test model_modules-2.5 {filter stage card stage5 at both states, l = c = 0 in the bypass} -body {
    TwoStateMisses stage5
} -result {}

test model_modules-2.6 {180-degree stage at both states and every code} -body {
    lassign [Card stage6] module parameters
    set runs {}
    set cases {}
    foreach state {0 1} {
        for {set code 0} {$code < $phasetrim::code_count} {incr code} {
            lappend runs [Stage180Run $state $code]
            lappend cases [list $state $code]
        }
    }
    set controls {state5 trim0 trim1 trim2 trim3 trim4 trim5}
    set netlist "n1 rf_in rf_out state5 trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 stage6"
    set results [Simulate stage6 [list $module] $netlist $controls $runs]
    set misses {}
    foreach rows $results case $cases {
        lassign $case state code
        lappend misses {*}[Misses "stage6 state $state code $code" $rows \
            [list StageS $module $parameters $state $code]]
    }
    set misses
} -result {}

# A module that took a code into the wrong segment would miss 2.6 only if
# the segments differ at the knots, so the case must keep them apart.
test model_modules-2.7 {stage6 case tells the segments apart at every knot} -body {
    lassign [Card stage6] module parameters
    set close {}
    foreach state {0 1} {
        foreach {code knot1 knot2} {7 7 23 8 9 23 22 8 22 23 8 24 39 7 23 40 9 23 54 8 22 55 8 24} {
            set moved [dict replace $parameters knot1 $knot1 knot2 $knot2]
            set own [phasetrim::s21_phase_deg [StageS $module $parameters $state $code 28e9]]
            set other [phasetrim::s21_phase_deg [StageS $module $moved $state $code 28e9]]
            if {abs([phasetrim::wrap [expr {$own - $other}]]) < 0.1} {
                lappend close "state $state code $code"
            }
        }
    }
    set close
} -result {}

# Likewise a module that took the wrong window, or read trim5 the wrong way
# round, would miss 2.6 only if the windows differ at every code.
test model_modules-2.8 {stage6 case tells the windows apart at every code} -body {
    lassign [Card stage6] module parameters
    set close {}
    foreach state {0 1} {
        for {set code 0} {$code < 32} {incr code} {
            set bank_in [phasetrim::s21_phase_deg [StageS $module $parameters $state $code 28e9]]
            set bank_out [phasetrim::s21_phase_deg [StageS $module $parameters $state [expr {$code + 32}] 28e9]]
            if {abs([phasetrim::wrap [expr {$bank_in - $bank_out}]]) < 1.0} {
                lappend close "state $state code $code"
            }
        }
    }
    set close
} -result {}

# Chain of six models against the cascade of their networks
test model_modules-3.1 {phase_shifter_model chains the six cards in order} -body {
    set cards [phasemodel::read_cards $cards_path [Modules]]
    set controls {state0 state1 state2 state3 state4 state5 trim0 trim1 trim2 trim3 trim4 trim5}
    set netlist [join [list ".include [file join $model_directory phase_shifter_model.spice]" \
        "x1 rf_in rf_out $controls vdd 0 phase_shifter_model"] \n]
    set cases {{0 0} {21 40} {42 22} {63 63} {37 55} {12 31} {50 32}}
    set runs {}
    foreach case $cases {
        lassign $case state code
        set run [Stage180Run [expr {$state >> 5}] $code]
        for {set bit 0} {$bit < 5} {incr bit} {
            dict set run state$bit [expr {($state >> $bit) & 1 ? 1.2 : 0}]
        }
        lappend runs $run
    }
    set results [Simulate chain {line_stage_model filter_stage_model stage180_model} \
        $netlist $controls $runs]
    set misses {}
    foreach rows $results case $cases {
        lassign $case state code
        lappend misses {*}[Misses "chain state $state code $code" $rows [list ChainS $cards $state $code]]
    }
    set misses
} -result {}

cleanupTests
