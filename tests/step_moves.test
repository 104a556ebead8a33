# Bit steps against the typical trim point, and the typical header of a corner

package require tcltest 2.5
namespace import -force ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] trim]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] model]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sim]
package require phasetrim
package require phasesim

proc NumbersMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($e - $a) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch numbers NumbersMatch

# Matched line of a given phase
proc Line {deg} {
    set radians [expr {$deg * acos(-1.0) / 180.0}]
    set s21 [list [expr {cos($radians)}] [expr {sin($radians)}]]
    list {0.0 0.0} $s21 $s21 {0.0 0.0}
}

# Six stages, each a reference and a delay phase
proc Stages {references delays} {
    set matrices [dict create]
    set stage 1
    foreach reference $references delay $delays {
        dict set matrices $stage,0 [Line $reference]
        dict set matrices $stage,1 [Line $delay]
        incr stage
    }
    return $matrices
}

set references {-10 -12 -20 -30 -40 -60}
set typical [Stages $references {-15.625 -23.25 -42.5 -75 -130 -240}]
set moved [Stages $references {-16.625 -21.25 -42.5 -80.5 -130.25 -240}]

test step-moves-1 {steps of matched lines are their phase differences} -body {
    phasesim::chain_steps $typical
} -match numbers -result {-5.625 -11.25 -22.5 -45 -90 -180}

test step-moves-2 {moves carry their sign, bit by bit} -body {
    phasesim::step_moves $typical $moved
} -match numbers -result {-1 2 0 -5.5 -0.25 0}

test step-moves-3 {moves the other way round change sign} -body {
    phasesim::step_moves $moved $typical
} -match numbers -result {1 -2 0 5.5 0.25 0}

test step-moves-4 {a missing stage is refused} -body {
    phasesim::chain_steps [dict remove $typical 4,1]
} -returnCodes error -match glob -result {no two-port of stage 4, bit 1}

# Corner header as the sign-off command writes it
set slow_header [join {
    {* slow}
    {.lib /kit/models/cornerMOSlv.lib mos_ss}
    {.lib /kit/models/cornerMOShv.lib mos_ss}
    {.lib /kit/models/cornerRES.lib res_wcs}
    {.lib /kit/models/cornerCAP.lib cap_wcs}
    {.lib /kit/models/cornerHBT.lib hbt_wcs}
    {.lib /kit/models/cornerDIO.lib dio_ss}
    {.include /kit/models/sg13g2_bondpad.lib}
    {.option seed=1}
    {.temp -40}
    {.param vdd=1.08}
} \n]

test header-typical-1 {process and passives go to typical, temperature and supply to the trim point} -body {
    phasesim::stages::header_typical $slow_header 27 1.2
} -result [join {
    {* slow}
    {.lib /kit/models/cornerMOSlv.lib mos_tt}
    {.lib /kit/models/cornerMOShv.lib mos_tt}
    {.lib /kit/models/cornerRES.lib res_typ}
    {.lib /kit/models/cornerCAP.lib cap_typ}
    {.lib /kit/models/cornerHBT.lib hbt_typ}
    {.lib /kit/models/cornerDIO.lib dio_tt}
    {.include /kit/models/sg13g2_bondpad.lib}
    {.option seed=1}
    {.temp 27}
    {.param vdd=1.2}
} \n]

test header-typical-2 {a mismatch section keeps its draws} -body {
    set header [string map {{cornerMOSlv.lib mos_ss} {cornerMOSlv.lib mos_ff_mismatch}} $slow_header]
    lindex [split [phasesim::stages::header_typical $header 27 1.2] \n] 1
} -result {.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch}

test header-typical-3 {an unknown section is refused} -body {
    set header [string map {cap_wcs cap_nokit} $slow_header]
    phasesim::stages::header_typical $header 27 1.2
} -returnCodes error -match glob -result {section cap_nokit of cornerCAP.lib has no typical counterpart}

test header-typical-4 {an unknown corner library is refused} -body {
    set header [string map {cornerHBT.lib cornerNOKIT.lib} $slow_header]
    phasesim::stages::header_typical $header 27 1.2
} -returnCodes error -match glob -result {library cornerNOKIT.lib is not one of the kit's corner libraries}

test header-typical-5 {a header without the capacitor library is refused} -body {
    set header [join [lsearch -all -inline -not [split $slow_header \n] {*cornerCAP*}] \n]
    phasesim::stages::header_typical $header 27 1.2
} -returnCodes error -match glob -result {header loads no cornerCAP.lib*}

test header-typical-6 {the typical header is unchanged at typical} -body {
    set header [string map {mos_ss mos_tt res_wcs res_typ cap_wcs cap_typ hbt_wcs hbt_typ dio_ss dio_tt} $slow_header]
    set trim [phasesim::stages::header_at $header 27 1.2]
    expr {[phasesim::stages::header_typical $header 27 1.2] eq $trim}
} -result 1

# Mismatch samples, told by the MOS library's section
test mismatch-sample-1 {a nominal corner is no sample, a mismatch section is} -body {
    set sample [string map {{cornerMOSlv.lib mos_ss} {cornerMOSlv.lib mos_ss_mismatch}} $slow_header]
    list [phasesim::stages::mismatch_sample $slow_header] [phasesim::stages::mismatch_sample $sample]
} -result {0 1}

test mismatch-sample-2 {a mismatch section of another library alone is no sample} -body {
    phasesim::stages::mismatch_sample [string map {res_wcs res_wcs_mismatch} $slow_header]
} -result 0

test mismatch-sample-3 {a header without the MOS library, or with it twice, is refused} -body {
    set without [join [lsearch -all -inline -not [split $slow_header \n] {*cornerMOSlv*}] \n]
    set twice "$slow_header\n.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch"
    lmap header [list $without $twice] {
        catch {phasesim::stages::mismatch_sample $header} message
        set message
    }
} -result {{header loads cornerMOSlv.lib 0 times, expected once} {header loads cornerMOSlv.lib 2 times, expected once}}

cleanupTests
