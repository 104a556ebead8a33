# Code table per channel and its CSV

package require tcltest 2.5
namespace import -force ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] trim]
package require phasetrim

set folder [makeDirectory channels]

# Synthetic band
# At channel step n = (f - 28 GHz) / 0.5 GHz the best code of state k is
# start_k + 2 n, with start_k = 8 + (7 k mod 48), so every code stays in 0..63
# from 26 to 30 GHz. State k at code c has the phase
#   base(f) - k x 5.625 + (c - target_k) x slope_k + residual_k.
# Every state other than 0 moves 0.25 deg a code and state 0 moves 0.25 x sqrt(2),
# so no other code of state 0 can be matched by a whole number of codes of the
# others and the pick is unique. Residuals are +0.01 on odd states and -0.01 on
# even ones, which is the RMS error of the pick.
proc Step {frequency} {
    expr {round(($frequency - 28e9) / 0.5e9)}
}

proc Targets {frequency} {
    set shift [expr {2 * [Step $frequency]}]
    set targets {}
    for {set k 0} {$k < 64} {incr k} {
        lappend targets [expr {8 + (7 * $k) % 48 + $shift}]
    }
    return $targets
}

proc BandTable {frequency} {
    set base [expr {-100.0 - 30.0 * ($frequency - 28e9) / 1e9}]
    set targets [Targets $frequency]
    set phases [dict create]
    for {set k 0} {$k < 64} {incr k} {
        if {$k == 0} {
            set slope [expr {0.25 * sqrt(2.0)}]
            set residual 0.0
        } else {
            set slope 0.25
            set residual [expr {$k % 2 ? 0.01 : -0.01}]
        }
        set row {}
        for {set c 0} {$c < 64} {incr c} {
            lappend row [expr {$base - $k * 5.625 + ($c - [lindex $targets $k]) * $slope + $residual}]
        }
        dict set phases $k $row
    }
    return $phases
}

# Sweep keyed as a bench computes its points
proc BandSweep {} {
    set sweep [dict create]
    for {set index 0} {$index < 9} {incr index} {
        set frequency [expr {26e9 + $index * 0.5e9}]
        dict set sweep $frequency [BandTable $frequency]
    }
    return $sweep
}

set sweep [BandSweep]
set band {2.6e10 26.5e9 27e9 27500000000 2.8e10 28.5e9 29e9 29.5e9 30e9}

# Error code and message of a call that must be refused, or what happened instead
proc Refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return accepted
    }
    list [dict get $options -errorcode] $message
}

# Channel pick
test channels-1.1 {every channel gets its own codes} -body {
    set result [phasetrim::channel_pick $sweep $band]
    lmap channel $band {
        set pick [dict get $result $channel]
        list [expr {[dict get $pick codes] eq [Targets $channel]}] \
            [format %.6f [dict get $pick rms_deg]]
    }
} -result {{1 0.010000} {1 0.010000} {1 0.010000} {1 0.010000} {1 0.010000} {1 0.010000} {1 0.010000} {1 0.010000} {1 0.010000}}

test channels-1.2 {codes of state 3 move two codes a channel, across code 32} -body {
    set result [phasetrim::channel_pick $sweep {28e9 26e9 30e9 27.5e9}]
    dict map {channel pick} $result {
        lindex [dict get $pick codes] 3
    }
} -result {26e9 21 27.5e9 27 28e9 29 30e9 37}

test channels-1.3 {decreasing and increasing channel lists give the same result} -body {
    set up [phasetrim::channel_pick $sweep $band]
    set down [phasetrim::channel_pick $sweep [lreverse $band]]
    list [expr {$up eq $down}] [expr {[dict keys $down] eq $band}]
} -result {1 1}

test channels-1.4 {one channel is the pick of its table} -body {
    set result [phasetrim::channel_pick $sweep {2.85e10}]
    list [dict keys $result] \
        [expr {[dict get $result 2.85e10] eq [phasetrim::pick [dict get $sweep 28500000000.0]]}]
} -result {2.85e10 1}

