# Transmitter figure tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]
source [file join $here .. meas tx.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}
proc slots {} {
    set data [wave::read [file join $::here cases tx_two_codes.dat]]
    tx::measure $data [tx::schedule [file join $::here cases tx_two_codes.schedule]] 1.2 1.2
}

# Measure known codes
test tx-1.1 {amplitude of the first code, not doubled or halved} -body {
    near [dict get [lindex [slots] 0] amplitude] 0.35 1e-3
} -result 1

test tx-1.2 {amplitude of the second code} -body {
    near [dict get [lindex [slots] 1] amplitude] 0.175 1e-3
} -result 1

test tx-1.3 {phase of the second code is +90, not -90} -body {
    near [dict get [lindex [slots] 1] phase] 90.0 0.1
} -result 1

test tx-1.4 {target phase follows atan2(Q, I)} -body {
    lmap slot [slots] {format %.1f [dict get $slot target]}
} -result {0.0 90.0}

test tx-1.5 {load power in dBm} -body {
    near [dict get [lindex [slots] 0] dbm] [expr {10 * log10(0.35 ** 2 / 100 / 1e-3)}] 1e-2
} -result 1

test tx-1.6 {array efficiency from the VDDA current alone} -body {
    set slot [lindex [slots] 0]
    list [near [dict get $slot pvdda_mw] 6.0 1e-6] [near [dict get $slot eff_pct] [expr {100 * 1.225 / 6.0}] 0.05]
} -result {1 1}

test tx-1.7 {total supply power adds VDD and VDDA} -body {
    near [dict get [lindex [slots] 1] ptotal_mw] 15.0 1e-6
} -result 1

# Refuse bad inputs
test tx-2.1 {missing schedule} -body {
    tx::schedule [file join $here cases no_such.schedule]
} -returnCodes error -match glob -result {*no file*}

test tx-2.2 {garbled schedule row} -setup {
    set path [makeFile "32 0 1e-9\n" bad.schedule]
} -body {
    tx::schedule $path
} -cleanup {
    removeFile bad.schedule
} -returnCodes error -match glob -result {*bad row*}

test tx-2.3 {a window past the end of the record fails} -setup {
    set path [makeFile "32 0 1e-9 40\n" long.schedule]
} -body {
    tx::measure [wave::read [file join $here cases tx_two_codes.dat]] [tx::schedule $path] 1.2 1.2
} -cleanup {
    removeFile long.schedule
} -returnCodes error -result * -match glob

test tx-2.4 {a missing supply column fails} -body {
    set data [wave::read [file join $here cases tx_two_codes.dat]]
    dict unset data i(vvdd)
    tx::measure $data [tx::schedule [file join $here cases tx_two_codes.schedule]] 1.2 1.2
} -returnCodes error -match glob -result *

test tx-2.5 {a dead array prints no efficiency above 0} -body {
    set data [wave::read [file join $here cases tx_two_codes.dat]]
    dict set data i(vvdda) [lmap value [dict get $data i(vvdda)] {expr {0.0}}]
    lmap slot [tx::measure $data [tx::schedule [file join $here cases tx_two_codes.schedule]] 1.2 1.2] {
        dict get $slot eff_pct
    }
} -output {*printed as 0*} -match glob -result {0.0 0.0}

# On-arcs of a bottom plate
proc pulse_train {widths} {
    # One pulse a 400 ps slot, rising at 100 ps, with 10 ps linear edges
    set times {}
    set values {}
    for {set index 0} {$index <= 400 * [llength $widths]} {incr index} {
        set t [expr {$index * 1e-12}]
        set slot [expr {$index / 400}]
        set width [lindex $widths [expr {min($slot, [llength $widths] - 1)}]]
        set u [expr {($index % 400) * 1e-12 - 100e-12}]
        lappend times $t
        lappend values [expr {1.2 * max(0.0, min(1.0, 0.5 + $u / 10e-12, 0.5 - ($u - $width) / 10e-12))}]
    }
    list $times $values
}

test tx-3.1 {whole arcs keep their widths} -body {
    lassign [pulse_train {100e-12 120e-12 90e-12}] times values
    lmap width [tx::arc_widths $times $values 0.6 0.0 1.2e-9] {format %.1f [expr {$width * 1e12}]}
} -result {100.0 120.0 90.0}

test tx-3.2 {arcs cut by the window are left out} -body {
    lassign [pulse_train {100e-12 120e-12 90e-12}] times values
    lmap width [tx::arc_widths $times $values 0.6 150e-12 0.95e-9] {format %.1f [expr {$width * 1e12}]}
} -result {120.0}

test tx-3.3 {a window past the record fails} -body {
    lassign [pulse_train {100e-12}] times values
    tx::arc_widths $times $values 0.6 0.0 1e-9
} -returnCodes error -match glob -result {*not inside the record*}

test tx-3.5 {bottom plate under its extracted or its schematic name} -body {
    list [tx::bottom_column [dict create time {0 1} v(xdut.xarray.xs2_bottom) {0.1 0.2}] 2] \
        [tx::bottom_column [dict create time {0 1} v(xdut.xarray.xs2.bottom) {0.3 0.4}] 2]
} -result {{0.1 0.2} {0.3 0.4}}

test tx-3.6 {a record without the bottom plate fails} -body {
    tx::bottom_column [dict create time {0 1} v(xdut.xarray.xs1_bottom) {0.1 0.2}] 2
} -returnCodes error -match glob -result {*no bottom plate of slice 2*}

cleanupTests
