# Output power and DAC codes

namespace eval rf {}

proc rf::power {amplitude rload} {
    if {!($rload > 0)} {
        error "rf: load $rload ohm is not positive"
    }
    if {$amplitude < 0} {
        error "rf: amplitude $amplitude V is negative"
    }
    return [expr {$amplitude * $amplitude / (2.0 * $rload)}]
}

proc rf::dbm {amplitude rload} {
    return [expr {10.0 * log10([rf::power $amplitude $rload] / 1e-3)}]
}

proc rf::efficiency_pct {amplitude rload psupply} {
    if {!($psupply > 0)} {
        error "rf: supply power $psupply W is not positive"
    }
    return [expr {100.0 * [rf::power $amplitude $rload] / $psupply}]
}

proc rf::quarter_codes {i q} {
    return [list [expr {max($i, 0)}] [expr {max(-$q, 0)}] [expr {max(-$i, 0)}] [expr {max($q, 0)}]]
}

proc rf::full_code {k} {
    # Diagonals use 22, not 23, which keeps their magnitude (31.1) under the axis value
    set table {{32 0} {22 22} {0 32} {-22 22} {-32 0} {-22 -22} {0 -32} {22 -22}}
    if {![string is entier -strict $k] || $k < 0 || $k > 7} {
        error "rf::full_code: phase index $k is not 0 to 7"
    }
    return [lindex $table $k]
}
