# Slice array layout

# Device sizes from cells/slice.spice: total width and length in um, fingers
array set size {
    mix_ps   {1.0  0.13 2}
    mix_pc   {0.3  0.13 1}
    mix_ns   {0.7  0.13 2}
    mix_nc   {1.38 0.13 2}
    pair_p   {1.22 0.13 2}
    pair_n   {0.59 0.13 1}
    nor_p    {0.92 0.13 2}
    nor_n    {0.64 0.13 2}
    drv1_n   {0.58 0.13 1}
    drv1_p   {1.32 0.13 2}
    drv2_n   {0.9  0.13 2}
    drv2_p   {2.1  0.13 2}
    drv3_n   {1.48 0.13 2}
    drv3_p   {3.52 0.13 2}
    drv4_n   {2.62 0.13 2}
    drv4_p   {5.76 0.13 4}
    sw_n     {5.0  0.13 2}
    sw_p     {13.5 0.13 6}
    unit_cap {4.4  4.4  1}
}

# Schematic devices behind each entry
array set instances {
    mix_ps   {slice_nand2 xmps}
    mix_pc   {slice_nand2 xmpc}
    mix_ns   {slice_nand2 xmns}
    mix_nc   {slice_nand2 xmnc}
    pair_p   {slice_pair xmpa xmpb}
    pair_n   {slice_pair xmna xmnb xmnc xmnd}
    nor_p    {slice_nor2 xmpa xmpb xmpc xmpd}
    nor_n    {slice_nor2 xmna xmnb}
    drv1_n   {slice xmd1n}
    drv1_p   {slice xmd1p}
    drv2_n   {slice xmd2n}
    drv2_p   {slice xmd2p}
    drv3_n   {slice xmd3n}
    drv3_p   {slice xmd3p}
    drv4_n   {slice xmd4n}
    drv4_p   {slice xmd4p}
    sw_n     {slice xmsn}
    sw_p     {slice xmsp}
    unit_cap {slice xcu}
}

# Floorplan in um
set pitch 8.4
set rail 0.6
set clear 0.35
set strap 1.2
set track 0.2
set track_pitch 0.61
set spine 2.0
set finger 0.51

# Gate channels between facing rows
set gap_code 1.0
set gap_phase 1.0
set gap_pair 1.4
set gap_select 1.9
set gap_drive 1.3
set gap 1.3

# Mixer columns of 2.1 um, each with its middle-node line, output line, code line and phase stub.
# The middle-node line and the phase stub keep 0.6 um from the output line.
set column_width 2.1
proc mid_x {j} { expr {$::column_width * $j + 0.21} }
proc out_x {j} { expr {$::column_width * $j + 1.05} }
proc input_x {j} { expr {$::column_width * $j + 1.56} }
proc stub_x {j} { expr {$::column_width * $j + 1.84} }

# Combiner and driver positions
set nor_p_left 1.3
set nor_n_left 2.4
set select_x 5.9
set drv1_x 6.8
set drv2_x [expr {$drv1_x - $finger}]
set drv3_x [expr {$drv2_x - 1.8}]
set drv4_x 2.2
set switch_x 4.4

puts "slice_array: pitch $pitch um"

# Delete earlier cells first, because load would bring back their instances
foreach cell {gq_slice gq_dummy slice_array} { file delete -- $cell.mag }

# Check the table against the schematic
proc schematic_devices {path} {
    set devices [dict create]
    set subckt ""
    set file [open $path]
    foreach line [split [read $file] \n] {
        set line [string tolower [string trim $line]]
        if {[string match .subckt* $line]} { set subckt [lindex $line 1]; continue }
        if {![string match x* $line]} { continue }
        set values [dict create ng 1]
        foreach word $line {
            if {[regexp {^(w|l|ng)=([0-9.]+)u?$} $word -> key value]} { dict set values $key $value }
        }
        dict set devices $subckt [lindex $line 0] $values
    }
    close $file
    return $devices
}

