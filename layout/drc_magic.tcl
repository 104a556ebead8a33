# Magic's own DRC, full rules, on the database that make layout saved; exits 1 on any error
# Run from the project's root: magic -dnull -noconsole -rcfile MAGICRC layout/drc_magic.tcl
# The database is checked rather than the GDS, because read back from GDS every cap_cmim
# unit shows MIM.e on all four edges against the TopMetal1 of its own top plate, which
# the kit's KLayout deck passes.
# DRC_TOP names another cell, DRC_DIR the folder of its database
set top rf_core
set mag_dir build/layout
if {[info exists ::env(DRC_TOP)] && $::env(DRC_TOP) ne ""} {
    set top $::env(DRC_TOP)
}
if {[info exists ::env(DRC_DIR)] && $::env(DRC_DIR) ne ""} {
    set mag_dir $::env(DRC_DIR)
}

if {![file exists [file join $mag_dir $top.mag]]} {
    puts stderr "drc-magic: [file join $mag_dir $top.mag] is missing, run make layout"
    exit 2
}

drc off
cd $mag_dir
load $top
select top cell
drc style drc(full)
drc on
drc check
drc catchup

# every rule with its places
set total [drc list count total]
foreach {why boxes} [drc listall why] {
    puts "drc-magic: [llength $boxes] x $why"
    foreach box [lrange $boxes 0 4] {
        puts "    at $box um"
    }
}
if {![string is integer -strict $total]} {
    puts stderr "drc-magic: could not read the error count ($total)"
    exit 2
}
puts "drc-magic: $total errors in $top"
exit [expr {$total == 0 ? 0 : 1}]
