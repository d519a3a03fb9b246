slice check
.param overlap=12p
.include corner.inc
.include $ROOT/cells/slice.spice

* Carrier, pulses and load
.param period=409.836p edge=30p width={period/4 + overlap}
.param cu={cap_carea*4.4*4.4 + 40e-18*4*4.4}
.param lser=4.6n rser={2*3.14159265*2.44e9*lser/15}
.csparam vdd={vdd} vdda={vdda} cu={cu}

* Estimated drawn wiring, not part of the slice netlist
.param wire_phase=6f wire_mix=0.5f wire_pair=0.7f wire_select=0.7f wire_drive1=1f
.param wire_drive2=1f wire_drive3=1f
.param wire_drive=2f wire_bottom=3f driver_n=3u

* Output network with the other 31 units to ground
.subckt check_load OUT
crest OUT 0 {31*cu}
cpad OUT 0 50f
lser OUT mid {lser}
rser mid load {rser}
rload load 0 50
.ends check_load

* Pulse-gate output stage, one per phase line of a group. It drives the four mixer S inputs of its group.
.subckt phase_driver IN OUT VDD
xmn OUT IN 0 0 sg13_lv_nmos w={driver_n} l=0.13u ng=2
xmp OUT IN VDD VDD sg13_lv_pmos w={2*driver_n} l=0.13u ng=2
cwire OUT 0 {wire_phase}
.ends phase_driver

* Wiring inside one slice
.subckt slice_wires BOTTOM DRIVE DRIVE3 DRIVE2 DRIVE1 SELECT PAIR01 PAIR23 MIX0 MIX1 MIX2 MIX3
cbottom BOTTOM 0 {wire_bottom}
cdrive DRIVE 0 {wire_drive}
cdrive3 DRIVE3 0 {wire_drive3}
cdrive2 DRIVE2 0 {wire_drive2}
cdrive1 DRIVE1 0 {wire_drive1}
cselect SELECT 0 {wire_select}
cpair01 PAIR01 0 {wire_pair}
cpair23 PAIR23 0 {wire_pair}
cmix0 MIX0 0 {wire_mix}
cmix1 MIX1 0 {wire_mix}
cmix2 MIX2 0 {wire_mix}
cmix3 MIX3 0 {wire_mix}
.ends slice_wires

