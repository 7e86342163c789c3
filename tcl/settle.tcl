# ------------------------------------------------------------------------------
# settle.tcl   Stage settling error at the sampling instant
# ------------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval cayef::settle {
    # the settled value is read this long before the stretched phase ends
    variable guard 0.5e-9
}

# A record holds one stretched phase of the stage, the phase whose sampling
# edge comes longest after its start, and the phase of the same kind before it
# runs at the normal period. The normal phase gives the delay from the clock
# edge that starts the phase to the sampling edge. That delay, added to the
# start of the stretched phase, is the normal sampling instant, where the stage
# output is compared with its settled value at the end of the stretched phase.
#
# clock_direction is the clock edge that starts the phase (rise or fall) and
# sample is the control line whose falling edge samples the stage.
proc cayef::settle::measure {table output clock_direction sample} {
    variable guard
    set starts  [cayef::record::edges $table clock $clock_direction]
    set samples [cayef::record::edges $table $sample fall]

    # a phase ends on the first sampling edge before the next phase starts,
    # which leaves out the phases of the S/H reset
    set phases {}
    foreach start $starts next [lrange $starts 1 end] {
        if {$next eq ""} { set next Inf }
        foreach edge $samples {
            if {$edge > $start} {
                if {$edge < $next} { lappend phases [list $start $edge] }
                break
            }
        }
    }
    if {[llength $phases] < 2} {
        error "settle: fewer than two phases end on a sampling edge of $sample"
    }
    set longest 0
    for {set k 1} {$k < [llength $phases]} {incr k} {
        lassign [lindex $phases $k] start edge
        lassign [lindex $phases $longest] longest_start longest_edge
        if {$edge - $start > $longest_edge - $longest_start} { set longest $k }
    }
    if {$longest == 0} {
        error "settle: no normal phase comes before the longest one"
    }
    lassign [lindex $phases $longest-1] normal_start normal_sample
    lassign [lindex $phases $longest] stretched_start stretched_sample
    set delay [expr {$normal_sample - $normal_start}]
    set stretch [expr {$stretched_sample - $stretched_start}]
    if {$stretch < 4 * $delay} {
        error "settle: the longest phase lasts [format %.3g $stretch] s, not stretched beyond 4 normal phases"
    }

    lassign [cayef::record::at $table $output [list $stretched_start \
        [expr {$stretched_start + $delay}] [expr {$stretched_sample - $guard}]]] before nominal settled
    return [dict create error [expr {$nominal - $settled}] step [expr {$settled - $before}] \
        nominal $nominal settled $settled delay $delay]
}
