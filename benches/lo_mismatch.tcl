# lo_mismatch figures
source [file join [file dirname [info script]] .. meas meas.tcl]

set carrier 2.44e9
set period [expr {1.0 / $carrier}]
set cycles 6
set folder $::env(SIGNOFF_DIR)
set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
puts "lo_mismatch: reading [file join $folder lo_mismatch.dat]"
set data [wave::read [file join $folder lo_mismatch.dat]]
set times [wave::time $data]

# Measure the last six whole carrier cycles
set t1 [lindex $times end]
set t0 [expr {$t1 - $cycles * $period}]

# Build every leaf's high arcs
set arcs [dict create]
foreach p {1 2 3 4} {
    for {set k 0} {$k < 32} {incr k} {
        set values [wave::column $data v(p${p}_$k)]
        set rises [edges::crossings $times $values $level rise]
        set falls [edges::crossings $times $values $level fall]
        dict set arcs $p,$k [edges::high_arcs $rises $falls $t0 $t1]
    }
}

# Overlap of each quarter with the next at every leaf
set overlaps {}
foreach p {1 2 3 4} {
    set next [expr {$p % 4 + 1}]
    for {set k 0} {$k < 32} {incr k} {
        foreach arc [dict get $arcs $p,$k] {
            lassign $arc start end
            if {$end >= $t1 - 1e-15} continue
            # Pair this pulse's end with the next quarter's pulse that starts nearest it
            set best {}
            foreach other [dict get $arcs $next,$k] {
                set gap [expr {$end - [lindex $other 0]}]
                if {$best eq "" || abs($gap) < abs($best)} { set best $gap }
            }
            if {$best ne "" && abs($best) < $period / 4.0} { lappend overlaps [expr {$best * 1e12}] }
        }
    }
}
# A leaf that misses pulses leaves no phase to measure, so the worst possible deviation is printed
if {[llength $overlaps] < 4 * 32 * ($cycles - 1)} {
    puts "lo_mismatch: only [llength $overlaps] of [expr {4 * 32 * $cycles}] pulse handovers found, the LO is not running"
    puts "quad_err_deg = 180"
    exit 0
}
puts [format "overlap_min_ps = %.6g" [tcl::mathfunc::min {*}$overlaps]]
puts [format "overlap_max_ps = %.6g" [tcl::mathfunc::max {*}$overlaps]]
puts [format "quad_err_deg = %.6g" [lo::quad_error $arcs $carrier $t0 $cycles]]