set schematic [schematic_devices [file join [file dirname [info script]] .. cells slice.spice]]
foreach key [array names instances] {
    lassign $size($key) w l nf
    set names [lassign $instances($key) subckt]
    foreach name $names {
        if {![dict exists $schematic $subckt $name]} { error "slice_array: $subckt $name is not in cells/slice.spice" }
        set values [dict get $schematic $subckt $name]
        if {$key eq "unit_cap"} { dict set values ng 1 }
        if {abs([dict get $values w] - $w) > 1e-6 || abs([dict get $values l] - $l) > 1e-6 || [dict get $values ng] != $nf} {
            error "slice_array: $key is $size($key) here but $values in $subckt $name"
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

# Place a transistor of nf fingers of width wf by its centre and the Activ edge that faces its
# gate channel, and return the strip and gate positions, the ends of its Metal1 strips and the
# height of its gate pads. With conn 0 every finger keeps a gate pad of its own.
proc mos {name type wf nf cx edge pads {conn 1}} {
    set wa [expr {0.30 + 0.51 * $nf}]
    set ax [expr {$cx - $wa / 2}]
    if {$pads eq "top"} {
        set ay0 [expr {$edge - $wf}]
        set pad [list [expr {$edge + 0.14}] [expr {$edge + 0.30}]]
        set topc 1; set botc 0
    } else {
        set ay0 $edge
        set pad [list [expr {$edge - 0.30}] [expr {$edge - 0.14}]]
        set topc 0; set botc 1
    }
    set ay1 [expr {$ay0 + $wf}]

    # Offset the box by the generator's margins, measured on its output
    if {$type eq "nmos"} {
        set bx $ax
        set by [expr {$ay0 - ($topc ? 0.18 : 0.37)}]
    } else {
        set bx [expr {$ax - 0.31}]
        set by [expr {$ay0 - ($topc ? 0.31 : 0.37)}]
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
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$ax + 0.15 + 0.51 * $i}] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$ax + 0.405 + 0.51 * $i}] }
    return [dict create strips $strips gates $gates y0 $ay0 y1 $ay1 pad $pad \
        strip_low [expr {$ay0 + 0.07}] strip_high [expr {$ay1 - 0.07}]]
}

# Place a device of the table with its own fingers
proc device {name key type cx edge pads {conn 1}} {
    mos $name $type [finger_width $key] [fingers $key] $cx $edge $pads $conn
}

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

proc fingers {key} { lindex $::size($key) 2 }
proc finger_width {key} { expr {[lindex $::size($key) 0] / double([lindex $::size($key) 2])} }
proc widest {args} { tcl::mathfunc::max {*}[lmap key $args {finger_width $key}] }

# Check the finger counts that this floorplan is drawn for
foreach {key count} {mix_ps 2 mix_pc 1 mix_ns 2 mix_nc 2 pair_p 2 pair_n 1 nor_p 2 nor_n 2
        drv1_n 1 drv1_p 2 drv2_n 2 drv2_p 2 drv3_n 2 drv3_p 2 drv4_n 2 drv4_p 4} {
    if {[fingers $key] != $count} { error "slice_array: $key needs $count fingers in this floorplan" }
}
foreach key {sw_n sw_p} {
    if {[fingers $key] % 2} { error "slice_array: $key needs an even finger count for shared drains" }
}

# Stack the mixer rows: code NMOS, code PMOS, VDD rail, phase PMOS, phase NMOS
set vss_a0 0.3
set vss_a1 [expr {$vss_a0 + $rail}]
set mix_nc_top [expr {$vss_a1 + $clear + [finger_width mix_nc]}]
set mix_pc_bot [expr {$mix_nc_top + $gap_code}]
set mix_pc_top [expr {$mix_pc_bot + [finger_width mix_pc]}]
set vdd_a0 [expr {$mix_pc_top + $clear}]
set vdd_a1 [expr {$vdd_a0 + $rail}]
set mix_ps_top [expr {$vdd_a1 + $clear + [finger_width mix_ps]}]
set mix_ns_bot [expr {$mix_ps_top + $gap_phase}]
set mix_ns_top [expr {$mix_ns_bot + [finger_width mix_ns]}]

# The middle-node bars of the phase NMOS clear its output vias
set out_shift 0.03
set mid_bot [expr {$mix_ns_bot + [finger_width mix_ns] / 2 + $out_shift + 0.145 + 0.19}]
set mid_y [expr {$mid_bot + 0.13}]
set vdd_b0 [expr {max($mid_bot + 0.26 + 0.25, $mix_ns_top + 0.31 + 0.19)}]
set vdd_b1 [expr {$vdd_b0 + $rail}]

