# ------------------------------------------------------------------------------
# dcmean.tcl   Triangular-weighted DC mean of output codes
# ------------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval cayef::dcmean {
    variable lsb        0.15
    variable full_scale 1.2
    variable window     64
}

# Output level of code m, differential volts.
proc cayef::dcmean::level {code} {
    variable lsb
    return [expr {(2 * $code - 7) * $lsb / 2.0}]
}

# Mean of the first 64 codes under a triangle of weights 1 .. 32 32 .. 1,
# which cancels the second-order shaped error but for its ends.
proc cayef::dcmean::mean {codes} {
    variable window
    if {[llength $codes] < $window} {
        error "dcmean: [llength $codes] outputs, fewer than $window"
    }
    set sum 0.0
    set weights 0.0
    for {set k 0} {$k < $window} {incr k} {
        set weight [expr {min($k + 1, $window - $k)}]
        set sum [expr {$sum + $weight * [level [lindex $codes $k]]}]
        set weights [expr {$weights + $weight}]
    }
    return [expr {$sum / $weights}]
}

proc cayef::dcmean::error_pct {codes xdc} {
    variable full_scale
    return [expr {100.0 * abs([mean $codes] - $xdc) / $full_scale}]
}

# Largest distance in LSB of the first 64 output levels from the input. An
# ideal second-order loop keeps it within 2 LSB for a DC input in range.
proc cayef::dcmean::deviation_lsb {codes xdc} {
    variable window
    variable lsb
    if {[llength $codes] < $window} {
        error "dcmean: [llength $codes] outputs, fewer than $window"
    }
    set worst 0.0
    foreach code [lrange $codes 0 $window-1] {
        set worst [expr {max($worst, abs([level $code] - $xdc))}]
    }
    return [expr {$worst / $lsb}]
}

# Codes of a record read at the rising clock edges after 'from' seconds; the
# output register changes near the falling edge.
proc cayef::dcmean::codes_after {table from} {
    set high [tcl::mathfunc::max {*}[dict get $table clk]]
    set instants {}
    foreach edge [cayef::record::edges $table clk rise] {
        if {$edge > $from} { lappend instants $edge }
    }
    return [cayef::record::codes $table $instants [expr {0.5 * $high}]]
}

proc cayef::dcmean::record_codes {path from} {
    return [codes_after [cayef::record::read $path {time clk y2 y1 y0}] $from]
}
