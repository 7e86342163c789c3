# ------------------------------------------------------------------------------
# header.tcl   Typical-corner copy of a sign-off model header
# ------------------------------------------------------------------------------
# The trim code is chosen at tt, 27 C, 1.8 V with the run's own mismatch
# sample. The header of the run's corner is copied with its process,
# passive-corner, temperature and supply lines exchanged, and everything else
# kept, so the seed and the order of the mismatch draws stay the same.

package require Tcl 8.6

namespace eval cayef::header {}

proc cayef::header::typical {text} {
    set lines {}
    set seen [dict create process 0 temp 0 vdd 0]
    foreach line [split $text \n] {
        if {[regexp {parameters_fet_(tt|ss|ff|sf|fs)\.spice} $line]} {
            regsub {parameters_fet_(tt|ss|ff|sf|fs)\.spice} $line parameters_fet_tt.spice line
            dict incr seen process
        }
        regsub {parameters_res_(nom|low|high)\.spice} $line parameters_res_nom.spice line
        regsub {parameters_cap_(nom|low|high)\.spice} $line parameters_cap_nom.spice line
        regsub {corners/(tt|ss|ff|sf|fs)(/|\.spice)} $line {corners/tt\2} line
        regsub {res_(typical|low|high)__cap_(typical|low|high)} $line res_typical__cap_typical line
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp 27"
            dict incr seen temp
        }
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=1.8"
            dict incr seen vdd
        }
        lappend lines $line
    }
    dict for {part count} $seen {
        if {$count != 1} {
            error "header: the $part line occurs $count times in the sign-off header, not once"
        }
    }
    return [join $lines \n]
}
