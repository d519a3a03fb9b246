#!/usr/bin/env tclsh
# Synthetic tx_phases record

# Write a record that follows benches/tx_phases.schedule: each code gives a carrier of known amplitude at its
# own target phase, and VDDA and VDD draw fixed currents. The bottom plates of slices 0 to 3 are high once a
# cycle, at an axis code for 100 ps plus ARC_STEP for each quarter after the first, at a diagonal code for
# 200 ps plus ARC_STEP for each code after 45 deg, with linear 10 ps edges. A dead code also leaves the bottom
# plates low. Quarters named in DEAD give no carrier.
proc make_tx_phases_record {path schedule {dead {}} {arc_step 4e-12}} {
    set carrier 2.44e9
    set pi [expr {acos(-1)}]
    set period [expr {1.0 / $carrier}]
    set step [expr {$period / 256}]
    set rows [tx::schedule $schedule]
    set stop [expr {[lindex $rows end 2] + 5 * $period}]

    set channel [open $path w]
    puts $channel " time v(load) i(vvdd) i(vvdda) v(xdut.xarray.xs0_bottom) v(xdut.xarray.xs1_bottom)\
        v(xdut.xarray.xs2_bottom) v(xdut.xarray.xs3_bottom)"
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set t [expr {$index * $step}]
        set amplitude 0.0
        set phase 0.0
        set quarter 0
        set diagonal 0
        set flat 0
        foreach row $rows {
            lassign $row i q start
            if {$t >= $start - 2 * $period} {
                set amplitude [expr {[lsearch -exact $dead "$i $q"] >= 0 ? 0.0 : 0.45}]
                set phase [expr {atan2($q, $i)}]
                set active [lsearch -all -not -exact [rf::quarter_codes [expr {int($i)}] [expr {int($q)}]] 0]
                set quarter [expr {[llength $active] == 1 ? [lindex $active 0] + 1 : 0}]
                set diagonal [expr {[llength $active] == 2 ? int(round(atan2($q, $i) / $pi * 4 + 8)) % 8 / 2 : 0}]
                set flat [expr {$amplitude == 0.0}]
            }
        }
        set load [expr {$amplitude * cos(2 * $pi * $carrier * $t + $phase)}]
        set row [format " %.9e %.9e %.9e %.9e" $t $load -25e-3 -5e-3]
        foreach k {0 1 2 3} {
            if {$quarter} {
                set width [expr {100e-12 + $arc_step * ($quarter - 1)}]
            } else {
                set width [expr {200e-12 + $arc_step * $diagonal}]
            }
            # Linear 10 ps edges, so the half-level crossings interpolate exactly
            set u [expr {fmod($t + 0.3 * $period, $period) - 40e-12}]
            set level [expr {max(0.0, min(1.0, 0.5 + $u / 10e-12, 0.5 - ($u - $width) / 10e-12))}]
            append row [format " %.9e" [expr {$flat ? 0.0 : 1.2 * $level}]]
        }
        puts $channel $row
    }
    close $channel
}
