model parameters: bottom-plate on-arc and switch-gate edges of slices on in quarter 1

.param period=409.836p
.param n1=32 n2=0 n3=0 n4=0

* supplies and enable
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
ven en_s 0 {vdd}
ren en_s en 1k

* Clock and LO generation as in the whole circuit, because the converter duty sets the width of every
* one-quarter arc. The clock is 0.3 V peak a side behind 50 ohm, ramped over the first nanosecond.
bckp ckp_s 0 v = 0.3 * min(time / 1e-9, 1) * sin(2 * 3.14159265 * 4.88e9 * time)
bckn ckn_s 0 v = -0.3 * min(time / 1e-9, 1) * sin(2 * 3.14159265 * 4.88e9 * time)
rckp ckp_s ckp 50
rckn ckn_s ckn 50
.include lo_front.inc
.include lo_divider_start.inc

* trees as in the whole circuit, their leaves on the array's clock lines
xtree_li li trunk_lib trunk_li li_0 li_1 li_2 li_3 li_4 li_5 li_6 li_7 vdd 0 lo_tree
xtree_lib lib trunk_li trunk_lib lib_0 lib_1 lib_2 lib_3 lib_4 lib_5 lib_6 lib_7 vdd 0 lo_tree
xtree_lq lq trunk_lqb trunk_lq lq_0 lq_1 lq_2 lq_3 lq_4 lq_5 lq_6 lq_7 vdd 0 lo_tree
xtree_lqb lqb trunk_lq trunk_lqb lqb_0 lqb_1 lqb_2 lqb_3 lqb_4 lqb_5 lqb_6 lqb_7 vdd 0 lo_tree

* code (n1, 0) and the array into the bench load
.include array_static_codes.inc
.include array_instance.inc
.include tx_load.inc

* reltol 1e-4 and 4 ps stay here: this run gives the model its on-arc, which a 10 ps ceiling moved by about
* 1 ps in tx_phases (design notes, "Whole-circuit step and tolerance"); KLU gives the same parameters
.options method=gear reltol=1e-4 klu
.tran 1p {14*period} 0 4p