# The phase bus lies on Metal3 from the code PMOS up, over rows that use no Metal3. Its lines
# cross the phase stubs, which rise from the gate vias between the phase rows.
set bus0 [expr {$mix_pc_bot - 0.05}]
set bus_top [expr {$bus0 + 8 * $track_pitch + $track}]

# Stack the combiner and driver rows
set pair_p_top [expr {max($vdd_b1 + $clear + [finger_width pair_p], $bus_top + 0.2)}]
set pair_n_bot [expr {$pair_p_top + $gap_pair}]
set pair_n_top [expr {$pair_n_bot + [finger_width pair_n]}]
set vss_b0 [expr {$pair_n_top + $clear}]
set vss_b1 [expr {$vss_b0 + $rail}]
set sel_n_top [expr {$vss_b1 + $clear + [widest nor_n drv1_n]}]
set sel_p_bot [expr {$sel_n_top + $gap_select}]
set sel_p_top [expr {$sel_p_bot + [widest nor_p drv1_p]}]
set nor_mid_bot [expr {$sel_p_bot + max([finger_width nor_p] + 0.17, 0.26 + 0.145 + 0.18)}]
set vdd_c0 [expr {max($sel_p_top + $clear, $nor_mid_bot + 0.26 + 0.25)}]
set vdd_c1 [expr {$vdd_c0 + $rail}]
set drv_p_top [expr {$vdd_c1 + $clear + [widest drv2_p drv3_p drv4_p]}]
set drv_n_bot [expr {$drv_p_top + $gap_drive}]
set drv_n_top [expr {$drv_n_bot + [widest drv2_n drv3_n drv4_n]}]

# Stack the switch and the capacitor
set vss_s0 [expr {$drv_n_top + $clear}]
set vss_s1 [expr {$vss_s0 + $strap}]
set sw_n_bot [expr {$vss_s1 + $clear}]
set sw_n_top [expr {$sw_n_bot + [finger_width sw_n]}]
set sw_p_bot [expr {$sw_n_top + $gap}]
set sw_p_top [expr {$sw_p_bot + [finger_width sw_p]}]
set vdda_s0 [expr {$sw_p_top + $clear}]
set vdda_s1 [expr {$vdda_s0 + $strap}]
set stack_y [expr {$vdda_s1 + 0.5}]
set plate_half [expr {[lindex $size(unit_cap) 1] / 2.0 + 0.6}]
set cap_y [expr {$stack_y + 1.4 + $plate_half}]
set top_plate_half [expr {[lindex $size(unit_cap) 1] / 2.0 - 0.2}]
set height [expr {$cap_y + $plate_half + 0.5}]
puts [format "slice_array: slice height %.2f um" $height]

# Well spans
set well_mix [list [expr {$mix_pc_bot - 0.31}] [expr {$mix_ps_top + 0.31}]]
set well_pair [list [expr {$vdd_b0 - 0.19}] [expr {$pair_p_top + 0.31}]]
set well_drive [list [expr {$sel_p_bot - 0.31}] [expr {$drv_p_top + 0.31}]]

# Track heights, quarter p on odd track 2p - 1 between grounded shields
proc track_y {i} { expr {$::bus0 + $i * $::track_pitch + $::track / 2} }
proc phase_track {p} { track_y [expr {2 * $p - 1}] }

# Draw the switch row, shared by the slice and the dummy
proc switch_row {} {
    global switch_x sw_n_bot sw_n_top sw_p_bot sw_p_top vss_s1 vdda_s0
    set sn [device sw_n0 sw_n nmos $switch_x $sw_n_top top]
    set sp [device sw_p0 sw_p pmos $switch_x $sw_p_bot bottom]

    # Tie sources to the straps
    for {set i 0} {$i <= [fingers sw_n]} {incr i 2} { tie $sn $i $vss_s1 }
    for {set i 0} {$i <= [fingers sw_p]} {incr i 2} { tie $sp $i $vdda_s0 }
    return [list $sn $sp]
}

