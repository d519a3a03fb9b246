#!/usr/bin/env tclsh
# Synthetic LO records

# Level of a trapezoid train at time t: high over each arc, with linear edges of the given length centred
# on each arc end. The arcs are in time order and never closer than two edges.
proc lo_level {arcs t edge vdd} {
    set index [lsearch -sorted -real -index 0 -bisect $arcs [expr {$t + $edge / 2}]]
    if {$index < 0} {
        return 0.0
    }
    lassign [lindex $arcs $index] a b
    set rise [expr {min(max(($t - $a) / $edge + 0.5, 0.0), 1.0)}]
    set fall [expr {min(max(($b - $t) / $edge + 0.5, 0.0), 1.0)}]
    return [expr {min($rise, $fall) * $vdd}]
}

set lo_schedule [file join [file dirname [file normalize [info script]]] .. .. benches lo_mismatch.schedule]

# Write a lo_mismatch record of the quarter-gate inputs a and b of all 32 slices, with the code windows of
# benches/lo_mismatch.schedule: a carries LI and b LQ in the first, a LIB and b LQB in the second. Every select
# rises at its nominal carrier phase (LI at -45 deg, LQ at 45, LIB at 135, LQB at 225) and has 50% duty.
# SELECTS changes them as {KIND SLICE DELAY_PS DUTY_PCT}, KIND being li, lq, lib or lqb and SLICE a slice or *;
# the delay moves both edges and the duty moves the fall. A select {KIND SLICE} in DEAD stays low. The record
# ends at STOP, or else at the end of the last window.
proc make_lo_mismatch_record {path {selects {}} {dead {}} {stop {}}} {
    set carrier 2.44e9
    set period [expr {1.0 / $carrier}]
    set step 20e-12
    set edge 40e-12
    set vdd 1.2
    set rises {li -45.0 lq 45.0 lib 135.0 lqb 225.0}

    # Read the windows
    set channel [open $::lo_schedule]
    set windows {}
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 4 && [string index $line 0] ne "#"} {
            lappend windows $line
        }
    }
    close $channel
    if {[lmap row $windows {lrange $row 0 1}] ne {{0 -32} {0 32}}} {
        error "make_lo_mismatch_record: the schedule no longer holds the codes (0, -32) and (0, 32)"
    }
    lassign $windows first second
    set change [expr {([lindex $first 2] + [lindex $first 3] * $period + [lindex $second 2]) / 2}]
    set end [expr {[lindex $second 2] + [lindex $second 3] * $period}]
    if {$stop eq ""} {
        set stop $end
    }
    set count [expr {int(ceil($end / $period)) + 1}]

    # Build the arcs of each column, the first window's select before the code change and the second's after
    set columns {}
    set header " time"
    for {set k 0} {$k < 32} {incr k} {
        foreach port {a b} kinds {{li lib} {lq lqb}} {
            append header " v(xs$k.$port)"
            set arcs {}
            foreach kind $kinds from [list 0.0 $change] to [list $change [expr {$end + $period}]] {
                if {[list $kind $k] in $dead} {
                    continue
                }
                set delay 0.0
                set duty 50.0
                foreach item $selects {
                    lassign $item name slice ps pct
                    if {$name eq $kind && ($slice eq "*" || $slice == $k)} {
                        set delay [expr {$ps * 1e-12}]
                        set duty $pct
                    }
                }
                for {set c -1} {$c < $count} {incr c} {
                    set a [expr {($c + [dict get $rises $kind] / 360.0) * $period + $delay}]
                    set b [expr {$a + $duty / 100.0 * $period}]
                    set a [expr {max($a, $from)}]
                    set b [expr {min($b, $to)}]
                    if {$b - $a > 2 * $edge} {
                        lappend arcs [list $a $b]
                    }
                }
            }

            # Join arcs that meet at the code change
            set joined {}
            foreach arc [lsort -real -index 0 $arcs] {
                if {[llength $joined] && [lindex $arc 0] - [lindex $joined end 1] < 2 * $edge} {
                    lset joined end 1 [lindex $arc 1]
                } else {
                    lappend joined $arc
                }
            }
            lappend columns $joined
        }
    }

    # Sample every column, ending exactly at the stop time
    set times {}
    for {set index 1} {$index * $step < $stop - 1e-15} {incr index} {
        lappend times [expr {$index * $step}]
    }
    lappend times $stop
    set samples [dict create]
    foreach arcs [lsort -unique $columns] {
        dict set samples $arcs [lmap t $times {format %.6e [lo_level $arcs $t $edge $vdd]}]
    }
    set columns [lmap arcs $columns {dict get $samples $arcs}]

    set channel [open $path w]
    puts $channel $header
    set index 0
    foreach t $times {
        puts $channel [format " %.12e " $t][join [lmap column $columns {lindex $column $index}]]
        incr index
    }
    close $channel
}

