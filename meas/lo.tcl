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

proc lo::quarter_arcs {rises next_rises t0 t1 period} {
    # Run each quarter from a rise of its own line to the first rise of the next line, within half a period.
    # Rises up to a period before the window count, so the quarter that the window start cuts is kept. A
    # quarter whose next rise would come after the window end runs to the window end.
    set result {}
    foreach rise $rises {
        if {$rise < $t0 - $period || $rise >= $t1} {
            continue
        }
        set end {}
        foreach other $next_rises {
            if {$other > $rise && $other < $rise + $period / 2.0} {
                set end $other
                break
            }
        }
        if {$end eq "" && $rise + $period / 2.0 > $t1} {
            set end $t1
        }
        if {$end eq "" || $end <= $t0} {
            continue
        }
        lappend result [list [expr {max($rise, $t0)}] [expr {min($end, $t1)}]]
    }
    return $result
}
