#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set totals [dict create passed 0 failed 0 skipped 0]

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]

    # Run each file in its own tclsh
    catch {exec [info nameofexecutable] $file 2>@1} output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total passed skipped failed]} {
        puts "$name: did not load"
        puts $output
        dict incr totals failed
        continue
    }

    # Report the file and show the failures
    puts [format "%-14s %3d passed, %d failed%s" $name $passed $failed \
        [expr {$skipped ? ", $skipped skipped" : ""}]]
    if {$failed} {
        puts $output
    }
    dict incr totals passed $passed
    dict incr totals failed $failed
    dict incr totals skipped $skipped
}

set skipped [dict get $totals skipped]
puts "tests: [dict get $totals passed] passed, [dict get $totals failed] failed[expr {$skipped ? ", $skipped skipped" : ""}]"
exit [expr {[dict get $totals failed] > 0}]
