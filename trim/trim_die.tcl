#!/usr/bin/env tclsh
# Code table of one die from its measured Touchstone files
# Usage: tclsh trim/trim_die.tcl stages|chain FOLDER CODES.csv ?FREQUENCY_HZ?

lappend auto_path [file dirname [file normalize [info script]]]
package require phasetrim

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: trim_die.tcl stages|chain FOLDER CODES.csv ?FREQUENCY_HZ?"
    exit 2
}
lassign $argv kind dir codes_path freq
if {$freq eq ""} {
    set freq 28e9
}

try {
    set result [phasetrim::production::trim $kind $dir $freq]
    phasetrim::write_codes $codes_path [dict get $result codes]
} trap PHASETRIM message {
    puts stderr "trim_die: $message"
    exit 1
}

foreach name {rms_phase_error_deg insertion_loss_worst_db rms_amplitude_error_db s11_worst_db} {
    puts [format "%s = %.4f" $name [dict get $result $name]]
}
puts "rail_codes = [dict get $result rail_codes]"
puts "codes: $codes_path"
