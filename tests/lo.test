# LO quadrature tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]
source [file join $here cases make_lo_records.tcl]

set f 2.44e9
set period [expr {1 / $f}]
set cycles 4
set span [expr {$cycles * $period}]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Build select intervals from carrier degrees
proc clock_arcs {rise fall} {
    global period cycles span
    set rises {}
    set falls {}
    for {set c -1} {$c <= $cycles} {incr c} {
        foreach degrees [list $rise $fall] name {rises falls} {
            set t [expr {($c + $degrees / 360.0) * $period}]
            if {$t >= 0 && $t < $span} {
                lappend $name $t
            }
        }
    }
    return [edges::high_arcs $rises $falls 0 $span]
}

# Build every slice's selects, the Q selects late by dq degrees and the falls of the I and Q selects late by
# istretch and qstretch degrees
proc select_highs {{dq 0.0} {istretch 0.0} {qstretch 0.0}} {
    set edges [dict create \
        li [list -45 [expr {135 + $istretch}]] \
        lib [list 135 [expr {315 + $istretch}]] \
        lq [list [expr {45 + $dq}] [expr {225 + $dq + $qstretch}]] \
        lqb [list [expr {225 + $dq}] [expr {405 + $dq + $qstretch}]]]
    set highs [dict create]
    dict for {kind pair} $edges {
        set arcs [clock_arcs {*}$pair]
        for {set k 0} {$k < 32} {incr k} {
            dict set highs $kind,$k $arcs
        }
    }
    return $highs
}

# Decode the quarters of a slice into its selects
test lo-1.1 {each set of quarters gets the selects of its table row} -body {
    lmap quarters {{} 1 2 3 4 {1 2} {4 1} {3 2} {3 4}} {lo::selects $quarters}
} -result {{low low} {li lqb} {li lq} {lib lq} {lib lqb} {li high} {high lqb} {high lq} {lib high}}

test lo-1.2 {quarters that sign and magnitude cannot give are refused} -body {
    lo::selects {1 3}
} -returnCodes error -match glob -result {*do not come from a sign and magnitude code}

test lo-1.3 {slice k is on in quarter p when k < np} -body {
    list [lo::quarters {22 -22} 21] [lo::quarters {22 -22} 22] [lo::quarters {-32 0} 31] [lo::quarters {0 0} 0]
} -result {{1 2} {} 3 {}}

