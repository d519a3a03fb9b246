# Logic edges and pulse trains

namespace eval edges {}

proc edges::crossings {times values level dir} {
    if {$dir ni {rise fall}} {
        error "edges::crossings: direction $dir is not rise or fall"
    }
    if {[llength $times] != [llength $values]} {
        error "edges::crossings: [llength $values] values for [llength $times] times"
    }
    set rise [expr {$dir eq "rise"}]
    set result {}
    set t_prev {}
    foreach t $times v $values {
        if {$t_prev ne ""} {
            if {$rise ? ($v_prev < $level && $v >= $level) : ($v_prev > $level && $v <= $level)} {
                lappend result [expr {$t_prev + ($level - $v_prev) * ($t - $t_prev) / ($v - $v_prev)}]
            }
        }
        set t_prev $t
        set v_prev $v
    }
    return $result
}

proc edges::high_arcs {rises falls t0 t1} {
    # Merge both edge lists in time order
    set events {}
    foreach t $rises {
        lappend events [list $t 1]
    }
    foreach t $falls {
        lappend events [list $t 0]
    }
    if {[llength $events] == 0} {
        return {}
    }
    set events [lsort -real -index 0 $events]

    # Start high when the first edge falls
    set high [expr {[lindex $events 0 1] == 0}]
    set start $t0
    set arcs {}
    foreach event $events {
        lassign $event t rising
        if {$rising && !$high} {
            set start $t
            set high 1
        } elseif {!$rising && $high} {
            lappend arcs [list $start $t]
            set high 0
        }
    }
    if {$high} {
        lappend arcs [list $start $t1]
    }

    # Clip to the window
    set result {}
    foreach arc $arcs {
        lassign $arc a b
        set a [expr {max($a, $t0)}]
        set b [expr {min($b, $t1)}]
        if {$b > $a} {
            lappend result [list $a $b]
        }
    }
    return $result
}

proc edges::union {arcs} {
    set result {}
    foreach arc [lsort -real -index 0 $arcs] {
        lassign $arc a b
        if {[llength $result] && $a <= [lindex $result end 1]} {
            if {$b > [lindex $result end 1]} {
                lset result end 1 $b
            }
        } else {
            lappend result [list $a $b]
        }
    }
    return $result
}

proc edges::fundamental {arcs freq t0 ncycles} {
    dft::check_cycles $freq $ncycles
    set span [expr {$ncycles / double($freq)}]
    set t1 [expr {$t0 + $span}]
    set omega [expr {2.0 * acos(-1) * $freq}]

    # Integrate exp(-jwt) over each arc inside the window
    set re 0.0
    set im 0.0
    foreach arc $arcs {
        lassign $arc a b
        set a [expr {max($a, $t0)}]
        set b [expr {min($b, $t1)}]
        if {$b > $a} {
            set re [expr {$re + (sin($omega * $b) - sin($omega * $a)) / $omega}]
            set im [expr {$im + (cos($omega * $b) - cos($omega * $a)) / $omega}]
        }
    }
    return [list [expr {2.0 * $re / $span}] [expr {2.0 * $im / $span}]]
}
