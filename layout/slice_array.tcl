# Slice array layout

# Device sizes from cells/slice.spice: total width and length in um, fingers
array set size {
    mix_ps     {0.6  0.13 2}
    mix_pc     {0.3  0.13 1}
    mix_ns     {0.5  0.13 2}
    mix_nc     {1.0  0.13 2}
    pair_p     {0.9  0.13 2}
    pair_n     {0.45 0.13 1}
    stop_n     {0.8  0.13 2}
    stop_p     {1.6  0.13 2}
    quarter_ps {0.6  0.13 2}
    quarter_pp {0.9  0.13 2}
    quarter_n  {1.2  0.13 2}
    merge_p    {1.6  0.13 2}
    merge_n    {1.2  0.13 2}
    drv1_n     {0.9  0.13 2}
    drv1_p     {2.1  0.13 2}
    drv2_n     {1.48 0.13 2}
    drv2_p     {3.52 0.13 2}
    drv3_n     {2.62 0.13 2}
    drv3_p     {5.76 0.13 4}
    sw_n       {5.0  0.13 2}
    sw_p       {13.5 0.13 6}
    unit_cap   {4.4  4.4  1}
}

# Schematic devices behind each entry
array set instances {
    mix_ps     {slice_nand2 xmps}
    mix_pc     {slice_nand2 xmpc}
    mix_ns     {slice_nand2 xmns}
    mix_nc     {slice_nand2 xmnc}
    pair_p     {slice_pair xmpa xmpb}
    pair_n     {slice_pair xmna xmnb xmnc xmnd}
    stop_n     {slice xmin xmqn}
    stop_p     {slice xmip xmqp}
    quarter_ps {slice_quarter xmps}
    quarter_pp {slice_quarter xmpp}
    quarter_n  {slice_quarter xmns xmnp}
    merge_p    {slice xmma xmmb}
    merge_n    {slice xmmc xmmd xmme xmmf}
    drv1_n     {slice xmd1n}
    drv1_p     {slice xmd1p}
    drv2_n     {slice xmd2n}
    drv2_p     {slice xmd2p}
    drv3_n     {slice xmd3n}
    drv3_p     {slice xmd3p}
    sw_n       {slice xmsn}
    sw_p       {slice xmsp}
    unit_cap   {slice xcu}
}

# Floorplan in um
set rail 0.6
set clear 0.35
set strap 1.2
set track 0.2
set track_pitch 0.61
set spine 2.0
set margin 0.1
set strip_min 0.36
set spread 0.5

# Gate channels between facing rows
set gap_code 1.0
set gap_phase 1.0
set gap_pair 1.4
set gap_drive 1.3
set gap 1.3

# Logic channel, four lines of Metal2 between the pad rows
set line_pitch 0.6
set line_clear 0.75

# Mixer columns of 2.1 um, each with its middle-node line, output line, code line and phase stub.
# The middle-node line and the phase stub keep 0.6 um from the output line.
set column_width 2.1
proc mid_x {j} { expr {$::column_width * $j + 0.21} }
proc out_x {j} { expr {$::column_width * $j + 1.05} }
proc input_x {j} { expr {$::column_width * $j + 1.56} }
proc stub_x {j} { expr {$::column_width * $j + 1.84} }

# Code line joins and pins below the slice
set code_a_y -0.5
set code_b_y -1.1
set pin_y -1.35
set code_end -1.6

# Delete earlier cells first, because load would bring back their instances
foreach cell {gq_half gq_slice gq_dummy slice_array} { file delete -- $cell.mag }

# Check the table against the schematic
proc schematic_devices {path} {
    set devices [dict create]
    set subckt ""
    set file [open $path]
    foreach line [split [read $file] \n] {
        set line [string tolower [string trim $line]]
        if {[string match .subckt* $line]} { set subckt [lindex $line 1]; continue }
        if {![string match x* $line]} { continue }
        set line [lindex [split $line \$] 0]
        set values [dict create ng 1 model ""]
        foreach word $line {
            if {[regexp {^(w|l|ng)=([0-9.]+)u?$} $word -> key value]} {
                dict set values $key $value
            } elseif {![string match *=* $word]} {
                dict set values model $word
            }
        }
        dict set devices $subckt [lindex $line 0] $values
    }
    close $file
    return $devices
}

# Split the fingers into on-grid widths, because the generator rounds a finger to 10 nm. Return
# pairs of finger width and count, the wider fingers first.
proc finger_split {key} {
    lassign $::size($key) w l nf
    set total [expr {round($w * 100)}]
    if {abs($w * 100 - $total) > 1e-6} { error "slice_array: $key is $w um wide, off the 10 nm grid" }
    set narrow [expr {$total / $nf}]
    set wide_count [expr {$total - $narrow * $nf}]
    if {$wide_count == 0} { return [list [list [expr {$narrow / 100.0}] $nf]] }
    return [list [list [expr {($narrow + 1) / 100.0}] $wide_count] [list [expr {$narrow / 100.0}] [expr {$nf - $wide_count}]]]
}

set schematic [schematic_devices [file join [file dirname [info script]] .. cells slice.spice]]
set drawn {}
foreach key [array names instances] {
    lassign $size($key) w l nf
    set names [lassign $instances($key) subckt]
    foreach name $names {
        if {![dict exists $schematic $subckt $name]} { error "slice_array: $subckt $name is not in cells/slice.spice" }
        set values [dict get $schematic $subckt $name]
        if {$key eq "unit_cap"} { dict set values ng 1 }
        if {abs([dict get $values w] - $w) > 1e-6 || abs([dict get $values l] - $l) > 1e-6 || [dict get $values ng] != $nf} {
            error "slice_array: $key is $size($key) here but [dict remove $values model] in $subckt $name"
        }
        lappend drawn "$subckt $name"
    }

    # Keep fingers above the generator's smallest width, and split ones off its grid into two
    # diffusions of even finger counts, which keep the sources on the outer strips
    set wf [expr {$w / $nf}]
    if {$key ne "unit_cap" && $wf < 0.15 - 1e-6} { error "slice_array: $key has fingers of $wf um, under the generator's 0.15 um" }
    set parts [finger_split $key]
    if {[llength $parts] > 1} {
        foreach part $parts {
            lassign $part part_width count
            if {$count % 2 || $part_width < 0.3 - 1e-6} {
                error "slice_array: $key has fingers of $wf um, off the 10 nm grid, and no split into even counts of 0.3 um or more"
            }
        }
    }
}

# Check that every device of the slice has an entry
dict for {subckt devices} $schematic {
    dict for {name values} $devices {
        if {[regexp {^(sg13_|cap_)} [dict get $values model]] && "$subckt $name" ni $drawn} {
            error "slice_array: $subckt $name of cells/slice.spice has no entry in the device table"
        }
    }
}

