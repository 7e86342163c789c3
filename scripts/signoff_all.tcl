# ------------------------------------------------------------------------------
# signoff_all.tcl   signoff run on each configuration in signoff/
# ------------------------------------------------------------------------------
# Prints each run's output and signoff/pending, and exits non-zero when a run
# does.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set configurations {}
foreach path [lsort [glob -nocomplain signoff/*.toml]] {
    if {![string match *.limits.toml $path]} { lappend configurations $path }
}
if {[llength $configurations] == 0} {
    puts "signoff_all: no configuration in signoff/"
    exit 1
}

set failed 0
foreach configuration $configurations {
    puts "signoff_all: signoff run $configuration"
    if {[catch {exec signoff run $configuration >@stdout 2>@stderr}]} {
        puts "signoff_all: signoff run $configuration failed"
        incr failed
    }
}

puts "signoff_all: signoff/pending"
if {[file readable signoff/pending]} {
    set handle [open signoff/pending]
    puts [string trimright [read $handle]]
    close $handle
} else {
    puts "signoff_all: signoff/pending is missing"
    incr failed
}
exit [expr {$failed > 0}]
