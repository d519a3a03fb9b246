* LO path by block, from the clock pins to the group lines
.param amp=0.3 enable_off=7.6n
.include corner.inc
.include $ROOT/cells/ck_input.spice
.include $ROOT/cells/lo_bias.spice
.include $ROOT/cells/cml_div2.spice
.include $ROOT/cells/cml2cmos.spice
.include $ROOT/cells/lo_tree.spice
.include $ROOT/cells/slice.spice
.csparam vdd={vdd}

* one supply a block group, for the power budget
vgen vdd_gen 0 {vdd}
vconv vdd_conv 0 {vdd}
vtree vdd_tree 0 {vdd}
vmix vdd_mix 0 {vdd}

* enable through 1k, dropped near the end to check the hold
ven en_s 0 pwl(0 {vdd} {enable_off} {vdd} {enable_off + 50p} 0)
ren en_s en 1k

* clock ramped over four cycles, behind 50 ohm a side
bckp ckp_s 0 v = amp * min(time / 0.82n, 1) * sin(2 * 3.14159265 * 4.88e9 * time)
bckn ckn_s 0 v = -amp * min(time / 0.82n, 1) * sin(2 * 3.14159265 * 4.88e9 * time)
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* bias, clock input and divider
xbias en vdd_gen 0 nb vcm lo_bias
xin ckp ckn vcm cip cin 0 ck_input
xdiv cip cin nb ip in qp qn vdd_gen 0 cml_div2

* converters
xcli ip in nb li vdd_conv 0 cml2cmos
xclib in ip nb lib vdd_conv 0 cml2cmos
xclq qp qn nb lq vdd_conv 0 cml2cmos
xclqb qn qp nb lqb vdd_conv 0 cml2cmos

* trees, complementary trunks paired
xtree_li li trunk_lib trunk_li li_0 li_1 li_2 li_3 li_4 li_5 li_6 li_7 vdd_tree 0 lo_tree
xtree_lib lib trunk_li trunk_lib lib_0 lib_1 lib_2 lib_3 lib_4 lib_5 lib_6 lib_7 vdd_tree 0 lo_tree
xtree_lq lq trunk_lqb trunk_lq lq_0 lq_1 lq_2 lq_3 lq_4 lq_5 lq_6 lq_7 vdd_tree 0 lo_tree
xtree_lqb lqb trunk_lq trunk_lqb lqb_0 lqb_1 lqb_2 lqb_3 lqb_4 lqb_5 lqb_6 lqb_7 vdd_tree 0 lo_tree

