# ------------------------------------------------------------------------------
# bgain.test   Tests of the b measurement
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here lib loop_record.tcl]
source [file join $here .. tcl bgain.tcl]

set scratch [makeDirectory bgain_scratch]

proc record {name args} {
    loop_record [file join $::scratch $name.txt] {*}$args
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Known ratios
# ------------------------------------------------------------------------------

test bgain-known-1 {b from GV and the V-stage gains, with GY apart from GV} -body {
    set result [cayef::bgain::measure [record known -gy 0.9969 -gv 1.0012 -g1 0.9993 -g2 1.0009]]
    list [near [dict get $result b] [expr {1.0012 * (2 * 0.9993 - 1.0009)}] 2e-6] \
         [near [dict get $result gv] 1.0012 2e-6] [near [dict get $result gy] 0.9969 2e-6]
} -result {1 1 1}

test bgain-known-2 {b above 1 with the signal gain off 1} -body {
    set result [cayef::bgain::measure [record high -gy 1.004 -gv 0.998 -g1 1.006 -g2 1.002 -gx 0.995]]
    near [dict get $result b] [expr {0.998 * (2 * 1.006 - 1.002)}] 2e-6
} -result 1

test bgain-delay-1 {an input delayed 0.3 ns against the clock} -body {
    set result [cayef::bgain::measure [record delayed -gv 1.001 -g1 0.998 -g2 0.999 -delay 0.3e-9]]
    near [dict get $result b] [expr {1.001 * (2 * 0.998 - 0.999)}] 1e-4
} -result 1

test bgain-units-1 {unequal DAC units, 0.5 % rms} -body {
    set units {1.0061 0.9948 1.0023 0.9931 1.0072 0.9987 0.9962}
    set result [cayef::bgain::measure [record units -gv 1.0005 -g1 1.001 -g2 0.9985 -units $units]]
    near [dict get $result b] [expr {1.0005 * (2 * 1.001 - 0.9985)}] 2e-6
} -result 1

test bgain-offsets-1 {offsets in both stages} -body {
    set result [cayef::bgain::measure [record offsets -gv 0.999 -cv 2e-3 -ce -1.5e-3]]
    near [dict get $result b] 0.999 2e-6
} -result 1

test bgain-banks-1 {CE bank offsets 1.4 mV apart} -body {
    set result [cayef::bgain::measure [record banks -gv 1.001 -g1 0.999 -g2 1.0008 -cv 1e-3 -dv 0.7e-3]]
    list [near [dict get $result b] [expr {1.001 * (2 * 0.999 - 1.0008)}] 2e-6] \
         [near [dict get $result dv] 0.7e-3 1e-6]
} -result {1 1}

test bgain-banks-2 {CE bank offsets in a window that starts on an odd cycle} -body {
    set path [record banks_odd -gv 0.9985 -g1 1.002 -g2 0.999 -dv -0.5e-3 -cycles 80]
    set result [cayef::bgain::measure $path 1025e-9 1900e-9]
    near [dict get $result b] [expr {0.9985 * (2 * 1.002 - 0.999)}] 2e-6
} -result 1

test bgain-banks-3 {CE banks 0.25 % apart in gain, b from the mean of their g2} -body {
    set result [cayef::bgain::measure [record bank_gains -gv 1.0004 -g1 0.9995 -g2 0.9985 -g2odd 1.001 -dv 0.4e-3]]
    list [near [dict get $result b] [expr {1.0004 * (2 * 0.9995 - 0.5 * (0.9985 + 1.001))}] 2e-6] \
         [near [expr {[dict get $result g2even] - [dict get $result g2odd]}] -0.0025 1e-6]
} -result {1 1}

test bgain-banks-5 {an alternating offset on E as well} -body {
    set result [cayef::bgain::measure [record banks_e -gv 1.0015 -g1 0.9992 -g2 1.0004 -dv 0.5e-3 -de -0.3e-3]]
    list [near [dict get $result b] [expr {1.0015 * (2 * 0.9992 - 1.0004)}] 2e-6] \
         [near [dict get $result de] -0.3e-3 1e-6]
} -result {1 1}

test bgain-banks-4 {the bank offset keeps its sign in both windows of a record} -body {
    set path [record banks_windows -gv 1.001 -g1 0.999 -g2 1.0 -dv 0.6e-3 -cycles 80]
    set first  [cayef::bgain::measure $path 100e-9 1000e-9]
    set second [cayef::bgain::measure $path 1025e-9 1900e-9]
    list [near [dict get $first dv] 0.6e-3 1e-6] [near [dict get $second dv] 0.6e-3 1e-6]
} -result {1 1}

test bgain-error-1 {b error reported with the fit} -body {
    set result [cayef::bgain::measure [record error_small -gv 1.001 -noise 20e-6 -cycles 80]]
    expr {[dict get $result b_error] > 1e-5 && [dict get $result b_error] < 5e-4}
} -result 1

test bgain-window-1 {a window of the record, as the trim bench takes its halves} -body {
    set path [record window -gv 1.002 -g1 0.997 -g2 1.001 -cycles 80]
    set result [cayef::bgain::measure $path 1000e-9 1900e-9]
    list [near [dict get $result b] [expr {1.002 * (2 * 0.997 - 1.001)}] 2e-6] [dict get $result cycles]
} -result {1 31}

# ------------------------------------------------------------------------------
# Refused records
# ------------------------------------------------------------------------------

test bgain-residual-1 {1 mV rms on V leaves too large a residual} -body {
    cayef::bgain::measure [record noisy -noise 1e-3]
} -returnCodes error -match glob -result {*residual*not taken*}

test bgain-error-2 {a short window whose b is too uncertain} -body {
    cayef::bgain::measure [record uncertain -noise 0.09e-3 -cycles 80] 1000e-9 1400e-9
} -returnCodes error -match glob -result {*standard error of b*not taken*}

test bgain-missing-1 {a missing record} -body {
    cayef::bgain::measure [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*no record*}

test bgain-truncated-1 {a record cut inside a line} -body {
    set path [record whole]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cut [file join $scratch cut.txt]
    set handle [open $cut w]
    puts -nonewline $handle [string range $text 0 [expr {[string length $text] / 2 + 7}]]
    close $handle
    cayef::bgain::measure $cut
} -returnCodes error -match glob -result {*cut short*}

test bgain-garbled-1 {a field that is not a number} -body {
    cayef::bgain::measure [file join $here cases bgain_garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

test bgain-garbled-2 {a row with a field missing} -body {
    cayef::bgain::measure [file join $here cases bgain_short_row.txt]
} -returnCodes error -match glob -result {*fields, not 9*}

test bgain-garbled-3 {a header with other columns} -body {
    cayef::bgain::measure [file join $here cases bgain_header.txt]
} -returnCodes error -match glob -result {*has the columns*}

test bgain-garbled-4 {an empty record} -body {
    cayef::bgain::measure [file join $here cases bgain_empty.txt]
} -returnCodes error -match glob -result {*no data*}

test bgain-idle-1 {an input too quiet to exercise the codes} -body {
    cayef::bgain::measure [record idle -amplitude 0.0]
} -returnCodes error -match glob -result {*not busy enough*}

# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

test bgain-worst-1 {worst below 1, in both orders} -body {
    list [cayef::bgain::worst {1.002 0.995 0.999 1.004}] [cayef::bgain::worst {1.004 0.999 0.995 1.002}]
} -result {0.995 0.995}

test bgain-worst-2 {worst above 1, in both orders} -body {
    list [cayef::bgain::worst {0.998 1.006 1.001 0.996}] [cayef::bgain::worst {0.996 1.001 1.006 0.998}]
} -result {1.006 1.006}

test bgain-worst-3 {no values} -body {
    cayef::bgain::worst {}
} -returnCodes error -match glob -result {*no values*}

test bgain-worst-4 {a value that is not a number} -body {
    cayef::bgain::worst {1.001 x 0.999}
} -returnCodes error -match glob -result {*not a number*}

removeDirectory bgain_scratch
cleanupTests
