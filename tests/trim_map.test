# Cascade over states and codes, and the trim map's error, reach, spread and model figures

package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root trim]
lappend auto_path [file join $root model]
lappend auto_path [file join $root sim]
package require phasetrim
package require phasesim

proc NumbersMatch {expected actual} {
    set expected [concat {*}[concat {*}$expected]]
    set actual [concat {*}[concat {*}$actual]]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch numbers NumbersMatch

proc Refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted"
    }
    lrange [dict get $options -errorcode] 0 1
}

# Synthetic phase table. State k at code c, string code s = c mod 32, has the phase
#   base - k x 5.625 + offset_k + (s - 16) x slope_k - 6 (the bank's lag, c < 32 only)
# so with state 0 at code 48 and no offset of its own, the error of state k at
# code c is offset_k + (s - 16) x slope_k, less 6 deg below code 32. A state of
# slope 0.25 spans -10 to 3.75 deg over both windows, and steps back 1.75 deg
# from code 31 to code 32.
proc Table {offsets slopes {base 40.0}} {
    set table {}
    for {set k 0} {$k < 64} {incr k} {
        set offset [expr {[dict exists $offsets $k] ? [dict get $offsets $k] : 0.0}]
        set slope [expr {[dict exists $slopes $k] ? [dict get $slopes $k] : 0.25}]
        set row {}
        for {set c 0} {$c < 64} {incr c} {
            set lag [expr {$c < 32 ? 6.0 : 0.0}]
            lappend row [phasetrim::wrap [expr {$base - $k * 5.625 + $offset + ($c % 32 - 16) * $slope - $lag}]]
        }
        lappend table $row
    }
    return $table
}

proc Zeros {} {
    lrepeat 64 [lrepeat 64 0.0]
}

proc SetPoint {table state code value} {
    lset table $state $code $value
    return $table
}

# Matched line of loss magnitude and phase (deg), as an S matrix
proc Line {magnitude deg} {
    set s21 [phasetrim::complex::polar $magnitude $deg]
    list {0.0 0.0} $s21 $s21 {0.0 0.0}
}

# Ideal bits of 0.9 in magnitude. The 180-degree stage moves 0.25 deg a string
# code and lags 6 deg more with the bank in (codes 0 to 31), so it spans -10 to
# 3.75 deg, and in select 1 it lags 13.75 deg more than its step. States 32 to 63
# then need the whole span, which only code 0 (bank in) for select 0 and code 63
# (bank out) for select 1 give.
proc IdealStages {} {
    set matrices [dict create]
    for {set stage 1} {$stage <= 5} {incr stage} {
        dict set matrices $stage,0 [Line 0.9 0.0]
        dict set matrices $stage,1 [Line 0.9 [expr {-5.625 * (1 << ($stage - 1))}]]
    }
    for {set code 0} {$code < 64} {incr code} {
        set phase [expr {($code % 32 - 16) * 0.25 - ($code < 32 ? 6.0 : 0.0)}]
        dict set matrices 6,0,$code [Line 0.9 $phase]
        dict set matrices 6,1,$code [Line 0.9 [expr {-193.75 + $phase}]]
    }
    return $matrices
}

# Cascade and pick
test trim_map-1.1 {phase of the cascade adds the stages' phases, in both windows} -body {
    list [phasetrim::s21_phase_deg [phasetrim::cascade_state [IdealStages] 3 52]] \
        [phasetrim::s21_phase_deg [phasetrim::cascade_state [IdealStages] 3 20]]
} -match numbers -result [list [expr {-16.875 + 1.0}] [expr {-16.875 + 1.0 - 6.0}]]

test trim_map-1.2 {loss of six stages of 0.9} -body {
    lindex [dict get [phasetrim::cascade_table [IdealStages]] losses] 63 63
} -match numbers -result [expr {-6 * 20 * log10(0.9)}]

