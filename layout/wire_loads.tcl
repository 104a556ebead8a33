#!/usr/bin/env tclsh
# Wire loads of a drawn cell, taken from its extraction onto its schematic's nets
#
#     tclsh layout/wire_loads.tcl ?-check? -extracted DIR -out DIR CELL ...
#
# For each CELL, design/CELL.spice is the schematic that LVS compares with the layout, and
# DIR/CELL.spice its flat extraction (Magic, capacitance only, fingers merged). The script
# finds the schematic net of every extracted net, lumps the extraction's capacitors by pair
# of schematic nets, and writes OUT/CELL.spice: the cell's schematic as it stands, with each
# lumped load as one of the kit's cparasitic elements. An inner net is named through its
# instances (xstage.shunt_in is the net shunt_in inside xstage), as ngspice names it.
# The file is the cell's schematic view for simulation: LVS keeps the schematic without the
# loads, which can't be drawn, and a simulation of the extraction never reads this file, so
# no load is counted twice. With -check nothing is written, and the script fails where a
# file differs from what it would write.

set wire_loads_dir [file dirname [file normalize [info script]]]
source [file join $wire_loads_dir merge_fingers.tcl]

namespace eval wire_loads {
    # Kit devices of the drawn cells, each with its terminals in groups that may be swapped:
    # a transistor's drain and source, a resistor's two ends; a MIM's plates keep their order.
    variable terminals {
        sg13_lv_nmos {{0 2} 1 3}
        sg13_lv_pmos {{0 2} 1 3}
        rhigh {{0 1} 2}
        rppd {{0 1} 2}
        rsil {{0 1} 2}
        cap_cmim {0 1}
    }
    # Loads below this are left out and counted in the file's note
    variable least 0.05e-15
}

proc wire_loads::refuse {message} {
    throw {WIRE_LOADS} $message
}

