# LO lock time tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

set f 2.44e9
set period [expr {1 / $f}]

# Run the clock at twice the carrier for 60 ns
set ck_rises {}
for {set n 0} {$n < 2 * 60e-9 / $period} {incr n} {
    lappend ck_rises [expr {$n * $period / 2}]
}

# Hunt at 430 ps from 3 ns, then lock 60 ps after a clock rise with 0.3 ps jitter
set hunting {}
for {set n 0} {$n < 12} {incr n} {
    lappend hunting [expr {3e-9 + $n * 430e-12}]
}
set start [expr {(ceil(([lindex $hunting end] + 440e-12) / ($period / 2))) * $period / 2 + 60e-12}]
set locked {}
for {set n 0} {$n < 100} {incr n} {
    lappend locked [expr {$start + $n * $period + 0.3e-12 * sin(7.3 * $n)}]
}
set phi_rises [concat $hunting $locked]

# Let Phi1 run free at 2.425 GHz, inside the 1% period band
set free_rises {}
for {set n 0} {$n < 100} {incr n} {
    lappend free_rises [expr {3e-9 + $n / 2.425e9}]
}

test lock-1.1 {clean record locks on the first settled edge} -body {
    expr {[lock::time $phi_rises $ck_rises 0 $f] == $start}
} -result 1

test lock-1.2 {event after lock gives the first edge at or after it} -body {
    set event [expr {$start + 10.5 * $period}]
    expr {[lock::time $phi_rises $ck_rises $event $f] == [lindex $locked 11]}
} -result 1

test lock-1.3 {end before the run is complete gives no lock} -body {
    lock::time $phi_rises $ck_rises 0 $f [expr {$start + 15.5 * $period}]
} -result {}

test lock-1.4 {end just after the run gives the lock} -body {
    expr {[lock::time $phi_rises $ck_rises 0 $f [expr {$start + 16.5 * $period}]] == $start}
} -result 1

test lock-1.5 {delay drift beyond 1% breaks the run} -body {
    set drifting {}
    foreach t $locked {
        lappend drifting [expr {$t + 0.3e-12 * [llength $drifting]}]
    }
    lock::time [concat $hunting $drifting] $ck_rises 0 $f
} -result {}

# Reject records without lock
test lock-2.1 {free-running Phi1 has no fixed phase to the clock} -body {
    lock::time $free_rises $ck_rises 0 $f
} -result {}

test lock-2.2 {record without clock edges} -body {
    lock::time $phi_rises {} 0 $f
} -result {}

test lock-2.3 {clock stopped before Phi1 starts} -body {
    lock::time $locked [lrange $ck_rises 0 20] 0 $f
} -result {}

cleanupTests
