# ------------------------------------------------------------------------------
# mismatch_draw.tcl   One device's mismatch draw under two headers
# ------------------------------------------------------------------------------
# Usage: tclsh scripts/mismatch_draw.tcl HEADER
# HEADER is a model header that signoff wrote for a mismatch sample (the
# header.spice of a trim run). Its typical copy is made by tcl/header.tcl, as
# the trim bench makes it. Each header is simulated with mismatch on and with
# mismatch_factor 0; the difference of delvto is the draw.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl header.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/mismatch_draw.tcl HEADER"
    exit 2
}
set handle [open [lindex $argv 0]]
set corner [read $handle]
close $handle
set work [file join $root build draws]
file mkdir $work
set headers [dict create corner $corner typical [cayef::header::typical $corner]]
set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $handle
set ::env(SPICE_USERINIT_DIR) $work

proc delvto {name header factor} {
    global work
    set path [file join $work $name.sp]
    set handle [open $path w]
    puts $handle "* mismatch draw, $name\n$header"
    if {$factor ne ""} { puts $handle ".param mismatch_factor=$factor" }
    puts $handle {
XM1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.7
XM2 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
Vd d 0 0.9
Vg g 0 0.9
.control
op
print @m.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xm2.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end}
    close $handle
    set output [exec ngspice -b $path 2>@1]
    if {![regexp {nfet_01v8_lvt\[delvto\]\s*=\s*(\S+)} $output -> first] ||
        ![regexp {nfet_01v8\[delvto\]\s*=\s*(\S+)} $output -> second]} {
        error "mismatch_draw: no delvto in the output of $name"
    }
    return [list $first $second]
}

foreach label {corner typical} {
    set header [dict get $headers $label]
    lassign [delvto ${label}_on $header ""] on1 on2
    lassign [delvto ${label}_off $header 0] off1 off2
    puts [format "%-8s delvto draw, nfet_01v8_lvt 5/0.7: %+.4f mV, nfet_01v8 2/1: %+.4f mV" \
        $label [expr {1e3 * ($on1 - $off1)}] [expr {1e3 * ($on2 - $off2)}]]
}