# Paint helpers
proc snap {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc vline {layer x y0 y1 {w 0.2}} { rect $layer [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1 }
proc hline {layer y x0 x1 {w 0.2}} { rect $layer $x0 [expr {$y - $w / 2}] $x1 [expr {$y + $w / 2}] }

# Paint a via box centred on x and y, with its cut centred in it
proc via {type x y {wx 0.29} {wy 0.29}} {
    rect $type [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]
}

# Land on a gate pad or bar with the Metal1 endcaps along the bar, which keeps it clear of the
# strips. A lone pad gets a tail into the channel for the minimum Metal1 area.
proc pad_via {x y {tail 0.0}} {
    via via1 $x $y 0.29 0.21
    if {$tail != 0} { rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + $tail}] }
}

# Stack vias on a Metal2 pad large enough for its minimum area
proc via2_pad {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via via2 $x $y
}

proc via12 {x y} {
    via2_pad $x $y
    via via1 $x $y
}

proc label_at {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# The generator draws fingers under 0.3 um as dogbones at a wider pitch, with contact heads of
# 0.3 um that push the gate pads out
proc finger_pitch {wf} { expr {$wf < 0.3 ? 0.57 : 0.51} }
proc dogbone {wf} { expr {$wf < 0.3 ? (0.3 - $wf) / 2 : 0.0} }

# Place a transistor of nf fingers of width wf by its centre and the Activ edge that faces its
# gate channel, and return the strip and gate positions, the ends of its Metal1 strips and the
# height of its gate pads. With conn 0 every finger keeps a gate pad of its own.
proc mos {name type wf nf cx edge pads {conn 1}} {
    set pitch [finger_pitch $wf]
    set dogbone [dogbone $wf]
    set wa [expr {0.30 + $pitch * $nf}]
    set ax [expr {$cx - $wa / 2}]
    if {$pads eq "top"} {
        set ay0 [expr {$edge - $wf}]
        set pad [list [expr {$edge + 0.14 + $dogbone}] [expr {$edge + 0.30 + $dogbone}]]
        set topc 1; set botc 0
    } else {
        set ay0 $edge
        set pad [list [expr {$edge - 0.30 - $dogbone}] [expr {$edge - 0.14 - $dogbone}]]
        set topc 0; set botc 1
    }
    set ay1 [expr {$ay0 + $wf}]

    # Offset the box by the generator's margins, measured on its output
    if {$type eq "nmos"} {
        set bx $ax
        set by [expr {$ay0 - ($topc ? 0.18 : 0.37 + $dogbone)}]
    } else {
        set bx [expr {$ax - 0.31}]
        set by [expr {$ay0 - ($topc ? 0.31 : 0.37) - $dogbone}]
    }
    box [snap $bx]um [snap $by]um [snap $bx]um [snap $by]um
    set cg [expr {$nf > 1 && $conn ? 1 : 0}]
    magic::gencell sg13g2::sg13_lv_$type $name w $wf l 0.13 nf $nf viasrc 0 viadrn 0 viagate 0 \
        topc $topc botc $botc conn_gates $cg guard 0

    # Check the placement
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    if {abs($x0 - $bx) > 0.006 || abs($y0 - $by) > 0.006} {
        error "mos $name: generator put the device at $x0 $y0, expected $bx $by"
    }

    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$ax + 0.15 + $pitch * $i}] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$ax + 0.15 + $pitch * ($i + 0.5)}] }
    set inset [strip_inset $wf]
    set low [expr {$ay0 + $inset}]
    set high [expr {$ay1 - $inset}]

    # Lengthen short strips away from the pads for the minimum Metal1 area
    if {$high - $low < $::strip_min} {
        if {$topc} { set low [expr {$high - $::strip_min}] } else { set high [expr {$low + $::strip_min}] }
        foreach x $strips { vline metal1 $x $low $high 0.26 }
    }
    return [dict create strips $strips gates $gates y0 $ay0 y1 $ay1 pad $pad strip_low $low strip_high $high]
}

# Place a device of the table with its own fingers, and list its source and drain strips
proc device {name key type cx edge pads {conn 1}} {
    set parts [finger_split $key]
    if {[llength $parts] == 1} {
        set dev [mos $name $type [finger_width $key] [fingers $key] $cx $edge $pads $conn]
        for {set i 0} {$i <= [fingers $key]} {incr i} {
            dict lappend dev [expr {$i % 2 ? "drains" : "sources"}] $i
        }
        return $dev
    }

    # Draw the two widths side by side at the smallest Activ space
    set left [expr {$cx - [span_of $key] / 2}]
    set dev [dict create strips {} gates {} sources {} drains {} y0 -1e9 y1 1e9 strip_low -1e9 strip_high 1e9]
    foreach part $parts suffix {a b} {
        lassign $part wf count
        set span [expr {0.30 + [finger_pitch $wf] * $count}]
        set piece [mos $name$suffix $type $wf $count [expr {$left + $span / 2}] $edge $pads $conn]
        set left [expr {$left + $span + 0.21}]
        set first [llength [dict get $dev strips]]
        for {set i 0} {$i <= $count} {incr i} {
            dict lappend dev [expr {$i % 2 ? "drains" : "sources"}] [expr {$first + $i}]
        }
        foreach key {strips gates} { dict set dev $key [concat [dict get $dev $key] [dict get $piece $key]] }
        foreach key {y0 strip_low} { dict set dev $key [expr {max([dict get $dev $key], [dict get $piece $key])}] }
        foreach key {y1 strip_high} { dict set dev $key [expr {min([dict get $dev $key], [dict get $piece $key])}] }
        dict set dev pad [dict get $piece pad]
    }

    # Join the gate pads of both
    if {$conn} { pad_bar $dev 0 end }
    return $dev
}

proc sources {dev} { dict get $dev sources }
proc drains {dev} { dict get $dev drains }

proc strip {dev i} { lindex [dict get $dev strips] $i }
proc gate {dev i} { lindex [dict get $dev gates] $i }
proc pad_y {dev} { expr {([lindex [dict get $dev pad] 0] + [lindex [dict get $dev pad] 1]) / 2} }
proc middle {dev} { expr {([dict get $dev y0] + [dict get $dev y1]) / 2} }

# Extend a source strip to a rail
proc tie {dev i y} {
    set x [strip $dev $i]
    if {$y < [dict get $dev strip_low]} {
        vline metal1 $x $y [dict get $dev strip_low] 0.26
    } else {
        vline metal1 $x [dict get $dev strip_high] $y 0.26
    }
}

# Link the gate pads of two stacked devices
proc link {x lower upper {w 0.26}} {
    vline metal1 $x [lindex [dict get $lower pad] 0] [lindex [dict get $upper pad] 1] $w
}

