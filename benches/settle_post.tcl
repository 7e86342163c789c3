# ------------------------------------------------------------------------------
# settle_post.tcl   Settling error of both stages at the sampling instant
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl settle.tcl]

set table [cayef::record::read [file join $::env(SIGNOFF_DIR) settle_record.txt] {time clock rst1 rst2 vs es}]

# V forms in phase 2 and is sampled as rst2 falls, E in phase 1 as rst1 falls
set v [cayef::settle::measure $table vs fall rst2]
set e [cayef::settle::measure $table es rise rst1]

# The E stage takes in the V step through CV and the DAC level against it, so
# its error is referred to that V step.
set step [dict get $v step]
if {abs($step) < 0.2} {
    puts stderr "settle_post: the V step is [format %.3f $step] V, too small to judge settling"
    exit 1
}
puts [format "v_step_mv = %.2f" [expr {1e3 * $step}]]
puts [format "e_step_mv = %.2f" [expr {1e3 * [dict get $e step]}]]
puts [format "v_error_uv = %.2f" [expr {1e6 * [dict get $v error]}]]
puts [format "e_error_uv = %.2f" [expr {1e6 * [dict get $e error]}]]
puts [format "v_error_ppm = %.2f" [expr {1e6 * abs([dict get $v error] / $step)}]]
puts [format "e_error_ppm = %.2f" [expr {1e6 * abs([dict get $e error] / $step)}]]
