slice check
.param duty=0.5
.include corner.inc
.include $ROOT/cells/slice.spice
.include $ROOT/cells/pulse25.spice

* Carrier, clocks and load
.param period=409.836p edge=40p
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

* Wiring of one slice as extracted from the drawn array (slice 0, signoff extract)
.subckt slice_wires BOTTOM DRIVE DRIVE2 DRIVE1 SELECT IQUARTER QQUARTER ISTART QSTART ISTOP QSTOP ISTOPB QSTOPB
+ M1 M2 M3 M4 M5 M6 M7 M8 D1 D2 D3 D4 D5 D6 D7 D8
cbottom BOTTOM 0 5.9f
cdrive DRIVE 0 4.5f
cdrive2 DRIVE2 0 2.6f
cdrive1 DRIVE1 0 2.1f
cselect SELECT 0 3.6f
ciq IQUARTER 0 4.6f
cqq QQUARTER 0 4.6f
cis ISTART 0 3.1f
cqs QSTART 0 3.1f
cip ISTOP 0 2.8f
cqp QSTOP 0 2.8f
cib ISTOPB 0 2.7f
cqb QSTOPB 0 2.7f
cm1 M1 0 3.1f
cm2 M2 0 3.1f
cm3 M3 0 3.1f
cm4 M4 0 3.1f
cm5 M5 0 3.1f
cm6 M6 0 3.1f
cm7 M7 0 3.1f
cm8 M8 0 3.1f
cd1 D1 0 2.1f
cd2 D2 0 2.1f
cd3 D3 0 2.1f
cd4 D4 0 2.1f
cd5 D5 0 2.1f
cd6 D6 0 2.1f
cd7 D7 0 2.1f
cd8 D8 0 2.1f
.ends slice_wires

* Clocks rising at the starts of quarters 1 to 4, quarter 1 centred on 4 periods. The duty moves only
* the falling edges.
vli li 0 pulse(0 {vdd} {1*period - period/8 - edge/2} {edge} {edge} {duty*period - edge} {period})
vlq lq 0 pulse(0 {vdd} {1.25*period - period/8 - edge/2} {edge} {edge} {duty*period - edge} {period})
vlib lib 0 pulse(0 {vdd} {1.5*period - period/8 - edge/2} {edge} {edge} {duty*period - edge} {period})
vlqb lqb 0 pulse(0 {vdd} {1.75*period - period/8 - edge/2} {edge} {edge} {duty*period - edge} {period})
vhi hi 0 {vdd}

* Two groups on their own supply, each clock line with its drawn wiring
vgate vgate 0 {vdd}
xga li lib lq lqb hi pa1 pa2 pa3 pa4 vgate 0 pulse25
xgb li lib lq lqb hi pb1 pb2 pb3 pb4 vgate 0 pulse25
cla1 pa1 0 10f
cla2 pa2 0 10f
cla3 pa3 0 10f
cla4 pa4 0 10f
clb1 pb1 0 10f
clb2 pb2 0 10f
clb3 pb3 0 10f
clb4 pb4 0 10f

