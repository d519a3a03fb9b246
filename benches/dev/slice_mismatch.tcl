#!/usr/bin/env tclsh
# Slice mismatch at the switch gates
# usage: tclsh benches/dev/slice_mismatch.tcl CORNER SEEDS

lassign $argv corner seeds
if {$seeds eq ""} { set seeds 10 }
set corners {
    tt      {process tt vdd 1.2  temp 27  rc typ}
    ss_hot  {process ss vdd 1.08 temp 85  rc wcs}
    ss_cold {process ss vdd 1.08 temp -40 rc wcs}
    ff_cold {process ff vdd 1.32 temp -40 rc bcs}
}
set c [dict get $corners $corner]
set root [file normalize [file join [file dirname [info script]] .. ..]]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set period [expr {1.0 / 2.44e9}]

# Run each seed in its own folder
set centres {}
set widths {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set folder [file join /tmp gq_dev slice_mismatch-$corner-$seed]
    file mkdir $folder
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1\nset ng_nomodcheck\nosdi $osdi/psp103.osdi\nosdi $osdi/r3_cmc.osdi"
    close $out
    set out [open [file join $folder corner.inc] w]
    puts $out ".lib $models/cornerMOSlv.lib mos_[dict get $c process]_mismatch"
    puts $out ".lib $models/cornerCAP.lib cap_[dict get $c rc]"
    puts $out ".option seed=$seed"
    puts $out ".temp [dict get $c temp]"
    puts $out ".param vdd=[dict get $c vdd] vdda=[dict get $c vdd]"
    close $out
    set in [open [file join $root benches dev slice_mismatch.sp]]
    set text [string map [list {$ROOT} $root] [read $in]]
    close $in
    set out [open [file join $folder deck.sp] w]
    puts -nonewline $out $text
    close $out

    puts "slice_mismatch: seed $seed at $corner"
    set log [exec sh -c "cd $folder && ngspice -b deck.sp 2>&1"]
    set on {}
    set off {}
    for {set k 0} {$k < 8} {incr k} {
        if {![regexp -line "^on${k}_ps = (\\S+)" $log -> a] || ![regexp -line "^off${k}_ps = (\\S+)" $log -> b]} {
            puts "slice_mismatch: seed $seed gave no edges for slice $k"
            exit 1
        }
        lappend on $a
        lappend off $b
    }

    # Keep each slice's arc centre against the mean of its seed, so only slice-to-slice spread remains
    set mean 0.0
    foreach a $on b $off { set mean [expr {$mean + ($a + $b) / 16.0}] }
    foreach a $on b $off {
        lappend centres [expr {($a + $b) / 2.0 - $mean}]
        lappend widths [expr {$b - $a}]
    }
}

# Sigma of one slice's arc centre, and its share of the output phase over 32 slices
set n [llength $centres]
set sum 0.0
foreach x $centres { set sum [expr {$sum + $x * $x}] }
set sigma [expr {sqrt($sum / ($n - $seeds))}]
set mw 0.0
foreach w $widths { set mw [expr {$mw + $w / $n}] }
set sw 0.0
foreach w $widths { set sw [expr {$sw + ($w - $mw) ** 2 / ($n - 1)}] }
puts [format "centre_sigma_ps = %.4g" $sigma]
puts [format "width_mean_ps = %.4g" $mw]
puts [format "width_sigma_ps = %.4g" [expr {sqrt($sw)}]]
puts [format "phase_3sigma_32_deg = %.4g" [expr {3.0 * $sigma / sqrt(32.0) * 1e-12 / $period * 360.0}]]
