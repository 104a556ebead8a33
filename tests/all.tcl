# Runs every tests/*.test and checks failures against tests/known_misses

package require tcltest 2.5

set tests_directory [file dirname [file normalize [info script]]]
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temporary_root $env(TMPDIR)
} else {
    set temporary_root /tmp
}
set temporary [file join $temporary_root phasetrim_tests_[pid]]
file mkdir $temporary

# Force single-process mode, because the wrapper below must see every test
# by name and a child process would hide it.
tcltest::configure -testdir $tests_directory -tmpdir $temporary {*}$argv
tcltest::singleProcess 1

# Outcome of every test by name
set outcomes [dict create]
set finished_files {}

rename ::tcltest::test ::tcltest::TestOnce
proc ::tcltest::test {name args} {
    variable numTests
    set failed $numTests(Failed)
    set skipped $numTests(Skipped)
    uplevel 1 [list ::tcltest::TestOnce $name {*}$args]
    if {$numTests(Failed) > $failed} {
        dict set ::outcomes $name failed
    } elseif {$numTests(Skipped) > $skipped} {
        dict set ::outcomes $name skipped
    } else {
        dict set ::outcomes $name passed
    }
}

# Totals are read here because cleanupTests clears them after its report.
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
    lappend ::finished_files [file tail [info script]]
}

# Known misses, one name a line with its reason after '#'
proc ReadKnownMisses {path} {
    set misses [dict create]
    set faults {}
    if {![file exists $path]} {
        return [list $misses $faults]
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set hash [string first # $line]
        set name [string trim [string range $line 0 [expr {$hash - 1}]]]
        set reason [string trim [string range $line [expr {$hash + 1}] end]]
        if {$hash < 0 || $reason eq ""} {
            lappend faults "known_misses: '$line' gives no reason after '#'"
            continue
        }
        dict set misses $name $reason
    }
    list $misses $faults
}

tcltest::runAllTests

lassign [ReadKnownMisses [file join $tests_directory known_misses]] misses faults
set unlisted {}
dict for {name outcome} $outcomes {
    if {$outcome ne "failed"} {
        continue
    }
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
dict for {name reason} $misses {
    if {![dict exists $outcomes $name]} {
        puts "listed miss did not run: $name"
    } elseif {[dict get $outcomes $name] eq "passed"} {
        puts "listed miss now passes, so it can leave known_misses: $name"
    }
}
foreach name $unlisted {
    puts "unlisted failure: $name"
}
foreach file [lsort [glob -nocomplain -directory $tests_directory -tails *.test]] {
    if {$file ni $finished_files} {
        lappend faults "$file stopped before its end"
    }
}
foreach fault $faults {
    puts $fault
}

file delete -force $temporary
array set total $totals
puts "$total(Passed) passed, $total(Failed) failed"
exit [expr {[llength $unlisted] > 0 || [llength $faults] > 0}]