* Group a, one slice on in each quarter alone
vdd1 vdd1 0 {vdd}
vdda1 vdda1 0 {vdda}
xq1 pa1 pa2 pa3 pa4 hi 0 0 0 out1 vdd1 vdda1 0 slice
xl1 out1 check_load
xw1 xq1.bottom xq1.drive xq1.drive2 xq1.drive1 xq1.select xq1.iquarter xq1.qquarter xq1.istart
+ xq1.qstart xq1.istop xq1.qstop xq1.istopb xq1.qstopb xq1.xistart.mixa xq1.xistart.mixb xq1.xistop.mixa xq1.xistop.mixb xq1.xqstart.mixa xq1.xqstart.mixb xq1.xqstop.mixa
+ xq1.xqstop.mixb xq1.xistart.xmixa.mid xq1.xistart.xmixb.mid xq1.xistop.xmixa.mid xq1.xistop.xmixb.mid xq1.xqstart.xmixa.mid xq1.xqstart.xmixb.mid xq1.xqstop.xmixa.mid xq1.xqstop.xmixb.mid slice_wires
vdd2 vdd2 0 {vdd}
vdda2 vdda2 0 {vdda}
xq2 pa1 pa2 pa3 pa4 0 hi 0 0 out2 vdd2 vdda2 0 slice
xl2 out2 check_load
xw2 xq2.bottom xq2.drive xq2.drive2 xq2.drive1 xq2.select xq2.iquarter xq2.qquarter xq2.istart
+ xq2.qstart xq2.istop xq2.qstop xq2.istopb xq2.qstopb xq2.xistart.mixa xq2.xistart.mixb xq2.xistop.mixa xq2.xistop.mixb xq2.xqstart.mixa xq2.xqstart.mixb xq2.xqstop.mixa
+ xq2.xqstop.mixb xq2.xistart.xmixa.mid xq2.xistart.xmixb.mid xq2.xistop.xmixa.mid xq2.xistop.xmixb.mid xq2.xqstart.xmixa.mid xq2.xqstart.xmixb.mid xq2.xqstop.xmixa.mid xq2.xqstop.xmixb.mid slice_wires
vdd3 vdd3 0 {vdd}
xq3 pa1 pa2 pa3 pa4 0 0 hi 0 out3 vdd3 vdda2 0 slice
xl3 out3 check_load
xw3 xq3.bottom xq3.drive xq3.drive2 xq3.drive1 xq3.select xq3.iquarter xq3.qquarter xq3.istart
+ xq3.qstart xq3.istop xq3.qstop xq3.istopb xq3.qstopb xq3.xistart.mixa xq3.xistart.mixb xq3.xistop.mixa xq3.xistop.mixb xq3.xqstart.mixa xq3.xqstart.mixb xq3.xqstop.mixa
+ xq3.xqstop.mixb xq3.xistart.xmixa.mid xq3.xistart.xmixb.mid xq3.xistop.xmixa.mid xq3.xistop.xmixb.mid xq3.xqstart.xmixa.mid xq3.xqstart.xmixb.mid xq3.xqstop.xmixa.mid xq3.xqstop.xmixb.mid slice_wires
vdd4 vdd4 0 {vdd}
xq4 pa1 pa2 pa3 pa4 0 0 0 hi out4 vdd4 vdda2 0 slice
xl4 out4 check_load
xw4 xq4.bottom xq4.drive xq4.drive2 xq4.drive1 xq4.select xq4.iquarter xq4.qquarter xq4.istart
+ xq4.qstart xq4.istop xq4.qstop xq4.istopb xq4.qstopb xq4.xistart.mixa xq4.xistart.mixb xq4.xistop.mixa xq4.xistop.mixb xq4.xqstart.mixa xq4.xqstart.mixb xq4.xqstop.mixa
+ xq4.xqstop.mixb xq4.xistart.xmixa.mid xq4.xistart.xmixb.mid xq4.xistop.xmixa.mid xq4.xistop.xmixb.mid xq4.xqstart.xmixa.mid xq4.xqstart.xmixb.mid xq4.xqstop.xmixa.mid xq4.xqstop.xmixb.mid slice_wires

