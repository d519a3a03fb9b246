model parameters: bottom-plate on-arc and switch-gate edges of slices on in quarter 1

.param period=409.836p edge=30p
.param ph1=0 ph2=0 ph3=0 ph4=0 n1=32 n2=0 n3=0 n4=0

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

* trees and pulse gates as in the whole circuit
xtree_li li li_0 li_1 li_2 li_3 li_4 li_5 li_6 li_7 vdd 0 lo_tree
xtree_lib lib lib_0 lib_1 lib_2 lib_3 lib_4 lib_5 lib_6 lib_7 vdd 0 lo_tree
xtree_lq lq lq_0 lq_1 lq_2 lq_3 lq_4 lq_5 lq_6 lq_7 vdd 0 lo_tree
xtree_lqb lqb lqb_0 lqb_1 lqb_2 lqb_3 lqb_4 lqb_5 lqb_6 lqb_7 vdd 0 lo_tree
xpulse0 li_0 lib_0 lq_0 lqb_0 en P1_0 P2_0 P3_0 P4_0 vdd 0 pulse25
xpulse1 li_1 lib_1 lq_1 lqb_1 en P1_1 P2_1 P3_1 P4_1 vdd 0 pulse25
xpulse2 li_2 lib_2 lq_2 lqb_2 en P1_2 P2_2 P3_2 P4_2 vdd 0 pulse25
xpulse3 li_3 lib_3 lq_3 lqb_3 en P1_3 P2_3 P3_3 P4_3 vdd 0 pulse25
xpulse4 li_4 lib_4 lq_4 lqb_4 en P1_4 P2_4 P3_4 P4_4 vdd 0 pulse25
xpulse5 li_5 lib_5 lq_5 lqb_5 en P1_5 P2_5 P3_5 P4_5 vdd 0 pulse25
xpulse6 li_6 lib_6 lq_6 lqb_6 en P1_6 P2_6 P3_6 P4_6 vdd 0 pulse25
xpulse7 li_7 lib_7 lq_7 lqb_7 en P1_7 P2_7 P3_7 P4_7 vdd 0 pulse25

* code (n1, 0) and the array into the bench load
.include array_static_codes.inc
.include array_instance.inc
.include tx_load.inc

* reltol 1e-4 and 4 ps stay here: this run gives the model its on-arc, which a 10 ps ceiling moved by about
* 1 ps in tx_phases (design notes, "Whole-circuit step and tolerance"); KLU gives the same parameters
.options method=gear reltol=1e-4 klu
.tran 1p {8*period} 0 4p