proc wire_loads::ReadText {path} {
    if {[catch {open $path r} channel]} {
        refuse "$path: cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Subcircuits of a schematic file and of the files it includes: name -> {ports elements}
proc wire_loads::read_schematic {path {subcircuits {}}} {
    lassign [merge_fingers::read_netlist $path] found
    if {[dict exists $found ""]} {
        refuse "$path: elements outside a subcircuit"
    }
    dict for {name subcircuit} $found {
        foreach element [lindex $subcircuit 1] {
            if {[dict get $element kind] ne "X"} {
                refuse "$path: [dict get $element name] in $name is not a kit device or a subcircuit,\
                    so it can't be drawn"
            }
        }
    }
    set subcircuits [dict merge $subcircuits $found]
    foreach line [merge_fingers::logical_lines [ReadText $path]] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line - include]} {
            set include [file join [file dirname $path] [string trim $include {"'}]]
            set subcircuits [read_schematic $include $subcircuits]
        }
    }
    return $subcircuits
}

# The kit devices of a cell as drawn from its schematic, each {name model nodes}, with every
# inner net named by its path of instances, dot-separated as ngspice names them
proc wire_loads::flat_devices {subcircuits cell {path ""} {node_map {}}} {
    variable terminals
    if {![dict exists $subcircuits $cell]} {
        refuse "subcircuit $cell is not defined"
    }
    lassign [dict get $subcircuits $cell] ports elements
    if {$path eq ""} {
        foreach port $ports {
            dict set node_map $port $port
        }
    }
    set devices {}
    foreach element $elements {
        set nodes {}
        foreach node [dict get $element nodes] {
            if {[dict exists $node_map $node]} {
                lappend nodes [dict get $node_map $node]
            } else {
                lappend nodes $path$node
            }
        }
        set model [dict get $element model]
        set name [dict get $element name]
        if {[dict exists $terminals $model]} {
            lappend devices [list $path$name $model $nodes]
        } elseif {[dict exists $subcircuits $model]} {
            set inner_ports [lindex [dict get $subcircuits $model] 0]
            if {[llength $inner_ports] != [llength $nodes]} {
                refuse "$path$name: [llength $nodes] nodes for the [llength $inner_ports] ports of $model"
            }
            set inner_map {}
            foreach port $inner_ports node $nodes {
                dict set inner_map $port $node
            }
            lappend devices {*}[flat_devices $subcircuits $model $path$name. $inner_map]
        } else {
            refuse "$path$name: $model is neither a kit device of the drawn cells nor a subcircuit"
        }
    }
    return $devices
}

# The extraction: its ports, devices {name model nodes} and capacitors {a b farads}
proc wire_loads::read_extraction {path cell} {
    variable terminals
    lassign [merge_fingers::read_netlist $path] subcircuits last
    if {![dict exists $subcircuits $cell]} {
        refuse "$path: no subcircuit $cell"
    }
    lassign [dict get $subcircuits $cell] ports elements
    set devices {}
    set capacitors {}
    foreach element $elements {
        set name [dict get $element name]
        switch -- [dict get $element kind] {
            X {
                set model [dict get $element model]
                if {![dict exists $terminals $model]} {
                    refuse "$path: $name is a $model, not a kit device of the drawn cells"
                }
                lappend devices [list $name $model [dict get $element nodes]]
            }
            C {
                set rest [dict get $element rest]
                if {[llength $rest] != 1} {
                    refuse "$path: capacitor $name has no single value"
                }
                lappend capacitors [list {*}[dict get $element nodes] [merge_fingers::number [lindex $rest 0]]]
            }
            default {
                refuse "$path: $name is not a device or a capacitor"
            }
        }
    }
    list $ports $devices $capacitors
}

# Every way of laying a device's nodes on another's: lists of node positions, by its
# groups of terminals that may be swapped
proc wire_loads::orders {model} {
    variable terminals
    set orders {{}}
    foreach group [dict get $terminals $model] {
        set next {}
        foreach order $orders {
            if {[llength $group] == 2} {
                lassign $group a b
                lappend next [list {*}$order $a $b] [list {*}$order $b $a]
            } else {
                lappend next [list {*}$order $group]
            }
        }
        set orders $next
    }
    return $orders
}

# The orders in which an extracted device's nodes agree with a schematic device's under the
# net map so far: a node already mapped must map to the schematic's node, and a node not yet
# mapped must meet a schematic node that no extracted net has taken
proc wire_loads::agreeing {model extracted schematic map taken} {
    variable terminals
    set positions {}
    foreach group [dict get $terminals $model] {
        lappend positions {*}$group
    }
    set found {}
    foreach order [orders $model] {
        set pairs {}
        set fits 1
        foreach position $positions target $order {
            set node [lindex $extracted $target]
            set wanted [lindex $schematic $position]
            if {[dict exists $pairs $node] && [dict get $pairs $node] ne $wanted} {
                set fits 0
                break
            }
            dict set pairs $node $wanted
            if {[dict exists $map $node]} {
                if {[dict get $map $node] ne $wanted} {
                    set fits 0
                    break
                }
            } elseif {[dict exists $taken $wanted]} {
                set fits 0
                break
            }
        }
        if {$fits && $pairs ni $found} {
            lappend found $pairs
        }
    }
    return $found
}

# One device for each set of devices of one model on the same nodes; a dummy with every
# terminal on one net is left out
proc wire_loads::Parallel {devices} {
    set seen {}
    set kept {}
    foreach device $devices {
        if {[llength [lsort -unique [lindex $device 2]]] == 1} {
            continue
        }
        set key [lrange $device 1 2]
        if {![dict exists $seen $key]} {
            dict set seen $key 1
            lappend kept $device
        }
    }
    return $kept
}

# Net map from the extraction to the schematic. Ports and nets that the extraction names
# after the schematic (xspdt_isl_plus_a for xspdt.isl_plus_a) start it; a device that only
# one device of the other side agrees with, in one way only, is then paired and its nets
# join the map, until no pair is left to make.
proc wire_loads::net_map {ports schematic extracted} {
    set map {}
    set taken {}
    foreach port $ports {
        dict set map $port $port
        dict set taken $port $port
    }
    set by_name {}
    foreach device $schematic {
        foreach node [lindex $device 2] {
            dict lappend by_name [string map {. _} $node] $node
        }
    }
    foreach device $extracted {
        foreach node [lindex $device 2] {
            if {[dict exists $map $node] || ![dict exists $by_name $node]} {
                continue
            }
            set names [lsort -unique [dict get $by_name $node]]
            if {[llength $names] == 1 && ![dict exists $taken [lindex $names 0]]} {
                dict set map $node [lindex $names 0]
                dict set taken [lindex $names 0] $node
            }
        }
    }

    # devices in parallel, such as a MIM drawn as m units, pair as one
    set open_schematic [Parallel $schematic]
    set open_extracted [Parallel $extracted]
    while 1 {
        set paired 0
        set still {}
        foreach device $open_schematic {
            lassign $device - model nodes
            set fits {}
            foreach candidate $open_extracted {
                if {[lindex $candidate 1] ne $model} {
                    continue
                }
                set ways [agreeing $model [lindex $candidate 2] $nodes $map $taken]
                if {[llength $ways] > 0} {
                    lappend fits [list $candidate $ways]
                }
            }
            if {[llength $fits] != 1 || [llength [lindex $fits 0 1]] != 1} {
                lappend still $device
                continue
            }
            lassign [lindex $fits 0] candidate ways
            # the pair must be as unique seen from the extracted device
            set rivals 0
            foreach other $open_schematic {
                if {$other ne $device && [lindex $other 1] eq $model
                        && [llength [agreeing $model [lindex $candidate 2] [lindex $other 2] $map $taken]] > 0} {
                    incr rivals
                }
            }
            if {$rivals > 0} {
                lappend still $device
                continue
            }
            dict for {node wanted} [lindex $ways 0] {
                dict set map $node $wanted
                dict set taken $wanted $node
            }
            set index [lsearch -exact $open_extracted $candidate]
            set open_extracted [lreplace $open_extracted $index $index]
            set paired 1
        }
        set open_schematic $still
        if {!$paired} {
            break
        }
    }
    list $map $open_schematic $open_extracted
}

# Loads of the extraction lumped by pair of schematic nets:
# {pairs {{a b farads} ...} small farads unnamed farads unnamed_nets n}
proc wire_loads::lumped {map capacitors} {
    variable least
    set sums {}
    set unnamed 0.0
    set unnamed_nets {}
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set missing 0
        foreach node [list $a $b] {
            if {![dict exists $map $node]} {
                dict set unnamed_nets $node 1
                set missing 1
            }
        }
        if {$missing} {
            set unnamed [expr {$unnamed + $value}]
            continue
        }
        set pair [lsort [list [dict get $map $a] [dict get $map $b]]]
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            continue
        }
        if {[dict exists $sums $pair]} {
            set value [expr {[dict get $sums $pair] + $value}]
        }
        dict set sums $pair $value
    }
    # Magic lists its capacitors in no fixed order, so the loads are sorted by their value as
    # written and then by their nets, which gives the same file from every extraction
    set pairs {}
    set small 0.0
    foreach pair [lsort [dict keys $sums]] {
        set value [dict get $sums $pair]
        if {$value < $least} {
            set small [expr {$small + $value}]
        } else {
            lappend pairs [list {*}$pair $value [femto $value]]
        }
    }
    set pairs [lsort -real -decreasing -index 3 $pairs]
    dict create pairs $pairs small $small unnamed $unnamed unnamed_nets [dict size $unnamed_nets]
}

