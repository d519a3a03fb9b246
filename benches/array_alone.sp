array_alone: drawn slice array alone at full code, axis and diagonal

.param n1=32 n2=0 n3=0 n4=0
.param fc=2.44g lser=4.6n
.param period={1/fc} edge=35p
* KLU, reltol 1e-3 and a 6 ps step ceiling, as in the whole-circuit decks (design notes, "Run time")
.options method=gear reltol=1e-3 noinit klu

* Supplies
vvdd dvdd 0 {vdd}
vvdda avdd 0 {vdda}

* Static code bit behind 1 kohm
.subckt code_bit pin on=0
vbit drive 0 {vdd*on}
rbit drive pin 1k
.ends code_bit

* 50% clocks rising at -45, 45, 135 and 225 deg, 35 ps edges
vli li_s 0 pulse(0 {vdd} {0.875*period - edge/2} {edge} {edge} {period/2 - edge} {period})
vlq lq_s 0 pulse(0 {vdd} {0.125*period - edge/2} {edge} {edge} {period/2 - edge} {period})
vlib lib_s 0 pulse(0 {vdd} {0.375*period - edge/2} {edge} {edge} {period/2 - edge} {period})
vlqb lqb_s 0 pulse(0 {vdd} {0.625*period - edge/2} {edge} {edge} {period/2 - edge} {period})

* One 200 ohm source resistance per group line
rli_0 li_s li_0 200
rli_1 li_s li_1 200
rli_2 li_s li_2 200
rli_3 li_s li_3 200
rli_4 li_s li_4 200
rli_5 li_s li_5 200
rli_6 li_s li_6 200
rli_7 li_s li_7 200
rlib_0 lib_s lib_0 200
rlib_1 lib_s lib_1 200
rlib_2 lib_s lib_2 200
rlib_3 lib_s lib_3 200
rlib_4 lib_s lib_4 200
rlib_5 lib_s lib_5 200
rlib_6 lib_s lib_6 200
rlib_7 lib_s lib_7 200
rlq_0 lq_s lq_0 200
rlq_1 lq_s lq_1 200
rlq_2 lq_s lq_2 200
rlq_3 lq_s lq_3 200
rlq_4 lq_s lq_4 200
rlq_5 lq_s lq_5 200
rlq_6 lq_s lq_6 200
rlq_7 lq_s lq_7 200
rlqb_0 lqb_s lqb_0 200
rlqb_1 lqb_s lqb_1 200
rlqb_2 lqb_s lqb_2 200
rlqb_3 lqb_s lqb_3 200
rlqb_4 lqb_s lqb_4 200
rlqb_5 lqb_s lqb_5 200
rlqb_6 lqb_s lqb_6 200
rlqb_7 lqb_s lqb_7 200

* Enable behind 1 kohm
xen en code_bit on=1

