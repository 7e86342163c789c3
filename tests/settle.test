# ------------------------------------------------------------------------------
# settle.test   Tests of the stage settling measurement
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl settle.tcl]
source [file join $here lib settle_record.tcl]

set columns {time clock rst1 rst2 v e}
proc measure_case {args} {
    set path [makeFile {} settle_case.txt]
    settle_record $path {*}$args
    set table [cayef::record::read $path $::columns]
    return [cayef::settle::measure $table v fall rst2]
}

test settle-known-1 {error of an 11 tau phase is exp(-11) of the step} -body {
    set result [measure_case -step 0.5 -tau 1e-9 -delay 11e-9]
    format %.3f [expr {[dict get $result error] / (-0.5 * exp(-11.0))}]
} -result 1.000

test settle-known-2 {twice the time constant leaves exp(-5.5)} -body {
    set result [measure_case -step 0.5 -tau 2e-9 -delay 11e-9]
    format %.3f [expr {[dict get $result error] / (-0.5 * exp(-5.5))}]
} -result 1.000

test settle-step-1 {the step is read from the phase start to the settled value} -body {
    set result [measure_case -step 0.5 -tau 1e-9]
    format %.4f [dict get $result step]
} -result 0.5000

test settle-step-2 {a falling step keeps its sign} -body {
    set result [measure_case -step -0.4 -tau 1e-9 -delay 8e-9]
    list [format %.4f [dict get $result step]] [format %.3f [expr {[dict get $result error] / (0.4 * exp(-8.0))}]]
} -result {-0.4000 1.000}

test settle-delay-1 {the sampling delay is read from the falling edge of the sample line} -body {
    set result [measure_case -delay 9e-9]
    format %.2f [expr {[dict get $result delay] * 1e9}]
} -result 9.00

test settle-stretch-1 {a last phase that is not stretched} -body {
    measure_case -stretch 12e-9
} -returnCodes error -match glob -result {*not stretched*}

test settle-record-1 {a record without the sample line} -body {
    set path [makeFile {} settle_case.txt]
    settle_record $path
    cayef::record::read $path {time clock rst1 v e}
} -returnCodes error -match glob -result {*has the columns*}

test settle-record-2 {a record cut inside a line} -body {
    set path [makeFile {} settle_case.txt]
    settle_record $path
    set handle [open $path a]
    puts -nonewline $handle "1.0e-6 0.0"
    close $handle
    cayef::record::read $path $::columns
} -returnCodes error -match glob -result {*cut short*}

cleanupTests
