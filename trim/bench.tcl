# Shared steps of the command benches

namespace eval phasetrim::bench {}

# Message on stderr and a non-zero exit, which signoff reads as a failed run
proc phasetrim::bench::fail {bench message} {
    puts stderr "$bench: $message"
    exit 1
}

proc phasetrim::bench::env_value {bench name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail $bench "environment variable $name is not set"
    }
    return $::env($name)
}

# The 32 trim codes in order
proc phasetrim::codes {} {
    variable code_count
    set codes {}
    for {set code 0} {$code < $code_count} {incr code} {
        lappend codes $code
    }
    return $codes
}