# Join neighbouring gate pads of one device
proc pad_bar {dev first last} {
    set y [pad_y $dev]
    hline metal1 $y [expr {[gate $dev $first] - 0.13}] [expr {[gate $dev $last] + 0.13}] 0.16
}

# Put a via on a drain strip, away from the gate pads by shift, with a pad of minimum Metal1 area
proc drain_via {dev i {shift 0.0}} {
    set y [expr {[middle $dev] + $shift}]
    via via1 [strip $dev $i] $y 0.32 0.29
    return $y
}

# Draw tap rails
proc ptap_rail {x0 x1 y0 y1} {
    rect psd $x0 [expr {$y0 + 0.05}] $x1 [expr {$y1 - 0.05}]
    rect psc [expr {$x0 + 0.12}] [expr {$y0 + 0.15}] [expr {$x1 - 0.12}] [expr {$y1 - 0.15}]
    rect metal1 $x0 $y0 $x1 $y1
}

proc ntap_rail {x0 x1 y0 y1} {
    rect nsd $x0 [expr {$y0 + 0.05}] $x1 [expr {$y1 - 0.05}]
    rect nsc [expr {$x0 + 0.12}] [expr {$y0 + 0.15}] [expr {$x1 - 0.12}] [expr {$y1 - 0.15}]
    rect metal1 $x0 $y0 $x1 $y1
}

# Depth of a row from its pad edge to the next rail, which clears the Activ and the lengthened strips
proc strip_inset {wf} { expr {$wf < 0.3 ? ($wf - 0.16) / 2 : 0.07} }
proc row_depth {args} {
    tcl::mathfunc::max {*}[lmap key $args {
        set wf [finger_width $key]
        expr {max($wf + $::clear, max($wf - [strip_inset $wf], [strip_inset $wf] + $::strip_min) + 0.18)}
    }]
}

# Reach of the generator's NWell past the Activ edge of a row
proc well_reach {args} { expr {0.31 + [tcl::mathfunc::max {*}[lmap key $args {dogbone [finger_width $key]}]]} }

# Height of the gate pad centres from the Activ edge
proc pad_offset {key} { expr {0.22 + [dogbone [finger_width $key]]} }

proc fingers {key} { lindex $::size($key) 2 }
proc finger_width {key} { lindex [finger_split $key] 0 0 }
proc widest {args} { tcl::mathfunc::max {*}[lmap key $args {finger_width $key}] }
proc span_of {key {times 1}} {
    expr {0.30 + [finger_pitch [finger_width $key]] * $times * [fingers $key] + 0.51 * ([llength [finger_split $key]] - 1)}
}

# Join the drain strips of a device on Metal2 at height y
proc drain_bar {dev y} {
    set xs {}
    foreach i [drains $dev] {
        lappend xs [strip $dev $i]
        via via1 [strip $dev $i] $y 0.32 0.29
    }
    hline metal2 $y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] 0.29
    return $xs
}

# Drain via heights that keep 0.18 um of Metal1 from the gate pads
proc low_drain_y {dev} { expr {max([middle $dev], [dict get $dev y0] + 0.2)} }
proc high_drain_y {dev} { expr {min([middle $dev], [dict get $dev y1] - 0.2)} }

# Stack via1 and via2 on a Metal2 pad narrow enough for a neighbour 0.5 um away
proc via_stack {x y} {
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    via via2 $x $y
    via via1 $x $y 0.26 0.29
}

# Join the middle nodes of a stack below its diffusion, between the source ties
proc stack_gap {key} {
    set wf [finger_width $key]
    expr {max(0.3, 0.18 + $::strip_min + [strip_inset $wf] - $wf)}
}
proc stack_bar {dev key first second} {
    set y1 [expr {[dict get $dev y0] - [stack_gap $key]}]
    set y0 [expr {$y1 - 0.26}]
    foreach i [list $first $second] { vline metal1 [strip $dev $i] $y0 [dict get $dev strip_low] 0.26 }
    hline metal1 [expr {$y0 + 0.13}] [expr {[strip $dev $first] - 0.13}] [expr {[strip $dev $second] + 0.13}] 0.26
}

# Run a Metal1 stub from a gate pad of a lower device up to a Metal2 line, or down from an upper one
proc stub_up {x dev y} {
    vline metal1 $x [lindex [dict get $dev pad] 0] [expr {$y + 0.145}] 0.26
    via via1 $x $y 0.26 0.29
}
proc stub_down {x dev y} {
    vline metal1 $x [expr {$y - 0.145}] [lindex [dict get $dev pad] 1] 0.26
    via via1 $x $y 0.26 0.29
}

# Check the finger counts that this floorplan is drawn for
foreach {key count} {mix_ps 2 mix_pc 1 mix_ns 2 mix_nc 2 pair_p 2 pair_n 1 stop_n 2 stop_p 2 quarter_n 2
        merge_n 2 drv1_n 2 drv1_p 2 drv2_n 2 drv2_p 2 drv3_n 2} {
    if {[fingers $key] != $count} { error "slice_array: $key needs $count fingers in this floorplan" }
}
foreach key {quarter_ps quarter_pp merge_p drv3_p sw_n sw_p} {
    if {[fingers $key] % 2} { error "slice_array: $key needs an even finger count for shared drains" }
}
foreach key {pair_p pair_n quarter_n merge_n} {
    if {[llength [finger_split $key]] > 1} { error "slice_array: $key shares its diffusion and needs fingers on the 10 nm grid" }
}

# Stack the mixer rows: code NMOS, code PMOS, VDD rail, phase PMOS, phase NMOS
set vss_a0 0.3
set vss_a1 [snap [expr {$vss_a0 + $rail}]]
set mix_nc_top [snap [expr {$vss_a1 + [row_depth mix_nc]}]]
set mix_pc_bot [snap [expr {$mix_nc_top + $gap_code}]]
set vdd_a0 [snap [expr {$mix_pc_bot + [row_depth mix_pc]}]]
set vdd_a1 [snap [expr {$vdd_a0 + $rail}]]
set mix_ps_top [snap [expr {$vdd_a1 + [row_depth mix_ps]}]]
set mix_ns_bot [snap [expr {$mix_ps_top + $gap_phase}]]
set mix_ns_top [snap [expr {$mix_ns_bot + [finger_width mix_ns]}]]
set code_y [snap [expr {$mix_nc_top + [pad_offset mix_nc]}]]
set phase_y [snap [expr {$mix_ns_bot - [pad_offset mix_ns]}]]

