# lo_mismatch figures
source [file join [file dirname [info script]] .. meas meas.tcl]
source [file join [file dirname [info script]] .. meas tx.tcl]

set carrier 2.44e9
set period [expr {1.0 / $carrier}]
set folder $::env(SIGNOFF_DIR)
set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
set schedule [tx::schedule [file join [file dirname [info script]] lo_mismatch.schedule]]
puts "lo_mismatch: reading [file join $folder lo_mismatch.dat]"
set data [wave::read [file join $folder lo_mismatch.dat]]
set times [wave::time $data]

# Check that every window folds onto the first and lies inside the record
lassign [lindex $schedule 0] - - first cycles
set span [expr {$cycles * $period}]
foreach row $schedule {
    lassign $row i q start length
    set offset [expr {($start - $first) / $period}]
    if {$length != $cycles || abs($offset - round($offset)) > 1e-3} {
        error "lo_mismatch: the window of code ($i, $q) does not fold onto the first"
    }
    if {[lindex $times end] < $start + $span - 1e-12} {
        error "lo_mismatch: the record ends at [lindex $times end] s, inside the window of code ($i, $q)"
    }
}

# Take the selects of every slice in each window, folded onto the first
set highs [dict create]
set drift 0.0
foreach row $schedule {
    lassign $row i q
    set shift [expr {-round(([lindex $row 2] - $first) / $period) * $period}]
    set start [expr {$first - $shift}]
    for {set k 0} {$k < $lo::slices} {incr k} {
        foreach port {a b} kind [lo::selects [lo::quarters [list $i $q] $k]] {
            if {$kind in {high low}} {
                continue
            }
            set name v(xs$k.$port)
            set arcs [lo::select_arcs $times [wave::column $data $name] $level $start \
                [expr {$start + $span}] $cycles $name]
            dict set highs $kind,$k [lo::shift $arcs $shift]
            set drift [expr {max($drift, [lo::drift $arcs $start [expr {$start + $span}] $period])}]
        }
    }
}
puts "lo_mismatch: [dict size $highs] selects over $cycles cycles"
puts [format "lo_mismatch: select edges move by up to %.2f ps from cycle to cycle in the windows" \
    [expr {$drift * 1e12}]]

# Print the error of the eight full codes and the select duty
puts [format "quad_err_deg = %.6g" [lo::quad_error $highs $carrier $first $cycles]]
lassign [lo::duty_figures $highs $first [expr {$first + $span}]] duty_min duty_max duty_diff
puts [format "duty_min_pct = %.6g" $duty_min]
puts [format "duty_max_pct = %.6g" $duty_max]
puts [format "duty_diff_pct = %.6g" $duty_diff]
