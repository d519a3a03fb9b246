#!/usr/bin/env tclsh
# Slice array with one NAND4 order

# Rewrite every slice so that quarter p takes stack position p - 1 in all slices
set path [lindex $argv 0]
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

set count 0
set out {}
foreach line $lines {
    if {[regexp {^(xs(\d+)) (.*) (OUT VDD VDDA VSS slice)$} $line -> name k nodes tail]} {
        set line "$name P1_$k P2_$k P3_$k P4_$k T1_$k T2_$k T3_$k T4_$k $tail"
        incr count
    }
    lappend out $line
}
if {$count != 32} { puts stderr "unrotate: found $count slices, 32 expected"; exit 1 }

set channel [open $path w]
puts -nonewline $channel [join $out \n]
close $channel
puts "unrotate: 32 slices of $path set to one order"
