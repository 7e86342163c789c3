# ------------------------------------------------------------------------------
# mutants.tcl   Each planted bug of tests/mutants must fail the tests
# ------------------------------------------------------------------------------
# Every patch is applied to a copy of tcl/ and tests/ in a scratch folder.
# A patch that does not apply, or a copy whose tests all pass, is a miss.

set root    [file dirname [file dirname [file normalize [info script]]]]
set patches [lsort [glob -nocomplain -directory [file join $root tests mutants] *.patch]]
if {[llength $patches] == 0} {
    puts "mutants: no patches found"
    exit 1
}

set caught 0
set missed 0
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    set copy [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cayef_mutant_[pid]_$name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root tcl] [file join $root tests] $copy

    if {[catch {exec patch -s -p1 -d $copy -i $patch} message]} {
        puts "mutant $name: patch does not apply: $message"
        incr missed
        file delete -force $copy
        continue
    }
    catch {exec tclsh [file join $copy tests all.tcl] 2>@1} output
    file delete -force $copy
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts "mutant $name: the tests printed no total"
        incr missed
    } elseif {$failed > 0} {
        puts "mutant $name: caught, $failed of $total tests failed"
        incr caught
    } else {
        puts "mutant $name: MISSED, all $total tests passed"
        incr missed
    }
}
puts "mutants: $caught caught, $missed missed"
exit [expr {$missed > 0}]