# The middle-node bars of the phase NMOS clear its output vias
set out_shift 0.03
set out_y [snap [expr {$mix_ns_bot + max([finger_width mix_ns] / 2 + $out_shift, 0.2)}]]
set mid_bot [snap [expr {max($out_y + 0.145 + 0.19,
    $mix_ns_bot + 0.07 + max([finger_width mix_ns] - 0.14, $strip_min) + 0.19)}]]
set mid_y [snap [expr {$mid_bot + 0.13}]]
set vdd_b0 [snap [expr {max($mid_bot + 0.26 + 0.25, $mix_ns_top + 0.31 + 0.19)}]]
set vdd_b1 [snap [expr {$vdd_b0 + $rail}]]

# The phase bus lies on Metal3 over the mixer rows, which use no Metal3, centred on the phase gate
# pads so that every stub crosses all four lines
set bus0 [snap [expr {$phase_y - 2.5 * $track_pitch - $track / 2}]]
set bus_top [snap [expr {$bus0 + 5 * $track_pitch + $track}]]

# Stack the combiner rows
set pair_p_top [snap [expr {max($vdd_b1 + [row_depth pair_p], $bus_top + 0.2)}]]
set pair_n_bot [snap [expr {$pair_p_top + $gap_pair}]]
set vss_b0 [snap [expr {$pair_n_bot + [row_depth pair_n]}]]
set vss_b1 [snap [expr {$vss_b0 + $rail}]]

# Stack the quarter and merge rows, with room for the middle-node bars under the NMOS stacks
set logic_n_top [snap [expr {max($vss_b1 + [row_depth stop_n],
    [tcl::mathfunc::max {*}[lmap key {quarter_n merge_n} {expr {$vss_b1 + 0.51 + [stack_gap $key] + [finger_width $key]}}]])}]]
proc logic_line {i} { expr {$::logic_n_top + $::line_clear + $i * $::line_pitch} }
set logic_p_bot [snap [expr {[logic_line 3] + $line_clear}]]
set vdd_c0 [snap [expr {$logic_p_bot + [row_depth stop_p quarter_ps quarter_pp merge_p]}]]
set vdd_c1 [snap [expr {$vdd_c0 + $rail}]]

# Stack the driver rows
set drv_p_top [snap [expr {$vdd_c1 + [row_depth drv1_p drv2_p drv3_p]}]]
set drv_n_bot [snap [expr {$drv_p_top + $gap_drive}]]
set drive_gate_y [snap [expr {($drv_p_top + $drv_n_bot) / 2}]]

# Stack the switch and the capacitor
set vss_s0 [snap [expr {$drv_n_bot + [row_depth drv1_n drv2_n drv3_n]}]]
set vss_s1 [snap [expr {$vss_s0 + $strap}]]
set sw_n_bot [snap [expr {$vss_s1 + $clear}]]
set sw_n_top [snap [expr {$sw_n_bot + [finger_width sw_n]}]]
set sw_p_bot [snap [expr {$sw_n_top + $gap}]]
set sw_p_top [snap [expr {$sw_p_bot + [finger_width sw_p]}]]
set vdda_s0 [snap [expr {$sw_p_top + $clear}]]
set vdda_s1 [snap [expr {$vdda_s0 + $strap}]]
set stack_y [snap [expr {$vdda_s1 + 0.5}]]
set plate_half [snap [expr {[lindex $size(unit_cap) 1] / 2.0 + 0.6}]]
set cap_y [snap [expr {$stack_y + 1.4 + $plate_half}]]
set top_plate_half [snap [expr {[lindex $size(unit_cap) 1] / 2.0 - 0.2}]]
set height [snap [expr {$cap_y + $plate_half + 0.5}]]

# Keep the axis where a fifth mixer column would have its middle-node line. A line on VDD there
# stands beside the last phase stub of each half as the middle-node lines stand beside the others.
set centre [mid_x 4]

# Keep the I quarter's line in the merge gate clear of the Q half's start line, which ends at the
# start riser of the mirrored pair
set start_riser [expr {[out_x 2] + 1.02}]
set centre [snap [expr {max($centre, $start_riser + 3.5 * [finger_pitch [finger_width merge_n]] + 0.13 + 0.21 + 0.145)}]]

# Place the quarter row of the I half from the axis outwards, in the coordinates of the half: the
# merge NMOS straddles the axis, then the quarter gate, its stop PMOS and the stop inverter
set merge_p_offset [expr {max(2 * [finger_pitch [finger_width merge_n]], $spread / 2 + [span_of merge_p] / 2)}]
set quarter_x [expr {min($centre - [span_of merge_n 4] / 2 - $spread - [span_of quarter_n 2] / 2,
    $centre - $merge_p_offset - [span_of merge_p] / 2 - $spread - [span_of quarter_ps] / 2)}]
set quarter_stop_x [expr {$quarter_x - [span_of quarter_ps] / 2 - $spread - [span_of quarter_pp] / 2}]
set stop_span [expr {max([span_of stop_n], [span_of stop_p])}]
set stop_x [expr {min($quarter_stop_x - [span_of quarter_pp] / 2 - $spread - $stop_span / 2,
    $quarter_x - [span_of quarter_n 2] / 2 - $spread - $stop_span / 2)}]

# Find the left end of the driver row, drawn from the axis leftwards
set widths [lmap stage {1 2 3} {expr {max([span_of drv${stage}_n], [span_of drv${stage}_p])}}]
set driver_left [expr {$centre - [finger_pitch [widest drv1_n drv1_p]] + [lindex $widths 0] / 2 + $spread}]
foreach width $widths { set driver_left [expr {$driver_left - $spread - $width}] }

# Widen the slice when the quarter row or the driver row needs more than the mixer columns
set margin [snap [expr {max($margin, $spread / 2 - ($stop_x - $stop_span / 2), $spread / 2 - $driver_left)}]]
set pitch [expr {2 * ($centre + $margin)}]
set axis [expr {$centre + $margin}]
puts [format "slice_array: pitch %.2f um, slice height %.2f um" $pitch $height]

# Well spans
set well_mix [list [expr {$mix_pc_bot - [well_reach mix_pc]}] [expr {$mix_ps_top + [well_reach mix_ps]}]]
set well_pair [list [expr {$vdd_b0 - 0.19}] [expr {$pair_p_top + [well_reach pair_p]}]]
set well_drive [list [expr {$logic_p_bot - [well_reach stop_p quarter_ps quarter_pp merge_p]}] \
    [expr {$drv_p_top + [well_reach drv1_p drv2_p drv3_p]}]]

# Track heights, a grounded shield on tracks 0 and 5 and quarter p on track p
proc track_y {i} { expr {$::bus0 + $i * $::track_pitch + $::track / 2} }
proc phase_track {p} { track_y $p }

