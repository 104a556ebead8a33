# Production trim procedure of the 6-bit phase shifter

namespace eval phasetrim {
    variable directory [file dirname [file normalize [info script]]]
    variable pi [expr {acos(-1.0)}]
    variable state_count 64
    variable code_count 64
    # middle of the string with the range bank out, the code of the untrimmed figures
    variable mid_code 48
    variable lsb_deg 5.625
}

# Number checks
proc phasetrim::IsNumber {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Every refused input raises an error whose errorcode starts with PHASETRIM,
# so a caller can tell it from a fault in the code.
proc phasetrim::CheckNumbers {what values {count ""}} {
    if {$count ne "" && [llength $values] != $count} {
        throw {PHASETRIM VALUE} "$what: expected $count values, got [llength $values]"
    }
    foreach value $values {
        if {![IsNumber $value]} {
            throw {PHASETRIM VALUE} "$what: '$value' is not a number"
        }
    }
}

source [file join $phasetrim::directory network.tcl]
source [file join $phasetrim::directory touchstone.tcl]
source [file join $phasetrim::directory pick.tcl]
source [file join $phasetrim::directory codes.tcl]
source [file join $phasetrim::directory cascade.tcl]
source [file join $phasetrim::directory channels.tcl]
source [file join $phasetrim::directory production.tcl]

package provide phasetrim 1.0
