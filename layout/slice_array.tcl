# Slice array layout

# Device sizes from cells/slice.spice: total width and length in um, fingers
array set size {
    en_n     {0.3  0.13 1}
    en_p     {0.3  0.13 1}
    mix_ne   {1.2  0.13 1}
    mix_nc   {0.6  0.13 1}
    mix_nf   {0.3  0.13 1}
    mix_pc   {1.2  0.13 1}
    mix_pf   {2.4  0.13 2}
    mix_pe   {0.3  0.13 1}
    sel_p    {0.8  0.13 1}
    sel_n    {0.4  0.13 1}
    drv1_n   {1.2  0.13 1}
    drv1_p   {2.4  0.13 1}
    drv2_n   {3.0  0.13 2}
    drv2_p   {7.0  0.13 2}
    qtr_p    {6.0  0.13 2}
    qtr_n    {3.0  0.13 2}
    sw_n     {5.0  0.13 2}
    sw_p     {7.0  0.13 4}
    unit_cap {4.4  4.4  1}
}

# Schematic devices behind each entry
array set instances {
    en_n     {slice_enable xmna xmnb xmne xmno xmnf}
    en_p     {slice_enable xmpa xmpb xmpe xmpo xmpf}
    mix_ne   {slice_mixer xmne}
    mix_nc   {slice_mixer xmnc}
    mix_nf   {slice_mixer xmnf}
    mix_pc   {slice_mixer xmpc}
    mix_pf   {slice_mixer xmpf}
    mix_pe   {slice_mixer xmpe}
    sel_p    {slice_select xmpa xmpb}
    sel_n    {slice_select xmna xmnb xmnc xmnd}
    drv1_n   {slice_driver xm1n}
    drv1_p   {slice_driver xm1p}
    drv2_n   {slice_driver xm2n}
    drv2_p   {slice_driver xm2p}
    qtr_p    {slice_quarter xmpa xmpb}
    qtr_n    {slice_quarter xmna xmnb xmnc xmnd}
    sw_n     {slice xmsn}
    sw_p     {slice xmsp}
    unit_cap {slice xcu}
}

# Floorplan in um. Each half of the slice holds cells 3.36 um wide, the I half drawn as is and
# the Q half mirrored about the slice centre. The cells keep equal margins to the slice edge
# and to the centre, so the clock stubs of a half have the same surroundings.
set pitch 7.14
set cell_width 3.36
set margin [expr {($pitch - 2 * $cell_width) / 4}]
set centre [expr {$pitch / 2}]
set rail 0.6
set clear 0.35
set strap 1.2
set gap 1.3
set track 0.2
set track_pitch 0.61
set spine 2.0

# Channel heights between the facing NMOS and PMOS of each cell
set en_channel 1.17
set mix_channel 1.275
set sel_channel 1.225
set drv_channel 0.7
set qtr_channel 0.8

# Code lines over each enable, in its own frame, and the line of each code bit. TOFF must
# not take the lowest line, whose stub would run into the output via of the enable.
set code_v {-0.35 0.45 1.45 1.9}
array set code_line {
    lower {T1 0 T4 1 T2 2 T3 3}
    upper {T3 0 T2 1 T1 2 T4 3}
}

# Code bits of each enable (TA TB TOFF) and the force bit of each mixer, I half then Q half
array set enable_codes {
    lower,0 {T1 T2 T3}
    upper,0 {T3 T4 T1}
    lower,1 {T4 T1 T2}
    upper,1 {T2 T3 T4}
}
array set force_code {lower,0 T4 upper,0 T2 lower,1 T3 upper,1 T1}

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

proc fingers {key} { lindex $::size($key) 2 }
proc finger_width {key} { expr {[lindex $::size($key) 0] / double([lindex $::size($key) 2])} }
proc widest {args} { tcl::mathfunc::max {*}[lmap key $args {finger_width $key}] }

# Check the finger counts that this floorplan is drawn for
foreach {key count} {en_n 1 en_p 1 mix_ne 1 mix_nc 1 mix_nf 1 mix_pc 1 mix_pf 2 mix_pe 1 sel_p 1 sel_n 1
        drv1_n 1 drv1_p 1 drv2_n 2 drv2_p 2 qtr_p 2 qtr_n 2 sw_n 2} {
    if {[fingers $key] != $count} { error "slice_array: $key needs $count fingers in this floorplan" }
}
if {[fingers sw_p] % 2 || [fingers sw_p] > 6} { error "slice_array: sw_p needs an even finger count up to 6" }

# The generator rounds a finger to 10 nm
foreach key [array names size] {
    if {$key eq "unit_cap"} { continue }
    set w [finger_width $key]
    if {abs($w * 100 - round($w * 100)) > 1e-6} { error "slice_array: $key has a finger of $w um, off the 10 nm grid" }
}

# Paint helpers. Coordinates are in the slice's own frame, and the Q half flips them about
# the slice centre while ::side is 1.
set side 0
proc snap {v} { expr {round($v / 0.005) * 0.005} }
proc X {x} { expr {$::side ? $::pitch - $x : $x} }