test channels-1.5 {a channel is found within 1 ppm and not beyond} -body {
    list [dict keys [phasetrim::channel_pick $sweep {28000020000}]] \
        [dict keys [phasetrim::channel_pick $sweep {27999980000}]] \
        [Refusal {phasetrim::channel_pick $sweep {28000040000}}]
} -result {28000020000 27999980000 {{PHASETRIM CHANNELS} {sweep has no point at channel 28.00004 GHz}}}

# Refused channels and sweeps
test channels-2.1 {a channel the sweep lacks} -body {
    list [Refusal {phasetrim::channel_pick $sweep {28e9 31e9}}] \
        [Refusal {phasetrim::channel_pick [dict remove $sweep 27500000000.0] $band}]
} -result {{{PHASETRIM CHANNELS} {sweep has no point at channel 31 GHz}} {{PHASETRIM CHANNELS} {sweep has no point at channel 27.5 GHz}}}

test channels-2.2 {an empty channel list} -body {
    Refusal {phasetrim::channel_pick $sweep {}}
} -result {{PHASETRIM CHANNELS} {no channel asked for}}

test channels-2.3 {a channel given twice, in two spellings} -body {
    Refusal {phasetrim::channel_pick $sweep {2.65e10 28e9 26.5e9}}
} -result {{PHASETRIM CHANNELS} {channel 26.5 GHz is asked for twice (2.65e10 and 26.5e9)}}

test channels-2.4 {channels that are not frequencies} -body {
    lmap channel {28G {} -28e9 0 nan} {
        Refusal {phasetrim::channel_pick $sweep [list 26e9 $channel]}
    }
} -result {{{PHASETRIM CHANNELS} {channel '28G' is not a frequency in Hz}} {{PHASETRIM CHANNELS} {channel '' is not a frequency in Hz}} {{PHASETRIM CHANNELS} {channel '-28e9' is not a frequency in Hz}} {{PHASETRIM CHANNELS} {channel '0' is not a frequency in Hz}} {{PHASETRIM CHANNELS} {channel 'nan' is not a frequency in Hz}}}

test channels-2.5 {a sweep with two points at one channel} -body {
    set doubled $sweep
    dict set doubled 28000010000 [dict get $sweep 28000000000.0]
    Refusal {phasetrim::channel_pick $doubled {28e9}}
} -result {{PHASETRIM CHANNELS} {sweep has 2 points at channel 28 GHz (28000000000.0, 28000010000)}}

test channels-2.6 {a sweep that is not keyed by frequency} -body {
    set garbled $sweep
    dict set garbled 28GHz {}
    list [Refusal {phasetrim::channel_pick $garbled {28e9}}] \
        [Refusal {phasetrim::channel_pick {a b c} {28e9}}]
} -result {{{PHASETRIM CHANNELS} {sweep frequency '28GHz' is not a frequency in Hz}} {{PHASETRIM CHANNELS} {sweep is not a dict of frequency to phase table}}}

test channels-2.7 {a table the pick refuses is refused at its channel} -body {
    set broken $sweep
    dict set broken 27000000000.0 [dict remove [dict get $sweep 27000000000.0] 12]
    lindex [Refusal {phasetrim::channel_pick $broken {26e9 27e9}}] 0
} -result {PHASETRIM PICK}