* Group lines, each with its four slice mixers enabled and 15 fF of estimated array wiring
cline_li_0 li_0 0 15f
xmix_li_0_0 li_0 0 vdd_mix mix_li_0_0 vdd_mix 0 slice_mixer
xmix_li_0_1 li_0 0 vdd_mix mix_li_0_1 vdd_mix 0 slice_mixer
xmix_li_0_2 li_0 0 vdd_mix mix_li_0_2 vdd_mix 0 slice_mixer
xmix_li_0_3 li_0 0 vdd_mix mix_li_0_3 vdd_mix 0 slice_mixer
cline_li_1 li_1 0 15f
xmix_li_1_0 li_1 0 vdd_mix mix_li_1_0 vdd_mix 0 slice_mixer
xmix_li_1_1 li_1 0 vdd_mix mix_li_1_1 vdd_mix 0 slice_mixer
xmix_li_1_2 li_1 0 vdd_mix mix_li_1_2 vdd_mix 0 slice_mixer
xmix_li_1_3 li_1 0 vdd_mix mix_li_1_3 vdd_mix 0 slice_mixer
cline_li_2 li_2 0 15f
xmix_li_2_0 li_2 0 vdd_mix mix_li_2_0 vdd_mix 0 slice_mixer
xmix_li_2_1 li_2 0 vdd_mix mix_li_2_1 vdd_mix 0 slice_mixer
xmix_li_2_2 li_2 0 vdd_mix mix_li_2_2 vdd_mix 0 slice_mixer
xmix_li_2_3 li_2 0 vdd_mix mix_li_2_3 vdd_mix 0 slice_mixer
cline_li_3 li_3 0 15f
xmix_li_3_0 li_3 0 vdd_mix mix_li_3_0 vdd_mix 0 slice_mixer
xmix_li_3_1 li_3 0 vdd_mix mix_li_3_1 vdd_mix 0 slice_mixer
xmix_li_3_2 li_3 0 vdd_mix mix_li_3_2 vdd_mix 0 slice_mixer
xmix_li_3_3 li_3 0 vdd_mix mix_li_3_3 vdd_mix 0 slice_mixer
cline_li_4 li_4 0 15f
xmix_li_4_0 li_4 0 vdd_mix mix_li_4_0 vdd_mix 0 slice_mixer
xmix_li_4_1 li_4 0 vdd_mix mix_li_4_1 vdd_mix 0 slice_mixer
xmix_li_4_2 li_4 0 vdd_mix mix_li_4_2 vdd_mix 0 slice_mixer
xmix_li_4_3 li_4 0 vdd_mix mix_li_4_3 vdd_mix 0 slice_mixer
cline_li_5 li_5 0 15f
xmix_li_5_0 li_5 0 vdd_mix mix_li_5_0 vdd_mix 0 slice_mixer
xmix_li_5_1 li_5 0 vdd_mix mix_li_5_1 vdd_mix 0 slice_mixer
xmix_li_5_2 li_5 0 vdd_mix mix_li_5_2 vdd_mix 0 slice_mixer
xmix_li_5_3 li_5 0 vdd_mix mix_li_5_3 vdd_mix 0 slice_mixer
cline_li_6 li_6 0 15f
xmix_li_6_0 li_6 0 vdd_mix mix_li_6_0 vdd_mix 0 slice_mixer
xmix_li_6_1 li_6 0 vdd_mix mix_li_6_1 vdd_mix 0 slice_mixer
xmix_li_6_2 li_6 0 vdd_mix mix_li_6_2 vdd_mix 0 slice_mixer
xmix_li_6_3 li_6 0 vdd_mix mix_li_6_3 vdd_mix 0 slice_mixer
cline_li_7 li_7 0 15f
xmix_li_7_0 li_7 0 vdd_mix mix_li_7_0 vdd_mix 0 slice_mixer
xmix_li_7_1 li_7 0 vdd_mix mix_li_7_1 vdd_mix 0 slice_mixer
xmix_li_7_2 li_7 0 vdd_mix mix_li_7_2 vdd_mix 0 slice_mixer
xmix_li_7_3 li_7 0 vdd_mix mix_li_7_3 vdd_mix 0 slice_mixer
cline_lib_0 lib_0 0 15f
xmix_lib_0_0 lib_0 0 vdd_mix mix_lib_0_0 vdd_mix 0 slice_mixer
xmix_lib_0_1 lib_0 0 vdd_mix mix_lib_0_1 vdd_mix 0 slice_mixer
xmix_lib_0_2 lib_0 0 vdd_mix mix_lib_0_2 vdd_mix 0 slice_mixer
xmix_lib_0_3 lib_0 0 vdd_mix mix_lib_0_3 vdd_mix 0 slice_mixer
cline_lib_1 lib_1 0 15f
xmix_lib_1_0 lib_1 0 vdd_mix mix_lib_1_0 vdd_mix 0 slice_mixer
xmix_lib_1_1 lib_1 0 vdd_mix mix_lib_1_1 vdd_mix 0 slice_mixer
xmix_lib_1_2 lib_1 0 vdd_mix mix_lib_1_2 vdd_mix 0 slice_mixer
xmix_lib_1_3 lib_1 0 vdd_mix mix_lib_1_3 vdd_mix 0 slice_mixer
cline_lib_2 lib_2 0 15f
xmix_lib_2_0 lib_2 0 vdd_mix mix_lib_2_0 vdd_mix 0 slice_mixer
xmix_lib_2_1 lib_2 0 vdd_mix mix_lib_2_1 vdd_mix 0 slice_mixer
xmix_lib_2_2 lib_2 0 vdd_mix mix_lib_2_2 vdd_mix 0 slice_mixer
xmix_lib_2_3 lib_2 0 vdd_mix mix_lib_2_3 vdd_mix 0 slice_mixer
cline_lib_3 lib_3 0 15f
xmix_lib_3_0 lib_3 0 vdd_mix mix_lib_3_0 vdd_mix 0 slice_mixer
xmix_lib_3_1 lib_3 0 vdd_mix mix_lib_3_1 vdd_mix 0 slice_mixer
xmix_lib_3_2 lib_3 0 vdd_mix mix_lib_3_2 vdd_mix 0 slice_mixer
xmix_lib_3_3 lib_3 0 vdd_mix mix_lib_3_3 vdd_mix 0 slice_mixer
cline_lib_4 lib_4 0 15f
xmix_lib_4_0 lib_4 0 vdd_mix mix_lib_4_0 vdd_mix 0 slice_mixer
xmix_lib_4_1 lib_4 0 vdd_mix mix_lib_4_1 vdd_mix 0 slice_mixer
xmix_lib_4_2 lib_4 0 vdd_mix mix_lib_4_2 vdd_mix 0 slice_mixer
xmix_lib_4_3 lib_4 0 vdd_mix mix_lib_4_3 vdd_mix 0 slice_mixer
cline_lib_5 lib_5 0 15f
xmix_lib_5_0 lib_5 0 vdd_mix mix_lib_5_0 vdd_mix 0 slice_mixer
xmix_lib_5_1 lib_5 0 vdd_mix mix_lib_5_1 vdd_mix 0 slice_mixer
xmix_lib_5_2 lib_5 0 vdd_mix mix_lib_5_2 vdd_mix 0 slice_mixer
xmix_lib_5_3 lib_5 0 vdd_mix mix_lib_5_3 vdd_mix 0 slice_mixer
cline_lib_6 lib_6 0 15f
xmix_lib_6_0 lib_6 0 vdd_mix mix_lib_6_0 vdd_mix 0 slice_mixer
xmix_lib_6_1 lib_6 0 vdd_mix mix_lib_6_1 vdd_mix 0 slice_mixer
xmix_lib_6_2 lib_6 0 vdd_mix mix_lib_6_2 vdd_mix 0 slice_mixer
xmix_lib_6_3 lib_6 0 vdd_mix mix_lib_6_3 vdd_mix 0 slice_mixer
cline_lib_7 lib_7 0 15f
xmix_lib_7_0 lib_7 0 vdd_mix mix_lib_7_0 vdd_mix 0 slice_mixer
xmix_lib_7_1 lib_7 0 vdd_mix mix_lib_7_1 vdd_mix 0 slice_mixer
xmix_lib_7_2 lib_7 0 vdd_mix mix_lib_7_2 vdd_mix 0 slice_mixer
xmix_lib_7_3 lib_7 0 vdd_mix mix_lib_7_3 vdd_mix 0 slice_mixer
cline_lq_0 lq_0 0 15f
xmix_lq_0_0 lq_0 0 vdd_mix mix_lq_0_0 vdd_mix 0 slice_mixer
xmix_lq_0_1 lq_0 0 vdd_mix mix_lq_0_1 vdd_mix 0 slice_mixer
xmix_lq_0_2 lq_0 0 vdd_mix mix_lq_0_2 vdd_mix 0 slice_mixer
xmix_lq_0_3 lq_0 0 vdd_mix mix_lq_0_3 vdd_mix 0 slice_mixer
cline_lq_1 lq_1 0 15f
xmix_lq_1_0 lq_1 0 vdd_mix mix_lq_1_0 vdd_mix 0 slice_mixer
xmix_lq_1_1 lq_1 0 vdd_mix mix_lq_1_1 vdd_mix 0 slice_mixer
xmix_lq_1_2 lq_1 0 vdd_mix mix_lq_1_2 vdd_mix 0 slice_mixer
xmix_lq_1_3 lq_1 0 vdd_mix mix_lq_1_3 vdd_mix 0 slice_mixer
cline_lq_2 lq_2 0 15f
xmix_lq_2_0 lq_2 0 vdd_mix mix_lq_2_0 vdd_mix 0 slice_mixer
xmix_lq_2_1 lq_2 0 vdd_mix mix_lq_2_1 vdd_mix 0 slice_mixer
xmix_lq_2_2 lq_2 0 vdd_mix mix_lq_2_2 vdd_mix 0 slice_mixer
xmix_lq_2_3 lq_2 0 vdd_mix mix_lq_2_3 vdd_mix 0 slice_mixer
cline_lq_3 lq_3 0 15f
xmix_lq_3_0 lq_3 0 vdd_mix mix_lq_3_0 vdd_mix 0 slice_mixer
xmix_lq_3_1 lq_3 0 vdd_mix mix_lq_3_1 vdd_mix 0 slice_mixer
xmix_lq_3_2 lq_3 0 vdd_mix mix_lq_3_2 vdd_mix 0 slice_mixer
xmix_lq_3_3 lq_3 0 vdd_mix mix_lq_3_3 vdd_mix 0 slice_mixer
cline_lq_4 lq_4 0 15f
xmix_lq_4_0 lq_4 0 vdd_mix mix_lq_4_0 vdd_mix 0 slice_mixer
xmix_lq_4_1 lq_4 0 vdd_mix mix_lq_4_1 vdd_mix 0 slice_mixer
xmix_lq_4_2 lq_4 0 vdd_mix mix_lq_4_2 vdd_mix 0 slice_mixer
xmix_lq_4_3 lq_4 0 vdd_mix mix_lq_4_3 vdd_mix 0 slice_mixer
cline_lq_5 lq_5 0 15f
xmix_lq_5_0 lq_5 0 vdd_mix mix_lq_5_0 vdd_mix 0 slice_mixer
xmix_lq_5_1 lq_5 0 vdd_mix mix_lq_5_1 vdd_mix 0 slice_mixer
xmix_lq_5_2 lq_5 0 vdd_mix mix_lq_5_2 vdd_mix 0 slice_mixer
xmix_lq_5_3 lq_5 0 vdd_mix mix_lq_5_3 vdd_mix 0 slice_mixer
cline_lq_6 lq_6 0 15f
xmix_lq_6_0 lq_6 0 vdd_mix mix_lq_6_0 vdd_mix 0 slice_mixer
xmix_lq_6_1 lq_6 0 vdd_mix mix_lq_6_1 vdd_mix 0 slice_mixer
xmix_lq_6_2 lq_6 0 vdd_mix mix_lq_6_2 vdd_mix 0 slice_mixer
xmix_lq_6_3 lq_6 0 vdd_mix mix_lq_6_3 vdd_mix 0 slice_mixer
cline_lq_7 lq_7 0 15f
xmix_lq_7_0 lq_7 0 vdd_mix mix_lq_7_0 vdd_mix 0 slice_mixer
xmix_lq_7_1 lq_7 0 vdd_mix mix_lq_7_1 vdd_mix 0 slice_mixer
xmix_lq_7_2 lq_7 0 vdd_mix mix_lq_7_2 vdd_mix 0 slice_mixer
xmix_lq_7_3 lq_7 0 vdd_mix mix_lq_7_3 vdd_mix 0 slice_mixer
cline_lqb_0 lqb_0 0 15f
xmix_lqb_0_0 lqb_0 0 vdd_mix mix_lqb_0_0 vdd_mix 0 slice_mixer
xmix_lqb_0_1 lqb_0 0 vdd_mix mix_lqb_0_1 vdd_mix 0 slice_mixer
xmix_lqb_0_2 lqb_0 0 vdd_mix mix_lqb_0_2 vdd_mix 0 slice_mixer
xmix_lqb_0_3 lqb_0 0 vdd_mix mix_lqb_0_3 vdd_mix 0 slice_mixer
cline_lqb_1 lqb_1 0 15f
xmix_lqb_1_0 lqb_1 0 vdd_mix mix_lqb_1_0 vdd_mix 0 slice_mixer
xmix_lqb_1_1 lqb_1 0 vdd_mix mix_lqb_1_1 vdd_mix 0 slice_mixer
xmix_lqb_1_2 lqb_1 0 vdd_mix mix_lqb_1_2 vdd_mix 0 slice_mixer
xmix_lqb_1_3 lqb_1 0 vdd_mix mix_lqb_1_3 vdd_mix 0 slice_mixer
cline_lqb_2 lqb_2 0 15f
xmix_lqb_2_0 lqb_2 0 vdd_mix mix_lqb_2_0 vdd_mix 0 slice_mixer
xmix_lqb_2_1 lqb_2 0 vdd_mix mix_lqb_2_1 vdd_mix 0 slice_mixer
xmix_lqb_2_2 lqb_2 0 vdd_mix mix_lqb_2_2 vdd_mix 0 slice_mixer
xmix_lqb_2_3 lqb_2 0 vdd_mix mix_lqb_2_3 vdd_mix 0 slice_mixer
cline_lqb_3 lqb_3 0 15f
xmix_lqb_3_0 lqb_3 0 vdd_mix mix_lqb_3_0 vdd_mix 0 slice_mixer
xmix_lqb_3_1 lqb_3 0 vdd_mix mix_lqb_3_1 vdd_mix 0 slice_mixer
xmix_lqb_3_2 lqb_3 0 vdd_mix mix_lqb_3_2 vdd_mix 0 slice_mixer
xmix_lqb_3_3 lqb_3 0 vdd_mix mix_lqb_3_3 vdd_mix 0 slice_mixer
cline_lqb_4 lqb_4 0 15f
xmix_lqb_4_0 lqb_4 0 vdd_mix mix_lqb_4_0 vdd_mix 0 slice_mixer
xmix_lqb_4_1 lqb_4 0 vdd_mix mix_lqb_4_1 vdd_mix 0 slice_mixer
xmix_lqb_4_2 lqb_4 0 vdd_mix mix_lqb_4_2 vdd_mix 0 slice_mixer
xmix_lqb_4_3 lqb_4 0 vdd_mix mix_lqb_4_3 vdd_mix 0 slice_mixer
cline_lqb_5 lqb_5 0 15f
xmix_lqb_5_0 lqb_5 0 vdd_mix mix_lqb_5_0 vdd_mix 0 slice_mixer
xmix_lqb_5_1 lqb_5 0 vdd_mix mix_lqb_5_1 vdd_mix 0 slice_mixer
xmix_lqb_5_2 lqb_5 0 vdd_mix mix_lqb_5_2 vdd_mix 0 slice_mixer
xmix_lqb_5_3 lqb_5 0 vdd_mix mix_lqb_5_3 vdd_mix 0 slice_mixer
cline_lqb_6 lqb_6 0 15f
xmix_lqb_6_0 lqb_6 0 vdd_mix mix_lqb_6_0 vdd_mix 0 slice_mixer
xmix_lqb_6_1 lqb_6 0 vdd_mix mix_lqb_6_1 vdd_mix 0 slice_mixer
xmix_lqb_6_2 lqb_6 0 vdd_mix mix_lqb_6_2 vdd_mix 0 slice_mixer
xmix_lqb_6_3 lqb_6 0 vdd_mix mix_lqb_6_3 vdd_mix 0 slice_mixer
cline_lqb_7 lqb_7 0 15f
xmix_lqb_7_0 lqb_7 0 vdd_mix mix_lqb_7_0 vdd_mix 0 slice_mixer
xmix_lqb_7_1 lqb_7 0 vdd_mix mix_lqb_7_1 vdd_mix 0 slice_mixer
xmix_lqb_7_2 lqb_7 0 vdd_mix mix_lqb_7_2 vdd_mix 0 slice_mixer
xmix_lqb_7_3 lqb_7 0 vdd_mix mix_lqb_7_3 vdd_mix 0 slice_mixer