# Draw the switch row, shared by the slice and the dummy
proc switch_row {} {
    global axis sw_n_bot sw_n_top sw_p_bot sw_p_top vss_s1 vdda_s0
    set sn [device sw_n0 sw_n nmos $axis $sw_n_top top]
    set sp [device sw_p0 sw_p pmos $axis $sw_p_bot bottom]

    # Tie sources to the straps
    foreach i [sources $sn] { tie $sn $i $vss_s1 }
    foreach i [sources $sp] { tie $sp $i $vdda_s0 }
    return [list $sn $sp]
}

proc straps {x0 x1} {
    global vss_s0 vss_s1 vdda_s0 vdda_s1 sw_p_bot
    ptap_rail $x0 $x1 $vss_s0 $vss_s1
    ntap_rail $x0 $x1 $vdda_s0 $vdda_s1
    rect nwell $x0 [expr {$sw_p_bot - 0.31}] $x1 [expr {$vdda_s1 + 0.3}]
}

proc unit_cap {} {
    global axis cap_y plate_half size
    lassign $size(unit_cap) w l
    box [snap [expr {$axis - $plate_half}]]um [snap [expr {$cap_y - $plate_half}]]um \
        [snap [expr {$axis - $plate_half}]]um [snap [expr {$cap_y - $plate_half}]]um
    magic::gencell sg13g2::cap_cmim cu0 w $w l $l
}

# Draw the bottom plate tab and the via stack from Metal2 up to Metal5
proc plate_stack {} {
    global axis stack_y cap_y plate_half
    rect metal3 [expr {$axis - 0.2}] [expr {$stack_y - 0.2}] [expr {$axis + 0.2}] [expr {$stack_y + 0.2}]
    rect metal4 [expr {$axis - 0.2}] [expr {$stack_y - 0.2}] [expr {$axis + 0.2}] [expr {$stack_y + 0.2}]
    rect metal5 [expr {$axis - 0.5}] [expr {$stack_y - 0.3}] [expr {$axis + 0.5}] [expr {$cap_y - $plate_half + 0.3}]
    via via2 $axis $stack_y
    via via3 $axis $stack_y
    via via4 $axis $stack_y
}

# Draw the I half of the slice. The Q half is its mirror image.
load gq_half
puts "slice_array: drawing the half slice"

# Draw the mixers, NAND2 of phase and code bit. The code devices sit in the lower rows and the
# phase devices in the upper rows, so the code lines from below and the phase stubs above never
# run side by side. Columns 0 and 1 select the stop clock, columns 2 and 3 the start clock.
set code_ends [list $code_end $code_end $code_a_y $code_b_y]
for {set j 0} {$j < 4} {incr j} {
    set xm [mid_x $j]
    set xo [out_x $j]
    set xi [input_x $j]
    set nc [device mix_nc$j mix_nc nmos $xo $mix_nc_top top]
    set pc [device mix_pc$j mix_pc pmos [expr {$xo + 0.255}] $mix_pc_bot bottom]
    set ps [device mix_ps$j mix_ps pmos $xo $mix_ps_top top]
    set ns [device mix_ns$j mix_ns nmos $xo $mix_ns_bot bottom]

    # Tie supplies
    foreach i {0 2} { tie $nc $i $vss_a1 }
    tie $pc 1 $vdd_a0
    foreach i {0 2} { tie $ps $i $vdd_a1 }

    # Bring the code bit up to both code gates
    link [gate $pc 0] $nc $pc
    pad_via $xi $code_y
    vline metal2 $xi [lindex $code_ends $j] $code_y

    # Link the phase gates and run the phase stub over all four lines of the bus
    set xs [stub_x $j]
    link [gate $ns 1] $ps $ns
    hline metal1 $phase_y $xi $xs 0.16
    pad_via $xs $phase_y
    vline metal2 $xs [expr {[phase_track 1] - 0.15}] [expr {[phase_track 4] + 0.15}]

    # Run the middle node from the code NMOS drain up to the phase NMOS sources
    set ym [expr {min([dict get $nc y0] + 0.25, [dict get $nc y1] - 0.2)}]
    via via1 $xo $ym 0.26 0.29
    hline metal2 $ym [expr {$xm - 0.1}] [expr {$xo + 0.13}] 0.29
    vline metal2 $xm $ym [expr {$mid_y + 0.145}]
    foreach i {0 2} { vline metal1 [strip $ns $i] [dict get $ns strip_high] [expr {$mid_bot + 0.26}] 0.26 }
    hline metal1 $mid_y [expr {$xm - 0.13}] [expr {$xi + 0.13}] 0.26
    via via1 $xm $mid_y 0.29 0.26

    # Join the three drains on the output line and carry it up to the pair
    set y0 [low_drain_y $pc]
    via via1 [strip $pc 0] $y0 0.32 0.29
    via via1 $xo [high_drain_y $ps] 0.32 0.29
    via via1 $xo $out_y 0.32 0.29
    vline metal2 $xo [expr {$y0 - 0.145}] [expr {$pair_p_top + 0.22}]
}

# Join the code lines of the two A mixers and of the two B mixers under the slice
foreach {first second y} [list 0 2 $code_a_y 1 3 $code_b_y] {
    foreach j [list $first $second] { via2_pad [input_x $j] $y }
    hline metal3 $y [input_x $first] [input_x $second]
}

