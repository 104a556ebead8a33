# Strap inductance estimates and the deck lines that carry them

package require tcltest 2.5
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout straps.tcl]

set cases [file join $root tests cases]
set stack [straps::stack]
set scratch [makeDirectory straps_scratch]

proc Near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc Refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted"
    }
    list [dict get $options -errorcode] $message
}

proc WriteText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc ReadText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Copies of the committed cases in a folder of their own, strap files under their cells' names
proc CaseFolder {name} {
    set folder [makeDirectory $name]
    foreach cell {bit45 rf_core} {
        file copy -force [file join $::cases straps_$cell.straps] [file join $folder $cell.straps]
    }
    foreach deck {straps_chain.spice straps_core_bench.sp} {
        file copy -force [file join $::cases $deck] [file join $folder $deck]
    }
    return $folder
}

proc RunTool {folder args} {
    set status [catch {exec tclsh [file join $::root layout straps.tcl] {*}$args \
        -straps $folder -cells {bit45 rf_core} \
        [file join $folder straps_chain.spice] [file join $folder straps_core_bench.sp] 2>@1} output]
    list $status [string map [list $folder/ ""] $output]
}

# Grover's formula for a bar of rectangular section (Inductance Calculations: Working
# Formulas and Tables, straight conductors), worked by hand with the kit's TopMetal2 at
# 3.0 um: a 20 um square strap, 2l/(w+t) = 40/23, ln = 0.55339, plus 0.50049 and
# 23/60 = 0.38333 gives 1.43721, times 0.2 * 20 = 5.749 pH; 100 um by 10 um,
# ln(200/13) = 2.73337, plus 0.50049 and 13/300 = 0.04333 gives 3.27719, times 20 = 65.54 pH.
test straps-1.1 {a 20 um square TopMetal2 strap is 5.75 pH} -body {
    Near [lindex [straps::estimate $stack TopMetal2 20 20] 0] 5.749 0.002
} -result 1

test straps-1.2 {a TopMetal2 strap 100 um long and 10 um wide is 65.5 pH and 0.11 ohm} -body {
    lassign [straps::estimate $stack TopMetal2 10 100] inductance resistance
    list [Near $inductance 65.54 0.002] [Near $resistance 0.110 0.001]
} -result {1 1}

# Metal2 at 0.49 um: 50 um by 2 um, ln(100/2.49) = 3.69289, plus 0.50049 and
# 2.49/150 = 0.0166 gives 4.20998, times 0.2 * 50 = 42.10 pH; 25 squares of 0.088 ohm.
test straps-1.3 {the metal's own thickness and sheet resistance are used} -body {
    lassign [straps::estimate $stack Metal2 2 50] inductance resistance
    list [Near $inductance 42.10 0.002] [Near $resistance 2.2 0.001]
} -result {1 1}

test straps-1.4 {four straps in parallel carry a quarter of one} -body {
    lassign [straps::estimate $stack TopMetal2 10 100] one_l one_r
    lassign [straps::estimate $stack TopMetal2 10 100 4] four_l four_r
    list [Near $four_l [expr {$one_l / 4}] 1e-9] [Near $four_r [expr {$one_r / 4}] 1e-9]
} -result {1 1}

test straps-1.5 {a longer strap has more inductance, a wider one less} -body {
    set base [lindex [straps::estimate $stack Metal5 3 40] 0]
    list [expr {[lindex [straps::estimate $stack Metal5 3 41] 0] > $base}] \
        [expr {[lindex [straps::estimate $stack Metal5 4 40] 0] < $base}]
} -result {1 1}

test straps-1.6 {the metal stack comes from the kit's ITF file} -body {
    list [dict get $stack TopMetal2] [dict get $stack TopMetal1] [dict get $stack Metal1]
} -result {{3.0 0.011} {2.0 0.018} {0.420 0.110}}

# Refusals of sizes and metals

test straps-2.1 {an unknown metal is refused} -body {
    Refusal {straps::estimate $stack Metal9 10 20}
} -result {STRAPS {unknown metal 'Metal9', expected one of TopMetal2, TopMetal1, Metal5, Metal4, Metal3, Metal2, Metal1}}

foreach {name width length} {zero 0 20 negative -3 20 word ten 20 empty 10 {} infinite 10 Inf} {
    test straps-2.2.$name "a $name size is refused" -body {
        lindex [Refusal {straps::estimate $stack TopMetal2 $width $length}] 0
    } -result STRAPS
}

test straps-2.3 {a count that is not a positive whole number is refused} -body {
    list [Refusal {straps::estimate $stack TopMetal2 10 20 0}] \
        [lindex [Refusal {straps::estimate $stack TopMetal2 10 20 1.5}] 0]
} -result {{STRAPS {count '0' is not a positive whole number}} STRAPS}

