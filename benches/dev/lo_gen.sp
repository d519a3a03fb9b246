* LO generation dev bench
.param amp=0.3 enable=1
.include corner.inc
.include $ROOT/cells/ck_input.spice
.include $ROOT/cells/lo_bias.spice
.include $ROOT/cells/cml_div2.spice
.include $ROOT/cells/cml2cmos.spice
.include $ROOT/cells/pulse25.spice

* split supplies for the two power budgets
vdiv vdd_div 0 {vdd}
vcmos vdd_cmos 0 {vdd}
vtree vdd_tree 0 {vdd}
ven en 0 {vdd*enable}

* drive a 4.88 GHz clock through 50 ohm a side
vckp ckp_src 0 sin(0 {amp} 4.88g)
vckn ckn_src 0 sin(0 {-amp} 4.88g)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* build the LO generation
xin ckp ckn vcm cip cin 0 ck_input
xbias en vdd_div 0 nb vcm lo_bias
xdiv cip cin nb ip in qp qn vdd_div 0 cml_div2
xconvi ip in nb li vdd_cmos 0 cml2cmos
xconvib in ip nb lib vdd_cmos 0 cml2cmos
xconvq qp qn nb lq vdd_cmos 0 cml2cmos
xconvqb qn qp nb lqb vdd_cmos 0 cml2cmos
xpulse li lib lq lqb en ph1 ph2 ph3 ph4 vdd_cmos 0 pulse25

* load each pulse with a tree root and wire
xn1 root1 ph1 0 0 sg13_lv_nmos w=2u l=0.13u
xp1 root1 ph1 vdd_tree vdd_tree sg13_lv_pmos w=4.5u l=0.13u
xw1 ph1 0 cparasitic c=10f
xn2 root2 ph2 0 0 sg13_lv_nmos w=2u l=0.13u
xp2 root2 ph2 vdd_tree vdd_tree sg13_lv_pmos w=4.5u l=0.13u
xw2 ph2 0 cparasitic c=10f
xn3 root3 ph3 0 0 sg13_lv_nmos w=2u l=0.13u
xp3 root3 ph3 vdd_tree vdd_tree sg13_lv_pmos w=4.5u l=0.13u
xw3 ph3 0 cparasitic c=10f
xn4 root4 ph4 0 0 sg13_lv_nmos w=2u l=0.13u
xp4 root4 ph4 vdd_tree vdd_tree sg13_lv_pmos w=4.5u l=0.13u
xw4 ph4 0 cparasitic c=10f

* Start the divider from a defined state. A symmetric divider without noise can sit at its metastable point.
.ic v(ip)={vdd} v(in)={vdd-0.4} v(qp)={vdd} v(qn)={vdd-0.4}

.control
save v(vdd_div) v(ip) v(in) v(li) v(lib) v(lq) v(lqb) v(ph1) v(ph2) v(ph3) v(ph4) i(vdiv) i(vcmos)
echo "simulating 16 ns"
tran 1p 16n 0 2p

* set the levels and the window
let supply = v(vdd_div)[0]
let half = supply/2
let start = 11n

* check the divider alone
let split = v(ip) - v(in)
meas tran ip1 when split=0 rise=1 td=$&start > /dev/null
meas tran ip11 when split=0 rise=11 td=$&start > /dev/null
let f_div_ghz = 10e-9/(ip11 - ip1)
echo "f_div_ghz = $&f_div_ghz"
meas tran iphigh max v(ip) from=$&start to=16n > /dev/null
meas tran iplow min v(ip) from=$&start to=16n > /dev/null
let div_swing_v = iphigh - iplow
echo "div_swing_v = $&div_swing_v"

* measure supply power over ten output periods
let stop = start + 10*409.836p
meas tran idiv avg i(vdiv) from=$&start to=$&stop > /dev/null
meas tran icmos avg i(vcmos) from=$&start to=$&stop > /dev/null
let p_div_mw = -idiv*supply*1e3
echo "p_div_mw = $&p_div_mw"
let p_cmos_mw = -icmos*supply*1e3
echo "p_cmos_mw = $&p_cmos_mw"
let p_total_mw = p_div_mw + p_cmos_mw
echo "p_total_mw = $&p_total_mw"

* check that the pulses are held low when disabled
meas tran ph1max max v(ph1) from=$&start to=16n > /dev/null
meas tran ph2max max v(ph2) from=$&start to=16n > /dev/null
meas tran ph3max max v(ph3) from=$&start to=16n > /dev/null
meas tran ph4max max v(ph4) from=$&start to=16n > /dev/null
let ph_max_v = ph1max
if ph2max > ph_max_v
  let ph_max_v = ph2max
