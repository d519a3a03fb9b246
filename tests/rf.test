# Power and code tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Convert power
test rf-1.1 {0.5 V peak into 50 ohm} -body {
    near [rf::dbm 0.5 50] 3.9794 1e-4
} -result 1

test rf-1.2 {1 V peak into 50 ohm} -body {
    near [rf::dbm 1.0 50] 10.0 1e-9
} -result 1

test rf-1.3 {efficiency of 2.5 mW from 10 mW} -body {
    near [rf::efficiency_pct 0.5 50 10e-3] 25.0 1e-9
} -result 1

test rf-1.4 {efficiency of 10 mW from 24 mW} -body {
    near [rf::efficiency_pct 1.0 50 24e-3] 41.6667 1e-4
} -result 1

test rf-1.5 {no supply power} -body {
    rf::efficiency_pct 0.5 50 0
} -returnCodes error -match glob -result {*not positive}

# Split codes into quarters
foreach {name code quarters} {
    2.1 {32 0}    {32 0 0 0}
    2.2 {0 -32}   {0 32 0 0}
    2.3 {-32 0}   {0 0 32 0}
    2.4 {0 32}    {0 0 0 32}
    2.5 {22 -22}  {22 22 0 0}
    2.6 {-22 22}  {0 0 22 22}
} {
    test rf-$name "quarters of $code" -body {
        rf::quarter_codes {*}$code
    } -result $quarters
}

# Check full-scale codes
test rf-3.1 {full codes sit on their phases} -body {
    set result {}
    for {set k 0} {$k < 8} {incr k} {
        lassign [rf::full_code $k] i q
        lappend result [expr {abs([phase::wrap [expr {atan2($q, $i) * 180 / acos(-1) - 45 * $k}]]) < 1e-9}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test rf-3.2 {axes use 32 and diagonals 22} -body {
    lmap k {0 1 2 3 4 5 6 7} {rf::full_code $k}
} -result {{32 0} {22 22} {0 32} {-22 22} {-32 0} {-22 -22} {0 -32} {22 -22}}

test rf-3.3 {phase index out of range} -body {
    rf::full_code 8
} -returnCodes error -match glob -result {*not 0 to 7}

cleanupTests
