# Stage and chain decks of the phase shifter, simulated at a given condition

namespace eval phasesim::stages {
    variable stage_count 6

    # Each bit travels with its coil. The 180-degree stage runs from n5 to rf_out and
    # holds the balun input rhigh and the common-node coil.
    variable stage_groups {
        {rf_in n1 {xp_bit5p6_in xs1 xp_bit5p6_out xl1}}
        {n1 n2 {xp_bit11p2_in xs2 xp_bit11p2_out xl2}}
        {n2 n3 {xp_bit22p5_in xs3 xp_bit22p5_out xl3 xp_bit22p5_in_drain xp_bit22p5_in_gnd
            xp_bit22p5_out_drain xp_bit22p5_out_gnd}}
        {n3 n4 {xp_bit45_in xs4 xp_bit45_out xl4 xp_bit45_in_feed xp_bit45_in_drain xp_bit45_in_gnd
            xp_bit45_out_feed xp_bit45_out_drain xp_bit45_out_gnd}}
        {n4 n5 {xp_bit90_in xp_bit90_in_bypass xs5 xp_bit90_out_bypass xp_bit90_out xl5
            xp_bit90_in_drain xp_bit90_in_gnd xp_bit90_out_drain xp_bit90_out_gnd}}
        {n5 rf_out {xrin xbal xp_rf_core_in_plus xp_rf_core_in_minus xcore xp_rf_core_gnd_plus xp_rf_core_gnd_minus xp_rf_core_gnd_bank xlcom}}
    }

    variable pins {state0 state1 state2 state3 state4 state5 trim0 trim1 trim2 trim3 trim4 trim5}

    # The tap operating point is solved far tighter than the default, because the
    # default tolerances leave the two decks up to 0.5 uV apart on one sample.
    variable tap_options "option reltol=1e-6 vntol=1e-10"

    # ngspice's .sp time grows steeply past six ports (9 ports 4 s, 10 ports 35 s a
    # point), so the stages are measured a few at a time. The 180-degree stage has a deck
    # of its own, because it runs once a code and its two ports are far cheaper a run than
    # six.
    variable low_stages {1 2 3}
    variable middle_stages {4 5}
    variable high_stages {6}
}

proc phasesim::stages::Refuse {message} {
    throw {PHASETRIM STAGES} $message
}

# Header at other conditions
# Only .temp and .param vdd change, so the models, seed and mismatch stay the corner's.
proc phasesim::stages::header_at {header temp vdd} {
    set lines {}
    set seen_temp 0
    set seen_vdd 0
    foreach line [split $header "\n"] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temp"
            incr seen_temp
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
            incr seen_vdd
        }
        lappend lines $line
    }
    if {$seen_temp != 1 || $seen_vdd != 1} {
        Refuse "header has $seen_temp .temp lines and $seen_vdd vdd lines, expected one each"
    }
    join $lines "\n"
}

# Whether a header draws a mismatch sample: the MOS corner library in its mismatch section
proc phasesim::stages::mismatch_sample {header} {
    set found {}
    foreach line [split $header "\n"] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s+(\S+)\s*$} $line -> path section]
            && [file tail $path] eq "cornerMOSlv.lib"} {
            lappend found $section
        }
    }
    if {[llength $found] != 1} {
        Refuse "header loads cornerMOSlv.lib [llength $found] times, expected once"
    }
    string match -nocase *_mismatch [lindex $found 0]
}

