# The trim package stands alone: no file of trim/ loads the simulation or model packages

package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

test split-1.1 {phasetrim loads in an interpreter that finds only trim/} -body {
    set child [interp create]
    $child eval [list set auto_path [list [file join $root trim] {*}[lsearch -all -inline -not -glob $auto_path $root*]]]
    $child eval {package require phasetrim}
    set loaded [lsort [lmap name [$child eval {package names}] {
        if {$name ni {phasesim phasemodel}} continue
        if {[catch {$child eval [list package present $name]}]} continue
        set name
    }]]
    set namespaces [$child eval {lsort [namespace children ::]}]
    interp delete $child
    list $loaded [expr {"::phasesim" in $namespaces}] [expr {"::phasemodel" in $namespaces}]
} -result {{} 0 0}

test split-1.2 {no file of trim/ names the simulation or model package or their folders} -body {
    set found {}
    foreach path [lsort [glob -directory [file join $root trim] *.tcl]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[regexp {phasesim|phasemodel|\msim/|\mmodel/} $text match]} {
            lappend found "[file tail $path]: $match"
        }
    }
    set found
} -result {}

cleanupTests