proc straps {x0 x1} {
    global vss_s0 vss_s1 vdda_s0 vdda_s1 sw_p_bot
    ptap_rail $x0 $x1 $vss_s0 $vss_s1
    ntap_rail $x0 $x1 $vdda_s0 $vdda_s1
    rect nwell $x0 [expr {$sw_p_bot - 0.31}] $x1 [expr {$vdda_s1 + 0.3}]
}

proc unit_cap {} {
    global switch_x cap_y plate_half size
    lassign $size(unit_cap) w l
    box [snap [expr {$switch_x - $plate_half}]]um [snap [expr {$cap_y - $plate_half}]]um \
        [snap [expr {$switch_x - $plate_half}]]um [snap [expr {$cap_y - $plate_half}]]um
    magic::gencell sg13g2::cap_cmim cu0 w $w l $l
}

# Draw the bottom plate tab and the via stack from Metal2 up to Metal5
proc plate_stack {} {
    global switch_x stack_y cap_y plate_half
    rect metal3 [expr {$switch_x - 0.2}] [expr {$stack_y - 0.2}] [expr {$switch_x + 0.2}] [expr {$stack_y + 0.2}]
    rect metal4 [expr {$switch_x - 0.2}] [expr {$stack_y - 0.2}] [expr {$switch_x + 0.2}] [expr {$stack_y + 0.2}]
    rect metal5 [expr {$switch_x - 0.5}] [expr {$stack_y - 0.3}] [expr {$switch_x + 0.5}] [expr {$cap_y - $plate_half + 0.3}]
    via via2 $switch_x $stack_y
    via via3 $switch_x $stack_y
    via via4 $switch_x $stack_y
}

# Draw the slice
load gq_slice
puts "slice_array: drawing the slice"

# Draw rails and wells
ptap_rail 0 $pitch $vss_a0 $vss_a1
ntap_rail 0 $pitch $vdd_a0 $vdd_a1
ntap_rail 0 $pitch $vdd_b0 $vdd_b1
ptap_rail 0 $pitch $vss_b0 $vss_b1
ntap_rail 0 $pitch $vdd_c0 $vdd_c1
foreach span [list $well_mix $well_pair $well_drive] { rect nwell 0 [lindex $span 0] $pitch [lindex $span 1] }
straps 0 $pitch

# Draw the mixers, NAND2 of phase and code bit. The code devices sit in the lower rows and the
# phase devices in the upper rows, so the code lines from below and the phase stubs above never
# run side by side.
set code_y [expr {$mix_nc_top + 0.22}]
set phase_y [expr {$mix_ns_bot - 0.22}]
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
    vline metal2 $xi 0 $code_y

    # Link the phase gates and run the phase stub from the upper bar over all four lines of the bus
    set xs [stub_x $j]
    link [gate $ns 1] $ps $ns
    hline metal1 $phase_y $xi $xs 0.16
    pad_via $xs $phase_y
    vline metal2 $xs [expr {[phase_track 1] - 0.15}] [expr {[phase_track 4] + 0.15}]

    # Run the middle node from the code NMOS drain up to the phase NMOS sources
    set ym [expr {[dict get $nc y0] + 0.25}]
    via via1 $xo $ym 0.26 0.29
    hline metal2 $ym [expr {$xm - 0.1}] [expr {$xo + 0.13}] 0.29
    vline metal2 $xm $ym [expr {$mid_y + 0.145}]
    foreach i {0 2} { vline metal1 [strip $ns $i] [dict get $ns strip_high] [expr {$mid_bot + 0.26}] 0.26 }
    hline metal1 $mid_y [expr {$xm - 0.13}] [expr {$xi + 0.13}] 0.26
    via via1 $xm $mid_y 0.29 0.26

    # Join the three drains on the output line and carry it up to the pair
    set y0 [drain_via $pc 0 0.04]
    drain_via $ps 1
    drain_via $ns 1 $out_shift
    vline metal2 $xo [expr {$y0 - 0.145}] [expr {$pair_p_top + 0.22}]
}