* Group b, one slice on in each pair of adjacent quarters, named by its first quarter
vdds1 vdds1 0 {vdd}
vddas vddas 0 {vdda}
xs1 pb1 pb2 pb3 pb4 hi hi 0 0 outs1 vdds1 vddas 0 slice
xls1 outs1 check_load
xws1 xs1.bottom xs1.drive xs1.drive2 xs1.drive1 xs1.select xs1.iquarter xs1.qquarter xs1.istart
+ xs1.qstart xs1.istop xs1.qstop xs1.istopb xs1.qstopb xs1.xistart.mixa xs1.xistart.mixb xs1.xistop.mixa xs1.xistop.mixb xs1.xqstart.mixa xs1.xqstart.mixb xs1.xqstop.mixa
+ xs1.xqstop.mixb xs1.xistart.xmixa.mid xs1.xistart.xmixb.mid xs1.xistop.xmixa.mid xs1.xistop.xmixb.mid xs1.xqstart.xmixa.mid xs1.xqstart.xmixb.mid xs1.xqstop.xmixa.mid xs1.xqstop.xmixb.mid slice_wires
vdds2 vdds2 0 {vdd}
xs2 pb1 pb2 pb3 pb4 0 hi hi 0 outs2 vdds2 vddas 0 slice
xls2 outs2 check_load
xws2 xs2.bottom xs2.drive xs2.drive2 xs2.drive1 xs2.select xs2.iquarter xs2.qquarter xs2.istart
+ xs2.qstart xs2.istop xs2.qstop xs2.istopb xs2.qstopb xs2.xistart.mixa xs2.xistart.mixb xs2.xistop.mixa xs2.xistop.mixb xs2.xqstart.mixa xs2.xqstart.mixb xs2.xqstop.mixa
+ xs2.xqstop.mixb xs2.xistart.xmixa.mid xs2.xistart.xmixb.mid xs2.xistop.xmixa.mid xs2.xistop.xmixb.mid xs2.xqstart.xmixa.mid xs2.xqstart.xmixb.mid xs2.xqstop.xmixa.mid xs2.xqstop.xmixb.mid slice_wires
vdds3 vdds3 0 {vdd}
xs3 pb1 pb2 pb3 pb4 0 0 hi hi outs3 vdds3 vddas 0 slice
xls3 outs3 check_load
xws3 xs3.bottom xs3.drive xs3.drive2 xs3.drive1 xs3.select xs3.iquarter xs3.qquarter xs3.istart
+ xs3.qstart xs3.istop xs3.qstop xs3.istopb xs3.qstopb xs3.xistart.mixa xs3.xistart.mixb xs3.xistop.mixa xs3.xistop.mixb xs3.xqstart.mixa xs3.xqstart.mixb xs3.xqstop.mixa
+ xs3.xqstop.mixb xs3.xistart.xmixa.mid xs3.xistart.xmixb.mid xs3.xistop.xmixa.mid xs3.xistop.xmixb.mid xs3.xqstart.xmixa.mid xs3.xqstart.xmixb.mid xs3.xqstop.xmixa.mid xs3.xqstop.xmixb.mid slice_wires
vdds4 vdds4 0 {vdd}
xs4 pb1 pb2 pb3 pb4 hi 0 0 hi outs4 vdds4 vddas 0 slice
xls4 outs4 check_load
xws4 xs4.bottom xs4.drive xs4.drive2 xs4.drive1 xs4.select xs4.iquarter xs4.qquarter xs4.istart
+ xs4.qstart xs4.istop xs4.qstop xs4.istopb xs4.qstopb xs4.xistart.mixa xs4.xistart.mixb xs4.xistop.mixa xs4.xistop.mixb xs4.xqstart.mixa xs4.xqstart.mixb xs4.xqstop.mixa
+ xs4.xqstop.mixb xs4.xistart.xmixa.mid xs4.xistart.xmixb.mid xs4.xistop.xmixa.mid xs4.xistop.xmixb.mid xs4.xqstart.xmixa.mid xs4.xqstart.xmixb.mid xs4.xqstop.xmixa.mid xs4.xqstop.xmixb.mid slice_wires

.options method=gear reltol=1e-4
.tran 0.5p {7*period}
.save v(pa1) v(pa2) v(pa3) v(pa4) v(pb1) v(pb2) v(pb3) v(pb4)
+ v(out1) v(xq1.bottom) v(xq2.bottom) v(xq3.bottom) v(xq4.bottom) v(xq1.select) v(xs1.select)
+ v(xq1.istart) v(xq1.istopb) v(xs1.istart) v(xs1.qstart) v(xs1.istopb) v(xs1.qstopb) v(xq1.drive) v(xq2.drive) v(xs1.drive) v(xq1.drive1) v(xq1.drive2)
+ v(xs1.bottom) v(xs2.bottom) v(xs3.bottom) v(xs4.bottom)
+ i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdds1) i(vdds2) i(vdds3) i(vdds4) i(vgate) i(vdda1) i(vdda2) i(vddas)

