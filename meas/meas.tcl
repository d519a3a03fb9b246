# Measurement library

apply {{folder} {
    foreach name {wave dft phase rf edges lo lock} {
        uplevel #0 [list source [file join $folder $name.tcl]]
    }
}} [file dirname [file normalize [info script]]]