* Quarter pulses, low-going before the driver, centred on 0, 90, 180 and 270 deg
vs1 s1 0 pulse({vdd} 0 {1*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs2 s2 0 pulse({vdd} 0 {1.25*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs3 s3 0 pulse({vdd} 0 {1.5*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs4 s4 0 pulse({vdd} 0 {1.75*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vhi hi 0 {vdd}

* Phase drivers on their own supply
vphase vphase 0 {vdd}
xda1 s1 pa1 vphase phase_driver
xda2 s2 pa2 vphase phase_driver
xda3 s3 pa3 vphase phase_driver
xda4 s4 pa4 vphase phase_driver
xdb1 s1 pb1 vphase phase_driver
xdb2 s2 pb2 vphase phase_driver
xdb3 s3 pb3 vphase phase_driver
xdb4 s4 pb4 vphase phase_driver

* Group on in the first quarter only, wired as slices 0 to 3 of the array. Quarter 1 lands on stack
* position (1 + k) mod 4 in slice k, so each instance is named by its position.
vdd0 vdd0 0 {vdd}
vdda0 vdda0 0 {vdda}
xpos0 pa1 pa2 pa3 pa4 hi 0 0 0 out0 vdd0 vdda0 0 slice
xload0 out0 check_load
xwire0 xpos0.bottom xpos0.drive xpos0.drive3 xpos0.drive2 xpos0.drive1 xpos0.select xpos0.pair01 xpos0.pair23
+ xpos0.mix0 xpos0.mix1 xpos0.mix2 xpos0.mix3 slice_wires

vdd1 vdd1 0 {vdd}
vdda1 vdda1 0 {vdda}
xpos1 pa4 pa1 pa2 pa3 0 hi 0 0 out1 vdd1 vdda1 0 slice
xload1 out1 check_load
xwire1 xpos1.bottom xpos1.drive xpos1.drive3 xpos1.drive2 xpos1.drive1 xpos1.select xpos1.pair01 xpos1.pair23
+ xpos1.mix0 xpos1.mix1 xpos1.mix2 xpos1.mix3 slice_wires

vdd2 vdd2 0 {vdd}
vdda2 vdda2 0 {vdda}
xpos2 pa3 pa4 pa1 pa2 0 0 hi 0 out2 vdd2 vdda2 0 slice
xload2 out2 check_load
xwire2 xpos2.bottom xpos2.drive xpos2.drive3 xpos2.drive2 xpos2.drive1 xpos2.select xpos2.pair01 xpos2.pair23
+ xpos2.mix0 xpos2.mix1 xpos2.mix2 xpos2.mix3 slice_wires

vdd3 vdd3 0 {vdd}
vdda3 vdda3 0 {vdda}
xpos3 pa2 pa3 pa4 pa1 0 0 0 hi out3 vdd3 vdda3 0 slice
xload3 out3 check_load
xwire3 xpos3.bottom xpos3.drive xpos3.drive3 xpos3.drive2 xpos3.drive1 xpos3.select xpos3.pair01 xpos3.pair23
+ xpos3.mix0 xpos3.mix1 xpos3.mix2 xpos3.mix3 slice_wires

* Group on in the first two quarters, named by the position of quarter 1
vdds0 vdds0 0 {vdd}
vddas0 vddas0 0 {vdda}
xshare0 pb1 pb2 pb3 pb4 hi hi 0 0 outs0 vdds0 vddas0 0 slice
xloads0 outs0 check_load
xwires0 xshare0.bottom xshare0.drive xshare0.drive3 xshare0.drive2 xshare0.drive1 xshare0.select xshare0.pair01 xshare0.pair23
+ xshare0.mix0 xshare0.mix1 xshare0.mix2 xshare0.mix3 slice_wires

vdds1 vdds1 0 {vdd}
xshare1 pb4 pb1 pb2 pb3 0 hi hi 0 outs1 vdds1 vshare 0 slice
xloads1 outs1 check_load
xwires1 xshare1.bottom xshare1.drive xshare1.drive3 xshare1.drive2 xshare1.drive1 xshare1.select xshare1.pair01 xshare1.pair23
+ xshare1.mix0 xshare1.mix1 xshare1.mix2 xshare1.mix3 slice_wires

vdds2 vdds2 0 {vdd}
xshare2 pb3 pb4 pb1 pb2 0 0 hi hi outs2 vdds2 vshare 0 slice
xloads2 outs2 check_load
xwires2 xshare2.bottom xshare2.drive xshare2.drive3 xshare2.drive2 xshare2.drive1 xshare2.select xshare2.pair01 xshare2.pair23
+ xshare2.mix0 xshare2.mix1 xshare2.mix2 xshare2.mix3 slice_wires

vdds3 vdds3 0 {vdd}
xshare3 pb2 pb3 pb4 pb1 hi 0 0 hi outs3 vdds3 vshare 0 slice
xloads3 outs3 check_load
xwires3 xshare3.bottom xshare3.drive xshare3.drive3 xshare3.drive2 xshare3.drive1 xshare3.select xshare3.pair01 xshare3.pair23
+ xshare3.mix0 xshare3.mix1 xshare3.mix2 xshare3.mix3 slice_wires

vshare vshare 0 {vdda}

.options method=gear reltol=1e-4
.tran 0.5p {6*period}
.save v(pa1) v(pa2) v(pb1) v(pb2) v(out0)
+ v(xpos0.bottom) v(xpos1.bottom) v(xpos2.bottom) v(xpos3.bottom)
+ v(xshare0.bottom) v(xshare1.bottom) v(xshare2.bottom) v(xshare3.bottom)
+ v(outs0) i(vdd0) i(vdd1) i(vdd2) i(vdd3) i(vdda0) i(vddas0) i(vdds0) i(vdds1) i(vdds2) i(vdds3) i(vphase)

.control
run
let t = 409.836e-12
let vh = vdd/2
let va = vdda/2
let start = 4*t
let stop = start + t

* Quarter 1 and 2 pulses at the mixer inputs
let from = start - t/4
meas tran s1_rise when v(pa1)=$&vh rise=1 td=$&from
meas tran s1_fall when v(pa1)=$&vh fall=1 td=s1_rise
meas tran s2_rise when v(pa2)=$&vh rise=1 td=s1_rise
meas tran s2_fall when v(pa2)=$&vh fall=1 td=s2_rise
let input_width_ps = (s1_fall - s1_rise)*1e12
let input_overlap_ps = (s1_fall - s2_rise)*1e12
echo "mixer input pulse and overlap"
print input_width_ps input_overlap_ps

* On-arc per stack position against the pulse width at the mixer input
echo "bottom-plate on-arc per stack position"
foreach q 0 1 2 3
  meas tran peak_$q max v(xpos{$q}.bottom) from=$&start to=$&stop
  let plate_peak_pos{$q}_v = peak_$q
  print plate_peak_pos{$q}_v
  meas tran rise_$q when v(xpos{$q}.bottom)=$&va rise=1 td=s1_rise
  meas tran fall_$q when v(xpos{$q}.bottom)=$&va fall=1 td=rise_$q
  let on_delay_pos{$q}_ps = (rise_$q - s1_rise)*1e12
  let off_delay_pos{$q}_ps = (fall_$q - s1_fall)*1e12
  let arc_pos{$q}_ps = (fall_$q - rise_$q)*1e12
  let arc_error_pos{$q}_ps = arc_pos{$q}_ps - input_width_ps
  print on_delay_pos{$q}_ps off_delay_pos{$q}_ps arc_pos{$q}_ps arc_error_pos{$q}_ps
end
let arcs = vector(4)
let arcs[0] = arc_pos0_ps
let arcs[1] = arc_pos1_ps
let arcs[2] = arc_pos2_ps
let arcs[3] = arc_pos3_ps
let arc_mean_ps = mean(arcs)
let arc_mean_error_ps = arc_mean_ps - input_width_ps
let arc_spread_ps = maximum(arcs) - minimum(arcs)
print arc_mean_ps arc_mean_error_ps arc_spread_ps

* Bottom-plate edges
let level_low = 0.1*vdda
let level_high = 0.9*vdda
meas tran rise_time trig v(xpos0.bottom) val=$&level_low rise=1 td=s1_rise targ v(xpos0.bottom) val=$&level_high rise=1 td=s1_rise
meas tran fall_time trig v(xpos0.bottom) val=$&level_high fall=1 td=rise_0 targ v(xpos0.bottom) val=$&level_low fall=1 td=rise_0
let plate_rise_ps = rise_time*1e12
let plate_fall_ps = fall_time*1e12
print plate_rise_ps plate_fall_ps

* VDDA charge per rising edge, split into unit capacitor and the rest
meas tran qdda integ i(vdda0) from=$&start to=$&stop
let before = rise_0 - 60e-12
let after = rise_0 + 60e-12
meas tran plate_before find v(xpos0.bottom) at=$&before
meas tran top_before find v(out0) at=$&before
meas tran plate_after find v(xpos0.bottom) at=$&after
meas tran top_after find v(out0) at=$&after
let vdda_charge_fc = -qdda*1e15
let unit_cap_charge_fc = cu*(plate_after - top_after - plate_before + top_before)*1e15
let drain_charge_fc = vdda_charge_fc - unit_cap_charge_fc
let drain_share_pct = 100*drain_charge_fc/vdda_charge_fc
print vdda_charge_fc unit_cap_charge_fc drain_charge_fc drain_share_pct

* Handover dip of slices on in two adjacent quarters
meas tran share_s1_rise when v(pb1)=$&vh rise=1 td=$&from
echo "handover dip per pair of stack positions"
foreach q 0 1 2 3
  meas tran share_rise_$q when v(xshare{$q}.bottom)=$&va rise=1 td=share_s1_rise
  meas tran share_fall_$q when v(xshare{$q}.bottom)=$&va fall=1 td=share_rise_$q
  let dip_from = share_rise_$q + 40e-12
  let dip_to = share_fall_$q - 40e-12
  meas tran share_min_$q min v(xshare{$q}.bottom) from=$&dip_from to=$&dip_to
  let dip_pos{$q}_mv = (vdda - share_min_$q)*1e3
  let share_arc_pos{$q}_ps = (share_fall_$q - share_rise_$q)*1e12
  print dip_pos{$q}_mv share_arc_pos{$q}_ps
end
let dips = vector(4)
let dips[0] = dip_pos0_mv
let dips[1] = dip_pos1_mv
let dips[2] = dip_pos2_mv
let dips[3] = dip_pos3_mv
let dip_max_mv = maximum(dips)
print dip_max_mv

* VDDA charge per rising edge of a slice on in two quarters
meas tran qddas integ i(vddas0) from=$&start to=$&stop
let before = share_rise_0 - 60e-12
let after = share_rise_0 + 60e-12
meas tran share_plate_before find v(xshare0.bottom) at=$&before
meas tran share_top_before find v(outs0) at=$&before
meas tran share_plate_after find v(xshare0.bottom) at=$&after
meas tran share_top_after find v(outs0) at=$&after
let share_vdda_charge_fc = -qddas*1e15
let share_cap_charge_fc = cu*(share_plate_after - share_top_after - share_plate_before + share_top_before)*1e15
let share_drain_share_pct = 100*(share_vdda_charge_fc - share_cap_charge_fc)/share_vdda_charge_fc
print share_vdda_charge_fc share_cap_charge_fc share_drain_share_pct

* VDD power of one slice and of the 32-slice array at full code on an axis
foreach q 0 1 2 3
  meas tran qdd_$q integ i(vdd{$q}) from=$&start to=$&stop
  meas tran qdds_$q integ i(vdds{$q}) from=$&start to=$&stop
end
meas tran qphase integ i(vphase) from=$&start to=$&stop
let vdd_one_quarter_uw = -(qdd_0 + qdd_1 + qdd_2 + qdd_3)/4*vdd/t*1e6
let vdd_two_quarters_uw = -(qdds_0 + qdds_1 + qdds_2 + qdds_3)/4*vdd/t*1e6
let vdd_axis_array_mw = 32*vdd_one_quarter_uw*1e-3
let vdda_axis_array_mw = 32*vdda_charge_fc*1e-15*vdda/t*1e3
let phase_line_uw = -qphase*vdd/t/8*1e6
print vdd_one_quarter_uw vdd_two_quarters_uw vdd_axis_array_mw vdda_axis_array_mw phase_line_uw
.endc
.end
