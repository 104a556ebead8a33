# Magic's extraction as one flat subcircuit, each device's parallel fingers merged into one transistor
#
#     tclsh layout/merge_fingers.tcl RAW.spice MERGED.spice ?TOP? ?SCHEMATIC.spice? ?MAGIC.ext?

namespace eval merge_fingers {
    variable transistors {sg13_lv_nmos sg13_lv_pmos}
    variable resistors {rppd rhigh rsil}

    # The wrapper reads as <= 1e-50 as "compute it" and then adds default
    # areas, so a side that Magic gave no diffusion gets this many m2 instead.
    variable area_floor 1e-18
}

proc merge_fingers::fail {message} {
    return -code error -errorcode {MERGE FINGERS} $message
}

# SPICE number with an optional scale suffix
proc merge_fingers::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text - value suffix]} {
        fail "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$value * $scale}]
        }
    }
    return [expr {double($value)}]
}

# Logical lines of a netlist, continuations joined and comments dropped
proc merge_fingers::logical_lines {text} {
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {(^|\s)\$(\s.*)?$} $line "" line
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Element as a dict: name, kind (X, C, R, D), nodes, model, params (ordered)
proc merge_fingers::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set kind [string toupper [string index $name 0]]
    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] > 0} {
            lassign [split $word =] key value
            lappend params [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    switch -- $kind {
        X {
            set nodes [lrange $positional 0 end-1]
            set model [lindex $positional end]
            set rest {}
        }
        C - R - D {
            set nodes [lrange $positional 0 1]
            set model ""
            set rest [lrange $positional 2 end]
        }
        default {
            fail "$name: element kind $kind is not expected in Magic's netlist"
        }
    }
    dict create name $name kind $kind nodes $nodes model $model rest $rest params $params
}

# Subcircuits of a netlist: name -> {ports elements}, and the last one read
proc merge_fingers::read_netlist {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set subcircuits [dict create]
    set current ""
    set last ""
    set loose {}
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                fail "$path: .subckt [lindex $words 1] inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            set elements {}
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} {
                fail "$path: .ends without .subckt"
            }
            dict set subcircuits $current [list $ports $elements]
            set last $current
            set current ""
        } elseif {[string index $keyword 0] eq "."} {
            continue
        } elseif {$current eq ""} {
            lappend loose [element $line]
        } else {
            lappend elements [element $line]
        }
    }
    if {$current ne ""} {
        fail "$path: .subckt $current has no .ends"
    }
    if {[llength $loose] > 0} {
        dict set subcircuits "" [list {} $loose]
        set last ""
    }
    if {[dict size $subcircuits] == 0} {
        fail "$path: no elements"
    }
    list $subcircuits $last
}

# Whether a cell is a generator's, named after one of the models of a kind
# (transistors or resistors) with a suffix
proc merge_fingers::generated {kind name} {
    variable $kind
    foreach model [set $kind] {
        if {[string match ${model}_* $name]} {
            return 1
        }
    }
    return 0
}

proc merge_fingers::flat_node {path node_map node} {
    if {[dict exists $node_map $node]} {
        return [dict get $node_map $node]
    }
    if {[string index $node end] eq "!"} {
        return $node
    }
    if {$path eq ""} {
        return [string map {/ _ . _} $node]
    }
    return [string map {/ _ . _} $path/$node]
}

# Magic gives a poly resistor's body a node of its own that only capacitors
# touch, which leaves ngspice a singular matrix. Its capacitors are shared out
# half to each end of the resistor instead (see split_bodies).
proc merge_fingers::resistor_body {subcircuits model path node_map} {
    variable resistors
    variable bodies
    set elements [lindex [dict get $subcircuits $model] 1]
    set terminals {}
    foreach element $elements {
        if {[dict get $element kind] eq "X" && [dict get $element model] in $resistors} {
            lappend terminals [lrange [dict get $element nodes] 0 2]
        }
    }
    if {[llength $terminals] != 1} {
        fail "$path: resistor cell $model holds [llength $terminals] resistors, expected one"
    }
    lassign [lindex $terminals 0] end_a end_b body_sub
    foreach element $elements {
        foreach node [dict get $element nodes] {
            if {$node in [list $end_a $end_b $body_sub]} continue
            dict set bodies [flat_node $path $node_map $node] \
                [list [flat_node $path $node_map $end_a] [flat_node $path $node_map $end_b]]
        }
    }
}