# Body of the chain subcircuit
# Continuation lines are joined and comments dropped; each entry is {name nodes rest}.
proc phasesim::stages::chain_instances {path} {
    set logical {}
    set inside 0
    foreach raw [split [::phasesim::ngspice::read_text $path] "\n"] {
        set line [string trim [regsub {\s\$.*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+phase_shifter\s} $line]} {
            set inside 1
            lappend logical $line
            continue
        }
        if {!$inside} continue
        if {[string index $line 0] eq "+"} {
            lset logical end "[lindex $logical end] [string range $line 1 end]"
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} break
        lappend logical $line
    }
    if {!$inside} { Refuse "no .subckt phase_shifter in $path" }

    set ports [lrange [lindex $logical 0] 2 end]
    set instances {}
    foreach line [lrange $logical 1 end] {
        set tokens [regexp -all -inline {\S+} $line]
        set name [lindex $tokens 0]
        if {[string match -nocase x* $name]} {
            set count 1
            while {$count < [llength $tokens] && [string first = [lindex $tokens $count]] < 0} {
                incr count
            }
            set nodes [lrange $tokens 1 [expr {$count - 2}]]
            set rest [lrange $tokens [expr {$count - 1}] end]
        } else {
            set nodes [lrange $tokens 1 2]
            set rest [lrange $tokens 3 end]
        }
        lappend instances [list $name $nodes $rest]
    }
    list $ports $instances
}

# The chain file's own .include lines, with their paths made absolute
# The coils come in this way, so a deck built from the chain's instances needs them.
proc phasesim::stages::chain_includes {path} {
    set lines {}
    set dir [file dirname [file normalize $path]]
    foreach raw [split [::phasesim::ngspice::read_text $path] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s} $raw]} break
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $raw -> file]} {
            lappend lines ".include [file join $dir $file]"
        }
    }
    return $lines
}

# Nodes of one instance with the stage's chain nets renamed to its own ports, vss to 0
proc phasesim::stages::port_nodes {nodes in_net out_net in_port out_port} {
    lmap node $nodes {
        if {$node eq $in_net} {
            set in_port
        } elseif {$node eq $out_net} {
            set out_port
        } elseif {$node eq "vss"} {
            string cat 0
        } else {
            set node
        }
    }
}

# Stage netlist
# Same instances in the same order as the chain, with each stage between its own
# ports, so that a seeded sample draws the same die in both decks.
proc phasesim::stages::stage_netlist {path} {
    variable stage_groups
    lassign [chain_instances $path] ports instances
    set lines [chain_includes $path]
    set stage 0
    set used {}
    foreach group $stage_groups {
        incr stage
        lassign $group in_net out_net names
        foreach name $names { dict set owner $name [list $stage $in_net $out_net] }
    }
    foreach instance $instances {
        lassign $instance name nodes rest
        if {![dict exists $owner $name]} {
            Refuse "instance $name of phase_shifter belongs to no stage"
        }
        lassign [dict get $owner $name] stage in_net out_net
        set mapped [port_nodes $nodes $in_net $out_net s${stage}_in s${stage}_out]
        lappend lines "$name [join $mapped] [join $rest]"
        lappend used $name
    }
    if {[llength $used] != [dict size $owner]} {
        Refuse "phase_shifter lacks an instance of the stage groups"
    }
    join $lines "\n"
}

proc phasesim::stages::pin_sources {vdd} {
    variable pins
    set lines [list "vsup vdd 0 dc $vdd"]
    foreach pin $pins {
        lappend lines "v$pin $pin 0 dc 0"
    }
    join $lines "\n"
}

# alter lines that set the state and trim pins
# Codes 0 to 31 switch the range bank in (trim5 high), which lags the phase, and codes
# 32 to 63 leave it out, so the phase rises with the code over both windows.
proc phasesim::stages::pin_alters {state code vdd} {
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {(($state >> $bit) & 1) ? $vdd : 0}]
        lappend lines "alter vstate$bit dc = $level"
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        lappend lines "alter vtrim$bit dc = $level"
    }
    lappend lines "alter vtrim5 dc = [expr {$code < 32 ? $vdd : 0}]"
    join $lines "\n"
}

