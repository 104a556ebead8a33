#!/usr/bin/env tclsh
# Drift table from the run folders of `make drift`, as Markdown

set bits {5.625 11.25 22.5 45 90 180}
set factors {v108 "1.08 V" v132 "1.32 V" tm40 "-40 C" t85 "85 C"}

proc fail {message} {
    puts stderr "drift_table: $message"
    exit 1
}

# Figures printed by the trim bench in one run folder, as a dict
proc read_figures {folder} {
    set logs [glob -nocomplain -directory $folder spec/trim/*/command.log]
    if {[llength $logs] != 1} {
        fail "$folder holds [llength $logs] trim logs, expected one"
    }
    set channel [open [lindex $logs 0] r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {![dict size $figures]} {
        fail "$folder: the trim bench printed no figures"
    }
    return $figures
}

if {$argc == 0} {
    fail "no run folders given"
}

# Two tables, each with a row for every run: the phase of each stage's two
# states alone, then each bit's step alone and in the chain
proc print_table {title pairs} {
    global bits logs
    puts "$title\n"
    set header "| Process | Change |"
    set rule "|---|---|"
    foreach bit $bits {
        append header " $bit deg |"
        append rule "---|"
    }
    if {$pairs eq "steps"} {
        append header " Chain drift RMS |"
        append rule "---|"
    }
    puts $header
    puts $rule
    foreach {corner factor figures} $logs {
        set row "| $corner | [dict get $::factors $factor] |"
        for {set bit 0} {$bit < [llength $bits]} {incr bit} {
            if {$pairs eq "states"} {
                set names [list reference_drift_bit${bit}_deg delay_drift_bit${bit}_deg]
            } else {
                set names [list step_drift_bit${bit}_deg chain_step_drift_bit${bit}_deg]
            }
            set values {}
            foreach name $names {
                if {![dict exists $figures $name]} {
                    fail "the $corner-$factor run printed no $name"
                }
                lappend values [dict get $figures $name]
            }
            append row [format " %+.2f / %+.2f |" {*}$values]
        }
        if {$pairs eq "steps"} {
            if {![dict exists $figures drift_rms_deg]} {
                fail "the $corner-$factor run printed no drift_rms_deg"
            }
            append row [format " %.2f |" [dict get $figures drift_rms_deg]]
        }
        puts $row
    }
    puts ""
}

set logs {}
foreach path $argv {
    if {![regexp {^([a-z]+)-([a-z0-9]+)$} [file tail $path] -> corner factor]} {
        fail "$path is not named CORNER-FACTOR"
    }
    if {![dict exists $factors $factor]} {
        fail "$path: unknown factor $factor"
    }
    lappend logs $corner $factor [read_figures $path]
}

print_table "Phase change of each stage alone, reference state / delay state (deg)" states
print_table "Step change of each bit, alone / in the chain (deg)" steps
