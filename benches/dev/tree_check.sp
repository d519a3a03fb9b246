tree and pulse gate check
.include corner.inc
.include $ROOT/cells/slice.spice
.include $ROOT/cells/lo_tree.spice
.include $ROOT/cells/pulse25.spice

.param period=409.836p edge=40p
.csparam vdd={vdd}

* Four 50% clocks, each through a converter output stage
vdrive vdrive 0 {vdd}
.subckt clock_driver A Y VDD
xmn1 b A 0 0 sg13_lv_nmos w=1.5u l=0.13u
xmp1 b A VDD VDD sg13_lv_pmos w=6u l=0.13u
xmn2 Y b 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
xmp2 Y b VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=3
cw Y 0 4f
.ends clock_driver
vli si 0 pulse(0 {vdd} {0.875*period - edge/2} {edge} {edge} {period/2 - edge} {period})
vlq sq 0 pulse(0 {vdd} {0.125*period - edge/2} {edge} {edge} {period/2 - edge} {period})
vlib sib 0 pulse(0 {vdd} {0.375*period - edge/2} {edge} {edge} {period/2 - edge} {period})
vlqb sqb 0 pulse(0 {vdd} {0.625*period - edge/2} {edge} {edge} {period/2 - edge} {period})
xdi si li vdrive clock_driver
xdq sq lq vdrive clock_driver
xdib sib lib vdrive clock_driver
xdqb sqb lqb vdrive clock_driver

* Trees on their own supply
vtree vtree 0 {vdd}
xti li li_0 li_1 li_2 li_3 li_4 li_5 li_6 li_7 vtree 0 lo_tree
xtib lib lib_0 lib_1 lib_2 lib_3 lib_4 lib_5 lib_6 lib_7 vtree 0 lo_tree
xtq lq lq_0 lq_1 lq_2 lq_3 lq_4 lq_5 lq_6 lq_7 vtree 0 lo_tree
xtqb lqb lqb_0 lqb_1 lqb_2 lqb_3 lqb_4 lqb_5 lqb_6 lqb_7 vtree 0 lo_tree

* Pulse gates on their own supply, enable dropped for the last three periods
vpulse vpulse 0 {vdd}
ven en 0 pwl(0 {vdd} {9*period} {vdd} {9*period + 50p} 0)
.subckt group LI LIB LQ LQB EN VP VM
xpulse LI LIB LQ LQB EN p1 p2 p3 p4 VP 0 pulse25
xl1 p1 0 cparasitic c=10f
xl2 p2 0 cparasitic c=10f
xl3 p3 0 cparasitic c=10f
xl4 p4 0 cparasitic c=10f
xm1a p1 VM y1a VM 0 slice_nand2
xm1b p1 VM y1b VM 0 slice_nand2
xm1c p1 VM y1c VM 0 slice_nand2
xm1d p1 VM y1d VM 0 slice_nand2
xm2a p2 VM y2a VM 0 slice_nand2
xm2b p2 VM y2b VM 0 slice_nand2
xm2c p2 VM y2c VM 0 slice_nand2
xm2d p2 VM y2d VM 0 slice_nand2
xm3a p3 VM y3a VM 0 slice_nand2
xm3b p3 VM y3b VM 0 slice_nand2
xm3c p3 VM y3c VM 0 slice_nand2
xm3d p3 VM y3d VM 0 slice_nand2
xm4a p4 VM y4a VM 0 slice_nand2
xm4b p4 VM y4b VM 0 slice_nand2
xm4c p4 VM y4c VM 0 slice_nand2
xm4d p4 VM y4d VM 0 slice_nand2
.ends group
vmix vmix 0 {vdd}
xg0 li_0 lib_0 lq_0 lqb_0 en vpulse vmix group
xg1 li_1 lib_1 lq_1 lqb_1 en vpulse vmix group
xg2 li_2 lib_2 lq_2 lqb_2 en vpulse vmix group
xg3 li_3 lib_3 lq_3 lqb_3 en vpulse vmix group
xg4 li_4 lib_4 lq_4 lqb_4 en vpulse vmix group
xg5 li_5 lib_5 lq_5 lqb_5 en vpulse vmix group
xg6 li_6 lib_6 lq_6 lqb_6 en vpulse vmix group
xg7 li_7 lib_7 lq_7 lqb_7 en vpulse vmix group