test trim_map-1.3 {select 0 takes the bank in and select 1 the bank out} -body {
    phasetrim::pick_codes [IdealStages]
} -result [concat [lrepeat 32 0] [lrepeat 32 63]]

set expected {}
for {set k 0} {$k < 64} {incr k} {
    lappend expected [phasetrim::wrap [expr {-$k * 5.625 - 10.0}]]
}
test trim_map-1.4 {each state at its own code} -body {
    phasetrim::cascade_phases [IdealStages] [concat [lrepeat 32 0] [lrepeat 32 63]]
} -match numbers -result $expected

test trim_map-1.5 {a stage missing from the dict is refused} -body {
    Refusal {phasetrim::cascade_state [dict remove [IdealStages] 6,1,7] 40 7}
} -result {PHASETRIM CASCADE}

test trim_map-1.6 {a point beyond the sweep is refused} -body {
    Refusal {phasetrim::at_point [dict create 1,0 [list [Line 0.9 0.0]]] 1}
} -result {PHASETRIM CASCADE}

test trim_map-1.7 {at_point takes the asked point of every sweep} -body {
    dict get [phasetrim::at_point [dict create 1,0 [list [Line 0.9 0.0] [Line 0.5 10.0]]] 1] 1,0
} -match numbers -result [Line 0.5 10.0]

# Errors over the map
test trim_map-2.1 {error adds k x 5.625 and takes state 0 at its code as reference} -body {
    set errors [phasesim::map_errors [Table {5 2.0} {}] 48]
    list [lindex $errors 0 48] [lindex $errors 5 52] [lindex $errors 5 20] [lindex $errors 63 48]
} -match numbers -result {0.0 3.0 -3.0 0.0}

test trim_map-2.2 {another code of state 0 moves every error} -body {
    set errors [phasesim::map_errors [Table {5 2.0} {}] 50]
    list [lindex $errors 5 52] [lindex $errors 5 20]
} -match numbers -result {2.5 -3.5}

test trim_map-2.3 {error is wrapped} -body {
    lindex [phasesim::map_errors [Table {7 179.0} {}] 48] 7 56
} -match numbers -result -179.0

# Reach
test trim_map-3.1 {a state wholly above zero and one wholly below are out of reach, by their nearer end} -body {
    phasesim::reach_misses [phasesim::map_errors [Table {3 15.0 7 -5.0 9 3.0} {}] 48]
} -match numbers -result {{3 5.0} {7 -1.25}}

test trim_map-3.2 {a state whose error straddles zero is in reach} -body {
    phasesim::reach_misses [phasesim::map_errors [Table {9 3.0 10 -3.5} {}] 48]
} -result {}

test trim_map-3.3 {reach holds across the wrap at 180 deg} -body {
    phasesim::reach_misses [phasesim::map_errors [Table {11 177.0} {}] 48]
} -match numbers -result {{11 167.0}}

# State 9 spans 3 to 10.75 deg with the bank out and -3 to 4.75 deg with it in;
# state 10 spans -6 to 1.75 deg with the bank out and -12 to -4.25 deg with it in.
test trim_map-3.4 {reach is over the union of the windows} -body {
    phasesim::reach_misses [phasesim::map_errors [Table {9 7.0 10 -2.0} {}] 48]
} -result {}

test trim_map-4.1 {least trim range over both windows, narrow state first} -body {
    phasesim::least_trim_range [phasesim::map_errors [Table {} {12 0.2 50 0.3}] 48]
} -match numbers -result 12.2

test trim_map-4.2 {least trim range over both windows, narrow state last} -body {
    phasesim::least_trim_range [phasesim::map_errors [Table {} {12 0.3 50 0.2}] 48]
} -match numbers -result 12.2

test trim_map-4.3 {trim range of a state that wraps is its own span} -body {
    phasesim::least_trim_range [phasesim::map_errors [Table {20 178.0} {}] 48]
} -match numbers -result 13.75

