# ------------------------------------------------------------------------------
# dc_post.tcl   DC error of the 64-output triangular mean
# ------------------------------------------------------------------------------
# Reads the record that benches/dc.sp left in $SIGNOFF_DIR.

source [file join [file dirname [file normalize [info script]]] .. tcl dcmean.tcl]

set xdc  $::env(SIGNOFF_XDC)
# ready would rise at the edge of cycle 8, so the outputs start at cycle 9
set from [expr {8 * 25e-9 + 1e-9}]
set codes [cayef::dcmean::record_codes [file join $::env(SIGNOFF_DIR) dc_record.txt] $from]
puts "codes: [lrange $codes 0 63]"
puts [format "mean_v = %.6f" [cayef::dcmean::mean $codes]]
puts [format "error_pct = %.4f" [cayef::dcmean::error_pct $codes $xdc]]