# CSV writer
proc ReadText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc WriteText {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc BandCodes {channels} {
    set codes [dict create]
    foreach channel $channels {
        dict set codes $channel [Targets $channel]
    }
    return $codes
}

test channels-3.1 {written table, columns in increasing frequency} -body {
    set path [file join $folder band.csv]
    set channels {30e9 26e9 28.5e9}
    phasetrim::write_channel_codes $path $channels [BandCodes $channels]
    lrange [split [ReadText $path] \n] 0 3
} -result {state,26.0,28.5,30.0 0,0,10,16 1,7,17,23 2,14,24,30}

test channels-3.2 {read-back of the whole band} -body {
    set path [file join $folder band.csv]
    phasetrim::write_channel_codes $path $band [BandCodes $band]
    set back [phasetrim::read_channel_codes $path]
    set matches [lmap channel $band {
        expr {[dict get $back [expr {wide($channel)}]] eq [Targets $channel]}
    }]
    list [dict keys $back] $matches
} -result {{26000000000 26500000000 27000000000 27500000000 28000000000 28500000000 29000000000 29500000000 30000000000} {1 1 1 1 1 1 1 1 1}}

test channels-3.3 {writer refuses a channel off the 0.1 GHz grid} -body {
    Refusal {phasetrim::write_channel_codes [file join $folder off.csv] {28e9 28.05e9} \
        [BandCodes {28e9 28.05e9}]}
} -result {{PHASETRIM CHANNELS} {channel 28.05 GHz is not a whole multiple of 0.1 GHz}}

test channels-3.4 {a channel within 1 ppm of the 0.1 GHz grid is written on it} -body {
    set path [file join $folder near.csv]
    set channels {28299999000 28400001000}
    phasetrim::write_channel_codes $path $channels [BandCodes $channels]
    list [lindex [split [ReadText $path] \n] 0] \
        [Refusal {phasetrim::write_channel_codes $path {28300100000} [BandCodes {28300100000}]}]
} -result {state,28.3,28.4 {{PHASETRIM CHANNELS} {channel 28.3001 GHz is not a whole multiple of 0.1 GHz}}}

test channels-3.5 {writer refuses bad codes and tables that do not match the channels} -body {
    set codes [BandCodes {26e9 28e9}]
    dict set codes 28e9 [lreplace [Targets 28e9] 9 9 64]
    list [lindex [Refusal {phasetrim::write_channel_codes [file join $folder bad.csv] {26e9 28e9} $codes}] 0] \
        [Refusal {phasetrim::write_channel_codes [file join $folder bad.csv] {26e9 28e9 30e9} \
            [BandCodes {26e9 28e9}]}] \
        [Refusal {phasetrim::write_channel_codes [file join $folder bad.csv] {26e9} \
            [BandCodes {26e9 28e9}]}] \
        [Refusal {phasetrim::write_channel_codes [file join $folder bad.csv] {28e9 28e9} \
            [BandCodes {28e9}]}]
} -result {{PHASETRIM CODES} {{PHASETRIM CHANNELS} {channel 30 GHz has 0 code tables, not one}} {{PHASETRIM CHANNELS} {code table of '28e9' is for no channel asked}} {{PHASETRIM CHANNELS} {channel 28 GHz is asked for twice (28e9 and 28e9)}}}

# CSV reader
# Good text of three channels, state k at codes k, k + 5 and 3 k, each mod 64
proc GoodLines {} {
    set lines [list state,26.0,28.0,30.0]
    for {set k 0} {$k < 64} {incr k} {
        lappend lines "$k,[expr {$k % 64}],[expr {($k + 5) % 64}],[expr {(3 * $k) % 64}]"
    }
    return $lines
}

proc GoodText {} {
    return [join [GoodLines] \n]\n
}

# Good text with line index (0 the header) replaced, or removed when no text is given
proc EditedText {index args} {
    join [lreplace [GoodLines] $index $index {*}$args] \n
}

proc ReadFault {name text} {
    set path [WriteText $name $text]
    if {![catch {phasetrim::read_channel_codes $path} message options]} {
        return accepted
    }
    set code [dict get $options -errorcode]
    if {$code ne {PHASETRIM CHANNELS} || [string first "$path" $message] != 0} {
        return "crash ($code): $message"
    }
    regsub {^:? } [string range $message [string length $path] end] "refused: "
}

test channels-4.1 {good text reads to its codes} -body {
    set back [phasetrim::read_channel_codes [WriteText good.csv [GoodText]]]
    list [dict keys $back] [lrange [dict get $back 28000000000] 0 3] \
        [lrange [dict get $back 30000000000] 10 12]
} -result {{26000000000 28000000000 30000000000} {5 6 7 8} {30 33 36}}

test channels-4.2 {states in any order, CRLF line ends and blank lines at the end} -body {
    set lines [GoodLines]
    set shuffled [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]]
    set text [join $shuffled \r\n]\r\n\r\n
    expr {[phasetrim::read_channel_codes [WriteText shuffled.csv $text]] eq \
        [phasetrim::read_channel_codes [WriteText good.csv [GoodText]]]}
} -result 1