# Write a lo_startup record. The quarter-1 arc of slice 0, which holds its drive net low, locks LOCKS ns after
# each event (supply at 0, enable at 45 ns, clock at 100 ns); an empty entry keeps it free-running at 2.3 GHz in
# that window. The clock runs at 4.88 GHz throughout, and the record ends at 210 ns unless STOP says otherwise.
proc make_lo_startup_record {path locks {stop 210e-9}} {
    set carrier 2.44e9
    set period [expr {1.0 / $carrier}]
    set clock_period [expr {$period / 2}]
    set edge 20e-12

    # Arc starts: free running until lock, then 60 ps after a clock rise every carrier period
    set rises {}
    foreach event {0.0 45e-9 100e-9} end {45e-9 100e-9 210e-9} lock $locks {
        set t [expr {$event + 1e-9}]
        set locked [expr {$lock eq "" ? $end : $event + $lock * 1e-9}]
        while {$t < $locked} {
            lappend rises $t
            set t [expr {$t + 1.0 / 2.3e9}]
        }
        set t [expr {ceil($t / $clock_period) * $clock_period + 60e-12}]
        while {$t < $end - $period} {
            lappend rises $t
            set t [expr {$t + $period}]
        }
    }

    # Sample both signals at every corner of either, so that a straight line joins each pair of samples
    set times {}
    foreach t $rises {
        foreach offset [list [expr {-$edge / 2}] [expr {$edge / 2}] [expr {100e-12 - $edge / 2}] [expr {100e-12 + $edge / 2}]] {
            lappend times [expr {$t + $offset}]
        }
    }
    for {set t 0.0} {$t < $stop} {set t [expr {$t + $clock_period / 2}]} {
        lappend times [expr {$t - $edge / 2}] [expr {$t + $edge / 2}]
    }
    set times [lsort -real -unique $times]

    set channel [open $path w]
    puts $channel " time v(xs0.drive) v(ckp) v(ckn)"
    set previous -1.0
    foreach t $times {
        if {$t <= $previous + 1e-16 || $t <= 0 || $t > $stop} continue
        set drive [expr {1.2 * (1.0 - [lo_pulse $rises $t $edge 100e-12])}]
        set ck [expr {0.15 * [lo_square $t $clock_period $edge]}]
        puts $channel [format " %.12e %.9e %.9e %.9e" $t $drive $ck [expr {-$ck}]]
        set previous $t
    }
    close $channel
}

# Level from 0 to 1 of the pulse that rises nearest before t
proc lo_pulse {rises t edge width} {
    set index [lsearch -sorted -real -bisect $rises [expr {$t + $edge / 2}]]
    if {$index < 0} {
        return 0.0
    }
    set r [lindex $rises $index]
    set rise [expr {min(max(($t - $r) / $edge + 0.5, 0.0), 1.0)}]
    set fall [expr {min(max(($r + $width - $t) / $edge + 0.5, 0.0), 1.0)}]
    return [expr {min($rise, $fall)}]
}

# Square wave from -1 to 1 that rises through zero at every multiple of its period
proc lo_square {t period edge} {
    set phase [expr {$t - $period * floor(($t + $edge / 2) / $period)}]
    if {$phase < $edge / 2} {
        return [expr {2.0 * $phase / $edge}]
    } elseif {$phase < $period / 2 - $edge / 2} {
        return 1.0
    } elseif {$phase < $period / 2 + $edge / 2} {
        return [expr {-2.0 * ($phase - $period / 2) / $edge}]
    } elseif {$phase < $period - $edge / 2} {
        return -1.0
    }
    return [expr {2.0 * ($phase - $period) / $edge}]
}
