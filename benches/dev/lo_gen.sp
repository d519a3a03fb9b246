* LO path by block, from the clock pins to the mixer inputs
.param amp=0.3 enable_off=7.6n
.include corner.inc
.include $ROOT/cells/ck_input.spice
.include $ROOT/cells/lo_bias.spice
.include $ROOT/cells/cml_div2.spice
.include $ROOT/cells/cml2cmos.spice
.include $ROOT/cells/lo_tree.spice
.include $ROOT/cells/pulse25.spice
.include $ROOT/cells/slice.spice
.csparam vdd={vdd}

* one supply a block group, for the power budget
vgen vdd_gen 0 {vdd}
vconv vdd_conv 0 {vdd}
vtree vdd_tree 0 {vdd}
vpulse vdd_pulse 0 {vdd}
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

* trees
xtree_li li li_0 li_1 li_2 li_3 li_4 li_5 li_6 li_7 vdd_tree 0 lo_tree
xtree_lib lib lib_0 lib_1 lib_2 lib_3 lib_4 lib_5 lib_6 lib_7 vdd_tree 0 lo_tree
xtree_lq lq lq_0 lq_1 lq_2 lq_3 lq_4 lq_5 lq_6 lq_7 vdd_tree 0 lo_tree
xtree_lqb lqb lqb_0 lqb_1 lqb_2 lqb_3 lqb_4 lqb_5 lqb_6 lqb_7 vdd_tree 0 lo_tree

* pulse gates
xpulse0 li_0 lib_0 lq_0 lqb_0 en p1_0 p2_0 p3_0 p4_0 vdd_pulse 0 pulse25
xpulse1 li_1 lib_1 lq_1 lqb_1 en p1_1 p2_1 p3_1 p4_1 vdd_pulse 0 pulse25
xpulse2 li_2 lib_2 lq_2 lqb_2 en p1_2 p2_2 p3_2 p4_2 vdd_pulse 0 pulse25
xpulse3 li_3 lib_3 lq_3 lqb_3 en p1_3 p2_3 p3_3 p4_3 vdd_pulse 0 pulse25
xpulse4 li_4 lib_4 lq_4 lqb_4 en p1_4 p2_4 p3_4 p4_4 vdd_pulse 0 pulse25
xpulse5 li_5 lib_5 lq_5 lqb_5 en p1_5 p2_5 p3_5 p4_5 vdd_pulse 0 pulse25
xpulse6 li_6 lib_6 lq_6 lqb_6 en p1_6 p2_6 p3_6 p4_6 vdd_pulse 0 pulse25
xpulse7 li_7 lib_7 lq_7 lqb_7 en p1_7 p2_7 p3_7 p4_7 vdd_pulse 0 pulse25

