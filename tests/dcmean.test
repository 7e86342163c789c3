# ------------------------------------------------------------------------------
# dcmean.test   Tests of the DC mean of output codes
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl dcmean.tcl]

proc repeat {count value} { lrepeat $count $value }

test dcmean-level-1 {output levels of the end codes and the middle} -body {
    list [cayef::dcmean::level 0] [cayef::dcmean::level 3] [cayef::dcmean::level 4] [cayef::dcmean::level 7]
} -result {-0.525 -0.075 0.075 0.525}

test dcmean-mean-1 {codes 4 and 5 alternating average to 0.15 V} -body {
    set codes {}
    for {set k 0} {$k < 64} {incr k} { lappend codes [expr {4 + $k % 2}] }
    format %.6f [cayef::dcmean::mean $codes]
} -result 0.150000

test dcmean-mean-2 {the triangle weighs the middle 32 times the ends} -body {
    set ends [repeat 64 3]
    lset ends 0 4
    set middle [repeat 64 3]
    lset middle 31 4
    set base [cayef::dcmean::mean [repeat 64 3]]
    format %.3f [expr {([cayef::dcmean::mean $middle] - $base) / ([cayef::dcmean::mean $ends] - $base)}]
} -result 32.000

test dcmean-mean-3 {only the first 64 outputs count} -body {
    format %.6f [cayef::dcmean::mean [concat [repeat 64 4] [repeat 10 7]]]
} -result 0.075000

test dcmean-error-1 {error in % of the 1.2 V full scale} -body {
    list [format %.4f [cayef::dcmean::error_pct [repeat 64 5] 0.25]] [format %.4f [cayef::dcmean::error_pct [repeat 64 2] -0.25]]
} -result {2.0833 2.0833}

test dcmean-short-1 {fewer than 64 outputs} -body {
    cayef::dcmean::mean [repeat 63 4]
} -returnCodes error -match glob -result {*fewer than 64*}

test dcmean-record-1 {a record with a field that is not a number} -body {
    cayef::dcmean::record_codes [file join $here cases dcmean_garbled.txt] 0
} -returnCodes error -match glob -result {*is not a number*}

test dcmean-record-2 {a missing record} -body {
    cayef::dcmean::record_codes [file join $here cases absent.txt] 0
} -returnCodes error -match glob -result {*no record*}

test dcmean-record-3 {codes read at rising clock edges} -body {
    cayef::dcmean::record_codes [file join $here cases dcmean_two_cycles.txt] 0
} -result {5 2}

test dcmean-record-4 {an output bit caught switching} -body {
    cayef::dcmean::record_codes [file join $here cases dcmean_midswing.txt] 0
} -returnCodes error -match glob -result {*near the logic threshold*}

test dcmean-deviation-1 {every output on the level next to the input} -body {
    format %.3f [cayef::dcmean::deviation_lsb [repeat 64 4] 0.1]
} -result 0.167

test dcmean-deviation-2 {one code 7 among codes 4 for an input at code 4} -body {
    set codes [repeat 64 4]
    lset codes 40 7
    format %.3f [cayef::dcmean::deviation_lsb $codes 0.075]
} -result 3.000

test dcmean-deviation-3 {the worst is the largest distance, below the input first} -body {
    set codes [repeat 64 4]
    lset codes 3 1
    lset codes 50 6
    format %.3f [cayef::dcmean::deviation_lsb $codes 0.075]
} -result 3.000

test dcmean-deviation-4 {the worst is the largest distance, above the input first} -body {
    set codes [repeat 64 4]
    lset codes 3 6
    lset codes 50 1
    format %.3f [cayef::dcmean::deviation_lsb $codes 0.075]
} -result 3.000

test dcmean-deviation-5 {outputs after the first 64 do not count} -body {
    format %.3f [cayef::dcmean::deviation_lsb [concat [repeat 64 4] 0] 0.075]
} -result 0.000

test dcmean-deviation-6 {fewer than 64 outputs} -body {
    cayef::dcmean::deviation_lsb [repeat 10 4] 0.075
} -returnCodes error -match glob -result {*fewer than 64*}

cleanupTests
