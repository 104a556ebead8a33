# Fitted two-port cards of the stage models: the network, the fitter and the card files

package require phasetrim

namespace eval phasemodel {
    variable directory [file dirname [file normalize [info script]]]
}

source [file join $phasemodel::directory network.tcl]
source [file join $phasemodel::directory cards.tcl]
source [file join $phasemodel::directory fit.tcl]

package provide phasemodel 1.0
