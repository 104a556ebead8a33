#!/usr/bin/env tclsh
# Code table of one die from its measured Touchstone files
# Usage: tclsh trim/trim_die.tcl stages|chain FOLDER CODES.csv ?FREQUENCY_HZ|channels?
# With channels, a table is picked at every channel from 26 to 30 GHz in 0.5 GHz steps
# and written as one CSV with a column a channel.

lappend auto_path [file dirname [file normalize [info script]]]
package require phasetrim

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: trim_die.tcl stages|chain FOLDER CODES.csv ?FREQUENCY_HZ|channels?"
    exit 2
}
lassign $argv kind dir codes_path freq
if {$freq eq ""} {
    set freq 28e9
}

if {$freq eq "channels"} {
    set channels {26e9 26.5e9 27e9 27.5e9 28e9 28.5e9 29e9 29.5e9 30e9}
    try {
        set result [phasetrim::production::trim_channels $kind $dir $channels]
        phasetrim::write_channel_codes $codes_path $channels \
            [dict map {channel figures} $result {dict get $figures codes}]
    } trap PHASETRIM message {
        puts stderr "trim_die: $message"
        exit 1
    }
    dict for {channel figures} $result {
        puts [format "rms_phase_error_%.1fghz_deg = %.4f" [expr {$channel / 1e9}] \
            [dict get $figures rms_phase_error_deg]]
    }
    puts "codes: $codes_path"
    exit 0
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