# Draw the second mux level. Each PMOS pair shares one diffusion (A A B B), and the two
# half-width NMOS stacks share one diffusion with one finger a device (B A B A), so the two
# stacks meet on their common output strip.
set pair_pad_p [expr {$pair_p_top + [pad_offset pair_p]}]
set pair_pad_n [expr {$pair_n_bot - [pad_offset pair_n]}]
set pair_via [expr {$pair_p_top + 0.2}]
set pair_cross [expr {$pair_pad_n - 0.43}]
set start_y [logic_line 1]
set pair_out {}
foreach k {0 1} {
    set xa [out_x [expr {2 * $k}]]
    set xb [out_x [expr {2 * $k + 1}]]
    set cx [expr {$xa + 1.02}]
    set pp [mos pair_p$k pmos [finger_width pair_p] [expr {2 * [fingers pair_p]}] $cx $pair_p_top top 0]
    set pn [mos pair_n$k nmos [finger_width pair_n] 4 $cx $pair_n_bot bottom 0]
    lappend pair_out $cx

    # Tie sources
    foreach i {0 2 4} { tie $pp $i $vdd_b1 }
    foreach i {0 4} { tie $pn $i $vss_b0 }

    # Land the mixer outputs on the PMOS pad bars, A on the left and B on the right
    hline metal1 $pair_pad_p [expr {$xa - 0.145}] [expr {[gate $pp 1] + 0.13}] 0.16
    hline metal1 $pair_pad_p [expr {[gate $pp 2] - 0.13}] [expr {$xb + 0.145}] 0.16
    pad_via $xa $pair_pad_p
    pad_via $xb $pair_pad_p

    # Link the inner gates straight across, A on gate 1 and B on gate 2
    link [gate $pp 1] $pp $pn
    link [gate $pp 2] $pp $pn

    # Cross the outer NMOS gates over on Metal2: gate 0 to B at the pad row, gate 3 to A below it
    pad_via [gate $pn 0] $pair_pad_n -0.215
    pad_via [gate $pn 2] $pair_pad_n
    hline metal2 $pair_pad_n [expr {[gate $pn 0] - 0.145}] [expr {[gate $pn 2] + 0.145}] 0.21
    pad_via [gate $pn 3] $pair_pad_n -0.215
    vline metal2 [gate $pn 3] $pair_cross $pair_pad_n
    hline metal2 $pair_cross [expr {[gate $pn 1] - 0.145}] [expr {[gate $pn 3] + 0.1}] 0.21
    pad_via [gate $pn 1] $pair_cross

    # Join the PMOS drains and take the output up on Metal3 past the NMOS output strip to the
    # quarter row. Raise the output via of a narrow NMOS, so that its Metal2 pad keeps 0.21 um
    # from the gate bar at the pad row.
    set yp [middle $pp]
    foreach i {1 3} { via via1 [strip $pp $i] $yp 0.26 0.29 }
    hline metal2 $yp [expr {[strip $pp 1] - 0.13}] [expr {[strip $pp 3] + 0.13}] 0.29
    vline metal2 $cx $yp $pair_via 0.38
    via2_pad $cx $pair_via
    set yn [expr {max([middle $pn] + 0.05, $pair_pad_n + 0.105 + 0.21 + 0.19)}]
    via via1 $cx $yn 0.26 0.29
    via2_pad $cx $yn
    vline metal3 $cx [expr {$pair_via - 0.145}] [expr {$start_y + 0.1}]

    # Keep the middle-node strips above the minimum Metal1 area
    foreach i {1 3} { vline metal1 [strip $pn $i] [dict get $pn strip_high] [expr {[dict get $pn y1] + 0.05}] 0.26 }
}

# Draw the stop inverter, with its drains joined across the channel on Metal2
set stop_line_y [logic_line 0]
set sn [device stop_n stop_n nmos $stop_x $logic_n_top top]
set sp [device stop_p stop_p pmos $stop_x $logic_p_bot bottom]
foreach i {0 2} {
    tie $sn $i $vss_b1
    tie $sp $i $vdd_c0
}
set link_x [expr {min([strip $sn end], [strip $sp end])}]
link $link_x $sn $sp
set y0 [high_drain_y $sn]
set y1 [low_drain_y $sp]
via via1 $stop_x $y0 0.32 0.29
via via1 $stop_x $y1 0.32 0.29
vline metal2 $stop_x [expr {$y0 - 0.145}] [expr {$y1 + 0.145}] 0.26

# Bring the stop clock over on Metal3 to the inverter's gate link
hline metal3 $start_y $link_x [lindex $pair_out 0] 0.29
via_stack $link_x $start_y

# Draw the quarter gate: one NMOS stack in one diffusion (B A A B) and two PMOS beside each other
set qn [mos quarter_n nmos [finger_width quarter_n] 4 $quarter_x $logic_n_top top 0]
set qs [device quarter_ps quarter_ps pmos $quarter_x $logic_p_bot bottom]
set qp [device quarter_pp quarter_pp pmos $quarter_stop_x $logic_p_bot bottom]
foreach i {0 4} { tie $qn $i $vss_b1 }
stack_bar $qn quarter_n 1 3
foreach dev [list $qs $qp] {
    foreach i [sources $dev] { tie $dev $i $vdd_c0 }
}

# Feed the start clock to the inner gates
pad_bar $qn 1 2
link [gate $qn 1] $qn $qs
via via1 [gate $qn 1] $start_y 0.26 0.29
hline metal2 $start_y [expr {[gate $qn 1] - 0.13}] [lindex $pair_out 1] 0.21
via via2 [lindex $pair_out 1] $start_y

# Feed the inverted stop clock to the outer gates and the stop PMOS
hline metal2 $stop_line_y [expr {$stop_x - 0.13}] [expr {[gate $qn 3] + 0.13}] 0.21
stub_up [gate $qn 0] $qn $stop_line_y
stub_up [gate $qn 3] $qn $stop_line_y
stub_down [gate $qp 1] $qp $stop_line_y

# Join the PMOS drains and take the quarter up from the NMOS output strip on Metal3
set quarter_join_y [expr {$logic_p_bot + 0.2}]
set xs [concat [drain_bar $qp $quarter_join_y] [drain_bar $qs $quarter_join_y]]
hline metal2 $quarter_join_y [lindex $xs 0] [lindex $xs end] 0.29
set y [high_drain_y $qn]
via via1 $quarter_x $y 0.32 0.29
via2_pad $quarter_x $y
via2_pad $quarter_x $quarter_join_y
vline metal3 $quarter_x $y $quarter_join_y
save gq_half

# Draw the slice
load gq_slice
puts "slice_array: drawing the slice"

# Place the I half and its mirror image
box [snap $margin]um 0 [snap $margin]um 0
getcell gq_half child 0 0
box [snap [expr {$pitch - $margin}]]um 0 [snap [expr {$pitch - $margin}]]um 0
getcell gq_half h child 0 0

# Draw rails and wells
ptap_rail 0 $pitch $vss_a0 $vss_a1
ntap_rail 0 $pitch $vdd_a0 $vdd_a1
ntap_rail 0 $pitch $vdd_b0 $vdd_b1
ptap_rail 0 $pitch $vss_b0 $vss_b1
ntap_rail 0 $pitch $vdd_c0 $vdd_c1
foreach span [list $well_mix $well_pair $well_drive] { rect nwell 0 [lindex $span 0] $pitch [lindex $span 1] }
straps 0 $pitch

# Tie the line between the two last phase stubs to the VDD rail below them
set y [expr {($vdd_a0 + $vdd_a1) / 2}]
vline metal2 $axis $y [expr {[phase_track 4] + 0.15}]
via via1 $axis $y 0.29 0.29

# Draw the merge gate on the axis. The NMOS stacks share one diffusion, two fingers a device
# (Q I I Q I Q Q I), and each PMOS stands over the NMOS gates of its own input.
set i_line [logic_line 1]
set quarter_line [logic_line 2]
set q_line [logic_line 3]
set mn [mos merge_n nmos [finger_width merge_n] 8 $axis $logic_n_top top 0]
set mi [device merge_pi merge_p pmos [expr {$axis - $merge_p_offset}] $logic_p_bot bottom]
set mq [device merge_pq merge_p pmos [expr {$axis + $merge_p_offset}] $logic_p_bot bottom]
foreach i {0 4 8} { tie $mn $i $vss_b1 }
stack_bar $mn merge_n 1 3
stack_bar $mn merge_n 5 7
foreach dev [list $mi $mq] {
    foreach i [sources $dev] { tie $dev $i $vdd_c0 }
}