# Draw the first combiner level. Each PMOS pair shares one diffusion (A A B B), and the two
# half-width NMOS stacks share one diffusion with one finger a device (B A B A), so the two
# stacks meet on their common output strip.
set pair_pad_p [expr {$pair_p_top + 0.22}]
set pair_pad_n [expr {$pair_n_bot - 0.22}]
set pair_via [expr {$pair_p_top + 0.2}]
set pair_cross [expr {$pair_pad_n - 0.43}]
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

    # Join the PMOS drains and take the output up on Metal3 to the NMOS output strip
    set yp [middle $pp]
    foreach i {1 3} { via via1 [strip $pp $i] $yp 0.26 0.29 }
    hline metal2 $yp [expr {[strip $pp 1] - 0.13}] [expr {[strip $pp 3] + 0.13}] 0.29
    vline metal2 $cx $yp $pair_via 0.38
    via2_pad $cx $pair_via
    set yn [expr {[middle $pn] + 0.05}]
    via via1 $cx $yn 0.26 0.29
    via2_pad $cx $yn
    vline metal3 $cx [expr {$pair_via - 0.145}] [expr {$yn + 0.145}]

    # Keep the middle-node strips above the minimum Metal1 area
    foreach i {1 3} { vline metal1 [strip $pn $i] [dict get $pn strip_high] [expr {[dict get $pn y1] + 0.05}] 0.26 }
}

# Draw the NOR2. The PMOS stacks share one diffusion, two fingers a device (B A A B A B B A),
# and the NMOS share one diffusion (A A B B).
set sel_pad_n [expr {$sel_n_top + 0.22}]
set sel_pad_p [expr {$sel_p_bot - 0.22}]
set sel_via_a [expr {$sel_n_top + 0.35}]
set sel_line_b [expr {$sel_n_top + 0.75}]
set sel_line_a [expr {$sel_n_top + 1.3}]
set nor_p_x [expr {$nor_p_left + (0.30 + 0.51 * 4 * [fingers nor_p]) / 2}]
set nor_n_x [expr {$nor_n_left + (0.30 + 0.51 * 2 * [fingers nor_n]) / 2}]
set np [mos nor_p pmos [finger_width nor_p] [expr {4 * [fingers nor_p]}] $nor_p_x $sel_p_bot bottom 0]
set nn [mos nor_n nmos [finger_width nor_n] [expr {2 * [fingers nor_n]}] $nor_n_x $sel_n_top top 0]
foreach i {0 4 8} { tie $np $i $vdd_c0 }
foreach i {0 2 4} { tie $nn $i $vss_b1 }

# Join the middle nodes above the PMOS, between the source ties
foreach {first second} {1 3 5 7} {
    foreach i [list $first $second] { vline metal1 [strip $np $i] [dict get $np strip_high] [expr {$nor_mid_bot + 0.26}] 0.26 }
    hline metal1 [expr {$nor_mid_bot + 0.13}] [expr {[strip $np $first] - 0.13}] [expr {[strip $np $second] + 0.13}] 0.26
}

# Gather input A on a Metal2 line in the middle of the channel and input B on a Metal1 line below
# it. Line A keeps 0.6 um from the output bar over the PMOS, which would add its Miller charge.
set xa [lindex $pair_out 0]
set xb [strip $np 6]
pad_bar $nn 0 1
pad_bar $nn 2 3
pad_bar $np 1 2
pad_bar $np 5 6
pad_via [strip $np 2] $sel_pad_p
foreach x [list [gate $np 4] [gate $np 7]] { pad_via $x $sel_pad_p -0.215 }
foreach x [list [strip $np 2] [gate $np 4] [gate $np 7]] { vline metal2 $x $sel_line_a $sel_pad_p 0.29 }
hline metal2 $sel_line_a [expr {$xa - 0.145}] [expr {[gate $np 7] + 0.1}] 0.21
vline metal1 [strip $nn 1] $sel_pad_n [expr {$sel_via_a + 0.105}] 0.26
pad_via [strip $nn 1] $sel_via_a
vline metal2 [strip $nn 1] $sel_via_a $sel_line_a
foreach x [list [gate $np 0] [gate $np 3] [strip $np 6]] { vline metal1 $x $sel_line_b $sel_pad_p 0.26 }
vline metal1 [strip $nn 3] $sel_pad_n $sel_line_b 0.26
hline metal1 $sel_line_b [expr {[gate $np 0] - 0.13}] [expr {$xb + 0.145}] 0.21

