# LO quadrature tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]
source [file join $here cases make_lo_records.tcl]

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


# Map slices to their group's lines
test lo-4.1 {slices take the lines of their own group of four} -body {
    set lines [dict create]
    foreach p {1 2 3 4} {
        for {set g 0} {$g < 8} {incr g} {
            dict set lines $p,$g [list [list $p $g]]
        }
    }
    set slices [lo::slice_arcs $lines]
    list [dict get $slices 1,0] [dict get $slices 2,5] [dict get $slices 3,27] [dict get $slices 4,31]
} -result {{{1 0}} {{2 1}} {{3 6}} {{4 7}}}

test lo-4.2 {missing group line} -body {
    set lines [dict create]
    foreach p {1 2 3 4} {
        for {set g 0} {$g < 8} {incr g} {
            dict set lines $p,$g {}
        }
    }
    dict unset lines 2,6
    lo::slice_arcs $lines
} -returnCodes error -match glob -result {*no arcs for group line 2,6}

# Pair pulse ends with the next quarter's starts
test lo-5.1 {overlap and gap keep their sign} -body {
    set ends {{0 100e-12} {410e-12 510e-12}}
    set next {{90e-12 190e-12} {513e-12 613e-12}}
    lmap x [lo::handovers $ends $next 0 1e-9 $period] {format %.1f [expr {$x * 1e12}]}
} -result {10.0 -3.0}

test lo-5.2 {a pulse cut by the window end and a far next pulse give no handover} -body {
    set ends {{0 100e-12} {410e-12 600e-12}}
    set next {{300e-12 400e-12}}
    lo::handovers $ends $next 0 600e-12 $period
} -result {}

test lo-5.3 {a next pulse cut by the window start gives no handover} -body {
    set ends {{400e-12 500e-12}}
    set next {{400e-12 600e-12}}
    lo::handovers $ends $next 400e-12 1e-9 $period
} -result {}

# Run a bench post on a record in its own folder and return its output
proc run_post {script folder} {
    exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 [info nameofexecutable] \
        [file join $::here .. benches $script] 2>@1
}
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}
proc mismatch_post {name args} {
    set folder [makeDirectory $name]
    make_lo_mismatch_record [file join $folder lo_mismatch.dat] {*}$args
    set output [run_post lo_mismatch.tcl $folder]
    removeDirectory $name
    return $output
}

test lo-6.1 {ideal phase lines give their overlap and no quadrature error} -body {
    set output [mismatch_post ideal]
    list [figure $output overlap_min_ps] [figure $output overlap_max_ps] \
        [expr {[figure $output quad_err_deg] < 1e-6}]
} -result {10 10 1}

test lo-6.2 {Q-side clocks 4 ps late in every group give half their delay} -body {
    set error [figure [mismatch_post late {{lq * 4} {lqb * 4}}] quad_err_deg]
    list [near $error [expr {2e-12 * 360 * $f}] 0.02] $error
} -match glob -result {1 *}

test lo-6.3 {the narrowest and widest handovers are found in either order} -body {
    set first [mismatch_post order1 {} {{3 2 6} {1 6 17}}]
    set second [mismatch_post order2 {} {{3 2 17} {1 6 6}}]
    list [figure $first overlap_min_ps] [figure $first overlap_max_ps] \
        [figure $second overlap_min_ps] [figure $second overlap_max_ps]
} -result {6 17 6 17}

test lo-6.4 {a handover cut by the window start is not counted} -body {
    set output [mismatch_post shifted {{li * 25.7} {lq * 25.7} {lib * 25.7} {lqb * 25.7}}]
    list [figure $output overlap_min_ps] [figure $output overlap_max_ps]
} -result {10 10}

test lo-6.5 {a dead phase line fails} -body {
    mismatch_post dead {} {} {2,4}
} -returnCodes error -match glob -result {*the LO is not running*}

test lo-6.6 {a missing record fails} -body {
    run_post lo_mismatch.tcl [makeDirectory empty]
} -cleanup {
    removeDirectory empty
} -returnCodes error -match glob -result {*no file*}

# Start-up records
proc startup_post {name locks {stop 210e-9}} {
    set folder [makeDirectory $name]
    make_lo_startup_record [file join $folder lo_startup.dat] $locks $stop
    set output [run_post lo_startup.tcl $folder]
    removeDirectory $name
    return $output
}

test lo-7.1 {the slowest event sets the start time, in any order} -body {
    lmap locks {{12 8 3} {3 12 8} {8 3 12}} {
        set start [figure [startup_post order $locks] start_ns]
        expr {$start >= 12.0 && $start < 12.7}
    }
} -result {1 1 1}

test lo-7.2 {each event is timed from its own start} -body {
    set output [startup_post events {12 8 3}]
    list [expr {abs([figure $output start_ns_enable] - 8.3) < 0.4}] \
        [expr {abs([figure $output start_ns_clock] - 3.3) < 0.4}]
} -result {1 1}

test lo-7.3 {no lock after the clock returns prints a bound above 100 ns} -body {
    format %.2f [figure [startup_post never {12 8 {}}] start_ns]
} -result 103.44

test lo-7.4 {no lock in a short window gives no figure} -body {
    startup_post short {{} 8 3}
} -returnCodes error -match glob -result {*too short to bound*}

test lo-7.5 {a record cut before the last window fails} -body {
    startup_post cut {12 8 3} 150e-9
} -returnCodes error -match glob -result {*before the last window*}

cleanupTests
