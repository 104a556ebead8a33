# ngspice batch runs and their printed values

namespace eval phasesim::ngspice {
    variable fault_patterns {
        {(?i)\merror\M}
        {(?i)timestep too small}
        {(?i)singular matrix}
        {(?i)gmin stepping failed}
        {(?i)source stepping failed}
        {(?i)transient op}
    }
}

proc phasesim::ngspice::Refuse {message} {
    throw {PHASETRIM NGSPICE} $message
}

proc phasesim::ngspice::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc phasesim::ngspice::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Batch run, returns the log
# stderr is kept apart, because ngspice's notes would land inside printed values.
proc phasesim::ngspice::run {deck_path} {
    variable fault_patterns
    set log_path [file rootname $deck_path].log
    set error_path [file rootname $deck_path].err
    if {[catch {exec ngspice -b $deck_path > $log_path 2> $error_path} message]} {
        Refuse "ngspice failed on $deck_path: $message (see $log_path)"
    }
    set log [read_text $log_path]
    set text "$log\n[read_text $error_path]"
    foreach pattern $fault_patterns {
        if {[regexp -line $pattern $text match]} {
            Refuse "ngspice reported '[string trim $match]' on $deck_path"
        }
    }
    return $log
}

# Printed values by run
# A deck echoes "RUN label" before each run's prints. ngspice prints a complex
# scalar as "name = re,im" and a real one as "name = value".
proc phasesim::ngspice::parse_runs {log} {
    set runs {}
    set current ""
    foreach line [split $log "\n"] {
        if {[regexp {^RUN (\S+)} $line -> current]} continue
        if {$current eq ""} continue
        if {[regexp {^(\S+) = ([-+0-9.eE]+),([-+0-9.eE]+)\s*$} $line -> name re im]} {
            dict set runs $current [string tolower $name] [list $re $im]
        } elseif {[regexp {^(\S+) = ([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set runs $current [string tolower $name] $value
        }
    }
    return $runs
}

proc phasesim::ngspice::value {runs run name} {
    if {![dict exists $runs $run $name]} {
        Refuse "run $run printed no $name"
    }
    dict get $runs $run $name
}

# Name of one point of a printed vector
# ngspice keeps a one-point analysis as scalars, which cannot be indexed.
proc phasesim::ngspice::point_name {name index count} {
    if {$count == 1} {
        return $name
    }
    return "$name\[$index\]"
}

# S matrix {s11 s21 s12 s22} of ports (a, b) at one point of a sweep of count points
proc phasesim::ngspice::two_port {runs run a b {index 0} {count 1}} {
    lmap pair [list "$a $a" "$b $a" "$a $b" "$b $b"] {
        value $runs $run [point_name s_[join $pair _] $index $count]
    }
}
