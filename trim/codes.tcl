# Code table as CSV, one row a state

proc phasetrim::CheckCodes {codes} {
    variable state_count
    variable code_count
    if {[llength $codes] != $state_count} {
        throw {PHASETRIM CODES} "code table needs $state_count codes, got [llength $codes]"
    }
    set state 0
    foreach code $codes {
        if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code >= $code_count} {
            throw {PHASETRIM CODES} "state $state: code '$code' is not an integer from 0 to [expr {$code_count - 1}]"
        }
        incr state
    }
}

proc phasetrim::write_codes {path codes} {
    CheckCodes $codes
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel "state,code"
    set state 0
    foreach code $codes {
        puts $channel "$state,$code"
        incr state
    }
    close $channel
}

proc phasetrim::read_codes {path} {
    variable state_count
    variable code_count
    if {[catch {open $path r} channel]} {
        throw {PHASETRIM CODES} "$path: cannot be opened ($channel)"
    }
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {[string trim [lindex $lines 0]] ne "state,code"} {
        throw {PHASETRIM CODES} "$path: first line must be 'state,code'"
    }
    set table [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {![regexp {^([0-9]+),([0-9]+)$} $line -> state code]} {
            throw {PHASETRIM CODES} "$path line $number: '$line' is not 'state,code'"
        }
        set state [scan $state %d]
        set code [scan $code %d]
        if {$state >= $state_count} {
            throw {PHASETRIM CODES} "$path line $number: state $state is above [expr {$state_count - 1}]"
        }
        if {$code >= $code_count} {
            throw {PHASETRIM CODES} "$path line $number: code $code is above [expr {$code_count - 1}]"
        }
        if {[dict exists $table $state]} {
            throw {PHASETRIM CODES} "$path line $number: state $state appears twice"
        }
        dict set table $state $code
    }

    set codes {}
    for {set state 0} {$state < $state_count} {incr state} {
        if {![dict exists $table $state]} {
            throw {PHASETRIM CODES} "$path: state $state is missing"
        }
        lappend codes [dict get $table $state]
    }
    return $codes
}

# The trim codes in order
proc phasetrim::codes {} {
    variable code_count
    set codes {}
    for {set code 0} {$code < $code_count} {incr code} {
        lappend codes $code
    }
    return $codes
}
