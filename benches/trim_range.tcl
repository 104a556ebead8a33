#!/usr/bin/env tclsh
# Runs benches/trim_range.sp on the netlist given by sign-off, with the core's inner nets named as in it

set root [pwd]
lappend auto_path [file join $root trim]
lappend auto_path [file join $root model]
lappend auto_path [file join $root sim]
package require phasetrim
package require phasesim

set listed_cells {bit5p6 bit11p2 bit22p5 bit45 bit90 marchand_balun rf_core}
set inner_paths {xbias.tap xspdt.isl_plus_a xspdt.isl_plus_b xspdt.isl_minus_a xspdt.isl_minus_b}

proc fail {message} {
    puts stderr "trim_range: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}
set netlist_path [phasesim::bench::netlist trim_range $env(SIGNOFF_DIR)]
set netlist [read_file $netlist_path]

# inner net names
set names {}
foreach path $inner_paths {
    if {[catch {phasesim::inner_net $netlist rf_core $path} name]} {
        fail $name
    }
    lappend names $path $name
}

# deck with sign-off's models and cells in place of the listed ones
set lines {}
set replaced 0
foreach line [split [read_file [file join $root benches/trim_range.sp]] "\n"] {
    if {[regexp {^\.include\s+design/(\S+)\.spice\s*$} $line -> cell]} {
        if {$cell in $listed_cells} {
            incr replaced
            if {$replaced == 1} {
                lappend lines ".include $env(SIGNOFF_HEADER)" ".include $netlist_path"
            }
            continue
        }
        set line ".include [file join $root design $cell.spice]"
    }
    lappend lines [string map $names $line]
}
if {$replaced != [llength $listed_cells]} {
    fail "benches/trim_range.sp includes $replaced of the [llength $listed_cells] listed cells"
}
set deck [join $lines "\n"]
if {[regexp {xcore\.x[a-z]+\.} $deck match] && [dict get $names xbias.tap] ne "xbias.tap"} {
    fail "the deck still walks into the flat core ($match)"
}
set deck_path [file join $env(SIGNOFF_DIR) trim_range.sp]
set channel [open $deck_path w]
puts $channel $deck
close $channel

# run and figures
set log_path [file join $env(SIGNOFF_DIR) trim_range.log]
set error_path [file join $env(SIGNOFF_DIR) trim_range.err]
if {[catch {exec ngspice -b $deck_path > $log_path 2> $error_path} message]} {
    fail "ngspice failed: $message (see $log_path)"
}
set text "[read_file $log_path]\n[read_file $error_path]"
foreach pattern {{(?i)\merror\M} {(?i)timestep too small} {(?i)singular matrix}} {
    if {[regexp -line $pattern $text match]} {
        fail "ngspice reported '[string trim $match]' (see $log_path)"
    }
}
set figures 0
foreach line [split [read_file $log_path] "\n"] {
    if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$} $line -> name value]} {
        puts "$name = $value"
        incr figures
    }
}
if {$figures == 0} {
    fail "ngspice printed no figures (see $log_path)"
}
