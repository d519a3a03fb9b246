# Model parameters from block runs

namespace eval params {
    variable carrier 2.44e9
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Read the bench load from its include: pad, series inductor with its Q, load resistance
proc params::load {} {
    variable root
    variable carrier
    set path [file join $root benches tx_load.inc]
    if {![file isfile $path]} { error "params::load: no file $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach name {fc lser qser cpad rl} {
        set pattern [string cat {^\.param .*\m} $name {=(\S+)}]
        if {![regexp -line $pattern $text -> word]} {
            error "params::load: $path gives no $name"
        }
        dict set values $name [number $word]
    }
    if {abs([dict get $values fc] / $carrier - 1) > 1e-6} {
        error "params::load: $path is tuned to [dict get $values fc] Hz, not the carrier"
    }
    set lser [dict get $values lser]
    return [dict create l_series $lser \
        r_series [expr {2 * acos(-1) * $carrier * $lser / [dict get $values qser]}] \
        c_pad [dict get $values cpad] r_load [dict get $values rl]]
}

# Value of an ngspice number with its scale suffix
proc params::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$} $word -> value suffix]} {
        error "params: \"$word\" is not a plain ngspice number"
    }
    if {$suffix eq ""} { return [expr {double($value)}] }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# Write a run deck from a bench deck: the corner header and netlist first, the bench's own includes made
# absolute, its parameters overridden, and the given control lines at the end
proc params::write_deck {deck name overrides control} {
    variable root
    set path [file join $root benches $deck]
    if {![file isfile $path]} { error "params::write_deck: no file $path" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set body [bench_lines [lrange $lines 1 end] [file join $root benches] $overrides]

    set run [file join $::env(SIGNOFF_DIR) $name.sp]
    set channel [open $run w]
    puts $channel "$name: [lindex $lines 0], $::env(SIGNOFF_CORNER)"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel [join $body \n]
    puts $channel $control
    puts $channel ".end"
    close $channel
    return $run
}

# Lines of a bench deck with its own includes inlined. The corner header sets the supplies, so the bench's
# own vdd and vdda are dropped, and the given parameters are overridden.
proc params::bench_lines {lines folder overrides} {
    set body {}
    foreach line $lines {
        if {[regexp {^\.end\s*$} $line]} break
        if {[regexp {^\.include\s+(\S+)} $line -> file] && [file pathtype $file] eq "relative"} {
            set path [file normalize [file join $folder $file]]
            if {![file isfile $path]} { error "params: no file $path" }
            set channel [open $path]
            set included [split [read $channel] \n]
            close $channel
            lappend body "* $file" {*}[bench_lines $included [file dirname $path] $overrides]
            continue
        }
        if {[string match .param* $line]} {
            regsub -all {\mvdda?=\S+\s*} $line {} line
            if {[string trim $line] eq ".param"} continue
            dict for {key value} $overrides {
                regsub "\\m$key=\\S+" $line "$key=$value" line
            }
        }
        lappend body $line
    }
    return $body
}

# Run one deck in the run folder and return its log
proc params::ngspice {run} {
    set log [file rootname $run].log
    puts "params: ngspice [file tail $run]"
    cd $::env(SIGNOFF_DIR)
    if {[catch {exec ngspice -b $run < /dev/null >& $log} message]} {
        error "params: ngspice failed on [file tail $run] ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "params: ngspice reported \"[string trim $line]\" in $log"
        }
    }
    return $text
}

# Read "name = value" lines of a log
proc params::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "params: the run printed no $name"
    }
    return $value
}

# Admittance seen by one AC run as a complex pair
proc params::admittance {name state ac_vdda ac_out} {
    set run [write_deck model_params_ac.sp $name [dict create state $state ac_vdda $ac_vdda ac_out $ac_out] ""]
    set text [ngspice $run]

    # The source current flows from its positive node through it: the current that the array delivers into
    # OUT held at AC ground, or the negative of what the array draws from a drive on OUT
    set sign [expr {$ac_out ? -1.0 : 1.0}]
    return [list [expr {$sign * [figure $text current_re]}] [expr {$sign * [figure $text current_im]}]]
}

proc params::inverse {z} {
    lassign $z re im
    set magnitude [expr {$re * $re + $im * $im}]
    if {$magnitude == 0} { error "params: zero admittance" }
    return [list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]]
}

