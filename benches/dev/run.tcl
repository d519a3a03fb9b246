#!/usr/bin/env tclsh
# Development bench runner

set usage "usage: tclsh benches/dev/run.tcl CORNER DECK ?NAME=VALUE ...?"
if {[llength $argv] < 2} { puts stderr $usage; exit 2 }
lassign $argv corner deck
set overrides [lrange $argv 2 end]

# Corner table: the four sign-off corners, then the crossings that the operating ranges allow
set corners {
    tt      {process tt vdd 1.2  temp 27  rc typ}
    ss_hot  {process ss vdd 1.08 temp 85  rc wcs}
    ss_cold {process ss vdd 1.08 temp -40 rc wcs}
    ff_cold {process ff vdd 1.32 temp -40 rc bcs}
    ss_cold_hv  {process ss vdd 1.32 temp -40 rc wcs}
    ff_hot_lv   {process ff vdd 1.08 temp 85  rc bcs}
    ss_hot_bcs  {process ss vdd 1.08 temp 85  rc bcs}
    ff_cold_wcs {process ff vdd 1.32 temp -40 rc wcs}
    tt_hot_lv   {process tt vdd 1.08 temp 85  rc typ}
    tt_cold_lv  {process tt vdd 1.08 temp -40 rc typ}
}
if {![dict exists $corners $corner]} { puts stderr "unknown corner $corner"; exit 2 }
set c [dict get $corners $corner]
set root [file normalize [file join [file dirname [info script]] .. ..]]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

# Run folder
set name [file rootname [file tail $deck]]
set folder [file join /tmp gq_dev $name-$corner]
file mkdir $folder

set out [open [file join $folder .spiceinit] w]
puts $out "set num_threads=1\nset ng_nomodcheck\nosdi $osdi/psp103.osdi\nosdi $osdi/r3_cmc.osdi"
close $out

set out [open [file join $folder corner.inc] w]
puts $out "* $corner"
puts $out ".lib $models/cornerMOSlv.lib mos_[dict get $c process]"
puts $out ".lib $models/cornerRES.lib res_[dict get $c rc]"
puts $out ".lib $models/cornerCAP.lib cap_[dict get $c rc]"
puts $out ".temp [dict get $c temp]"
puts $out ".param vdd=[dict get $c vdd] vdda=[dict get $c vdd]"
foreach pair $overrides { puts $out ".param $pair" }
close $out

# Deck with the project root filled in
set in [open $deck]
set text [string map [list {$ROOT} $root] [read $in]]
close $in
set out [open [file join $folder deck.sp] w]
puts -nonewline $out $text
close $out

puts "running $name at $corner in $folder"
cd $folder
set status [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
set in [open run.log]
foreach line [split [read $in] \n] {
    if {[regexp {^\s*\w+\s*=\s*\S} $line] && ![regexp -nocase {warning|model issue} $line]} { puts $line }
    if {[regexp -nocase {error|too small|aborted} $line]} { puts $line }
}
close $in
exit [expr {$status ? 1 : 0}]