# Bring both quarters in on the same line from their Metal3 risers, so each passes its own start
# line alike, and step them apart at the same distance from the axis: the I quarter down to its
# line in the merge gate and the Q quarter up to its own.
set xi [expr {$margin + $quarter_x}]
set xq [expr {$pitch - $xi}]
set step_i [expr {$margin + [lindex $pair_out 1] + 0.145 + 0.25 + 0.145}]
set step_q [expr {$pitch - $step_i}]
hline metal2 $quarter_line $xi $step_i 0.21
hline metal2 $quarter_line $step_q $xq 0.21
foreach x [list $xi $xq] { via via2 $x $quarter_line }
foreach x [list $step_i $step_q] y [list $i_line $q_line] {
    via via2 $x $quarter_line
    vline metal3 $x $quarter_line $y
    via via2 $x $y
}
hline metal2 $i_line $step_i [expr {[gate $mn 7] + 0.13}] 0.21
hline metal2 $q_line [expr {[gate $mn 0] - 0.13}] $step_q 0.21

# Tap the lines from the gates
pad_bar $mn 1 2
pad_bar $mn 5 6
link [gate $mn 1] $mn $mi
link [gate $mn 6] $mn $mq
via via1 [gate $mn 1] $i_line 0.26 0.29
via via1 [gate $mn 6] $q_line 0.26 0.29
foreach i {4 7} { stub_up [gate $mn $i] $mn $i_line }
foreach i {0 3} { stub_up [gate $mn $i] $mn $q_line }

# Join the drains on the PMOS and rise to the driver on the axis
set ym [low_drain_y $mi]
set xs [concat [drain_bar $mi $ym] [drain_bar $mq $ym]]
hline metal2 $ym [lindex $xs 0] [lindex $xs end] 0.29
set y [high_drain_y $mn]
foreach i {2 6} {
    set x [strip $mn $i]
    via via1 $x $y 0.32 0.29
    via2_pad $x $y
    via2_pad $x $ym
    vline metal3 $x $y $ym
}
vline metal2 $axis $ym $drive_gate_y 0.26

# Draw the driver inverters from the axis leftwards, each with its gate link on its right strip
set drivers {}
set x [expr {$axis - [finger_pitch [widest drv1_n drv1_p]]}]
set previous 0
foreach stage {1 2 3} {
    set width [expr {max([span_of drv${stage}_n], [span_of drv${stage}_p])}]
    if {$stage > 1} { set x [expr {$x - $previous / 2 - $spread - $width / 2}] }
    set previous $width
    set dn [device drv${stage}_n drv${stage}_n nmos $x $drv_n_bot bottom]
    set dp [device drv${stage}_p drv${stage}_p pmos $x $drv_p_top top]
    foreach i [sources $dn] { tie $dn $i $vss_s0 }
    foreach i [sources $dp] { tie $dp $i $vdd_c1 }
    set link_x [expr {min([strip $dn end], [strip $dp end])}]
    link $link_x $dp $dn
    pad_via $link_x $drive_gate_y
    lappend drivers $x $link_x $dn $dp
}
lassign $drivers drv1_x link1_x d1n d1p drv2_x link2_x d2n d2p drv3_x link3_x d3n d3p

# Take drive1 and drive2 across the channel into the next gate link
foreach dn [list $d1n $d2n] dp [list $d1p $d2p] next [list $link2_x $link3_x] {
    set x [strip $dn 1]
    set y0 [drain_via $dp 1]
    set y1 [drain_via $dn 1]
    vline metal2 $x [expr {$y0 - 0.145}] [expr {$y1 + 0.145}] 0.26
    hline metal2 $drive_gate_y [expr {$next - 0.145}] [expr {$x + 0.13}] 0.29
}

# Join the last inverter's drains and run drive up to the switch
set drive_y [expr {($sw_n_top + $sw_p_bot) / 2}]
set yp [expr {[dict get $d3p strip_low] + 0.145}]
set drains {}
foreach i [drains $d3p] { lappend drains [strip $d3p $i] }
foreach x $drains { via via1 $x $yp 0.26 0.29 }
hline metal2 $yp [expr {[lindex $drains 0] - 0.13}] [expr {[lindex $drains end] + 0.13}] 0.29
drain_via $d3n 1
vline metal2 $drv3_x [expr {$yp - 0.145}] $drive_y 0.26

# Draw the switch with its gates joined across the channel
lassign [switch_row] sn sp
set bar_y0 [lindex [dict get $sn pad] 0]
set bar_y1 [lindex [dict get $sp pad] 1]
rect metal1 [expr {[strip $sn 0] - 0.1}] $bar_y0 [expr {[strip $sn end] + 0.1}] $bar_y1
rect metal1 [expr {$drv3_x - 0.145}] [expr {$drive_y - 0.145}] [strip $sn 0] [expr {$drive_y + 0.145}]
via via1 $drv3_x $drive_y 0.26 0.29

# Double every drain strip on Metal2, joined below and above the PMOS
set drains {}
foreach i [drains $sp] { lappend drains [strip $sp $i] }
foreach x $drains {
    for {set y [expr {[dict get $sp strip_low] + 0.145}]} {$y < [dict get $sp strip_high] - 0.1} {set y [expr {$y + 0.55}]} {
        via via1 $x $y 0.26 0.29
    }
    vline metal2 $x [dict get $sp strip_low] [expr {$stack_y + 0.2}] 0.26
}
set xl [expr {[lindex $drains 0] - 0.13}]
set xr [expr {[lindex $drains end] + 0.13}]
rect metal2 $xl [dict get $sp strip_low] $xr [expr {[dict get $sp strip_low] + 0.29}]
rect metal2 $xl [expr {$stack_y - 0.2}] $xr [expr {$stack_y + 0.2}]
set xn [strip $sn 1]
for {set y [expr {[dict get $sn strip_low] + 0.145}]} {$y < [dict get $sn strip_high] - 0.1} {set y [expr {$y + 0.55}]} {
    via via1 $xn $y 0.26 0.29
}
vline metal2 $xn [dict get $sn strip_low] [dict get $sp strip_low] 0.26

# Place the unit capacitor over the switch
unit_cap
plate_stack
save gq_slice

# Draw the dummy
load gq_dummy
puts "slice_array: drawing the dummy"
straps 0 $pitch
lassign [switch_row] sn sp

