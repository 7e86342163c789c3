# ------------------------------------------------------------------------------
# bgain.tcl   Feedback gain b from a closed-loop transient record
# ------------------------------------------------------------------------------
# Usage: tclsh tcl/bgain.tcl RECORD      prints b and the fitted gains
#        source tcl/bgain.tcl            gives the cayef::bgain procedures

package require Tcl 8.6
package require math::linearalgebra
source [file join [file dirname [file normalize [info script]]] dcmean.tcl]

namespace eval cayef::bgain {
    variable columns   {time rst1 rst2 xs vs es y2 y1 y0}
    variable limit_rms 1e-4
    variable limit_b_error 1e-3
    variable skip      4
}

# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

proc cayef::bgain::read_record {path} {
    variable columns
    return [cayef::record::read $path $columns]
}

# Per-cycle samples. X(n) and E(n-1) are held when rst1 falls in cycle n,
# V(n) when rst2 falls in cycle n, and the code of V(n-1) is registered at the
# end of phase 1 of cycle n, so it is read when rst2 falls.
proc cayef::bgain::samples {table {from -Inf} {to Inf}} {
    variable skip
    # parity counts the rst1 falls of the whole record, so that a bank keeps
    # its sign in every window
    set first {}
    set parities {}
    set index 0
    foreach edge [cayef::record::edges $table rst1 fall] {
        if {$edge >= $from && $edge <= $to} {
            lappend first $edge
            lappend parities [expr {$index % 2 ? -1.0 : 1.0}]
        }
        incr index
    }
    set second [cayef::record::edges $table rst2 fall]

    # each rst1 fall with the first rst2 fall after it
    set t1s {}
    set t2s {}
    set i 0
    foreach t1 $first {
        while {$i < [llength $second] && [lindex $second $i] <= $t1} { incr i }
        if {$i == [llength $second]} break
        lappend t1s $t1
        lappend t2s [lindex $second $i]
    }
    set count [llength $t1s]
    if {$count < $skip + 2} {
        error "bgain: the record holds $count cycles"
    }

    set x [cayef::record::at $table xs $t1s]
    set e [cayef::record::at $table es $t1s]
    set v [cayef::record::at $table vs $t2s]
    set high [tcl::mathfunc::max {*}[dict get $table rst1]]
    set codes [cayef::record::codes $table $t2s [expr {0.5 * $high}]]

    # re-index: X(n), V(n), E(n), code(n)
    set result [dict create X {} V {} E {} code {} bank {}]
    for {set n $skip} {$n < $count - 1} {incr n} {
        dict lappend result bank [lindex $parities $n]
        dict lappend result X    [lindex $x $n]
        dict lappend result Xd   [lindex $x $n-1]
        dict lappend result V    [lindex $v $n]
        dict lappend result E    [lindex $e $n+1]
        dict lappend result Ed1  [lindex $e $n]
        dict lappend result Ed2  [lindex $e $n-1]
        dict lappend result code [lindex $codes $n+1]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

proc cayef::bgain::solve {rows target what} {
    set unknowns [llength [lindex $rows 0]]
    if {[llength $rows] < $unknowns + 4} {
        error "bgain: $what fit has [llength $rows] samples for $unknowns unknowns"
    }
    set solution [math::linearalgebra::leastSquaresSVD $rows $target]
    set sum 0.0
    foreach row $rows value $target {
        set fitted [math::linearalgebra::dotproduct $row $solution]
        set sum [expr {$sum + ($value - $fitted) ** 2}]
    }
    return [list $solution [expr {sqrt($sum / [llength $rows])}]]
}

# E(n) = L(code) - GV V(n) + s(n) dE, one level for each code present, so
# that unequal DAC units do not leak into GV.
# V(n) = gX X(n) + gXd X(n-1) - 2 g1 E(n-1) + g2(n) E(n-2) + cV + s(n) dV.
# The CE banks take turns, one a cycle, and differ in the charge that their
# switches inject and in their wiring, so the fits carry an offset of
# alternating sign and one g2 for each bank. s(n) is +1 on the even rst1 falls
# of the record and -1 on the odd ones, g2 is the mean of g2even and g2odd.
proc cayef::bgain::fit {samples} {
    variable limit_rms
    variable limit_b_error
    set codes [lsort -integer -unique [dict get $samples code]]
    if {[llength $codes] < 3} {
        error "bgain: only the codes {$codes} occur, so the input is not busy enough"
    }

    set rows {}
    foreach code [dict get $samples code] value [dict get $samples V] bank [dict get $samples bank] {
        set row [list [expr {-$value}] $bank]
        foreach level $codes { lappend row [expr {$code == $level ? 1.0 : 0.0}] }
        lappend rows $row
    }
    lassign [solve $rows [dict get $samples E] E] solution e_rms
    set e_rows $rows
    lassign $solution gv de
    set levels [dict create]
    foreach level $codes value [lrange $solution 2 end] { dict set levels $level $value }

    set rows {}
    foreach x [dict get $samples X] xd [dict get $samples Xd] e1 [dict get $samples Ed1] \
            e2 [dict get $samples Ed2] bank [dict get $samples bank] {
        set even [expr {$bank > 0 ? $e2 : 0.0}]
        set odd  [expr {$bank > 0 ? 0.0 : $e2}]
        lappend rows [list $x $xd [expr {-2.0 * $e1}] $even $odd 1.0 $bank]
    }
    lassign [solve $rows [dict get $samples V] V] solution v_rms
    set v_rows $rows
    lassign $solution gx gxd g1 g2even g2odd cv dv
    set g2 [expr {0.5 * ($g2even + $g2odd)}]

    # standard error of b from both fits
    set loop [expr {2.0 * $g1 - $g2}]
    set var_loop [variance $v_rows $v_rms {0.0 0.0 2.0 -0.5 -0.5 0.0 0.0}]
    set e_weights [lrepeat [llength [lindex $e_rows 0]] 0.0]
    lset e_weights 0 1.0
    set var_gv [variance $e_rows $e_rms $e_weights]
    set b_error [expr {sqrt($gv ** 2 * $var_loop + $loop ** 2 * $var_gv)}]

    # GY as the slope of the levels against the ideal ones, for the record only
    set sxx 0.0; set sxy 0.0; set sx 0.0; set sy 0.0
    dict for {level value} $levels {
        set ideal [cayef::dcmean::level $level]
        set sx  [expr {$sx + $ideal}]
        set sy  [expr {$sy + $value}]
        set sxx [expr {$sxx + $ideal * $ideal}]
        set sxy [expr {$sxy + $ideal * $value}]
    }
    set count [dict size $levels]
    set gy [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]

    set result [dict create b [expr {$gv * $loop}] b_error $b_error gv $gv gy $gy g1 $g1 \
        g2 $g2 g2even $g2even g2odd $g2odd gx $gx gxd $gxd cv $cv dv $dv de $de \
        levels $levels e_rms $e_rms v_rms $v_rms cycles [llength [dict get $samples V]]]
    if {$e_rms > $limit_rms || $v_rms > $limit_rms} {
        error [format "bgain: residual E %.3g V rms, V %.3g V rms, over %.3g V rms, so b is not taken" $e_rms $v_rms $limit_rms]
    }
    if {$b_error > $limit_b_error} {
        error [format "bgain: standard error of b %.3g, over %.3g, so b is not taken" $b_error $limit_b_error]
    }
    return $result
}

# Variance of a weighted sum of the fitted unknowns, from the residual with
# the unknowns' degrees of freedom taken off.
proc cayef::bgain::variance {rows rms weights} {
    set count [llength $rows]
    set unknowns [llength [lindex $rows 0]]
    set normal [math::linearalgebra::matmul [math::linearalgebra::transpose $rows] $rows]
    set solved [math::linearalgebra::solveGauss $normal $weights]
    set sigma2 [expr {$rms ** 2 * $count / ($count - $unknowns)}]
    return [expr {$sigma2 * [math::linearalgebra::dotproduct $weights $solved]}]
}

# b of the part of a record between two times, in seconds.
proc cayef::bgain::measure {path {from -Inf} {to Inf}} {
    return [fit [samples [read_record $path] $from $to]]
}

# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

# The value farthest from 1; a tie keeps the first.
proc cayef::bgain::worst {values} {
    if {[llength $values] == 0} {
        error "bgain: no values to pick from"
    }
    set pick [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "bgain: '$value' is not a number"
        }
        if {abs($value - 1.0) > abs($pick - 1.0)} { set pick $value }
    }
    return $pick
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh tcl/bgain.tcl RECORD"
        exit 2
    }
    if {[catch {cayef::bgain::measure [lindex $::argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    foreach name {b b_error gv gy g1 g2 g2even g2odd gx gxd cv dv de e_rms v_rms cycles} {
        puts [format "%s = %.8g" $name [dict get $result $name]]
    }
}