end
if ph3max > ph_max_v
  let ph_max_v = ph3max
end
if ph4max > ph_max_v
  let ph_max_v = ph4max
end
echo "ph_max_v = $&ph_max_v"

* stop here unless LI toggles
let above = v(li) > half
let count = length(above)
let steps = abs(above[1,count-1] - above[0,count-2])
let li_edges = mean(steps)*(count - 1)
if li_edges < 40
  echo "lo_running = 0"
  quit
end
echo "lo_running = 1"

* measure the output period
meas tran li1 when v(li)=$&half rise=1 td=$&start > /dev/null
meas tran li11 when v(li)=$&half rise=11 td=$&start > /dev/null
let period = (li11 - li1)/10
let f_out_ghz = 1e-9/period
echo "f_out_ghz = $&f_out_ghz"

* measure duty cycles
meas tran lif when v(li)=$&half fall=1 td=$&li1 > /dev/null
meas tran lq1 when v(lq)=$&half rise=1 td=$&li1 > /dev/null
meas tran lqf when v(lq)=$&half fall=1 td=$&lq1 > /dev/null
meas tran lib1 when v(lib)=$&half rise=1 td=$&li1 > /dev/null
meas tran libf when v(lib)=$&half fall=1 td=$&lib1 > /dev/null
meas tran lqb1 when v(lqb)=$&half rise=1 td=$&li1 > /dev/null
meas tran lqbf when v(lqb)=$&half fall=1 td=$&lqb1 > /dev/null
let duty_li_pct = (lif - li1)/period*100
echo "duty_li_pct = $&duty_li_pct"
let duty_lib_pct = (libf - lib1)/period*100
echo "duty_lib_pct = $&duty_lib_pct"
let duty_lq_pct = (lqf - lq1)/period*100
echo "duty_lq_pct = $&duty_lq_pct"
let duty_lqb_pct = (lqbf - lqb1)/period*100
echo "duty_lqb_pct = $&duty_lqb_pct"

* measure the quadrature error
let quad = lq1 - li1 - period/4
let quad_err_ps = quad*1e12
echo "quad_err_ps = $&quad_err_ps"
let quad_err_deg = quad/period*360
echo "quad_err_deg = $&quad_err_deg"

* stop here unless PH1 toggles
let above = v(ph1) > half
let steps = abs(above[1,count-1] - above[0,count-2])
let ph1_edges = mean(steps)*(count - 1)
if ph1_edges < 40
  echo "pulses_running = 0"
  quit
end
echo "pulses_running = 1"

* measure pulse widths
meas tran r1 when v(ph1)=$&half rise=1 td=$&start > /dev/null
meas tran f1 when v(ph1)=$&half fall=1 td=$&r1 > /dev/null
meas tran r2 when v(ph2)=$&half rise=1 td=$&r1 > /dev/null
meas tran f2 when v(ph2)=$&half fall=1 td=$&r2 > /dev/null
meas tran r3 when v(ph3)=$&half rise=1 td=$&r2 > /dev/null
meas tran f3 when v(ph3)=$&half fall=1 td=$&r3 > /dev/null
meas tran r4 when v(ph4)=$&half rise=1 td=$&r3 > /dev/null
meas tran f4 when v(ph4)=$&half fall=1 td=$&r4 > /dev/null
meas tran r5 when v(ph1)=$&half rise=1 td=$&r4 > /dev/null
let width_ph1_ps = (f1 - r1)*1e12
echo "width_ph1_ps = $&width_ph1_ps"
let width_ph2_ps = (f2 - r2)*1e12
echo "width_ph2_ps = $&width_ph2_ps"
let width_ph3_ps = (f3 - r3)*1e12
echo "width_ph3_ps = $&width_ph3_ps"
let width_ph4_ps = (f4 - r4)*1e12
echo "width_ph4_ps = $&width_ph4_ps"

* measure neighbour overlaps
let overlap_12_ps = (f1 - r2)*1e12
echo "overlap_12_ps = $&overlap_12_ps"
let overlap_23_ps = (f2 - r3)*1e12
echo "overlap_23_ps = $&overlap_23_ps"
let overlap_34_ps = (f3 - r4)*1e12
echo "overlap_34_ps = $&overlap_34_ps"
let overlap_41_ps = (f4 - r5)*1e12
echo "overlap_41_ps = $&overlap_41_ps"

* check the pulse levels
meas tran high1 max v(ph1) from=$&start to=16n > /dev/null
meas tran low1 min v(ph1) from=$&start to=16n > /dev/null
echo "ph1_high_v = $&high1"
echo "ph1_low_v = $&low1"

.endc
.end