# Switch resistances and capacitances of the array at the carrier
proc params::array_impedance {} {
    variable carrier
    set omega [expr {2 * acos(-1) * $carrier}]

    # VDDA through the PMOS switches and the array into OUT held at AC ground
    lassign [inverse [admittance model_params_ac_transfer 1 1 0]] r_pmos x_series
    if {!($x_series < 0)} { error "params: the array does not look capacitive from VDDA ($x_series ohm)" }
    set c_series [expr {-1.0 / ($omega * $x_series)}]

    # OUT with every switch to VDDA: the shunt is what the series branch does not explain
    set y_series [inverse [list $r_pmos $x_series]]
    lassign [admittance model_params_ac_high 1 0 1] g_high b_high
    set c_shunt [expr {($b_high - [lindex $y_series 1]) / $omega}]

    # OUT with every switch to ground: the series branch left after the shunt gives the NMOS resistance
    lassign [admittance model_params_ac_low 0 0 1] g_low b_low
    lassign [inverse [list $g_low [expr {$b_low - $omega * $c_shunt}]]] r_nmos

    foreach {name value} [list r_pmos $r_pmos r_nmos $r_nmos c_series $c_series c_shunt $c_shunt] {
        if {!($value > 0)} { error "params: $name came out as $value" }
    }
    return [dict create r_pmos $r_pmos r_nmos $r_nmos c_series $c_series c_shunt_array $c_shunt]
}

# Probe names of slice k in the array instance: the extracted array flattens the slice
proc params::slice_node {k node} {
    set channel [open $::env(SIGNOFF_NETLIST)]
    set text [read $channel]
    close $channel
    if {[string first xs0_bottom $text] >= 0} {
        return "xarray.xs${k}_$node"
    }
    return "xarray.xs$k.$node"
}

# Mean bottom-plate on-arc and switch-gate edge of the first slices, on in quarter 1 alone
proc params::slice_edges {{slices 32}} {
    variable carrier
    set vdd $::env(SIGNOFF_VDD)
    set vdda $::env(SIGNOFF_VDDA)
    set period [expr {1.0 / $carrier}]

    set probes {}
    for {set k 0} {$k < $slices} {incr k} {
        lappend probes v([slice_node $k bottom]) v([slice_node $k drive])
    }
    set control [join [list ".save [join $probes]" .control "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=12" run "wrdata model_params_tran.dat [join $probes]" .endc] \n]
    set run [write_deck model_params_tran.sp model_params_tran [dict create n1 $slices] $control]
    ngspice $run
    set data [wave::read [file join $::env(SIGNOFF_DIR) model_params_tran.dat]]
    set times [wave::time $data]

    # Last four carrier periods of fourteen, once the AC-coupled converter stages have settled
    set start [expr {10 * $period}]
    set stop [expr {14 * $period - 1e-13}]
    set arcs {}
    set edge_times {}
    for {set k 0} {$k < $slices} {incr k} {
        set bottom [wave::column $data v([slice_node $k bottom])]
        set widths [tx::arc_widths $times $bottom [expr {$vdda / 2.0}] $start $stop]
        if {[llength $widths] < 3} { error "params: slice $k has [llength $widths] whole on-arcs, not 3" }
        lappend arcs {*}$widths

        # The gate of the switch falls to turn it on: both edges of each period, 10 to 90%
        set drive [wave::column $data v([slice_node $k drive])]
        foreach direction {rise fall} first {0.1 0.9} second {0.9 0.1} {
            set begins [edges::crossings $times $drive [expr {$first * $vdd}] $direction]
            set ends [edges::crossings $times $drive [expr {$second * $vdd}] $direction]
            foreach begin $begins {
                if {$begin < $start || $begin > $stop} continue
                foreach end $ends {
                    if {$end > $begin} {
                        if {$end - $begin < 0.5 * $period} { lappend edge_times [expr {$end - $begin}] }
                        break
                    }
                }
            }
        }
    }
    if {[llength $edge_times] < $slices * 4} { error "params: only [llength $edge_times] whole switch-gate edges" }
    set t_onarc [expr {[tcl::mathop::+ {*}$arcs] / [llength $arcs]}]
    set t_1090 [expr {[tcl::mathop::+ {*}$edge_times] / [llength $edge_times]}]

    # A linear ramp takes 0.8 of its length from 10 to 90%
    return [dict create t_onarc $t_onarc t_edge [expr {$t_1090 / 0.8}]]
}

# Every parameter of the model at this corner
proc params::model {} {
    set load [load]
    set array [array_impedance]
    # The four slices of one group, each switching with few others as at back-off
    set edges [slice_edges 4]
    return [dict create vdda $::env(SIGNOFF_VDDA) \
        r_pmos [dict get $array r_pmos] r_nmos [dict get $array r_nmos] \
        c_series [dict get $array c_series] \
        c_shunt [expr {[dict get $array c_shunt_array] + [dict get $load c_pad]}] \
        l_series [dict get $load l_series] r_series [dict get $load r_series] r_load [dict get $load r_load] \
        t_edge [dict get $edges t_edge] t_onarc [dict get $edges t_onarc]]
}

# Print the parameters as figures in the units of the datasheet
proc params::print {parameters} {
    puts "params: $parameters"
    foreach {name key scale} {r_pmos_ohm r_pmos 1 r_nmos_ohm r_nmos 1 c_series_ff c_series 1e15
            c_shunt_ff c_shunt 1e15 t_edge_ps t_edge 1e12 t_onarc_ps t_onarc 1e12} {
        puts [format "%s = %.6g" $name [expr {[dict get $parameters $key] * $scale}]]
    }
}
