# Each bit's step at a trim point against the typical trim point

# Typical trim point of a corner's header
# The process and passive sections of the kit's corner libraries go to their typical
# ones, mismatch sections included, so a sample keeps its own draws.
namespace eval phasesim::stages {
    variable typical_sections {
        cornerMOSlv.lib {mos_(tt|ss|ff|sf|fs)} mos_tt
        cornerMOShv.lib {mos_(tt|ss|ff|sf|fs)} mos_tt
        cornerRES.lib {res_(typ|bcs|wcs)} res_typ
        cornerCAP.lib {cap_(typ|bcs|wcs)} cap_typ
        cornerHBT.lib {hbt_(typ|bcs|wcs)} hbt_typ
        cornerDIO.lib {dio_(tt|ss|ff)} dio_tt
    }
}

proc phasesim::stages::header_typical {header temp vdd} {
    variable typical_sections
    set lines {}
    set seen {}
    foreach line [split [header_at $header $temp $vdd] "\n"] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s+(\S+)\s*$} $line -> path section]} {
            set file [file tail $path]
            set known 0
            foreach {library pattern typical} $typical_sections {
                if {$file ne $library} continue
                if {![regexp "^${pattern}(_mismatch)?\$" $section -> - mismatch]} {
                    Refuse "section $section of $file has no typical counterpart"
                }
                set line ".lib $path $typical$mismatch"
                lappend seen $library
                set known 1
            }
            if {!$known} {
                Refuse "library $file is not one of the kit's corner libraries"
            }
        }
        lappend lines $line
    }
    foreach library {cornerMOSlv.lib cornerCAP.lib} {
        if {$library ni $seen} {
            Refuse "header loads no $library, so its typical trim point is unknown"
        }
    }
    join $lines "\n"
}

# Step of each bit in the cascade, every other bit in its reference state
# matrices: dict stage,bit of the six stages, the 180-degree stage at one code
proc phasesim::chain_steps {matrices} {
    set steps {}
    for {set stage 1} {$stage <= 6} {incr stage} {
        set reference {}
        set delay {}
        for {set other 1} {$other <= 6} {incr other} {
            foreach bit {0 1} {
                if {![dict exists $matrices $other,$bit]} {
                    throw {PHASETRIM CASCADE} "no two-port of stage $other, bit $bit"
                }
            }
            lappend reference [dict get $matrices $other,0]
            lappend delay [dict get $matrices $other,[expr {$other == $stage}]]
        }
        lappend steps [step_deg [cascade $reference] [cascade $delay]]
    }
    return $steps
}

# Change of each bit's step between two trim points, wrapped
proc phasesim::step_moves {from_matrices to_matrices} {
    lmap from [chain_steps $from_matrices] to [chain_steps $to_matrices] {
        Wrap [expr {$to - $from}]
    }
}
