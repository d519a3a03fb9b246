# lo_startup figures
source [file join [file dirname [info script]] .. meas meas.tcl]

set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
puts "lo_startup: reading [file join $folder lo_startup.dat]"
set data [wave::read [file join $folder lo_startup.dat]]
set times [wave::time $data]
set phi [wave::column $data v(ph1)]
set clock [lmap p [wave::column $data v(ckp)] n [wave::column $data v(ckn)] {expr {$p - $n}}]

set phi_rises [edges::crossings $times $phi [expr {$vdd / 2.0}] rise]
set ck_rises [edges::crossings $times $clock 0.0 rise]

# Events and the end of their windows
set events {supply 0.0 120e-9 enable 130e-9 250e-9 clock 270e-9 390e-9}
set worst 0.0
foreach {name event end} $events {
    set locked [lock::time $phi_rises $ck_rises $event 2.44e9 $end]
    if {$locked eq ""} {
        # Report the whole window as a lower bound, which exceeds any limit it is judged by
        puts "lo_startup: no lock after the $name event within [format %.0f [expr {($end - $event) * 1e9}]] ns"
        set delay [expr {($end - $event) * 1e9}]
    } else {
        set delay [expr {($locked - $event) * 1e9}]
    }
    puts [format "start_ns_%s = %.6g" $name $delay]
    set worst [expr {max($worst, $delay)}]
}
puts [format "start_ns = %.6g" $worst]
