# Touchstone 2.0 writer and reader

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] trim]
package require phasetrim

set folder [makeDirectory touchstone_cases]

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

# Result of a read that must fail: "refused: fault" when the reader raised
# its own error naming the file, or what happened instead.
proc ReadFault {path freqs} {
    if {![catch {phasetrim::touchstone::read $path $freqs} message options]} {
        return "accepted"
    }
    set code [dict get $options -errorcode]
    if {$code ne {PHASETRIM TOUCHSTONE} || [string first "$path: " $message] != 0} {
        return "crash ($code): $message"
    }
    return "refused: [string range $message [string length "$path: "] end]"
}

proc LargestDifference {expected actual} {
    set worst 0.0
    foreach a [concat {*}[concat {*}$expected]] b [concat {*}[concat {*}$actual]] {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

set freqs {27e9 28e9 29e9}
set sparams {
    {{0.123456789012345 -0.234567890123456} {-0.61803398874989 0.27182818284590} {0.31415926535897 -0.14142135623731} {-0.05 0.0000012345678901}}
    {{-0.333333333333333 0.111111111111111} {0.0 -0.707106781186548} {0.017320508075689 0.0} {0.9 -0.3}}
    {{0.0 0.0} {0.999999999999 0.0} {-0.5 0.5} {0.2 -0.6}}
}
set good [file join $folder good.s2p]
phasetrim::touchstone::write $good $freqs $sparams "stage filter_45 state 1\ncorner typical"
set good_text [ReadText $good]

# Writer
test touchstone-1.1 {written text for one frequency, 12_21 order} -body {
    set path [file join $folder one.s2p]
    phasetrim::touchstone::write $path {28e9} \
        {{{0.1 -0.2} {0.5 0.25} {0.3 -0.4} {-0.05 0.125}}} "line_stage 5.625"
    ReadText $path
} -result {! line_stage 5.625
[Version] 2.0
# HZ S RI R 50
[Number of Ports] 2
[Two-Port Data Order] 12_21
[Number of Frequencies] 1
[Network Data]
28000000000 0.1 -0.2 0.3 -0.4 0.5 0.25 -0.05 0.125
[End]
}

test touchstone-1.2 {read-back is exact to 1e-12} -body {
    set back [phasetrim::touchstone::read $good $freqs]
    expr {[LargestDifference $sparams $back] < 1e-12}
} -result 1

test touchstone-1.3 {read returns the asked order} -body {
    set back [phasetrim::touchstone::read $good {29e9 27e9 28e9}]
    expr {[LargestDifference [lmap i {2 0 1} {lindex $sparams $i}] $back] < 1e-12}
} -result 1

test touchstone-1.4 {writer refuses a count mismatch} -body {
    phasetrim::touchstone::write [file join $folder bad.s2p] {27e9 28e9} [lrange $sparams 0 0]
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {2 frequencies but 1 S matrices}

# Other forms the reader takes
test touchstone-2.1 {21_12 order, GHz and MA} -body {
    set path [WriteText ma.s2p {! typed by hand
[version] 2.0
# GHz S MA R 50
[Number of Ports] 2
[Two-Port Data Order] 21_12
[Number of Frequencies] 1
[Network Data]
28 0.5 0 0.8 -90 0.25 90 0.1 180   ! s11 s21 s12 s22
[End]
}]
    set s [lindex [phasetrim::touchstone::read $path {28e9}] 0]
    lmap value [concat {*}$s] {format %.9f $value}
} -result {0.500000000 0.000000000 0.000000000 -0.800000000 0.000000000 0.250000000 -0.100000000 0.000000000}

test touchstone-2.2 {12_21 order, Hz and DB} -body {
    set path [WriteText db.s2p {[Version] 2.0
# Hz S DB R 50
[Number of Ports] 2
[Two-Port Data Order] 12_21
[Number of Frequencies] 1
[Network Data]
28e9 -20 0 -6.020599913279624 -90 -40 90 -20 180
[End]
}]
    set s [lindex [phasetrim::touchstone::read $path {28e9}] 0]
    lmap value [concat {*}$s] {format %.9f $value}
} -result {0.100000000 0.000000000 0.000000000 0.010000000 0.000000000 -0.500000000 -0.100000000 0.000000000}

test touchstone-2.3 {|S| within the rounding allowance above 1 is read} -body {
    set path [WriteText rounding.s2p [string map {0.999999999999 1.0000000001} $good_text]]
    llength [phasetrim::touchstone::read $path $freqs]
} -result 3

test touchstone-2.4 {a frequency within the relative tolerance is matched} -body {
    set path [WriteText close.s2p [string map {28000000000 28000000002} $good_text]]
    llength [phasetrim::touchstone::read $path $freqs]
} -result 3

# A cut at any byte
test touchstone-3.1 {every cut copy is refused by the reader} -body {
    set size [string length $good_text]
    set path [file join $folder cut.s2p]
    set wrong {}
    for {set offset 0} {$offset < $size} {incr offset} {
        WriteText cut.s2p [string range $good_text 0 [expr {$offset - 1}]]
        set fault [ReadFault $path $freqs]
        if {![string match "refused: *" $fault]} {
            lappend wrong "$offset: $fault"
        }
    }
    list $size $wrong
} -match glob -result {* {}}

test touchstone-3.2 {every shorter copy is refused even with its last line closed} -body {
    set size [string length $good_text]
    set path [file join $folder cut_closed.s2p]
    set wrong {}
    for {set offset 0} {$offset < $size} {incr offset} {
        set text [string range $good_text 0 [expr {$offset - 1}]]
        if {[string index $text end] ne "\n"} {
            append text "\n"
        }
        if {$text eq $good_text} {
            continue
        }
        WriteText cut_closed.s2p $text
        set fault [ReadFault $path $freqs]
        if {![string match "refused: *" $fault]} {
            lappend wrong "$offset: $fault"
        }
    }
    return $wrong
} -result {}

test touchstone-3.3 {a cut before the last line break names it} -body {
    set path [WriteText cut_end.s2p [string range $good_text 0 end-1]]
    ReadFault $path $freqs
} -match glob -result {refused: last line has no line break*}

test touchstone-3.4 {a cut inside the data names the missing end} -body {
    set cut [string first "\n29000000000" $good_text]
    set path [WriteText cut_data.s2p [string range $good_text 0 $cut]]
    ReadFault $path $freqs
} -result {refused: missing [End]}

# Faults
test touchstone-4.1 {|S21| above 1 is refused} -body {
    set path [WriteText gain.s2p [string map {0.999999999999 1.000001} $good_text]]
    ReadFault $path $freqs
} -match glob -result {refused: line * |S21| = 1.000001 at 29000000000 Hz is above 1*}

test touchstone-4.2 {|S11| above 1 in MA form is refused} -body {
    set path [WriteText gain_ma.s2p [string map {{28 0.5 0} {28 1.5 0}} [ReadText [file join $folder ma.s2p]]]]
    ReadFault $path {28e9}
} -match glob -result {refused: * |S11| = 1.5 *}

test touchstone-4.3 {an extra frequency beyond the stated count is refused} -body {
    set path [WriteText extra.s2p [string map {"\[End\]" "30000000000 0 0 0 0 0 0 0 0\n\[End\]"} $good_text]]
    ReadFault $path $freqs
} -result {refused: holds 4 data lines, but [Number of Frequencies] is 3}

test touchstone-4.4 {an extra frequency beyond the asked ones is passed over} -body {
    set text [string map {"\[End\]" "30000000000 0 0 0 0 0 0 0 0\n\[End\]"
        "\[Number of Frequencies\] 3" "\[Number of Frequencies\] 4"} $good_text]
    set back [phasetrim::touchstone::read [WriteText extra_counted.s2p $text] $freqs]
    list [llength $back] [expr {[LargestDifference $sparams $back] < 1e-12}]
} -result {3 1}

test touchstone-4.5 {an asked frequency that the file lacks is refused} -body {
    ReadFault $good {27e9 28.1e9 29e9}
} -result {refused: holds no frequency 28100000000 Hz, which was asked for}

test touchstone-4.6 {a frequency listed twice is refused} -body {
    set path [WriteText twice.s2p [string map {29000000000 27000000000} $good_text]]
    ReadFault $path $freqs
} -match glob -result {refused: line * frequency 27000000000 Hz appears twice}

test touchstone-4.7 {a missing end is refused} -body {
    ReadFault [WriteText no_end.s2p [string map {"\[End\]\n" ""} $good_text]] $freqs
} -result {refused: missing [End]}

test touchstone-4.8 {a missing version is refused} -body {
    ReadFault [WriteText no_version.s2p [string map {"\[Version\] 2.0\n" ""} $good_text]] $freqs
} -match glob -result {refused: line 3: missing \[Version\] 2.0*}

test touchstone-4.9 {a missing port count is refused} -body {
    ReadFault [WriteText no_ports.s2p [string map {"\[Number of Ports\] 2\n" ""} $good_text]] $freqs
} -match glob -result {refused: line *: missing \[Number of Ports\]}

test touchstone-4.10 {a missing frequency count is refused} -body {
    ReadFault [WriteText no_count.s2p [string map {"\[Number of Frequencies\] 3\n" ""} $good_text]] $freqs
} -match glob -result {refused: line *: missing \[Number of Frequencies\]}

test touchstone-4.11 {a missing network data keyword is refused} -body {
    ReadFault [WriteText no_data.s2p [string map {"\[Network Data\]\n" ""} $good_text]] $freqs
} -match glob -result {refused: line *: data before \[Network Data\]}

test touchstone-4.12 {a file of keywords alone is refused} -body {
    ReadFault [WriteText keywords.s2p "\[Version\] 2.0\n# HZ S RI R 50\n\[End\]\n"] $freqs
} -match glob -result {refused: line 3: missing \[Network Data\] before \[End\]}

test touchstone-4.13 {a missing data order is refused} -body {
    ReadFault [WriteText no_order.s2p [string map {"\[Two-Port Data Order\] 12_21\n" ""} $good_text]] $freqs
} -match glob -result {refused: line *: missing \[Two-Port Data Order\]}

test touchstone-4.14 {a 3-port file is refused} -body {
    ReadFault [WriteText three.s2p [string map {"\[Number of Ports\] 2" "\[Number of Ports\] 3"} $good_text]] $freqs
} -match glob -result {refused: line *: \[Number of Ports\] '3', expected 2}

test touchstone-4.15 {version 1.1 is refused} -body {
    ReadFault [WriteText v11.s2p [string map {"\[Version\] 2.0" "\[Version\] 1.1"} $good_text]] $freqs
} -match glob -result {refused: line *: \[Version\] '1.1' is not 2.0}

test touchstone-4.16 {a Touchstone 1 file is refused} -body {
    set path [WriteText version1.s2p "!2-port S-parameter file\n# Hz S RI R 50\n2.8e10 0 0 0.5 0 0.5 0 0 0\n"]
    ReadFault $path {28e9}
} -match glob -result {refused: line 2: missing \[Version\] 2.0*}

test touchstone-4.17 {a data line of 8 numbers is refused} -body {
    set text [string map {" -0.05 1.2345678901e-06\n" " -0.05\n"} $good_text]
    ReadFault [WriteText eight.s2p $text] $freqs
} -match glob -result {refused: line *: 8 numbers, a 2-port line needs 9}

test touchstone-4.18 {a data line of 10 numbers is refused} -body {
    set text [string map {" 0.2 -0.6\n" " 0.2 -0.6 0.1\n"} $good_text]
    ReadFault [WriteText ten.s2p $text] $freqs
} -match glob -result {refused: line *: 10 numbers, a 2-port line needs 9}

test touchstone-4.19 {tokens that are not numbers are refused} -body {
    lmap token {0.2x nan 0x10 1,5 --1} {
        ReadFault [WriteText token.s2p [string map [list " 0.2 -0.6\n" " $token -0.6\n"] $good_text]] $freqs
    }
} -match glob -result {{refused: *'0.2x' is not a number} {refused: *'nan' is not a number} {refused: *'0x10' is not a number} {refused: *'1,5' is not a number} {refused: *'--1' is not a number}}

test touchstone-4.20 {an unknown format on the option line is refused} -body {
    ReadFault [WriteText format.s2p [string map {"# HZ S RI R 50" "# HZ S XY R 50"} $good_text]] $freqs
} -match glob -result {refused: line *: unknown unit, parameter or format 'XY' on the option line}

test touchstone-4.21 {Y parameters are refused} -body {
    ReadFault [WriteText admittance.s2p [string map {"# HZ S RI" "# HZ Y RI"} $good_text]] $freqs
} -match glob -result {refused: line *: holds Y parameters, only S can be read}

test touchstone-4.22 {a reference other than 50 ohm is refused} -body {
    ReadFault [WriteText reference.s2p [string map {"RI R 50" "RI R 75"} $good_text]] $freqs
} -match glob -result {refused: line *: reference is 75.0 ohm, only 50 ohm can be read}

test touchstone-4.23 {a missing option line is refused} -body {
    ReadFault [WriteText no_options.s2p [string map {"# HZ S RI R 50\n" ""} $good_text]] $freqs
} -match glob -result {refused: line *: missing option line before \[Network Data\]}

test touchstone-4.24 {a second frequency count is refused} -body {
    set text [string map {"\[Network Data\]" "\[Number of Frequencies\] 3\n\[Network Data\]"} $good_text]
    ReadFault [WriteText two_counts.s2p $text] $freqs
} -match glob -result {refused: line *: second \[number of frequencies\]}

test touchstone-4.25 {an empty file is refused} -body {
    ReadFault [WriteText empty.s2p ""] $freqs
} -result {refused: is empty}

test touchstone-4.26 {a file that is not there is refused} -body {
    ReadFault [file join $folder absent.s2p] $freqs
} -match glob -result {refused: cannot be opened*}

test touchstone-4.27 {an empty frequency list is refused} -body {
    phasetrim::touchstone::read $good {}
} -returnCodes error -errorCode {PHASETRIM VALUE} -result {frequency list is empty}

# Band sweep
set sweep_freqs {26e9 27e9 28e9 29e9 30e9}
set sweep_sparams {}
foreach k {1 2 3 4 5} {
    lappend sweep_sparams [list \
        [list [expr {0.01 * $k}] [expr {-0.02 * $k}]] \
        [list [expr {0.7 - 0.01 * $k}] [expr {-0.1 * $k}]] \
        [list [expr {0.1 * $k}] [expr {0.7 - 0.01 * $k}]] \
        [list [expr {-0.03 * $k}] [expr {0.015 * $k}]]]
}
set sweep [file join $folder sweep.s2p]
phasetrim::touchstone::write $sweep $sweep_freqs $sweep_sparams "stage filter_22 state 0\nband 26 to 30 GHz"
set sweep_text [ReadText $sweep]

proc SweepPoints {indices} {
    lmap i $indices {lindex $::sweep_sparams $i}
}

test touchstone-5.1 {the 28 GHz point alone is taken out of the sweep} -body {
    set back [phasetrim::touchstone::read $sweep {28e9}]
    list [llength $back] [expr {[LargestDifference [SweepPoints 2] $back] < 1e-12}]
} -result {1 1}

test touchstone-5.2 {several points in increasing order} -body {
    set back [phasetrim::touchstone::read $sweep {26e9 28e9 30e9}]
    list [llength $back] [expr {[LargestDifference [SweepPoints {0 2 4}] $back] < 1e-12}]
} -result {3 1}

test touchstone-5.3 {several points in decreasing order} -body {
    set back [phasetrim::touchstone::read $sweep {30e9 29e9 27e9}]
    list [llength $back] [expr {[LargestDifference [SweepPoints {4 3 1}] $back] < 1e-12}]
} -result {3 1}

test touchstone-5.4 {the whole sweep in mixed order} -body {
    set back [phasetrim::touchstone::read $sweep {28e9 26e9 30e9 27e9 29e9}]
    expr {[LargestDifference [SweepPoints {2 0 4 1 3}] $back] < 1e-12}
} -result 1

test touchstone-5.5 {exact values of the 28 GHz point} -body {
    set s [lindex [phasetrim::touchstone::read $sweep {28e9}] 0]
    lmap value [concat {*}$s] {format %.12f $value}
} -result {0.030000000000 -0.060000000000 0.670000000000 -0.300000000000 0.300000000000 0.670000000000 -0.090000000000 0.045000000000}

test touchstone-5.6 {one data line more than the stated count is refused} -body {
    set text [string map {"\[End\]" "31000000000 0 0 0 0 0 0 0 0\n\[End\]"} $sweep_text]
    ReadFault [WriteText sweep_more.s2p $text] {28e9}
} -result {refused: holds 6 data lines, but [Number of Frequencies] is 5}

test touchstone-5.7 {one data line fewer than the stated count is refused} -body {
    set first [string first "\n30000000000" $sweep_text]
    set last [string first "\n\[End\]" $sweep_text]
    set text [string replace $sweep_text $first [expr {$last - 1}]]
    ReadFault [WriteText sweep_fewer.s2p $text] {28e9}
} -result {refused: holds 4 data lines, but [Number of Frequencies] is 5}

test touchstone-5.8 {an asked frequency between sweep points is refused} -body {
    ReadFault $sweep {28e9 28.5e9}
} -result {refused: holds no frequency 28500000000 Hz, which was asked for}

test touchstone-5.9 {an asked frequency outside the band is refused} -body {
    ReadFault $sweep {31e9}
} -result {refused: holds no frequency 31000000000 Hz, which was asked for}

test touchstone-5.10 {|S| above 1 on a line not asked for is refused} -body {
    set text [string map {"30000000000 0.05 -0.1" "30000000000 1.05 -0.1"} $sweep_text]
    ReadFault [WriteText sweep_gain.s2p $text] {28e9}
} -match glob -result {refused: line 13: |S11| = 1.05475116 at 30000000000 Hz is above 1*}

test touchstone-5.11 {a sweep without its end is refused} -body {
    ReadFault [WriteText sweep_no_end.s2p [string map {"\[End\]\n" ""} $sweep_text]] {28e9}
} -result {refused: missing [End]}

test touchstone-5.12 {a falling frequency is refused} -body {
    set text [string map {"\n29000000000 " "\n27500000000 "} $sweep_text]
    ReadFault [WriteText sweep_falling.s2p $text] {28e9}
} -result {refused: line 12: frequency 27500000000 Hz comes after 28000000000 Hz, but frequencies must increase}

test touchstone-5.13 {swapped lines of a sweep are refused} -body {
    set lines [split $sweep_text \n]
    set text [join [lreplace $lines 9 10 [lindex $lines 10] [lindex $lines 9]] \n]
    ReadFault [WriteText sweep_swapped.s2p $text] {28e9}
} -result {refused: line 11: frequency 27000000000 Hz comes after 28000000000 Hz, but frequencies must increase}

test touchstone-5.14 {a repeated sweep point is refused} -body {
    set text [string map {"\n30000000000 " "\n27000000000 "} $sweep_text]
    ReadFault [WriteText sweep_repeated.s2p $text] {28e9}
} -result {refused: line 13: frequency 27000000000 Hz appears twice}

test touchstone-5.15 {every cut copy of the sweep is refused for the 28 GHz point} -body {
    set size [string length $sweep_text]
    set path [file join $folder sweep_cut.s2p]
    set wrong {}
    for {set offset 0} {$offset < $size} {incr offset} {
        WriteText sweep_cut.s2p [string range $sweep_text 0 [expr {$offset - 1}]]
        set fault [ReadFault $path {28e9}]
        if {![string match "refused: *" $fault]} {
            lappend wrong "$offset: $fault"
        }
    }
    list $size $wrong
} -match glob -result {* {}}

test touchstone-5.16 {every shorter copy of the sweep is refused with its last line closed} -body {
    set size [string length $sweep_text]
    set path [file join $folder sweep_cut_closed.s2p]
    set wrong {}
    for {set offset 0} {$offset < $size} {incr offset} {
        set text [string range $sweep_text 0 [expr {$offset - 1}]]
        if {[string index $text end] ne "\n"} {
            append text "\n"
        }
        if {$text eq $sweep_text} {
            continue
        }
        WriteText sweep_cut_closed.s2p $text
        set fault [ReadFault $path {28e9}]
        if {![string match "refused: *" $fault]} {
            lappend wrong "$offset: $fault"
        }
    }
    return $wrong
} -result {}

test touchstone-5.17 {a cut after the 28 GHz line names the missing end} -body {
    set cut [string first "\n29000000000" $sweep_text]
    ReadFault [WriteText sweep_cut_data.s2p [string range $sweep_text 0 $cut]] {28e9}
} -result {refused: missing [End]}

removeDirectory touchstone_cases
cleanupTests
