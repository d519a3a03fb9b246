# lo_mismatch figures
source [file join [file dirname [info script]] .. meas meas.tcl]

set carrier 2.44e9
set period [expr {1.0 / $carrier}]
set cycles 3
set groups 8
set folder $::env(SIGNOFF_DIR)
set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
puts "lo_mismatch: reading [file join $folder lo_mismatch.dat]"
set data [wave::read [file join $folder lo_mismatch.dat]]
set times [wave::time $data]

# Measure the last whole carrier cycles
set t1 [lindex $times end]
set t0 [expr {$t1 - $cycles * $period}]

# Build the high arcs of every phase line
set lines [dict create]
foreach p {1 2 3 4} {
    for {set g 0} {$g < $groups} {incr g} {
        set values [wave::column $data v(p${p}_$g)]
        set rises [edges::crossings $times $values $level rise]
        set falls [edges::crossings $times $values $level fall]
        dict set lines $p,$g [edges::high_arcs $rises $falls $t0 $t1]
    }
}

# Collect the handover overlaps at every mixer input, and refuse a line that misses pulses, because no
# phase can be built from it
set overlaps {}
foreach p {1 2 3 4} {
    set next [expr {$p % 4 + 1}]
    for {set g 0} {$g < $groups} {incr g} {
        set found [lo::handovers [dict get $lines $p,$g] [dict get $lines $next,$g] $t0 $t1 $period]
        if {[llength $found] < $cycles - 1} {
            puts "lo_mismatch: line p${p}_$g hands over [llength $found] times in $cycles cycles, the LO is not running"
            exit 1
        }
        lappend overlaps {*}$found
    }
}
puts "lo_mismatch: [llength $overlaps] handovers over $cycles cycles"
puts [format "overlap_min_ps = %.6g" [expr {1e12 * [tcl::mathfunc::min {*}$overlaps]}]]
puts [format "overlap_max_ps = %.6g" [expr {1e12 * [tcl::mathfunc::max {*}$overlaps]}]]

# Build each slice's arcs from its own group's lines
puts [format "quad_err_deg = %.6g" [lo::quad_error [lo::slice_arcs $lines] $carrier $t0 $cycles]]