.control
run
let t = 409.836e-12
let vh = vdd/2
let va = vdda/2
let from = 5*t - 0.3*t
let start = 5*t - 0.125*t
let stop = start + t

* Clock rising edges at the slice inputs
meas tran c1 when v(pa1)=$&vh rise=1 td=$&from
meas tran c2 when v(pa2)=$&vh rise=1 td=c1
meas tran c3 when v(pa3)=$&vh rise=1 td=c2
meas tran c4 when v(pa4)=$&vh rise=1 td=c3
meas tran c5 when v(pa1)=$&vh rise=1 td=c4
meas tran c1d when v(pa1)=$&vh fall=1 td=c1
let duty_pct = (c1d - c1)/t*100
print duty_pct

* On-arc and delay of a slice on in one quarter
echo "one quarter"
let q1_ps = (c2 - c1)*1e12
let q2_ps = (c3 - c2)*1e12
let q3_ps = (c4 - c3)*1e12
let q4_ps = (c5 - c4)*1e12
foreach q 1 2 3 4
  meas tran peak_$q max v(xq{$q}.bottom) from=$&start to=$&stop
  let peak{$q}_v = peak_$q
  meas tran rise_$q when v(xq{$q}.bottom)=$&va rise=1 td=$&from
  meas tran fall_$q when v(xq{$q}.bottom)=$&va fall=1 td=rise_$q
  let arc{$q}_ps = (fall_$q - rise_$q)*1e12
  let arc_error{$q}_ps = arc{$q}_ps - q{$q}_ps
  print peak{$q}_v arc{$q}_ps arc_error{$q}_ps
end
let on1_ps = (rise_1 - c1)*1e12
let on2_ps = (rise_2 - c2)*1e12
let on3_ps = (rise_3 - c3)*1e12
let on4_ps = (rise_4 - c4)*1e12
print on1_ps on2_ps on3_ps on4_ps
let arcs = vector(4)
let arcs[0] = arc1_ps
let arcs[1] = arc2_ps
let arcs[2] = arc3_ps
let arcs[3] = arc4_ps
let arc_mean_ps = mean(arcs)
let arc_spread_ps = maximum(arcs) - minimum(arcs)
print arc_mean_ps arc_spread_ps

* Bottom-plate edges
let level_low = 0.1*vdda
let level_high = 0.9*vdda
meas tran rise_time trig v(xq1.bottom) val=$&level_low rise=1 td=$&from targ v(xq1.bottom) val=$&level_high rise=1 td=$&from
let plate_rise_ps = rise_time*1e12
print plate_rise_ps

* Two adjacent quarters, arc and handover dip
echo "two quarters"
foreach q 1 2 3 4
  meas tran srise_$q when v(xs{$q}.bottom)=$&va rise=1 td=$&from
  meas tran sfall_$q when v(xs{$q}.bottom)=$&va fall=1 td=srise_$q
  let dip_from = srise_$q + 60e-12
  let dip_to = sfall_$q - 60e-12
  meas tran smin_$q min v(xs{$q}.bottom) from=$&dip_from to=$&dip_to
  let dip{$q}_mv = (vdda - smin_$q)*1e3
  let sarc{$q}_ps = (sfall_$q - srise_$q)*1e12
  print dip{$q}_mv sarc{$q}_ps
end
let son1_ps = (srise_1 - c1)*1e12
let son2_ps = (srise_2 - c2)*1e12
let son3_ps = (srise_3 - c3)*1e12
let son4_ps = (srise_4 - c4)*1e12
print son1_ps son2_ps son3_ps son4_ps

