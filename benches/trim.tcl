# ------------------------------------------------------------------------------
# trim.tcl   Trim search at tt and b at the run's corner
# ------------------------------------------------------------------------------
# Command bench. b is measured with code 1000 at tt, 27 C, 1.8 V with the run's
# mismatch sample, the code is set from the designed step, and b is then
# measured at the run's corner with code 1000 and with the chosen code.

set root [pwd]
source [file join $root tcl bgain.tcl]
source [file join $root tcl header.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set folder $::env(SIGNOFF_DIR)
set kit_cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

set period    25e-9
set start     8
set window    26
set switch    [expr {$start + $window}]
set untrimmed 8

# designed step, 2 x 0.24 fF on the C2E branch against 240 fF of Cf1
set step 0.002

# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

set handle [open $::env(SIGNOFF_HEADER)]
set corner_header [read $handle]
close $handle
set typical_header [cayef::header::typical $corner_header]
set handle [open [file join $folder header_tt.spice] w]
puts $handle $typical_header
close $handle

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc trim_source {bit first second} {
    global period switch
    set level1 [expr {($first >> $bit) & 1 ? "{vdd}" : "0"}]
    set level2 [expr {($second >> $bit) & 1 ? "{vdd}" : "0"}]
    set at [expr {$switch * $period + 1e-9}]
    return "Vtrim$bit trim${bit}_s 0 pwl(0 $level1 [format %.6g $at] $level1 [format %.6g [expr {$at + 200e-12}]] $level2)\nRtrim$bit trim${bit}_s trim$bit 50"
}

proc write_deck {name header first second cycles} {
    global folder root kit_cells period
    set lines {}
    lappend lines "* CAYEF b at trim codes $first and $second"
    lappend lines ".include \"$header\""
    lappend lines ".include \"$::env(SIGNOFF_NETLIST)\""
    lappend lines ".include \"$kit_cells\""
    lappend lines ".include \"[file join $root spice cayef_quantizer.spice]\""
    lappend lines ".include \"[file join $root spice cayef_core.spice]\""
    lappend lines "
Vss vss 0 0
Vdd vdd 0 {vdd}
Vrefp refp_s 0 1.2
Rrefp refp_s refp 50
Vrefn refn_s 0 0.6
Rrefn refn_s refn 50

* busy input, 0.28 V peak differential
Vinp1 inp_a 0 sin(0.9 0.1 1.33Meg)
Vinp2 inp_s inp_a sin(0 0.04 3.1Meg 0 0 37)
Rinp inp_s inp 50
Vinn1 inn_a 0 sin(0.9 -0.1 1.33Meg)
Vinn2 inn_s inn_a sin(0 -0.04 3.1Meg 0 0 37)
Rinn inn_s inn 50

* clock through a pin gate
Vclk clk_s 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
Rclk clk_s clk_pin 50
Xgate vss clk_pin vss vss vdd vdd clk sky130_fd_sc_hd__and2b_1

* sequencer outputs as after wake-up, S/H reset for four cycles
Xtie vss vss vdd vdd high low sky130_fd_sc_hd__conb_1
Vshr shr_s 0 pwl(0 {vdd} 100.3n {vdd} 100.5n 0)
Rshr shr_s shr_pin 50
Xshr shr_pin vss vss vdd vdd shr sky130_fd_sc_hd__buf_2

* trim code, switched once"
    foreach bit {3 2 1 0} { lappend lines [trim_source $bit $first $second] }
    lappend lines "
Xcore clk high high shr inp inn refp refn trim3 trim2 trim1 trim0 y2 y1 y0 vdd vss cayef_core
Xl2 y2 vss vss vdd vdd nc2 sky130_fd_sc_hd__inv_1
Xl1 y1 vss vss vdd vdd nc1 sky130_fd_sc_hd__inv_1
Xl0 y0 vss vss vdd vdd nc0 sky130_fd_sc_hd__inv_1

.save v(xcore.rst1) v(xcore.rst2) v(xcore.xarray.$::x_plus) v(xcore.xarray.$::x_minus)
+ v(xcore.vop) v(xcore.von) v(xcore.eop) v(xcore.eon) v(y2) v(y1) v(y0)
* KLU cuts the run time by about a third against SPARSE
.options klu
.tran 0.5n [format %.4g [expr {$cycles * $period}]]

.control
set wr_singlescale
set wr_vecnames
run
let rst1 = v(xcore.rst1)
let rst2 = v(xcore.rst2)
let xs = v(xcore.xarray.$::x_plus) - v(xcore.xarray.$::x_minus)
let vs = v(xcore.vop) - v(xcore.von)
let es = v(xcore.eop) - v(xcore.eon)
let y2 = v(y2)
let y1 = v(y1)
let y0 = v(y0)
wrdata [file join $folder $name.txt] rst1 rst2 xs vs es y2 y1 y0
quit
.endc
.end"
    set handle [open [file join $folder $name.sp] w]
    puts $handle [join $lines \n]
    close $handle
}

# Cx bottom plates, where X is sampled
set x_plus  bxp
set x_minus bxn

proc simulate {name} {
    global folder
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b [file join $folder $name.sp] > $log 2>@1} message]} {
        puts stderr "trim: ngspice failed on $name ($message); see $log"
        exit 1
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:|aborted|Timestep too small).*$} $text line]} {
        puts stderr "trim: ngspice reported '$line' on $name; see $log"
        exit 1
    }
}

