# ------------------------------------------------------------------------------
# run_modulator.tcl   Whole-modulator transient at tt, prints output codes
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/run_modulator.tcl ?XDC?
# Runs benches/dc.sp on the schematic at tt, 27 C, 1.8 V with plain ngspice
# and the kit's models, outside sign-off.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl dcmean.tcl]

set xdc [expr {[llength $argv] ? [lindex $argv 0] : 0.1}]
if {![string is double -strict $xdc] || abs($xdc) > 0.375} {
    puts stderr "run_modulator: XDC is a differential input in volts within +-0.375"
    exit 2
}
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "run_modulator: PDK_ROOT is not set"
    exit 2
}
set pdk  $::env(PDK_ROOT)/sky130A
set work [file join $root build run]
file mkdir $work

# deck: kit models, every block, then the bench with its includes taken out
proc body {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.(include|end)\M} $line]} continue
        lappend kept $line
    }
    return [join $kept \n]
}

set deck {}
lappend deck "* CAYEF whole-modulator run at tt, xdc = $xdc V"
lappend deck ".lib $pdk/libs.tech/combined/sky130.lib.spice tt"
lappend deck ".include $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
lappend deck ".temp 27"
lappend deck ".param vdd=1.8"
foreach block {cayef_bias cayef_ota cayef_damper cayef_comparator cayef_ladder cayef_quantizer
               cayef_clockgen cayef_core} {
    lappend deck ".include [file join $root spice $block.spice]"
}

# the drawn array as extracted by `make extract`
set array [file join $root build extracted cayef_array.spice]
if {![file readable $array]} {
    puts stderr "run_modulator: $array is missing, run make extract first"
    exit 1
}
lappend deck ".include $array"
lappend deck [body [file join $root benches dc.sp]]
lappend deck ".param xdc=$xdc"
lappend deck ".end"

set handle [open [file join $work run.sp] w]
puts $handle [join $deck \n]
close $handle
set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $handle

puts "run_modulator: simulating 104 cycles at tt, this takes a few minutes"
set ::env(SPICE_USERINIT_DIR) $work
set start [clock milliseconds]
cd $work
if {[catch {exec -ignorestderr ngspice -b run.sp > run.log 2>@1} message]} {
    puts stderr "run_modulator: ngspice failed ($message); see build/run/run.log"
    exit 1
}
cd $root
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

set codes [cayef::dcmean::record_codes [file join $work dc_record.txt] 0]
puts "input     : $xdc V differential"
puts "codes     : $codes"
set settled [lrange $codes 40 end]
puts [format "mean      : %.5f V over 64 outputs from cycle 40, triangular weights" [cayef::dcmean::mean $settled]]
puts [format "error     : %.3f %% FS" [cayef::dcmean::error_pct $settled $xdc]]
puts [format "wall time : %.1f s" $seconds]
