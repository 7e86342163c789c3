# ------------------------------------------------------------------------------
# crossed.tcl   Block benches at the crossed corners
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set configuration signoff/cayef_crossed.toml
set benches {loop ota_gain bias clockgen comparator quantizer}
if {[llength $argv] > 0} { set benches $argv }
set corners {ff_low_hot ss_high_cold ss_cold_rc_low ff_hot_rc_high}

# one run folder a bench and corner, four runs at a time
set jobs {}
foreach bench $benches {
    foreach corner $corners {
        lappend jobs $bench $corner
    }
}
set failed 0
set running {}
proc finish {handle bench corner} {
    global failed running
    set text [read $handle]
    if {[catch {close $handle}]} {
        puts "crossed: $bench at $corner FAILED"
        incr failed
    }
    foreach line [split $text \n] {
        if {[string match "$bench $corner:*" $line]} { puts $line }
    }
    set running [lreplace $running 0 0]
}
foreach {bench corner} $jobs {
    set handle [open "|signoff sim $configuration $bench --corner $corner --out build/signoff/crossed_${bench}_$corner 2>@1"]
    lappend running [list $handle $bench $corner]
    if {[llength $running] >= 4} {
        finish {*}[lindex $running 0]
    }
}
while {[llength $running] > 0} {
    finish {*}[lindex $running 0]
}
exit [expr {$failed > 0}]
