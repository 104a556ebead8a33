# Joint sizing of the five phase bits on the cascade of their stage two-ports

package require math::linearalgebra

namespace eval phasesim::sizing {
    # Sizes the search moves, in this order: each bit's coil (xl) and the sizes of its
    # drawn cell (xs), which sizing_chain takes from the cell's own file. The one-finger
    # bypass of xs3 is left out, so that bit keeps switching its shunt capacitance alone.
    variable all_names {
        xl1.ind xs1.wsw
        xl2.ind xs2.wsw
        xl3.ind xs3.cw xs3.wsh
        xl4.ind xs4.cw xs4.wbyp xs4.wsh
        xl5.ind xs5.cw xs5.wbyp xs5.wsh
    }

    # The coils alone move without redrawing a cell, so a search of them alone runs on
    # the drawn cells as extracted.
    variable coil_names {xl1.ind xl2.ind xl3.ind xl4.ind xl5.ind}

    # Sizes of the search now running, one of the two sets above
    variable names $all_names

    # Each size is perturbed by this step in its logarithm for the Jacobian
    variable perturbation 0.02

    variable trim_code $::phasetrim::mid_code
}

proc phasesim::sizing::Refuse {message} {
    throw {PHASETRIM SIZING} $message
}

# Search the coils alone (coils) or every size (all)
proc phasesim::sizing::use_names {set} {
    variable names
    variable all_names
    variable coil_names
    switch -- $set {
        all { set names $all_names }
        coils { set names $coil_names }
        default { Refuse "size set '$set' is neither all nor coils" }
    }
}

# Size set of a size file, from the names it holds
proc phasesim::sizing::names_of_file {path} {
    variable all_names
    variable coil_names
    if {[catch {open $path r} channel]} {
        Refuse "$path: cannot be opened ($channel)"
    }
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text "\n"] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line ne ""} {
            lappend found [lindex $line 0]
        }
    }
    foreach {set names} [list all $all_names coils $coil_names] {
        if {[lsort $found] eq [lsort $names]} {
            return $set
        }
    }
    if {[llength $found] <= [llength $coil_names] && [lsearch -not -glob $found xl*] < 0} {
        return coils
    }
    return all
}

# Files of the drawn bits the chain instances, as expand_cells takes them
proc phasesim::sizing::cell_files {design_dir text} {
    set cells [dict create]
    foreach line [split $text "\n"] {
        set tokens [regexp -all -inline {\S+} [regsub {\s\$.*$} $line ""]]
        if {![regexp -nocase {^xs[1-5]$} [lindex $tokens 0]] || [string first = $line] >= 0} continue
        set cell [lindex $tokens end]
        set path [file join $design_dir $cell.spice]
        if {[catch {open $path r} channel]} {
            Refuse "$path: cannot be opened ($channel)"
        }
        dict set cells $cell [read $channel]
        close $channel
    }
    return $cells
}

proc phasesim::sizing::stage_of {name} {
    if {![regexp {^x[sl]([1-5])\.} $name -> stage]} {
        Refuse "'$name' is not a size of xs1 to xs5 or xl1 to xl5"
    }
    return $stage
}

# Size file
# One size a line, "xs3.cw 9.513e-06", in SI units; '#' starts a comment.
proc phasesim::sizing::read_sizes {path} {
    variable names
    if {[catch {open $path r} channel]} {
        Refuse "$path: cannot be opened ($channel)"
    }
    set text [read $channel]
    close $channel

    set found [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != 2} {
            Refuse "$path line $number: expected a name and a value, got '$line'"
        }
        lassign $tokens name value
        if {$name ni $names} {
            Refuse "$path line $number: '$name' is not a size of the search"
        }
        if {[dict exists $found $name]} {
            Refuse "$path line $number: $name given twice"
        }
        if {![::phasetrim::IsNumber $value] || $value <= 0.0} {
            Refuse "$path line $number: $name = '$value' is not a positive number"
        }
        dict set found $name [expr {double($value)}]
    }

    set sizes [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            Refuse "$path: no size for $name"
        }
        dict set sizes $name [dict get $found $name]
    }
    return $sizes
}

