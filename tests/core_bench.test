# The core's own trim-range bench holds the 180-degree stage exactly as the chain does

package require tcltest 2.5
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Instance lines by name, comments dropped and vss written as ground
proc StageLines {path names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim [regsub {\s\$.*$} $raw ""]]
        set tokens [regexp -all -inline {\S+} $line]
        set name [lindex $tokens 0]
        if {$name in $names} {
            dict set lines $name [lmap token $tokens {expr {$token eq "vss" ? "0" : $token}}]
        }
    }
    return $lines
}

set stage {xrin xbal xp_rf_core_in_plus xp_rf_core_in_minus xcore xp_rf_core_gnd_plus xp_rf_core_gnd_minus xp_rf_core_gnd_bank xlcom}

test core_bench-1.1 {every stage instance is in both files} -body {
    list [lsort [dict keys [StageLines [file join $root design/phase_shifter.spice] $stage]]] \
        [lsort [dict keys [StageLines [file join $root benches/core_trim_range.sp] $stage]]]
} -result [list [lsort $stage] [lsort $stage]]

foreach name $stage {
    test core_bench-2.$name "$name is written alike in the chain and the core bench" -body {
        expr {[dict get [StageLines [file join $root design/phase_shifter.spice] $stage] $name] eq
              [dict get [StageLines [file join $root benches/core_trim_range.sp] $stage] $name]}
    } -result 1
}

cleanupTests
