#!/usr/bin/env tclsh
# Trim bench: stage two-ports at 27 C and 1.2 V, code pick, whole chain at the corner

set root [pwd]
lappend auto_path [file join $root trim]
package require phasetrim

set trim_temp 27
set trim_vdd 1.2
set freq 28e9
set stage_count 6

# The 180-degree stage runs from n5 to rf_out and holds the balun input
# rhigh and the common-node coil, so those instances travel with it.
set stage_groups {
    {rf_in n1 {xs1}}
    {n1 n2 {xs2}}
    {n2 n3 {xs3}}
    {n3 n4 {xs4}}
    {n4 n5 {xs5}}
    {n5 rf_out {xrin xbal xcore xlcom}}
}

# The tap operating point is solved far tighter than the default, because the
# default tolerances leave the two decks up to 0.5 uV apart on one sample.
set tap_options "option reltol=1e-6 vntol=1e-10"

set pins {state0 state1 state2 state3 state4 state5 trim0 trim1 trim2 trim3 trim4}

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Header at other conditions
# Only .temp and .param vdd change, so the models, seed and mismatch stay the corner's.
proc header_at {header temp vdd} {
    set lines {}
    set seen_temp 0
    set seen_vdd 0
    foreach line [split $header "\n"] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temp"
            incr seen_temp
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
            incr seen_vdd
        }
        lappend lines $line
    }
    if {$seen_temp != 1 || $seen_vdd != 1} {
        fail "header has $seen_temp .temp lines and $seen_vdd vdd lines, expected one each"
    }
    return [join $lines "\n"]
}

# Body of the chain subcircuit
# Continuation lines are joined and comments dropped; each entry is {name nodes rest}.
proc chain_instances {path} {
    set logical {}
    set inside 0
    foreach raw [split [read_file $path] "\n"] {
        set line [string trim [regsub {\s\$.*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+phase_shifter\s} $line]} {
            set inside 1
            lappend logical $line
            continue
        }
        if {!$inside} continue
        if {[string index $line 0] eq "+"} {
            lset logical end "[lindex $logical end] [string range $line 1 end]"
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} break
        lappend logical $line
    }
    if {!$inside} { fail "no .subckt phase_shifter in $path" }

    set ports [lrange [lindex $logical 0] 2 end]
    set instances {}
    foreach line [lrange $logical 1 end] {
        set tokens [regexp -all -inline {\S+} $line]
        set name [lindex $tokens 0]
        if {[string match -nocase x* $name]} {
            set count 1
            while {$count < [llength $tokens] && [string first = [lindex $tokens $count]] < 0} {
                incr count
            }
            set nodes [lrange $tokens 1 [expr {$count - 2}]]
            set rest [lrange $tokens [expr {$count - 1}] end]
        } else {
            set nodes [lrange $tokens 1 2]
            set rest [lrange $tokens 3 end]
        }
        lappend instances [list $name $nodes $rest]
    }
    return [list $ports $instances]
}

# Stage netlist
# Same instances in the same order as the chain, with each stage between its own
# ports, so that a seeded sample draws the same die in both decks.
proc stage_netlist {path} {
    lassign [chain_instances $path] ports instances
    set lines {}
    set stage 0
    set used {}
    foreach group $::stage_groups {
        incr stage
        lassign $group in_net out_net names
        foreach name $names { dict set owner $name [list $stage $in_net $out_net] }
    }
    foreach instance $instances {
        lassign $instance name nodes rest
        if {![dict exists $owner $name]} {
            fail "instance $name of phase_shifter belongs to no stage of the trim bench"
        }
        lassign [dict get $owner $name] stage in_net out_net
        set mapped {}
        foreach node $nodes {
            if {$node eq $in_net} {
                lappend mapped s${stage}_in
            } elseif {$node eq $out_net} {
                lappend mapped s${stage}_out
            } elseif {$node eq "vss"} {
                lappend mapped 0
            } else {
                lappend mapped $node
            }
        }
        lappend lines "$name [join $mapped] [join $rest]"
        lappend used $name
    }
    if {[llength $used] != [dict size $owner]} {
        fail "phase_shifter lacks an instance that the trim bench expects"
    }
    return [join $lines "\n"]
}

proc pin_sources {vdd} {
    set lines [list "vsup vdd 0 dc $vdd"]
    foreach pin $::pins {
        lappend lines "v$pin $pin 0 dc 0"
    }
    return [join $lines "\n"]
}

