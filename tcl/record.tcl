# ------------------------------------------------------------------------------
# record.tcl   Reading ngspice wrdata records and sampling them
# ------------------------------------------------------------------------------
# A record is what wrdata writes with wr_singlescale and wr_vecnames: a header
# line of names, then one row of numbers a time point.

package require Tcl 8.6

namespace eval cayef::record {}

proc cayef::record::read {path columns} {
    if {![file readable $path]} {
        error "record: no record at $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 2} {
        error "record: $path holds no data"
    }
    if {[string index $text end] ne "\n"} {
        error "record: $path ends inside a line, so it was cut short"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $columns} {
        error "record: $path has the columns {$names}, not {$columns}"
    }

    set width [llength $columns]
    set table [dict create]
    foreach name $columns { dict set table $name {} }
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "record: $path line $number has [llength $fields] fields, not $width"
        }
        foreach name $columns field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "record: $path line $number: '$field' is not a number"
            }
            dict lappend table $name [expr {double($field)}]
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "record: $path line $number goes back in time"
        }
        set previous $time
    }
    return $table
}

# Crossings of a column through the middle of its swing, by direction (fall or rise).
proc cayef::record::edges {table name direction} {
    set times  [dict get $table time]
    set values [dict get $table $name]
    set high [tcl::mathfunc::max {*}$values]
    set low  [tcl::mathfunc::min {*}$values]
    if {$high - $low < 0.5} {
        error "record: $name never switches"
    }
    set middle [expr {($high + $low) / 2.0}]
    set found {}
    for {set i 1} {$i < [llength $values]} {incr i} {
        set before [lindex $values $i-1]
        set after  [lindex $values $i]
        if {$direction eq "fall" ? ($before >= $middle && $after < $middle) : ($before <= $middle && $after > $middle)} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($t1 - $t0) * ($before - $middle) / ($before - $after)}]
        }
    }
    return $found
}

# Linear interpolation of one column at sorted times.
proc cayef::record::at {table name instants} {
    set times  [dict get $table time]
    set values [dict get $table $name]
    set result {}
    set i 1
    set last [expr {[llength $times] - 1}]
    foreach instant $instants {
        while {$i < $last && [lindex $times $i] < $instant} { incr i }
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Output codes y2 y1 y0 read at the instants, against a logic threshold.
proc cayef::record::codes {table instants threshold} {
    set columns {}
    foreach name {y2 y1 y0} { lappend columns [at $table $name $instants] }
    set codes {}
    foreach b2 [lindex $columns 0] b1 [lindex $columns 1] b0 [lindex $columns 2] {
        set code 0
        foreach bit [list $b2 $b1 $b0] {
            if {abs($bit - $threshold) < 0.25 * $threshold} {
                error "record: an output bit reads [format %.3f $bit] V, near the logic threshold"
            }
            set code [expr {2 * $code + ($bit > $threshold)}]
        }
        lappend codes $code
    }
    return $codes
}
