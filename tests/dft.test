# Single-bin DFT tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

set f 2.44e9
set period [expr {1 / $f}]
set pi [expr {acos(-1)}]

# Sample an expression of t on a uniform or jittered grid
proc sample {expression cycles points {jitter 0.0}} {
    global period
    set step [expr {$period / $points}]
    set times {}
    set values {}
    for {set n 0} {$n <= $cycles * $points} {incr n} {
        set t [expr {$n * $step}]
        if {$n > 0 && $n < $cycles * $points} {
            set t [expr {$t + $jitter * $step * sin(12.9898 * $n)}]
        }
        lappend times $t
        lappend values [expr $expression]
    }
    return [list $times $values]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Recover amplitude and phase
test dft-1.1 {cosine with phase gives amplitude and phase} -body {
    lassign [sample {0.7 * cos(2 * $::pi * $::f * $t + 30 * $::pi / 180)} 8 64] times values
    lassign [dft::bin $times $values $f $period 4] amplitude degrees
    list [near $amplitude 0.7 1e-6] [near $degrees 30.0 1e-6]
} -result {1 1}

test dft-1.2 {sine lags the cosine by 90 degrees} -body {
    lassign [sample {0.25 * sin(2 * $::pi * $::f * $t)} 8 64] times values
    lassign [dft::bin $times $values $f 0 4] amplitude degrees
    list [near $amplitude 0.25 1e-6] [near $degrees -90.0 1e-6]
} -result {1 1}

test dft-1.3 {negative sine leads by 90 degrees} -body {
    lassign [sample {-0.25 * sin(2 * $::pi * $::f * $t)} 8 64] times values
    lassign [dft::bin $times $values $f 0 4] amplitude degrees
    list [near $amplitude 0.25 1e-6] [near $degrees 90.0 1e-6]
} -result {1 1}

test dft-1.4 {window start off the grid keeps absolute phase} -body {
    lassign [sample {0.7 * cos(2 * $::pi * $::f * $t - 120 * $::pi / 180)} 8 64] times values
    lassign [dft::bin $times $values $f [expr {1.37 * $period}] 5] amplitude degrees
    list [near $amplitude 0.7 1e-3] [near $degrees -120.0 0.1]
} -result {1 1}

test dft-1.5 {jittered samples} -body {
    lassign [sample {0.7 * cos(2 * $::pi * $::f * $t + 150 * $::pi / 180)} 8 40 0.4] times values
    lassign [dft::bin $times $values $f $period 6] amplitude degrees
    list [near $amplitude 0.7 3e-3] [near $degrees 150.0 0.3]
} -result {1 1}

test dft-1.6 {offset and second harmonic are rejected} -body {
    lassign [sample {0.3 + 0.5 * cos(2 * $::pi * $::f * $t + 1) + 0.2 * cos(4 * $::pi * $::f * $t)} 8 64] times values
    lassign [dft::bin $times $values $f 0 8] amplitude degrees
    list [near $amplitude 0.5 1e-6] [near $degrees [expr {180 / $pi}] 1e-6]
} -result {1 1}

# Refuse windows the record does not cover
test dft-2.1 {window past the end of a truncated record} -body {
    lassign [sample {cos(2 * $::pi * $::f * $t)} 8 64] times values
    dft::bin [lrange $times 0 end-10] [lrange $values 0 end-10] $f [expr {4 * $period}] 4
} -returnCodes error -match glob -result {*not inside the record*}

test dft-2.2 {window before the first sample} -body {
    lassign [sample {cos(2 * $::pi * $::f * $t)} 8 64] times values
    dft::bin $times $values $f [expr {-0.1 * $period}] 2
} -returnCodes error -match glob -result {*not inside the record*}

test dft-2.3 {window ending on the last sample is accepted} -body {
    lassign [sample {cos(2 * $::pi * $::f * $t)} 8 64] times values
    near [lindex [dft::bin $times $values $f [expr {3 * $period}] 5] 0] 1.0 1e-6
} -result 1

foreach {name count} {3.1 0 3.2 -2 3.3 2.5 3.4 two} {
    test dft-$name "cycle count $count is refused" -body {
        lassign [sample {cos(2 * $::pi * $::f * $t)} 8 64] times values
        dft::bin $times $values $f 0 $count
    } -returnCodes error -match glob -result {*not a positive integer}
}

# Average over a time window
test dft-4.1 {mean of an offset sine over whole cycles} -body {
    lassign [sample {-1.2e-3 + 1e-3 * sin(2 * $::pi * $::f * $t)} 8 64] times values
    near [dft::mean $times $values $period [expr {5 * $period}]] -1.2e-3 1e-12
} -result 1

test dft-4.2 {mean of a ramp over a window off the grid} -body {
    dft::mean {0 1 2 3} {0 2 4 6} 0.5 2.5
} -result 3.0

test dft-4.3 {mean past the end of the record} -body {
    dft::mean {0 1 2 3} {0 2 4 6} 0.5 3.5
} -returnCodes error -match glob -result {*not inside the record*}

cleanupTests
