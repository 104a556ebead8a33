#!/usr/bin/env tclsh
# Datasheet curves: tables for doc/plots.gp from the named runs
# Usage: tclsh doc/plot_data.tcl TRIM_RUNS TRIM_MAP_RUNS SETTLING_RUNS OUT_DIR

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] trim]
package require phasetrim
set code_count $phasetrim::code_count

set corners {typical slow fast cold_high_supply hot_low_supply}
set settling_corners {slow hot_low_supply}
set band_ghz {26 27 28 29 30}

proc fail {message} {
    puts stderr "plot_data: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "$path is missing" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc number {text what} {
    if {![string is double -strict $text]} { fail "$what: '$text' is not a number" }
    return $text
}

# CSV rows after the header, the header checked
proc csv_rows {path header} {
    set lines [split [string trim [read_text $path]] "\n"]
    if {[string trim [lindex $lines 0]] ne $header} {
        fail "$path does not start with '$header'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength [split $header ,]]} {
            fail "$path has a line of [llength $fields] fields: '$line'"
        }
        lappend rows $fields
    }
    return $rows
}

# "name = value" lines that a bench printed
proc printed {path} {
    set figures [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^([a-z_0-9]+) = (\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name path} {
    if {![dict exists $figures $name]} { fail "$path printed no $name" }
    number [dict get $figures $name] "$name in $path"
}

if {[llength $argv] != 4} {
    fail "usage: plot_data.tcl TRIM_RUNS TRIM_MAP_RUNS SETTLING_RUNS OUT_DIR"
}
lassign $argv trim_runs map_runs settling_runs out
file mkdir $out

# error and loss of every state after trim, one column a corner
set error_table "# state [join $corners { }]\n"
set loss_table "# state [join $corners { }]\n"
foreach corner $corners {
    set path [file join $trim_runs spec/trim/$corner/trim_table.csv]
    set rows [csv_rows $path state,code,phase_error_deg,loss_db]
    if {[llength $rows] != 64} { fail "$path has [llength $rows] states, not 64" }
    set state 0
    foreach row $rows {
        lassign $row row_state code error loss
        if {$row_state != $state} { fail "$path lists state $row_state in place of $state" }
        lappend errors($state) [number $error "$path state $state"]
        lappend losses($state) [number $loss "$path state $state"]
        incr state
    }
}
for {set state 0} {$state < 64} {incr state} {
    append error_table "$state [join $errors($state) { }]\n"
    append loss_table "$state [join $losses($state) { }]\n"
}
write_text [file join $out state_error.dat] $error_table
write_text [file join $out state_loss.dat] $loss_table

# RMS phase error over the band, one row a frequency and a column a corner
# suffix "" reads the figures with the 28 GHz codes, "_channel" those with each channel's own.
proc band_table {suffix} {
    set table "# ghz [join $::corners { }]\n"
    foreach corner $::corners {
        set path [file join $::trim_runs spec/trim/$corner/command.log]
        set figures [printed $path]
        foreach ghz $::band_ghz {
            set name [expr {$ghz == 28 ? "rms_phase_error_deg" : "rms_phase_error_${ghz}ghz${suffix}_deg"}]
            lappend band($ghz) [figure $figures $name $path]
        }
    }
    foreach ghz $::band_ghz {
        append table "$ghz [join $band($ghz) { }]\n"
    }
    return $table
}
write_text [file join $out band_rms.dat] [band_table ""]
write_text [file join $out band_channel_rms.dat] [band_table _channel]

# phase of the 180-degree stage against its code, relative to code 0, at each corner
set trim_table "# code [join [lmap corner $corners {string cat $corner _select0 " " $corner _select1}] { }]\n"
foreach corner $corners {
    set path [file join $map_runs spec/trim_map/$corner/stage180_phase.csv]
    set rows [csv_rows $path select,code,trim_point_phase_deg,corner_phase_deg]
    if {[llength $rows] != 2 * $code_count} {
        fail "$path has [llength $rows] rows, not [expr {2 * $code_count}]"
    }
    foreach row $rows {
        lassign $row select code trim_point phase
        set stage_phase($select,$code) [number $phase "$path select $select code $code"]
    }
    for {set code 0} {$code < $code_count} {incr code} {
        foreach select {0 1} {
            if {![info exists stage_phase($select,$code)]} { fail "$path lacks select $select code $code" }
            set relative [expr {$stage_phase($select,$code) - $stage_phase($select,0)}]
            set relative [expr {$relative - 360.0 * round($relative / 360.0)}]
            lappend trim_rows($code) [format %.4f $relative]
        }
    }
    array unset stage_phase
}
for {set code 0} {$code < $code_count} {incr code} {
    append trim_table "$code [join $trim_rows($code) { }]\n"
}
write_text [file join $out trim_phase.dat] $trim_table

# settling after a state5 change, one block a corner and direction
set settling_table ""
foreach corner $settling_corners {
    set path [file join $settling_runs spec/settling/$corner/settling.csv]
    set rows [csv_rows $path time_ns,direction,phase_deg,error_deg]
    foreach direction {rise fall} {
        append settling_table "# $corner $direction\n"
        set count 0
        foreach row $rows {
            lassign $row time row_direction phase error
            if {$row_direction ne $direction} continue
            append settling_table "[number $time "$path time"] [number $error "$path error"]\n"
            incr count
        }
        if {$count < 2} { fail "$path has $count instants for $direction" }
        append settling_table "\n\n"
    }
}
write_text [file join $out settling.dat] $settling_table
puts "plot tables: $out"
