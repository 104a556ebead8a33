# Inductors scaled for the coil tolerance of the crossings run

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] trim]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] model]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sim]
package require phasetrim
package require phasesim

set netlist [join {
    {.subckt coil a b ind=100p}
    {l1 a mid {ind}   $ value set by each instance}
    {r1 mid b {6.283185307*f0*ind/q}}
    {.ends coil}
    {.subckt balun in out vss}
    {Lp1 in p1 182p}
    {ls1 out s1 123p}
    {k1 lp1 ls1 0.75}
    {.ends balun}
} \n]

test coil-scale-1 {every inductor is scaled, couplings and resistors are not} -body {
    phasesim::scale_inductors $netlist 1.03
} -result [join {
    {.subckt coil a b ind=100p}
    {l1 a mid {(ind)*1.03}   $ value set by each instance}
    {r1 mid b {6.283185307*f0*ind/q}}
    {.ends coil}
    {.subckt balun in out vss}
    {Lp1 in p1 {(182p)*1.03}}
    {ls1 out s1 {(123p)*1.03}}
    {k1 lp1 ls1 0.75}
    {.ends balun}
} \n]

test coil-scale-2 {the lower point scales down} -body {
    lindex [split [phasesim::scale_inductors $netlist 0.97] \n] 5
} -result {Lp1 in p1 {(182p)*0.97}}

test coil-scale-3 {a netlist without inductors is refused} -body {
    phasesim::scale_inductors "r1 a b 50\nc1 b 0 1p" 1.03
} -returnCodes error -result {netlist holds no inductor to scale}

test coil-scale-4 {a scale that is not a number is refused} -body {
    phasesim::scale_inductors $netlist 3%
} -returnCodes error -match glob -result {*'3%' is not a number}

test coil-scale-5 {a scale of zero is refused} -body {
    phasesim::scale_inductors $netlist 0
} -returnCodes error -result {inductance scale 0 is not above zero}

test coil-scale-6 {an inductor given by a parameter name alone is refused} -body {
    phasesim::scale_inductors "l1 a b ind=100p" 1.03
} -returnCodes error -match glob -result {*has no value to scale}

cleanupTests
