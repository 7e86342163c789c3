# ------------------------------------------------------------------------------
# wake_post.tcl   DC error of the first 64 outputs after ready
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl dcmean.tcl]

set path [file join $::env(SIGNOFF_DIR) wake_record.txt]
set table [cayef::record::read $path {time clk ready y2 y1 y0}]
set ready [lindex [cayef::record::edges $table ready rise] 0]
if {$ready eq ""} {
    puts stderr "wake_post: ready never rises"
    exit 1
}
set codes [cayef::dcmean::codes_after $table $ready]
puts "codes: [lrange $codes 0 63]"
puts [format "error_pct = %.4f" [cayef::dcmean::error_pct $codes $::env(SIGNOFF_XDC)]]
puts [format "deviation_lsb = %.3f" [cayef::dcmean::deviation_lsb $codes $::env(SIGNOFF_XDC)]]
