lo_mismatch: LO path from the clock pins to the quarter-gate inputs of all 32 slices
.include lo_front.inc
.include lo_divider_start.inc
.include lo_selects.inc

* ngspice's own solver, because KLU found no operating point for one ss_cold sample (design notes, "KLU in the
* LO mismatch bench"). Every node gets 1e12 ohm to ground, because without it the factorization took fifty
* times as long at ss_cold. The select edges moved by under 0.05 ps.
.options method=gear reltol=1e-3 rshunt=1e12

* supply and enable
vvdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k

* Clock 0.3 V peak a side behind 50 ohm. The amplitude ramps up over four cycles, because a sine that
* starts at full amplitude leaves a slowly decaying offset behind the input coupling.
bckp ckp_s 0 v = 0.3 * min(time / 0.82n, 1) * sin(2 * 3.14159265 * 4.88e9 * time)
bckn ckn_s 0 v = -0.3 * min(time / 0.82n, 1) * sin(2 * 3.14159265 * 4.88e9 * time)
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* clock trees as at the top level
xtree_li li trunk_lib trunk_li li_0 li_1 li_2 li_3 li_4 li_5 li_6 li_7 vdd 0 lo_tree
xtree_lib lib trunk_li trunk_lib lib_0 lib_1 lib_2 lib_3 lib_4 lib_5 lib_6 lib_7 vdd 0 lo_tree
xtree_lq lq trunk_lqb trunk_lq lq_0 lq_1 lq_2 lq_3 lq_4 lq_5 lq_6 lq_7 vdd 0 lo_tree
xtree_lqb lqb trunk_lq trunk_lqb lqb_0 lqb_1 lqb_2 lqb_3 lqb_4 lqb_5 lqb_6 lqb_7 vdd 0 lo_tree

* Run to the end of the second code window. Slices, code bits, line loads and the record are in
* lo_selects.inc, and the windows in lo_mismatch.schedule.
.tran 1p {lo_stop} 0 10p
.end