# b of the windows of a record, the first from cycle start and the second from
# the code switch
proc fit_window {name first} {
    global folder period window
    set path [file join $folder $name.txt]
    return [cayef::bgain::measure $path [expr {$first * $period}] [expr {($first + $window) * $period}]]
}

proc report {label result} {
    puts [format "%s: b %.6f (standard error %.2e) GV %.6f GY %.6f g1 %.6f g2 %.6f (banks %.6f %.6f) dV %.2e V residual E %.2e V %.2e V rms over %d cycles" \
        $label [dict get $result b] [dict get $result b_error] [dict get $result gv] [dict get $result gy] \
        [dict get $result g1] [dict get $result g2] [dict get $result g2even] [dict get $result g2odd] \
        [dict get $result dv] [dict get $result e_rms] [dict get $result v_rms] [dict get $result cycles]]
}

# ------------------------------------------------------------------------------
# Search at tt
# ------------------------------------------------------------------------------

write_deck search [file join $folder header_tt.spice] $untrimmed $untrimmed $switch
simulate search
if {[catch {fit_window search $start} at_untrimmed]} {
    puts stderr "trim: $at_untrimmed"
    exit 1
}
report "tt code $untrimmed" $at_untrimmed

set exact [expr {$untrimmed + (1.0 - [dict get $at_untrimmed b]) / $step}]
set code [expr {max(0, min(15, int(round($exact))))}]
puts [format "trim_code_exact = %.3f" $exact]
puts "trim_code = $code"

# ------------------------------------------------------------------------------
# b at the corner, code held
# ------------------------------------------------------------------------------

# At tt the search already measured code 1000 under this very header, so the
# corner run holds the chosen code alone.
if {$typical_header eq $corner_header} {
    write_deck corner $::env(SIGNOFF_HEADER) $code $code $switch
    simulate corner
    if {[catch {fit_window corner $start} trimmed_fit]} {
        puts stderr "trim: $trimmed_fit"
        exit 1
    }
    set untrimmed_fit $at_untrimmed
} else {
    write_deck corner $::env(SIGNOFF_HEADER) $untrimmed $code [expr {$switch + $window}]
    simulate corner
    if {[catch {fit_window corner $start} untrimmed_fit]} {
        puts stderr "trim: $untrimmed_fit"
        exit 1
    }
    if {[catch {fit_window corner $switch} trimmed_fit]} {
        puts stderr "trim: $trimmed_fit"
        exit 1
    }
}
report "corner code $untrimmed" $untrimmed_fit
report "corner code $code" $trimmed_fit
puts [format "b_untrimmed = %.6f" [dict get $untrimmed_fit b]]
puts [format "b_trimmed = %.6f" [dict get $trimmed_fit b]]
