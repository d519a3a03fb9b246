#!/usr/bin/env tclsh
# Slice check figures

set usage "usage: tclsh benches/dev/slice_check.tcl CORNER ?NAME=VALUE ...?"
if {[llength $argv] < 1} { puts stderr $usage; exit 2 }
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas meas.tcl]
set corner [lindex $argv 0]
set overrides [lrange $argv 1 end]

# Run the deck in the runner's folder
set status [catch {exec tclsh [file join $root benches dev run.tcl] $corner \
    [file join $root benches dev slice_check.sp] {*}$overrides} message]
puts $message
if {$status} { puts stderr "slice_check: the run failed"; exit 1 }
set folder [file join /tmp gq_dev slice_check-$corner]
set data [wave::read [file join $folder slice_check.dat]]
set times [wave::time $data]

# Take the supplies from the corner header
set channel [open [file join $folder corner.inc]]
regexp {vdd=(\S+) vdda=(\S+)} [read $channel] -> vdd vdda
close $channel

# Measure the last four carrier cycles
set carrier 2.44e9
set period [expr {1.0 / $carrier}]
set t1 [lindex $times end]
set t0 [expr {$t1 - 4 * $period}]
proc arcs {name level} {
    global data times t0 t1
    set values [wave::column $data v($name)]
    edges::high_arcs [edges::crossings $times $values $level rise] [edges::crossings $times $values $level fall] $t0 $t1
}
proc whole {arcs} {
    global t0 t1
    lmap arc $arcs {expr {[lindex $arc 0] > $t0 && [lindex $arc 1] < $t1 ? $arc : [continue]}}
}
proc mean {values} { expr {[tcl::mathop::+ {*}$values] / double([llength $values])} }
proc figure {name value} { puts [format "%s = %.6g" $name $value] }

# Select duty at the quarter-gate inputs of slice 0
foreach select {a b} {
    set high 0.0
    foreach arc [arcs xs0.$select [expr {$vdd / 2}]] { set high [expr {$high + [lindex $arc 1] - [lindex $arc 0]}] }
    figure duty_${select}_pct [expr {100 * $high / ($t1 - $t0)}]
}

# Bottom-plate arcs of the four classes
set plates {}
foreach k {0 1 2 3} {
    set list [whole [arcs xs$k.bottom [expr {$vdda / 2}]]]
    if {![llength $list]} { puts stderr "slice_check: slice $k has no whole on-arc"; exit 1 }
    dict set plates $k $list
    figure arc${k}_ps [expr {1e12 * [mean [lmap arc $list {expr {[lindex $arc 1] - [lindex $arc 0]}}]]}]
}

# Pair the edges that two classes share: slices 0 and 1 close on the same LQB fall, 0 and 2 open on the same LI rise
# Arcs of the other class with no edge within a quarter period are left unpaired
proc shared_edge {first second index} {
    global period
    set differences {}
    foreach arc $first {
        foreach other $second {
            set difference [expr {[lindex $arc $index] - [lindex $other $index]}]
            if {abs($difference) < $period / 4} { lappend differences $difference }
        }
    }
    if {![llength $differences]} { puts stderr "slice_check: no shared edges to pair"; exit 1 }
    return [mean $differences]
}
figure close_diff_ps [expr {1e12 * [shared_edge [dict get $plates 0] [dict get $plates 1] 1]}]
figure open_diff_ps [expr {1e12 * [shared_edge [dict get $plates 0] [dict get $plates 2] 0]}]

# Phase of each class against its ideal place, common offset removed
set targets {0.0 45.0 -45.0 -90.0}
set phases {}
foreach k {0 1 2 3} {
    lassign [edges::fundamental [dict get $plates $k] $carrier $t0 4] re im
    lappend phases [expr {atan2($im, $re) * 180 / acos(-1)}]
}
figure split_deg [expr {abs([phase::worst [phase::deviations $targets $phases]])}]

# Settling of the quarter gate and the plate of slice 0
set start [lsearch -real -sorted -increasing -bisect $times $t0]
figure drive_min_mv [expr {1e3 * [tcl::mathfunc::min {*}[lrange [wave::column $data v(xs0.drive)] $start end]]}]
figure plate_peak_v [tcl::mathfunc::max {*}[lrange [wave::column $data v(xs0.bottom)] $start end]]

# Supply power of a one-quarter and a two-quarter slice
foreach {name source volts} [list vdd_quarter_uw vdd0 $vdd vdd_two_quarters_uw vdd1 $vdd vdda_quarter_uw vdda0 $vdda] {
    figure $name [expr {-1e6 * $volts * [dft::mean $times [wave::column $data i($source)] $t0 $t1]}]
}
