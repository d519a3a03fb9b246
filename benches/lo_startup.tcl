# lo_startup figures
source [file join [file dirname [info script]] .. meas meas.tcl]

set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set carrier 2.44e9
puts "lo_startup: reading [file join $folder lo_startup.dat]"
set data [wave::read [file join $folder lo_startup.dat]]
set times [wave::time $data]
set drive [wave::column $data v(xs0.drive)]
set clock [lmap p [wave::column $data v(ckp)] n [wave::column $data v(ckn)] {expr {$p - $n}}]

# Count the falls of slice 0's drive net, which the quarter gate pulls low at the start of each arc
set arc_starts [edges::crossings $times $drive [expr {$vdd / 2.0}] fall]
set ck_rises [edges::crossings $times $clock 0.0 rise]
if {[lindex $times end] < 209e-9} {
    puts "lo_startup: the record ends at [lindex $times end] s, before the last window"
    exit 1
}

# Find the lock after each event, within the window that ends at the next event
set events {supply 0.0 35e-9 enable 45e-9 80e-9 clock 100e-9 210e-9}
set results [dict create]
foreach {name event end} $events {
    set locked [lock::time $arc_starts $ck_rises $event $carrier $end]
    if {$locked eq ""} {
        # No run of lock starts before the last 16 cycles of the window, which bounds the start time
        set bound [expr {($end - $event - $lock::cycles / $carrier) * 1e9}]
        puts [format "lo_startup: no lock after the %s event, start time above %.1f ns" $name $bound]
        dict set results $name [list bound $bound]
    } else {
        set delay [expr {($locked - $event) * 1e9}]
        puts [format "start_ns_%s = %.6g" $name $delay]
        dict set results $name [list time $delay]
    }
}

# The clock window outlasts the specification's 100 ns and 16 cycles, so its bound alone is conclusive
lassign [dict get $results clock] kind value
if {$kind eq "bound"} {
    puts [format "start_ns = %.6g" $value]
    exit 0
}
set worst 0.0
foreach name {supply enable} {
    lassign [dict get $results $name] kind value
    if {$kind eq "bound"} {
        puts "lo_startup: the $name window is too short to bound the start time, so no figure is given"
        exit 1
    }
    set worst [expr {max($worst, $value)}]
}
puts [format "start_ns = %.6g" [expr {max($worst, [lindex [dict get $results clock] 1])}]]
