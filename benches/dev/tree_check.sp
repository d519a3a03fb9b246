tree check
.include corner.inc
.include $ROOT/cells/slice.spice
.include $ROOT/cells/lo_tree.spice

.param period=409.836p width=112p edge=30p
.csparam vdd={vdd}

* Pulse former output stage, driven low for one pulse width
vpulse pulse_b 0 pulse({vdd} 0 {period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vdrive vdrive 0 {vdd}
xdn in pulse_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xdp in pulse_b vdrive vdrive sg13_lv_pmos w=4u l=0.13u ng=2
cin in 0 4f

* Tree on its own supply
vtree vtree 0 {vdd}
xtree in l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23
+ l24 l25 l26 l27 l28 l29 l30 l31 vtree 0 lo_tree

* One selected mixer input on every leaf
vload vload 0 {vdd}
.subckt tree_load leaf VDD
xmix leaf VDD mix VDD 0 slice_nand2
cnand4 mix 0 5f
.ends tree_load
xload0 l0 vload tree_load
xload1 l1 vload tree_load
xload2 l2 vload tree_load
xload3 l3 vload tree_load
xload4 l4 vload tree_load
xload5 l5 vload tree_load
xload6 l6 vload tree_load
xload7 l7 vload tree_load
xload8 l8 vload tree_load
xload9 l9 vload tree_load
xload10 l10 vload tree_load
xload11 l11 vload tree_load
xload12 l12 vload tree_load
xload13 l13 vload tree_load
xload14 l14 vload tree_load
xload15 l15 vload tree_load
xload16 l16 vload tree_load
xload17 l17 vload tree_load
xload18 l18 vload tree_load
xload19 l19 vload tree_load
xload20 l20 vload tree_load
xload21 l21 vload tree_load
xload22 l22 vload tree_load
xload23 l23 vload tree_load
xload24 l24 vload tree_load
xload25 l25 vload tree_load
xload26 l26 vload tree_load
xload27 l27 vload tree_load
xload28 l28 vload tree_load
xload29 l29 vload tree_load
xload30 l30 vload tree_load
xload31 l31 vload tree_load

.options method=gear reltol=1e-4
.tran 0.5p {6*period}
.save v(in) v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7) v(l8) v(l9) v(l10) v(l11) v(l12)
+ v(l13) v(l14) v(l15) v(l16) v(l17) v(l18) v(l19) v(l20) v(l21) v(l22) v(l23) v(l24) v(l25)
+ v(l26) v(l27) v(l28) v(l29) v(l30) v(l31) i(vtree)

.control
run
let t = 409.836e-12
let vh = vdd/2
let start = 4*t - 100e-12
let stop = start + t

* Input pulse
meas tran in_rise when v(in)=$&vh rise=1 td=$&start
meas tran in_fall when v(in)=$&vh fall=1 td=$&in_rise

* Every leaf, edges found after the input edge
let leaf_rise = vector(32)
let leaf_fall = vector(32)
let leaf_low = vector(32)
let leaf_high = vector(32)
let k = 0
while k < 32
  let index = k
  meas tran edge when v(l$&index)=$&vh rise=1 td=$&in_rise
  let leaf_rise[k] = edge
  meas tran edge when v(l$&index)=$&vh fall=1 td=$&in_fall
  let leaf_fall[k] = edge
  meas tran level min v(l$&index) from=$&start to=$&stop
  let leaf_low[k] = level
  meas tran level max v(l$&index) from=$&start to=$&stop
  let leaf_high[k] = level
  let k = k + 1
end

* Tree supply over one period
meas tran qtree integ i(vtree) from=$&start to=$&stop

let input_width_ps = (in_fall - in_rise)*1e12
let leaf_width_min_ps = vecmin(leaf_fall - leaf_rise)*1e12
let leaf_width_max_ps = vecmax(leaf_fall - leaf_rise)*1e12
let delay_rise_ps = mean(leaf_rise - in_rise)*1e12
let delay_fall_ps = mean(leaf_fall - in_fall)*1e12
let skew_rise_ps = (vecmax(leaf_rise) - vecmin(leaf_rise))*1e12
let skew_fall_ps = (vecmax(leaf_fall) - vecmin(leaf_fall))*1e12
let leaf_low_max_mv = vecmax(leaf_low)*1e3
let leaf_high_min_mv = vecmin(leaf_high)*1e3
let tree_power_uw = -qtree*vdd/t*1e6
let leaves_full_swing = (leaf_high_min_mv gt 900*vdd) and (leaf_low_max_mv lt 100*vdd)
print leaves_full_swing
print input_width_ps leaf_width_min_ps leaf_width_max_ps
print delay_rise_ps delay_fall_ps skew_rise_ps skew_fall_ps
print leaf_low_max_mv leaf_high_min_mv tree_power_uw
.endc
.end
