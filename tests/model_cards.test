# Model card writer, strict reader and module parameter lists

package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] trim]
lappend auto_path [file join [file dirname $here] model]
package require phasetrim
package require phasemodel

set folder [makeDirectory model_cards]
set model_directory $phasemodel::module_directory
set cases_path [file join $here cases model_stages.spice]
set module_names {line_stage_model filter_stage_model stage180_model}

proc WriteText {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc ReadText {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

set modules [dict create]
foreach module $module_names {
    dict set modules {*}[phasemodel::module_parameters [file join $model_directory $module.va]]
}
set case_text [ReadText $cases_path]
set case_cards [phasemodel::read_cards $cases_path $modules]

# Result of a read that must fail: "refused: fault" when the reader raised
# its own error naming the file, or what happened instead.
proc ReadFault {path} {
    if {![catch {phasemodel::read_cards $path $::modules} message options]} {
        return "accepted"
    }
    set code [dict get $options -errorcode]
    if {$code ne {PHASETRIM CARDS} || [string first "$path: " $message] != 0} {
        return "crash ($code): $message"
    }
    return "refused: [string range $message [string length "$path: "] end]"
}

proc TextFault {name text} {
    ReadFault [WriteText $name $text]
}

# Case text with one line replaced
proc Edited {pattern replacement} {
    set lines [split $::case_text \n]
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "no line matches '$pattern'"
    }
    join [lreplace $lines $index $index {*}$replacement] \n
}

# Case text with one parameter of the first card that sets it left out
proc Without {parameter} {
    set count [regsub " $parameter=\\S+" $::case_text "" text]
    if {$count != 1} {
        error "no parameter $parameter in the case"
    }
    return $text
}

set line_card {
    n_s0 1 n_s1 -1
    r_in_s0 101300 l_in_s0 0 c_in_s0 2.699e-14
    r_thru_s0 5.803 l_thru_s0 1.615e-11 c_thru_s0 0
    r_out_s0 101300 l_out_s0 0 c_out_s0 2.772e-14
    r_in_s1 126200 l_in_s1 0 c_in_s1 2.715e-14
    r_thru_s1 0.9949 l_thru_s1 8.156e-11 c_thru_s1 0
    r_out_s1 126200 l_out_s1 0 c_out_s1 2.787e-14
}

# Module parameters
test model_cards-1.1 {line stage module declares the reference parameters} -body {
    lassign [phasemodel::module_parameters [file join $model_directory line_stage_model.va]] \
        module names
    list $module [expr {$names eq [phasemodel::parameter_names line_stage_model]}]
} -result {line_stage_model 1}

test model_cards-1.2 {filter stage module declares the reference parameters} -body {
    lassign [phasemodel::module_parameters [file join $model_directory filter_stage_model.va]] \
        module names
    list $module [expr {$names eq [phasemodel::parameter_names filter_stage_model]}]
} -result {filter_stage_model 1}

test model_cards-1.3 {180-degree stage module declares the reference parameters} -body {
    lassign [phasemodel::module_parameters [file join $model_directory stage180_model.va]] \
        module names
    list $module [llength $names] [expr {$names eq [phasemodel::parameter_names stage180_model]}]
} -result {stage180_model 436 1}

test model_cards-1.4 {a parameter list across lines, with a range and comments} -body {
    set path [WriteText listed.va [join {
        {`include "disciplines.vams"}
        {// parameter real hidden = 1;}
        {module listed (a);}
        {    electrical a;}
        {    parameter real first = 1, /* second = 2, */ third = 3e-12,}
        {        fourth = 4 from [0:inf);}
        {    parameter integer fifth = 5;}
        {endmodule}
    } \n]\n]
    phasemodel::module_parameters $path
} -result {listed {first third fourth fifth}}

# Writer
test model_cards-2.1 {written text of one card} -body {
    set path [file join $folder one.spice]
    phasemodel::write_cards $path "line stage at the trim point\ntypical" \
        [dict create stage1 [list line_stage_model $line_card]]
    ReadText $path
} -result {* line stage at the trim point
* typical

.model stage1 line_stage_model
+ n_s0=1 n_s1=-1 r_in_s0=101300 l_in_s0=0
+ c_in_s0=2.699e-14 r_thru_s0=5.803 l_thru_s0=1.615e-11 c_thru_s0=0
+ r_out_s0=101300 l_out_s0=0 c_out_s0=2.772e-14 r_in_s1=126200
+ l_in_s1=0 c_in_s1=2.715e-14 r_thru_s1=0.9949 l_thru_s1=8.156e-11
+ c_thru_s1=0 r_out_s1=126200 l_out_s1=0 c_out_s1=2.787e-14

* end of model cards
}

test model_cards-2.2 {read-back of written cards is exact} -body {
    set cards [dict create stage1 [list line_stage_model $line_card] \
        stage6 [dict get $case_cards stage6]]
    set path [file join $folder back.spice]
    phasemodel::write_cards $path "" $cards
    set back [phasemodel::read_cards $path $modules]
    set mismatches {}
    foreach name {stage1 stage6} {
        lassign [dict get $cards $name] module parameters
        lassign [dict get $back $name] back_module back_parameters
        if {$back_module ne $module || [dict keys $back_parameters] ne [dict keys $parameters]} {
            lappend mismatches $name
            continue
        }
        dict for {parameter value} $parameters {
            if {[dict get $back_parameters $parameter] != $value} {
                lappend mismatches "$name $parameter"
            }
        }
    }
    list [dict keys $back] $mismatches
} -result {{stage1 stage6} {}}

test model_cards-2.3 {the case file rewritten from its cards is the same text} -body {
    set path [file join $folder rewritten.spice]
    phasemodel::write_cards $path \
        [string range [lindex [split $case_text \n] 0] 2 end] $case_cards
    expr {[ReadText $path] eq $case_text}
} -result 1

test model_cards-2.4 {values are written to 12 digits} -body {
    set path [file join $folder digits.spice]
    phasemodel::write_cards $path "" [dict create stage1 \
        [list line_stage_model [dict replace $line_card r_thru_s0 [expr {1.0 / 3.0}] c_in_s0 1e-14]]]
    regexp -inline {r_thru_s0=\S+} [ReadText $path]
} -result {r_thru_s0=0.333333333333}

test model_cards-2.5 {writer refuses a value that is not a number} -body {
    list [catch {phasemodel::write_cards [file join $folder bad.spice] "" \
        [dict create stage1 [list line_stage_model [dict replace $line_card l_in_s0 1p]]]} \
        message options] [dict get $options -errorcode]
} -result {1 {PHASETRIM VALUE}}

test model_cards-2.6 {writer refuses a comment that reads as the end line} -body {
    list [catch {phasemodel::write_cards [file join $folder bad.spice] \
        "cards\nend of model cards" [dict create stage1 [list line_stage_model $line_card]]} \
        message options] [dict get $options -errorcode]
} -result {1 {PHASETRIM VALUE}}

test model_cards-2.7 {writer refuses two card names that differ only in case} -body {
    list [catch {phasemodel::write_cards [file join $folder bad.spice] "" \
        [dict create stage1 [list line_stage_model $line_card] \
            Stage1 [list line_stage_model $line_card]]} message options] \
        [dict get $options -errorcode]
} -result {1 {PHASETRIM VALUE}}

# Reader
test model_cards-3.1 {case file reads with six cards of their modules} -body {
    dict map {name card} $case_cards {
        list [lindex $card 0] [dict size [lindex $card 1]]
    }
} -result {stage1 {line_stage_model 20} stage2 {line_stage_model 20} stage3 {filter_stage_model 20} stage4 {filter_stage_model 20} stage5 {filter_stage_model 20} stage6 {stage180_model 436}}

test model_cards-3.2 {every cut at a line end is refused} -body {
    set lines [lrange [split $case_text \n] 0 end-1]
    set accepted {}
    for {set count 0} {$count < [llength $lines]} {incr count} {
        set text [join [lrange $lines 0 [expr {$count - 1}]] \n]
        if {$count > 0} {
            append text \n
        }
        set fault [TextFault cut.spice $text]
        if {![string match "refused: *" $fault]} {
            lappend accepted "$count lines: $fault"
        }
    }
    list [llength $lines] $accepted
} -result {149 {}}

test model_cards-3.3 {cut within the last line} -body {
    TextFault cut_end.spice [string range $case_text 0 end-1]
} -result {refused: last line has no line break, so the file may be cut short}

test model_cards-3.4 {cut before the end line} -body {
    TextFault cut_before_end.spice [Edited {^\* end of model cards$} {}]
} -result {refused: has no end line '* end of model cards', so it may be cut short}

test model_cards-3.5 {empty file} -body {
    list [TextFault empty.spice ""] [TextFault blank.spice "\n  \n"]
} -result {{refused: is empty} {refused: is empty}}

test model_cards-3.6 {text after the end line} -body {
    TextFault after_end.spice "$case_text* more\n"
} -result {refused: line 150: text after the end line}

test model_cards-3.7 {blank lines after the end line are accepted} -body {
    set path [WriteText blank_after.spice "$case_text\n\n"]
    dict keys [phasemodel::read_cards $path $modules]
} -result {stage1 stage2 stage3 stage4 stage5 stage6}

test model_cards-3.8 {180-degree card with one parameter dropped} -body {
    TextFault dropped_stage6.spice [Without r_thru_s1_w1_g2_p2]
} -result {refused: line 38: card stage6 sets 435 of the 436 parameters of stage180_model, lacking r_thru_s1_w1_g2_p2}

test model_cards-3.9 {line card with one parameter dropped} -body {
    TextFault dropped_stage1.spice [Without c_out_s1]
} -result {refused: line 3: card stage1 sets 19 of the 20 parameters of line_stage_model, lacking c_out_s1}

test model_cards-3.10 {card of an unknown module} -body {
    TextFault unknown_module.spice [Edited {^\.model stage2 } {{.model stage2 switch_stage_model}}]
} -result {refused: line 10: card stage2 is of unknown module 'switch_stage_model'}

test model_cards-3.11 {repeated parameter} -body {
    TextFault repeated.spice [Edited {^\+ c_thru_s1=0 } {{+ c_thru_s1=0 r_out_s1=126200 l_out_s1=0 c_out_s1=2.787e-14 n_s1=1}}]
} -result {refused: line 8: card stage1 sets n_s1 twice}

test model_cards-3.12 {unknown parameter} -body {
    TextFault unknown_parameter.spice [Edited {^\+ c_thru_s1=0 } {{+ c_thru_s1=0 r_out_s1=126200 l_out_s1=0 c_out_s1=2.787e-14 q_s1=1}}]
} -result {refused: line 8: card stage1: line_stage_model has no parameter 'q_s1'}

test model_cards-3.13 {values that are not numbers} -body {
    set faults {}
    foreach value {2.787e-14p 28f {} nan inf 1e5e3 0x10} {
        lappend faults [TextFault not_number.spice [Edited {^\+ c_thru_s1=0 } \
            [list "+ c_thru_s1=0 r_out_s1=126200 l_out_s1=0 c_out_s1=$value"]]]
    }
    lsort -unique $faults
} -match glob -result {{refused: line 8: card stage1: c_out_s1 '*' is not a number}}

test model_cards-3.14 {malformed lines} -body {
    list \
        [TextFault no_equals.spice [Edited {^\+ c_thru_s1=0 } {{+ c_thru_s1=0 r_out_s1 126200 l_out_s1=0 c_out_s1=2.787e-14}}]] \
        [TextFault spaced.spice [Edited {^\+ c_thru_s1=0 } {{+ c_thru_s1=0 r_out_s1 = 126200 l_out_s1=0 c_out_s1=2.787e-14}}]] \
        [TextFault stray.spice [Edited {^\.model stage2 } {{stage2 line_stage_model}}]] \
        [TextFault short_head.spice [Edited {^\.model stage2 } {{.model stage2}}]] \
        [TextFault early_plus.spice "+ n_s0=1\n$case_text"]
} -result {{refused: line 8: card stage1: 'r_out_s1' is not name=value} {refused: line 8: card stage1: 'r_out_s1' is not name=value} {refused: line 10: malformed line 'stage2 line_stage_model'} {refused: line 10: a card is '.model name module', got '.model stage2'} {refused: line 1: continuation line before any card}}

test model_cards-3.15 {repeated card name, in any case} -body {
    list [TextFault repeated_card.spice [Edited {^\.model stage2 } {{.model stage1 line_stage_model}}]] \
        [TextFault repeated_case.spice [Edited {^\.model stage2 } {{.model STAGE1 line_stage_model}}]]
} -result {{refused: line 10: second card stage1} {refused: line 10: second card STAGE1}}

test model_cards-3.16 {end line only} -body {
    TextFault end_only.spice "* cards\n* end of model cards\n"
} -result {refused: holds no card}

test model_cards-3.17 {parameters on the head line, a bare plus and comments inside a card} -body {
    set lines [list "* hand-written" ".MODEL stage1 line_stage_model n_s0=1 n_s1=-1"]
    set fields [lrange [dict keys $line_card] 2 end]
    foreach {first second} $fields {
        lappend lines "+$first=[dict get $line_card $first] $second=[dict get $line_card $second]" "* inside"
    }
    lappend lines "* end of model cards" ""
    set back [phasemodel::read_cards [WriteText hand.spice [join $lines \n]] $modules]
    expr {[dict get $back stage1] eq [list line_stage_model [dict create {*}$line_card]]}
} -result 1

test model_cards-3.18 {missing file} -body {
    ReadFault [file join $folder absent.spice]
} -match glob -result {refused: cannot be opened (*}

# Values the fitter never writes
# Case text with the first value of a parameter replaced
proc Replaced {args} {
    set text $::case_text
    foreach {parameter value} $args {
        if {![regsub " $parameter=\\S+" $text " $parameter=$value" text]} {
            error "no parameter $parameter in the case"
        }
    }
    return $text
}

proc CubicFault {name args} {
    TextFault $name [Replaced {*}$args]
}

test model_cards-4.1 {negative elements of a two-state card} -body {
    list [TextFault negative_r.spice [Replaced r_thru_s0 -5.803]] \
        [TextFault negative_c.spice [Replaced c_out_s1 -2.787e-14]] \
        [ReadFault [file join $here cases cards_negative_inductance.spice]]
} -result {{refused: line 5: card stage1: r_thru_s0 is -5.803, below zero} {refused: line 8: card stage1: c_out_s1 is -2.787e-14, below zero} {refused: line 7: card stage1: l_thru_s1 is -8.156e-11, below zero}}

test model_cards-4.2 {zero elements of a two-state card are read} -body {
    set path [WriteText zero_elements.spice [Replaced r_thru_s0 0 c_in_s0 0 l_thru_s1 0.0]]
    dict get [lindex [dict get [phasemodel::read_cards $path $modules] stage1] 1] r_thru_s0
} -result 0

test model_cards-4.3 {transformer ratios other than 1 and -1} -body {
    set faults {}
    foreach value {0 2 -2 0.5 -1.0001} {
        lappend faults [TextFault ratio.spice [Replaced n_s1 $value]]
    }
    lappend faults [TextFault ratio6.spice [Edited {^\+ n_s0=1 n_s1=-1 knot1} {{+ n_s0=-3 n_s1=-1 knot1=8 knot2=23}}]]
} -result {{refused: line 4: card stage1: transformer ratio n_s1 is 0, not 1 or -1} {refused: line 4: card stage1: transformer ratio n_s1 is 2, not 1 or -1} {refused: line 4: card stage1: transformer ratio n_s1 is -2, not 1 or -1} {refused: line 4: card stage1: transformer ratio n_s1 is 0.5, not 1 or -1} {refused: line 4: card stage1: transformer ratio n_s1 is -1.0001, not 1 or -1} {refused: line 39: card stage6: transformer ratio n_s0 is -3, not 1 or -1}}

test model_cards-4.4 {ratios written as 1 and -1 in other forms are read} -body {
    set path [WriteText ratio_forms.spice [Replaced n_s0 +1 n_s1 -1.0]]
    dict keys [phasemodel::read_cards $path $modules]
} -result {stage1 stage2 stage3 stage4 stage5 stage6}

test model_cards-4.5 {knots that are not integers from 1 to 30} -body {
    set faults {}
    foreach {knot1 knot2} {8.5 23 0 23 -8 23 8 31 8 23.01} {
        lappend faults [CubicFault knots.spice knot1 $knot1 knot2 $knot2]
    }
    set faults
} -result {{refused: line 39: card stage6: knot1 '8.5' is not an integer from 1 to 30} {refused: line 39: card stage6: knot1 '0' is not an integer from 1 to 30} {refused: line 39: card stage6: knot1 '-8' is not an integer from 1 to 30} {refused: line 39: card stage6: knot2 '31' is not an integer from 1 to 30} {refused: line 39: card stage6: knot2 '23.01' is not an integer from 1 to 30}}

test model_cards-4.6 {knots out of order or equal} -body {
    list [CubicFault swapped.spice knot1 23 knot2 8] [CubicFault equal.spice knot1 12 knot2 12]
} -result {{refused: line 39: card stage6: knot2 8 is not above knot1 23} {refused: line 39: card stage6: knot2 12 is not above knot1 12}}

test model_cards-4.7 {knots at 1 and 30 are read} -body {
    set path [WriteText knot_ends.spice [Replaced knot1 1 knot2 30]]
    dict keys [phasemodel::read_cards $path $modules]
} -result {stage1 stage2 stage3 stage4 stage5 stage6}

# 55.79 - 7.4 x is 3.99 at x = 7 and -3.41 at x = 8, so it holds on string codes
# 0 to 7 and fails at string code 8 (code 40) once the first segment runs that far.
test model_cards-4.8 {a cubic is checked up to its own knot and no further} -body {
    set path [WriteText knot8.spice [Replaced r_thru_s0_w1_g1_p1 -7.4 r_thru_s0_w1_g1_p2 0]]
    list [dict exists [phasemodel::read_cards $path $modules] stage6] \
        [CubicFault knot9.spice r_thru_s0_w1_g1_p1 -7.4 r_thru_s0_w1_g1_p2 0 knot1 9]
} -result {1 {refused: line 76: card stage6: r_thru_s0_w1 is -3.41 at code 40 (segment 1), below zero}}

# 7.6e-14 - 3.2e-14 x + 3.2e-15 x^2 is below zero at x = 4, 5 and 6 only
test model_cards-4.9 {a capacitance below zero inside its segment, with both ends positive} -body {
    CubicFault dip.spice c_in_s0_w0_g2_p0 7.6e-14 c_in_s0_w0_g2_p1 -3.2e-14 c_in_s0_w0_g2_p2 3.2e-15
} -result {refused: line 47: card stage6: c_in_s0_w0 is -8e-16 at code 12 (segment 2), below zero}

# 1.165e-10 - 1.5e-11 x is 1.15e-11 at x = 7 and -3.5e-12 at x = 8 (code 63)
test model_cards-4.10 {an inductance below zero at the last code only} -body {
    CubicFault last_code.spice l_out_s1_w1_g3_p1 -1.5e-11
} -result {refused: line 144: card stage6: l_out_s1_w1 is -3.5e-12 at code 63 (segment 3), below zero}

# c_out_s0_w1 is largest at code 40, 1.1e-15. The fitter keeps a rounding dip
# down to 1e-6 of that where the exact value is zero.
test model_cards-4.11 {rounding below zero of a capacitance is read, three times more is not} -body {
    set path [WriteText rounding.spice [Replaced c_out_s0_w1_g3_p0 -1.1e-21]]
    list [dict exists [phasemodel::read_cards $path $modules] stage6] \
        [CubicFault rounding3.spice c_out_s0_w1_g3_p0 -3.3e-21] \
        [CubicFault rounding3_first.spice c_out_s0_w1_g1_p0 -3.3e-21]
} -result {1 {refused: line 93: card stage6: c_out_s0_w1 is -3.3e-21 at code 55 (segment 3), below zero} {refused: line 91: card stage6: c_out_s0_w1 is -3.3e-21 at code 32 (segment 1), below zero}}

test model_cards-4.12 {a resistance gets no rounding below zero} -body {
    CubicFault resistance.spice r_thru_s1_w0_g3_p0 -1e-9 r_thru_s1_w0_g3_p1 0
} -result {refused: line 105: card stage6: r_thru_s1_w0 is -1e-09 at code 23 (segment 3), below zero}

# 1.2e-15 - 1e-16 x is zero at x = 12, within rounding, and below at x = 13 (code 53)
test model_cards-4.13 {an element of a card that ends the file is checked too} -body {
    set lines [split [Replaced c_out_s1_w1_g2_p1 -1e-16] \n]
    TextFault last_card.spice [join [lrange $lines [lsearch $lines {.model stage6 *}] end] \n]
} -result {refused: line 109: card stage6: c_out_s1_w1 is -1e-16 at code 53 (segment 2), below zero}

# Cards the fitter writes
proc GradedVolts {code} {
    if {$code <= 8} {
        set units [expr {1.3 * $code}]
    } elseif {$code <= 23} {
        set units [expr {10.4 + 1.0 * ($code - 8)}]
    } else {
        set units [expr {25.4 + 1.4 * ($code - 23)}]
    }
    expr {1.2 * $units / 36.6}
}

proc FitCase {name} {
    lindex [phasetrim::touchstone::read [file join $::here cases model_fit_$name.s2p] {28e9}] 0
}

# The committed fit cases, with the 180-degree input capacitor following the
# graded string as a junction does, and 30 fF more at the output with the range
# bank in (codes 0 to 31)
proc FitMatrices {} {
    set matrices [dict create]
    foreach bit {0 1} name {stage1_bit0 stage4_bit1} {
        set s [FitCase $name]
        for {set stage 1} {$stage <= 5} {incr stage} {
            dict set matrices $stage,$bit $s
        }
    }
    foreach state {0 1} name {stage6_select0_code16 stage6_select1_code16} {
        lassign [phasemodel::exact_fit [FitCase $name]] n fitted
        for {set code 0} {$code < 64} {incr code} {
            set branches $fitted
            lset branches 0 2 [expr {5e-14 + 6e-14 / sqrt(1.0 + [GradedVolts [expr {$code % 32}]] / 0.7)}]
            if {$code < 32} {
                lset branches 2 2 [expr {[lindex $branches 2 2] + 3e-14}]
            }
            dict set matrices 6,$state,$code [phasemodel::network_s $n $branches 28e9]
        }
    }
    return $matrices
}

test model_cards-5.1 {cards fitted to the committed fit cases read back unchanged} -body {
    set cards [dict get [phasemodel::fit_cards [FitMatrices]] cards]
    set path [file join $folder fitted.spice]
    phasemodel::write_cards $path "fitted" $cards
    set back [phasemodel::read_cards $path $modules]
    set changed {}
    dict for {name card} $cards {
        lassign $card module parameters
        dict for {parameter value} $parameters {
            if {[dict get [lindex [dict get $back $name] 1] $parameter] != [format %.12g $value]} {
                lappend changed "$name $parameter"
            }
        }
    }
    list [dict keys $back] [dict get [lindex [dict get $back stage6] 1] n_s1] $changed
} -result {{stage1 stage2 stage3 stage4 stage5 stage6} -1 {}}

cleanupTests
