# ------------------------------------------------------------------------------
# all.tcl   Runs every tcltest file under tests/
# ------------------------------------------------------------------------------

package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
tcltest::runAllTests
