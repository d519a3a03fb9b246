lo_mismatch: LO path from the clock pins to the tree leaves, output-phase form of the quadrature error
.include lo_front.inc

.param vdd=1.2
.param fc=2.44g
.options method=gear reltol=1e-4

* supply, enable, clock 0.3 V peak a side behind 50 ohm
vvdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
vckp ckp_s 0 sin(0 0.3 {2*fc} 0 0 0)
vckn ckn_s 0 sin(0 0.3 {2*fc} 0 0 180)
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* four trees, every leaf loaded by its slice's phase-select input
xtree1 ph1
+ p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7 p1_8 p1_9 p1_10 p1_11 p1_12 p1_13 p1_14 p1_15 p1_16
+ p1_17 p1_18 p1_19 p1_20 p1_21 p1_22 p1_23 p1_24 p1_25 p1_26 p1_27 p1_28 p1_29 p1_30 p1_31
+ vdd 0 lo_tree
xtree2 ph2
+ p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7 p2_8 p2_9 p2_10 p2_11 p2_12 p2_13 p2_14 p2_15 p2_16
+ p2_17 p2_18 p2_19 p2_20 p2_21 p2_22 p2_23 p2_24 p2_25 p2_26 p2_27 p2_28 p2_29 p2_30 p2_31
+ vdd 0 lo_tree
xtree3 ph3
+ p3_0 p3_1 p3_2 p3_3 p3_4 p3_5 p3_6 p3_7 p3_8 p3_9 p3_10 p3_11 p3_12 p3_13 p3_14 p3_15 p3_16
+ p3_17 p3_18 p3_19 p3_20 p3_21 p3_22 p3_23 p3_24 p3_25 p3_26 p3_27 p3_28 p3_29 p3_30 p3_31
+ vdd 0 lo_tree
xtree4 ph4
+ p4_0 p4_1 p4_2 p4_3 p4_4 p4_5 p4_6 p4_7 p4_8 p4_9 p4_10 p4_11 p4_12 p4_13 p4_14 p4_15 p4_16
+ p4_17 p4_18 p4_19 p4_20 p4_21 p4_22 p4_23 p4_24 p4_25 p4_26 p4_27 p4_28 p4_29 p4_30 p4_31
+ vdd 0 lo_tree
.include lo_leaf_loads.inc
.include lo_divider_start.inc

.tran 1p 5n 0 2p
.save v(p1_0) v(p1_1) v(p1_2) v(p1_3) v(p1_4) v(p1_5) v(p1_6) v(p1_7) v(p1_8) v(p1_9) v(p1_10) v(p1_11) v(p1_12) v(p1_13) v(p1_14) v(p1_15) v(p1_16) v(p1_17) v(p1_18) v(p1_19) v(p1_20) v(p1_21) v(p1_22) v(p1_23) v(p1_24) v(p1_25) v(p1_26) v(p1_27) v(p1_28) v(p1_29) v(p1_30) v(p1_31) v(p2_0) v(p2_1) v(p2_2) v(p2_3) v(p2_4) v(p2_5) v(p2_6) v(p2_7) v(p2_8) v(p2_9) v(p2_10) v(p2_11) v(p2_12) v(p2_13) v(p2_14) v(p2_15) v(p2_16) v(p2_17) v(p2_18) v(p2_19) v(p2_20) v(p2_21) v(p2_22) v(p2_23) v(p2_24) v(p2_25) v(p2_26) v(p2_27) v(p2_28) v(p2_29) v(p2_30) v(p2_31) v(p3_0) v(p3_1) v(p3_2) v(p3_3) v(p3_4) v(p3_5) v(p3_6) v(p3_7) v(p3_8) v(p3_9) v(p3_10) v(p3_11) v(p3_12) v(p3_13) v(p3_14) v(p3_15) v(p3_16) v(p3_17) v(p3_18) v(p3_19) v(p3_20) v(p3_21) v(p3_22) v(p3_23) v(p3_24) v(p3_25) v(p3_26) v(p3_27) v(p3_28) v(p3_29) v(p3_30) v(p3_31) v(p4_0) v(p4_1) v(p4_2) v(p4_3) v(p4_4) v(p4_5) v(p4_6) v(p4_7) v(p4_8) v(p4_9) v(p4_10) v(p4_11) v(p4_12) v(p4_13) v(p4_14) v(p4_15) v(p4_16) v(p4_17) v(p4_18) v(p4_19) v(p4_20) v(p4_21) v(p4_22) v(p4_23) v(p4_24) v(p4_25) v(p4_26) v(p4_27) v(p4_28) v(p4_29) v(p4_30) v(p4_31)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata lo_mismatch.dat v(p1_0) v(p1_1) v(p1_2) v(p1_3) v(p1_4) v(p1_5) v(p1_6) v(p1_7) v(p1_8) v(p1_9) v(p1_10) v(p1_11) v(p1_12) v(p1_13) v(p1_14) v(p1_15) v(p1_16) v(p1_17) v(p1_18) v(p1_19) v(p1_20) v(p1_21) v(p1_22) v(p1_23) v(p1_24) v(p1_25) v(p1_26) v(p1_27) v(p1_28) v(p1_29) v(p1_30) v(p1_31) v(p2_0) v(p2_1) v(p2_2) v(p2_3) v(p2_4) v(p2_5) v(p2_6) v(p2_7) v(p2_8) v(p2_9) v(p2_10) v(p2_11) v(p2_12) v(p2_13) v(p2_14) v(p2_15) v(p2_16) v(p2_17) v(p2_18) v(p2_19) v(p2_20) v(p2_21) v(p2_22) v(p2_23) v(p2_24) v(p2_25) v(p2_26) v(p2_27) v(p2_28) v(p2_29) v(p2_30) v(p2_31) v(p3_0) v(p3_1) v(p3_2) v(p3_3) v(p3_4) v(p3_5) v(p3_6) v(p3_7) v(p3_8) v(p3_9) v(p3_10) v(p3_11) v(p3_12) v(p3_13) v(p3_14) v(p3_15) v(p3_16) v(p3_17) v(p3_18) v(p3_19) v(p3_20) v(p3_21) v(p3_22) v(p3_23) v(p3_24) v(p3_25) v(p3_26) v(p3_27) v(p3_28) v(p3_29) v(p3_30) v(p3_31) v(p4_0) v(p4_1) v(p4_2) v(p4_3) v(p4_4) v(p4_5) v(p4_6) v(p4_7) v(p4_8) v(p4_9) v(p4_10) v(p4_11) v(p4_12) v(p4_13) v(p4_14) v(p4_15) v(p4_16) v(p4_17) v(p4_18) v(p4_19) v(p4_20) v(p4_21) v(p4_22) v(p4_23) v(p4_24) v(p4_25) v(p4_26) v(p4_27) v(p4_28) v(p4_29) v(p4_30) v(p4_31)
.endc
.end
