# Names of the core's inner nets in the netlist being simulated

# A schematic core keeps its instances (xbias, xspdt) and a probe walks down them
# with dots. An extracted core is one flat subcircuit whose inner nets carry the
# schematic path joined by underscores, so xbias.tap becomes xbias_tap.
proc phasesim::CellBody {text cell} {
    set bodies {}
    set body {}
    set inside 0
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set body [list $line]
            continue
        }
        if {!$inside} continue
        if {[string index $line 0] eq "+"} {
            lset body end "[lindex $body end] [string range $line 1 end]"
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            lappend bodies $body
            continue
        }
        lappend body $line
    }
    if {$inside} {
        throw {PHASETRIM NETLIST} ".subckt $cell has no .ends"
    }
    if {![llength $bodies]} {
        throw {PHASETRIM NETLIST} "netlist holds no .subckt $cell"
    }

    # Each cell's netlist carries its own copy of shared subcircuits
    foreach other [lrange $bodies 1 end] {
        if {$other ne [lindex $bodies 0]} {
            throw {PHASETRIM NETLIST} "netlist holds differing copies of .subckt $cell"
        }
    }
    return [lindex $bodies 0]
}

# Nets named on one line of a body, its element name and parameters left out
proc phasesim::LineNets {line} {
    set nets {}
    foreach token [lrange [regexp -all -inline {\S+} [string tolower $line]] 1 end] {
        if {[string first = $token] >= 0} break
        lappend nets $token
    }
    return $nets
}

# Probe name of an inner net, given as its schematic path under the cell (xbias.tap)
proc phasesim::inner_net {text cell path} {
    set body [CellBody $text $cell]
    set parts [split [string tolower $path] .]
    if {[llength $parts] == 1} {
        foreach line $body {
            if {[lsearch -exact [LineNets $line] $path] >= 0} {
                return $path
            }
        }
        throw {PHASETRIM NETLIST} "$cell has no net $path"
    }

    set instance [lindex $parts 0]
    set flat_name [join $parts _]
    set child ""
    set flat 0
    foreach line [lrange $body 1 end] {
        set nets [LineNets $line]
        if {[string tolower [lindex $line 0]] eq $instance} {
            set child [lindex $nets end]
        }
        if {[lsearch -exact $nets $flat_name] >= 0} {
            set flat 1
        }
    }
    if {$child ne "" && $flat} {
        throw {PHASETRIM NETLIST} "$cell holds both the instance $instance and the net $flat_name"
    }
    if {$child ne ""} {
        return "$instance.[inner_net $text $child [join [lrange $parts 1 end] .]]"
    }
    if {$flat} {
        return $flat_name
    }
    throw {PHASETRIM NETLIST} "$cell holds neither the instance $instance nor the net $flat_name"
}
