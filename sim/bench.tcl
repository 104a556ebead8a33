# Shared steps of the command benches

namespace eval phasesim::bench {}

# Message on stderr and a non-zero exit, which signoff reads as a failed run
proc phasesim::bench::fail {bench message} {
    puts stderr "$bench: $message"
    exit 1
}

proc phasesim::bench::env_value {bench name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail $bench "environment variable $name is not set"
    }
    return $::env($name)
}

# Every inductor of a netlist scaled, for the coil tolerance of the crossings run
# Mutual couplings keep their k, so a transformer scales with its windings.
proc phasesim::scale_inductors {text scale} {
    CheckNumbers "inductance scale" [list $scale] 1
    if {$scale <= 0.0} {
        throw {PHASETRIM VALUE} "inductance scale $scale is not above zero"
    }
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [regexp -nocase {^\s*l} [lindex $lines end]]} {
            throw {PHASETRIM VALUE} "inductor '[lindex $lines end]' continues on the next line"
        }
        if {[regexp -nocase {^(\s*l\S*\s+\S+\s+\S+\s+)(\S+)(.*)$} $line -> head value tail]} {
            if {[regexp {^\{(.*)\}$} $value -> inner]} {
                set value $inner
            } elseif {[string first = $value] >= 0 || [string index $value 0] eq "\{"} {
                throw {PHASETRIM VALUE} "inductor '$line' has no value to scale"
            }
            set line "$head{($value)*$scale}$tail"
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        throw {PHASETRIM VALUE} "netlist holds no inductor to scale"
    }
    join $lines \n
}

# Subcircuit file with its inductors scaled, checked to define the subcircuit
proc phasesim::scaled_subcircuit {text name scale} {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $text]} {
        throw {PHASETRIM VALUE} "no .subckt $name to scale"
    }
    scale_inductors $text $scale
}

# Netlist copy for the crossings run
# coil_scale scales the netlist's inductors (the balun) and the coil, strap_scale the
# straps' inductance alone; an empty scale leaves its part out. ngspice keeps the first
# definition of a subcircuit and ignores a later one, and every deck includes the netlist
# ahead of the chain, so the copies written here displace those the chain includes.
# A copy must keep its .param lines as the chain's file has them: ngspice 45 merges the
# ignored copy's parameters into the instances, and a copy with other parameters stops
# the deck with a count mismatch.
proc phasesim::scaled_netlist {netlist coil strap coil_scale strap_scale} {
    if {$coil_scale eq "" && $strap_scale eq ""} {
        throw {PHASETRIM VALUE} "neither coil nor strap scale given"
    }
    set head {}
    set body [list $netlist]
    if {$coil_scale ne ""} {
        lappend head "* every inductor and coil scaled by $coil_scale"
        set body [list [scale_inductors $netlist $coil_scale] [scaled_subcircuit $coil coil $coil_scale]]
    }
    if {$strap_scale ne ""} {
        lappend head "* strap inductance scaled by $strap_scale"
        lappend body [scaled_subcircuit $strap strap $strap_scale]
    }
    join [concat $head $body] \n
}

# Netlist of a command bench, scaled where the corner sets coil_scale or strap_scale
proc phasesim::bench::netlist {bench dir {design ""}} {
    set path [env_value $bench SIGNOFF_NETLIST]
    set scales {}
    foreach name {COIL_SCALE STRAP_SCALE} {
        if {[info exists ::env(SIGNOFF_$name)]} {
            if {[string trim $::env(SIGNOFF_$name)] eq ""} {
                fail $bench "environment variable SIGNOFF_$name is empty"
            }
            lappend scales $::env(SIGNOFF_$name)
        } else {
            lappend scales ""
        }
    }
    lassign $scales coil_scale strap_scale
    if {$coil_scale eq "" && $strap_scale eq ""} {
        return $path
    }
    if {$design eq ""} {
        set design [file join [pwd] design]
    }

    # The scales are written into the copy, not printed, because they are conditions of
    # the run and not figures of it.
    set scaled [file join $dir cells_scaled.spice]
    if {[catch {
        set read ::phasesim::ngspice::read_text
        set text [::phasesim::scaled_netlist [$read $path] [$read [file join $design coil.spice]] \
            [$read [file join $design strap.spice]] $coil_scale $strap_scale]
        ::phasesim::ngspice::write_text $scaled $text
    } message]} {
        fail $bench $message
    }
    return $scaled
}