* Widths along the chain
echo "chain"
meas tran sel_rise when v(xq1.select)=$&vh rise=1 td=$&from
meas tran sel_fall when v(xq1.select)=$&vh fall=1 td=sel_rise
meas tran d1_fall when v(xq1.drive1)=$&vh fall=1 td=sel_rise
meas tran d1_rise when v(xq1.drive1)=$&vh rise=1 td=d1_fall
meas tran d2_rise when v(xq1.drive2)=$&vh rise=1 td=sel_rise
meas tran d2_fall when v(xq1.drive2)=$&vh fall=1 td=d2_rise
meas tran drv_fall when v(xq1.drive)=$&vh fall=1 td=sel_rise
meas tran drv_rise when v(xq1.drive)=$&vh rise=1 td=drv_fall
meas tran ssel_rise when v(xs1.select)=$&vh rise=1 td=$&from
meas tran ssel_fall when v(xs1.select)=$&vh fall=1 td=ssel_rise
meas tran ist_rise when v(xq1.istart)=$&vh rise=1 td=$&from
meas tran isb_fall when v(xq1.istopb)=$&vh fall=1 td=ist_rise
meas tran sel_peak max v(xq1.select) from=$&from to=$&stop
meas tran d1_min min v(xq1.drive1) from=$&from to=$&stop
meas tran d2_peak max v(xq1.drive2) from=$&from to=$&stop
let select_width_ps = (sel_fall - sel_rise)*1e12
let drive1_width_ps = (d1_rise - d1_fall)*1e12
let drive2_width_ps = (d2_fall - d2_rise)*1e12
let drive_width_ps = (drv_rise - drv_fall)*1e12
let select_two_ps = (ssel_fall - ssel_rise)*1e12
let overlap_ps = (isb_fall - ist_rise)*1e12 - q1_ps
let select_delay_ps = (sel_rise - ist_rise)*1e12
print select_width_ps drive1_width_ps drive2_width_ps drive_width_ps select_two_ps overlap_ps select_delay_ps

* Edges of a two-quarter slice against one-quarter slices with the same start or end clock, at the switch
* gates
meas tran q1_on when v(xq1.drive)=$&vh fall=1 td=$&from
meas tran s1_on when v(xs1.drive)=$&vh fall=1 td=$&from
meas tran q2_on when v(xq2.drive)=$&vh fall=1 td=q1_on
meas tran q2_off when v(xq2.drive)=$&vh rise=1 td=q2_on
meas tran s1_off when v(xs1.drive)=$&vh rise=1 td=s1_on
let start_offset_ps = (s1_on - q1_on)*1e12
let end_offset_ps = (s1_off - q2_off)*1e12
print start_offset_ps end_offset_ps

* VDDA charge per rising edge of a slice on in quarter 1, split into unit capacitor and the rest
let before = rise_1 - 60e-12
let after = rise_1 + 60e-12
meas tran qdda_edge integ i(vdda1) from=$&before to=$&after
meas tran plate_before find v(xq1.bottom) at=$&before
meas tran top_before find v(out1) at=$&before
meas tran plate_after find v(xq1.bottom) at=$&after
meas tran top_after find v(out1) at=$&after
let vdda_charge_fc = -qdda_edge*1e15
let unit_cap_charge_fc = cu*(plate_after - top_after - plate_before + top_before)*1e15
let drain_share_pct = 100*(vdda_charge_fc - unit_cap_charge_fc)/vdda_charge_fc
print vdda_charge_fc unit_cap_charge_fc drain_share_pct

* Supply power
foreach q 1 2 3 4
  meas tran qdd_$q integ i(vdd{$q}) from=$&start to=$&stop
  meas tran qdds_$q integ i(vdds{$q}) from=$&start to=$&stop
end
meas tran qgate integ i(vgate) from=$&start to=$&stop
meas tran qdda1 integ i(vdda1) from=$&start to=$&stop
meas tran qdda2 integ i(vdda2) from=$&start to=$&stop
let qdda = qdda1 + qdda2
let vdd_one_quarter_uw = -(qdd_1 + qdd_2 + qdd_3 + qdd_4)/4*vdd/t*1e6
let vdd_two_quarters_uw = -(qdds_1 + qdds_2 + qdds_3 + qdds_4)/4*vdd/t*1e6
let gates_per_group_uw = -qgate*vdd/t/2*1e6
let vdda_per_slice_uw = -qdda*vdda/t/4*1e6
print vdd_one_quarter_uw vdd_two_quarters_uw gates_per_group_uw vdda_per_slice_uw
.endc
.end
