# ------------------------------------------------------------------------------
# header.test   Tests of the typical-corner header
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl header.tcl]

proc case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test header-1 {slow, cold, high passives become typical; the seed stays} -body {
    set text [cayef::header::typical [case header_ss_cold.spice]]
    list [regexp {parameters_fet_tt\.spice} $text] [regexp {fet_ss} $text] \
         [regexp {parameters_res_nom\.spice} $text] [regexp {parameters_cap_nom\.spice} $text] \
         [regexp {corners/tt\.spice} $text] [regexp {corners/tt/specialized} $text] \
         [regexp {rescap/res_typical__cap_typical\.spice} $text] [regexp {_high} $text] \
         [regexp {(?n)^\.temp 27$} $text] [regexp {(?n)^\.param vdd=1\.8$} $text] \
         [regexp {(?n)^\.option seed=5\M} $text] [regexp {(?n)^\.param MC_MM_SWITCH=1$} $text]
} -result {1 0 1 1 1 1 1 0 1 1 1 1}

test header-2 {the line count is kept, so nothing is dropped} -body {
    set before [case header_ss_cold.spice]
    set after [cayef::header::typical $before]
    expr {[llength [split $before \n]] == [llength [split $after \n]]}
} -result 1

test header-3 {a header without a temperature line is refused} -body {
    cayef::header::typical [string map {".temp -40" ""} [case header_ss_cold.spice]]
} -returnCodes error -match glob -result {*temp line occurs 0 times*}

test header-4 {a header without a process line is refused} -body {
    cayef::header::typical [regsub -all {(?n)^.*parameters_fet_ss.*$} [case header_ss_cold.spice] ""]
} -returnCodes error -match glob -result {*process line occurs 0 times*}

cleanupTests
