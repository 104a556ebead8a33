# Code table CSV

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] trim]
package require phasetrim

set folder [makeDirectory codes_cases]

proc WriteText {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc ReadText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set codes {}
for {set state 0} {$state < 64} {incr state} {
    lappend codes [expr {(7 * $state + 3) % 64}]
}
set table [file join $folder codes.csv]
phasetrim::write_codes $table $codes
set table_text [ReadText $table]

test codes-1.1 {round trip} -body {
    phasetrim::read_codes $table
} -result $codes

test codes-1.2 {header and rows} -body {
    set lines [split [string trimright $table_text \n] \n]
    list [llength $lines] [lrange $lines 0 2] [lindex $lines end]
} -result {65 {state,code 0,3 1,10} 63,60}

test codes-1.3 {rows in another order are read by state} -body {
    set lines [split [string trimright $table_text \n] \n]
    set path [WriteText shuffled.csv [join [concat [lindex $lines 0] [lreverse [lrange $lines 1 end]]] \n]\n]
    phasetrim::read_codes $path
} -result $codes

test codes-1.4 {the table holds both ends of the range and both sides of code 32} -body {
    lmap state {27 36 4 5} {lindex [phasetrim::read_codes $table] $state}
} -result {0 63 31 38}

test codes-2.1 {a table missing a state is refused} -body {
    set path [WriteText missing.csv [string map {"\n17,58\n" "\n"} $table_text]]
    phasetrim::read_codes $path
} -returnCodes error -errorCode {PHASETRIM CODES} -match glob -result {*missing.csv: state 17 is missing}

test codes-2.2 {a state listed twice is refused} -body {
    set path [WriteText twice.csv [string map {"\n17,58\n" "\n17,58\n17,57\n"} $table_text]]
    phasetrim::read_codes $path
} -returnCodes error -errorCode {PHASETRIM CODES} -match glob -result {*twice.csv line 20: state 17 appears twice}

test codes-2.3 {state 64 is refused} -body {
    set path [WriteText state64.csv "${table_text}64,0\n"]
    phasetrim::read_codes $path
} -returnCodes error -errorCode {PHASETRIM CODES} -match glob -result {*line 66: state 64 is above 63}

test codes-2.4 {code 64 is refused} -body {
    set path [WriteText code64.csv [string map {"\n17,58\n" "\n17,64\n"} $table_text]]
    phasetrim::read_codes $path
} -returnCodes error -errorCode {PHASETRIM CODES} -match glob -result {*line 19: code 64 is above 63}

test codes-2.5 {a garbled row is refused} -body {
    set path [WriteText garbled.csv [string map {"\n17,58\n" "\n17;58\n"} $table_text]]
    phasetrim::read_codes $path
} -returnCodes error -errorCode {PHASETRIM CODES} -match glob -result {*line 19: '17;58' is not 'state,code'}

test codes-2.6 {a table without its header is refused} -body {
    set path [WriteText headless.csv [string map {"state,code\n" ""} $table_text]]
    phasetrim::read_codes $path
} -returnCodes error -errorCode {PHASETRIM CODES} -match glob -result {*first line must be 'state,code'}

test codes-2.7 {an empty file is refused} -body {
    phasetrim::read_codes [WriteText empty.csv ""]
} -returnCodes error -errorCode {PHASETRIM CODES} -match glob -result {*first line must be 'state,code'}

test codes-2.8 {a file that is not there is refused} -body {
    phasetrim::read_codes [file join $folder absent.csv]
} -returnCodes error -errorCode {PHASETRIM CODES} -match glob -result {*absent.csv: cannot be opened*}

test codes-3.1 {writing 63 codes is refused} -body {
    phasetrim::write_codes [file join $folder short.csv] [lrange $codes 1 end]
} -returnCodes error -errorCode {PHASETRIM CODES} -result {code table needs 64 codes, got 63}

test codes-3.2 {writing code 64 is refused} -body {
    phasetrim::write_codes [file join $folder wide.csv] [lreplace $codes 5 5 64]
} -returnCodes error -errorCode {PHASETRIM CODES} -result {state 5: code '64' is not an integer from 0 to 63}

test codes-3.3 {writing a negative code is refused} -body {
    phasetrim::write_codes [file join $folder negative.csv] [lreplace $codes 5 5 -1]
} -returnCodes error -errorCode {PHASETRIM CODES} -result {state 5: code '-1' is not an integer from 0 to 63}

removeDirectory codes_cases
cleanupTests
