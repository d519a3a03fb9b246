model parameters: bottom-plate on-arc and switch-gate edges of slices on in quarter 1

.param period=409.836p edge=30p
.param n1=32 n2=0 n3=0 n4=0

* supplies and enable
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
ven en_s 0 {vdd}
ren en_s en 1k

* 50% clocks at the tree roots behind 50 ohm, rising at -45, 45, 135 and 225 deg
vli li_s 0 pulse(0 {vdd} {0.875*period} {edge} {edge} {period/2 - edge} {period})
vlq lq_s 0 pulse(0 {vdd} {0.125*period} {edge} {edge} {period/2 - edge} {period})
vlib lib_s 0 pulse(0 {vdd} {0.375*period} {edge} {edge} {period/2 - edge} {period})
vlqb lqb_s 0 pulse(0 {vdd} {0.625*period} {edge} {edge} {period/2 - edge} {period})
rli li_s li 50
rlq lq_s lq 50
rlib lib_s lib 50
rlqb lqb_s lqb 50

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
.tran 1p {8*period} 0 4p
