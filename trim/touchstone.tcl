# Touchstone 2.0 files of 2-port S-parameters

namespace eval phasetrim::touchstone {
    variable unit_scale {HZ 1.0 KHZ 1e3 MHZ 1e6 GHZ 1e9}
    variable magnitude_slack 1e-9
    variable frequency_tolerance 1e-9
}

proc phasetrim::touchstone::Refuse {path message} {
    throw {PHASETRIM TOUCHSTONE} "$path: $message"
}

proc phasetrim::touchstone::CheckFrequencies {freqs} {
    if {[llength $freqs] == 0} {
        throw {PHASETRIM VALUE} "frequency list is empty"
    }
    ::phasetrim::CheckNumbers "frequencies" $freqs
    foreach f $freqs {
        if {$f <= 0.0} {
            throw {PHASETRIM VALUE} "frequency $f Hz is not positive"
        }
    }
}

# Writer
proc phasetrim::touchstone::write {path freqs sparams {comment ""}} {
    CheckFrequencies $freqs
    if {[llength $sparams] != [llength $freqs]} {
        throw {PHASETRIM VALUE} "[llength $freqs] frequencies but [llength $sparams] S matrices"
    }
    foreach s $sparams {
        ::phasetrim::CheckMatrix "S matrix" $s
    }

    set lines {}
    if {$comment ne ""} {
        foreach line [split $comment \n] {
            lappend lines "! $line"
        }
    }
    lappend lines {[Version] 2.0} {# HZ S RI R 50} {[Number of Ports] 2} \
        {[Two-Port Data Order] 12_21} \
        "\[Number of Frequencies\] [llength $freqs]" {[Network Data]}
    foreach f $freqs s $sparams {
        lassign $s s11 s21 s12 s22
        set fields [list [format %.12g $f]]
        foreach value [list $s11 $s12 $s21 $s22] {
            lassign $value re im
            lappend fields [format %.12g $re] [format %.12g $im]
        }
        lappend lines [join $fields " "]
    }
    lappend lines {[End]}

    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts $channel [join $lines \n]
    close $channel
}

# Option line, returns {scale format}
proc phasetrim::touchstone::ParseOptions {path number line} {
    variable unit_scale
    set scale 1e9
    set format MA
    set parameter S
    set reference 50
    set tokens [regexp -all -inline {\S+} [string toupper [string range $line 1 end]]]
    for {set i 0} {$i < [llength $tokens]} {incr i} {
        set token [lindex $tokens $i]
        if {[dict exists $unit_scale $token]} {
            set scale [dict get $unit_scale $token]
        } elseif {$token in {S Y Z H G}} {
            set parameter $token
        } elseif {$token in {RI MA DB}} {
            set format $token
        } elseif {$token eq "R"} {
            incr i
            set reference [lindex $tokens $i]
            if {![::phasetrim::IsNumber $reference]} {
                Refuse $path "line $number: option line has R without a resistance"
            }
            set reference [scan $reference %g]
        } else {
            Refuse $path "line $number: unknown unit, parameter or format '$token' on the option line"
        }
    }
    if {$parameter ne "S"} {
        Refuse $path "line $number: holds $parameter parameters, only S can be read"
    }
    if {$reference != 50} {
        Refuse $path "line $number: reference is $reference ohm, only 50 ohm can be read"
    }
    list $scale $format
}

proc phasetrim::touchstone::ToComplex {format first second} {
    switch -- $format {
        RI {return [list [expr {double($first)}] [expr {double($second)}]]}
        MA {return [::phasetrim::complex::polar $first $second]}
        DB {return [::phasetrim::complex::polar [expr {pow(10.0, $first / 20.0)}] $second]}
    }
}

# Reader, returns one S matrix per asked frequency in the asked order
proc phasetrim::touchstone::read {path freqs} {
    variable magnitude_slack
    variable frequency_tolerance
    CheckFrequencies $freqs

    if {[catch {open $path r} channel]} {
        Refuse $path "cannot be opened ($channel)"
    }
    fconfigure $channel -translation auto -encoding utf-8
    set text [::read $channel]
    close $channel

    # A cut that removes only the final line break still leaves a whole
    # [End] line, so the reader insists on that line break too.
    if {$text eq ""} {
        Refuse $path "is empty"
    }
    if {[string index $text end] ne "\n"} {
        Refuse $path "last line has no line break, so the file may be cut short"
    }

    # Keywords and option line
    set version ""
    set options ""
    set ports ""
    set order ""
    set count ""
    set in_data 0
    set ended 0
    set records {}
    set seen {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set bang [string first ! $line]
        if {$bang >= 0} {
            set line [string range $line 0 [expr {$bang - 1}]]
        }
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        if {$version eq "" && ![regexp -nocase {^\[\s*version\s*\]} $line]} {
            Refuse $path "line $number: missing \[Version\] 2.0, which must come first"
        }

        if {[string index $line 0] eq "\["} {
            if {![regexp {^\[([^\]]*)\]\s*(.*)$} $line -> keyword value]} {
                Refuse $path "line $number: malformed keyword '$line'"
            }
            set keyword [string tolower [regsub -all {\s+} [string trim $keyword] " "]]
            if {$in_data && $keyword ne "end"} {
                Refuse $path "line $number: keyword \[$keyword\] inside \[Network Data\]"
            }
            if {$keyword in $seen} {
                Refuse $path "line $number: second \[$keyword\]"
            }
            lappend seen $keyword
            switch -- $keyword {
                "version" {
                    if {$value ne "2.0"} {
                        Refuse $path "line $number: \[Version\] '$value' is not 2.0"
                    }
                    set version $value
                }
                "number of ports" {
                    if {$value ne "2"} {
                        Refuse $path "line $number: \[Number of Ports\] '$value', expected 2"
                    }
                    set ports $value
                }
                "two-port data order" {
                    if {$value ni {12_21 21_12}} {
                        Refuse $path "line $number: \[Two-Port Data Order\] '$value' is neither 12_21 nor 21_12"
                    }
                    set order $value
                }
                "number of frequencies" {
                    if {![regexp {^[0-9]+$} $value] || [scan $value %d] == 0} {
                        Refuse $path "line $number: \[Number of Frequencies\] '$value' is not a positive integer"
                    }
                    set count [scan $value %d]
                }
                "matrix format" {
                    if {[string tolower $value] ne "full"} {
                        Refuse $path "line $number: \[Matrix Format\] '$value', only Full can be read"
                    }
                }
                "network data" {
                    if {$options eq ""} {
                        Refuse $path "line $number: missing option line before \[Network Data\]"
                    }
                    if {$ports eq ""} {
                        Refuse $path "line $number: missing \[Number of Ports\]"
                    }
                    if {$order eq ""} {
                        Refuse $path "line $number: missing \[Two-Port Data Order\]"
                    }
                    if {$count eq ""} {
                        Refuse $path "line $number: missing \[Number of Frequencies\]"
                    }
                    set in_data 1
                }
                "end" {
                    if {!$in_data} {
                        Refuse $path "line $number: missing \[Network Data\] before \[End\]"
                    }
                    set ended 1
                    break
                }
                default {
                    Refuse $path "line $number: unsupported keyword \[$keyword\]"
                }
            }
            continue
        }

        if {[string index $line 0] eq "#"} {
            if {$options ne ""} {
                Refuse $path "line $number: second option line"
            }
            if {$in_data} {
                Refuse $path "line $number: option line inside \[Network Data\]"
            }
            set options [ParseOptions $path $number $line]
            continue
        }

        if {!$in_data} {
            Refuse $path "line $number: data before \[Network Data\]"
        }
        lappend records $number [regexp -all -inline {\S+} $line]
    }

    if {$version eq ""} {
        Refuse $path "missing \[Version\] 2.0"
    }
    if {!$in_data} {
        Refuse $path "missing \[Network Data\]"
    }
    if {!$ended} {
        Refuse $path "missing \[End\]"
    }

    # Point count
    set line_count [expr {[llength $records] / 2}]
    if {$line_count != $count} {
        Refuse $path "holds $line_count data lines, but \[Number of Frequencies\] is $count"
    }

    # Every data line, asked or not
    lassign $options scale format
    if {$order eq "12_21"} {
        set names {s11 s12 s21 s22}
    } else {
        set names {s11 s21 s12 s22}
    }
    set sweep {}
    set matrices {}
    set previous ""
    foreach {number tokens} $records {
        if {[llength $tokens] != 9} {
            Refuse $path "line $number: [llength $tokens] numbers, a 2-port line needs 9"
        }
        foreach token $tokens {
            if {![::phasetrim::IsNumber $token]} {
                Refuse $path "line $number: '$token' is not a number"
            }
        }

        # Convert with scan because expr reads a leading zero as octal
        set values [lmap token $tokens {scan $token %g}]
        set f [expr {[lindex $values 0] * $scale}]

        # Earlier lines are searched only once the sweep fails to rise, which
        # keeps a long sweep linear and still names a repeated point.
        if {$previous ne "" && $f <= $previous + $frequency_tolerance * abs($previous)} {
            foreach earlier $sweep {
                if {abs($f - $earlier) <= $frequency_tolerance * abs($earlier)} {
                    Refuse $path "line $number: frequency [format %.12g $f] Hz appears twice"
                }
            }
            Refuse $path "line $number: frequency [format %.12g $f] Hz comes after [format %.12g $previous] Hz, but frequencies must increase"
        }
        set previous $f

        foreach name $names {first second} [lrange $values 1 end] {
            set value [ToComplex $format $first $second]
            set magnitude [::phasetrim::complex::abs $value]
            if {$magnitude > 1.0 + $magnitude_slack} {
                Refuse $path "line $number: |[string toupper $name]| = [format %.9g $magnitude] at [format %.12g $f] Hz is above 1, which a passive stage cannot reach"
            }
            set parameter($name) $value
        }
        lappend sweep $f
        lappend matrices [list $parameter(s11) $parameter(s21) $parameter(s12) $parameter(s22)]
    }

    # Asked points, nearest line within the tolerance
    set result {}
    foreach asked $freqs {
        set index -1
        set best ""
        set i 0
        foreach f $sweep {
            set distance [expr {abs($f - $asked)}]
            if {$distance <= $frequency_tolerance * abs($asked) && ($best eq "" || $distance < $best)} {
                set index $i
                set best $distance
            }
            incr i
        }
        if {$index < 0} {
            Refuse $path "holds no frequency [format %.12g $asked] Hz, which was asked for"
        }
        lappend result [lindex $matrices $index]
    }
    return $result
}