# Bring pair01 straight up onto line A, and jog pair23 over the ground rail onto line B
set yr [expr {($vss_b0 + $vss_b1) / 2}]
vline metal3 $xa [expr {$pair_n_bot + 0.3}] $sel_line_a
via via2 $xa $sel_line_a 0.29 0.21
vline metal3 [lindex $pair_out 1] [expr {$pair_n_bot + 0.3}] $yr
hline metal3 $yr $xb [expr {[lindex $pair_out 1] + 0.1}]
vline metal3 $xb [expr {$yr - 0.1}] $sel_line_b
via2_pad $xb $sel_line_b
pad_via $xb $sel_line_b

# Draw the first driver inverter
set d1n [device drv1_n drv1_n nmos [expr {$drv1_x - 0.255}] $sel_n_top top]
set d1p [device drv1_p drv1_p pmos $drv1_x $sel_p_bot bottom]
tie $d1n 0 $vss_b1
foreach i {0 2} { tie $d1p $i $vdd_c0 }
link [gate $d1n 0] $d1n $d1p

# Join the NOR drains round the NOR on Metal2 and feed the driver gate link beside it
set yp [expr {$sel_p_bot + max([finger_width nor_p] / 2 + 0.03, 0.26)}]
set yn [expr {$sel_n_top - [finger_width nor_n] / 2 - 0.03}]
foreach i {2 6} { via via1 [strip $np $i] $yp 0.32 0.29 }
foreach i {1 3} { via via1 [strip $nn $i] $yn 0.32 0.29 }
hline metal2 $yp [expr {[strip $np 2] - 0.16}] [expr {$select_x + 0.1}] 0.29
hline metal2 $yn [expr {[strip $nn 1] - 0.16}] [expr {$select_x + 0.1}] 0.29
vline metal2 $select_x $yn $yp
hline metal1 $sel_line_b [expr {$select_x - 0.145}] [expr {[gate $d1n 0] + 0.13}] 0.21
pad_via $select_x $sel_line_b

# Carry drive1 up from both drains to the second driver
set y1 [drain_via $d1n 1]
drain_via $d1p 1
set drive_gate_y [expr {($drv_p_top + $drv_n_bot) / 2}]
vline metal2 $drv1_x [expr {$y1 - 0.145}] $drive_gate_y 0.26

# Draw the second, third and fourth driver inverters from right to left, each with its
# gate link on its right strip
set drivers {}
foreach stage {2 3 4} x [list $drv2_x $drv3_x $drv4_x] {
    set dn [device drv${stage}_n drv${stage}_n nmos $x $drv_n_bot bottom]
    set dp [device drv${stage}_p drv${stage}_p pmos $x $drv_p_top top]
    for {set i 0} {$i <= [fingers drv${stage}_n]} {incr i 2} { tie $dn $i $vss_s0 }
    for {set i 0} {$i <= [fingers drv${stage}_p]} {incr i 2} { tie $dp $i $vdd_c1 }
    link [expr {$x + $finger}] $dp $dn
    pad_via [expr {$x + $finger}] $drive_gate_y
    lappend drivers $dn $dp
}
lassign $drivers d2n d2p d3n d3p d4n d4p

# Take drive2 and drive3 across the channel into the next gate link
foreach dn [list $d2n $d3n] dp [list $d2p $d3p] next [list $drv3_x $drv4_x] {
    set x [strip $dn 1]
    set y0 [drain_via $dp 1]
    set y1 [drain_via $dn 1]
    vline metal2 $x [expr {$y0 - 0.145}] [expr {$y1 + 0.145}] 0.26
    hline metal2 $drive_gate_y [expr {$next + $finger - 0.145}] [expr {$x + 0.13}] 0.29
}

# Join the fourth inverter's drains and run drive up to the switch
set drive_y [expr {($sw_n_top + $sw_p_bot) / 2}]
set yp [expr {[dict get $d4p strip_low] + 0.145}]
set drains {}
for {set i 1} {$i <= [fingers drv4_p]} {incr i 2} { lappend drains [strip $d4p $i] }
foreach x $drains { via via1 $x $yp 0.26 0.29 }
hline metal2 $yp [expr {[lindex $drains 0] - 0.13}] [expr {[lindex $drains end] + 0.13}] 0.29
drain_via $d4n 1
vline metal2 $drv4_x [expr {$yp - 0.145}] $drive_y 0.26

