# ------------------------------------------------------------------------------
# all.tcl   Runs every tcltest file under tests/
# ------------------------------------------------------------------------------
# Exits non-zero when a test fails, which runAllTests alone does not.

package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}
tcltest::runAllTests
exit [expr {$failed > 0}]
