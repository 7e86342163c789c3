# ------------------------------------------------------------------------------
# settle_record.tcl   Stage record with a known exponential settling
# ------------------------------------------------------------------------------

# Phase 2 of each cycle starts on the clock's fall, rst2 is high from 0.3 ns
# after that edge to delay after it, and the output moves from 0 toward step
# with time constant tau from the clock's fall. The last phase is stretched to
# stretch seconds. Every edge lies on the 0.05 ns grid of the record and reads
# half the supply there, so it crosses the middle exactly on its instant.
proc settle_record {path args} {
    set options {step 0.5 tau 1e-9 delay 11e-9 cycles 4 stretch 100e-9 vdd 1.8}
    foreach {name value} $args {
        dict set options [string trimleft $name -] $value
    }
    dict with options {}

    set period 25e-9
    set half   12.5e-9
    set dt     0.05e-9
    set last_start [expr {($cycles - 1) * $period + $half}]

    # clock and rst2 as lists of high intervals
    set clock_high {}
    set rst2_high {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {$cycle * $period + $half}]
        lappend clock_high [list [expr {$cycle * $period}] $start]
        set length [expr {$start == $last_start ? $stretch : $delay}]
        lappend rst2_high [list [expr {$start + 0.3e-9}] [expr {$start + $length}]]
    }
    lappend clock_high [list [expr {$last_start + $stretch}] Inf]

    set handle [open $path w]
    puts $handle "time clock rst1 rst2 v e"
    set end [expr {$last_start + $stretch + 2e-9}]
    for {set k 0} {$k * $dt <= $end} {incr k} {
        set t [expr {$k * $dt}]
        set start [expr {min(max(floor(($t - $half) / $period), 0) * $period + $half, $last_start)}]
        set v [expr {$t >= $start ? $step * (1.0 - exp(-($t - $start) / $tau)) : 0.0}]
        puts $handle [format "%.6e %.4f 0.0 %.4f %.9e 0.0" $t \
            [level $clock_high $t $vdd $dt] [level $rst2_high $t $vdd $dt] $v]
    }
    close $handle
}

proc level {intervals t vdd dt} {
    foreach interval $intervals {
        lassign $interval from to
        if {abs($t - $from) < 0.1 * $dt || ($to != Inf && abs($t - $to) < 0.1 * $dt)} {
            return [expr {$vdd / 2.0}]
        }
        if {$t > $from && $t < $to} { return $vdd }
    }
    return 0.0
}