# Draw the switch with its gates joined across the channel
lassign [switch_row] sn sp
set bar_y0 [lindex [dict get $sn pad] 0]
set bar_y1 [lindex [dict get $sp pad] 1]
rect metal1 [expr {[strip $sn 0] - 0.1}] $bar_y0 [expr {[strip $sn end] + 0.1}] $bar_y1
rect metal1 [expr {$drv4_x - 0.145}] [expr {$drive_y - 0.145}] [strip $sn 0] [expr {$drive_y + 0.145}]
via via1 $drv4_x $drive_y 0.26 0.29

# Double every drain strip on Metal2, joined below and above the PMOS
set drains {}
for {set i 1} {$i <= [fingers sw_p]} {incr i 2} { lappend drains [strip $sp $i] }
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
for {set i 1} {$i <= [fingers sw_p]} {incr i 2} { tie $sp $i $vdda_s0 }
set side [expr {[strip $sn end] + 0.55}]
lassign [dict get $sn pad] y0 y1
rect metal1 [expr {[strip $sn 0] - 0.1}] $y0 [expr {$side + 0.15}] $y1
vline metal1 $side $vss_s0 $y1 0.3
set side [expr {[strip $sp end] + 0.5}]
lassign [dict get $sp pad] y0 y1
rect metal1 [expr {[strip $sp 0] - 0.1}] $y0 [expr {$side + 0.15}] $y1
vline metal1 $side $y0 $vdda_s1 0.3

# Give the last phase stub of the array the middle-node line that every other stub has beside it
set xm [mid_x 0]
set y [expr {($vss_a0 + $vss_a1) / 2}]
vline metal2 $xm $y [expr {$mid_y + 0.145}]
via via1 $xm $y 0.29 0.29

# Ground both capacitor plates through the bottom plate tab
unit_cap
plate_stack
set x [expr {$switch_x - 2.4}]
rect metal2 $x [expr {$stack_y - 0.2}] $switch_x [expr {$stack_y + 0.2}]
vline metal2 $x [expr {$vss_s0 + 0.2}] [expr {$stack_y + 0.2}] 0.4
via via1 $x [expr {($vss_s0 + $vss_s1) / 2}] 0.29 0.29
set tv_y [expr {$stack_y + 0.75}]
rect metal6 [expr {$switch_x - 0.82}] [expr {$tv_y - 0.82}] [expr {$switch_x + 0.82}] [expr {$cap_y - $top_plate_half + 0.5}]
via via5 $switch_x $tv_y 0.7 0.7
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

# Tie every ground rail and shield together at both ends, and the VDD rails
foreach x [list $left_vss $right_vss] {
    vline metal2 $x [expr {$vss_a0 + 0.05}] [expr {$vss_s1 - 0.05}] 0.5
    foreach {y0 y1} $ground_rails {
        via via1 $x [expr {($y0 + $y1) / 2}] 0.29 0.29
    }
    for {set i 0} {$i <= 8} {incr i 2} { via via2 $x [track_y $i] 0.29 0.2 }
}
foreach x [list $left_vdd $right_vdd] {
    vline metal2 $x [expr {$vdd_a0 + 0.05}] [expr {$vdd_c1 - 0.05}] 0.4
    foreach {y0 y1} $supply_rails {
        via via1 $x [expr {($y0 + $y1) / 2}] 0.29 0.29
    }
}

# Draw the grounded shields and each group's four phase lines
for {set i 0} {$i <= 8} {incr i 2} {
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

# Tap the phase lines and bring in the code lines, quarter p on stack position (p + k) mod 4 of slice k
puts "slice_array: phase taps and code lines"
for {set k 0} {$k < 32} {incr k} {
    for {set j 0} {$j < 4} {incr j} {
        set p [expr {($j - $k + 7) % 4 + 1}]
        via via2 [expr {$k * $pitch + [stub_x $j]}] [phase_track $p] 0.2 0.2
        set x [expr {$k * $pitch + [input_x $j]}]
        vline metal2 $x -0.8 0.1
        label_at T${p}_$k metal2 $x -0.6
    }
}

# Join the top plates with a narrow TopMetal1 spine from the first unit to the last
rect metal6 $switch_x [expr {$cap_y - $spine / 2}] [expr {31 * $pitch + $switch_x}] [expr {$cap_y + $spine / 2}]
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