test straps-2.4 {an ITF file that lacks a metal is refused} -body {
    set text [ReadText [straps::default_itf]]
    set path [WriteText [file join $scratch no_metal3.itf] \
        [regsub -line {^CONDUCTOR Metal3 .*$} $text ""]]
    lindex [Refusal {straps::stack $path}] 1
} -match glob -result {*no conductor Metal3}

test straps-2.5 {a missing ITF file is refused} -body {
    lindex [Refusal {straps::stack /nowhere/sg13g2_typ.itf}] 0
} -result STRAPS

# Strap files

test straps-3.1 {the committed strap file reads as its records} -body {
    straps::read_records [file join $cases straps_bit45.straps]
} -result {in {TopMetal2 12 30 1} out {TopMetal2 12 30 1} gnd {TopMetal2 10 8 4}}

foreach {name text expected} {
    short {in TopMetal2 12 30}
        {*'in TopMetal2 12 30' is not 'name metal width length count'}
    long {in TopMetal2 12 30 1 2}
        {*is not 'name metal width length count'}
    metal {in Metal6 12 30 1}
        {*unknown metal 'Metal6'*}
    width {in TopMetal2 12x 30 1}
        {*width '12x' is not a positive number of um}
    twice "in TopMetal2 12 30 1\nin TopMetal2 12 30 1"
        {*:2: strap in is given twice}
    name {In-1 TopMetal2 12 30 1}
        {*strap name 'In-1' is not a lower-case word}
    empty {}
        {*holds no strap}
} {
    test straps-3.2.$name "a strap file with a garbled or missing line is refused ($name)" -body {
        set path [WriteText [file join $scratch $name.straps] "$text\n"]
        Refusal {straps::read_records $path}
    } -match glob -result [list STRAPS $expected]
}

test straps-3.3 {a missing strap file is refused} -body {
    Refusal {straps::read_records [file join $scratch nocell.straps]}
} -match glob -result {STRAPS {*nocell.straps: no strap file*}}

# Deck lines

set records [dict create \
    bit45 [straps::read_records [file join $cases straps_bit45.straps]] \
    rf_core [straps::read_records [file join $cases straps_rf_core.straps]]]

test straps-4.1 {every strap line is written with its estimate and geometry, other lines kept} -body {
    lassign [straps::update [ReadText [file join $cases straps_chain.spice]] $records $stack] text changed used
    list [lsearch -all -inline [split $text \n] xp_*] [lsearch -inline [split $text \n] xs4*] $changed $used
} -result [list [list \
    {xp_bit45_in rf_in b45_in strap ind=12.32p res=0.0275   $ TopMetal2, 12 um wide, 30 um long (make straps)} \
    {xp_bit45_gnd b45_gnd vss strap ind=0.4999p res=0.0022   $ TopMetal2, 10 um wide, 8 um long, 4 in parallel (make straps)} \
    {xp_bit45_out b45_out n4 strap ind=12.32p res=0.0275   $ TopMetal2, 12 um wide, 30 um long (make straps)} \
    {xp_rf_core_in_plus n4 core_in_plus strap ind=11.02p res=0.0292   $ TopMetal2, 10 um wide, 26.59 um long (make straps)} \
    {xp_rf_core_gnd_plus core_gnd_plus vss strap ind=7.825p res=0.425   $ Metal3, 3 um wide, 14.5 um long (make straps)}] \
    {xs4 b45_in b45_out state3 vdd vss b45_gnd bit45   $ 45 deg} \
    {xp_bit45_in xp_bit45_gnd xp_bit45_out xp_rf_core_gnd_plus} \
    {bit45,gnd bit45,in bit45,out rf_core,gnd_plus rf_core,in_plus}]

test straps-4.2 {a written deck is written again unchanged} -body {
    lassign [straps::update [ReadText [file join $cases straps_chain.spice]] $records $stack] text
    lindex [straps::update $text $records $stack] 1
} -result {}

