# ------------------------------------------------------------------------------
# dc_post.tcl   DC error of the 64-output triangular mean
# ------------------------------------------------------------------------------
# Reads the record that benches/dc.sp left in $SIGNOFF_DIR.

source [file join [file dirname [file normalize [info script]]] .. tcl dcmean.tcl]

set xdc  $::env(SIGNOFF_XDC)
set from [expr {40 * 25e-9}]
set codes [cayef::dcmean::record_codes [file join $::env(SIGNOFF_DIR) dc_record.txt] $from]
puts "codes: [lrange $codes 0 63]"
puts [format "mean_v = %.6f" [cayef::dcmean::mean $codes]]
puts [format "error_pct = %.4f" [cayef::dcmean::error_pct $codes $xdc]]