# Tie drains to their own supply and turn the gates off
tie $sn 1 $vss_s1
foreach i [drains $sp] { tie $sp $i $vdda_s0 }
set side [expr {[strip $sn end] + 0.55}]
lassign [dict get $sn pad] y0 y1
rect metal1 [expr {[strip $sn 0] - 0.1}] $y0 [expr {$side + 0.15}] $y1
vline metal1 $side $vss_s0 $y1 0.3
set side [expr {[strip $sp end] + 0.5}]
lassign [dict get $sp pad] y0 y1
rect metal1 [expr {[strip $sp 0] - 0.1}] $y0 [expr {$side + 0.15}] $y1
vline metal1 $side $y0 $vdda_s1 0.3

# Ground both capacitor plates through the bottom plate tab
unit_cap
plate_stack
set x [expr {$axis - 2.4}]
rect metal2 $x [expr {$stack_y - 0.2}] $axis [expr {$stack_y + 0.2}]
vline metal2 $x [expr {$vss_s0 + 0.2}] [expr {$stack_y + 0.2}] 0.4
via via1 $x [expr {($vss_s0 + $vss_s1) / 2}] 0.29 0.29
set tv_y [expr {$stack_y + 0.75}]
rect metal6 [expr {$axis - 0.82}] [expr {$tv_y - 0.82}] [expr {$axis + 0.82}] [expr {$cap_y - $top_plate_half + 0.5}]
via via5 $axis $tv_y 0.7 0.7
save gq_dummy

# Place the array
load slice_array
puts "slice_array: placing 32 slices and two dummies"
for {set k -1} {$k <= 32} {incr k} {
    box [snap [expr {$k * $pitch}]]um 0 [snap [expr {$k * $pitch}]]um 0
    if {$k < 0 || $k > 31} {
        getcell gq_dummy child 0 0
    } else {
        getcell gq_slice child 0 0
    }
}

# Extend the rails past the dummies to the end ties
set left_vss [expr {-$pitch - 1.2}]
set left_vdd [expr {-$pitch - 0.5}]
set right_vss [expr {33 * $pitch + 1.2}]
set right_vdd [expr {33 * $pitch + 0.5}]
set ground_rails [list $vss_a0 $vss_a1 $vss_b0 $vss_b1 $vss_s0 $vss_s1]
set supply_rails [list $vdd_a0 $vdd_a1 $vdd_b0 $vdd_b1 $vdd_c0 $vdd_c1]
foreach {y0 y1} $ground_rails {
    rect metal1 [expr {$left_vss - 0.3}] $y0 [expr {$right_vss + 0.3}] $y1
}
foreach {y0 y1} $supply_rails {
    rect metal1 [expr {$left_vdd - 0.3}] $y0 [expr {$right_vdd + 0.3}] $y1
}
rect metal1 [expr {-$pitch}] $vdda_s0 [expr {33 * $pitch}] $vdda_s1

# Extend the wells past the tap ends
foreach span [list $well_mix $well_pair $well_drive] {
    rect nwell -0.5 [lindex $span 0] [expr {32 * $pitch + 0.5}] [lindex $span 1]
}
rect nwell [expr {-$pitch - 0.5}] [expr {$sw_p_bot - 0.31}] [expr {33 * $pitch + 0.5}] [expr {$vdda_s1 + 0.3}]

# Tie every ground rail and both shields together at both ends, and the VDD rails
foreach x [list $left_vss $right_vss] {
    vline metal2 $x [expr {$vss_a0 + 0.05}] [expr {$vss_s1 - 0.05}] 0.5
    foreach {y0 y1} $ground_rails {
        via via1 $x [expr {($y0 + $y1) / 2}] 0.29 0.29
    }
    foreach i {0 5} { via via2 $x [track_y $i] 0.29 0.2 }
}
foreach x [list $left_vdd $right_vdd] {
    vline metal2 $x [expr {$vdd_a0 + 0.05}] [expr {$vdd_c1 - 0.05}] 0.4
    foreach {y0 y1} $supply_rails {
        via via1 $x [expr {($y0 + $y1) / 2}] 0.29 0.29
    }
}

# Draw the grounded shields and each group's four phase lines, PH1 to PH4 in order, so that no
# line runs beside its complement
foreach i {0 5} {
    hline metal3 [track_y $i] [expr {$left_vss - 0.15}] [expr {$right_vss + 0.15}] $track
}
for {set g 0} {$g < 8} {incr g} {
    set x0 [expr {4 * $g * $pitch + 0.15}]
    set x1 [expr {4 * ($g + 1) * $pitch - 0.1}]
    for {set p 1} {$p <= 4} {incr p} {
        hline metal3 [phase_track $p] $x0 $x1 $track
        label_at P${p}_$g metal3 [expr {$x0 + 0.3}] [phase_track $p]
    }
}

# Tap the phase lines and label the code lines. Mixer columns 0 to 3 take P2, P4, P1 and P3 in
# the I half and P3, P1, P2 and P4 in the Q half.
puts "slice_array: phase taps and code lines"
set i_phases {2 4 1 3}
set q_phases {3 1 2 4}
for {set k 0} {$k < 32} {incr k} {
    set left [expr {$k * $pitch + $margin}]
    set right [expr {($k + 1) * $pitch - $margin}]
    for {set j 0} {$j < 4} {incr j} {
        via via2 [expr {$left + [stub_x $j]}] [phase_track [lindex $i_phases $j]] 0.2 0.2
        via via2 [expr {$right - [stub_x $j]}] [phase_track [lindex $q_phases $j]] 0.2 0.2
    }
    label_at T1_$k metal2 [expr {$left + [input_x 0]}] $pin_y
    label_at T3_$k metal2 [expr {$left + [input_x 1]}] $pin_y
    label_at T2_$k metal2 [expr {$right - [input_x 0]}] $pin_y
    label_at T4_$k metal2 [expr {$right - [input_x 1]}] $pin_y
}

# Join the top plates with a narrow TopMetal1 spine from the first unit to the last
rect metal6 $axis [expr {$cap_y - $spine / 2}] [expr {31 * $pitch + $axis}] [expr {$cap_y + $spine / 2}]
label_at OUT metal6 [expr {16 * $pitch}] $cap_y

# Label the supply pins
label_at VSS metal1 [expr {$left_vss - 0.1}] [expr {($vss_a0 + $vss_a1) / 2}]
label_at VDD metal1 [expr {$left_vdd}] [expr {($vdd_a0 + $vdd_a1) / 2}]
label_at VDDA metal1 [expr {-$pitch + 0.5}] [expr {($vdda_s0 + $vdda_s1) / 2}]

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "slice_array: %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
save slice_array
gds write slice_array.gds
puts "slice_array: wrote [file normalize slice_array.gds]"
quit -noprompt
