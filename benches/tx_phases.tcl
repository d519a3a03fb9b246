# tx_phases figures
source [file join [file dirname [info script]] .. meas meas.tcl]
source [file join [file dirname [info script]] .. meas tx.tcl]

set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set vdda $::env(SIGNOFF_VDDA)
puts "tx_phases: reading [file join $folder tx_phases.dat]"
set data [wave::read [file join $folder tx_phases.dat]]
set schedule [tx::schedule [file join [file dirname [info script]] tx_phases.schedule]]
set slots [tx::measure $data $schedule $vdd $vdda]

# Per-phase figures
set targets {}
set phases {}
set amplitudes {}
foreach slot $slots {
    set degrees [expr {int(round([dict get $slot target])) % 360}]
    if {$degrees < 0} { incr degrees 360 }
    set tag [format %03d $degrees]
    foreach {key name} {dbm pout_dbm phase phase_deg eff_pct eff_pct ptotal_mw ptotal_mw pvdda_mw pvdda_mw} {
        tx::figure ${name}_$tag [dict get $slot $key]
    }
    lappend targets [dict get $slot target]
    lappend phases [dict get $slot phase]
    lappend amplitudes [dict get $slot amplitude]
}

# Worst over the eight phases
set deviations [phase::deviations $targets $phases]
foreach slot $slots deviation $deviations {
    set tag [format %03d [expr {(int(round([dict get $slot target])) + 360) % 360}]]
    tx::figure phase_dev_$tag $deviation
}
# A quarter whose load amplitude is under 5% of VDDA counts as dead
set alive [lmap amplitude $amplitudes {expr {$amplitude >= 0.05 * $vdda ? $amplitude : 0.0}}]
tx::figure phases_ok [phase::count_ok $targets $phases $alive]
tx::figure pout_min_dbm [tcl::mathfunc::min {*}[lmap slot $slots {dict get $slot dbm}]]
tx::figure eff_min_pct [tcl::mathfunc::min {*}[lmap slot $slots {dict get $slot eff_pct}]]
# A dead phase has no phase to measure, so the worst possible error is printed
if {[lsearch -exact $alive 0.0] >= 0} {
    puts "tx_phases: a full code gives no output, phase error printed as 180"
    tx::figure phase_err_deg 180
} else {
    tx::figure phase_err_deg [expr {abs([phase::worst $deviations])}]
}
tx::figure ptotal_mw [tcl::mathfunc::max {*}[lmap slot $slots {dict get $slot ptotal_mw}]]

# Axis codes against diagonal codes, in dB
set axis {}
set diagonal {}
foreach slot $slots {
    if {[dict get $slot i] == 0 || [dict get $slot q] == 0} {
        lappend axis [dict get $slot dbm]
    } else {
        lappend diagonal [dict get $slot dbm]
    }
}
tx::figure axis_diag_db [expr {[tcl::mathop::+ {*}$axis] / [llength $axis] - [tcl::mathop::+ {*}$diagonal] / [llength $diagonal]}]

# Bottom-plate on-arc of each combiner position, slices 0 to 3 over the four axis codes
# A slice with no on-arc prints no arc figure, because a dead code already fails the rows above
if {[catch {tx::position_arcs $data $schedule [expr {$vdda / 2.0}] {0 1 2 3}} arcs]} {
    puts "tx_phases: $arcs, so no on-arc is printed"
} else {
    dict for {position width} $arcs {
        tx::figure on_arc_pos${position}_ps [expr {$width * 1e12}]
    }
    set widths [dict values $arcs]
    tx::figure on_arc_ps [expr {[tcl::mathop::+ {*}$widths] / [llength $widths] * 1e12}]
    tx::figure on_arc_spread_ps [expr {([tcl::mathfunc::max {*}$widths] - [tcl::mathfunc::min {*}$widths]) * 1e12}]
}

# Deepest dip of slice 0, shared by quarters 1 and 2, at the 315 deg full code
set bottom [tx::bottom_column $data 0]
set times [wave::time $data]
set period [expr {1.0 / $tx::carrier}]
set shared [lsearch -inline -index 0 [lmap row $schedule {list [lrange $row 0 1] {*}[lrange $row 2 3]}] {22 -22}]
if {$shared eq ""} { error "tx_phases: the schedule has no 315 deg full code" }
lassign $shared code start cycles
set stop [expr {$start + $cycles * $period}]
set level [expr {$vdda / 2.0}]
set arcs [edges::high_arcs [edges::crossings $times $bottom $level rise] [edges::crossings $times $bottom $level fall] $start $stop]
set lowest {}
foreach arc $arcs {
    lassign $arc rise fall
    # Only whole two-quarter arcs; a dip that splits the arc leaves none of them
    if {$fall - $rise < 0.35 * $period || $rise <= $start || $fall >= $stop} continue
    set margin [expr {0.2 * ($fall - $rise)}]
    foreach t $times v $bottom {
        if {$t > $rise + $margin && $t < $fall - $margin && ($lowest eq "" || $v < $lowest)} { set lowest $v }
    }
}
if {$lowest eq ""} {
    puts "tx_phases: slice 0 has no whole two-quarter arc at 315 deg, so its dip reaches half of VDDA"
    set lowest $level
}
tx::figure dip_mv [expr {($vdda - $lowest) * 1e3}]
