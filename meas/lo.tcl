# LO quadrature error from the select edges

namespace eval lo {
    variable slices 32

    # Selects (a, b) at the quarter gate for each set of quarters on in a slice
    variable table {
        {}    {low low}
        1     {li lqb}
        2     {li lq}
        3     {lib lq}
        4     {lib lqb}
        {1 2} {li high}
        {1 4} {high lqb}
        {2 3} {high lq}
        {3 4} {lib high}
    }
}

proc lo::quarters {code k} {
    set result {}
    foreach p {1 2 3 4} n [rf::quarter_codes {*}$code] {
        if {$k < $n} {
            lappend result $p
        }
    }
    return $result
}

proc lo::selects {quarters} {
    variable table
    set key [lsort -integer $quarters]
    if {![dict exists $table $key]} {
        error "lo::selects: quarters {$quarters} do not come from a sign and magnitude code"
    }
    return [dict get $table $key]
}

proc lo::select_arcs {times values level t0 t1 cycles name} {
    # Keep the crossings inside the window
    set counts {}
    set lists {}
    foreach dir {rise fall} {
        set inside {}
        foreach t [edges::crossings $times $values $level $dir] {
            if {$t >= $t0 && $t < $t1} {
                lappend inside $t
            }
        }
        lappend counts [llength $inside]
        lappend lists $inside
    }
    lassign $counts rises falls

    # A periodic select crosses once each way per cycle, give or take an edge on the window end
    set window [format "the window at %.4g ns" [expr {$t0 * 1e9}]]
    if {$rises + $falls == 0} {
        error "lo::select_arcs: $name never toggles in $window, the LO is not running"
    }
    if {abs($rises - $cycles) > 1 || abs($falls - $cycles) > 1} {
        error "lo::select_arcs: $name rises $rises and falls $falls times in $cycles cycles of $window,\
            the LO is not running"
    }
    return [edges::high_arcs {*}$lists $t0 $t1]
}

proc lo::drift {arcs t0 t1 period} {
    # Compare each edge with the same edge a cycle later, leaving out the ends cut by the window
    set worst 0.0
    foreach index {0 1} {
        set times {}
        foreach arc $arcs {
            set t [lindex $arc $index]
            if {$t > $t0 && $t < $t1} {
                lappend times $t
            }
        }
        foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
            set worst [expr {max($worst, abs($b - $a - $period))}]
        }
    }
    return $worst
}

proc lo::shift {arcs offset} {
    lmap arc $arcs {
        lmap t $arc {expr {$t + $offset}}
    }
}

proc lo::intersect {first second} {
    set result {}
    foreach x $first {
        foreach y $second {
            set a [expr {max([lindex $x 0], [lindex $y 0])}]
            set b [expr {min([lindex $x 1], [lindex $y 1])}]
            if {$b > $a} {
                lappend result [list $a $b]
            }
        }
    }
    return [lsort -real -index 0 $result]
}

proc lo::select_high {highs kind k t0 t1} {
    switch -- $kind {
        high { return [list [list $t0 $t1]] }
        low { return {} }
    }
    if {![dict exists $highs $kind,$k]} {
        error "lo::select_high: no $kind select measured in slice $k"
    }
    return [dict get $highs $kind,$k]
}

proc lo::code_phase {highs code freq t0 ncycles} {
    variable slices
    lassign $code i q
    if {abs($i) > $slices || abs($q) > $slices} {
        error "lo::code_phase: code {$code} exceeds $slices slices"
    }
    set t1 [expr {$t0 + $ncycles / double($freq)}]

    # Sum the fundamentals of every slice's on-arc, the overlap of its a and b selects
    set re 0.0
    set im 0.0
    for {set k 0} {$k < $slices} {incr k} {
        lassign [lo::selects [lo::quarters $code $k]] a b
        if {$a eq "low" || $b eq "low"} {
            continue
        }
        set arcs [lo::intersect [lo::select_high $highs $a $k $t0 $t1] [lo::select_high $highs $b $k $t0 $t1]]
        lassign [edges::fundamental $arcs $freq $t0 $ncycles] x y
        set re [expr {$re + $x}]
        set im [expr {$im + $y}]
    }

    if {$re == 0.0 && $im == 0.0} {
        error "lo::code_phase: code {$code} has no output"
    }
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

proc lo::quad_error {highs freq t0 ncycles} {
    set targets {}
    set phases {}
    for {set k 0} {$k < 8} {incr k} {
        lappend targets [expr {45.0 * $k}]
        lappend phases [lo::code_phase $highs [rf::full_code $k] $freq $t0 $ncycles]
    }
    return [expr {abs([phase::worst [phase::deviations $targets $phases]])}]
}

proc lo::duty_pct {arcs t0 t1} {
    set high 0.0
    foreach arc $arcs {
        lassign $arc a b
        set high [expr {$high + max(0.0, min($b, $t1) - max($a, $t0))}]
    }
    return [expr {100.0 * $high / ($t1 - $t0)}]
}

proc lo::duty_figures {highs t0 t1} {
    variable slices
    set all {}
    set means {}
    foreach kind {li lib lq lqb} {
        set sum 0.0
        for {set k 0} {$k < $slices} {incr k} {
            set duty [lo::duty_pct [lo::select_high $highs $kind $k $t0 $t1] $t0 $t1]
            lappend all $duty
            set sum [expr {$sum + $duty}]
        }
        lappend means [expr {$sum / $slices}]
    }
    set min [tcl::mathfunc::min {*}$all]
    set max [tcl::mathfunc::max {*}$all]
    set diff [expr {[tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]}]
    return [list $min $max $diff]
}
