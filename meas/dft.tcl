# Single-bin DFT and time average

namespace eval dft {}

proc dft::window {times values t0 t1} {
    # Check the record covers the window
    set count [llength $times]
    if {$count != [llength $values]} {
        error "dft: [llength $values] values for $count times"
    }
    if {$count < 2} {
        error "dft: record has fewer than two samples"
    }
    if {!($t1 > $t0)} {
        error "dft: window end $t1 s is not after its start $t0 s"
    }
    set first [lindex $times 0]
    set last [lindex $times end]

    # Allow a part-per-billion overrun, because t0 + n/f can round just past the last sample
    set slack [expr {1e-9 * ($last - $first)}]
    if {$t0 < $first - $slack || $t1 > $last + $slack} {
        error [format "dft: window %.6g to %.6g s is not inside the record %.6g to %.6g s" \
            $t0 $t1 $first $last]
    }
    set t0 [expr {max($t0, $first)}]
    set t1 [expr {min($t1, $last)}]

    # Interpolate both ends and keep the samples between
    set index [expr {max(0, [lsearch -sorted -real -bisect $times $t0])}]
    set window_times [list $t0]
    set window_values [list [dft::interpolate $times $values $index $t0]]
    for {incr index} {$index < $count && [lindex $times $index] < $t1} {incr index} {
        lappend window_times [lindex $times $index]
        lappend window_values [lindex $values $index]
    }
    lappend window_times $t1
    lappend window_values [dft::interpolate $times $values [expr {$index - 1}] $t1]
    return [list $window_times $window_values]
}

proc dft::interpolate {times values index t} {
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set ta [lindex $times $index]
    set tb [lindex $times $index+1]
    set va [lindex $values $index]
    set vb [lindex $values $index+1]
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

proc dft::check_cycles {freq ncycles} {
    if {![string is double -strict $freq] || !($freq > 0)} {
        error "dft: frequency $freq is not positive"
    }
    if {![string is entier -strict $ncycles] || $ncycles < 1} {
        error "dft: cycle count $ncycles is not a positive integer"
    }
}

proc dft::bin {times values freq t0 ncycles} {
    dft::check_cycles $freq $ncycles
    set span [expr {$ncycles / double($freq)}]
    lassign [dft::window $times $values $t0 [expr {$t0 + $span}]] window_times window_values

    # Integrate v(t) exp(-jwt) with the trapezoidal rule
    set omega [expr {2.0 * acos(-1) * $freq}]
    set re 0.0
    set im 0.0
    set t_prev {}
    foreach t $window_times v $window_values {
        set c [expr {$v * cos($omega * $t)}]
        set s [expr {-$v * sin($omega * $t)}]
        if {$t_prev ne ""} {
            set re [expr {$re + 0.5 * ($t - $t_prev) * ($c + $c_prev)}]
            set im [expr {$im + 0.5 * ($t - $t_prev) * ($s + $s_prev)}]
        }
        set t_prev $t
        set c_prev $c
        set s_prev $s
    }

    set re [expr {2.0 * $re / $span}]
    set im [expr {2.0 * $im / $span}]
    return [list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / acos(-1)}]]
}

proc dft::mean {times values t0 t1} {
    lassign [dft::window $times $values $t0 $t1] window_times window_values
    set sum 0.0
    set t_prev {}
    foreach t $window_times v $window_values {
        if {$t_prev ne ""} {
            set sum [expr {$sum + 0.5 * ($t - $t_prev) * ($v + $v_prev)}]
        }
        set t_prev $t
        set v_prev $v
    }
    return [expr {$sum / ([lindex $window_times end] - [lindex $window_times 0])}]
}