proc rect {layer x0 y0 x1 y1} {
    set x0 [X $x0]
    set x1 [X $x1]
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

# Stack vias from Metal1 or Metal2 up to Metal4 on pads of minimum area, long in x or in y
proc via_stack {x y from {long x}} {
    lassign [expr {$long eq "x" ? {0.5 0.29} : {0.29 0.5}}] wx wy
    if {$from == 1} { via via1 $x $y 0.29 0.21 }
    foreach layer {metal2 metal3} { via $layer $x $y $wx $wy }
    via via2 $x $y 0.2 0.2
    via via3 $x $y 0.2 0.2
    via metal4 $x $y 0.29 0.29
}

proc label_at {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# Cell frames: u runs along the cell from its left end, v from the NMOS edge that faces the
# channel toward the PMOS. A frame places u = 0 at origin, or flips u within the cell, and
# runs v up or down from base.
proc set_frame {origin width flip base dir} { set ::frame [list $origin $width $flip $base $dir] }
proc U {u} {
    lassign $::frame origin width flip
    expr {$flip ? $origin + $width - $u : $origin + $u}
}
proc V {v} {
    lassign $::frame origin width flip base dir
    expr {$base + $dir * $v}
}
proc lrect {layer u0 v0 u1 v1} { rect $layer [U $u0] [V $v0] [U $u1] [V $v1] }
proc lvline {layer u v0 v1 {w 0.26}} { lrect $layer [expr {$u - $w / 2}] $v0 [expr {$u + $w / 2}] $v1 }
proc lhline {layer v u0 u1 {w 0.16}} { lrect $layer $u0 [expr {$v - $w / 2}] $u1 [expr {$v + $w / 2}] }
proc lvia {type u v {wu 0.29} {wv 0.29}} {
    lrect $type [expr {$u - $wu / 2}] [expr {$v - $wv / 2}] [expr {$u + $wu / 2}] [expr {$v + $wv / 2}]
}
proc lpoint {u v} { list [U $u] [V $v] }

# Run a gate line through a channel
proc lpoly {u v0 v1} { lrect poly [expr {$u - 0.065}] $v0 [expr {$u + 0.065}] $v1 }

# Contact a gate line. A pad with a via is widened to 0.45 um for the minimum Metal1 area.
proc lpc {u v {with_via 0}} {
    lrect poly [expr {$u - 0.15}] [expr {$v - 0.15}] [expr {$u + 0.15}] [expr {$v + 0.15}]
    if {$with_via} {
        lrect metal1 [expr {$u - 0.225}] [expr {$v - 0.105}] [expr {$u + 0.225}] [expr {$v + 0.105}]
    } else {
        lrect metal1 [expr {$u - 0.13}] [expr {$v - 0.08}] [expr {$u + 0.13}] [expr {$v + 0.08}]
    }
    lrect polycont [expr {$u - 0.08}] [expr {$v - 0.08}] [expr {$u + 0.08}] [expr {$v + 0.08}]
    if {$with_via} { lvia via1 $u $v 0.29 0.21 }
}

# Place a transistor of nf fingers of width wf with its Activ box at x0, y0 in the slice frame.
# Without pads the generator draws bare gate ends, and the cell draws its own gate lines.
proc mos {name type wf nf x0 y0 {pads none} {conn 0}} {
    set wa [expr {0.30 + 0.51 * $nf}]
    set ax [X $x0]
    if {$::side} { set ax [expr {$ax - $wa}] }
    set topc [expr {$pads eq "top"}]
    set botc [expr {$pads eq "bottom"}]

    # Offset the box by the generator's margins, measured on its output
    if {$type eq "nmos"} {
        set bx $ax
        set by [expr {$y0 - ($botc ? 0.37 : 0.18)}]
    } else {
        set bx [expr {$ax - 0.31}]
        set by [expr {$y0 - ($botc ? 0.37 : 0.31)}]
    }
    box [snap $bx]um [snap $by]um [snap $bx]um [snap $by]um
    magic::gencell sg13g2::sg13_lv_$type $name w $wf l 0.13 nf $nf viasrc 0 viadrn 0 viagate 0 \
        topc $topc botc $botc conn_gates $conn guard 0

    # Check the placement
    select cell $name
    lassign [box values] bx0 by0
    select clear
    if {abs($bx0 - $bx) > 0.006 || abs($by0 - $by) > 0.006} {
        error "mos $name: generator put the device at $bx0 $by0, expected $bx $by"
    }
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$x0 + 0.15 + 0.51 * $i}] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$x0 + 0.405 + 0.51 * $i}] }
    set y1 [expr {$y0 + $wf}]
    set pad [expr {$topc ? [list [expr {$y1 + 0.14}] [expr {$y1 + 0.30}]] : [list [expr {$y0 - 0.30}] [expr {$y0 - 0.14}]]}]
    return [dict create strips $strips gates $gates y0 $y0 y1 $y1 pad $pad \
        strip_low [expr {$y0 + 0.07}] strip_high [expr {$y1 - 0.07}]]
}

# Place a transistor by its Activ box in the cell frame
proc ldevice {name type wf nf u0 v0} {
    set u1 [expr {$u0 + 0.30 + 0.51 * $nf}]
    set v1 [expr {$v0 + $wf}]
    set xa [expr {min([U $u0], [U $u1])}]
    set ya [expr {min([V $v0], [V $v1])}]
    mos $name $type $wf $nf $xa $ya
}

proc strip {dev i} { lindex [dict get $dev strips] $i }

