#!/usr/bin/env tclsh
# Slice array with one combiner order

# Rewrite every slice so that quarter p takes stack position p - 1 in all slices
set path [lindex $argv 0]
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

set count 0
set out {}
foreach line $lines {
    if {[regexp {^(xs(\d+)) (.*) (OUT VDD VDDA VSS slice)$} $line -> name k nodes tail]} {
        set group [expr {$k / 4}]
        set line "$name P1_$group P2_$group P3_$group P4_$group T1_$k T2_$k T3_$k T4_$k $tail"
        incr count
    }
    lappend out $line
}
if {$count != 32} { puts stderr "unrotate: found $count slices, 32 expected"; exit 1 }

set channel [open $path w]
puts -nonewline $channel [join $out \n]
close $channel
puts "unrotate: 32 slices of $path set to one order"
