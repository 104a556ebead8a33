# Wire loads of the drawn cells, lumped from their extractions onto their schematics' nets

package require tcltest 2.5
namespace import -force ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout wire_loads.tcl]

set cases [file join $root tests cases wire_loads]
set script [file join $root layout wire_loads.tcl]

proc ReadText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc WriteText {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of the case folder to work in
proc CaseCopy {name} {
    set folder [makeDirectory $name]
    file delete -force $folder
    file copy $::cases $folder
    return $folder
}

# The script run in a folder: {exit status, output}
proc RunIn {folder args} {
    set status [catch {
        exec -ignorestderr [info nameofexecutable] $::script {*}$args 2>@1
    } output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output "" output
        return [list $code $output]
    }
    list 0 $output
}

proc InFolder {folder args} {
    set here [pwd]
    cd $folder
    try {
        RunIn $folder {*}$args
    } finally {
        cd $here
    }
}

test wire_loads-1.1 {a cell's view: loads lumped by pair of schematic nets, inner nets named through their instance} -body {
    set folder [CaseCopy wire_loads_view]
    lassign [InFolder $folder -extracted extracted -out design/wired armcell] status output
    list $status [expr {[ReadText $folder/design/wired/armcell.spice] eq [ReadText $folder/armcell.expected]}]
} -result {0 1}

test wire_loads-1.4 {the view does not depend on the order in which the extraction lists its capacitors} -body {
    set folder [CaseCopy wire_loads_order]
    set lines [split [string trimright [ReadText $folder/extracted/armcell.spice] \n] \n]
    set capacitors [lsearch -all -inline -regexp $lines {^C}]
    set others [lsearch -all -inline -not -regexp $lines {^C|^\.ends}]
    WriteText $folder/extracted/armcell.spice [join [list {*}$others {*}[lreverse $capacitors] {.ends armcell}] \n]\n
    lassign [InFolder $folder -extracted extracted -out design/wired armcell] status
    list $status [expr {[ReadText $folder/design/wired/armcell.spice] eq [ReadText $folder/armcell.expected]}]
} -result {0 1}

test wire_loads-1.2 {-check passes on a fresh view and fails once the schematic's sizes change} -body {
    set folder [CaseCopy wire_loads_check]
    InFolder $folder -extracted extracted -out design/wired armcell
    lassign [InFolder $folder -check -extracted extracted -out design/wired armcell] fresh
    set text [ReadText $folder/design/armcell.spice]
    WriteText $folder/design/armcell.spice [string map {wsh=12u wsh=14u} $text]
    lassign [InFolder $folder -check -extracted extracted -out design/wired armcell] stale output
    list $fresh $stale [string match "*stale, run make wires*" $output]
} -result {0 1 1}

test wire_loads-1.3 {-check fails where the view is missing} -body {
    set folder [CaseCopy wire_loads_missing]
    lassign [InFolder $folder -check -extracted extracted -out design/wired armcell] status output
    list $status [string match "*stale*design/wired/armcell.spice*" $output]
} -result {1 1}

test wire_loads-2.1 {an extracted device with no schematic device to pair is named in the refusal} -body {
    set folder [CaseCopy wire_loads_extra]
    set text [ReadText $folder/extracted/armcell.spice]
    WriteText $folder/extracted/armcell.spice [string map [list "C0 " "XM9 rf_in xsh_G gnd vss sg13_lv_nmos w=1u l=0.13u ng=1\nC0 "] $text]
    InFolder $folder -extracted extracted -out design/wired armcell
} -result {1 {wire_loads: armcell: 0 devices of the schematic and 1 of the extraction could not be paired, so their nets can't be named (XM9)}}

test wire_loads-2.2 {a capacitor on a net that no device touches is refused} -body {
    set folder [CaseCopy wire_loads_loose]
    set text [ReadText $folder/extracted/armcell.spice]
    WriteText $folder/extracted/armcell.spice [string map [list "C0 " "C9 island vss 1f\nC0 "] $text]
    InFolder $folder -extracted extracted -out design/wired armcell
} -result {1 {wire_loads: armcell: 1 extracted nets carry capacitance but touch no device}}

test wire_loads-2.3 {an extracted resistor, which a capacitance-only extraction can't hold, is refused} -body {
    set folder [CaseCopy wire_loads_resistor]
    set text [ReadText $folder/extracted/armcell.spice]
    WriteText $folder/extracted/armcell.spice [string map [list "C0 " "R1 rf_in rf_out 5\nC0 "] $text]
    InFolder $folder -extracted extracted -out design/wired armcell
} -result {1 {wire_loads: extracted/armcell.spice: R1 is not a device or a capacitor}}

test wire_loads-2.4 {a schematic element that can't be drawn is refused} -body {
    set folder [CaseCopy wire_loads_ideal]
    set text [ReadText $folder/design/armcell.spice]
    WriteText $folder/design/armcell.spice [string map [list ".ends" "c1 rf_in vss 3f\n.ends"] $text]
    InFolder $folder -extracted extracted -out design/wired armcell
} -result {1 {wire_loads: design/armcell.spice: c1 in armcell is not a kit device or a subcircuit, so it can't be drawn}}

test wire_loads-2.5 {a missing extraction is refused} -body {
    set folder [CaseCopy wire_loads_no_extraction]
    file delete $folder/extracted/armcell.spice
    lassign [InFolder $folder -extracted extracted -out design/wired armcell] status output
    list $status [string match "*extracted/armcell.spice*" $output]
} -result {1 1}

# ngspice must join a node written as xstage.shunt to the net shunt inside xstage, or every
# load on an inner net would hang on a net of its own. The kit's devices are stood in for by
# plain elements here, so the test needs ngspice alone.
test wire_loads-3.1 {ngspice joins a load written through an instance to that instance's inner net} -body {
    set folder [makeDirectory wire_loads_ngspice]
    WriteText $folder/deck.sp [join {
        "inner net of a subcircuit reached through its instance"
        ".subckt arm a b"
        "r1 a shunt 1k"
        "r2 shunt b 1k"
        ".ends arm"
        ".subckt cparasitic plus minus c=0"
        "c1 plus minus {c}"
        ".ends cparasitic"
        ".subckt cell a b"
        "xstage a b arm"
        "xw1 xstage.shunt b cparasitic c=1n"
        ".ends cell"
        "v1 in 0 dc 0 ac 1"
        "xcell in 0 cell"
        ".control"
        "set num_threads=1"
        "ac lin 1 159.15k 159.15k"
        "let m = mag(v(xcell.xstage.shunt))"
        "print m"
        ".endc"
        ".end"
    } \n]
    set output [exec ngspice -b $folder/deck.sp 2>@1]
    if {![regexp {m = ([0-9.e+-]+)} $output - magnitude]} {
        error "no reading in: $output"
    }
    # 1 nF at 159 kHz is 1 kohm: the divider gives |1/(2+j)| = 0.447; without the load, 0.5
    expr {abs($magnitude - 0.4472) < 0.001}
} -result 1

# The committed views carry their schematic's lines unchanged, so a size moved in design/
# without make wires fails here even where nothing is extracted
foreach view [glob -nocomplain [file join $root design wired *.spice]] {
    set cell [file rootname [file tail $view]]
    test wire_loads-4.$cell "design/wired/$cell.spice carries design/$cell.spice's subcircuit as it stands" -body {
        lassign [wire_loads::schematic_text [file join $root design $cell.spice] $cell] - body
        lassign [wire_loads::schematic_text $view $cell] - wired
        expr {[lrange $wired 0 [llength $body]-1] eq $body}
    } -result 1
}

cleanupTests
