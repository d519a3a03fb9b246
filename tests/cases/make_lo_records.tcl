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

# Write a lo_mismatch record of the 32 phase lines over 5 ns. Phase p of group g runs from its start clock
# to its stop clock plus the overlap. DELAYS holds extra clock delays in ps as {CLOCK GROUP ps}, CLOCK being
# li, lq, lib or lqb and GROUP a group or *. OVERLAPS holds other overlaps as {PHASE GROUP ps}. A line named
# in DEAD stays low.
proc make_lo_mismatch_record {path {delays {}} {overlaps {}} {dead {}}} {
    set carrier 2.44e9
    set period [expr {1.0 / $carrier}]
    set step 2e-12
    set edge 20e-12
    set vdd 1.2
    set starts {li -0.125 lq 0.125 lib 0.375 lqb 0.625}
    set phases {1 {li lq} 2 {lq lib} 3 {lib lqb} 4 {lqb li}}

    # Build every line's arcs
    set lines {}
    foreach p {1 2 3 4} {
        for {set g 0} {$g < 8} {incr g} {
            lassign [dict get $phases $p] start stop
            set overlap 10.0
            foreach item $overlaps {
                lassign $item phase group ps
                if {$phase == $p && ($group eq "*" || $group == $g)} { set overlap $ps }
            }
            set clock_delay [dict create li 0.0 lq 0.0 lib 0.0 lqb 0.0]
            foreach item $delays {
                lassign $item clock group ps
                if {$group eq "*" || $group == $g} { dict set clock_delay $clock [expr {$ps * 1e-12}] }
            }
            set arcs {}
            if {"$p,$g" ni $dead} {
                for {set c 0} {$c < 14} {incr c} {
                    set a [expr {($c + [dict get $starts $start]) * $period + [dict get $clock_delay $start]}]
                    set b [expr {($c + [dict get $starts $stop]) * $period + [dict get $clock_delay $stop]}]
                    if {$b < $a} { set b [expr {$b + $period}] }
                    lappend arcs [list $a [expr {$b + $overlap * 1e-12}]]
                }
            }
            lappend lines $arcs
        }
    }

    set channel [open $path w]
    set header " time"
    foreach p {1 2 3 4} { for {set g 0} {$g < 8} {incr g} { append header " v(p${p}_$g)" } }
    puts $channel $header
    for {set index 1} {$index * $step <= 5e-9 + 1e-15} {incr index} {
        set t [expr {$index * $step}]
        set row [format " %.12e" $t]
        foreach arcs $lines { append row [format " %.9e" [lo_level $arcs $t $edge $vdd]] }
        puts $channel $row
    }
    close $channel
}

# Write a lo_startup record. Phi1 of group 0 locks LOCKS ns after each event (supply at 0, enable at 45 ns,
# clock at 100 ns); an empty entry keeps it free-running at 2.3 GHz in that window. The clock runs at
# 4.88 GHz throughout, and the record ends at 210 ns unless STOP says otherwise.
proc make_lo_startup_record {path locks {stop 210e-9}} {
    set carrier 2.44e9
    set period [expr {1.0 / $carrier}]
    set clock_period [expr {$period / 2}]
    set edge 20e-12

    # Phi1 rises: free running until lock, then 60 ps after a clock rise every carrier period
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
    puts $channel " time v(p1_0) v(ckp) v(ckn)"
    set previous -1.0
    foreach t $times {
        if {$t <= $previous + 1e-16 || $t <= 0 || $t > $stop} continue
        set phi [expr {1.2 * [lo_pulse $rises $t $edge 100e-12]}]
        set ck [expr {0.15 * [lo_square $t $clock_period $edge]}]
        puts $channel [format " %.12e %.9e %.9e %.9e" $t $phi $ck [expr {-$ck}]]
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
