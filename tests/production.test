# Production trim from measured Touchstone files

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] trim]
package require phasetrim

set band {27e9 28e9 29e9}

# Nearly matched stage of one magnitude and phase
# The reflection of 1e-3 keeps S11 finite in dB and moves a cascade by under 1e-3 deg.
proc Matched {magnitude deg} {
    set s21 [phasetrim::complex::polar $magnitude $deg]
    list {1e-3 0.0} $s21 $s21 {1e-3 0.0}
}

# Synthetic die. The 5.625-degree bit lags 0.5 deg too little, the 90-degree bit 3.25 deg
# too much at 28 GHz (4.25 deg at 27 and 29 GHz), and the select 1 state of the 180-degree
# stage falls 10.125 deg short of 180 deg at 28 GHz (9.125 deg at 27 and 29 GHz). The
# 180-degree stage moves 0.25 deg a code in each window, and codes 0 to 31 (range bank in)
# lag codes 32 to 63 by 6.125 deg, a step back of 1.625 deg from code 31 to code 32.
# At 28 GHz state 0 fits only at code 50: the states with the 90-degree bit alone of bits
# 0 and 5 then need code 63 and those with bits 0 and 5 but not 4 code 0. The states with
# the 180-degree bit all land in the bank-in window, the others in the bank-out window.
proc StagePhase {stage bit freq} {
    set phase [expr {-10.0 - $bit * 5.625 * (1 << ($stage - 1))}]
    if {$bit && $stage == 1} {
        set phase [expr {$phase + 0.5}]
    } elseif {$bit && $stage == 5} {
        set phase [expr {$phase - ($freq == 28e9 ? 3.25 : 4.25)}]
    }
    return $phase
}

proc Stage6Phase {select code freq} {
    set error [expr {$freq == 28e9 ? 10.125 : 9.125}]
    set window [expr {$code < 32 ? 0.25 * ($code - 16) - 6.125 : 0.25 * ($code - 48)}]
    expr {-30.0 - 180.0 * $select + $window + $select * $error}
}

proc ExpectedCodes {} {
    set codes {}
    for {set state 0} {$state < 64} {incr state} {
        lappend codes [expr {50 - 2 * ($state & 1) + 13 * (($state >> 4) & 1) - 48 * (($state >> 5) & 1)}]
    }
    return $codes
}

proc WriteStages {dir} {
    file mkdir $dir
    for {set stage 1} {$stage <= 5} {incr stage} {
        foreach bit {0 1} magnitude {0.9 0.8} {
            set sweep [lmap freq $::band {Matched $magnitude [StagePhase $stage $bit $freq]}]
            phasetrim::touchstone::write [file join $dir stage${stage}_bit$bit.s2p] $::band $sweep
        }
    }
    foreach select {0 1} {
        for {set code 0} {$code < 64} {incr code} {
            set sweep [lmap freq $::band {Matched 0.7 [Stage6Phase $select $code $freq]}]
            phasetrim::touchstone::write [file join $dir stage6_select${select}_code$code.s2p] $::band $sweep
        }
    }
}

proc WriteChain {dir} {
    file mkdir $dir
    for {set state 0} {$state < 64} {incr state} {
        for {set code 0} {$code < 64} {incr code} {
            set sweep {}
            foreach freq $::band {
                set magnitude 0.7
                set phase [Stage6Phase [expr {($state >> 5) & 1}] $code $freq]
                for {set stage 1} {$stage <= 5} {incr stage} {
                    set bit [expr {($state >> ($stage - 1)) & 1}]
                    set magnitude [expr {$magnitude * ($bit ? 0.8 : 0.9)}]
                    set phase [expr {$phase + [StagePhase $stage $bit $freq]}]
                }
                lappend sweep [Matched $magnitude $phase]
            }
            phasetrim::touchstone::write [file join $dir chain_state${state}_code$code.s2p] $::band $sweep
        }
    }
}

set stage_dir [file join [temporaryDirectory] production_stages]
set chain_dir [file join [temporaryDirectory] production_chain]
WriteStages $stage_dir
WriteChain $chain_dir

# Each trim of the 64 x 64 table takes a second or more, so the 28 GHz trims are shared.
proc Trimmed {kind} {
    global trimmed
    if {![info exists trimmed($kind)]} {
        set dir [dict get [list stages $::stage_dir chain $::chain_dir] $kind]
        set trimmed($kind) [phasetrim::production::trim $kind $dir 28e9]
    }
    return $trimmed($kind)
}

proc Near {expected actual} {
    expr {[string is double -strict $actual] && abs($expected - $actual) < 1e-3}
}
customMatch near Near

# Codes
test production-1.1 {stage files give the known codes} -body {
    expr {[dict get [Trimmed stages] codes] eq [ExpectedCodes]}
} -result 1

test production-1.2 {chain files give the same codes} -body {
    expr {[dict get [Trimmed chain] codes] eq [ExpectedCodes]}
} -result 1

test production-1.3 {the trim frequency is read out of the band, not the first point} -body {
    set codes [dict get [phasetrim::production::trim stages $stage_dir 27e9] codes]
    list [lindex $codes 0] [lindex $codes 1] [lindex $codes 16] [lindex $codes 32] [lindex $codes 48]
} -result {46 44 63 2 19}

test production-1.4 {every trimmed state of the synthetic die is exact} -body {
    dict get [Trimmed stages] rms_phase_error_deg
} -match near -result 0.0

