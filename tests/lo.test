# LO quadrature tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

set f 2.44e9
set period [expr {1 / $f}]
set cycles 6

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Build clock intervals from carrier degrees
proc clock_arcs {rise fall} {
    global period cycles
    set rises {}
    set falls {}
    for {set c -1} {$c <= $cycles} {incr c} {
        foreach degrees [list $rise $fall] name {rises falls} {
            set t [expr {($c + $degrees / 360.0) * $period}]
            if {$t >= 0 && $t <= $cycles * $period} {
                lappend $name $t
            }
        }
    }
    return [edges::high_arcs $rises $falls 0 [expr {$cycles * $period}]]
}

proc intersect {first second} {
    set result {}
    foreach a $first {
        foreach b $second {
            set start [expr {max([lindex $a 0], [lindex $b 0])}]
            set end [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$end > $start} {
                lappend result [list $start $end]
            }
        }
    }
    return $result
}

# Build leaf arcs with the Q-side edges late by dq and every clock widened by duty
proc leaf_arcs {{dq 0.0} {duty 0.0}} {
    set li [clock_arcs [expr {-45 - $duty}] [expr {135 + $duty}]]
    set lib [clock_arcs [expr {135 - $duty}] [expr {315 + $duty}]]
    set lq [clock_arcs [expr {45 + $dq - $duty}] [expr {225 + $dq + $duty}]]
    set lqb [clock_arcs [expr {225 + $dq - $duty}] [expr {405 + $dq + $duty}]]
    set pulses [list [intersect $li $lqb] [intersect $li $lq] [intersect $lib $lq] [intersect $lib $lqb]]
    set arcs [dict create]
    foreach p {1 2 3 4} pulse $pulses {
        for {set k 0} {$k < 32} {incr k} {
            dict set arcs $p,$k $pulse
        }
    }
    return $arcs
}

# Check the ideal LO
test lo-1.1 {ideal LO puts every full code on its phase} -body {
    set arcs [leaf_arcs]
    set result {}
    for {set k 0} {$k < 8} {incr k} {
        set degrees [lo::code_phase $arcs [rf::full_code $k] $f $period 4]
        lappend result [near [phase::wrap [expr {$degrees - 45 * $k}]] 0.0 1e-6]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test lo-1.2 {Phi2 alone is the negative Q code} -body {
    near [lo::code_phase [leaf_arcs] {0 -32} $f $period 4] -90.0 1e-6
} -result 1

test lo-1.3 {ideal LO has no quadrature error} -body {
    near [lo::quad_error [leaf_arcs] $f $period 4] 0.0 1e-6
} -result 1

# Delay the Q-side edges
test lo-2.1 {late Q-side edges give half their delay} -body {
    set error [lo::quad_error [leaf_arcs 4.0] $f $period 4]
    list [near $error 2.0 0.05] $error
} -match glob -result {1 *}

test lo-2.2 {pulse centres alone do not see the Q-side delay} -body {
    set arcs [leaf_arcs 4.0]
    set targets {}
    set centres {}
    foreach p {1 2 3 4} {
        set arc [lindex [dict get $arcs $p,0] 2]
        lappend targets [expr {($p - 1) * 90.0}]
        lappend centres [expr {fmod(([lindex $arc 0] + [lindex $arc 1]) / 2 / $period, 1.0) * 360}]
    }
    near [phase::worst [phase::deviations $targets $centres]] 0.0 1e-6
} -result 1

# Widen every pulse
test lo-3.1 {pulses widened equally give no quadrature error} -body {
    near [lo::quad_error [leaf_arcs 0.0 5.0] $f $period 4] 0.0 1e-6
} -result 1

test lo-3.2 {missing leaf} -body {
    set arcs [leaf_arcs]
    dict unset arcs 3,31
    lo::code_phase $arcs {-32 0} $f $period 4
} -returnCodes error -match glob -result {*no arcs for leaf 3,31}

cleanupTests
