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

# Bottom-plate on-arcs of slices 0 to 3: one quarter at the axis codes, two at the diagonal codes. A dead code
# already fails the rows above, so a slice with no on-arc prints no arc figure.
foreach quarters {1 2} name {on_arc on_arc2} {
    if {[catch {tx::code_arcs $data $schedule [expr {$vdda / 2.0}] {0 1 2 3} $quarters} arcs]} {
        puts "tx_phases: $arcs, so no $name is printed"
        continue
    }
    set widths [dict values $arcs]
    tx::figure ${name}_ps [expr {[tcl::mathop::+ {*}$widths] / [llength $widths] * 1e12}]
    tx::figure ${name}_spread_ps [expr {([tcl::mathfunc::max {*}$widths] - [tcl::mathfunc::min {*}$widths]) * 1e12}]
}
