#!/usr/bin/env tclsh
# Inductance and resistance of the drawn RF straps, written into the decks that carry them

namespace eval straps {
    variable metals {TopMetal2 TopMetal1 Metal5 Metal4 Metal3 Metal2 Metal1}
    variable itf_tail {ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf}
}

proc straps::refuse {message} {
    throw {STRAPS} $message
}

proc straps::ReadText {path} {
    if {[catch {open $path r} channel]} {
        refuse "$path: cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc straps::default_itf {} {
    variable itf_tail
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        refuse "PDK_ROOT is not set, so the kit's metal stack cannot be read"
    }
    file join $::env(PDK_ROOT) {*}$itf_tail
}

# Thickness (um) and sheet resistance (ohm) of every routing metal, from the kit's ITF file
proc straps::stack {{path ""}} {
    variable metals
    if {$path eq ""} {
        set path [default_itf]
    }
    set stack [dict create]
    foreach line [split [ReadText $path] \n] {
        if {![regexp {^\s*CONDUCTOR\s+(\S+)\s*\{([^\}]*)\}} $line -> metal fields]} continue
        if {$metal ni $metals} continue
        if {![regexp {THICKNESS=([0-9.eE+-]+)} $fields -> thickness]
            || ![regexp {RPSQ=([0-9.eE+-]+)} $fields -> sheet]
            || ![string is double -strict $thickness] || ![string is double -strict $sheet]} {
            refuse "$path: conductor $metal lacks a thickness or sheet resistance"
        }
        dict set stack $metal [list $thickness $sheet]
    }
    foreach metal $metals {
        if {![dict exists $stack $metal]} {
            refuse "$path: no conductor $metal"
        }
    }
    return $stack
}

proc straps::CheckSize {what value} {
    if {![string is double -strict $value] || $value <= 0.0 || $value != $value || $value > 1e6} {
        refuse "$what '$value' is not a positive number of um"
    }
}

proc straps::check {metal width length count} {
    variable metals
    if {$metal ni $metals} {
        refuse "unknown metal '$metal', expected one of [join $metals {, }]"
    }
    CheckSize width $width
    CheckSize length $length
    if {![string is integer -strict $count] || $count < 1} {
        refuse "count '$count' is not a positive whole number"
    }
}

# Partial self-inductance (pH) and resistance (ohm) of a strap, count copies in parallel
#
# Grover's formula for a straight bar of rectangular section, from "Inductance Calculations:
# Working Formulas and Tables" (straight conductors, bar of rectangular cross section):
# L = 0.002 l (ln(2l / (w + t)) + 0.50049 + (w + t) / 3l) uH with lengths in cm, which is
# 0.2 l (...) pH with lengths in um. We take the bar in free space, without the image of a
# ground plane below, because no cell draws a plane under its straps and the return runs
# through the macro's ground, which the chain holds ideal. Without the image the estimate is
# the larger one, and the crossings run takes it at half and twice.
#
# The formula is meant for bars longer than their width plus thickness. On shorter and
# wider straps it overstates, so those estimates are upper bounds.
#
# Resistance is the DC sheet resistance. At 28 GHz the skin depth in aluminium is about
# 0.5 um, so a TopMetal2 strap has about three times this, still tens of milliohm beside
# the switches' ohms. Parallel copies divide both, their mutual inductance neglected.
proc straps::estimate {stack metal width length {count 1}} {
    check $metal $width $length $count
    lassign [dict get $stack $metal] thickness sheet
    set section [expr {double($width) + $thickness}]
    set bar [expr {0.2 * $length * (log(2.0 * $length / $section) + 0.50049 + $section / (3.0 * $length))}]
    set resistance [expr {$sheet * $length / $width}]
    list [expr {$bar / $count}] [expr {$resistance / $count}]
}

# Strap records of one cell: name metal width_um length_um count, one a line
proc straps::read_records {path} {
    if {![file exists $path]} {
        refuse "$path: no strap file (it is written by the cell's layout script, make layout)"
    }
    set records {}
    set number 0
    foreach line [split [ReadText $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            refuse "$path:$number: '$line' is not 'name metal width length count'"
        }
        lassign $fields name metal width length count
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            refuse "$path:$number: strap name '$name' is not a lower-case word"
        }
        if {[dict exists $records $name]} {
            refuse "$path:$number: strap $name is given twice"
        }
        if {[catch {check $metal $width $length $count} message]} {
            refuse "$path:$number: $message"
        }
        dict set records $name [list $metal $width $length $count]
    }
    if {[dict size $records] == 0} {
        refuse "$path: holds no strap"
    }
    return $records
}

