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
