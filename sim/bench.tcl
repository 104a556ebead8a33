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

# Netlist of a command bench, its inductors scaled where the corner sets coil_scale
proc phasesim::bench::netlist {bench dir} {
    set path [env_value $bench SIGNOFF_NETLIST]
    if {![info exists ::env(SIGNOFF_COIL_SCALE)]} {
        return $path
    }
    # The scale is written into the copy, not printed, because it is a condition of the
    # run and not a figure of it.
    set scaled [file join $dir cells_coil_scale.spice]
    if {[catch {
        set text [::phasesim::scale_inductors [::phasesim::ngspice::read_text $path] $::env(SIGNOFF_COIL_SCALE)]
        ::phasesim::ngspice::write_text $scaled "* every inductor scaled by $::env(SIGNOFF_COIL_SCALE)\n$text"
    } message]} {
        fail $bench $message
    }
    return $scaled
}