# Spread at one code
test trim_map-5.1 {spread and RMS at code 48} -body {
    set spread [phasesim::code_spread [phasesim::map_errors [Table {5 2.0 9 -3.0} {}] 48] 48]
    list [dict get $spread rms_deg] [dict get $spread spread_deg]
} -match numbers -result [list [expr {sqrt(13.0 / 63)}] 5.0]

test trim_map-5.2 {state 0 counts at zero in the spread} -body {
    set offsets [dict create]
    for {set k 1} {$k < 64} {incr k} { dict set offsets $k 2.0 }
    dict get [phasesim::code_spread [phasesim::map_errors [Table $offsets {}] 48] 48] spread_deg
} -match numbers -result 2.0

test trim_map-5.3 {spread is taken at the asked code, against state 0 at that code} -body {
    set errors [phasesim::map_errors [Table {5 2.0} {5 0.5}] 10]
    list [dict get [phasesim::code_spread $errors 52] spread_deg] [dict get [phasesim::code_spread $errors 8] spread_deg]
} -match numbers -result {3.0 0.0}

# Model against transistors
test trim_map-6.1 {worst difference and misses, larger first} -body {
    set model [SetPoint [SetPoint [SetPoint [Zeros] 3 4 0.9] 10 20 -0.7] 11 0 0.4]
    set differences [phasesim::model_differences [Zeros] $model 0.5]
    list [dict get $differences worst_deg] {*}[dict get $differences misses]
} -match numbers -result {0.9 {3 4 0.9} {10 20 -0.7}}

test trim_map-6.2 {worst difference and misses, larger last} -body {
    set model [SetPoint [SetPoint [SetPoint [Zeros] 3 4 0.7] 10 20 -0.9] 11 0 0.4]
    dict get [phasesim::model_differences [Zeros] $model 0.5] worst_deg
} -match numbers -result 0.9

test trim_map-6.3 {difference is model less transistors, wrapped} -body {
    set transistors [SetPoint [Zeros] 2 2 179.8]
    set model [SetPoint [Zeros] 2 2 -179.6]
    dict get [phasesim::model_differences $transistors $model 0.5] misses
} -match numbers -result {{2 2 0.6}}

# Refusals
test trim_map-7.1 {a table short of a state is refused} -body {
    Refusal {phasesim::map_errors [lrange [Table {} {}] 0 62] 48}
} -result {PHASETRIM MAP}

test trim_map-7.2 {a table short of a code is refused} -body {
    set table [Table {} {}]
    lset table 40 [lrange [lindex $table 40] 0 62]
    Refusal {phasesim::reach_misses $table}
} -result {PHASETRIM MAP}

test trim_map-7.3 {a value that is not a number is refused} -body {
    Refusal {phasesim::least_trim_range [SetPoint [Zeros] 17 9 nan]}
} -result {PHASETRIM MAP}

test trim_map-7.4 {a reference code beyond both windows is refused} -body {
    Refusal {phasesim::map_errors [Table {} {}] 64}
} -result {PHASETRIM MAP}

test trim_map-7.7 {a table of one window is refused} -body {
    Refusal {phasesim::reach_misses [lmap row [Table {} {}] {lrange $row 32 end}]}
} -result {PHASETRIM MAP}

test trim_map-7.5 {a model table short of a state is refused} -body {
    Refusal {phasesim::model_differences [Zeros] [lrange [Zeros] 1 end] 0.5}
} -result {PHASETRIM MAP}

test trim_map-7.6 {a garbled loss table is not written} -body {
    set path [makeFile {} trim_map_refused.csv]
    Refusal {phasesim::write_map $path [Zeros] [SetPoint [Zeros] 0 0 1.2.3] [Zeros] [Zeros]}
} -result {PHASETRIM MAP}

