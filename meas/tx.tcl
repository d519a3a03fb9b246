# Per-code carrier figures

namespace eval tx {
    variable carrier 2.44e9
    variable rload 50.0
}

# Read a code schedule: one row per code, I Q window_start window_cycles
proc tx::schedule {path} {
    if {![file isfile $path]} { error "tx::schedule: no file $path" }
    set channel [open $path]
    set rows {}
    foreach line [split [::read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 4} { error "tx::schedule: bad row '$line' in $path" }
        foreach value $line {
            if {![string is double -strict $value]} { error "tx::schedule: bad row '$line' in $path" }
        }
        lappend rows $line
    }
    close $channel
    if {![llength $rows]} { error "tx::schedule: $path holds no code" }
    return $rows
}

# Measure every code window of a waveform file
proc tx::measure {data schedule vdd vdda} {
    variable carrier
    variable rload
    set times [wave::time $data]
    set load [wave::column $data v(load)]
    set ivdd [wave::column $data i(vvdd)]
    set ivdda [wave::column $data i(vvdda)]

    set results {}
    foreach row $schedule {
        lassign $row i q start cycles
        set cycles [expr {int($cycles)}]
        set stop [expr {$start + $cycles / $carrier}]
        lassign [dft::bin $times $load $carrier $start $cycles] amplitude phase

        # Supplies deliver power, so their source current is negative
        set pvdd [expr {-$vdd * [dft::mean $times $ivdd $start $stop]}]
        set pvdda [expr {-$vdda * [dft::mean $times $ivdda $start $stop]}]
        set pload [rf::power $amplitude $rload]

        # A dead array draws no VDDA power, and its efficiency is then printed as 0
        if {$pvdda > 1e-6} {
            set efficiency [rf::efficiency_pct $amplitude $rload $pvdda]
        } else {
            puts "tx: code $i $q drew [format %.3g [expr {$pvdda * 1e3}]] mW from VDDA, efficiency printed as 0"
            set efficiency 0.0
        }
        lappend results [dict create i $i q $q amplitude $amplitude phase $phase \
            target [expr {atan2($q, $i) * 180.0 / acos(-1)}] \
            dbm [rf::dbm $amplitude $rload] pload_mw [expr {$pload * 1e3}] \
            pvdd_mw [expr {$pvdd * 1e3}] pvdda_mw [expr {$pvdda * 1e3}] \
            ptotal_mw [expr {($pvdd + $pvdda) * 1e3}] \
            eff_pct $efficiency]
    }
    return $results
}

# Print one figure as the sign-off reads it
proc tx::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Widths of the whole high arcs of a logic waveform inside a window
proc tx::arc_widths {times values level start stop} {
    if {!($stop > $start)} { error "tx::arc_widths: window end $stop s is not after its start $start s" }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error [format "tx::arc_widths: window %.6g to %.6g s is not inside the record" $start $stop]
    }
    set rises [edges::crossings $times $values $level rise]
    set falls [edges::crossings $times $values $level fall]
    set widths {}
    foreach arc [edges::high_arcs $rises $falls $start $stop] {
        lassign $arc rise fall
        # Arcs cut by the window edges are not whole
        if {$rise <= $start || $fall >= $stop} continue
        lappend widths [expr {$fall - $rise}]
    }
    return $widths
}

# Bottom-plate column of slice k: the extracted array names it xs<k>_bottom, the schematic xs<k>.bottom
proc tx::bottom_column {data k} {
    foreach name [list v(xdut.xarray.xs${k}_bottom) v(xdut.xarray.xs$k.bottom)] {
        if {[dict exists $data $name]} { return [dict get $data $name] }
    }
    error "tx::bottom_column: the record has no bottom plate of slice $k"
}

# Mean bottom-plate on-arc of the given slices at each full code whose slices are on in NQUARTERS quarters
proc tx::code_arcs {data schedule level slices quarters} {
    set times [wave::time $data]
    set result [dict create]
    foreach row $schedule {
        lassign $row i q start cycles
        set counts [rf::quarter_codes [expr {int($i)}] [expr {int($q)}]]
        if {[llength [lsearch -all -not -exact $counts 0]] != $quarters} continue
        set stop [expr {$start + int($cycles) / $tx::carrier}]
        set sum 0.0
        set count 0
        foreach k $slices {
            set widths [tx::arc_widths $times [tx::bottom_column $data $k] $level $start $stop]
            if {![llength $widths]} {
                error "tx::code_arcs: slice $k has no whole on-arc at code $i $q"
            }
            set sum [expr {$sum + [tcl::mathop::+ {*}$widths]}]
            incr count [llength $widths]
        }
        dict set result "[expr {int($i)}] [expr {int($q)}]" [expr {$sum / $count}]
    }
    if {![dict size $result]} { error "tx::code_arcs: the schedule has no code on in $quarters quarters" }
    return $result
}