# The schematic's own lines from .subckt CELL to its .ends, and its .include lines
proc wire_loads::schematic_text {path cell} {
    set includes {}
    set body {}
    set inside 0
    foreach line [split [string map {\r ""} [ReadText $path]] \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".include" && !$inside} {
            lappend includes [string trim [lindex $words 1] {"'}]
        } elseif {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            lappend body $line
        } elseif {$inside && $keyword eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {[llength $body] == 0} {
        refuse "$path: no subcircuit $cell"
    }
    list $includes $body
}

# Path of folder to seen from folder from, both under the project's root
proc wire_loads::Relative {from to} {
    set from [file split [file normalize $from]]
    set to [file split [file normalize $to]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to]
            && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    lappend parts {*}[lrange $to $common end]
    if {[llength $parts] == 0} {
        return .
    }
    file join {*}$parts
}

proc wire_loads::femto {farads} {
    format %.4g [expr {$farads * 1e15}]
}

# The text of OUT/CELL.spice
proc wire_loads::view {cell schematic_path extraction_path out_dir} {
    set subcircuits [read_schematic $schematic_path]
    set schematic [flat_devices $subcircuits $cell]
    lassign [read_extraction $extraction_path $cell] ports extracted capacitors
    lassign [net_map $ports $schematic $extracted] map open_schematic open_extracted
    if {[llength $open_schematic] > 0 || [llength $open_extracted] > 0} {
        set names {}
        foreach device [list {*}$open_schematic {*}$open_extracted] {
            lappend names [lindex $device 0]
        }
        refuse "$cell: [llength $open_schematic] devices of the schematic and [llength $open_extracted]\
            of the extraction could not be paired, so their nets can't be named ([join [lrange $names 0 7] {, }])"
    }
    set loads [lumped $map $capacitors]
    if {[dict get $loads unnamed_nets] > 0} {
        refuse "$cell: [dict get $loads unnamed_nets] extracted nets carry capacitance but touch no device"
    }
    lassign [schematic_text $schematic_path $cell] includes body

    set total 0.0
    foreach pair [dict get $loads pairs] {
        set total [expr {$total + [lindex $pair 2]}]
    }
    set relative [Relative $out_dir [file dirname $schematic_path]]
    set lines [list \
        "* $cell from its schematic, with the wire loads of its drawing" \
        "* Generated by make wires (layout/wire_loads.tcl) from $schematic_path and the cell's" \
        "* extraction, $extraction_path (Magic, capacitance only); do not edit." \
        "* [llength $capacitors] capacitors lumped into [llength [dict get $loads pairs]] loads between schematic nets,\
            [femto $total] fF in all; [femto [dict get $loads small]] fF in loads under\
            [femto $::wire_loads::least] fF each left out." \
        "* A net inside an instance is named through it (xstage.shunt_in is shunt_in in xstage)." \
        "* LVS compares $schematic_path, which has no loads; simulations of the drawn cell read" \
        "* its extraction in place of this file."]
    foreach include $includes {
        lappend lines ".include [file join $relative $include]"
    }
    lappend lines {*}$body
    lappend lines "* wire loads of the drawn cell"
    set index 0
    foreach pair [dict get $loads pairs] {
        lassign $pair a b - written
        lappend lines "xw[incr index] $a $b cparasitic c=${written}f"
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

proc wire_loads::main {arguments} {
    set check 0
    set extracted_dir build/layout
    set out_dir design/wired
    set cells {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -check { set check 1 }
            -extracted { set arguments [lassign $arguments extracted_dir] }
            -out { set arguments [lassign $arguments out_dir] }
            default { lappend cells $word }
        }
    }
    if {[llength $cells] == 0} {
        puts stderr "usage: tclsh layout/wire_loads.tcl ?-check? -extracted DIR -out DIR CELL ..."
        exit 2
    }
    set stale {}
    foreach cell $cells {
        set out [file join $out_dir $cell.spice]
        if {[catch {view $cell design/$cell.spice [file join $extracted_dir $cell.spice] $out_dir} text]} {
            puts stderr "wire_loads: $text"
            exit 1
        }
        if {$check} {
            if {![file exists $out] || [ReadText $out] ne $text} {
                lappend stale $out
            }
            continue
        }
        file mkdir $out_dir
        set channel [open $out w]
        puts -nonewline $channel $text
        close $channel
        puts "wire_loads: $out"
    }
    if {[llength $stale] > 0} {
        puts stderr "wire_loads: stale, run make wires: [join $stale {, }]"
        exit 1
    }
    if {$check} {
        puts "wire_loads: [llength $cells] views agree with their schematics and extractions"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wire_loads::main $argv
}