test channels-4.3 {garbled headers} -body {
    lmap header {state;26.0;28.0;30.0 code,26.0,28.0,30.0 state,26,28.0,30.0 state,26.00,28.0,30.0
            state,26.0,28.0,30.0GHz state,26.0,28.0,,30.0 state} {
        ReadFault header.csv [EditedText 0 $header]
    }
} -result {{refused: line 1: header must be 'state' and one channel in GHz or more, got 'state;26.0;28.0;30.0'} {refused: line 1: header must be 'state' and one channel in GHz or more, got 'code,26.0,28.0,30.0'} {refused: line 1: channel '26' is not in GHz with one decimal} {refused: line 1: channel '26.00' is not in GHz with one decimal} {refused: line 1: channel '30.0GHz' is not in GHz with one decimal} {refused: line 1: channel '' is not in GHz with one decimal} {refused: line 1: header must be 'state' and one channel in GHz or more, got 'state'}}

test channels-4.4 {repeated or decreasing channels} -body {
    list [ReadFault repeated.csv [EditedText 0 state,26.0,28.0,28.0]] \
        [ReadFault decreasing.csv [EditedText 0 state,28.0,26.0,30.0]]
} -result {{refused: line 1: channel 28.0 GHz appears twice} {refused: line 1: channel 26.0 GHz is below the one before, channels must increase}}

test channels-4.5 {missing and repeated states} -body {
    list [ReadFault missing.csv [EditedText 18]] \
        [ReadFault missing_last.csv [EditedText 64]] \
        [ReadFault twice.csv [EditedText 18 16,16,21,16]] \
        [ReadFault state64.csv [EditedText 18 64,16,21,16]]
} -result {{refused: state 17 is missing} {refused: state 63 is missing} {refused: line 19: state 16 appears twice} {refused: line 19: state '64' is not an integer from 0 to 63}}

test channels-4.6 {codes that are not integers from 0 to 63} -body {
    lmap code {64 -1 3.0 x {} 07 { 7} 1e1} {
        ReadFault code.csv [EditedText 8 "7,7,$code,21"]
    }
} -result {{refused: line 9: code '64' at 28.0 GHz is not an integer from 0 to 63} {refused: line 9: code '-1' at 28.0 GHz is not an integer from 0 to 63} {refused: line 9: code '3.0' at 28.0 GHz is not an integer from 0 to 63} {refused: line 9: code 'x' at 28.0 GHz is not an integer from 0 to 63} {refused: line 9: code '' at 28.0 GHz is not an integer from 0 to 63} {refused: line 9: code '07' at 28.0 GHz is not an integer from 0 to 63} {refused: line 9: code ' 7' at 28.0 GHz is not an integer from 0 to 63} {refused: line 9: code '1e1' at 28.0 GHz is not an integer from 0 to 63}}

test channels-4.7 {a column short, an extra field and a blank line inside} -body {
    list [ReadFault short.csv [EditedText 8 7,7,12]] \
        [ReadFault extra.csv [EditedText 8 7,7,12,21,0]] \
        [ReadFault trailing_comma.csv [EditedText 8 7,7,12,21,]] \
        [ReadFault blank.csv [EditedText 8 "" 7,7,12,21]]
} -result {{refused: line 9: 3 fields, the header has 4} {refused: line 9: 5 fields, the header has 4} {refused: line 9: 5 fields, the header has 4} {refused: line 9: 0 fields, the header has 4}}

test channels-4.8 {empty and missing files} -body {
    list [ReadFault empty.csv ""] [ReadFault blank_only.csv "\n\n"] \
        [lindex [Refusal {phasetrim::read_channel_codes [file join $folder absent.csv]}] 0]
} -result {{refused: is empty} {refused: is empty} {PHASETRIM CHANNELS}}

cleanupTests
