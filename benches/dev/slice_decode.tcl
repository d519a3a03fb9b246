#!/usr/bin/env tclsh
# Slice decode check

set usage "usage: tclsh benches/dev/slice_decode.tcl CORNER"
if {[llength $argv] != 1} { puts stderr $usage; exit 2 }
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root meas meas.tcl]
set corner [lindex $argv 0]

# Run the deck in the runner's folder
if {[catch {exec tclsh [file join $root benches dev run.tcl] $corner [file join $root benches dev slice_decode.sp]} message]} {
    puts stderr "slice_decode: the run failed: $message"
    exit 1
}
set folder [file join /tmp gq_dev slice_decode-$corner]
set data [wave::read [file join $folder slice_decode.dat]]
set times [wave::time $data]
set channel [open [file join $folder corner.inc]]
regexp {vdd=(\S+)} [read $channel] -> vdd
close $channel

# Name a select by the clock it follows over the last two cycles, or by its level
set period [expr {1.0 / 2.44e9}]
set start [lsearch -real -sorted -increasing -bisect $times [expr {[lindex $times end] - 2 * $period}]]
proc level {name} {
    global data start vdd
    set values [lrange [wave::column $data v($name)] $start end]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
proc lag {t edges} {
    set result inf
    foreach edge $edges { if {$edge <= $t && $t - $edge < $result} { set result [expr {$t - $edge}] } }
    return $result
}
proc select {name clocks} {
    global data start vdd
    lassign [level $name] low high
    if {$high < 0.2 * $vdd} { return low }
    if {$low > 0.8 * $vdd} { return high }
    # Compare with each clock delayed by up to 0.45 of a period, which tells a clock from its complement
    # while the select path is shorter than that
    global times period
    set best other
    set best_agree 0.0
    foreach clock $clocks {
        set rises [edges::crossings $times [wave::column $data v($clock)] [expr {$vdd / 2}] rise]
        set falls [edges::crossings $times [wave::column $data v($clock)] [expr {$vdd / 2}] fall]
        set select_rises [edges::crossings $times [wave::column $data v($name)] [expr {$vdd / 2}] rise]
        set select_falls [edges::crossings $times [wave::column $data v($name)] [expr {$vdd / 2}] fall]
        if {![llength $select_rises] || ![llength $select_falls]} continue
        set delay_rise [lag [lindex $select_rises end] $rises]
        set delay_fall [lag [lindex $select_falls end] $falls]
        if {$delay_rise < 0.45 * $period && $delay_fall < 0.45 * $period} {
            set agree [expr {1.0 - abs($delay_rise - $delay_fall) / $period}]
            if {$agree > $best_agree} { set best [string toupper $clock]; set best_agree $agree }
        }
    }
    return $best
}

# Expected selects of each quarter set, and low for any set that sign and magnitude cannot give
set table {{} {low low} {1} {LI LQB} {2} {LI LQ} {3} {LIB LQ} {4} {LIB LQB}
    {1 2} {LI high} {1 4} {high LQB} {2 3} {high LQ} {3 4} {LIB high}}
set errors 0
for {set n 0} {$n < 17} {incr n} {
    set quarters {}
    foreach p {1 2 3 4} { if {$n < 16 && ($n >> ($p - 1)) & 1} { lappend quarters $p } }
    set a [select xs$n.a {li lib}]
    set b [select xs$n.b {lq lqb}]
    if {$n == 16} {
        set expected {low low}
        set label "EN low"
    } elseif {[dict exists $table $quarters]} {
        set expected [dict get $table $quarters]
        set label "quarters {$quarters}"
    } else {
        set expected {}
        set label "quarters {$quarters}, not a code"
    }
    lassign [level xs$n.bottom] low high
    set plate [expr {$high < 0.2 * $vdd ? "low" : "switching or high"}]
    if {$expected eq ""} {
        set good [expr {$plate eq "low"}]
    } else {
        set good [expr {[list $a $b] eq $expected}]
    }
    if {!$good} { incr errors }
    puts [format "slice_decode: %-32s a %-5s b %-5s plate %-18s %s" $label $a $b $plate [expr {$good ? "ok" : "WRONG"}]]
}
puts "decode_errors = $errors"