# Extend a strip of a padded device to a rail
proc tie {dev i y} {
    set x [strip $dev $i]
    if {$y < [dict get $dev strip_low]} {
        vline metal1 $x $y [dict get $dev strip_low] 0.26
    } else {
        vline metal1 $x [dict get $dev strip_high] $y 0.26
    }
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

# Row extents: the distance from the NMOS channel edge to the NMOS-side rail (negative) and to
# the PMOS-side rail. The rails sit exactly there, so the ties of each cell run into them.
proc enable_ext {} {
    list [expr {-[finger_width en_n] - 0.49}] [expr {$::en_channel + [finger_width en_p] + 0.74}]
}
proc mixer_bar {} { expr {-max([finger_width mix_nf], [finger_width mix_nc]) - 0.19} }
# The clock bus over the rail between the mixers must clear the via stacks on their force and
# enable pads.
proc mixer_ext {} {
    set bus_half [expr {4 * $::track_pitch + $::track / 2}]
    list [expr {min(-[finger_width mix_ne] - $::clear, [mixer_bar] - 0.08 - 0.22)}] \
        [expr {max($::mix_channel + [widest mix_pf mix_pc mix_pe] + 0.545, 0.22 + 0.25 + 0.21 + $bus_half - $::rail / 2)}]
}
proc select_ext {} {
    list [expr {-[widest sel_n drv1_n] - $::clear}] [expr {$::sel_channel + [widest sel_p drv1_p] + $::clear}]
}
proc driver_ext {} {
    list [expr {-[finger_width drv2_n] - $::clear}] [expr {$::drv_channel + [finger_width drv2_p] + $::clear}]
}
proc quarter_ext {} {
    list [expr {-[finger_width qtr_n] - 0.49}] [expr {$::qtr_channel + [finger_width qtr_p] + $::clear}]
}

# Stack the rows from the bottom. Each cell is placed by the rail below it, and the next rail
# by the cell.
proc next_row {rail_top extents dir} {
    lassign $extents low high
    if {$dir > 0} {
        set base [expr {$rail_top - $low}]
        return [list $base [expr {$base + $high}]]
    }
    set base [expr {$rail_top + $high}]
    return [list $base [expr {$base - $low}]]
}

set vss_a0 0.0
set vss_a1 $rail
lassign [next_row $vss_a1 [enable_ext] 1] lower_enable vdd_a0
set vdd_a1 [expr {$vdd_a0 + $rail}]
lassign [next_row $vdd_a1 [enable_ext] -1] upper_enable vss_b0
set vss_b1 [expr {$vss_b0 + $rail}]
lassign [next_row $vss_b1 [mixer_ext] 1] lower_mixer vdd_b0
set vdd_b1 [expr {$vdd_b0 + $rail}]
lassign [next_row $vdd_b1 [mixer_ext] -1] upper_mixer vss_c0
set vss_c1 [expr {$vss_c0 + $rail}]
lassign [next_row $vss_c1 [select_ext] 1] select_base vdd_c0
set vdd_c1 [expr {$vdd_c0 + $rail}]
lassign [next_row $vdd_c1 [driver_ext] -1] driver_base vss_d0
set vss_d1 [expr {$vss_d0 + $rail}]
lassign [next_row $vss_d1 [quarter_ext] 1] quarter_base vdd_d0
set vdd_d1 [expr {$vdd_d0 + $rail}]

# The VSS strap keeps 0.5 um from the n-tap rail for the well enclosure and spacing of the taps
set vss_s0 [expr {$vdd_d1 + 0.5}]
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

# Clock bus on Metal3, centred on the rail between the mixers: line c on odd track 2c + 1
# between grounded shields
set bus0 [expr {($vdd_b0 + $vdd_b1) / 2 - 4 * $track_pitch - $track / 2}]
proc track_y {i} { expr {$::bus0 + $i * $::track_pitch + $::track / 2} }
set clock_lines {LI LIB LQ LQB}
proc clock_track {name} { track_y [expr {2 * [lsearch $::clock_lines $name] + 1}] }

# Mixer output risers in the slice frame. The lower output crosses the bus midway between
# the clock stubs. The upper riser keeps 0.26 um from the grounded centre fence, which loads
# it as much as the lower output is loaded by the crossing.
set lower_riser [expr {$centre / 2}]
set upper_riser 3.11

# Clock line of each mixer, I half then Q half
array set mixer_clock {lower,0 LI upper,0 LIB lower,1 LQB upper,1 LQ}

# Well spans of the PMOS rows
set well_enable [list [expr {$lower_enable + $en_channel - 0.31}] [expr {$upper_enable - $en_channel + 0.31}]]
set well_mixer [list [expr {$lower_mixer + $mix_channel - 0.31}] [expr {$upper_mixer - $mix_channel + 0.31}]]
set well_drive [list [expr {$select_base + $sel_channel - 0.31}] [expr {$driver_base - $drv_channel + 0.31}]]
set well_quarter [list [expr {$quarter_base + $qtr_channel - 0.31}] [expr {$vdd_d1 + 0.2}]]
set wells [list $well_enable $well_mixer $well_drive $well_quarter]

# Draw an enable: stage one (TA TB EN) and stage two (X TOFF) side by side, gates run through
# the channel. Returns the via points of its inputs and of its output.
proc draw_enable {name origin base dir} {
    set_frame $origin $::cell_width 0 $base $dir
    set wn [finger_width en_n]
    set wp [finger_width en_p]
    set ch $::en_channel
    lassign [enable_ext] n_ext p_ext
    set n_rail [expr {$n_ext - $::rail / 2}]
    set p_rail [expr {$p_ext + $::rail / 2}]
    ldevice ${name}_n1 nmos $wn 3 0 -$wn
    ldevice ${name}_n2 nmos $wn 2 2.04 -$wn
    ldevice ${name}_p1 pmos $wp 3 0 $ch
    ldevice ${name}_p2 pmos $wp 2 2.04 $ch

    set va 0.22
    set vj 0.585
    set vb [expr {$ch - 0.22}]
    set vt [expr {$ch + $wp + 0.415}]
    set n_high -0.07
    set n_low [expr {0.07 - $wn}]
    set p_low [expr {$ch + 0.07}]
    set p_high [expr {$ch + $wp - 0.07}]

    # Gate lines
    foreach u {0.405 0.915 1.425 2.445 2.955} { lpoly $u 0 $ch }

    # Tie supplies
    foreach u {1.68 2.19 3.21} { lvline metal1 $u $n_rail $n_low }
    foreach u {1.17 3.21} { lvline metal1 $u $p_high $p_rail }

    # Lengthen the PMOS stack nodes for the minimum Metal1 area
    foreach u {0.66 2.70} { lvline metal1 $u $p_high [expr {$ch + $wp + 0.13}] }

    # Join the NMOS middle node below the row
    set vm [expr {-$wn - 0.19}]
    foreach u {0.15 1.17} { lvline metal1 $u [expr {$vm - 0.08}] $n_low }
    lhline metal1 $vm 0.02 1.30

    # Join x across the channel and carry it over the PMOS to the X gate
    lvline metal1 0.66 $n_high [expr {$vj + 0.08}]
    foreach u {0.15 1.68} { lvline metal1 $u [expr {$vj - 0.08}] $p_low }
    lhline metal1 $vj 0.02 1.81
    lvline metal1 1.68 $p_high [expr {$vt + 0.08}]
    lhline metal1 $vt 1.55 2.445
    lpoly 2.445 [expr {$ch + $wp}] $vt
    lpc 2.445 $vt

    # Join E across the channel
    lvline metal1 2.70 $n_high [expr {$vj + 0.08}]
    lvline metal1 2.19 [expr {$vj - 0.08}] $p_low
    lhline metal1 $vj 2.06 2.83
    lvia via1 2.70 0.3 0.26 0.29

    # Contact the inputs
    lpc 1.425 $va 1
    lpc 0.915 $vb 1
    lpc 2.955 $vb 1
    lpoly 0.405 [expr {$ch + $wp}] $vt
    lpc 0.405 $vt 1
    return [dict create TA [lpoint 0.405 $vt] TB [lpoint 0.915 $vb] TOFF [lpoint 2.955 $vb] \
        EN [lpoint 1.425 $va] E [lpoint 2.70 0.3]]
}

# Draw a mixer. In the PMOS row the clock device stands at the left end, the two force
# fingers in the middle and the enable device at the right end, and each NMOS stands under
# its gate, so that the clock gates of the two mixers of a half lie at opposite ends once the
# upper one is flipped. The second force finger is bridged to the first in poly. The output
# leaves through a via on the output bar at u = out, and force is taken at u = force.
# The strips at the right end are supply, so that the output faces the mixer of the next
# half only at the left end.
proc draw_mixer {name origin flip base dir out force} {
    set_frame $origin $::cell_width $flip $base $dir
    set wnf [finger_width mix_nf]
    set wnc [finger_width mix_nc]
    set wne [finger_width mix_ne]
    set wpf [finger_width mix_pf]
    set wpc [finger_width mix_pc]
    set wpe [finger_width mix_pe]
    set ch $::mix_channel
    lassign [mixer_ext] n_ext p_ext
    set n_rail [expr {$n_ext - $::rail / 2}]
    set p_rail [expr {$p_ext + $::rail / 2}]
    ldevice ${name}_nc nmos $wnc 1 0 -$wnc
    ldevice ${name}_nf nmos $wnf 1 1.53 -$wnf
    ldevice ${name}_ne nmos $wne 1 2.55 -$wne
    ldevice ${name}_pc pmos $wpc 1 0 $ch
    ldevice ${name}_pf pmos $wpf 2 1.02 $ch
    ldevice ${name}_pe pmos $wpe 1 2.55 $ch

    set v1 0.22
    set v2 0.72
    set v3 1.085
    set vt [expr {$ch + [widest mix_pf mix_pc mix_pe] + 0.22}]
    set p_low [expr {$ch + 0.07}]

    # Gate lines, the clock gate contacted above the PMOS
    foreach u {0.405 1.935 2.955} { lpoly $u 0 $ch }
    lpoly 1.425 [expr {$v1 - 0.15}] $ch
    lrect poly 1.425 [expr {$v1 - 0.065}] 2.0 [expr {$v1 + 0.065}]
    lpoly 0.405 [expr {$ch + $wpc}] $vt
    lpc 1.425 $v1 [expr {$force == 1.425}]
    lpc 2.955 $v1 1
    lpc 0.405 $vt 1
    if {$force != 1.425} {
        lhline metal1 $v1 [expr {$force - 0.145}] 1.425 0.21
        lvia via1 $force $v1 0.29 0.21
    }

    # Tie supplies
    lvline metal1 3.21 $n_rail [expr {0.07 - $wne}]
    foreach u {1.17 2.19} { lvline metal1 $u [expr {$ch + $wpf - 0.07}] $p_rail }
    lvline metal1 3.21 [expr {$ch + $wpe - 0.07}] $p_rail

    # Join the middle node below the NMOS
    set vm [mixer_bar]
    lvline metal1 0.66 [expr {$vm - 0.08}] [expr {0.07 - $wnc}]
    lvline metal1 1.68 [expr {$vm - 0.08}] [expr {0.07 - $wnf}]
    lvline metal1 2.70 [expr {$vm - 0.08}] -0.07
    lhline metal1 $vm 0.53 2.83

    # Join the output across the channel
    lvline metal1 0.15 -0.07 $p_low
    lvline metal1 2.19 -0.07 [expr {$v2 + 0.08}]
    lvline metal1 2.70 [expr {$v2 - 0.08}] $p_low
    lhline metal1 $v2 0.02 2.83
    lvia via1 $out $v2 0.29 0.21

    # Join the PMOS stack node
    foreach u {0.66 1.68} { lvline metal1 $u [expr {$v3 - 0.08}] $p_low }
    lhline metal1 $v3 0.53 1.81
    return [dict create F [lpoint $force $v1] E [lpoint 2.955 $v1] CK [lpoint 0.405 $vt] Y [lpoint $out $v2]]
}

# Draw the select gate and the first driver inverter in one row. The select NMOS run
# B A B A with the output in the middle, the PMOS A B above the inner pair. Input A is
# gathered on the lowest channel line, B on the next, and the output runs on Metal2 across
# the channel and back on the third line to the inverter. The inputs are taken at u = a
# and u = b.
proc select_row {name origin flip base dir a b} {
    set_frame $origin $::cell_width $flip $base $dir
    set wsn [finger_width sel_n]
    set wsp [finger_width sel_p]
    set w1n [finger_width drv1_n]
    set w1p [finger_width drv1_p]
    set ch $::sel_channel
    lassign [select_ext] n_ext p_ext
    set n_rail [expr {$n_ext - $::rail / 2}]
    set p_rail [expr {$p_ext + $::rail / 2}]
    ldevice ${name}_n nmos $wsn 4 0 -$wsn
    ldevice ${name}_p pmos $wsp 2 0.51 $ch
    ldevice ${name}_n1 nmos $w1n 1 2.55 -$w1n
    ldevice ${name}_p1 pmos $w1p 1 2.55 $ch

    set va 0.22
    set vb 0.61
    set vy 1.0

    # Gate lines
    foreach u {0.915 1.425 2.955} { lpoly $u 0 $ch }
    lpoly 0.405 0 [expr {$vb + 0.15}]
    lpoly 1.935 0 [expr {$va + 0.15}]

    # Tie supplies
    foreach u {0.15 2.19} { lvline metal1 $u $n_rail [expr {0.07 - $wsn}] }
    lvline metal1 2.70 $n_rail [expr {0.07 - $w1n}]
    foreach u {0.66 1.68} { lvline metal1 $u [expr {$ch + $wsp - 0.07}] $p_rail }
    lvline metal1 2.70 [expr {$ch + $w1p - 0.07}] $p_rail

    # Gather the inputs
    foreach u {0.915 1.935} { lpc $u $va }
    lhline metal1 $va [expr {min(0.785, $a - 0.145)}] [expr {max(2.065, $a + 0.145)}] 0.21
    lvia via1 $a $va 0.29 0.21
    foreach u {0.405 1.425} { lpc $u $vb }
    lhline metal1 $vb [expr {min(0.275, $b - 0.145)}] [expr {max(1.555, $b + 0.145)}] 0.21
    lvia via1 $b $vb 0.29 0.21

    # Lengthen the inner NMOS strips for the minimum Metal1 area
    set vl [expr {min(0.07 - $wsn, -0.44)}]
    foreach u {0.66 1.17 1.68} { lvline metal1 $u $vl [expr {0.07 - $wsn}] }

    # Carry the output to the inverter gate
    set vn [expr {-max($wsn / 2, 0.2)}]
    lvia via1 1.17 $vn 0.29 0.21
    lvia via1 1.17 [expr {$ch + 0.215}] 0.26 0.29
    lvline metal2 1.17 $vn [expr {$ch + 0.215}] 0.26
    lvia via1 1.17 $vy 0.29 0.21
    lhline metal1 $vy 1.025 3.085 0.21
    lpc 2.955 $vy

    # Put vias on both inverter drains
    lvia via1 3.21 [expr {-$w1n / 2}] 0.26 0.29
    lvia via1 3.21 [expr {$ch + 0.215}] 0.26 0.29
    return [dict create A [lpoint $a $va] B [lpoint $b $vb] mid [lpoint 3.21 [expr {-$w1n / 2}]]]
}

# Draw the second driver inverter, its two gates joined on a bar that reaches out to the input
proc draw_driver {name origin base dir} {
    set_frame $origin 1.32 0 $base $dir
    set wn [finger_width drv2_n]
    set wp [finger_width drv2_p]
    set ch $::drv_channel
    lassign [driver_ext] n_ext p_ext
    set n_rail [expr {$n_ext - $::rail / 2}]
    set p_rail [expr {$p_ext + $::rail / 2}]
    ldevice ${name}_n nmos $wn 2 0 -$wn
    ldevice ${name}_p pmos $wp 2 0 $ch
    foreach u {0.405 0.915} {
        lpoly $u 0 $ch
        lpc $u 0.3
    }
    lhline metal1 0.3 0.005 1.045 0.21
    lvia via1 0.15 0.3 0.29 0.21
    foreach u {0.15 1.17} {
        lvline metal1 $u $n_rail [expr {0.07 - $wn}]
        lvline metal1 $u [expr {$ch + $wp - 0.07}] $p_rail
    }
    lvia via1 0.66 [expr {-$wn / 2}] 0.26 0.29
    lvia via1 0.66 [expr {$ch + 0.215}] 0.26 0.29
    return [dict create IN [lpoint 0.15 0.3] OUT [lpoint 0.66 [expr {$ch + 0.215}]]]
}

# Draw the quarter gate. The PMOS (A A B B) and the middle NMOS (A A B B, the xmnd and xmnb
# stacks sharing VSS) line up, and the outer NMOS hold xmna on the I side and xmnc on the Q
# side, so each input reaches only gates on its own side. The middle nodes cross the centre
# on Metal2 inside the NMOS row, mida lower than midb.
proc quarter_core {} {
    global centre
    set_frame 0 0 0 $::quarter_base 1
    ldevice qtr_n nmos [finger_width qtr_n] 4 [expr {$centre - 1.17}] -[finger_width qtr_n]
    ldevice qtr_p pmos [finger_width qtr_p] 4 [expr {$centre - 1.17}] $::qtr_channel
}

proc quarter_half {name input} {
    global centre
    set_frame 0 0 0 $::quarter_base 1
    set wn [finger_width qtr_n]
    set wp [finger_width qtr_p]
    set ch $::qtr_channel
    lassign [quarter_ext] n_ext p_ext
    set n_rail [expr {$n_ext - $::rail / 2}]
    set p_rail [expr {$p_ext + $::rail / 2}]
    set outer [expr {$centre - 2.70}]
    ldevice ${name}_n nmos $wn 2 $outer -$wn

    # Gate lines and the input bar
    set vg [expr {$ch / 2}]
    foreach u [list [expr {$centre - 0.765}] [expr {$centre - 0.255}]] { lpoly $u 0 $ch }
    foreach u [list [expr {$outer + 0.405}] [expr {$outer + 0.915}]] { lpoly $u 0 [expr {$vg + 0.15}] }
    foreach u [list [expr {$outer + 0.405}] [expr {$outer + 0.915}] [expr {$centre - 0.765}] [expr {$centre - 0.255}]] {
        lpc $u $vg
    }
    lhline metal1 $vg [expr {$input - 0.145}] [expr {$centre - 0.125}] 0.21
    lvia via1 $input $vg 0.29 0.21

    # Tie supplies
    foreach u [list [expr {$centre - 1.02}] $centre] {
        lvline metal1 $u $n_rail [expr {0.07 - $wn}]
        lvline metal1 $u [expr {$ch + $wp - 0.07}] $p_rail
    }

    # Join the outer middle-node strips below the row and take them across the centre
    set vm [expr {-$wn - 0.19}]
    foreach u [list [expr {$outer + 0.15}] [expr {$outer + 1.17}]] { lvline metal1 $u [expr {$vm - 0.08}] [expr {0.07 - $wn}] }
    lhline metal1 $vm [expr {$outer + 0.02}] [expr {$outer + 1.30}]
    set vx [expr {$::side ? 0.85 - $wn : 0.35 - $wn}]
    foreach u [list [expr {$centre - 1.53}] [expr {$centre + 0.51}]] { lvia via1 $u $vx 0.26 0.29 }
    lhline metal2 $vx [expr {$centre - 1.675}] [expr {$centre + 0.655}] 0.29

    # Join the outputs: the outer NMOS drain and the PMOS drain meet on the Metal3 riser to
    # the switch
    set riser [expr {$centre - 2.04}]
    set vh [expr {$ch + $wp - 0.215}]
    lvia via1 $riser -0.35 0.26 0.29
    lvia metal2 $riser -0.35 0.29 0.5
    lvia via2 $riser -0.35 0.2 0.2
    lvia via1 [expr {$centre - 0.51}] $vh 0.26 0.29
    lhline metal2 $vh [expr {$riser - 0.1}] [expr {$centre - 0.38}] 0.29
    lvia via2 $riser $vh 0.2 0.2
    return [lpoint $riser -0.35]
}

# Draw the switch row, shared by the slice and the dummy
proc switch_row {} {
    global centre sw_n_bot sw_p_bot vss_s1 vdda_s0
    set wa_n [expr {0.30 + 0.51 * [fingers sw_n]}]
    set wa_p [expr {0.30 + 0.51 * [fingers sw_p]}]
    set sn [mos sw_n0 nmos [finger_width sw_n] [fingers sw_n] [expr {$centre - $wa_n / 2}] $sw_n_bot top 1]
    set sp [mos sw_p0 pmos [finger_width sw_p] [fingers sw_p] [expr {$centre - $wa_p / 2}] $sw_p_bot bottom 1]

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
    global centre cap_y plate_half size
    lassign $size(unit_cap) w l
    box [snap [expr {$centre - $plate_half}]]um [snap [expr {$cap_y - $plate_half}]]um \
        [snap [expr {$centre - $plate_half}]]um [snap [expr {$cap_y - $plate_half}]]um
    magic::gencell sg13g2::cap_cmim cu0 w $w l $l
}

# Draw the bottom plate tab and the via stack from Metal2 up to Metal5
proc plate_stack {} {
    global centre stack_y cap_y plate_half
    rect metal3 [expr {$centre - 0.2}] [expr {$stack_y - 0.2}] [expr {$centre + 0.2}] [expr {$stack_y + 0.2}]
    rect metal4 [expr {$centre - 0.2}] [expr {$stack_y - 0.2}] [expr {$centre + 0.2}] [expr {$stack_y + 0.2}]
    rect metal5 [expr {$centre - 0.5}] [expr {$stack_y - 0.3}] [expr {$centre + 0.5}] [expr {$cap_y - $plate_half + 0.3}]
    via via2 $centre $stack_y
    via via3 $centre $stack_y
    via via4 $centre $stack_y
}

# Run a Metal2 stub from a pad to a Metal3 line, at least 0.65 um long for the minimum area
proc stub {x y0 y1} {
    set dir [expr {$y1 >= $y0 ? 1 : -1}]
    set end [expr {$y1 + $dir * 0.15}]
    if {abs($end - $y0) < 0.65} { set end [expr {$y0 + $dir * 0.65}] }
    vline metal2 $x $y0 $end
    via via2 $x $y1 0.2 0.2
}

# Draw the slice
load gq_slice
puts "slice_array: drawing the slice"

# Draw rails and wells
foreach {y0 y1} [list $vss_a0 $vss_a1 $vss_b0 $vss_b1 $vss_c0 $vss_c1 $vss_d0 $vss_d1] { ptap_rail 0 $pitch $y0 $y1 }
foreach {y0 y1} [list $vdd_a0 $vdd_a1 $vdd_b0 $vdd_b1 $vdd_c0 $vdd_c1 $vdd_d0 $vdd_d1] { ntap_rail 0 $pitch $y0 $y1 }
foreach span $wells { rect nwell 0 [lindex $span 0] $pitch [lindex $span 1] }
straps 0 $pitch

# Draw the code lines over each enable, local to the slice
set en_y [expr {($vdd_a0 + $vdd_a1) / 2}]
array set enable_frame [list lower [list $lower_enable 1] upper [list $upper_enable -1]]
proc code_y {level code} {
    lassign $::enable_frame($level) base dir
    expr {$base + $dir * [lindex $::code_v [dict get $::code_line($level) $code]]}
}
foreach level {lower upper} {
    foreach code {T1 T2 T3 T4} { hline metal3 [code_y $level $code] 0.15 [expr {$pitch - 0.15}] }
}

# Ground a Metal2 fence at the slice edge and at the centre across the bus, so that every
# clock stub has the same neighbours
proc fences {xs} {
    foreach x $xs {
        vline metal2 $x [expr {[track_y 1] - 0.15}] [expr {[track_y 7] + 0.15}]
        foreach i {2 4 6} { via via2 $x [track_y $i] 0.2 0.2 }
    }
}
fences [list 0 $centre]

# Draw each half: the I half as is, the Q half mirrored
set sw_y [expr {($sw_n_top + $sw_p_bot) / 2}]
foreach half {0 1} {
    set side $half
    puts "slice_array: drawing half $half"

    # Enables, their inputs tapped from the code lines and EN
    foreach level {lower upper} {
        lassign $enable_frame($level) base dir
        set cell [draw_enable e${level}$half $margin $base $dir]
        foreach role {TA TB TOFF} code $enable_codes($level,$half) {
            lassign [dict get $cell $role] x y
            stub $x $y [code_y $level $code]
        }
        lassign [dict get $cell EN] x y
        stub $x $y $en_y
        set enable_out($level) [dict get $cell E]
    }

    # Mixers, the upper one flipped in x so that the clock stubs of a half stand at its two ends
    set edge [expr {$margin + $cell_width}]
    set lower [draw_mixer ml$half $margin 0 $lower_mixer 1 [expr {$lower_riser - $margin}] 1.425]
    set upper [draw_mixer mu$half $margin 1 $upper_mixer -1 [expr {$edge - $upper_riser}] 0.915]

    # Bring each force bit up on Metal4 from its pin, tapping both code lines of the bit
    foreach level {lower upper} cell [list $lower $upper] long {x y} {
        lassign [dict get $cell F] x y
        set code $force_code($level,$half)
        vline metal4 $x -0.8 $y
        foreach bus {lower upper} { via via3 $x [code_y $bus $code] 0.2 0.2 }
        via_stack $x $y 1 $long
        set code_x($code) [X $x]
    }

    # Take the lower enable output down to the bottom rail and up on Metal4 to the lower mixer
    lassign $enable_out(lower) x y
    lassign [dict get $lower E] xe ye
    set yr [expr {($vss_a0 + $vss_a1) / 2}]
    vline metal2 $x [expr {$yr - 0.145}] $y 0.26
    hline metal2 $yr [expr {$x - 0.13}] $xe 0.29
    via_stack $xe $yr 2
    vline metal4 $xe $yr $ye
    via_stack $xe $ye 1

    # Take the upper enable output across on Metal3 over the rail below the lower mixer and up
    # on Metal4 to the upper mixer. It crosses the bus as far from the lower clock stub as the
    # upper force line from the upper stub.
    lassign $enable_out(upper) x y
    lassign [dict get $upper E] xe ye
    lassign [dict get $upper F] xf
    set xb [expr {2 * $margin + $cell_width - $xf}]
    set yr [expr {($vss_b0 + $vss_b1) / 2}]
    set yj [expr {[track_y 8] + 0.28}]
    vline metal2 $x $y [expr {$yr + 0.15}] 0.26
    via via2 $x $yr 0.2 0.2
    hline metal3 $yr [expr {$xb - 0.15}] [expr {$x + 0.15}]
    via via3 $xb $yr 0.2 0.2
    vline metal4 $xb [expr {$yr - 0.15}] [expr {$yj + 0.1}]
    hline metal4 $yj [expr {$xe - 0.1}] [expr {$xb + 0.1}]
    vline metal4 $xe [expr {$yj - 0.1}] $ye 0.29
    via_stack $xe $ye 1

    # Clock stubs across all four lines of the bus
    foreach level {lower upper} cell [list $lower $upper] {
        lassign [dict get $cell CK] x y
        vline metal2 $x [expr {[track_y 1] - 0.15}] [expr {[track_y 7] + 0.15}]
        set clock_x($level,$half) [X $x]
    }

    # Select and first inverter, fed by the mixers straight up on Metal2
    set sel [select_row s$half $margin 1 $select_base 1 [expr {$edge - $lower_riser}] [expr {$edge - $upper_riser}]]
    foreach input {A B} cell [list $lower $upper] {
        lassign [dict get $cell Y] x y0
        lassign [dict get $sel $input] x1 y1
        if {abs($x - $x1) > 1e-6} { error "slice_array: mixer output and select input $input do not line up" }
        vline metal2 $x $y0 $y1
    }

    # Carry the centre fence on between the upper risers of the two halves up to the select
    # inputs, and ground it on the rail below the select
    if {$half == 0} {
        lassign [dict get $sel B] x y
        vline metal2 $centre [expr {[track_y 7] + 0.15}] [expr {$y + 0.25}]
        via via1 $centre [expr {($vss_c0 + $vss_c1) / 2}] 0.2 0.29
    }

    # Second inverter, fed from the first on Metal2
    set drv [draw_driver d$half $margin $driver_base -1]
    lassign [dict get $sel mid] x y0
    lassign [dict get $drv IN] x1 y1
    vline metal2 $x $y0 $y1

    # Quarter-gate half, its input straight up from the driver
    lassign [dict get $drv OUT] x y0
    lassign [quarter_half q$half $x] riser y_drain
    vline metal2 $x $y0 [expr {$quarter_base + $qtr_channel / 2}]

    # Drive riser to the switch channel, on Metal3 to keep it light over the rails and straps
    vline metal3 $riser [expr {$y_drain - 0.15}] [expr {$sw_y + 0.15}]
    via metal2 $riser $sw_y 0.29 0.5
    via via2 $riser $sw_y 0.2 0.2
    via via1 $riser $sw_y 0.29 0.29
    set riser_x $riser
}
set side 0

# Middle devices of the quarter gate
quarter_core

# Draw the switch with its gates joined across the channel, and bring in both drive risers
lassign [switch_row] sn sp
set bar_y0 [lindex [dict get $sn pad] 0]
set bar_y1 [lindex [dict get $sp pad] 1]
foreach x [dict get $sn gates] { vline metal1 $x $bar_y0 $bar_y1 0.26 }
hline metal1 $sw_y [expr {$riser_x - 0.145}] [expr {$pitch - $riser_x + 0.145}] 0.29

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
set edge [expr {[strip $sn end] + 0.55}]
lassign [dict get $sn pad] y0 y1
rect metal1 [expr {[strip $sn 0] - 0.1}] $y0 [expr {$edge + 0.15}] $y1
vline metal1 $edge $vss_s0 $y1 0.3
set edge [expr {[strip $sp end] + 0.5}]
lassign [dict get $sp pad] y0 y1
rect metal1 [expr {[strip $sp 0] - 0.1}] $y0 [expr {$edge + 0.15}] $y1
vline metal1 $edge $y0 $vdda_s1 0.3

# Ground both capacitor plates through the bottom plate tab
unit_cap
plate_stack
set x [expr {$centre - 2.4}]
rect metal2 $x [expr {$stack_y - 0.2}] $centre [expr {$stack_y + 0.2}]
vline metal2 $x [expr {$vss_s0 + 0.2}] [expr {$stack_y + 0.2}] 0.4
via via1 $x [expr {($vss_s0 + $vss_s1) / 2}] 0.29 0.29
set tv_y [expr {$stack_y + 0.75}]
rect metal6 [expr {$centre - 0.82}] [expr {$tv_y - 0.82}] [expr {$centre + 0.82}] [expr {$cap_y - $top_plate_half + 0.5}]
via via5 $centre $tv_y 0.7 0.7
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
set ground_rails [list $vss_a0 $vss_a1 $vss_b0 $vss_b1 $vss_c0 $vss_c1 $vss_d0 $vss_d1 $vss_s0 $vss_s1]
set supply_rails [list $vdd_a0 $vdd_a1 $vdd_b0 $vdd_b1 $vdd_c0 $vdd_c1 $vdd_d0 $vdd_d1]
foreach {y0 y1} $ground_rails {
    rect metal1 [expr {$left_vss - 0.3}] $y0 [expr {$right_vss + 0.3}] $y1
}
foreach {y0 y1} $supply_rails {
    rect metal1 [expr {$left_vdd - 0.3}] $y0 [expr {$right_vdd + 0.3}] $y1
}
rect metal1 [expr {-$pitch}] $vdda_s0 [expr {33 * $pitch}] $vdda_s1

# Extend the wells past the tap ends
foreach span $wells {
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
    vline metal2 $x [expr {$vdd_a0 + 0.05}] [expr {$vdd_d1 - 0.05}] 0.4
    foreach {y0 y1} $supply_rails {
        via via1 $x [expr {($y0 + $y1) / 2}] 0.29 0.29
    }
}

# Draw the grounded shields and each group's four clock lines
for {set i 0} {$i <= 8} {incr i 2} {
    hline metal3 [track_y $i] [expr {$left_vss - 0.15}] [expr {$right_vss + 0.15}] $track
}
for {set g 0} {$g < 8} {incr g} {
    set x0 [expr {4 * $g * $pitch + 0.15}]
    set x1 [expr {4 * ($g + 1) * $pitch - 0.15}]
    foreach name $clock_lines {
        hline metal3 [clock_track $name] $x0 $x1 $track
        label_at ${name}_$g metal3 [expr {$x0 + 0.3}] [clock_track $name]
    }
}

# Close the last slice with its own fence
fences [expr {32 * $pitch}]

# Run EN along the array
hline metal3 $en_y [expr {-$pitch + 0.2}] [expr {33 * $pitch - 0.2}]
label_at EN metal3 [expr {-$pitch + 0.5}] $en_y

# Tap the clock lines and label the code pins of every slice
puts "slice_array: clock taps and code pins"
for {set k 0} {$k < 32} {incr k} {
    foreach key [lsort [array names clock_x]] {
        via via2 [expr {$k * $pitch + $clock_x($key)}] [clock_track $mixer_clock($key)] 0.2 0.2
    }
    foreach code {T1 T2 T3 T4} {
        label_at ${code}_$k metal4 [expr {$k * $pitch + $code_x($code)}] -0.6
    }
}

# Join the top plates with a narrow TopMetal1 spine from the first unit to the last
rect metal6 $centre [expr {$cap_y - $spine / 2}] [expr {31 * $pitch + $centre}] [expr {$cap_y + $spine / 2}]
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
