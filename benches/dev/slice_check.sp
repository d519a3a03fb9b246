slice check
.include corner.inc
.include $ROOT/cells/slice.spice

* Carrier and pulses
.param period=409.836p width=112p edge=30p
.param cu={cap_carea*4.4*4.4 + 40e-18*4*4.4}
.param lser=4.6n rser={2*3.14159265*2.44e9*lser/15}
.csparam vdd={vdd} vdda={vdda} cu={cu}

* Output network with the other 31 units to ground
.subckt check_load OUT
crest OUT 0 {31*cu}
cpad OUT 0 50f
lser OUT mid {lser}
rser mid load {rser}
rload load 0 50
.ends check_load

* Phase pulses centred on 0, 90, 180 and 270 deg of each period
vs0 s0 0 pulse(0 {vdd} {period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs1 s1 0 pulse(0 {vdd} {1.25*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs2 s2 0 pulse(0 {vdd} {1.5*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs3 s3 0 pulse(0 {vdd} {1.75*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vhi hi 0 {vdd}

* One slice per stack position, each with its own supplies and load
vdd0 vdd0 0 {vdd}
vdda0 vdda0 0 {vdda}
xpos0 s0 s1 s2 s3 hi 0 0 0 out0 vdd0 vdda0 0 slice
xload0 out0 check_load

vdd1 vdd1 0 {vdd}
vdda1 vdda1 0 {vdda}
xpos1 s0 s1 s2 s3 0 hi 0 0 out1 vdd1 vdda1 0 slice
xload1 out1 check_load

vdd2 vdd2 0 {vdd}
vdda2 vdda2 0 {vdda}
xpos2 s0 s1 s2 s3 0 0 hi 0 out2 vdd2 vdda2 0 slice
xload2 out2 check_load

vdd3 vdd3 0 {vdd}
vdda3 vdda3 0 {vdda}
xpos3 s0 s1 s2 s3 0 0 0 hi out3 vdd3 vdda3 0 slice
xload3 out3 check_load

* Slice selected in the first two quarters
vdds vdds 0 {vdd}
vddas vddas 0 {vdda}
xshare s0 s1 s2 s3 hi hi 0 0 outs vdds vddas 0 slice
xloads outs check_load

.options method=gear reltol=1e-4
.tran 0.5p {7*period}
.save v(s0) v(s1) v(s2) v(s3) v(xpos0.bottom) v(xpos1.bottom) v(xpos2.bottom) v(xpos3.bottom)
+ v(xshare.bottom) v(out0) i(vdd0) i(vdda0) i(vdds)

.control
run
let t = 409.836e-12
let vh = vdd/2
let va = vdda/2
let start = 5*t

* Delay from pulse edge to bottom-plate edge per stack position
let rise_window = start + 0*t/4 - 100e-12
let fall_window = start + 0*t/4
meas tran on_0 trig v(s0) val=$&vh rise=1 td=$&rise_window targ v(xpos0.bottom) val=$&va rise=1 td=$&rise_window
meas tran off_0 trig v(s0) val=$&vh fall=1 td=$&fall_window targ v(xpos0.bottom) val=$&va fall=1 td=$&fall_window
meas tran width_0 trig v(xpos0.bottom) val=$&va rise=1 td=$&rise_window targ v(xpos0.bottom) val=$&va fall=1 td=$&fall_window

let rise_window = start + 1*t/4 - 100e-12
let fall_window = start + 1*t/4
meas tran on_1 trig v(s1) val=$&vh rise=1 td=$&rise_window targ v(xpos1.bottom) val=$&va rise=1 td=$&rise_window
meas tran off_1 trig v(s1) val=$&vh fall=1 td=$&fall_window targ v(xpos1.bottom) val=$&va fall=1 td=$&fall_window
meas tran width_1 trig v(xpos1.bottom) val=$&va rise=1 td=$&rise_window targ v(xpos1.bottom) val=$&va fall=1 td=$&fall_window

let rise_window = start + 2*t/4 - 100e-12
let fall_window = start + 2*t/4
meas tran on_2 trig v(s2) val=$&vh rise=1 td=$&rise_window targ v(xpos2.bottom) val=$&va rise=1 td=$&rise_window
meas tran off_2 trig v(s2) val=$&vh fall=1 td=$&fall_window targ v(xpos2.bottom) val=$&va fall=1 td=$&fall_window
meas tran width_2 trig v(xpos2.bottom) val=$&va rise=1 td=$&rise_window targ v(xpos2.bottom) val=$&va fall=1 td=$&fall_window

let rise_window = start + 3*t/4 - 100e-12
let fall_window = start + 3*t/4
meas tran on_3 trig v(s3) val=$&vh rise=1 td=$&rise_window targ v(xpos3.bottom) val=$&va rise=1 td=$&rise_window
meas tran off_3 trig v(s3) val=$&vh fall=1 td=$&fall_window targ v(xpos3.bottom) val=$&va fall=1 td=$&fall_window
meas tran width_3 trig v(xpos3.bottom) val=$&va rise=1 td=$&rise_window targ v(xpos3.bottom) val=$&va fall=1 td=$&fall_window

* Bottom-plate edges
let level_low = 0.1*vdda
let level_high = 0.9*vdda
meas tran rise_time trig v(xpos0.bottom) val=$&level_low rise=1 td=$&start targ v(xpos0.bottom) val=$&level_high rise=1 td=$&start
meas tran fall_time trig v(xpos0.bottom) val=$&level_high fall=1 td=$&start targ v(xpos0.bottom) val=$&level_low fall=1 td=$&start

* Charge and power over one period
let stop = start + t
meas tran qdda integ i(vdda0) from=$&start to=$&stop
meas tran qdd integ i(vdd0) from=$&start to=$&stop
meas tran qdds integ i(vdds) from=$&start to=$&stop
meas tran top_low min v(out0) from=$&start to=$&stop
meas tran top_high max v(out0) from=$&start to=$&stop
let before = start - 116e-12 + on_0
let after = start - 56e-12 + on_0 + width_0/2
meas tran plate_before find v(xpos0.bottom) at=$&before
meas tran top_before find v(out0) at=$&before
meas tran plate_after find v(xpos0.bottom) at=$&after
meas tran top_after find v(out0) at=$&after
let qcap = cu*(plate_after - top_after - plate_before + top_before)
let qtotal = -qdda
let qextra = qtotal - qcap

* Dip at the handover from quarter 1 to quarter 2
let d1 = start - 6e-12 + on_0
let d2 = start + t/4 + 6e-12 + off_1
meas tran share_min min v(xshare.bottom) from=$&d1 to=$&d2

let on_delay_pos0_ps = on_0*1e12
let on_delay_pos1_ps = on_1*1e12
let on_delay_pos2_ps = on_2*1e12
let on_delay_pos3_ps = on_3*1e12
let off_delay_pos0_ps = off_0*1e12
let off_delay_pos1_ps = off_1*1e12
let off_delay_pos2_ps = off_2*1e12
let off_delay_pos3_ps = off_3*1e12
let plate_width_pos0_ps = width_0*1e12
let plate_width_pos1_ps = width_1*1e12
let plate_width_pos2_ps = width_2*1e12
let plate_width_pos3_ps = width_3*1e12
let plate_rise_ps = rise_time*1e12
let plate_fall_ps = fall_time*1e12
let vdda_charge_fc = qtotal*1e15
let unit_cap_charge_fc = qcap*1e15
let drain_charge_fc = qextra*1e15
let drain_share_pct = 100*qextra/qtotal
let handover_dip_mv = (vdda - share_min)*1e3
let vdd_power_one_quarter_uw = -qdd*vdd/t*1e6
let vdd_power_two_quarters_uw = -qdds*vdd/t*1e6
let top_swing_mv = (top_high - top_low)*1e3
print on_delay_pos0_ps on_delay_pos1_ps on_delay_pos2_ps on_delay_pos3_ps
print off_delay_pos0_ps off_delay_pos1_ps off_delay_pos2_ps off_delay_pos3_ps
print plate_width_pos0_ps plate_width_pos1_ps plate_width_pos2_ps plate_width_pos3_ps
print plate_rise_ps plate_fall_ps
print vdda_charge_fc unit_cap_charge_fc drain_charge_fc drain_share_pct
print handover_dip_mv vdd_power_one_quarter_uw vdd_power_two_quarters_uw top_swing_mv
.endc
.end
