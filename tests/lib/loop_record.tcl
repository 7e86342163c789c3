# ------------------------------------------------------------------------------
# loop_record.tcl   Behavioural DQEFM record with known gains
# ------------------------------------------------------------------------------
# Writes a record in the form that benches/trim.sp leaves for tcl/bgain.tcl,
# from the two loop equations with chosen gains.

proc loop_record {path args} {
    set options {
        gy 1.0 gv 1.0 g1 1.0 g2 1.0 g2odd {} gx 1.0 cv 0.0 dv 0.0 ce 0.0 de 0.0
        delay 0.0 units {1 1 1 1 1 1 1} noise 0.0 cycles 60 seed 7
        amplitude 0.25 vdd 1.8
    }
    foreach {name value} $args {
        set key [string trimleft $name -]
        if {![dict exists $options $key]} { error "loop_record: unknown option $name" }
        dict set options $key $value
    }
    dict with options {}
    if {$g2odd eq ""} { set g2odd $g2 }

    set period 25e-9
    set step   0.25e-9
    set lcg $seed
    set gauss {{} {
        upvar lcg lcg
        set sum 0.0
        for {set i 0} {$i < 12} {incr i} {
            set lcg [expr {(1103515245 * $lcg + 12345) % 2147483648}]
            set sum [expr {$sum + $lcg / 2147483648.0}]
        }
        return [expr {$sum - 6.0}]
    }}
    set input [list {t amplitude} {
        expr {$amplitude * (0.7 * sin(2 * 3.141592653589793 * 0.37e6 * $t) +
                            0.3 * sin(2 * 3.141592653589793 * 1.1e6 * $t + 0.4))}
    }]

    # loop, cycle by cycle, sampled where the rows below put the instants
    set falls1 0.5
    set falls2 0.5
    set eold1 0.0
    set eold2 0.0
    set xold 0.0
    set samples {}
    for {set n 0} {$n < $cycles} {incr n} {
        set t1 [expr {$n * $period + 12.125e-9}]
        set x [apply $input [expr {$t1 - $delay}] $amplitude]
        # the bank that dumps alternates with the cycle
        set bank [expr {$n % 2 ? -$dv : $dv}]
        set g2bank [expr {$n % 2 ? $g2odd : $g2}]
        set v [expr {$gx * $x - 2.0 * $g1 * $eold1 + $g2bank * $eold2 + $cv + $bank + $noise * [apply $gauss]}]
        set code 0
        set level 0.0
        for {set k 0} {$k < 7} {incr k} {
            set high [expr {$v > ($k - 3) * 0.15}]
            incr code $high
            set level [expr {$level + ($high ? 1.0 : -1.0) * [lindex $units $k] * 0.075}]
        }
        set e [expr {$gy * $level - $gv * $v + $ce + ($n % 2 ? -$de : $de)}]
        lappend samples $v $e $code
        set eold2 $eold1
        set eold1 $e
    }

    set handle [open $path w]
    puts $handle "time rst1 rst2 xs vs es y2 y1 y0"
    # row k of a cycle is at k x 0.25 ns, so the instants fall between rows
    set per_cycle [expr {int(round($period / $step))}]
    set rows [expr {$cycles * $per_cycle}]
    for {set i 0} {$i < $rows} {incr i} {
        set t [expr {$i * $step}]
        set n [expr {$i / $per_cycle}]
        set k [expr {$i % $per_cycle}]
        set rst1 [expr {$k >= 2 && $k <= 48 ? $vdd : 0.0}]
        set rst2 [expr {$k >= 52 && $k <= 98 ? $vdd : 0.0}]
        set x [apply $input $t $amplitude]
        # V(n) from 13 ns of cycle n, E(n) from 1 ns of cycle n+1, code(n) from 12.5 ns of cycle n+1
        set nv [expr {$k >= 52 ? $n : $n - 1}]
        set ne [expr {$k >= 4 ? $n - 1 : $n - 2}]
        set ny [expr {$k >= 50 ? $n - 1 : $n - 2}]
        set v [expr {$nv >= 0 ? [lindex $samples [expr {3 * $nv}]] : 0.0}]
        set e [expr {$ne >= 0 ? [lindex $samples [expr {3 * $ne + 1}]] : 0.0}]
        set code [expr {$ny >= 0 ? [lindex $samples [expr {3 * $ny + 2}]] : 0}]
        puts $handle [format "%.6e %.4f %.4f %.9e %.9e %.9e %.4f %.4f %.4f" $t $rst1 $rst2 $x $v $e \
            [expr {($code >> 2 & 1) * $vdd}] [expr {($code >> 1 & 1) * $vdd}] [expr {($code & 1) * $vdd}]]
    }
    close $handle
    return $path
}
