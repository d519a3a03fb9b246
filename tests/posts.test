# Bench post-processing tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas meas.tcl]
source [file join $here .. meas tx.tcl]
source [file join $here cases make_tx_phases_record.tcl]

# Run a post script on a record and return its figures as a dict
proc run_post {script folder} {
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 SIGNOFF_VDDA=1.2 \
        [info nameofexecutable] [file join $::here .. benches $script] 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}
proc record {name dead {step 4e-12}} {
    set folder [makeDirectory $name]
    make_tx_phases_record [file join $folder tx_phases.dat] [file join $::here .. benches tx_phases.schedule] $dead $step
    return $folder
}

test posts-1.1 {an ideal record gives eight good phases and no phase error} -body {
    set figures [run_post tx_phases.tcl [record ideal {}]]
    list [dict get $figures phases_ok] [expr {[dict get $figures phase_err_deg] < 0.1}]
} -cleanup {
    removeDirectory ideal
} -result {8 1}

test posts-1.2 {a dead quarter is not counted} -body {
    dict get [run_post tx_phases.tcl [record dead {{0 -32}}]] phases_ok
} -cleanup {
    removeDirectory dead
} -result 7

test posts-1.2b {a dead quarter prints the worst phase error} -body {
    dict get [run_post tx_phases.tcl [record dead_phase {{0 -32}}]] phase_err_deg
} -cleanup {
    removeDirectory dead_phase
} -result 180

test posts-1.2c {a dead axis code prints no one-quarter arc but every row figure} -body {
    set figures [run_post tx_phases.tcl [record dead_arc {{0 -32}}]]
    list [dict exists $figures on_arc_ps] [dict exists $figures on_arc2_ps] [dict get $figures phases_ok]
} -cleanup {
    removeDirectory dead_arc
} -result {0 1 7}

test posts-1.3 {output power of 0.45 V into 50 ohm} -body {
    set figures [run_post tx_phases.tcl [record power {}]]
    expr {abs([dict get $figures pout_min_dbm] - 10 * log10(0.45 ** 2 / 100 / 1e-3)) < 0.02}
} -cleanup {
    removeDirectory power
} -result 1

test posts-1.4 {array efficiency and total power from the supply currents} -body {
    set figures [run_post tx_phases.tcl [record supply {}]]
    list [expr {abs([dict get $figures eff_min_pct] - 100 * 0.45 ** 2 / 100 / 6e-3) < 0.2}] \
        [expr {abs([dict get $figures ptotal_mw] - 36.0) < 1e-3}]
} -cleanup {
    removeDirectory supply
} -result {1 1}

test posts-1.6 {one-quarter and two-quarter arcs} -body {
    set figures [run_post tx_phases.tcl [record arcs {}]]
    lmap name {on_arc_ps on_arc_spread_ps on_arc2_ps on_arc2_spread_ps} {format %.1f [dict get $figures $name]}
} -cleanup {
    removeDirectory arcs
} -result {106.0 12.0 206.0 12.0}

test posts-1.7 {arc spread with the widths in the other order} -body {
    set figures [run_post tx_phases.tcl [record reverse {} -4e-12]]
    lmap name {on_arc_ps on_arc_spread_ps on_arc2_ps on_arc2_spread_ps} {format %.1f [dict get $figures $name]}
} -cleanup {
    removeDirectory reverse
} -result {94.0 12.0 194.0 12.0}

test posts-1.8 {axis against diagonal power} -body {
    set figures [run_post tx_phases.tcl [record ratio {}]]
    expr {abs([dict get $figures axis_diag_db]) < 0.01}
} -cleanup {
    removeDirectory ratio
} -result 1

test posts-2.1 {a missing record fails} -body {
    run_post tx_phases.tcl [makeDirectory empty]
} -cleanup {
    removeDirectory empty
} -returnCodes error -match glob -result {*no file*}

# Array-alone records: a carrier of known amplitude and a fixed VDDA current
proc array_record {folder name amplitude ivdda} {
    set carrier 2.44e9
    set period [expr {1.0 / $carrier}]
    set step [expr {$period / 256}]
    set channel [open [file join $folder array_$name.dat] w]
    puts $channel " time v(load) i(vvdd) i(vvdda)"
    for {set index 0} {$index * $step <= 6.2 * $period} {incr index} {
        set t [expr {$index * $step}]
        puts $channel [format " %.9e %.9e %.9e %.9e" $t [expr {$amplitude * cos(2 * acos(-1) * $carrier * $t)}] \
            -10e-3 $ivdda]
    }
    close $channel
}

# Efficiency of 0.4 V into 50 ohm from 5 mW and from 4 mW of VDDA power at 1.2 V
set lower [expr {100 * 0.4 ** 2 / 100 / 5e-3}]
set higher [expr {100 * 0.4 ** 2 / 100 / 4e-3}]

test posts-3.1 {array_alone prints the lesser efficiency, axis lower} -body {
    set folder [makeDirectory axis_low]
    array_record $folder axis 0.4 [expr {-5e-3 / 1.2}]
    array_record $folder diagonal 0.4 [expr {-4e-3 / 1.2}]
    expr {abs([dict get [run_post array_alone.tcl $folder] eff_min_pct] - $lower) < 0.05}
} -cleanup {
    removeDirectory axis_low
} -result 1

test posts-3.2 {array_alone prints the lesser efficiency, diagonal lower} -body {
    set folder [makeDirectory diagonal_low]
    array_record $folder axis 0.4 [expr {-4e-3 / 1.2}]
    array_record $folder diagonal 0.4 [expr {-5e-3 / 1.2}]
    expr {abs([dict get [run_post array_alone.tcl $folder] eff_min_pct] - $lower) < 0.05}
} -cleanup {
    removeDirectory diagonal_low
} -result 1

test posts-3.3 {array_alone fails without its diagonal record} -body {
    set folder [makeDirectory one_record]
    array_record $folder axis 0.4 [expr {-4e-3 / 1.2}]
    run_post array_alone.tcl $folder
} -cleanup {
    removeDirectory one_record
} -returnCodes error -match glob -result {*no file*}

# Back-off records follow benches/tx_backoff.schedule, every code at its own target phase
proc backoff_record {name dead} {
    set folder [makeDirectory $name]
    make_tx_phases_record [file join $folder tx_backoff.dat] [file join $::here .. benches tx_backoff.schedule] $dead
    return $folder
}

test posts-4.1 {no AM-PM when every step keeps its phase} -body {
    set figures [run_post tx_backoff.tcl [backoff_record backoff_ideal {}]]
    expr {[dict get $figures ampm_deg] < 0.1}
} -cleanup {
    removeDirectory backoff_ideal
} -result 1

test posts-4.2 {a dead back-off step prints the worst AM-PM} -body {
    dict get [run_post tx_backoff.tcl [backoff_record backoff_dead {{16 0}}]] ampm_deg
} -cleanup {
    removeDirectory backoff_dead
} -result 180

cleanupTests
