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

# Coil and strap copies for the crossings run

set root [file dirname [file dirname [file normalize [info script]]]]
set coil [phasesim::ngspice::read_text [file join $root design coil.spice]]
set strap [phasesim::ngspice::read_text [file join $root design strap.spice]]
set cells [join {
    {.subckt balun in out vss}
    {Lp1 in p1 182p}
    {ls1 out s1 123p}
    {k1 lp1 ls1 0.75}
    {.ends balun}
} \n]

proc Lines {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

test coil-scale-7 {the copy holds the netlist, coil and strap, each inductor scaled by its own scale} -body {
    set copy [phasesim::scaled_netlist $cells $coil $strap 1.03 0.5]
    list [Lines $copy {^\*.*scaled}] [Lines $copy {^[lL]}] [Lines $copy {^r1}] \
        [llength [Lines $copy {^\.subckt (coil|strap) }]]
} -result [list \
    {{* every inductor and coil scaled by 1.03} {* strap inductance scaled by 0.5}} \
    {{Lp1 in p1 {(182p)*1.03}} {ls1 out s1 {(123p)*1.03}} {l1 a mid {(ind)*1.03}   $ value set by each instance} {l1 a mid {(ind)*0.5}   $ value set by each instance (make straps)}} \
    {{r1 mid b {6.283185307*f0*ind/q}} {r1 mid b {res}}} \
    2]

test coil-scale-8 {a strap scale alone leaves the netlist and the coil as they are} -body {
    set copy [phasesim::scaled_netlist $cells $coil $strap "" 2.0]
    list [Lines $copy {^[lL]}] [llength [Lines $copy {^\.subckt coil }]]
} -result [list {{Lp1 in p1 182p} {ls1 out s1 123p} {l1 a mid {(ind)*2.0}   $ value set by each instance (make straps)}} 0]

test coil-scale-8.1 {the coil's copy keeps its .param line as the chain's file has it} -body {
    Lines [phasesim::scaled_subcircuit $coil coil 1.03] {^\.param}
} -result {{.param q=15 f0=28e9}}

test coil-scale-9 {a coil scale alone writes no strap} -body {
    llength [Lines [phasesim::scaled_netlist $cells $coil $strap 0.97 ""] {^\.subckt strap }]
} -result 0

test coil-scale-10 {a strap file that defines no strap is refused} -body {
    phasesim::scaled_netlist $cells $coil $coil "" 2.0
} -returnCodes error -result {no .subckt strap to scale}

test coil-scale-11 {a copy with neither scale is refused} -body {
    phasesim::scaled_netlist $cells $coil $strap "" ""
} -returnCodes error -result {neither coil nor strap scale given}

test coil-scale-12 {a strap scale that is not a number is refused} -body {
    phasesim::scaled_netlist $cells $coil $strap "" twice
} -returnCodes error -match glob -result {*'twice' is not a number}

# The first definition of a subcircuit wins in ngspice, so the copy included ahead of the
# chain's own coil.spice and strap.spice sets the inductance that the deck sees. The decks
# load the kit's MOS and MIM libraries as every bench header does, because ngspice 45 treats
# a repeated subcircuit with .param lines differently without them.
proc ScaledDeck {folder chain_instances} {
    global root netlist coil strap cells
    set copy [file join $folder cells_scaled.spice]
    phasesim::ngspice::write_text $copy [phasesim::scaled_netlist $cells $coil $strap 1.03 2.0]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set chain [file join $folder chain.spice]
    set lines [list ".include [file join $root design coil.spice]" ".include [file join $root design strap.spice]"]
    set instances {"xcoil c 0 coil ind=100p" "xstrap s 0 strap ind=10p res=0.02"}
    if {$chain_instances} {
        lappend lines ".subckt chain c s" {*}$instances ".ends chain"
        set instances {"x1 c s chain"}
    }
    phasesim::ngspice::write_text $chain [join $lines \n]
    set deck [join [list \
        "* coil and strap inductance with the scaled copy first" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".include $copy" \
        ".include $chain" \
        {*}$instances \
        "vc c 0 dc 0 ac 1" \
        "vs s 0 dc 0 ac 1" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 28e9 28e9" \
        "let coil_ph = 1e12*imag(-1/i(vc))/(2*pi*28e9)" \
        "let strap_ph = 1e12*imag(-1/i(vs))/(2*pi*28e9)" \
        "let strap_mohm = 1e3*real(-1/i(vs))" \
        "echo RUN scaled" \
        "print coil_ph strap_ph strap_mohm" \
        ".endc" ".end"] \n]
    set path [file join $folder deck.sp]
    phasesim::ngspice::write_text $path $deck
    set runs [phasesim::ngspice::parse_runs [phasesim::ngspice::run $path]]
    lmap name {coil_ph strap_ph strap_mohm} {
        format %.3f [phasesim::ngspice::value $runs scaled $name]
    }
}

test coil-scale-13 {scaled coil and strap take effect in a chain that includes the design's own} -body {
    ScaledDeck [makeDirectory scaled_chain] 1
} -result {103.000 20.000 20.000}

test coil-scale-13.1 {and where the chain's instances stand in the deck, as in a stage deck} -body {
    ScaledDeck [makeDirectory scaled_stages] 0
} -result {103.000 20.000 20.000}

test coil-scale-14 {the bench's netlist is a scaled copy only where the corner sets a scale} -setup {
    set folder [makeDirectory bench_netlist]
    set given [file join $folder cells.spice]
    phasesim::ngspice::write_text $given $cells
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_NETLIST) $given
} -body {
    set plain [phasesim::bench::netlist test $folder [file join $root design]]
    set ::env(SIGNOFF_STRAP_SCALE) 2.0
    set scaled [phasesim::bench::netlist test $folder [file join $root design]]
    list [expr {$plain eq $given}] [file tail $scaled] \
        [Lines [phasesim::ngspice::read_text $scaled] {^(\*.*scaled|[lL])}]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result [list 1 cells_scaled.spice {{* strap inductance scaled by 2.0} {Lp1 in p1 182p} {ls1 out s1 123p} {l1 a mid {(ind)*2.0}   $ value set by each instance (make straps)}}]

cleanupTests