# alter lines that set the state and trim pins
proc pin_alters {state code vdd} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {(($state >> $bit) & 1) ? $vdd : 0}]
        lappend lines "alter vstate$bit dc = $level"
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        lappend lines "alter vtrim$bit dc = $level"
    }
    return [join $lines "\n"]
}

proc deck_head {title header_path} {
    set lines [list $title ".include $header_path" ".include $::env(SIGNOFF_NETLIST)"]
    return [join $lines "\n"]
}

proc run_ngspice {deck_path} {
    set log_path [file rootname $deck_path].log
    set error_path [file rootname $deck_path].err
    # stderr apart, because ngspice's notes would land inside printed values
    if {[catch {exec ngspice -b $deck_path > $log_path 2> $error_path} message]} {
        fail "ngspice failed on $deck_path: $message (see $log_path)"
    }
    set log [read_file $log_path]
    set text "$log\n[read_file $error_path]"
    foreach pattern {
        {(?i)\merror\M}
        {(?i)timestep too small}
        {(?i)singular matrix}
        {(?i)gmin stepping failed}
        {(?i)source stepping failed}
        {(?i)transient op}
    } {
        if {[regexp -line $pattern $text match]} {
            fail "ngspice reported '[string trim $match]' on $deck_path"
        }
    }
    return $log
}

