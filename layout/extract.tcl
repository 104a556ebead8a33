# Capacitance-only extraction of a drawn cell from its GDS, for layout/merge_fingers.tcl

# Inputs and outputs
# EXTRACT_GDS, EXTRACT_TOP and EXTRACT_OUT override the core's defaults. The
# netlist goes to OUT.raw.spice and Magic's .ext file to OUT.ext/TOP.ext.
proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set gds [file normalize [setting EXTRACT_GDS build/layout/rf_core.gds]]
set top [setting EXTRACT_TOP rf_core]
set out [file normalize [setting EXTRACT_OUT build/layout/rf_core]]
set work $out.ext
file delete -force $work $out.raw.spice
file mkdir $work

# Read the layout
if {![file exists $gds]} {
    puts stderr "extract: no $gds"
    exit 1
}
gds read $gds
if {[cellname list exists $top] eq "0"} {
    puts stderr "extract: $gds holds no cell $top"
    exit 1
}

# Flatten before extracting. Extracted with hierarchy, Magic corrects each
# cell's substrate capacitance for the shapes above it by negative capacitors,
# and on this layout they came out too large (-41 fF in all on out). Flat, every
# finger also keeps its own share of the diffusion.
cellname rename $top ${top}_drawn
load ${top}_drawn
flatten $top
load $top

# Extract, capacitance only
cd $work
extract no resistance
extract do capacitance
extract do coupling
extract all

# Magic's netlist, and its .ext beside it for the resistor bodies
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice renumber off
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice -o $out.raw.spice

quit -noprompt
