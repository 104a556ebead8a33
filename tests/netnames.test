# Probe names of the core's inner nets, from a schematic and from an extraction

package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] trim]
lappend auto_path [file join [file dirname $here] model]
lappend auto_path [file join [file dirname $here] sim]
package require phasetrim
package require phasesim

proc CaseText {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc Refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted"
    }
    return "[lrange [dict get $options -errorcode] 0 1]: $message"
}

set schematic [CaseText core_schematic.spice]
set extracted [CaseText core_extracted.spice]

test netnames-1.1 {schematic core keeps the instance path} -body {
    phasesim::inner_net $schematic rf_core xbias.tap
} -result xbias.tap

test netnames-1.2 {schematic path reaches a net on a continuation line} -body {
    phasesim::inner_net $schematic rf_core xspdt.isl_plus_a
} -result xspdt.isl_plus_a

test netnames-1.3 {extracted core joins the path with underscores} -body {
    list [phasesim::inner_net $extracted rf_core xbias.tap] \
        [phasesim::inner_net $extracted rf_core xspdt.isl_plus_a]
} -result {xbias_tap xspdt_isl_plus_a}

test netnames-1.4 {case of the netlist does not matter} -body {
    phasesim::inner_net [string toupper $extracted] rf_core xbias.tap
} -result xbias_tap

test netnames-2.1 {a net missing from the schematic block is refused} -body {
    Refusal {phasesim::inner_net $schematic rf_core xspdt.isl_minus_a}
} -result {PHASETRIM NETLIST: spdt has no net isl_minus_a}

test netnames-2.2 {a net missing from the extraction is refused} -body {
    Refusal {phasesim::inner_net $extracted rf_core xspdt.isl_minus_b}
} -result {PHASETRIM NETLIST: rf_core holds neither the instance xspdt nor the net xspdt_isl_minus_b}

test netnames-2.3 {a netlist without the cell is refused} -body {
    Refusal {phasesim::inner_net $schematic phase_shifter xcore.xbias.tap}
} -result {PHASETRIM NETLIST: netlist holds no .subckt phase_shifter}

test netnames-2.4 {differing copies of one subcircuit are refused} -body {
    Refusal {phasesim::inner_net "$schematic\n[string map {l=2.67u l=4.13u} $schematic]" rf_core xbias.tap}
} -result {PHASETRIM NETLIST: netlist holds differing copies of .subckt trim_bias}

test netnames-2.5 {a core holding both forms is refused} -body {
    Refusal {phasesim::inner_net [string map {"C1 xbias_tap" "xbias trim0 trim_bias\nC1 xbias_tap"} $extracted] rf_core xbias.tap}
} -result {PHASETRIM NETLIST: rf_core holds both the instance xbias and the net xbias_tap}

test netnames-2.6 {a path without an instance is refused} -body {
    Refusal {phasesim::inner_net $extracted rf_core nowhere}
} -result {PHASETRIM NETLIST: rf_core has no net nowhere}

cleanupTests