# Files
test trim_map-8.1 {map file has a header and one row a point} -body {
    set path [makeFile {} trim_map.csv]
    set errors [SetPoint [Zeros] 63 63 -1.25]
    set losses [SetPoint [Zeros] 63 63 12.5]
    phasesim::write_map $path $errors $losses [SetPoint $errors 63 63 -1.5] [SetPoint $losses 63 63 12.0]
    set lines [split [string trim [viewFile trim_map.csv]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {4097 state,code,phase_error_deg,loss_db,model_phase_error_deg,model_loss_db 63,63,-1.2500,12.5000,-1.5000,12.0000}

test trim_map-8.2 {misses file lists reach and model misses} -body {
    set path [makeFile {} trim_map_misses.txt]
    phasesim::write_misses $path {{3 6.0} {7 -1.25}} [dict create trim_point {} corner {{10 20 -0.7}}]
    lsearch -all -inline -not [split [string trim [viewFile trim_map_misses.txt]] \n] #*
} -result {{out_of_reach 3 6.0000} {out_of_reach 7 -1.2500} {model_miss corner 10 20 -0.7000}}

test trim_map-8.3 {card networks give a two-port a stage state and a 180-degree code} -body {
    set modules [dict create]
    foreach module {line_stage_model filter_stage_model stage180_model} {
        dict set modules {*}[phasemodel::module_parameters [file join $root model $module.va]]
    }
    set cards [phasemodel::read_cards [file join $here cases model_stages.spice] $modules]
    dict size [phasesim::card_matrices $cards 28e9]
} -result 138

# Summary of five runs
proc RunFolders {directory corners} {
    foreach corner $corners {
        set run [file join $directory spec trim_map $corner]
        file mkdir $run
        set channel [open [file join $run figures.txt] w]
        foreach name {state0_code trim_point_rms_deg corner_rms_deg rail_codes untrimmed_code16_rms_deg
            untrimmed_code16_spread_deg least_trim_range_deg reach_margin_deg out_of_reach_worst_deg
            model_difference_worst_deg model_code_differences fit_residual_worst_deg} {
            puts $channel "$name = 1.5000"
        }
        puts $channel "bank_in_states = 30"
        puts $channel "out_of_reach_states = 1"
        puts $channel "model_misses = 0"
        close $channel
        set channel [open [file join $run misses.txt] w]
        puts $channel "# out_of_reach state outside_deg (trim point)"
        puts $channel "out_of_reach 14 0.7653"
        close $channel
    }
}

proc Summary {directory} {
    set out [file join $directory summary.md]
    if {[catch {exec [info nameofexecutable] [file join $::root benches trim_map_summary.tcl] $directory $out 2>@1} message]} {
        return [list failed $message]
    }
    viewFile summary.md $directory
}

set all_corners {typical slow fast cold_high_supply hot_low_supply}

test trim_map-9.1 {summary of five runs lists the state out of reach} -body {
    set directory [makeDirectory summary_five]
    RunFolders $directory $all_corners
    string match "*| hot_low_supply | 14 (+0.77) |*" [Summary $directory]
} -result 1

test trim_map-9.2 {summary fails on a missing run folder} -body {
    set directory [makeDirectory summary_four]
    RunFolders $directory [lrange $all_corners 0 3]
    lindex [Summary $directory] 0
} -result failed

test trim_map-9.3 {summary fails where the misses disagree with the count} -body {
    set directory [makeDirectory summary_count]
    RunFolders $directory $all_corners
    set channel [open [file join $directory spec trim_map slow misses.txt] a]
    puts $channel "out_of_reach 20 -0.5000"
    close $channel
    lindex [Summary $directory] 0
} -result failed

test trim_map-9.4 {summary fails on an unread figure line} -body {
    set directory [makeDirectory summary_garbled]
    RunFolders $directory $all_corners
    set channel [open [file join $directory spec trim_map fast figures.txt] a]
    puts $channel "rail_codes = many"
    close $channel
    lindex [Summary $directory] 0
} -result failed

cleanupTests
