#!/usr/bin/env tclsh
# Writes a size file of the sizing search into the chain's coils and the bits' cells

set root [pwd]
lappend auto_path [file join $root trim]
lappend auto_path [file join $root model]
lappend auto_path [file join $root sim]
package require phasetrim
package require phasesim

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/apply_sizes.tcl SIZE_FILE"
    exit 2
}
set design [file join $root design]
set chain_path [file join $design phase_shifter.spice]

try {
    set size_path [lindex $argv 0]
    phasesim::sizing::use_names [phasesim::sizing::names_of_file $size_path]
    set sizes [phasesim::sizing::read_sizes $size_path]
    set chain [phasesim::ngspice::read_text $chain_path]
    set cells [phasesim::sizing::cell_files $design $chain]
    lassign [phasesim::sizing::design_with_sizes $chain $cells $sizes] chain cells
    phasesim::ngspice::write_text $chain_path $chain
    dict for {cell text} $cells {
        phasesim::ngspice::write_text [file join $design $cell.spice] $text
    }
    puts "apply_sizes: [dict size $sizes] sizes of $size_path written into design/"
} trap PHASETRIM message {
    puts stderr "apply_sizes: $message"
    exit 1
}