* Thermometer words, slice k on in quarter p when k < n_p
xt1_0 t1_0 code_bit on={0 < n1}
xt1_1 t1_1 code_bit on={1 < n1}
xt1_2 t1_2 code_bit on={2 < n1}
xt1_3 t1_3 code_bit on={3 < n1}
xt1_4 t1_4 code_bit on={4 < n1}
xt1_5 t1_5 code_bit on={5 < n1}
xt1_6 t1_6 code_bit on={6 < n1}
xt1_7 t1_7 code_bit on={7 < n1}
xt1_8 t1_8 code_bit on={8 < n1}
xt1_9 t1_9 code_bit on={9 < n1}
xt1_10 t1_10 code_bit on={10 < n1}
xt1_11 t1_11 code_bit on={11 < n1}
xt1_12 t1_12 code_bit on={12 < n1}
xt1_13 t1_13 code_bit on={13 < n1}
xt1_14 t1_14 code_bit on={14 < n1}
xt1_15 t1_15 code_bit on={15 < n1}
xt1_16 t1_16 code_bit on={16 < n1}
xt1_17 t1_17 code_bit on={17 < n1}
xt1_18 t1_18 code_bit on={18 < n1}
xt1_19 t1_19 code_bit on={19 < n1}
xt1_20 t1_20 code_bit on={20 < n1}
xt1_21 t1_21 code_bit on={21 < n1}
xt1_22 t1_22 code_bit on={22 < n1}
xt1_23 t1_23 code_bit on={23 < n1}
xt1_24 t1_24 code_bit on={24 < n1}
xt1_25 t1_25 code_bit on={25 < n1}
xt1_26 t1_26 code_bit on={26 < n1}
xt1_27 t1_27 code_bit on={27 < n1}
xt1_28 t1_28 code_bit on={28 < n1}
xt1_29 t1_29 code_bit on={29 < n1}
xt1_30 t1_30 code_bit on={30 < n1}
xt1_31 t1_31 code_bit on={31 < n1}
xt2_0 t2_0 code_bit on={0 < n2}
xt2_1 t2_1 code_bit on={1 < n2}
xt2_2 t2_2 code_bit on={2 < n2}
xt2_3 t2_3 code_bit on={3 < n2}
xt2_4 t2_4 code_bit on={4 < n2}
xt2_5 t2_5 code_bit on={5 < n2}
xt2_6 t2_6 code_bit on={6 < n2}
xt2_7 t2_7 code_bit on={7 < n2}
xt2_8 t2_8 code_bit on={8 < n2}
xt2_9 t2_9 code_bit on={9 < n2}
xt2_10 t2_10 code_bit on={10 < n2}
xt2_11 t2_11 code_bit on={11 < n2}
xt2_12 t2_12 code_bit on={12 < n2}
xt2_13 t2_13 code_bit on={13 < n2}
xt2_14 t2_14 code_bit on={14 < n2}
xt2_15 t2_15 code_bit on={15 < n2}
xt2_16 t2_16 code_bit on={16 < n2}
xt2_17 t2_17 code_bit on={17 < n2}
xt2_18 t2_18 code_bit on={18 < n2}
xt2_19 t2_19 code_bit on={19 < n2}
xt2_20 t2_20 code_bit on={20 < n2}
xt2_21 t2_21 code_bit on={21 < n2}
xt2_22 t2_22 code_bit on={22 < n2}
xt2_23 t2_23 code_bit on={23 < n2}
xt2_24 t2_24 code_bit on={24 < n2}
xt2_25 t2_25 code_bit on={25 < n2}
xt2_26 t2_26 code_bit on={26 < n2}
xt2_27 t2_27 code_bit on={27 < n2}
xt2_28 t2_28 code_bit on={28 < n2}
xt2_29 t2_29 code_bit on={29 < n2}
xt2_30 t2_30 code_bit on={30 < n2}
xt2_31 t2_31 code_bit on={31 < n2}
xt3_0 t3_0 code_bit on={0 < n3}
xt3_1 t3_1 code_bit on={1 < n3}
xt3_2 t3_2 code_bit on={2 < n3}
xt3_3 t3_3 code_bit on={3 < n3}
xt3_4 t3_4 code_bit on={4 < n3}
xt3_5 t3_5 code_bit on={5 < n3}
xt3_6 t3_6 code_bit on={6 < n3}
xt3_7 t3_7 code_bit on={7 < n3}
xt3_8 t3_8 code_bit on={8 < n3}
xt3_9 t3_9 code_bit on={9 < n3}
xt3_10 t3_10 code_bit on={10 < n3}
xt3_11 t3_11 code_bit on={11 < n3}
xt3_12 t3_12 code_bit on={12 < n3}
xt3_13 t3_13 code_bit on={13 < n3}
xt3_14 t3_14 code_bit on={14 < n3}
xt3_15 t3_15 code_bit on={15 < n3}
xt3_16 t3_16 code_bit on={16 < n3}
xt3_17 t3_17 code_bit on={17 < n3}
xt3_18 t3_18 code_bit on={18 < n3}
xt3_19 t3_19 code_bit on={19 < n3}
xt3_20 t3_20 code_bit on={20 < n3}
xt3_21 t3_21 code_bit on={21 < n3}
xt3_22 t3_22 code_bit on={22 < n3}
xt3_23 t3_23 code_bit on={23 < n3}
xt3_24 t3_24 code_bit on={24 < n3}
xt3_25 t3_25 code_bit on={25 < n3}
xt3_26 t3_26 code_bit on={26 < n3}
xt3_27 t3_27 code_bit on={27 < n3}
xt3_28 t3_28 code_bit on={28 < n3}
xt3_29 t3_29 code_bit on={29 < n3}
xt3_30 t3_30 code_bit on={30 < n3}
xt3_31 t3_31 code_bit on={31 < n3}
xt4_0 t4_0 code_bit on={0 < n4}
xt4_1 t4_1 code_bit on={1 < n4}
xt4_2 t4_2 code_bit on={2 < n4}
xt4_3 t4_3 code_bit on={3 < n4}
xt4_4 t4_4 code_bit on={4 < n4}
xt4_5 t4_5 code_bit on={5 < n4}
xt4_6 t4_6 code_bit on={6 < n4}
xt4_7 t4_7 code_bit on={7 < n4}
xt4_8 t4_8 code_bit on={8 < n4}
xt4_9 t4_9 code_bit on={9 < n4}
xt4_10 t4_10 code_bit on={10 < n4}
xt4_11 t4_11 code_bit on={11 < n4}
xt4_12 t4_12 code_bit on={12 < n4}
xt4_13 t4_13 code_bit on={13 < n4}
xt4_14 t4_14 code_bit on={14 < n4}
xt4_15 t4_15 code_bit on={15 < n4}
xt4_16 t4_16 code_bit on={16 < n4}
xt4_17 t4_17 code_bit on={17 < n4}
xt4_18 t4_18 code_bit on={18 < n4}
xt4_19 t4_19 code_bit on={19 < n4}
xt4_20 t4_20 code_bit on={20 < n4}
xt4_21 t4_21 code_bit on={21 < n4}
xt4_22 t4_22 code_bit on={22 < n4}
xt4_23 t4_23 code_bit on={23 < n4}
xt4_24 t4_24 code_bit on={24 < n4}
xt4_25 t4_25 code_bit on={25 < n4}
xt4_26 t4_26 code_bit on={26 < n4}
xt4_27 t4_27 code_bit on={27 < n4}
xt4_28 t4_28 code_bit on={28 < n4}
xt4_29 t4_29 code_bit on={29 < n4}
xt4_30 t4_30 code_bit on={30 < n4}
xt4_31 t4_31 code_bit on={31 < n4}