test production-1.5 {worst loss is state 31 or 63, five bits at 0.8 and the 180-degree stage at 0.7} -body {
    dict get [Trimmed stages] insertion_loss_worst_db
} -match near -result [expr {-20.0 * log10(0.8 ** 5 * 0.7)}]

test production-1.6 {the 8 states that hold the 90-degree bit alone of bits 0 and 5 sit at code 63, and the 8 with bits 0 and 5 but not 4 at code 0} -body {
    dict get [Trimmed chain] rail_codes
} -result 16

test production-1.7 {the states with the 180-degree bit take the bank-in window and the others the bank-out window} -body {
    set codes [dict get [Trimmed stages] codes]
    list [tcl::mathfunc::min {*}[lrange $codes 0 31]] [tcl::mathfunc::max {*}[lrange $codes 0 31]] \
        [tcl::mathfunc::min {*}[lrange $codes 32 63]] [tcl::mathfunc::max {*}[lrange $codes 32 63]]
} -result {48 63 0 15}

# Command
test production-2.1 {trim_die.tcl writes the code table and prints its figures} -body {
    set codes_path [file join [temporaryDirectory] production_codes.csv]
    set output [exec [info nameofexecutable] [file join [file dirname [file dirname [file normalize [info script]]]] trim/trim_die.tcl] \
        stages $stage_dir $codes_path]
    list [regexp {rms_phase_error_deg = 0\.000[0-9]\n} $output] [expr {[phasetrim::read_codes $codes_path] eq [ExpectedCodes]}]
} -result {1 1}

# Code table a channel
proc ExpectedCodes27 {} {
    set codes {}
    for {set state 0} {$state < 64} {incr state} {
        lappend codes [expr {46 - 2 * ($state & 1) + 17 * (($state >> 4) & 1) - 44 * (($state >> 5) & 1)}]
    }
    return $codes
}

test production-4.1 {each channel gets the codes of its own frequency, in either order} -body {
    set up [phasetrim::production::trim_channels stages $stage_dir {27e9 28e9}]
    set down [phasetrim::production::trim_channels chain $chain_dir {28e9 27e9}]
    list [expr {[dict get $up 27e9 codes] eq [ExpectedCodes27]}] [expr {[dict get $up 28e9 codes] eq [ExpectedCodes]}] \
        [expr {[dict get $down 27e9 codes] eq [ExpectedCodes27]}] [expr {[dict get $down 28e9 codes] eq [ExpectedCodes]}]
} -result {1 1 1 1}

test production-4.2 {a channel the files do not hold is refused} -body {
    phasetrim::production::trim_channels stages $stage_dir {27e9 29.5e9}
} -returnCodes error -match glob -result {*holds no frequency 29500000000 Hz*}

test production-4.3 {trim_die.tcl refuses the channel band on files of three frequencies} -body {
    catch {exec [info nameofexecutable] [file join [file dirname [file dirname [file normalize [info script]]]] trim/trim_die.tcl] \
        stages $stage_dir [file join [temporaryDirectory] production_channels.csv] channels} message
    string match {*trim_die: *holds no frequency 26000000000 Hz*} $message
} -result 1

# Refusals
test production-3.1 {a missing stage file is refused} -setup {
    set dir [file join [temporaryDirectory] production_missing]
    file delete -force $dir
    file copy $stage_dir $dir
    file delete [file join $dir stage3_bit1.s2p]
} -body {
    phasetrim::production::trim stages $dir 28e9
} -returnCodes error -match glob -result {*stage3_bit1.s2p is missing}

test production-3.2 {a stage file cut short is refused} -setup {
    set dir [file join [temporaryDirectory] production_cut]
    file delete -force $dir
    file copy $stage_dir $dir
    set path [file join $dir stage6_select1_code12.s2p]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-20]
    close $channel
} -body {
    phasetrim::production::trim stages $dir 28e9
} -returnCodes error -match glob -result {*stage6_select1_code12.s2p*}

test production-3.7 {a missing file at the top code is refused} -setup {
    set dir [file join [temporaryDirectory] production_top]
    file delete -force $dir
    file copy $stage_dir $dir
    file delete [file join $dir stage6_select0_code63.s2p]
} -body {
    phasetrim::production::trim stages $dir 28e9
} -returnCodes error -match glob -result {*stage6_select0_code63.s2p is missing}

test production-3.3 {a file set of another name is refused} -body {
    phasetrim::production::trim nokit $stage_dir 28e9
} -returnCodes error -result {file set 'nokit' is neither stages nor chain}

test production-3.4 {a folder that does not exist is refused} -body {
    phasetrim::production::trim chain [file join [temporaryDirectory] production_none] 28e9
} -returnCodes error -match glob -result {*is not a folder}

test production-3.5 {a frequency the files do not hold is refused} -body {
    phasetrim::production::trim stages $stage_dir 30e9
} -returnCodes error -match glob -result {*stage1_bit0.s2p: holds no frequency 30000000000 Hz*}

test production-3.6 {trim_die.tcl exits non-zero on a refused file set} -body {
    catch {exec [info nameofexecutable] [file join [file dirname [file dirname [file normalize [info script]]]] trim/trim_die.tcl] \
        chain $stage_dir [file join [temporaryDirectory] production_none.csv]} message
    string match {*trim_die: *chain_state0_code0.s2p is missing*} $message
} -result 1

foreach name {production_stages production_chain production_missing production_cut production_top production_codes.csv production_none.csv production_channels.csv} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
