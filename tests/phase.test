# Phase arithmetic tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Wrap into (-180, 180]
foreach {name input output} {
    1.1 190 -170.0  1.2 -190 170.0  1.3 180 180.0  1.4 -180 180.0
    1.5 720 0.0     1.6 359.5 -0.5  1.7 -540 180.0
} {
    test phase-$name "wrap $input" -body {
        phase::wrap $input
    } -result $output
}

# Average on the circle
test phase-2.1 {mean across zero} -body {
    near [phase::circular_mean {350 10 5 355}] 0.0 1e-9
} -result 1

test phase-2.2 {mean across 180} -body {
    near [phase::circular_mean {170 -170}] 180.0 1e-9
} -result 1

test phase-2.3 {phases that cancel have no mean} -body {
    phase::circular_mean {0 180}
} -returnCodes error -match glob -result {*undefined}

test phase-2.4 {deviations lose the common offset across the wrap} -body {
    set targets {0 45 90 135 180 225 270 315}
    set errors {1 -2 0.5 0 3 -1.5 0 -1}
    set measured {}
    foreach target $targets error $errors {
        lappend measured [phase::wrap [expr {$target + 170 + $error}]]
    }
    set result {}
    foreach d [phase::deviations $targets $measured] error $errors {
        lappend result [near $d $error 0.01]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test phase-2.5 {deviations need one phase per target} -body {
    phase::deviations {0 45} {0}
} -returnCodes error -match glob -result {*2 targets for 1 phases}

# Pick the worst either way round
foreach {name values worst} {
    3.1 {2.0 -4.5} -4.5  3.2 {-4.5 2.0} -4.5
    3.3 {4.5 -2.0} 4.5   3.4 {-2.0 4.5} 4.5
    3.5 {1 -3 2} -3      3.6 {2 -3 1} -3
} {
    test phase-$name "worst of $values" -body {
        phase::worst $values
    } -result $worst
}

test phase-3.7 {median of odd and even lists} -body {
    list [phase::median {3 1 2}] [phase::median {4 1 3 2}]
} -result {2 2.5}

# Count good phases
set targets {0 45 90 135 180 225 270 315}
proc shifted {errors} {
    set result {}
    foreach target $::targets error $errors {
        lappend result [phase::wrap [expr {$target - 37 + $error}]]
    }
    return $result
}

test phase-4.1 {eight good phases with an offset} -body {
    phase::count_ok $targets [shifted {0 0 0 0 0 0 0 0}] {1 1 1 1 1 1 1 1}
} -result 8

test phase-4.2 {one phase outside its octant} -body {
    list [phase::count_ok $targets [shifted {30 0 0 0 0 0 0 0}] {1 1 1 1 1 1 1 1}] \
        [phase::count_ok [lreverse $targets] [lreverse [shifted {30 0 0 0 0 0 0 0}]] {1 1 1 1 1 1 1 1}] \
        [phase::count_ok $targets [shifted {0 0 0 0 0 0 0 -30}] {1 1 1 1 1 1 1 1}]
} -result {7 7 7}

test phase-4.3 {weak and strong phases against the median} -body {
    set phases [shifted {0 0 0 0 0 0 0 0}]
    list [phase::count_ok $targets $phases {0.5 1 1 1 1 1 1 1}] \
        [phase::count_ok $targets $phases {1 1 1 1 1 1 1 0.5}] \
        [phase::count_ok $targets $phases {1.5 1 1 1 1 1 1 1}] \
        [phase::count_ok $targets $phases {1 1 1 1 1 1 1 1.3}] \
        [phase::count_ok $targets $phases {0 1 1 1 1 1 1 1}]
} -result {7 7 7 8 7}

test phase-4.4 {one bad phase and another weak phase, both orders} -body {
    set phases [shifted {0 0 0 40 0 0 0 0}]
    set amplitudes {1 1 1 1 1 1 1 0.05}
    list [phase::count_ok $targets $phases $amplitudes] \
        [phase::count_ok [lreverse $targets] [lreverse $phases] [lreverse $amplitudes]]
} -result {6 6}

cleanupTests