.ic v(ip)=0.95 v(in)=0.93 v(qp)=0.95 v(qn)=0.93
.options method=gear reltol=1e-3

.control
save v(ip) v(in) v(li) v(lib) v(lq) v(lqb) i(vgen) i(vconv) i(vtree) i(vmix) v(li_0) v(li_1) v(li_2) v(li_3) v(li_4) v(li_5) v(li_6) v(li_7) v(lib_0) v(lib_1) v(lib_2) v(lib_3) v(lib_4) v(lib_5) v(lib_6) v(lib_7) v(lq_0) v(lq_1) v(lq_2) v(lq_3) v(lq_4) v(lq_5) v(lq_6) v(lq_7) v(lqb_0) v(lqb_1) v(lqb_2) v(lqb_3) v(lqb_4) v(lqb_5) v(lqb_6) v(lqb_7)
echo "simulating 9 ns"
tran 1p 9n 0 5p
let t = 409.836e-12
let vh = vdd/2
let start = 5n
let stop = start + 6*t

* divider frequency
let split = v(ip) - v(in)
meas tran d1 when split=0 rise=1 td=$&start
meas tran d7 when split=0 rise=7 td=$&start
let f_div_ghz = 6e-9/(d7 - d1)
echo "f_div_ghz = $&f_div_ghz"

