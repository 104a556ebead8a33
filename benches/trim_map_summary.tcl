#!/usr/bin/env tclsh
# Summary of the trim map runs at the five corners, as Markdown

set corners {typical slow fast cold_high_supply hot_low_supply}

# Figures in table order, with their row titles
set rows {
    state0_code                 "Code of state 0"
    trim_point_rms_deg          "RMS phase error after trim, trim point (deg)"
    corner_rms_deg              "RMS phase error, trim-point codes held at the corner (deg)"
    rail_codes                  "States at a rail code (0 or 63)"
    bank_in_states              "States trimmed with the range bank in (codes 0 to 31)"
    untrimmed_code16_rms_deg    "Untrimmed RMS error at code 48 (deg)"
    untrimmed_code16_spread_deg "Untrimmed spread at code 48, lowest to highest (deg)"
    least_trim_range_deg        "Least in-chain trim range (deg)"
    reach_margin_deg            "Reach margin, range less spread (deg)"
    out_of_reach_states         "States out of reach"
    out_of_reach_worst_deg      "Farthest out of reach (deg)"
    model_difference_worst_deg  "Model against transistors, worst point (deg)"
    model_misses                "Model points more than 0.5 deg off"
    model_code_differences      "Codes the model picks otherwise"
    fit_residual_worst_deg      "Model fit residual, worst (deg)"
}

proc fail {message} {
    puts stderr "trim_map_summary: $message"
    exit 1
}

proc read_lines {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split [string trimright $text \n] \n
}

proc read_figures {path} {
    set figures [dict create]
    foreach line [read_lines $path] {
        if {![regexp {^([a-z0-9_]+) = ([-+]?[0-9]+(\.[0-9]+)?)$} $line -> name value]} {
            fail "$path: cannot read '$line'"
        }
        dict set figures $name $value
    }
    foreach {name title} $::rows {
        if {![dict exists $figures $name]} {
            fail "$path lacks $name"
        }
    }
    return $figures
}

# {reach model} lists from misses.txt
proc read_misses {path} {
    set number {[-+]?[0-9]+\.[0-9]+}
    set reach {}
    set model {}
    foreach line [read_lines $path] {
        if {[string index $line 0] eq "#"} continue
        if {[regexp "^out_of_reach (\[0-9\]+) ($number)\$" $line -> state outside]} {
            lappend reach [list $state $outside]
        } elseif {[regexp "^model_miss (trim_point|corner) (\[0-9\]+) (\[0-9\]+) ($number)\$" $line -> map state code difference]} {
            lappend model [list $map $state $code $difference]
        } else {
            fail "$path: cannot read '$line'"
        }
    }
    list $reach $model
}

if {$argc != 2} {
    fail "usage: tclsh benches/trim_map_summary.tcl RUNS_DIRECTORY SUMMARY_PATH"
}
lassign $argv runs_directory summary_path

foreach corner $corners {
    set run [file join $runs_directory spec trim_map $corner]
    if {![file isdirectory $run]} {
        fail "run folder $run is missing"
    }
    set figures($corner) [read_figures [file join $run figures.txt]]
    lassign [read_misses [file join $run misses.txt]] reach($corner) model($corner)
    if {[llength $reach($corner)] != [dict get $figures($corner) out_of_reach_states]} {
        fail "$run: misses.txt lists [llength $reach($corner)] states out of reach, figures.txt counts\
            [dict get $figures($corner) out_of_reach_states]"
    }
    if {[llength $model($corner)] != [dict get $figures($corner) model_misses]} {
        fail "$run: misses.txt lists [llength $model($corner)] model misses, figures.txt counts\
            [dict get $figures($corner) model_misses]"
    }
}

set lines [list "# Trim map" ""]
lappend lines "Each corner's die is trimmed at 27 C and 1.2 V on its own process and passives, and its codes\
    are held at the corner. Every figure comes from the cascade of the stage two-ports at 28 GHz (the\
    extracted core and bits with their straps), and the model's from the cascade of the cards\
    fitted to them. Runs: `$runs_directory`." ""
lappend lines "| Figure | [join $corners { | }] |"
lappend lines "|---|[string repeat ---| [llength $corners]]"
foreach {name title} $rows {
    lappend lines "| $title | [join [lmap corner $corners {dict get $figures($corner) $name}] { | }] |"
}

lappend lines "" "## States out of reach at the trim point" ""
lappend lines "The error of these states over the 64 codes, both windows of the range bank, does not\
    reach zero, so they rest at a rail code. The figure is the error left at the nearer end of their\
    reach, above zero where the state leads its ideal phase at every code." ""
lappend lines "| Corner | States (deg outside) |" "|---|---|"
foreach corner $corners {
    set text [join [lmap miss $reach($corner) {format "%d (%+.2f)" {*}$miss}] ", "]
    if {$text eq ""} {
        set text "none"
    }
    lappend lines "| $corner | $text |"
}

lappend lines "" "## Model misses" ""
set count 0
foreach corner $corners {
    incr count [llength $model($corner)]
}
if {$count == 0} {
    lappend lines "No point of either map at any corner has the model more than 0.5 deg from the transistors."
} else {
    lappend lines "| Corner | Map | State | Code | Model less transistors (deg) |" "|---|---|---|---|---|"
    foreach corner $corners {
        foreach miss $model($corner) {
            lappend lines "| $corner | [join $miss { | }] |"
        }
    }
}

set channel [open $summary_path w]
puts $channel [join $lines \n]
close $channel