# Printed values
# ngspice prints a complex scalar as "name = re,im" and a real one as "name = value".
proc parse_runs {log} {
    set runs {}
    set current ""
    foreach line [split $log "\n"] {
        if {[regexp {^RUN (\S+)} $line -> current]} continue
        if {$current eq ""} continue
        if {[regexp {^(\S+) = ([-+0-9.eE]+),([-+0-9.eE]+)\s*$} $line -> name re im]} {
            dict set runs $current [string tolower $name] [list $re $im]
        } elseif {[regexp {^(\S+) = ([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set runs $current [string tolower $name] $value
        }
    }
    return $runs
}

proc magnitude_db {value} {
    lassign $value re im
    return [phasetrim::db [expr {hypot($re, $im)}]]
}

proc run_value {runs run name} {
    if {![dict exists $runs $run $name]} {
        fail "run $run printed no $name"
    }
    return [dict get $runs $run $name]
}

# S matrix of ports (a, b) as {s11 s21 s12 s22}
proc two_port {runs run a b} {
    return [list \
        [run_value $runs $run s_${a}_${a}] [run_value $runs $run s_${b}_${a}] \
        [run_value $runs $run s_${a}_${b}] [run_value $runs $run s_${b}_${b}]]
}

# Stage deck
# ngspice's .sp time grows steeply past six ports (9 ports 4 s, 10 ports 35 s a
# point), so the stages are measured three at a time. Every deck still holds all
# stages, the others ended in 50 ohms, to keep the draws of a seeded sample.
proc stage_deck {dir name header_path vdd port_stages runs {probe_tap 1}} {
    set lines [list [deck_head "* trim stages [join $port_stages {, }], each between its own ports" $header_path]]
    lappend lines [stage_netlist [file join $::root design/phase_shifter.spice]]
    lappend lines [pin_sources $vdd]
    for {set stage 1} {$stage <= $::stage_count} {incr stage} {
        set index [lsearch $port_stages $stage]
        if {$index < 0} {
            lappend lines "rin$stage s${stage}_in 0 50" "rout$stage s${stage}_out 0 50"
            continue
        }
        set a [expr {2 * $index + 1}]
        set b [expr {2 * $index + 2}]
        lappend lines "vp$a s${stage}_in 0 dc 0 ac 1 portnum $a z0 50"
        lappend lines "vp$b s${stage}_out 0 dc 0 ac 1 portnum $b z0 50"
    }
    lappend lines ".control" "set num_threads=1"
    foreach run $runs {
        lassign $run label state code
        lappend lines [pin_alters $state $code $vdd]
        lappend lines "sp lin 1 $::freq $::freq" "echo RUN $label"
        for {set index 0} {$index < [llength $port_stages]} {incr index} {
            set a [expr {2 * $index + 1}]
            set b [expr {2 * $index + 2}]
            foreach pair [list "$a $a" "$b $a" "$a $b" "$b $b"] {
                lappend lines "print s_[join $pair _]"
            }
        }
    }
    if {$probe_tap && [lsearch $port_stages 6] >= 0} {
        lappend lines [pin_alters 0 16 $vdd] $::tap_options "op" "echo RUN tap" "print v(xcore.$::tap_net)"
    }
    lappend lines ".endc" ".end"
    write_file [file join $dir $name.sp] [join $lines "\n"]
    return [parse_runs [run_ngspice [file join $dir $name.sp]]]
}

# S matrix of one stage, read back through its Touchstone file
proc stage_two_port {runs run port_stages stage path comment} {
    set index [lsearch $port_stages $stage]
    set s [two_port $runs $run [expr {2 * $index + 1}] [expr {2 * $index + 2}]]
    phasetrim::touchstone::write $path [list $::freq] [list $s] $comment
    return [lindex [phasetrim::touchstone::read $path [list $::freq]] 0]
}

# Chain deck, one .sp point for each listed state and code
proc chain_deck {dir name header_path vdd points {probe_tap 0}} {
    set lines [list [deck_head "* trim chain" $header_path]]
    lappend lines ".include [file join $::root design/phase_shifter.spice]"
    lappend lines "x1 rf_in rf_out [join $::pins] vdd 0 phase_shifter"
    lappend lines [pin_sources $vdd]
    lappend lines "vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50"
    lappend lines "vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50"
    lappend lines ".control" "set num_threads=1"
    foreach point $points {
        lassign $point state code
        lappend lines [pin_alters $state $code $vdd]
        lappend lines "sp lin 1 $::freq $::freq" "echo RUN p$state"
        lappend lines "print s_1_1" "print s_2_1" "print s_1_2" "print s_2_2"
    }
    if {$probe_tap} {
        lappend lines [pin_alters 0 16 $vdd] $::tap_options "op" "echo RUN tap" "print v(x1.xcore.$::tap_net)"
    }
    lappend lines ".endc" ".end"
    write_file [file join $dir $name.sp] [join $lines "\n"]
    return [parse_runs [run_ngspice [file join $dir $name.sp]]]
}

# Cascade of the six stages in one state, from a dict of stage,bit matrices
proc chain_at {matrices state} {
    set chain {}
    for {set stage 1} {$stage <= 6} {incr stage} {
        lappend chain [dict get $matrices $stage,[expr {($state >> ($stage - 1)) & 1}]]
    }
    return [phasetrim::cascade $chain]
}

# Main
set dir [env_value SIGNOFF_DIR]
set header [read_file [env_value SIGNOFF_HEADER]]

# Tap name in the core as simulated, schematic or extracted
if {[catch {phasetrim::inner_net [read_file [env_value SIGNOFF_NETLIST]] rf_core xbias.tap} tap_net]} {
    fail $tap_net
}
env_value SIGNOFF_NETLIST
set corner_vdd [env_value SIGNOFF_VDD]

set trim_header [file join $dir trim_header.spice]
write_file $trim_header [header_at $header $trim_temp $trim_vdd]

# stage two-ports at the trim point
set low_stages {1 2 3}
set low_runs [stage_deck $dir stages_low $trim_header $trim_vdd $low_stages {{bit0 0 0} {bit1 63 0}}]
set runs {}
foreach select {0 1} {
    for {set code 0} {$code < 32} {incr code} {
        lappend runs [list s${select}c$code [expr {$select ? 63 : 0}] $code]
    }
}
set high_stages {4 5 6}
set high_runs [stage_deck $dir stages_high $trim_header $trim_vdd $high_stages $runs]

foreach bit {0 1} {
    foreach stage $low_stages {
        set stage_s($stage,$bit) [stage_two_port $low_runs bit$bit $low_stages $stage \
            [file join $dir stage${stage}_bit$bit.s2p] "stage $stage, bit $bit, 27 C, 1.2 V"]
    }
    foreach stage {4 5} {
        set stage_s($stage,$bit) [stage_two_port $high_runs s${bit}c0 $high_stages $stage \
            [file join $dir stage${stage}_bit$bit.s2p] "stage $stage, bit $bit, 27 C, 1.2 V"]
    }
    for {set code 0} {$code < 32} {incr code} {
        set stage_s(6,$bit,$code) [stage_two_port $high_runs s${bit}c$code $high_stages 6 \
            [file join $dir stage6_select${bit}_code$code.s2p] "stage 6, select $bit, code $code, 27 C, 1.2 V"]
    }
}

# cascade of the 64 states over the 32 codes
proc cascade_state {state code} {
    set chain {}
    for {set stage 1} {$stage <= 5} {incr stage} {
        lappend chain $::stage_s($stage,[expr {($state >> ($stage - 1)) & 1}])
    }
    lappend chain $::stage_s(6,[expr {($state >> 5) & 1}],$code)
    return [phasetrim::cascade $chain]
}

set phases [dict create]
for {set state 0} {$state < 64} {incr state} {
    set row {}
    for {set code 0} {$code < 32} {incr code} {
        set cascaded($state,$code) [cascade_state $state $code]
        lappend row [phasetrim::s21_phase_deg $cascaded($state,$code)]
    }
    dict set phases $state [phasetrim::unwrap $row]
}
set pick [phasetrim::pick $phases]
set codes [dict get $pick codes]
phasetrim::write_codes [file join $dir codes.csv] $codes

# untrimmed: every state at the code picked for state 0, and every state at mid code
set untrimmed {}
set untrimmed_mid {}
for {set state 0} {$state < 64} {incr state} {
    lappend untrimmed [phasetrim::s21_phase_deg $cascaded($state,[lindex $codes 0])]
    lappend untrimmed_mid [phasetrim::s21_phase_deg $cascaded($state,16)]
}

# cascade after trim at the trim point
set trim_point_phase {}
for {set state 0} {$state < 64} {incr state} {
    lappend trim_point_phase [phasetrim::s21_phase_deg $cascaded($state,[lindex $codes $state])]
}

# identity at the trim point: tap voltage and cascade against chain
set check_states [list 0 45]
set points {}
foreach state $check_states { lappend points [list $state [lindex $codes $state]] }
set check_runs [chain_deck $dir identity $trim_header $trim_vdd $points 1]
set tap_stage [run_value $high_runs tap v(xcore.$tap_net)]
set tap_chain [run_value $check_runs tap v(x1.xcore.$tap_net)]
set tap_difference_uv [expr {abs($tap_stage - $tap_chain) * 1e6}]
set phase_difference 0.0
set db_difference 0.0
foreach state $check_states {
    set code [lindex $codes $state]
    set chain_s [two_port $check_runs p$state 1 2]
    set cascade_s $cascaded($state,$code)
    set delta [expr {abs([phasetrim::wrap [expr {[phasetrim::s21_phase_deg $chain_s] - [phasetrim::s21_phase_deg $cascade_s]}]])}]
    set phase_difference [expr {max($phase_difference, $delta)}]
    set delta [expr {abs([magnitude_db [lindex $chain_s 1]] - [magnitude_db [lindex $cascade_s 1]])}]
    set db_difference [expr {max($db_difference, $delta)}]
}

# whole chain at the corner with the picked codes
set points {}
for {set state 0} {$state < 64} {incr state} { lappend points [list $state [lindex $codes $state]] }
set corner_runs [chain_deck $dir corner [env_value SIGNOFF_HEADER] $corner_vdd $points]
set chain_phase {}
set chain_s21_db {}
set chain_s11_db {}
for {set state 0} {$state < 64} {incr state} {
    set s [two_port $corner_runs p$state 1 2]
    lappend chain_phase [phasetrim::s21_phase_deg $s]
    lappend chain_s21_db [magnitude_db [lindex $s 1]]
    lappend chain_s11_db [magnitude_db [lindex $s 0]]
}
set rms [phasetrim::rms_phase_error $chain_phase]

# stage two-ports at the corner's own supply and temperature
set corner_low_runs [stage_deck $dir corner_stages_low [env_value SIGNOFF_HEADER] $corner_vdd $low_stages {{bit0 0 0} {bit1 63 0}}]
set corner_high_runs [stage_deck $dir corner_stages_high [env_value SIGNOFF_HEADER] $corner_vdd $high_stages {{s0c16 0 16} {s1c16 63 16}} 0]
foreach bit {0 1} {
    foreach stage $low_stages {
        set corner_s($stage,$bit) [two_port $corner_low_runs bit$bit \
            [expr {2 * [lsearch $low_stages $stage] + 1}] [expr {2 * [lsearch $low_stages $stage] + 2}]]
    }
    foreach stage {4 5} {
        set corner_s($stage,$bit) [two_port $corner_high_runs s${bit}c16 \
            [expr {2 * [lsearch $high_stages $stage] + 1}] [expr {2 * [lsearch $high_stages $stage] + 2}]]
    }
    set corner_s(6,$bit) [two_port $corner_high_runs s${bit}c16 5 6]
}

# Step of each bit from the trim point to the corner, alone between 50 ohms and
# in the cascade with every other bit in its reference state and code 16
set trim_point_matrices [dict create]
set corner_matrices [dict create]
for {set stage 1} {$stage <= 6} {incr stage} {
    foreach bit {0 1} {
        if {$stage == 6} {
            dict set trim_point_matrices 6,$bit $stage_s(6,$bit,16)
        } else {
            dict set trim_point_matrices $stage,$bit $stage_s($stage,$bit)
        }
        dict set corner_matrices $stage,$bit $corner_s($stage,$bit)
    }
}
set reference_drift {}
set delay_drift {}
set step_drift {}
set chain_step_drift {}
for {set stage 1} {$stage <= 6} {incr stage} {
    foreach bit {0 1} name {reference_drift delay_drift} {
        lappend $name [phasetrim::wrap [expr {[phasetrim::s21_phase_deg [dict get $corner_matrices $stage,$bit]]
            - [phasetrim::s21_phase_deg [dict get $trim_point_matrices $stage,$bit]]}]]
    }
    set alone_trim [phasetrim::step_deg [dict get $trim_point_matrices $stage,0] [dict get $trim_point_matrices $stage,1]]
    set alone_corner [phasetrim::step_deg [dict get $corner_matrices $stage,0] [dict get $corner_matrices $stage,1]]
    lappend step_drift [phasetrim::wrap [expr {$alone_corner - $alone_trim}]]
    set state [expr {1 << ($stage - 1)}]
    set in_trim [phasetrim::step_deg [chain_at $trim_point_matrices 0] [chain_at $trim_point_matrices $state]]
    set in_corner [phasetrim::step_deg [chain_at $corner_matrices 0] [chain_at $corner_matrices $state]]
    lappend chain_step_drift [phasetrim::wrap [expr {$in_corner - $in_trim}]]
}

# code table with phase error and loss
set table "state,code,phase_error_deg,loss_db\n"
set reference [lindex $chain_phase 0]
for {set state 0} {$state < 64} {incr state} {
    set error [phasetrim::wrap [expr {[lindex $chain_phase $state] - $reference + $state * 5.625}]]
    append table [format "%d,%d,%.3f,%.3f\n" $state [lindex $codes $state] $error [expr {-[lindex $chain_s21_db $state]}]]
}
write_file [file join $dir trim_table.csv] $table

puts [format "rms_phase_error_deg = %.4f" $rms]
puts [format "insertion_loss_worst_db = %.4f" [phasetrim::worst_loss_db $chain_s21_db]]
puts [format "rms_amplitude_error_db = %.4f" [phasetrim::rms_amplitude_error_db $chain_s21_db]]
puts [format "s11_worst_db = %.4f" [phasetrim::worst_s11_db $chain_s11_db]]
puts [format "rms_within_limit = %d" [expr {$rms <= 5.0}]]
puts [format "untrimmed_rms_phase_error_deg = %.4f" [phasetrim::rms_phase_error $untrimmed]]
puts [format "untrimmed_code16_rms_deg = %.4f" [phasetrim::rms_phase_error $untrimmed_mid]]
puts [format "untrimmed_code16_peak_deg = %.4f" [phasetrim::peak_phase_error $untrimmed_mid]]
puts [format "trim_point_rms_deg = %.4f" [dict get $pick rms_deg]]
puts [format "rail_codes = %d" [phasetrim::rail_codes $codes]]
puts [format "drift_rms_deg = %.4f" [phasetrim::drift_rms $trim_point_phase $chain_phase]]
puts [format "state0_code = %d" [lindex $codes 0]]
for {set bit 0} {$bit < 6} {incr bit} {
    puts [format "reference_drift_bit%d_deg = %.4f" $bit [lindex $reference_drift $bit]]
    puts [format "delay_drift_bit%d_deg = %.4f" $bit [lindex $delay_drift $bit]]
    puts [format "step_drift_bit%d_deg = %.4f" $bit [lindex $step_drift $bit]]
    puts [format "chain_step_drift_bit%d_deg = %.4f" $bit [lindex $chain_step_drift $bit]]
}
puts [format "tap_code16_mv = %.4f" [expr {$tap_chain * 1e3}]]
puts [format "tap_identity_uv = %.4f" $tap_difference_uv]
puts [format "cascade_phase_difference_deg = %.4f" $phase_difference]
puts [format "cascade_db_difference_db = %.4f" $db_difference]

if {$tap_difference_uv > 1.0} {
    fail [format "tap voltage at code 16 differs by %.3f uV between the stage and chain decks" $tap_difference_uv]
}
if {$phase_difference > 0.1 || $db_difference > 0.05} {
    fail [format "cascade and chain differ by %.4f deg and %.4f dB" $phase_difference $db_difference]
}