test straps-4.3 {a strap line with no record is refused} -body {
    Refusal {straps::update "xp_bit45_shunt a b strap ind=1p res=0.01\n" $records $stack chain}
} -result {STRAPS {chain: strap xp_bit45_shunt has no record shunt in bit45's straps}}

test straps-4.4 {a strap line of a cell that was not read is refused} -body {
    Refusal {straps::update "xp_bit90_in a b strap\n" $records $stack chain}
} -result {STRAPS {strap xp_bit90_in names none of the cells bit45, rf_core}}

test straps-4.5 {a strap line that is not an instance of strap is refused} -body {
    list [lindex [Refusal {straps::update "xp_bit45_in a b coil ind=1p\n" $records $stack chain}] 1] \
        [lindex [Refusal {straps::update "xp_bit45_in a strap\n" $records $stack chain}] 1] \
        [lindex [Refusal {straps::update "xp_bit45_in a b strap m=2\n" $records $stack chain}] 1]
} -match glob -result {{chain: 'xp_bit45_in a b coil ind=1p' is not*} {chain: 'xp_bit45_in a strap' is not*} {chain: 'xp_bit45_in a b strap m=2' is not*}}

test straps-4.6 {a strap line continued on the next line is refused} -body {
    Refusal {straps::update "xp_bit45_in a b strap\n+ ind=1p\n" $records $stack chain}
} -result {STRAPS {chain: strap xp_bit45_in continues on the next line}}

test straps-4.7 {a deck with no strap line is refused} -body {
    Refusal {straps::update "* nothing\nr1 a b 1\n" $records $stack chain}
} -result {STRAPS {chain: holds no strap line}}

test straps-4.8 {a record with no line in any deck is refused} -body {
    set wider [dict set records rf_core out {TopMetal2 10 4 1}]
    lindex [Refusal {straps::run $wider [list [file join $cases straps_chain.spice] [file join $cases straps_core_bench.sp]] $stack}] 1
} -match glob -result {strap out of rf_core has no line xp_rf_core_out in *}

test straps-4.9 {a strap left out with its reason counts as used, and one without a reason is refused} -body {
    set deck "xp_bit45_in a b strap\n* xp_bit45_gnd not carried: under 0.1 deg in the chain\n"
    lassign [straps::update $deck $records $stack chain] text changed used
    list $used [lindex [split $text \n] 1] \
        [Refusal {straps::update "xp_bit45_in a b strap\n* xp_bit45_gnd not carried\n" $records $stack chain}] \
        [Refusal {straps::update "xp_bit45_in a b strap\n* xp_bit45_wide not carried: short\n" $records $stack chain}]
} -result {{bit45,gnd bit45,in} {* xp_bit45_gnd not carried: under 0.1 deg in the chain} {STRAPS {chain: strap xp_bit45_gnd is not carried but gives no reason after 'not carried:'}} {STRAPS {chain: strap xp_bit45_wide has no record wide in bit45's straps}}}

# The tool as make straps and make straps-check run it

test straps-5.1 {check mode names every stale line, fails and writes nothing} -body {
    set folder [CaseFolder check_stale]
    set before [ReadText [file join $folder straps_chain.spice]]
    lassign [RunTool $folder -check] status output
    list $status [split $output \n] [expr {[ReadText [file join $folder straps_chain.spice]] eq $before}]
} -result [list 1 [list \
    {straps: stale against the drawn geometry (make straps):} \
    {  straps_chain.spice: xp_bit45_in} \
    {  straps_chain.spice: xp_bit45_gnd} \
    {  straps_chain.spice: xp_bit45_out} \
    {  straps_chain.spice: xp_rf_core_gnd_plus} \
    {  straps_core_bench.sp: xp_rf_core_in_minus} \
    {  straps_core_bench.sp: xp_rf_core_gnd_plus} \
    {child process exited abnormally}] 1]

test straps-5.2 {the written decks pass the check, and a moved strap fails it again} -body {
    set folder [CaseFolder write]
    lassign [RunTool $folder] written_status written
    lassign [RunTool $folder -check] checked_status checked
    WriteText [file join $folder bit45.straps] "in TopMetal2 12 30 1\nout TopMetal2 12 31 1\ngnd TopMetal2 10 8 4\n"
    lassign [RunTool $folder -check] moved_status moved
    list $written_status $written $checked_status $checked $moved_status [lindex [split $moved \n] 1]
} -result {0 {straps: 6 lines written in 2 decks} 0 {straps: every strap line holds its drawn geometry's estimate} 1 {  straps_chain.spice: xp_bit45_out}}

test straps-5.3 {a missing strap file fails both modes} -body {
    set folder [CaseFolder missing]
    file delete [file join $folder bit45.straps]
    lassign [RunTool $folder] status output
    lassign [RunTool $folder -check] check_status check_output
    list $status [string match {*bit45.straps: no strap file*} $output] $check_status
} -result {1 1 1}

test straps-5.4 {the core bench's strap line written by the tool} -body {
    set folder [CaseFolder bench]
    RunTool $folder
    lsearch -all -inline [split [ReadText [file join $folder straps_core_bench.sp]] \n] xp_*
} -result {{xp_rf_core_in_minus bal_minus core_in_minus strap ind=11.02p res=0.0292   $ TopMetal2, 10 um wide, 26.59 um long (make straps)} {xp_rf_core_gnd_plus core_gnd_plus 0 strap ind=7.825p res=0.425   $ Metal3, 3 um wide, 14.5 um long (make straps)}}

cleanupTests
