# LO start-up lock time

namespace eval lock {
    variable cycles 16
    variable tolerance 0.01
}

proc lock::time {arc_starts ck_rises event freq {end {}}} {
    variable cycles
    variable tolerance
    if {[llength $ck_rises] < 2} {
        return ""
    }
    set period [expr {1.0 / $freq}]
    set limit [expr {$tolerance * $period}]

    # Estimate the clock period
    set intervals {}
    set previous {}
    foreach t $ck_rises {
        if {$previous ne ""} {
            lappend intervals [expr {$t - $previous}]
        }
        set previous $t
    }
    set ck_period [phase::median $intervals]

    # Measure each arc start from the latest clock rise
    # A start with no clock rise within 1.5 clock periods gets no delay, so a stopped clock never counts as lock.
    set delays {}
    foreach t $arc_starts {
        set index [lsearch -sorted -real -bisect $ck_rises $t]
        set delay {}
        if {$index >= 0} {
            set since [expr {$t - [lindex $ck_rises $index]}]
            if {$since < 1.5 * $ck_period} {
                set delay [expr {fmod($since, $ck_period)}]
            }
        }
        lappend delays $delay
    }

    # Search for the first run that holds period and clock phase
    set count [llength $arc_starts]
    for {set first 0} {$first + $cycles < $count} {incr first} {
        if {[lindex $arc_starts $first] < $event} {
            continue
        }
        set last [expr {$first + $cycles}]
        if {$end ne "" && [lindex $arc_starts $last] > $end} {
            break
        }
        if {[lock::run_holds [lrange $arc_starts $first $last] [lrange $delays $first $last] \
                $period $ck_period $limit]} {
            return [lindex $arc_starts $first]
        }
    }
    return ""
}

proc lock::run_holds {rises delays period ck_period limit} {
    # Check every period
    set previous {}
    foreach t $rises {
        if {$previous ne "" && abs($t - $previous - $period) > $limit} {
            return 0
        }
        set previous $t
    }

    # Check the delay band, folded about the first delay so a wrap near zero is no jump
    if {[lsearch -exact $delays {}] >= 0} {
        return 0
    }
    set reference [lindex $delays 0]
    set low 0.0
    set high 0.0
    foreach delay $delays {
        set offset [expr {$delay - $reference}]
        set offset [expr {$offset - $ck_period * round($offset / $ck_period)}]
        set low [expr {min($low, $offset)}]
        set high [expr {max($high, $offset)}]
    }
    return [expr {$high - $low <= $limit}]
}
