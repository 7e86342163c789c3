# ------------------------------------------------------------------------------
# check.tcl   The project's test command: tests, then sign-off
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set steps {
    {measurement tests}         {tclsh tests/all.tcl}
    {planted bugs in the tests} {tclsh tests/mutants.tcl}
    {sign-off}                  {tclsh scripts/signoff_all.tcl}
}

set passed 0
set failed 0
foreach {name command} $steps {
    puts "check: $name"
    set status [catch {exec {*}$command >@stdout 2>@stderr}]
    if {$status} {
        puts "check: $name FAILED"
        incr failed
    } else {
        incr passed
    }
}
puts "check: $passed passed, $failed failed"
exit [expr {$failed > 0}]