.options method=gear reltol=1e-4
.tran 1p {12*period} 0 2p
.save v(li) v(lq) v(lib) v(lqb) v(li_0) v(lq_0) v(lib_0) v(lqb_0) v(li_7) v(lq_7) v(lib_7) v(lqb_7)
+ v(xg0.p1) v(xg0.p2) v(xg0.p3) v(xg0.p4) v(xg7.p1) v(xg7.p2) v(xg7.p3) v(xg7.p4)
+ i(vtree) i(vpulse)

.control
run
let t = 409.836e-12
let vh = vdd/2
let start = 6*t
let stop = start + t

* delay of each tree to its first and last leaf
foreach clock li lq lib lqb
  meas tran root when v({$clock})=$&vh rise=1 td=$&start
  meas tran first when v({$clock}_0)=$&vh rise=1 td=$&root
  meas tran last when v({$clock}_7)=$&vh rise=1 td=$&root
  let d0 = (first - root)*1e12
  let d7 = (last - root)*1e12
  echo "delay_{$clock}_0_ps = $&d0"
  echo "delay_{$clock}_7_ps = $&d7"
end

* pulse widths and handovers at the first and last group
foreach g 0 7
  meas tran r1 when v(xg{$g}.p1)=$&vh rise=1 td=$&start
  meas tran f1 when v(xg{$g}.p1)=$&vh fall=1 td=$&r1
  meas tran r2 when v(xg{$g}.p2)=$&vh rise=1 td=$&r1
  meas tran f2 when v(xg{$g}.p2)=$&vh fall=1 td=$&r2
  meas tran r3 when v(xg{$g}.p3)=$&vh rise=1 td=$&r2
  meas tran f3 when v(xg{$g}.p3)=$&vh fall=1 td=$&r3
  meas tran r4 when v(xg{$g}.p4)=$&vh rise=1 td=$&r3
  meas tran f4 when v(xg{$g}.p4)=$&vh fall=1 td=$&r4
  meas tran r5 when v(xg{$g}.p1)=$&vh rise=1 td=$&r4
  let w1 = (f1 - r1)*1e12
  let o12 = (f1 - r2)*1e12
  let o23 = (f2 - r3)*1e12
  let o34 = (f3 - r4)*1e12
  let o41 = (f4 - r5)*1e12
  echo "width_ph1_g{$g}_ps = $&w1"
  echo "overlap_g{$g}_ps = $&o12 $&o23 $&o34 $&o41"
end

* supply power over one period
meas tran qtree integ i(vtree) from=$&start to=$&stop
meas tran qpulse integ i(vpulse) from=$&start to=$&stop
let p_trees_mw = -qtree*vdd/t*1e3
let p_pulse_mw = -qpulse*vdd/t*1e3
echo "p_trees_mw = $&p_trees_mw"
echo "p_pulse_mw = $&p_pulse_mw"

* every pulse held low with the enable low
let off = 10*t
let top = 12*t
meas tran h1 max v(xg0.p1) from=$&off to=$&top
meas tran h2 max v(xg0.p2) from=$&off to=$&top
meas tran h3 max v(xg0.p3) from=$&off to=$&top
meas tran h4 max v(xg0.p4) from=$&off to=$&top
let disabled_max_mv = 1e3*h1
if h2 > h1
  let disabled_max_mv = 1e3*h2
end
echo "disabled_max_mv = $&disabled_max_mv $&h3 $&h4"
.endc
.end