# .sp line of an evenly spaced sweep
# A sweep reads back each point's frequency, so a list that ngspice cannot step
# exactly is refused rather than measured at other frequencies.
proc phasesim::stages::sweep {freqs} {
    ::phasetrim::CheckNumbers "frequencies" $freqs
    set count [llength $freqs]
    if {$count == 0} { Refuse "no frequencies to simulate" }
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$count > 1} {
        set step [expr {($last - $first) / ($count - 1)}]
        set index 0
        foreach freq $freqs {
            if {$step <= 0.0 || abs($freq - $first - $index * $step) > 1e-9 * $last} {
                Refuse "frequencies {$freqs} are not an increasing even sweep"
            }
            incr index
        }
    }
    return "sp lin $count $first $last"
}

# print lines of every point of ports (a, b)
proc phasesim::stages::PrintPorts {a b count} {
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        foreach pair [list "$a $a" "$b $a" "$a $b" "$b $b"] {
            lappend lines "print [::phasesim::ngspice::point_name s_[join $pair _] $index $count]"
        }
    }
    return $lines
}

proc phasesim::stages::PrintFrequencies {count} {
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "print [::phasesim::ngspice::point_name frequency $index $count]"
    }
    return $lines
}

# Points of a run must be the asked frequencies
proc phasesim::stages::CheckFrequencies {runs run freqs} {
    set index 0
    foreach freq $freqs {
        set name [::phasesim::ngspice::point_name frequency $index [llength $freqs]]
        set printed [lindex [::phasesim::ngspice::value $runs $run $name] 0]
        if {abs($printed - $freq) > 1e-6 * $freq} {
            Refuse "run $run simulated [format %.9g $printed] Hz at point $index, not [format %.9g $freq] Hz"
        }
        incr index
    }
}

# Deck written, run and read, each labelled run checked for its frequencies
proc phasesim::stages::RunDeck {path lines labels freqs} {
    ::phasesim::ngspice::write_text $path [join $lines "\n"]
    set result [::phasesim::ngspice::parse_runs [::phasesim::ngspice::run $path]]
    foreach label $labels {
        CheckFrequencies $result $label $freqs
    }
    return $result
}

proc phasesim::stages::DeckHead {title header_path netlist_path} {
    join [list $title ".include $header_path" ".include $netlist_path"] "\n"
}

# Stage deck
# Every deck holds all stages, the others ended in 50 ohms, to keep the draws of a
# seeded sample. runs is a list of {label state code}; the tap at the middle code is probed
# in a deck that ports stage 6 when tap_net is given.
proc phasesim::stages::stage_deck {dir name header_path netlist_path chain_path vdd port_stages runs freqs {tap_net ""}} {
    variable stage_count
    variable tap_options
    set lines [list [DeckHead "* trim stages [join $port_stages {, }], each between its own ports" $header_path $netlist_path]]
    lappend lines [stage_netlist $chain_path]
    lappend lines [pin_sources $vdd]
    for {set stage 1} {$stage <= $stage_count} {incr stage} {
        set index [lsearch $port_stages $stage]
        if {$index < 0} {
            lappend lines "rin$stage s${stage}_in 0 50" "rout$stage s${stage}_out 0 50"
            continue
        }
        set a [expr {2 * $index + 1}]
        set b [expr {2 * $index + 2}]
        lappend lines "vp$a s${stage}_in 0 dc 0 ac 1 portnum $a z0 50"
        lappend lines "vp$b s${stage}_out 0 dc 0 ac 1 portnum $b z0 50"
    }
    lappend lines ".control" "set num_threads=1"
    foreach run $runs {
        lassign $run label state code
        lappend lines [pin_alters $state $code $vdd]
        lappend lines [sweep $freqs] "echo RUN $label"
        lappend lines {*}[PrintFrequencies [llength $freqs]]
        for {set index 0} {$index < [llength $port_stages]} {incr index} {
            lappend lines {*}[PrintPorts [expr {2 * $index + 1}] [expr {2 * $index + 2}] [llength $freqs]]
        }
    }
    if {$tap_net ne "" && [lsearch $port_stages 6] >= 0} {
        lappend lines [pin_alters 0 $::phasetrim::mid_code $vdd] $tap_options "op" "echo RUN tap" "print v(xcore.$tap_net)"
    }
    lappend lines ".endc" ".end"
    RunDeck [file join $dir $name.sp] $lines [lmap run $runs {lindex $run 0}] $freqs
}

