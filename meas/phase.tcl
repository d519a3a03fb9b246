# Phase arithmetic in degrees

namespace eval phase {}

proc phase::wrap {degrees} {
    set x [expr {fmod($degrees, 360.0)}]
    if {$x > 180.0} {
        set x [expr {$x - 360.0}]
    } elseif {$x <= -180.0} {
        set x [expr {$x + 360.0}]
    }
    return $x
}

proc phase::circular_mean {degrees} {
    if {[llength $degrees] == 0} {
        error "phase::circular_mean: empty list"
    }
    set radian [expr {acos(-1) / 180.0}]
    set x 0.0
    set y 0.0
    foreach d $degrees {
        set x [expr {$x + cos($d * $radian)}]
        set y [expr {$y + sin($d * $radian)}]
    }

    # Refuse a mean of phases that cancel, since any answer would be arbitrary
    if {hypot($x, $y) < 1e-9 * [llength $degrees]} {
        error "phase::circular_mean: phases cancel, mean undefined"
    }
    return [phase::wrap [expr {atan2($y, $x) / $radian}]]
}

proc phase::deviations {targets measured} {
    if {[llength $targets] != [llength $measured]} {
        error "phase::deviations: [llength $targets] targets for [llength $measured] phases"
    }
    set raw {}
    foreach target $targets value $measured {
        lappend raw [phase::wrap [expr {$value - $target}]]
    }
    set offset [phase::circular_mean $raw]
    set result {}
    foreach d $raw {
        lappend result [phase::wrap [expr {$d - $offset}]]
    }
    return $result
}

proc phase::worst {values} {
    if {[llength $values] == 0} {
        error "phase::worst: empty list"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc phase::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "phase::median: empty list"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {0.5 * ([lindex $sorted $middle-1] + [lindex $sorted $middle])}]
}

proc phase::count_ok {targets phases amplitudes} {
    if {[llength $amplitudes] != [llength $phases]} {
        error "phase::count_ok: [llength $amplitudes] amplitudes for [llength $phases] phases"
    }
    set reference [phase::median $amplitudes]
    set count 0
    foreach d [phase::deviations $targets $phases] a $amplitudes {
        if {abs($d) <= 22.5 && $a > 0 && $reference > 0 && abs(20.0 * log10($a / $reference)) <= 3.0} {
            incr count
        }
    }
    return $count
}