* Array
xarray
+ out dvdd avdd 0 en
+ li_0 li_1 li_2 li_3 li_4 li_5 li_6 li_7 lib_0 lib_1 lib_2 lib_3 lib_4 lib_5 lib_6 lib_7 lq_0 lq_1
+ lq_2 lq_3 lq_4 lq_5 lq_6 lq_7 lqb_0 lqb_1 lqb_2 lqb_3 lqb_4 lqb_5 lqb_6 lqb_7 t1_0 t1_1 t1_2 t1_3
+ t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15 t1_16 t1_17 t1_18 t1_19 t1_20
+ t1_21 t1_22 t1_23 t1_24 t1_25 t1_26 t1_27 t1_28 t1_29 t1_30 t1_31 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5
+ t2_6 t2_7 t2_8 t2_9 t2_10 t2_11 t2_12 t2_13 t2_14 t2_15 t2_16 t2_17 t2_18 t2_19 t2_20 t2_21 t2_22
+ t2_23 t2_24 t2_25 t2_26 t2_27 t2_28 t2_29 t2_30 t2_31 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 t3_8
+ t3_9 t3_10 t3_11 t3_12 t3_13 t3_14 t3_15 t3_16 t3_17 t3_18 t3_19 t3_20 t3_21 t3_22 t3_23 t3_24
+ t3_25 t3_26 t3_27 t3_28 t3_29 t3_30 t3_31 t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t4_7 t4_8 t4_9 t4_10
+ t4_11 t4_12 t4_13 t4_14 t4_15 t4_16 t4_17 t4_18 t4_19 t4_20 t4_21 t4_22 t4_23 t4_24 t4_25 t4_26
+ t4_27 t4_28 t4_29 t4_30 t4_31
+ slice_array

* Pad, series inductor with the loss of Q 15, load
cpad out 0 50f
lser out lx {lser}
rser lx load {2*3.14159265*fc*lser/15}
rload load 0 50

.control
save v(load) i(vvdd) i(vvdda)

* Axis code 32, 0
tran 1p 2.46n 0 6p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata array_axis.dat v(load) i(vvdd) i(vvdda)

* Diagonal code 22, 22
alterparam n1=22
alterparam n4=22
reset
save v(load) i(vvdd) i(vvdda)
tran 1p 2.46n 0 6p
wrdata array_diagonal.dat v(load) i(vvdd) i(vvdda)
.endc
.end
