# Simulation machinery of the benches: stage decks, ngspice runs, the trim map and sizing

package require phasetrim
package require phasemodel

# The procedures here build on the trim package's network and pick, so they look
# its commands up without the prefix.
namespace eval phasesim {
    variable directory [file dirname [file normalize [info script]]]
    namespace path ::phasetrim
}

source [file join $phasesim::directory netnames.tcl]
source [file join $phasesim::directory ngspice.tcl]
source [file join $phasesim::directory stages.tcl]
source [file join $phasesim::directory step_moves.tcl]
source [file join $phasesim::directory bit45.tcl]
source [file join $phasesim::directory trim_map.tcl]
source [file join $phasesim::directory settling.tcl]
source [file join $phasesim::directory bench.tcl]
source [file join $phasesim::directory sizing.tcl]

package provide phasesim 1.0
