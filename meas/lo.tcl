# LO quadrature error from leaf edges

namespace eval lo {
    variable slices 32
}

proc lo::code_phase {arcs code freq t0 ncycles} {
    variable slices
    lassign $code i q
    if {abs($i) > $slices || abs($q) > $slices} {
        error "lo::code_phase: code {$code} exceeds $slices slices"
    }
    set counts [rf::quarter_codes $i $q]

    # Sum the fundamentals of every slice over its selected quarters
    set re 0.0
    set im 0.0
    for {set k 0} {$k < $slices} {incr k} {
        set on {}
        foreach p {1 2 3 4} n $counts {
            if {$k < $n} {
                if {![dict exists $arcs $p,$k]} {
                    error "lo::code_phase: no arcs for leaf $p,$k"
                }
                lappend on {*}[dict get $arcs $p,$k]
            }
        }
        if {[llength $on]} {
            lassign [edges::fundamental [edges::union $on] $freq $t0 $ncycles] a b
            set re [expr {$re + $a}]
            set im [expr {$im + $b}]
        }
    }

    if {$re == 0.0 && $im == 0.0} {
        error "lo::code_phase: code {$code} has no output"
    }
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

proc lo::quad_error {arcs freq t0 ncycles} {
    set targets {}
    set phases {}
    for {set k 0} {$k < 8} {incr k} {
        lappend targets [expr {45.0 * $k}]
        lappend phases [lo::code_phase $arcs [rf::full_code $k] $freq $t0 $ncycles]
    }
    return [expr {abs([phase::worst [phase::deviations $targets $phases]])}]
}

proc lo::slice_arcs {group_arcs} {
    variable slices
    set result [dict create]
    for {set k 0} {$k < $slices} {incr k} {
        set group [expr {$k / 4}]
        foreach p {1 2 3 4} {
            if {![dict exists $group_arcs $p,$group]} {
                error "lo::slice_arcs: no arcs for group line $p,$group"
            }
            dict set result $p,$k [dict get $group_arcs $p,$group]
        }
    }
    return $result
}

proc lo::handovers {arcs next_arcs t0 t1 period} {
    # Pair each pulse that ends inside the window with the next quarter's pulse that starts nearest its end.
    # A next pulse cut by the window start has no real start, so it is left out.
    set result {}
    foreach arc $arcs {
        set end [lindex $arc 1]
        if {$end >= $t1 - 1e-15} {
            continue
        }
        set best {}
        foreach other $next_arcs {
            if {[lindex $other 0] <= $t0 + 1e-15} {
                continue
            }
            set overlap [expr {$end - [lindex $other 0]}]
            if {$best eq "" || abs($overlap) < abs($best)} {
                set best $overlap
            }
        }
        if {$best ne "" && abs($best) < $period / 4.0} {
            lappend result $best
        }
    }
    return $result
}