proc phasesim::sizing::write_sizes {path sizes {comment ""}} {
    variable names
    set lines {}
    if {$comment ne ""} {
        lappend lines "# $comment"
    }
    foreach name $names {
        if {![dict exists $sizes $name]} {
            Refuse "sizes lack $name"
        }
        lappend lines [format "%s %.9g" $name [dict get $sizes $name]]
    }
    ::phasesim::ngspice::write_text $path "[join $lines \n]\n"
}

# Netlist value of a size, pH for coils and um for the rest
proc phasesim::sizing::netlist_value {name value} {
    if {[string match *.ind $name]} {
        return "[format %.6g [expr {$value * 1e12}]]p"
    }
    return "[format %.6g [expr {$value * 1e6}]]u"
}

proc phasesim::sizing::SiValue {text} {
    set scales {p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([pnum]?)$} $text -> number suffix]
        && [::phasetrim::IsNumber $number]} {
        if {$suffix eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    Refuse "'$text' is not a size"
}

# A drawn bit's sizes from its cell file
# The cell is a thin subcircuit with one instance of its kind of stage, ports in the
# stage's order. Returns {stage parameters}, the parameters as name=value tokens.
proc phasesim::sizing::cell_sizes {text cell} {
    set inside 0
    set found {}
    foreach raw [split $text "\n"] {
        set line [string trim [regsub {\s\$.*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            set inside 1
            set cell_ports [regexp -all -inline {\S+} $ports]
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        lappend found $line
    }
    if {!$inside} { Refuse "no .subckt $cell" }
    if {[llength $found] != 1} {
        Refuse "cell $cell holds [llength $found] lines, expected one stage instance"
    }
    set tokens [regexp -all -inline {\S+} [lindex $found 0]]
    set count [llength $cell_ports]
    if {[lrange $tokens 1 $count] ne $cell_ports} {
        Refuse "cell $cell does not pass its ports to its stage in order"
    }
    set parameters [lrange $tokens [expr {$count + 2}] end]
    foreach token $parameters {
        if {![regexp {^[a-z]+=\S+$} $token]} {
            Refuse "cell $cell: '$token' is not name=value"
        }
    }
    list [lindex $tokens [expr {$count + 1}]] $parameters
}

# Chain with each drawn bit (xs1 to xs5) replaced by its kind of stage and the cell's sizes
# cells is a dict of cell name to its file's text.
proc phasesim::sizing::expand_cells {text cells} {
    set lines {}
    foreach line [split $text "\n"] {
        set comment ""
        regexp {^(.*?)(\s+\$.*)?$} $line -> body comment
        set tokens [regexp -all -inline {\S+} $body]
        if {[regexp -nocase {^xs[1-5]$} [lindex $tokens 0]] && [string first = $body] < 0} {
            set cell [lindex $tokens end]
            if {![dict exists $cells $cell]} {
                Refuse "no file of cell $cell for [lindex $tokens 0]"
            }
            lassign [cell_sizes [dict get $cells $cell] $cell] stage parameters
            set line "[join [lrange $tokens 0 end-1]] $stage [join $parameters]$comment"
        }
        lappend lines $line
    }
    join $lines "\n"
}

# Sizes as the chain netlist gives them
proc phasesim::sizing::chain_sizes {text} {
    variable names
    set sizes [dict create]
    foreach name $names {
        lassign [split $name .] instance parameter
        set lines [regexp -all -inline -line -nocase "^$instance\\s.*\$" $text]
        if {[llength $lines] != 1} {
            Refuse "chain has [llength $lines] lines of $instance, expected one"
        }
        if {![regexp -nocase "\\s$parameter=(\\S+)" [lindex $lines 0] -> value]} {
            Refuse "$instance has no $parameter"
        }
        dict set sizes $name [SiValue $value]
    }
    return $sizes
}

# A value as the design files hold it, four figures in pH or um
proc phasesim::sizing::design_value {name value} {
    if {[string match *.ind $name]} {
        return "[format %.4g [expr {$value * 1e12}]]p"
    }
    return "[format %.4g [expr {$value * 1e6}]]u"
}

# Texts of the chain and of its bits' cells with the sizes written in: coils on the chain's
# lines, each bit's sizes on its cell's stage line. cells is a dict of cell name to text;
# returns the chain's text and the dict of the cells' texts.
proc phasesim::sizing::design_with_sizes {chain cells sizes} {
    foreach name [dict keys $sizes] {
        lassign [split $name .] instance parameter
        set value [design_value $name [dict get $sizes $name]]
        if {[string match xl* $instance]} {
            set count [regsub -line -nocase "(^$instance\\s\[^\\n\]*\\s$parameter=)\\S+" $chain "\\1$value" chain]
            if {$count != 1} {
                Refuse "chain has $count settings of $name, expected one"
            }
            continue
        }
        set lines [regexp -all -inline -line -nocase "^$instance\\s.*\$" $chain]
        if {[llength $lines] != 1} {
            Refuse "chain has [llength $lines] lines of $instance, expected one"
        }
        set cell [lindex [regsub {\s\$.*$} [lindex $lines 0] ""] end]
        if {![dict exists $cells $cell]} {
            Refuse "no file of cell $cell for $instance"
        }
        set text [dict get $cells $cell]
        set count [regsub -line -nocase "(^xstage\\s\[^\\n\]*\\s$parameter=)\\S+" $text "\\1$value" text]
        if {$count != 1} {
            Refuse "cell $cell has $count settings of $parameter, expected one"
        }
        dict set cells $cell $text
    }
    list $chain $cells
}

# Chain netlist with the sizes put in, those of the search now running or the ones named
proc phasesim::sizing::sized_chain {text sizes {only ""}} {
    variable names
    set chosen [expr {$only eq "" ? $names : $only}]
    foreach name $chosen {
        lassign [split $name .] instance parameter
        if {![dict exists $sizes $name]} {
            Refuse "sizes lack $name"
        }
        set value [netlist_value $name [dict get $sizes $name]]
        set pattern "(^$instance\\s\[^\\n\]*\\s$parameter=)\\S+"
        set count [regsub -line -nocase $pattern $text "\\1$value" text]
        if {$count != 1} {
            Refuse "chain has $count settings of $name, expected one"
        }
    }
    return $text
}

# Chain figures
# Cascade of the 64 states with the 180-degree stage at one code, from a dict of
# S matrices keyed stage,bit. Returns phase, s21_db and s11_db, one value a state.
proc phasesim::sizing::chain_states {matrices} {
    for {set stage 1} {$stage <= 6} {incr stage} {
        foreach bit {0 1} {
            if {![dict exists $matrices $stage,$bit]} {
                Refuse "no two-port of stage $stage, bit $bit"
            }
            set t($stage,$bit) [::phasetrim::s_to_t [dict get $matrices $stage,$bit]]
        }
    }
    set phase {}
    set s21_db {}
    set s11_db {}
    for {set state 0} {$state < 64} {incr state} {
        set product $t(1,[expr {$state & 1}])
        for {set stage 2} {$stage <= 6} {incr stage} {
            set product [::phasetrim::MatrixProduct $product $t($stage,[expr {($state >> ($stage - 1)) & 1}])]
        }
        set s [::phasetrim::t_to_s $product]
        lappend phase [::phasetrim::s21_phase_deg $s]
        lappend s21_db [::phasetrim::db [::phasetrim::complex::abs [lindex $s 1]]]
        lappend s11_db [::phasetrim::db [::phasetrim::complex::abs [lindex $s 0]]]
    }
    dict create phase $phase s21_db $s21_db s11_db $s11_db
}

# Excess of a value past its limit, zero on the good side
proc phasesim::sizing::one_sided {value limit side} {
    ::phasetrim::CheckNumbers "one-sided term" [list $value $limit] 2
    switch -- $side {
        max { return [expr {max(0.0, $value - $limit)}] }
        min { return [expr {max(0.0, $limit - $value)}] }
        default { Refuse "side '$side' is neither max nor min" }
    }
}

# Untrimmed error of the 64 states, state 0 at zero
proc phasesim::sizing::state_errors {states} {
    linsert [::phasetrim::phase_errors [dict get $states phase]] 0 0.0
}

proc phasesim::sizing::Mean {values} {
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

# One residual, with its square kept under its group
proc phasesim::sizing::Add {group value} {
    upvar 1 values values groups groups
    lappend values $value
    set sum [expr {[dict exists $groups $group] ? [dict get $groups $group] : 0.0}]
    dict set groups $group [expr {$sum + $value * $value}]
}

# Reach at a trim point: the least range over the states between the lowest and highest
# code, less the spread of the untrimmed error at the middle code (state 0 at zero). pair
# holds trim, trim_low and trim_high, the chain states at the three codes.
proc phasesim::sizing::reach {pair} {
    foreach key {trim trim_low trim_high} {
        if {![dict exists $pair $key]} {
            Refuse "trim point has no chain states '$key' for its reach"
        }
    }
    set ranges [lmap low [dict get $pair trim_low phase] high [dict get $pair trim_high phase] {
        expr {abs([::phasetrim::Wrap [expr {$high - $low}]])}
    }]
    set errors [state_errors [dict get $pair trim]]
    set spread [expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}]
    set least [tcl::mathfunc::min {*}$ranges]
    dict create least_range_deg $least spread_deg $spread margin_deg [expr {$least - $spread}]
}

# Change of one bit's step in the cascade between two trim points, from the chain
# states of each (the bit's own state against state 0)
proc phasesim::sizing::bit_move {from_states to_states bit} {
    set state [expr {1 << $bit}]
    set steps [lmap states [list $from_states $to_states] {
        set phases [dict get $states phase]
        ::phasetrim::Wrap [expr {[lindex $phases $state] - [lindex $phases 0]}]
    }]
    ::phasetrim::Wrap [expr {[lindex $steps 1] - [lindex $steps 0]}]
}

# Residuals of the objective
# conditions maps each corner to {corner STATES trim STATES}, the chain states at the
# corner and at its trim point. objective holds untrimmed (a corner), spread (corners
# whose trim points are judged), weights, s11_max, loss_max (by corner) and
# amplitude_max, and may hold reach (corners whose reach margin is judged) with
# reach_min, move_max (the 45-degree bit's move at the spread corners' trim points) and
# drift_max (each corner's drift RMS). Returns the residual values and the sum of squares
# of each group.
proc phasesim::sizing::residuals {conditions objective} {
    set weights [dict get $objective weights]
    set values {}
    set groups [dict create]

    # untrimmed error at the centring trim point
    set corner [dict get $objective untrimmed]
    set weight [dict get $weights untrimmed]
    foreach error [lrange [state_errors [dict get $conditions $corner trim]] 1 end] {
        Add untrimmed [expr {$weight * $error}]
    }

    # spread about the mean at the other trim points
    set weight [dict get $weights spread]
    foreach corner [dict get $objective spread] {
        set errors [state_errors [dict get $conditions $corner trim]]
        set mean [Mean $errors]
        foreach error $errors {
            Add spread_$corner [expr {$weight * ($error - $mean)}]
        }
    }

    # reach margin at the judged trim points, one-sided
    if {[dict exists $objective reach]} {
        set weight [dict get $weights reach]
        foreach corner [dict get $objective reach] {
            set margin [dict get [reach [dict get $conditions $corner]] margin_deg]
            Add reach_$corner [expr {$weight * [one_sided $margin [dict get $objective reach_min] min]}]
        }
    }

    # 45-degree bit's step in the cascade at the judged trim points against the centring
    # one, one-sided
    if {[dict exists $objective move_max]} {
        set weight [dict get $weights move]
        set centre [dict get $objective untrimmed]
        foreach corner [dict get $objective spread] {
            set move [bit_move [dict get $conditions $centre trim] [dict get $conditions $corner trim] 3]
            Add move_$corner [expr {$weight * [one_sided [expr {abs($move)}] [dict get $objective move_max] max]}]
        }
    }

    dict for {corner pair} $conditions {
        set corner_states [dict get $pair corner]
        set corner_errors [state_errors $corner_states]
        set trim_errors [state_errors [dict get $pair trim]]

        # drift from the trim point, state by state
        set weight [dict get $weights drift]
        foreach to [lrange $corner_errors 1 end] from [lrange $trim_errors 1 end] {
            Add drift_$corner [expr {$weight * [::phasetrim::Wrap [expr {$to - $from}]]}]
        }

        # match and loss, every state
        set s11_max [dict get $objective s11_max]
        set loss_max [dict get $objective loss_max $corner]
        foreach s11 [dict get $corner_states s11_db] s21 [dict get $corner_states s21_db] {
            Add s11_$corner [expr {[dict get $weights s11] * [one_sided $s11 $s11_max max]}]
            Add loss_$corner [expr {[dict get $weights loss] * [one_sided [expr {-$s21}] $loss_max max]}]
        }

        # drift RMS of the corner, one-sided
        if {[dict exists $objective drift_max]} {
            set drift [::phasetrim::drift_rms [dict get $pair trim phase] [dict get $corner_states phase]]
            Add drift_rms_$corner [expr {[dict get $weights drift_rms] * [one_sided $drift [dict get $objective drift_max] max]}]
        }

        set amplitude [::phasetrim::rms_amplitude_error_db [dict get $corner_states s21_db]]
        Add amplitude_$corner \
            [expr {[dict get $weights amplitude] * [one_sided $amplitude [dict get $objective amplitude_max] max]}]
    }
    dict create values $values groups $groups
}

# Figures a reviewer reads, by corner
proc phasesim::sizing::figures {conditions} {
    set result [dict create]
    dict for {corner pair} $conditions {
        set corner_states [dict get $pair corner]
        set trim_states [dict get $pair trim]
        set errors [state_errors $trim_states]
        dict set result $corner [dict create \
            untrimmed_rms_deg [::phasetrim::rms_phase_error [dict get $trim_states phase]] \
            untrimmed_peak_deg [::phasetrim::peak_phase_error [dict get $trim_states phase]] \
            spread_deg [expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}] \
            drift_rms_deg [::phasetrim::drift_rms [dict get $trim_states phase] [dict get $corner_states phase]] \
            s11_worst_db [::phasetrim::worst_s11_db [dict get $corner_states s11_db]] \
            loss_worst_db [::phasetrim::worst_loss_db [dict get $corner_states s21_db]] \
            amplitude_rms_db [::phasetrim::rms_amplitude_error_db [dict get $corner_states s21_db]]]
        if {[dict exists $pair trim_low]} {
            set reach [reach $pair]
            dict set result $corner least_range_deg [dict get $reach least_range_deg]
            dict set result $corner reach_margin_deg [dict get $reach margin_deg]
        }
    }
    return $result
}

proc phasesim::sizing::sum_of_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Damped Gauss-Newton step
# Solves (JtJ + lambda diag(JtJ)) step = -Jt r. A column that moves nothing gets a
# small floor on its diagonal, so that the damping keeps its step at zero.
proc phasesim::sizing::damped_step {jacobian residuals lambda} {
    if {[llength $jacobian] != [llength $residuals] || [llength $residuals] == 0} {
        Refuse "Jacobian has [llength $jacobian] rows for [llength $residuals] residuals"
    }
    set columns [llength [lindex $jacobian 0]]
    foreach row $jacobian {
        if {[llength $row] != $columns} {
            Refuse "Jacobian rows differ in length"
        }
        ::phasetrim::CheckNumbers "Jacobian" $row
    }
    ::phasetrim::CheckNumbers "residuals" $residuals
    ::phasetrim::CheckNumbers "damping" [list $lambda] 1

    set transposed [math::linearalgebra::transpose $jacobian]
    set normal [math::linearalgebra::matmul $transposed $jacobian]
    set gradient [math::linearalgebra::matmul $transposed $residuals]
    set largest 0.0
    for {set index 0} {$index < $columns} {incr index} {
        set largest [expr {max($largest, [lindex $normal $index $index])}]
    }
    if {$largest == 0.0} {
        Refuse "Jacobian is zero, so no step can be taken"
    }
    for {set index 0} {$index < $columns} {incr index} {
        set diagonal [expr {max([lindex $normal $index $index], 1e-9 * $largest)}]
        lset normal $index $index [expr {[lindex $normal $index $index] + $lambda * $diagonal}]
    }
    set step [math::linearalgebra::solveGauss $normal [math::linearalgebra::scale -1.0 $gradient]]
    lmap value $step { expr {double($value)} }
}

# Levenberg-Marquardt search
# evaluate is a command prefix called with a point x; it returns a dict of residuals
# and jacobian (one row a residual). A step that raises the sum of squares is refused
# and the damping raised. The search stops after max_evaluations evaluations, or when
# the largest component of the next step falls below min_step.
proc phasesim::sizing::solve {evaluate start args} {
    set options [dict merge {max_evaluations 10 min_step 1e-3 max_step 0.1 lambda 0.01 raise 4.0 lower 3.0} $args]
    dict with options {}
    ::phasetrim::CheckNumbers "start point" $start

    set x $start
    set point [{*}$evaluate $x]
    set evaluations 1
    set residual [dict get $point residuals]
    set jacobian [dict get $point jacobian]
    set objective [sum_of_squares $residual]
    set history [list [dict create evaluation 1 x $x objective $objective accepted 1 lambda $lambda]]
    set best_evaluation 1
    set reason ""

    while 1 {
        if {$evaluations >= $max_evaluations} {
            set reason "evaluation limit ($max_evaluations)"
            break
        }
        set step [damped_step $jacobian $residual $lambda]
        set largest [tcl::mathfunc::max {*}[lmap value $step { expr {abs($value)} }]]
        if {$largest > $max_step} {
            set step [lmap value $step { expr {$value * $max_step / $largest} }]
            set largest $max_step
        }
        if {$largest < $min_step} {
            set reason [format "step below %g" $min_step]
            break
        }

        set trial [lmap value $x change $step { expr {$value + $change} }]
        set point [{*}$evaluate $trial]
        incr evaluations
        set trial_residual [dict get $point residuals]
        set trial_objective [sum_of_squares $trial_residual]
        set accepted [expr {$trial_objective < $objective}]
        lappend history [dict create evaluation $evaluations x $trial objective $trial_objective \
            accepted $accepted lambda $lambda]
        if {$accepted} {
            set x $trial
            set residual $trial_residual
            set jacobian [dict get $point jacobian]
            set objective $trial_objective
            set best_evaluation $evaluations
            set lambda [expr {$lambda / $lower}]
        } else {
            set lambda [expr {$lambda * $raise}]
        }
    }
    dict create x $x objective $objective evaluations $evaluations best_evaluation $best_evaluation \
        history $history reason $reason
}

# Jacobian by forward differences in the logarithm of each size
# base and perturbed are residual lists, perturbed a dict by size name.
proc phasesim::sizing::jacobian {base perturbed step} {
    variable names
    set columns {}
    foreach name $names {
        if {![dict exists $perturbed $name]} {
            Refuse "no residuals with $name perturbed"
        }
        set values [dict get $perturbed $name]
        if {[llength $values] != [llength $base]} {
            Refuse "residuals with $name perturbed number [llength $values], not [llength $base]"
        }
        lappend columns [lmap value $values reference $base { expr {($value - $reference) / $step} }]
    }
    math::linearalgebra::transpose $columns
}