proc straps::Significant {value digits} {
    set text [format %.${digits}g $value]
    if {[string first e $text] >= 0} {
        set text [format %.6f $value]
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# Instance line of one strap as make straps writes it
proc straps::line {instance nodes stack record} {
    lassign $record metal width length count
    lassign [estimate $stack $metal $width $length $count] inductance resistance
    set comment "$metal, [Significant $width 6] um wide, [Significant $length 6] um long"
    if {$count > 1} {
        append comment ", $count in parallel"
    }
    format "%s %s strap ind=%sp res=%s   \$ %s (make straps)" $instance [join $nodes] \
        [Significant $inductance 4] [Significant $resistance 3] $comment
}

# Cell and strap named by an instance xp_CELL_NAME
proc straps::owner {instance cells} {
    set best ""
    foreach cell $cells {
        if {[string match -nocase xp_${cell}_?* $instance] && [string length $cell] > [string length $best]} {
            set best $cell
        }
    }
    if {$best eq ""} {
        refuse "strap $instance names none of the cells [join $cells {, }]"
    }
    list $best [string tolower [string range $instance [expr {[string length $best] + 4}] end]]
}

# One deck with every strap line rewritten. records is a dict cell -> name -> record.
# Returns the new text, the instances whose lines changed and the cell,name pairs used.
# A strap that moves no figure can stand as a comment, "* xp_CELL_NAME not carried: why".
proc straps::update {text records stack {deck deck}} {
    set lines [split $text \n]
    set changed {}
    set used {}
    set count 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set raw [lindex $lines $index]
        if {[regexp -nocase {^\*\s*(xp_\S+)\s+not carried\M(.*)$} $raw -> instance reason]} {
            if {![regexp {^:\s*\S} $reason]} {
                refuse "$deck: strap $instance is not carried but gives no reason after 'not carried:'"
            }
            lassign [owner $instance [dict keys $records]] cell name
            if {![dict exists $records $cell $name]} {
                refuse "$deck: strap $instance has no record $name in $cell's straps"
            }
            lappend used $cell,$name
            continue
        }
        if {![regexp -nocase {^(xp_\S+)(.*)$} $raw -> instance rest]} continue
        incr count
        if {[string index [string trimleft [lindex $lines [expr {$index + 1}]]] 0] eq "+"} {
            refuse "$deck: strap $instance continues on the next line"
        }
        lassign [owner $instance [dict keys $records]] cell name
        if {![dict exists $records $cell $name]} {
            refuse "$deck: strap $instance has no record $name in $cell's straps"
        }
        set body [string trim [regsub {\s\$.*$} $rest ""]]
        set tokens [regexp -all -inline {\S+} $body]
        if {[llength $tokens] < 3 || [string tolower [lindex $tokens 2]] ne "strap"
            || [llength [lsearch -all -inline -not -regexp [lrange $tokens 3 end] {^(ind|res)=\S+$}]] > 0} {
            refuse "$deck: '$raw' is not 'xp_CELL_NAME a b strap ind=... res=...'"
        }
        set new [line $instance [lrange $tokens 0 1] $stack [dict get $records $cell $name]]
        if {$new ne $raw} {
            lset lines $index $new
            lappend changed $instance
        }
        lappend used $cell,$name
    }
    if {$count == 0} {
        refuse "$deck: holds no strap line"
    }
    list [join $lines \n] $changed [lsort -unique $used]
}

# Every deck rewritten or, in check mode, compared. Returns {path new_text} pairs to write
# and the stale lines, each "deck: instance".
proc straps::run {records decks stack} {
    set writes {}
    set stale {}
    set used {}
    foreach deck $decks {
        set text [ReadText $deck]
        lassign [update $text $records $stack $deck] new changed deck_used
        lappend used {*}$deck_used
        if {[llength $changed] > 0} {
            lappend writes $deck $new
        }
        foreach instance $changed {
            lappend stale "$deck: $instance"
        }
    }
    dict for {cell names} $records {
        foreach name [dict keys $names] {
            if {"$cell,$name" ni $used} {
                refuse "strap $name of $cell has no line xp_${cell}_$name in [join $decks {, }]"
            }
        }
    }
    list $writes $stale
}

proc straps::main {arguments} {
    set check 0
    set folder build/layout
    set cells {}
    set itf ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -check { set check 1 }
            -straps { set arguments [lassign $arguments folder] }
            -cells { set arguments [lassign $arguments cells] }
            -itf { set arguments [lassign $arguments itf] }
            default { refuse "unknown option $option" }
        }
    }
    if {[llength $cells] == 0 || [llength $arguments] == 0} {
        refuse "usage: straps.tcl ?-check? ?-straps FOLDER? ?-itf FILE? -cells CELLS DECK..."
    }
    set stack [stack $itf]
    set records [dict create]
    foreach cell $cells {
        dict set records $cell [read_records [file join $folder $cell.straps]]
    }
    lassign [run $records $arguments $stack] writes stale
    if {$check} {
        if {[llength $stale] > 0} {
            puts stderr "straps: stale against the drawn geometry (make straps):"
            foreach entry $stale {
                puts stderr "  $entry"
            }
            return 1
        }
        puts "straps: every strap line holds its drawn geometry's estimate"
        return 0
    }
    foreach {path text} $writes {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    puts "straps: [llength $stale] lines written in [expr {[llength $writes] / 2}] decks"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {straps::main $::argv} status]} {
        puts stderr "straps: $status"
        exit 1
    }
    exit $status
}
