# Committed Touchstone cases

package require tcltest 2.5
namespace import -force ::tcltest::*
set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project trim]
package require phasetrim

set cases [file join $project tests cases]
set line [file join $cases line_45deg.s2p]
set folder [makeDirectory committed_cases]
set freqs {28e9}

proc ReadText {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

test cases-1.1 {the 45-degree line reads back at -45 degrees and unit gain} -body {
    set s [lindex [phasetrim::touchstone::read $line $freqs] 0]
    lassign [lindex $s 1] re im
    list [format %.9f [phasetrim::s21_phase_deg $s]] [format %.9f [expr {hypot($re, $im)}]]
} -result {-45.000000000 1.000000000}

test cases-1.2 {two lines in cascade give -90 degrees} -body {
    set s [lindex [phasetrim::touchstone::read $line $freqs] 0]
    format %.9f [phasetrim::s21_phase_deg [phasetrim::cascade [list $s $s]]]
} -result {-90.000000000}

test cases-1.3 {eight lines in cascade wrap to 0 degrees} -body {
    set s [lindex [phasetrim::touchstone::read $line $freqs] 0]
    set chain [lrepeat 8 $s]
    expr {abs([phasetrim::s21_phase_deg [phasetrim::cascade $chain]]) < 1e-9}
} -result 1

test cases-2.1 {every cut of the committed file is refused} -body {
    set text [ReadText $line]
    set cut [file join $folder cut.s2p]
    set accepted {}
    for {set offset 0} {$offset < [string length $text]} {incr offset} {
        set channel [open $cut w]
        fconfigure $channel -translation binary
        puts -nonewline $channel [string range $text 0 [expr {$offset - 1}]]
        close $channel
        if {![catch {phasetrim::touchstone::read $cut $freqs} message options]} {
            lappend accepted $offset
        } elseif {[lrange [dict get $options -errorcode] 0 1] ne {PHASETRIM TOUCHSTONE}} {
            lappend accepted "$offset: $message"
        }
    }
    return $accepted
} -result {}

test cases-2.2 {the copy with |S21| above 1 is refused} -body {
    catch {phasetrim::touchstone::read [file join $cases line_45deg_gain.s2p] $freqs} message
    string match {*|S21|*above 1*} $message
} -result 1

removeDirectory committed_cases
cleanupTests
