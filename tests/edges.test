# Edge and pulse-train tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

set f 2.44e9
set period [expr {1 / $f}]
set pi [expr {acos(-1)}]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Find threshold crossings
test edges-1.1 {rising crossings of a triangle} -body {
    edges::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 rise
} -result {0.5 2.5}

test edges-1.2 {falling crossings of a triangle} -body {
    edges::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 fall
} -result {1.5 3.5}

test edges-1.3 {sample sitting on the level counts once} -body {
    edges::crossings {0 1 2 3} {0 0.5 0.5 1} 0.5 rise
} -result 1.0

test edges-1.4 {sine crossings land on the zero phase} -body {
    set times {}
    set values {}
    for {set n 0} {$n <= 3 * 500} {incr n} {
        set t [expr {$n * $period / 500}]
        lappend times $t
        lappend values [expr {0.6 + 0.6 * sin(2 * $pi * $f * $t + 0.3)}]
    }
    set result {}
    foreach t [edges::crossings $times $values 0.6 rise] {
        lappend result [near [expr {fmod($t / $period + 0.3 / (2 * $pi), 1.0)}] 0.0 1e-5]
    }
    set result
} -result {1 1 1}

test edges-1.5 {bad direction} -body {
    edges::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*not rise or fall}

# Build high intervals
test edges-2.1 {signal starting low} -body {
    edges::high_arcs {1 3} {2 4} 0 5
} -result {{1 2} {3 4}}

test edges-2.2 {signal starting high} -body {
    edges::high_arcs {2} {1 3} 0 5
} -result {{0 1} {2 3}}

test edges-2.3 {signal ending high} -body {
    edges::high_arcs {1 3} {2} 0 5
} -result {{1 2} {3 5}}

test edges-2.4 {clipped to the window} -body {
    edges::high_arcs {1 3 5} {2 4 6} 1.5 5.5
} -result {{1.5 2} {3 4} {5 5.5}}

test edges-2.5 {no edges} -body {
    edges::high_arcs {} {} 0 5
} -result {}

test edges-3.1 {union merges overlaps and touching arcs} -body {
    edges::union {{3 4} {1 2} {1.5 2.5} {2.5 2.7} {3.2 3.5}}
} -result {{1 2.7} {3 4}}

# Take fundamentals of rectangle trains
proc train {center width cycles} {
    global period
    set arcs {}
    for {set c -1} {$c <= $cycles} {incr c} {
        set middle [expr {($c + $center / 360.0) * $period}]
        lappend arcs [list [expr {$middle - $width / 720.0 * $period}] [expr {$middle + $width / 720.0 * $period}]]
    }
    return $arcs
}

test edges-4.1 {square wave fundamental is 2/pi} -body {
    lassign [edges::fundamental [train 0 180 6] $f $period 4] re im
    list [near $re [expr {2 / $pi}] 1e-9] [near $im 0.0 1e-9]
} -result {1 1}

test edges-4.2 {quarter pulse centred on 90 degrees} -body {
    lassign [edges::fundamental [train 90 90 6] $f $period 4] re im
    list [near [expr {hypot($re, $im)}] [expr {2 / $pi * sin($pi / 4)}] 1e-9] \
        [near [expr {atan2($im, $re) * 180 / $pi}] -90.0 1e-6]
} -result {1 1}

test edges-4.3 {analytic fundamental agrees with dft::bin} -body {
    set arcs [train 200 70 6]
    set times {}
    set values {}
    for {set n 0} {$n <= 6 * 2000} {incr n} {
        set t [expr {$n * $period / 2000}]
        set high 0
        foreach arc $arcs {
            if {$t >= [lindex $arc 0] && $t < [lindex $arc 1]} {
                set high 1
            }
        }
        lappend times $t
        lappend values $high
    }
    lassign [edges::fundamental $arcs $f $period 4] re im
    lassign [dft::bin $times $values $f $period 4] amplitude degrees
    list [near $amplitude [expr {hypot($re, $im)}] 1e-3] [near $degrees [expr {atan2($im, $re) * 180 / $pi}] 0.2]
} -result {1 1}

cleanupTests
