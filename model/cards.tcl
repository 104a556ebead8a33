# Model modules and their card files

namespace eval phasemodel {
    variable module_directory $::phasemodel::directory
    variable openvaf openvaf
    variable end_line "* end of model cards"
    variable parameters_per_line 4
}

# Compiler
proc phasemodel::compile {va_path out_dir} {
    variable openvaf
    set program [auto_execok $openvaf]
    if {$program eq ""} {
        throw {PHASETRIM MODEL} "openvaf is not installed (no '$openvaf' on PATH), so $va_path cannot be compiled"
    }
    if {![file readable $va_path]} {
        throw {PHASETRIM MODEL} "$va_path cannot be read"
    }
    file mkdir $out_dir
    set osdi [file normalize [file join $out_dir [file rootname [file tail $va_path]].osdi]]
    file delete $osdi

    # OpenVAF tunes the code for the machine it runs on unless told otherwise,
    # and an .osdi built that way can fault on an older CI machine.
    if {[catch {exec {*}$program --target_cpu generic -o $osdi $va_path 2>@1} log]} {
        set log [regsub -all {\x1b\[[0-9;]*m} $log ""]
        set log [string trim [regsub {child process exited abnormally$} $log ""]]
        throw {PHASETRIM MODEL} "openvaf refused $va_path:\n$log"
    }
    if {![file exists $osdi]} {
        throw {PHASETRIM MODEL} "openvaf wrote no $osdi"
    }
    return $osdi
}

# Module source with its local includes in place. An include that is not
# beside the file is one of OpenVAF's own (disciplines.vams) and is left out.
proc phasemodel::ExpandedSource {path {depth 0}} {
    if {$depth > 8} {
        throw {PHASETRIM MODEL} "$path: includes nest deeper than 8"
    }
    if {[catch {open $path r} channel]} {
        throw {PHASETRIM MODEL} "$path cannot be opened ($channel)"
    }
    set text [read $channel]
    close $channel

    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all -line {//.*$} $text ""]
    set expanded ""
    foreach line [split $text \n] {
        if {[regexp {^\s*`include\s+"([^"]+)"} $line -> name]} {
            set included [file join [file dirname $path] $name]
            if {[file exists $included]} {
                append expanded [ExpandedSource $included [expr {$depth + 1}]] \n
            }
            continue
        }
        append expanded $line \n
    }
    return $expanded
}

# {module_name {parameter names in declaration order}} of a Verilog-A file
proc phasemodel::module_parameters {va_path} {
    set text [ExpandedSource $va_path]
    set modules [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_]*)} $text]
    if {[llength $modules] != 2} {
        throw {PHASETRIM MODEL} "$va_path: expected one module, found [expr {[llength $modules] / 2}]"
    }
    set module [lindex $modules 1]

    set names {}
    foreach {- list} [regexp -all -inline {\mparameter\s+(?:real|integer)\s+([^;]*);} $text] {
        foreach declaration [split $list ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=} $declaration -> name]} {
                throw {PHASETRIM MODEL} "$va_path: cannot read parameter declaration '[string trim $declaration]'"
            }
            lappend names $name
        }
    }
    list $module $names
}

# Card writer
proc phasemodel::write_cards {path comment cards} {
    variable end_line
    variable parameters_per_line
    set lines {}
    if {$comment ne ""} {
        foreach line [split $comment \n] {
            set line [string trimright "* $line"]
            if {$line eq $end_line} {
                throw {PHASETRIM VALUE} "comment line '$line' would read as the end line"
            }
            lappend lines $line
        }
    }

    set seen {}
    dict for {name card} $cards {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            throw {PHASETRIM VALUE} "card name '$name' is not a SPICE name"
        }
        if {[string tolower $name] in $seen} {
            throw {PHASETRIM VALUE} "card name '$name' is given twice, since SPICE ignores case"
        }
        lappend seen [string tolower $name]
        if {[llength $card] != 2} {
            throw {PHASETRIM VALUE} "card $name: expected {module parameters}, got [llength $card] items"
        }
        lassign $card module parameters
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $module]} {
            throw {PHASETRIM VALUE} "card $name: module '$module' is not a Verilog-A name"
        }
        if {[dict size $parameters] == 0} {
            throw {PHASETRIM VALUE} "card $name has no parameters"
        }

        set fields {}
        dict for {parameter value} $parameters {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $parameter]} {
                throw {PHASETRIM VALUE} "card $name: parameter '$parameter' is not a Verilog-A name"
            }
            ::phasetrim::CheckNumbers "card $name $parameter" [list $value] 1
            lappend fields $parameter=[format %.12g $value]
        }
        lappend lines "" ".model $name $module"
        for {set first 0} {$first < [llength $fields]} {incr first $parameters_per_line} {
            set last [expr {$first + $parameters_per_line - 1}]
            lappend lines "+ [join [lrange $fields $first $last] " "]"
        }
    }
    lappend lines "" $end_line

    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts $channel [join $lines \n]
    close $channel
}

# Strict card reader
proc phasemodel::Refuse {path message} {
    throw {PHASETRIM CARDS} "$path: $message"
}

# A card missing a parameter would run on the module's default, so every
# parameter must be present.
proc phasemodel::CheckCardComplete {path card modules} {
    lassign $card name module parameters number
    set expected [dict get $modules $module]
    if {[dict size $parameters] != [llength $expected]} {
        set missing [lmap parameter $expected {
            if {[dict exists $parameters $parameter]} continue
            set parameter
        }]
        Refuse $path "line $number: card $name sets [dict size $parameters] of the\
            [llength $expected] parameters of $module, lacking [join [lrange $missing 0 4] {, }]"
    }
}

# Values the fitter never writes
# What is refused was read from model_fit.tcl. branch_elements gives every
# resistance as 1/g or g/|y|^2 with g > 0, and an inductance or capacitance of
# exactly 0 where the branch has none, so 0 is written and a negative value is
# not. The 1e6 resistances are only the modules' defaults for an open shunt
# branch, and a card never runs on them because it must set every parameter.
# The ratio is 1 or -1 and the knots are the integers of its knots variable.
proc phasemodel::CheckCardValues {path card} {
    lassign $card name module parameters number lines

    dict for {parameter value} $parameters {
        if {[string match n_* $parameter] && $value != 1 && $value != -1} {
            Refuse $path "line [dict get $lines $parameter]: card $name:\
                transformer ratio $parameter is $value, not 1 or -1"
        }
        if {[regexp {^[rlc]_[a-z]+_s[0-9]+$} $parameter] && $value < 0.0} {
            Refuse $path "line [dict get $lines $parameter]: card $name:\
                $parameter is $value, below zero"
        }
    }

    if {![dict exists $parameters knot1]} {
        return
    }
    CheckKnots $path $name $parameters $lines
    CheckCubics $path $name $parameters $lines
}

proc phasemodel::CheckKnots {path name parameters lines} {
    variable string_code_count
    set last [expr {$string_code_count - 2}]
    foreach knot {knot1 knot2} {
        set value [dict get $parameters $knot]
        if {$value != floor($value) || $value < 1 || $value > $last} {
            Refuse $path "line [dict get $lines $knot]: card $name:\
                $knot '$value' is not an integer from 1 to $last"
        }
    }
    if {[dict get $parameters knot1] >= [dict get $parameters knot2]} {
        Refuse $path "line [dict get $lines knot2]: card $name: knot2\
            [dict get $parameters knot2] is not above knot1 [dict get $parameters knot1]"
    }
}

# Each element must hold at every code of every segment of both windows,
# evaluated as the module does. The fitter lets an inductance or capacitance dip
# below zero by up to zero_fraction of the element's largest value in its window,
# where the exact value is zero. The reader sees only the cubics, so it allows
# twice that fraction of the largest cubic value, to cover the fit's own error. A
# resistance is never zero in the fit, so the fitter keeps none below zero and
# neither does the reader.
proc phasemodel::CheckCubics {path name parameters lines} {
    variable string_code_count
    variable zero_fraction
    set knot1 [dict get $parameters knot1]
    set knot2 [dict get $parameters knot2]

    dict for {parameter -} $parameters {
        if {![string match *_g1_p0 $parameter]} {
            continue
        }
        if {![regexp {^(([rlc])_[a-z]+_s[0-9]+_w([0-9]+))_g1_p0$} $parameter -> stem element window]} {
            Refuse $path "line [dict get $lines $parameter]: card $name: $parameter is no element of a window"
        }
        set values {}
        for {set string_code 0} {$string_code < $string_code_count} {incr string_code} {
            lassign [segment $string_code $knot1 $knot2] segment x
            set value 0.0
            foreach power {3 2 1 0} {
                set value [expr {$value * $x + [dict get $parameters ${stem}_g${segment}_p$power]}]
            }
            lappend values [list [expr {$window * $string_code_count + $string_code}] $segment $value]
        }

        set floor 0.0
        if {$element ne "r"} {
            set largest [tcl::mathfunc::max {*}[lmap entry $values {expr {abs([lindex $entry 2])}}]]
            set floor [expr {-2.0 * $zero_fraction * $largest}]
        }
        foreach entry $values {
            lassign $entry code segment value
            if {$value < $floor} {
                Refuse $path [format "line %d: card %s: %s is %.4g at code %d (segment %d), below zero" \
                    [dict get $lines ${stem}_g${segment}_p0] $name $stem $value $code $segment]
            }
        }
    }
}

# Returns the dict card_name -> {module parameters}
proc phasemodel::read_cards {path modules} {
    variable end_line
    if {[catch {open $path r} channel]} {
        Refuse $path "cannot be opened ($channel)"
    }
    fconfigure $channel -translation auto -encoding utf-8
    set text [read $channel]
    close $channel

    if {[string trim $text] eq ""} {
        Refuse $path "is empty"
    }
    if {[string index $text end] ne "\n"} {
        Refuse $path "last line has no line break, so the file may be cut short"
    }

    set cards [dict create]
    set names {}
    set card ""
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            Refuse $path "line $number: text after the end line"
        }
        if {$line eq $end_line} {
            set ended 1
            continue
        }
        if {[string index $line 0] eq "*"} {
            continue
        }

        # card head, then its parameters on the same and following lines
        set tokens [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.model\s} $line]} {
            if {[llength $tokens] < 3} {
                Refuse $path "line $number: a card is '.model name module', got '$line'"
            }
            if {$card ne ""} {
                CheckCardComplete $path $card $modules
                CheckCardValues $path $card
                lassign $card name module parameters
                dict set cards $name [list $module $parameters]
            }
            lassign $tokens - name module
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                Refuse $path "line $number: card name '$name' is not a SPICE name"
            }
            if {[string tolower $name] in $names} {
                Refuse $path "line $number: second card $name"
            }
            lappend names [string tolower $name]
            if {![dict exists $modules $module]} {
                Refuse $path "line $number: card $name is of unknown module '$module'"
            }
            set card [list $name $module [dict create] $number [dict create]]
            set fields [lrange $tokens 3 end]
        } elseif {[string index $line 0] eq "+"} {
            if {$card eq ""} {
                Refuse $path "line $number: continuation line before any card"
            }
            set fields [regexp -all -inline {\S+} [string range $line 1 end]]
        } else {
            Refuse $path "line $number: malformed line '$line'"
        }

        lassign $card name module parameters - lines
        set known [dict get $modules $module]
        foreach field $fields {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $field -> parameter value]} {
                Refuse $path "line $number: card $name: '$field' is not name=value"
            }
            if {$parameter ni $known} {
                Refuse $path "line $number: card $name: $module has no parameter '$parameter'"
            }
            if {[dict exists $parameters $parameter]} {
                Refuse $path "line $number: card $name sets $parameter twice"
            }
            if {![::phasetrim::IsNumber $value]} {
                Refuse $path "line $number: card $name: $parameter '$value' is not a number"
            }
            dict set parameters $parameter $value
            dict set lines $parameter $number
        }
        lset card 2 $parameters
        lset card 4 $lines
    }

    if {!$ended} {
        Refuse $path "has no end line '$end_line', so it may be cut short"
    }
    if {$card eq ""} {
        Refuse $path "holds no card"
    }
    CheckCardComplete $path $card $modules
    CheckCardValues $path $card
    lassign $card name module parameters
    dict set cards $name [list $module $parameters]
    return $cards
}