# S matrices of one ported stage in one run, a list over the sweep
proc phasesim::stages::stage_sweep {runs run port_stages stage count} {
    set index [lsearch $port_stages $stage]
    if {$index < 0} { Refuse "stage $stage has no ports in this deck" }
    set result {}
    for {set point 0} {$point < $count} {incr point} {
        lappend result [::phasesim::ngspice::two_port $runs $run \
            [expr {2 * $index + 1}] [expr {2 * $index + 2}] $point $count]
    }
    return $result
}

# Every stage's two-port at one condition
# Returns a dict of sweeps (one S matrix a frequency): key stage,bit for stages 1 to 5,
# 6,select,code for the 180-degree stage at each listed code, and tap for the tap
# voltage at the middle code where tap_net is given.
proc phasesim::stages::measure {dir prefix header_path netlist_path chain_path vdd freqs codes {tap_net ""}} {
    variable low_stages
    variable middle_stages
    variable high_stages
    set count [llength $freqs]
    set low_runs [stage_deck $dir ${prefix}_low $header_path $netlist_path $chain_path $vdd \
        $low_stages {{bit0 0 0} {bit1 63 0}} $freqs]
    set first [lindex $codes 0]
    set middle_runs [stage_deck $dir ${prefix}_middle $header_path $netlist_path $chain_path $vdd \
        $middle_stages [list [list bit0 0 $first] [list bit1 63 $first]] $freqs]
    set runs {}
    foreach select {0 1} {
        foreach code $codes {
            lappend runs [list s${select}c$code [expr {$select ? 63 : 0}] $code]
        }
    }
    set high_runs [stage_deck $dir ${prefix}_high $header_path $netlist_path $chain_path $vdd \
        $high_stages $runs $freqs $tap_net]

    set result [dict create]
    foreach bit {0 1} {
        foreach stage $low_stages {
            dict set result $stage,$bit [stage_sweep $low_runs bit$bit $low_stages $stage $count]
        }
        foreach stage $middle_stages {
            dict set result $stage,$bit [stage_sweep $middle_runs bit$bit $middle_stages $stage $count]
        }
        foreach code $codes {
            dict set result 6,$bit,$code [stage_sweep $high_runs s${bit}c$code $high_stages 6 $count]
        }
    }
    if {$tap_net ne ""} {
        dict set result tap [::phasesim::ngspice::value $high_runs tap v(xcore.$tap_net)]
    }
    return $result
}

# Chain deck, one sweep for each listed {state code}
proc phasesim::stages::chain_deck {dir name header_path netlist_path chain_path vdd points freqs {tap_net ""}} {
    variable pins
    variable tap_options
    set lines [list [DeckHead "* trim chain" $header_path $netlist_path]]
    lappend lines ".include $chain_path"
    lappend lines "x1 rf_in rf_out [join $pins] vdd 0 phase_shifter"
    lappend lines [pin_sources $vdd]
    lappend lines "vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50"
    lappend lines "vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50"
    lappend lines ".control" "set num_threads=1"
    foreach point $points {
        lassign $point state code
        lappend lines [pin_alters $state $code $vdd]
        lappend lines [sweep $freqs] "echo RUN p$state"
        lappend lines {*}[PrintFrequencies [llength $freqs]]
        lappend lines {*}[PrintPorts 1 2 [llength $freqs]]
    }
    if {$tap_net ne ""} {
        lappend lines [pin_alters 0 $::phasetrim::mid_code $vdd] $tap_options "op" "echo RUN tap" "print v(x1.xcore.$tap_net)"
    }
    lappend lines ".endc" ".end"
    RunDeck [file join $dir $name.sp] $lines [lmap point $points {string cat p [lindex $point 0]}] $freqs
}