# Phases of the full codes
test lo-2.1 {ideal selects put every full code on its phase} -body {
    set highs [select_highs]
    set result {}
    for {set k 0} {$k < 8} {incr k} {
        set degrees [lo::code_phase $highs [rf::full_code $k] $f 0 $cycles]
        lappend result [near [phase::wrap [expr {$degrees - 45 * $k}]] 0.0 1e-6]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test lo-2.2 {quarter 2 alone is the negative Q code} -body {
    near [lo::code_phase [select_highs] {0 -32} $f 0 $cycles] -90.0 1e-6
} -result 1

test lo-2.3 {ideal selects have no quadrature error} -body {
    near [lo::quad_error [select_highs] $f 0 $cycles] 0.0 1e-6
} -result 1

test lo-2.4 {late Q selects give half their delay} -body {
    set error [lo::quad_error [select_highs 4.0] $f 0 $cycles]
    list [near $error 2.0 1e-6] $error
} -match glob -result {1 *}

test lo-2.5 {a duty common to all four selects gives no error} -body {
    near [lo::quad_error [select_highs 0.0 10.8 10.8] $f 0 $cycles] 0.0 1e-6
} -result 1

test lo-2.6 {I selects at 47% and Q selects at 53% give 5.4 deg} -body {
    set error [lo::quad_error [select_highs 0.0 -10.8 10.8] $f 0 $cycles]
    list [near $error 5.4 1e-6] $error
} -match glob -result {1 *}

test lo-2.7 {a select not measured is refused} -body {
    set highs [select_highs]
    dict unset highs lqb,31
    lo::code_phase $highs {0 32} $f 0 $cycles
} -returnCodes error -match glob -result {*no lqb select measured in slice 31}

# Select edges and duty
test lo-3.1 {arcs inside the window, and a start cut by the window} -body {
    set times {0 10 20 30 40 50 60 70 80 90 100}
    set values {1 1 0 0 1 1 0 0 1 1 0}
    lo::select_arcs $times $values 0.5 5 95 2 test
} -result {{5 15.0} {35.0 55.0} {75.0 95}}

test lo-3.2 {a select that never toggles fails} -body {
    lo::select_arcs {0 10 20 30} {0 0 0 0} 0.5 0 30 3 v(xs4.a)
} -returnCodes error -match glob -result {*v(xs4.a) never toggles*the LO is not running}

test lo-3.3 {a select that misses edges fails} -body {
    set times {0 10 20 30 40 50 60 70 80 90 100}
    set values {1 1 0 0 0 0 0 0 0 0 0}
    lo::select_arcs $times $values 0.5 0 100 4 v(xs4.b)
} -returnCodes error -match glob -result {*v(xs4.b) rises 0 and falls 1 times in 4 cycles*}

test lo-3.4 {edge drift from cycle to cycle, window ends left out} -body {
    lo::drift {{0 12} {38 50} {77 100}} 0 100 40
} -result 2

test lo-3.5 {duty over the window} -body {
    format %.3f [lo::duty_pct {{0 15} {35 55} {75 100}} 0 100]
} -result 60.000

test lo-3.6 {duty range and kind difference, unequal values in both orders} -body {
    set result {}
    foreach pair {{30 20} {20 30}} {
        set highs [dict create]
        foreach kind {li lib lq lqb} {
            for {set k 0} {$k < 32} {incr k} {
                dict set highs $kind,$k {{0 50}}
            }
        }
        dict set highs lq,3 [list [list 0 [lindex $pair 0]]]
        dict set highs lib,17 [list [list 0 [lindex $pair 1]]]
        dict set highs li,31 {{0 70}}
        lappend result [lmap x [lo::duty_figures $highs 0 100] {format %.4f $x}]
    }
    set result
} -result {{20.0000 70.0000 1.5625} {20.0000 70.0000 1.5625}}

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
proc figures {output} {
    lmap name {quad_err_deg duty_min_pct duty_max_pct duty_diff_pct} {format %.4f [figure $output $name]}
}

test lo-4.1 {ideal selects give no error, 50% duty and no drift} -body {
    set output [mismatch_post ideal]
    list {*}[figures $output] [regexp {move by up to 0.00 ps} $output]
} -result {0.0000 50.0000 50.0000 0.0000 1}

test lo-4.2 {Q selects 4 ps late give half their delay across the folded windows} -body {
    set error [figure [mismatch_post late {{lq * 4 50} {lqb * 4 50}}] quad_err_deg]
    list [near $error [expr {2e-12 * 360 * $f}] 0.01] $error
} -match glob -result {1 *}

test lo-4.3 {a duty of 53% in all four selects gives no error} -body {
    figures [mismatch_post common {{li * 0 53} {lib * 0 53} {lq * 0 53} {lqb * 0 53}}]
} -result {0.0000 53.0000 53.0000 0.0000}

test lo-4.4 {I selects at 47% and Q selects at 53% give 5.4 deg} -body {
    set output [mismatch_post split {{li * 0 47} {lib * 0 47} {lq * 0 53} {lqb * 0 53}}]
    list [near [figure $output quad_err_deg] 5.4 0.01] {*}[lrange [figures $output] 1 end]
} -result {1 47.0000 53.0000 6.0000}

test lo-4.5 {the narrowest and widest selects are found in either order} -body {
    set first [mismatch_post order1 {{lq 3 0 49} {lib 20 0 51.5}}]
    set second [mismatch_post order2 {{lq 3 0 51.5} {lib 20 0 49}}]
    list {*}[lrange [figures $first] 1 end] {*}[lrange [figures $second] 1 end]
} -result {49.0000 51.5000 0.0781 49.0000 51.5000 0.0781}

test lo-4.6 {the duty difference is that of the two furthest kinds, in either order} -body {
    set first [mismatch_post kinds1 {{li * 0 50.4} {lq * 0 50.2} {lqb * 0 49.6}}]
    set second [mismatch_post kinds2 {{li * 0 49.6} {lq * 0 50.2} {lqb * 0 50.4}}]
    list [lindex [figures $first] end] [lindex [figures $second] end]
} -result {0.8000 0.8000}

test lo-4.7 {a dead select fails} -body {
    mismatch_post dead {} {{lqb 9}}
} -returnCodes error -match glob -result {*v(xs9.b) never toggles*the LO is not running*}

test lo-4.8 {a missing record fails} -body {
    run_post lo_mismatch.tcl [makeDirectory missing]
} -cleanup {
    removeDirectory missing
} -returnCodes error -match glob -result {*no file*}

test lo-4.9 {an empty record fails} -body {
    set folder [makeDirectory empty]
    close [open [file join $folder lo_mismatch.dat] w]
    run_post lo_mismatch.tcl $folder
} -cleanup {
    removeDirectory empty
} -returnCodes error -match glob -result {*is empty*}

test lo-4.10 {a record cut inside a line fails} -body {
    set folder [makeDirectory cut]
    set path [file join $folder lo_mismatch.dat]
    make_lo_mismatch_record $path
    set size [file size $path]
    set channel [open $path r+]
    chan truncate $channel [expr {$size - 40}]
    close $channel
    run_post lo_mismatch.tcl $folder
} -cleanup {
    removeDirectory cut
} -returnCodes error -match glob -result {*truncated*}

test lo-4.11 {a record that stops inside the second window fails} -body {
    set channel [open $::lo_schedule]
    set start [lindex [split [string trim [read $channel]] \n] end 2]
    close $channel
    mismatch_post short {} {} [expr {$start + $period}]
} -returnCodes error -match glob -result {*inside the window of code (0, 32)*}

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
