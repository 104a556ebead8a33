# Finger merge of Magic's extraction, held to the drawn diffusion

package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout merge_fingers.tcl]

set folder [makeDirectory merge_cases]

proc CasePath {name} {
    set path [file join $::here cases $name]
    if {![file exists $path]} {
        error "missing case $path"
    }
    return $path
}

proc WriteText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc Refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted"
    }
    return "[dict get $options -errorcode]: $message"
}

# Junction areas that ngspice hands the PSP model after the kit's wrapper,
# for every merged transistor of a subcircuit with ports d g s b
proc SimulatedAreas {netlist_path top devices} {
    set osdi [lsort [glob -directory [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]]
    set init [list "set num_threads=1"]
    foreach path $osdi {
        lappend init "osdi $path"
    }
    WriteText [file join $::folder .spiceinit] "[join $init \n]\n"

    set probes {}
    foreach device $devices {
        set instance [string tolower n.x1.[dict get $device name].nsg13_lv_nmos]
        lappend probes "@$instance\[as\]" "@$instance\[ad\]"
    }
    set deck [file join $::folder areas.sp]
    WriteText $deck [join [list \
        "* junction areas after the wrapper" \
        ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".include $netlist_path" \
        "x1 d g s 0 $top" \
        "vd d 0 0.6" \
        "vg g 0 0" \
        "vs s 0 0" \
        ".control" \
        "op" \
        "print [join $probes]" \
        ".endc" \
        ".end"] \n]\n

    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $::folder
    set status [catch {exec ngspice -b $deck 2>@1} log]
    array unset ::env SPICE_USERINIT_DIR
    array set ::env $saved
    if {$status} {
        error "ngspice failed on $deck: $log"
    }

    set areas [dict create]
    foreach device $devices {
        set instance [string tolower n.x1.[dict get $device name].nsg13_lv_nmos]
        foreach {side net} [list as [dict get $device source] ad [dict get $device drain]] {
            set pattern "@[string map {. \\.} $instance]\\\[$side\\\] = (\\S+)"
            if {![regexp -line $pattern $log - value]} {
                error "ngspice printed no $side for $instance: $log"
            }
            if {![dict exists $areas $net]} {
                dict set areas $net 0.0
            }
            dict set areas $net [expr {[dict get $areas $net] + $value}]
        }
    }
    return $areas
}

proc TerminalMisses {case} {
    set merged [file join $::folder merged_$case]
    lassign [merge_fingers::merged_netlist [CasePath $case]] text devices
    WriteText $merged $text
    set areas [SimulatedAreas $merged switch_2x10 $devices]
    set misses {}
    dict for {net drawn} $::drawn_um2 {
        if {![dict exists $areas $net]} {
            lappend misses "$net: no transistor on it"
            continue
        }
        set simulated [expr {[dict get $areas $net] * 1e12}]
        if {abs($simulated - $drawn) > 0.1 * $drawn} {
            lappend misses "$net: simulated [format %.3f $simulated] um2, drawn $drawn um2"
        }
    }
    return $misses
}

proc CapacitanceFemto {path} {
    set text [lindex [merge_fingers::merged_netlist $path] 0]
    set farads 0.0
    foreach line [split $text \n] {
        if {[string match C* $line]} {
            set farads [expr {$farads + [merge_fingers::number [lindex $line 3]]}]
        }
    }
    format %.3f [expr {$farads * 1e15}]
}

# Known answer
# Each device of the case has eleven strips across its 2 um fingers: six drains,
# the two outer ones 0.34 um wide and four inner ones 0.38 um, and five inner
# sources (widths of the generator's ndiff). One device then has
# 2 * 0.34 * 2 + 4 * 0.38 * 2 = 4.40 um2 of drain and 5 * 0.38 * 2 = 3.80 um2
# of source, and the pair twice that.
set drawn_um2 {d 8.80 s 7.60}

# The flow extracts the layout flattened (layout/extract.tcl)
test merge-1.1 {flat switch of two devices merges into one with ng 20} -body {
    lmap device [lindex [merge_fingers::merged_netlist [CasePath switch_2x10.flat.spice]] 1] {
        list [dict get $device name] [dict get $device count] [format %.3g [expr {[dict get $device width] * 1e6}]]
    }
} -result {{XM0 20 40}}

test merge-1.2 {simulated junction of each switch terminal within 10 % of the drawn diffusion} -body {
    TerminalMisses switch_2x10.flat.spice
} -result {}

test merge-1.3 {every capacitor of Magic's netlist is kept} -body {
    CapacitanceFemto [CasePath switch_2x10.flat.spice]
} -result 27.805

# Magic's extraction of the same switch with hierarchy, one subcircuit a device
test merge-1.4 {switch extracted with hierarchy merges into two with ng 10} -body {
    lmap device [lindex [merge_fingers::merged_netlist [CasePath switch_2x10.raw.spice]] 1] {
        list [dict get $device name] [dict get $device count] [format %.3g [expr {[dict get $device width] * 1e6}]]
    }
} -result {{Xm1 10 20} {Xm2 10 20}}

test merge-1.5 {with hierarchy too, each terminal within 10 % of the drawn diffusion} -body {
    TerminalMisses switch_2x10.raw.spice
} -result {}

# Refusals
test merge-2.1 {fingers of one device that disagree on length are refused} -body {
    Refusal {merge_fingers::merged_netlist [CasePath fingers_length.spice]}
} -match glob -result {MERGE FINGERS: generator device m1: its fingers disagree on length*}

test merge-2.2 {a strip left on a net of its own is refused} -body {
    Refusal {merge_fingers::merged_netlist [CasePath fingers_nets.spice]}
} -match glob -result {MERGE FINGERS: generator device m1: its fingers disagree on nets*m1_S3*}

test merge-2.3 {flat fingers in parallel that disagree on length are refused} -body {
    Refusal {merge_fingers::merged_netlist [CasePath fingers_length_flat.spice]}
} -match glob -result {MERGE FINGERS: fingers of sg13_lv_nmos on gate g between d and s disagree on length*}

test merge-2.4 {a flat finger whose drain strip reaches nothing else is refused} -body {
    Refusal {merge_fingers::merged_netlist [CasePath fingers_nets_flat.spice]}
} -match glob -result {MERGE FINGERS: X2: its drain a_472_n200# reaches nothing else*}

# Resistor bodies
test merge-4.1 {a resistor body left to capacitors alone is refused} -body {
    Refusal {merge_fingers::merged_netlist [CasePath body_flat.spice]}
} -match glob -result {MERGE FINGERS: 1 nodes touch only capacitors: a_n6810_2600#}

test merge-4.2 {the body's capacitors go half to each end of its resistor} -body {
    lsearch -all -inline [split [lindex [merge_fingers::merged_netlist [CasePath body_flat.spice] feed "" [CasePath body_flat_records.txt]] 0] \n] C*
} -result {{C0_1 bias island 4e-17} {C1_1 island vss 6e-16} {C1_2 bias vss 6e-16} {C2 island vss 2.0f}}

# Flat netlist
test merge-3.1 {parallel fingers merge, areas summed by side, a bare device gets the floor} -body {
    lrange [split [lindex [merge_fingers::merged_netlist [CasePath fingers_floor_flat.spice]] 0] \n] 2 3
} -result {{XM0 d g s b sg13_lv_nmos w=6u l=0.13u ng=3 as=0.76p ad=1.06p ps=4.76u pd=7.06u} {XM1 d g2 s b sg13_lv_nmos w=2u l=0.13u ng=1 as=1e-06p ad=1e-06p ps=0u pd=0u}}

test merge-3.2 {a parallel finger of another length is refused, not merged apart} -body {
    Refusal {merge_fingers::merged_netlist [CasePath fingers_flat.spice]}
} -match glob -result {MERGE FINGERS: fingers of sg13_lv_nmos on gate g between d and s disagree on length*}

cleanupTests