# Resistor bodies of a flat extraction, from Magic's .ext file. Each resistor
# record names its substrate, its body and its two ends, in that order.
proc merge_fingers::read_ext_bodies {path} {
    variable bodies
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {![regexp {^device\s+rsubckt\s} $line]} continue
        set names [regexp -all -inline {"[^"]*"} $line]
        if {[llength $names] != 4} {
            fail "$path: resistor record with [llength $names] nodes: $line"
        }
        lassign [lmap name $names {flat_node "" {} [string trim $name \"]}] substrate body end_a end_b
        dict set bodies $body [list $end_a $end_b]
    }
}

# Checks that a flat extraction needs, where no device cell tells which
# fingers belong together: parallel fingers that differ only in length, and a
# finger whose source or drain strip reaches nothing else (left unwired).
proc merge_fingers::check_fingers {ports fingers others} {
    set lengths [dict create]
    foreach finger $fingers {
        set key [lrange [group_key $finger] 1 5]
        dict lappend lengths $key [format %.4g [dict get $finger length]]
    }
    dict for {key values} $lengths {
        if {[llength [lsort -unique $values]] > 1} {
            lassign $key model gate bulk net_a net_b
            fail "fingers of $model on gate $gate between $net_a and $net_b disagree on length ([join [lsort -unique $values] {, }])"
        }
    }

    set uses [dict create]
    foreach port $ports {
        dict incr uses $port 2
    }
    foreach finger $fingers {
        foreach key {drain gate source bulk} {
            dict incr uses [dict get $finger $key]
        }
    }
    foreach element $others {
        if {[dict get $element kind] ne "C"} {
            foreach node [dict get $element nodes] {
                dict incr uses $node
            }
        }
    }
    foreach finger $fingers {
        foreach key {drain source} {
            set net [dict get $finger $key]
            if {[dict get $uses $net] == 1} {
                fail "[dict get $finger name]: its $key $net reaches nothing else, a strip left unwired"
            }
        }
    }
}

# Element names made unique, because a flat netlist can repeat one
proc merge_fingers::unique_names {elements} {
    set seen [dict create]
    set result {}
    foreach element $elements {
        set name [dict get $element name]
        while {[dict exists $seen [string tolower $name]]} {
            set name [dict get $element name]_[dict incr seen [string tolower [dict get $element name]]]
        }
        dict set seen [string tolower $name] 0
        dict set element name $name
        lappend result $element
    }
    return $result
}

# Capacitors on resistor bodies, each split in halves to the two ends
proc merge_fingers::split_bodies {others} {
    variable bodies
    set result {}
    foreach element $others {
        if {[dict get $element kind] ne "C"} {
            lappend result $element
            continue
        }
        set pieces [list [list [dict get $element nodes] 1.0]]
        for {set side 0} {$side < 2} {incr side} {
            set next {}
            foreach piece $pieces {
                lassign $piece nodes share
                set node [lindex $nodes $side]
                if {[dict exists $bodies $node]} {
                    foreach end [dict get $bodies $node] {
                        lappend next [list [lreplace $nodes $side $side $end] [expr {$share / 2.0}]]
                    }
                } else {
                    lappend next $piece
                }
            }
            set pieces $next
        }
        if {[llength $pieces] == 1} {
            lappend result $element
            continue
        }
        set value [number [lindex [dict get $element rest] 0]]
        set index 0
        foreach piece $pieces {
            lassign $piece nodes share
            lassign $nodes node_a node_b
            if {$node_a eq $node_b} continue
            lappend result [dict create name [dict get $element name]_[incr index] kind C \
                nodes $nodes model "" rest [list [format %.6g [expr {$value * $share}]]] params {}]
        }
    }
    return $result
}

# Every node needs a path for DC, or ngspice finds the matrix singular
proc merge_fingers::check_dc_paths {ports merged others} {
    set reached [dict create 0 1 vss 1]
    foreach port $ports {
        dict set reached $port 1
    }
    foreach device $merged {
        foreach key {drain gate source bulk} {
            dict set reached [dict get $device $key] 1
        }
    }
    foreach element $others {
        if {[dict get $element kind] ne "C"} {
            foreach node [dict get $element nodes] {
                dict set reached $node 1
            }
        }
    }
    set floating {}
    foreach element $others {
        foreach node [dict get $element nodes] {
            if {![dict exists $reached $node] && $node ni $floating} {
                lappend floating $node
            }
        }
    }
    if {[llength $floating] > 0} {
        fail "[llength $floating] nodes touch only capacitors: [join [lrange $floating 0 4] {, }]"
    }
}

# Flatten from one subcircuit. A finger's owner is the path of its generator
# instance (sg13_lv_nmos_*, sg13_lv_pmos_*), or "" for a transistor drawn
# outside one. Inner nodes carry their path joined by underscores, as a
# schematic net xbias.tap becomes xbias_tap, so that benches find them.
proc merge_fingers::flatten {subcircuits name path node_map owner fingers_var others_var} {
    variable transistors
    upvar 1 $fingers_var fingers $others_var others
    lassign [dict get $subcircuits $name] ports elements

    foreach element $elements {
        set nodes {}
        foreach node [dict get $element nodes] {
            if {[dict exists $node_map $node]} {
                lappend nodes [dict get $node_map $node]
            } else {
                lappend nodes [flat_node $path {} $node]
            }
        }
        set element_name [dict get $element name]
        set model [dict get $element model]
        set own_name $element_name
        if {$path ne ""} {
            set own_name [string index $element_name 0]$path/$element_name
        }

        if {[dict get $element kind] eq "X" && [dict exists $subcircuits $model]} {
            set child_ports [lindex [dict get $subcircuits $model] 0]
            if {[llength $child_ports] != [llength $nodes]} {
                fail "$own_name: [llength $nodes] nodes for the [llength $child_ports] ports of $model"
            }
            set child_map [dict create]
            foreach port $child_ports node $nodes {
                dict set child_map $port $node
            }
            set child_path [string range $element_name 1 end]
            if {$path ne ""} {
                set child_path $path/$child_path
            }
            set child_owner $owner
            if {[generated transistors $model]} {
                set child_owner $child_path
            }
            if {[generated resistors $model]} {
                resistor_body $subcircuits $model $child_path $child_map
            }
            flatten $subcircuits $model $child_path $child_map $child_owner fingers others
        } elseif {[dict get $element kind] eq "X" && $model in $transistors} {
            if {[llength $nodes] != 4} {
                fail "$own_name: a $model needs four nodes"
            }
            lappend fingers [finger $own_name $owner $model $nodes [dict get $element params]]
        } else {
            dict set element name $own_name
            dict set element nodes $nodes
            lappend others $element
        }
    }
}

# One transistor line as a finger record, in SI units
proc merge_fingers::finger {name owner model nodes params} {
    lassign $nodes drain gate source bulk
    set values [dict create ng 1 as 0 ad 0 ps 0 pd 0 m 1]
    dict for {key value} $params {
        dict set values $key [number $value]
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            fail "$name: no $key"
        }
    }
    if {[dict get $values m] != 1} {
        fail "$name: m = [dict get $values m], where Magic writes every finger on its own"
    }
    set count [expr {int(round([dict get $values ng]))}]
    dict create name $name owner $owner model $model \
        drain $drain gate $gate source $source bulk $bulk \
        count $count finger_width [expr {[dict get $values w] / $count}] \
        length [dict get $values l] \
        as [dict get $values as] ad [dict get $values ad] \
        ps [dict get $values ps] pd [dict get $values pd]
}

# Key of a parallel group: model, gate, bulk, l, finger w and the unordered pair
proc merge_fingers::group_key {finger} {
    set pair [lsort [list [dict get $finger drain] [dict get $finger source]]]
    list [dict get $finger owner] [dict get $finger model] \
        [dict get $finger gate] [dict get $finger bulk] {*}$pair \
        [format %.4g [dict get $finger length]] [format %.4g [dict get $finger finger_width]]
}

# Merged transistors, one for each group. A generator instance must give one group.
proc merge_fingers::merge {fingers} {
    set groups [dict create]
    foreach finger $fingers {
        dict lappend groups [group_key $finger] $finger
    }

    set owners [dict create]
    dict for {key members} $groups {
        set owner [lindex $key 0]
        if {$owner ne ""} {
            dict lappend owners $owner $key
        }
    }
    dict for {owner keys} $owners {
        if {[llength $keys] > 1} {
            fail "generator device $owner: its fingers disagree on [disagreement $keys]"
        }
    }

    set merged {}
    set index 0
    dict for {key members} $groups {
        set first [lindex $members 0]
        set drain [dict get $first drain]
        set source [dict get $first source]
        set totals [dict create count 0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
        foreach finger $members {
            dict incr totals count [dict get $finger count]
            if {[dict get $finger source] eq $source} {
                set pairs {as as ad ad ps ps pd pd}
            } else {
                set pairs {as ad ad as ps pd pd ps}
            }
            foreach {from to} $pairs {
                dict set totals $to [expr {[dict get $totals $to] + [dict get $finger $from]}]
            }
        }
        set owner [lindex $key 0]
        if {$owner ne ""} {
            set name X$owner
        } else {
            set name XM$index
            incr index
        }
        set count [dict get $totals count]
        lappend merged [dict create name $name model [dict get $first model] \
            drain $drain gate [dict get $first gate] source $source bulk [dict get $first bulk] \
            count $count width [expr {$count * [dict get $first finger_width]}] \
            length [dict get $first length] fingers [llength $members] \
            as [dict get $totals as] ad [dict get $totals ad] \
            ps [dict get $totals ps] pd [dict get $totals pd]]
    }
    return $merged
}

proc merge_fingers::disagreement {keys} {
    set what {}
    if {[llength [lsort -unique [lmap key $keys {lindex $key 6}]]] > 1} {
        lappend what length
    }
    if {[llength [lsort -unique [lmap key $keys {lindex $key 7}]]] > 1} {
        lappend what "finger width"
    }
    if {[llength [lsort -unique [lmap key $keys {lrange $key 2 5}]]] > 1} {
        lappend what "nets ([join [lmap key $keys {join [lrange $key 2 5] /}] {, }])"
    }
    join $what " and "
}

proc merge_fingers::transistor_line {device} {
    variable area_floor
    set values {}
    foreach side {as ad} {
        dict set values $side [expr {max([dict get $device $side], $area_floor)}]
    }
    format "%s %s %s %s %s %s w=%.6gu l=%.6gu ng=%d as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu" \
        [dict get $device name] [dict get $device drain] [dict get $device gate] \
        [dict get $device source] [dict get $device bulk] [dict get $device model] \
        [expr {[dict get $device width] * 1e6}] [expr {[dict get $device length] * 1e6}] \
        [dict get $device count] \
        [expr {[dict get $values as] * 1e12}] [expr {[dict get $values ad] * 1e12}] \
        [expr {[dict get $device ps] * 1e6}] [expr {[dict get $device pd] * 1e6}]
}

proc merge_fingers::element_line {element} {
    set words [list [dict get $element name] {*}[dict get $element nodes]]
    if {[dict get $element model] ne ""} {
        lappend words [dict get $element model]
    }
    lappend words {*}[dict get $element rest]
    foreach {key value} [dict get $element params] {
        lappend words $key=$value
    }
    join $words " "
}

# Merged netlist text of the top subcircuit, and a summary dict
proc merge_fingers::merged_netlist {raw_path {top ""} {schematic_path ""} {ext_path ""}} {
    lassign [read_netlist $raw_path] subcircuits last
    if {$top eq ""} {
        set top $last
    }
    if {![dict exists $subcircuits $top]} {
        fail "$raw_path: no .subckt $top"
    }
    set ports [lindex [dict get $subcircuits $top] 0]

    # Labels of probed inner nets come back from GDS as ports, so the schematic's
    # ports are kept, in its order, and the others stay inner nets by name.
    if {$schematic_path ne ""} {
        lassign [read_netlist $schematic_path] schematic_cells
        if {![dict exists $schematic_cells $top]} {
            fail "$schematic_path: no .subckt $top"
        }
        set wanted [lindex [dict get $schematic_cells $top] 0]
        foreach port $wanted {
            if {$port ni $ports} {
                fail "$raw_path: port $port of the schematic is not a port of the layout"
            }
        }
        set ports $wanted
    }
    variable bodies [dict create]
    if {$ext_path ne ""} {
        read_ext_bodies $ext_path
    }
    set fingers {}
    set others {}
    flatten $subcircuits $top "" [dict create] "" fingers others
    set others [unique_names [split_bodies $others]]
    set merged [merge $fingers]
    check_fingers $ports $fingers $others
    check_dc_paths $ports $merged $others

    set lines [list "* $top, extracted by Magic, fingers merged by layout/merge_fingers.tcl"]
    if {$top ne ""} {
        lappend lines ".subckt $top [join $ports]"
    }
    foreach device $merged {
        lappend lines [transistor_line $device]
    }
    foreach element $others {
        lappend lines [element_line $element]
    }
    if {$top ne ""} {
        lappend lines ".ends $top"
    }
    set summary [dict create fingers [llength $fingers] devices [llength $merged] others [llength $others]]
    list "[join $lines \n]\n" $merged $summary
}

proc merge_fingers::main {arguments} {
    if {[llength $arguments] ni {2 3 4 5}} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl RAW.spice MERGED.spice ?TOP? ?SCHEMATIC.spice? ?MAGIC.ext?"
        exit 2
    }
    lassign $arguments raw_path merged_path top schematic_path ext_path
    if {[catch {merged_netlist $raw_path $top $schematic_path $ext_path} result]} {
        puts stderr "merge_fingers: $result"
        exit 1
    }
    lassign $result text merged summary
    set channel [open $merged_path w]
    puts -nonewline $channel $text
    close $channel
    puts "$merged_path: [dict get $summary fingers] fingers into [dict get $summary devices] transistors,\
        [dict get $summary others] other elements kept"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    merge_fingers::main $argv
}