* Phase lines and mixers. The four mixers of a line are one instance of m=4, which loads the line
* exactly as four do.
xline1_0 p1_0 0 cparasitic c=10f
xmix1_0 p1_0 vdd_mix mix1_0 vdd_mix 0 slice_nand2 m=4
xcomb1_0 mix1_0 0 cparasitic c=20f
xline1_1 p1_1 0 cparasitic c=10f
xmix1_1 p1_1 vdd_mix mix1_1 vdd_mix 0 slice_nand2 m=4
xcomb1_1 mix1_1 0 cparasitic c=20f
xline1_2 p1_2 0 cparasitic c=10f
xmix1_2 p1_2 vdd_mix mix1_2 vdd_mix 0 slice_nand2 m=4
xcomb1_2 mix1_2 0 cparasitic c=20f
xline1_3 p1_3 0 cparasitic c=10f
xmix1_3 p1_3 vdd_mix mix1_3 vdd_mix 0 slice_nand2 m=4
xcomb1_3 mix1_3 0 cparasitic c=20f
xline1_4 p1_4 0 cparasitic c=10f
xmix1_4 p1_4 vdd_mix mix1_4 vdd_mix 0 slice_nand2 m=4
xcomb1_4 mix1_4 0 cparasitic c=20f
xline1_5 p1_5 0 cparasitic c=10f
xmix1_5 p1_5 vdd_mix mix1_5 vdd_mix 0 slice_nand2 m=4
xcomb1_5 mix1_5 0 cparasitic c=20f
xline1_6 p1_6 0 cparasitic c=10f
xmix1_6 p1_6 vdd_mix mix1_6 vdd_mix 0 slice_nand2 m=4
xcomb1_6 mix1_6 0 cparasitic c=20f
xline1_7 p1_7 0 cparasitic c=10f
xmix1_7 p1_7 vdd_mix mix1_7 vdd_mix 0 slice_nand2 m=4
xcomb1_7 mix1_7 0 cparasitic c=20f
xline2_0 p2_0 0 cparasitic c=10f
xmix2_0 p2_0 vdd_mix mix2_0 vdd_mix 0 slice_nand2 m=4
xcomb2_0 mix2_0 0 cparasitic c=20f
xline2_1 p2_1 0 cparasitic c=10f
xmix2_1 p2_1 vdd_mix mix2_1 vdd_mix 0 slice_nand2 m=4
xcomb2_1 mix2_1 0 cparasitic c=20f
xline2_2 p2_2 0 cparasitic c=10f
xmix2_2 p2_2 vdd_mix mix2_2 vdd_mix 0 slice_nand2 m=4
xcomb2_2 mix2_2 0 cparasitic c=20f
xline2_3 p2_3 0 cparasitic c=10f
xmix2_3 p2_3 vdd_mix mix2_3 vdd_mix 0 slice_nand2 m=4
xcomb2_3 mix2_3 0 cparasitic c=20f
xline2_4 p2_4 0 cparasitic c=10f
xmix2_4 p2_4 vdd_mix mix2_4 vdd_mix 0 slice_nand2 m=4
xcomb2_4 mix2_4 0 cparasitic c=20f
xline2_5 p2_5 0 cparasitic c=10f
xmix2_5 p2_5 vdd_mix mix2_5 vdd_mix 0 slice_nand2 m=4
xcomb2_5 mix2_5 0 cparasitic c=20f
xline2_6 p2_6 0 cparasitic c=10f
xmix2_6 p2_6 vdd_mix mix2_6 vdd_mix 0 slice_nand2 m=4
xcomb2_6 mix2_6 0 cparasitic c=20f
xline2_7 p2_7 0 cparasitic c=10f
xmix2_7 p2_7 vdd_mix mix2_7 vdd_mix 0 slice_nand2 m=4
xcomb2_7 mix2_7 0 cparasitic c=20f
xline3_0 p3_0 0 cparasitic c=10f
xmix3_0 p3_0 vdd_mix mix3_0 vdd_mix 0 slice_nand2 m=4
xcomb3_0 mix3_0 0 cparasitic c=20f
xline3_1 p3_1 0 cparasitic c=10f
xmix3_1 p3_1 vdd_mix mix3_1 vdd_mix 0 slice_nand2 m=4
xcomb3_1 mix3_1 0 cparasitic c=20f
xline3_2 p3_2 0 cparasitic c=10f
xmix3_2 p3_2 vdd_mix mix3_2 vdd_mix 0 slice_nand2 m=4
xcomb3_2 mix3_2 0 cparasitic c=20f
xline3_3 p3_3 0 cparasitic c=10f
xmix3_3 p3_3 vdd_mix mix3_3 vdd_mix 0 slice_nand2 m=4
xcomb3_3 mix3_3 0 cparasitic c=20f
xline3_4 p3_4 0 cparasitic c=10f
xmix3_4 p3_4 vdd_mix mix3_4 vdd_mix 0 slice_nand2 m=4
xcomb3_4 mix3_4 0 cparasitic c=20f
xline3_5 p3_5 0 cparasitic c=10f
xmix3_5 p3_5 vdd_mix mix3_5 vdd_mix 0 slice_nand2 m=4
xcomb3_5 mix3_5 0 cparasitic c=20f
xline3_6 p3_6 0 cparasitic c=10f
xmix3_6 p3_6 vdd_mix mix3_6 vdd_mix 0 slice_nand2 m=4
xcomb3_6 mix3_6 0 cparasitic c=20f
xline3_7 p3_7 0 cparasitic c=10f
xmix3_7 p3_7 vdd_mix mix3_7 vdd_mix 0 slice_nand2 m=4
xcomb3_7 mix3_7 0 cparasitic c=20f
xline4_0 p4_0 0 cparasitic c=10f
xmix4_0 p4_0 vdd_mix mix4_0 vdd_mix 0 slice_nand2 m=4
xcomb4_0 mix4_0 0 cparasitic c=20f
xline4_1 p4_1 0 cparasitic c=10f
xmix4_1 p4_1 vdd_mix mix4_1 vdd_mix 0 slice_nand2 m=4
xcomb4_1 mix4_1 0 cparasitic c=20f
xline4_2 p4_2 0 cparasitic c=10f
xmix4_2 p4_2 vdd_mix mix4_2 vdd_mix 0 slice_nand2 m=4
xcomb4_2 mix4_2 0 cparasitic c=20f
xline4_3 p4_3 0 cparasitic c=10f
xmix4_3 p4_3 vdd_mix mix4_3 vdd_mix 0 slice_nand2 m=4
xcomb4_3 mix4_3 0 cparasitic c=20f
xline4_4 p4_4 0 cparasitic c=10f
xmix4_4 p4_4 vdd_mix mix4_4 vdd_mix 0 slice_nand2 m=4
xcomb4_4 mix4_4 0 cparasitic c=20f
xline4_5 p4_5 0 cparasitic c=10f
xmix4_5 p4_5 vdd_mix mix4_5 vdd_mix 0 slice_nand2 m=4
xcomb4_5 mix4_5 0 cparasitic c=20f
xline4_6 p4_6 0 cparasitic c=10f
xmix4_6 p4_6 vdd_mix mix4_6 vdd_mix 0 slice_nand2 m=4
xcomb4_6 mix4_6 0 cparasitic c=20f
xline4_7 p4_7 0 cparasitic c=10f
xmix4_7 p4_7 vdd_mix mix4_7 vdd_mix 0 slice_nand2 m=4
xcomb4_7 mix4_7 0 cparasitic c=20f

