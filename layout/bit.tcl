# Drawn phase bit: the sizes come from the cell's own file in design/, so the layout and
# the schematic that LVS compares it with hold them once.
# Run from the project's root with BIT_CELL set (make layout); writes build/layout/CELL.gds,
# Magic's database under build/layout/CELL/ and the RF straps to build/layout/CELL.straps.

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]

proc fail {message} {
    puts stderr "bit: $message"
    exit 1
}

# Kind of stage and sizes in um, from the one instance line of the thin subcircuit
proc cell_sizes {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set inside 0
    set found {}
    foreach raw [split $text "\n"] {
        set line [string trim [regsub {\s\$.*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        lappend found $line
    }
    if {[llength $found] != 1} {
        fail "$path: expected one stage instance in $cell, found [llength $found]"
    }
    set sizes [dict create]
    set kind ""
    foreach token [lindex $found 0] {
        if {[regexp {^([a-z]+)=([-+0-9.eE]+)u$} $token -> name value]} {
            dict set sizes $name $value
        } elseif {[string first = $token] < 0} {
            set kind $token
        } else {
            fail "$path: size '$token' is not in um"
        }
    }
    list $kind $sizes
}

if {![info exists env(BIT_CELL)] || $env(BIT_CELL) eq ""} {
    fail "BIT_CELL is not set"
}
set cell $env(BIT_CELL)
set build_dir [file join $root build layout]
set cell_dir [file join $build_dir $cell]

if {[catch {
    lassign [cell_sizes [file join $root design $cell.spice] $cell] kind sizes
    switch -- $kind {
        line_stage { set script line_bit }
        filter_stage { set script filter_bit }
        default { fail "$cell is a $kind, which has no layout script" }
    }
    source [file join $layout_dir $script.tcl]

    file mkdir $cell_dir
    foreach old [glob -nocomplain -directory $cell_dir *.mag] {
        file delete $old
    }
    cd $cell_dir
    drc off
    set straps [${script}::draw $cell $sizes]
    load $cell
    writeall force
    gds write [file join $build_dir $cell.gds]

    # RF straps as drawn, for the inductance estimates: name metal width length (um)
    set channel [open [file join $build_dir $cell.straps] w]
    foreach strap $straps {
        puts $channel $strap
    }
    close $channel
} message]} {
    puts stderr "bit: $cell: $message"
    exit 1
}
quit -noprompt
