slice edges
.param overlap=12p
.include corner.inc
.include $ROOT/cells/slice.spice

* Carrier, pulses and load
.param period=409.836p edge=30p width={period/4 + overlap}
.param cu={cap_carea*4.4*4.4 + 40e-18*4*4.4}
.param lser=4.6n rser={2*3.14159265*2.44e9*lser/15}
.csparam vdd={vdd} vdda={vdda}

* Estimated drawn wiring, not part of the slice netlist
.param wire_phase=6f wire_mix=0.5f wire_pair=0.7f wire_select=0.7f wire_drive1=1f
.param wire_drive2=1f wire_drive3=1f wire_drive=2f wire_bottom=3f driver_n=3u

* Output network with the other 31 units to ground
.subckt edges_load OUT
crest OUT 0 {31*cu}
cpad OUT 0 50f
lser OUT mid {lser}
rser mid load {rser}
rload load 0 50
.ends edges_load

* Pulse-gate output stage, one per phase line of a group
.subckt edges_phase IN OUT VDD
xmn OUT IN 0 0 sg13_lv_nmos w={driver_n} l=0.13u ng=2
xmp OUT IN VDD VDD sg13_lv_pmos w={2*driver_n} l=0.13u ng=2
cwire OUT 0 {wire_phase}
xmix1 OUT 0 dummy1 VDD 0 slice_nand2
xmix2 OUT 0 dummy2 VDD 0 slice_nand2
.ends edges_phase

* Wiring inside one slice
.subckt edges_wires BOTTOM DRIVE DRIVE3 DRIVE2 DRIVE1 SELECT PAIR01 PAIR23 MIX0 MIX1 MIX2 MIX3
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
.ends edges_wires

* Quarter pulses, low-going before the phase drivers
vs1 s1 0 pulse({vdd} 0 {1*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs2 s2 0 pulse({vdd} 0 {1.25*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs3 s3 0 pulse({vdd} 0 {1.5*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs4 s4 0 pulse({vdd} 0 {1.75*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})

* Phase drivers, each loaded like a group of four slices
vphase vphase 0 {vdd}
xd1 s1 p1 vphase edges_phase
xd2 s2 p2 vphase edges_phase
xd3 s3 p3 vphase edges_phase
xd4 s4 p4 vphase edges_phase

* Quarter 1 on the top stack positions (slice 3 of a group) and on the bottom ones (slice 2)
vdd0 vdd0 0 {vdd}
vdda0 vdda0 0 {vdda}
xtop p1 p2 p3 p4 hi 0 0 0 outtop vdd0 vdda0 0 slice
xloadtop outtop edges_load
xwiretop xtop.bottom xtop.drive xtop.drive3 xtop.drive2 xtop.drive1 xtop.select xtop.pair01 xtop.pair23
+ xtop.mix0 xtop.mix1 xtop.mix2 xtop.mix3 edges_wires
xbot p2 p3 p4 p1 0 0 0 hi outbot vdd0 vdda0 0 slice
xloadbot outbot edges_load
xwirebot xbot.bottom xbot.drive xbot.drive3 xbot.drive2 xbot.drive1 xbot.select xbot.pair01 xbot.pair23
+ xbot.mix0 xbot.mix1 xbot.mix2 xbot.mix3 edges_wires
vhi hi 0 {vdd}

.options method=gear reltol=1e-4
.tran 0.5p {5*period}
.save v(p1) v(xtop.mix0) v(xtop.pair01) v(xtop.select) v(xtop.drive1) v(xtop.drive2) v(xtop.drive3)
+ v(xtop.drive) v(xtop.bottom) v(xbot.mix3) v(xbot.pair23) v(xbot.select) v(xbot.drive1) v(xbot.drive2)
+ v(xbot.drive3) v(xbot.drive) v(xbot.bottom)

.control
run
let t = 409.836e-12
let vh = vdd/2
let vl = 0.1*vdd
let vu = 0.9*vdd
let back = 80e-12

* Find the mixer-input pulse of the fourth period
let from = 3.75*t
meas tran in_lead when v(p1)=$&vh rise=1 td=$&from
meas tran in_trail when v(p1)=$&vh fall=1 td=in_lead
let in_width_ps = (in_trail - in_lead)*1e12
print in_width_ps

* Step along both chains. Each net is searched after the lead edge of the net before it. The 10 to
* 90% edge times are the crossings of the two levels nearest the 50% crossing, so the table holds for
* either polarity. A net that never reaches a level prints -1 for that edge, and a lost pulse ends
* its chain.
set nets = ( xtop.mix0 xtop.pair01 xtop.select xtop.drive1 xtop.drive2 xtop.drive3 xtop.drive xtop.bottom )
set nets = ( $nets xbot.mix3 xbot.pair23 xbot.select xbot.drive1 xbot.drive2 xbot.drive3 xbot.drive xbot.bottom )
echo "net, lead and trail delay from the net before, width change, lead and trail 10-90 edges, peak"
let count = 0
foreach net $nets

  * Restart at the mixer of each chain
  let start = 0
  if count < 0.5
    let start = 1
  end
  if count > 7.5
    if count < 8.5
      let start = 1
    end
  end
  if start > 0
    let prev_lead = in_lead
    let prev_trail = in_trail
    let alive = 1
  end
  let count = count + 1

  * Find the pulse on this net
  if alive > 0
    let lead = -1
    let trail = -1
    meas tran lead when v($net)=$&vh cross=1 td=$&prev_lead
    meas tran trail when v($net)=$&vh cross=1 td=lead
    if lead < prev_lead
      let alive = 0
    end
    if lead - prev_lead > 150e-12
      let alive = 0
    end
    if trail < lead
      let alive = 0
    end
  end

  * Measure its edges and peak
  if alive > 0
    let a = lead - back
    let b = (lead + trail)/2
    let la = -1
    let lb = -1
    let ta = -1
    let tb = -1
    meas tran la when v($net)=$&vl cross=1 td=$&a
    meas tran lb when v($net)=$&vu cross=1 td=$&a
    meas tran ta when v($net)=$&vl cross=1 td=$&b
    meas tran tb when v($net)=$&vu cross=1 td=$&b
    meas tran high max v($net) from=$&lead to=$&trail
    meas tran low min v($net) from=$&lead to=$&trail
    let lead_ps = (lead - prev_lead)*1e12
    let trail_ps = (trail - prev_trail)*1e12
    let change_ps = trail_ps - lead_ps
    let lead_edge_ps = -1
    let trail_edge_ps = -1
    if la > a
      if lb > a
        let lead_edge_ps = abs(lb - la)*1e12
      end
    end
    if ta > b
      if tb > b
        let trail_edge_ps = abs(tb - ta)*1e12
      end
    end
    let peak = low
    if high - vh > vh - low
      let peak = high
    end
    echo "$net" $&lead_ps $&trail_ps $&change_ps $&lead_edge_ps $&trail_edge_ps $&peak
    let prev_lead = lead
    let prev_trail = trail
  else
    echo "$net lost"
  end

  * Close the first chain
  if count > 7.5
    if count < 8.5
      if alive > 0
        let arc_error_top_ps = (prev_trail - prev_lead)*1e12 - in_width_ps
        print arc_error_top_ps
      end
    end
  end
end
if alive > 0
  let arc_error_bottom_ps = (prev_trail - prev_lead)*1e12 - in_width_ps
  print arc_error_bottom_ps
end
.endc
.end