.ic v(ip)=0.95 v(in)=0.93 v(qp)=0.95 v(qn)=0.93
.options method=gear reltol=1e-3

.control
save v(ip) v(in) v(li) v(lib) v(lq) v(lqb) i(vgen) i(vconv) i(vtree) i(vpulse) i(vmix) v(li_0) v(li_1) v(li_2) v(li_3) v(li_4) v(li_5) v(li_6) v(li_7) v(lib_0) v(lib_1) v(lib_2) v(lib_3) v(lib_4) v(lib_5) v(lib_6) v(lib_7) v(lq_0) v(lq_1) v(lq_2) v(lq_3) v(lq_4) v(lq_5) v(lq_6) v(lq_7) v(lqb_0) v(lqb_1) v(lqb_2) v(lqb_3) v(lqb_4) v(lqb_5) v(lqb_6) v(lqb_7) v(p1_0) v(p1_1) v(p1_2) v(p1_3) v(p1_4) v(p1_5) v(p1_6) v(p1_7) v(p2_0) v(p2_1) v(p2_2) v(p2_3) v(p2_4) v(p2_5) v(p2_6) v(p2_7) v(p3_0) v(p3_1) v(p3_2) v(p3_3) v(p3_4) v(p3_5) v(p3_6) v(p3_7) v(p4_0) v(p4_1) v(p4_2) v(p4_3) v(p4_4) v(p4_5) v(p4_6) v(p4_7)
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
foreach block gen conv tree pulse mix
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

* converter duty and rising-edge spacing at the tree inputs
meas tran r_li when v(li)=$&vh rise=1 td=$&start
meas tran f_li when v(li)=$&vh fall=1 td=$&r_li
meas tran r_lq when v(lq)=$&vh rise=1 td=$&r_li
meas tran r_lib when v(lib)=$&vh rise=1 td=$&r_li
meas tran r_lqb when v(lqb)=$&vh rise=1 td=$&r_li
let duty_li_pct = (f_li - r_li)/t*100
let conv_lq_ps = (r_lq - r_li - t/4)*1e12
let conv_lib_ps = (r_lib - r_li - t/2)*1e12
let conv_lqb_ps = (r_lqb - r_li - 3*t/4)*1e12
echo "duty_li_pct = $&duty_li_pct"
echo "conv_spacing_ps = $&conv_lq_ps $&conv_lib_ps $&conv_lqb_ps"

* every phase line held low after the enable drops
let hold_mv = 0
foreach p 1 2 3 4
  foreach g 0 1 2 3 4 5 6 7
    meas tran level max v(p{$p}_{$g}) from=8.4n to=9n
    if level*1e3 > hold_mv
      let hold_mv = level*1e3
    end
  end
end
echo "disabled_max_mv = $&hold_mv"

* phase lines for the mismatch measurement
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo_mismatch.dat v(p1_0) v(p1_1) v(p1_2) v(p1_3) v(p1_4) v(p1_5) v(p1_6) v(p1_7) v(p2_0) v(p2_1) v(p2_2) v(p2_3) v(p2_4) v(p2_5) v(p2_6) v(p2_7) v(p3_0) v(p3_1) v(p3_2) v(p3_3) v(p3_4) v(p3_5) v(p3_6) v(p3_7) v(p4_0) v(p4_1) v(p4_2) v(p4_3) v(p4_4) v(p4_5) v(p4_6) v(p4_7)
.endc
.end
