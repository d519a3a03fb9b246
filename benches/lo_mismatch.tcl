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

# Collect the rising edges and the duty of every phase line
set rises [dict create]
set duties {}
foreach p {1 2 3 4} {
    for {set g 0} {$g < $groups} {incr g} {
        set values [wave::column $data v(p${p}_$g)]
        dict set rises $p,$g [edges::crossings $times $values $level rise]
        foreach arc [edges::high_arcs [dict get $rises $p,$g] [edges::crossings $times $values $level fall] $t0 $t1] {
            lassign $arc a b
            if {$a > $t0 && $b < $t1} { lappend duties [expr {100.0 * ($b - $a) / $period}] }
        }
    }
}

# Form each group's quarters from the rises of a line and of the next one, as the slices do, and refuse a
# line that misses quarters, because no phase can be built from it
set lines [dict create]
foreach p {1 2 3 4} {
    set next [expr {$p % 4 + 1}]
    for {set g 0} {$g < $groups} {incr g} {
        set arcs [lo::quarter_arcs [dict get $rises $p,$g] [dict get $rises $next,$g] $t0 $t1 $period]
        if {[llength $arcs] < $cycles} {
            puts "lo_mismatch: quarter $p of group $g formed [llength $arcs] times in $cycles cycles, the LO is not running"
            exit 1
        }
        dict set lines $p,$g $arcs
    }
}
if {![llength $duties]} {
    puts "lo_mismatch: no whole high arc on any phase line"
    exit 1
}
puts "lo_mismatch: [llength $duties] clock pulses over $cycles cycles"
puts [format "duty_min_pct = %.6g" [tcl::mathfunc::min {*}$duties]]
puts [format "duty_max_pct = %.6g" [tcl::mathfunc::max {*}$duties]]

# Build each slice's arcs from its own group's lines
puts [format "quad_err_deg = %.6g" [lo::quad_error [lo::slice_arcs $lines] $carrier $t0 $cycles]]
