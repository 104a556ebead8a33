# Code table per channel

namespace eval phasetrim {
    variable channel_tolerance 1e-6
}

proc phasetrim::ChannelRefuse {message} {
    throw {PHASETRIM CHANNELS} $message
}

proc phasetrim::Gigahertz {frequency} {
    format "%.10g GHz" [expr {$frequency / 1e9}]
}

proc phasetrim::SameChannel {first second} {
    variable channel_tolerance
    expr {abs($first - $second) <= $channel_tolerance * max(abs($first), abs($second))}
}

# Channel list checks
proc phasetrim::CheckChannels {channels} {
    if {[llength $channels] == 0} {
        ChannelRefuse "no channel asked for"
    }
    set seen {}
    foreach channel $channels {
        if {![IsNumber $channel] || $channel <= 0} {
            ChannelRefuse "channel '$channel' is not a frequency in Hz"
        }
        foreach other $seen {
            if {[SameChannel $channel $other]} {
                ChannelRefuse "channel [Gigahertz $channel] is asked for twice ($other and $channel)"
            }
        }
        lappend seen $channel
    }
}

# Pick at each channel
# The result is built in increasing frequency whatever the order asked, so two
# orders of one channel list give the same dict.
proc phasetrim::channel_pick {sweep channels} {
    CheckChannels $channels
    if {[catch {dict size $sweep}]} {
        ChannelRefuse "sweep is not a dict of frequency to phase table"
    }
    dict for {frequency -} $sweep {
        if {![IsNumber $frequency] || $frequency <= 0} {
            ChannelRefuse "sweep frequency '$frequency' is not a frequency in Hz"
        }
    }

    set result [dict create]
    foreach channel [lsort -real $channels] {
        set found {}
        dict for {frequency -} $sweep {
            if {[SameChannel $frequency $channel]} {
                lappend found $frequency
            }
        }
        if {[llength $found] == 0} {
            ChannelRefuse "sweep has no point at channel [Gigahertz $channel]"
        }
        if {[llength $found] > 1} {
            ChannelRefuse "sweep has [llength $found] points at channel [Gigahertz $channel] ([join $found {, }])"
        }
        dict set result $channel [pick [dict get $sweep [lindex $found 0]]]
    }
    return $result
}

# Tenths of a GHz of a channel, refused unless whole, so the header is exact
proc phasetrim::ChannelTenths {channel} {
    variable channel_tolerance
    set tenths [expr {round($channel / 1e8)}]
    if {$tenths < 1 || abs($channel - $tenths * 1e8) > $channel_tolerance * $channel} {
        ChannelRefuse "channel [Gigahertz $channel] is not a whole multiple of 0.1 GHz"
    }
    return $tenths
}

proc phasetrim::TenthsLabel {tenths} {
    return [expr {$tenths / 10}].[expr {$tenths % 10}]
}

# CSV of the tables, a row a state and a column a channel
proc phasetrim::write_channel_codes {path channels codes_by_channel} {
    variable state_count
    CheckChannels $channels
    if {[catch {dict size $codes_by_channel}]} {
        ChannelRefuse "codes by channel is not a dict"
    }

    # every table matched to exactly one asked channel
    set columns {}
    set used {}
    foreach channel [lsort -real $channels] {
        set found {}
        dict for {key codes} $codes_by_channel {
            if {[IsNumber $key] && [SameChannel $key $channel]} {
                lappend found $key
            }
        }
        if {[llength $found] != 1} {
            ChannelRefuse "channel [Gigahertz $channel] has [llength $found] code tables, not one"
        }
        set codes [dict get $codes_by_channel [lindex $found 0]]
        CheckCodes $codes
        lappend columns [list [TenthsLabel [ChannelTenths $channel]] $codes]
        lappend used [lindex $found 0]
    }
    dict for {key -} $codes_by_channel {
        if {$key ni $used} {
            ChannelRefuse "code table of '$key' is for no channel asked"
        }
    }

    set lines [list [join [concat state [lmap column $columns {lindex $column 0}]] ,]]
    for {set state 0} {$state < $state_count} {incr state} {
        lappend lines [join [concat $state [lmap column $columns {lindex $column 1 $state}]] ,]
    }
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
}

# Strict reader, returns channel_hz -> codes in increasing frequency
proc phasetrim::read_channel_codes {path} {
    variable state_count
    variable code_count
    if {[catch {open $path r} channel]} {
        ChannelRefuse "$path: cannot be opened ($channel)"
    }
    fconfigure $channel -translation auto
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        ChannelRefuse "$path: is empty"
    }
    set lines [split [string trimright $text \n] \n]

    # header
    set header [split [lindex $lines 0] ,]
    if {[lindex $header 0] ne "state" || [llength $header] < 2} {
        ChannelRefuse "$path line 1: header must be 'state' and one channel in GHz or more, got '[lindex $lines 0]'"
    }
    set channels {}
    foreach label [lrange $header 1 end] {
        if {![regexp {^([1-9][0-9]*|0)\.([0-9])$} $label -> whole tenth]} {
            ChannelRefuse "$path line 1: channel '$label' is not in GHz with one decimal"
        }
        set tenths [expr {[scan $whole %d] * 10 + $tenth}]
        if {$tenths == 0} {
            ChannelRefuse "$path line 1: channel '$label' is not a frequency"
        }
        if {[llength $channels] > 0} {
            set previous [lindex $channels end]
            if {$tenths == $previous} {
                ChannelRefuse "$path line 1: channel $label GHz appears twice"
            }
            if {$tenths < $previous} {
                ChannelRefuse "$path line 1: channel $label GHz is below the one before, channels must increase"
            }
        }
        lappend channels $tenths
    }
    set width [llength $header]

    # one row a state
    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != $width} {
            ChannelRefuse "$path line $number: [llength $fields] fields, the header has $width"
        }
        set state [lindex $fields 0]
        if {![regexp {^(0|[1-9][0-9]*)$} $state] || $state >= $state_count} {
            ChannelRefuse "$path line $number: state '$state' is not an integer from 0 to [expr {$state_count - 1}]"
        }
        if {[dict exists $rows $state]} {
            ChannelRefuse "$path line $number: state $state appears twice"
        }
        foreach code [lrange $fields 1 end] label [lrange $header 1 end] {
            if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code >= $code_count} {
                ChannelRefuse "$path line $number: code '$code' at $label GHz is not an integer from 0 to [expr {$code_count - 1}]"
            }
        }
        dict set rows $state [lrange $fields 1 end]
    }
    for {set state 0} {$state < $state_count} {incr state} {
        if {![dict exists $rows $state]} {
            ChannelRefuse "$path: state $state is missing"
        }
    }

    set result [dict create]
    set column 0
    foreach tenths $channels {
        set codes {}
        for {set state 0} {$state < $state_count} {incr state} {
            lappend codes [lindex [dict get $rows $state] $column]
        }
        CheckCodes $codes
        dict set result [expr {$tenths * 100000000}] $codes
        incr column
    }
    return $result
}