* power of each block group over six periods
foreach block gen conv tree mix
  meas tran charge integ i(v{$block}) from=$&start to=$&stop
  let p_mw = -charge*vdd/(6*t)*1e3
  echo "p_{$block}_mw = $&p_mw"
end

* tree delay from each root to each leaf, and the spread of the four trees at each leaf
let skew_ps = 0
foreach g 0 1 2 3 4 5 6 7
  let low = 1
  let high = 0
  foreach c li lib lq lqb
    meas tran root when v({$c})=$&vh rise=1 td=$&start
    meas tran leaf when v({$c}_{$g})=$&vh rise=1 td=$&root
    let delay = leaf - root
    if delay < low
      let low = delay
    end
    if delay > high
      let high = delay
    end
  end
  let spread = (high - low)*1e12
  echo "tree_spread_g{$g}_ps = $&spread"
  if spread > skew_ps
    let skew_ps = spread
  end
end
echo "tree_delay_ps = $&high"
echo "tree_skew_ps = $&skew_ps"

* duty of every clock at the converter output and at leaf 0
foreach c li lib lq lqb
  meas tran rc when v({$c})=$&vh rise=1 td=$&start
  meas tran fc when v({$c})=$&vh fall=1 td=$&rc
  let duty = (fc - rc)/t*100
  echo "duty_{$c}_pct = $&duty"
  meas tran rl when v({$c}_0)=$&vh rise=1 td=$&start
  meas tran fl when v({$c}_0)=$&vh fall=1 td=$&rl
  let duty = (fl - rl)/t*100
  echo "duty_{$c}_0_pct = $&duty"
end

* rising-edge spacing of the converters against their ideal quarter periods
meas tran r_li when v(li)=$&vh rise=1 td=$&start
meas tran r_lq when v(lq)=$&vh rise=1 td=$&r_li
meas tran r_lib when v(lib)=$&vh rise=1 td=$&r_li
meas tran r_lqb when v(lqb)=$&vh rise=1 td=$&r_li
let conv_lq_ps = (r_lq - r_li - t/4)*1e12
let conv_lib_ps = (r_lib - r_li - t/2)*1e12
let conv_lqb_ps = (r_lqb - r_li - 3*t/4)*1e12
echo "conv_spacing_ps = $&conv_lq_ps $&conv_lib_ps $&conv_lqb_ps"
.endc
.end
