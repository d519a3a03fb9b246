* Transmitter fixture: supplies, clock, enable and the whole circuit, after tx_load.inc
.param vdd=1.2 vdda=1.2
* KLU and reltol 1e-3 with a 6 ps step ceiling: figures within 0.03 dB, 0.2% and 0.1 deg of SPARSE at 1e-4 and
* 4 ps in tx_phases at tt, in a third of the time (design notes, "Whole-circuit step and tolerance")
.options method=gear reltol=1e-3 klu

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}

* Clock, 0.3 V peak a side behind 50 ohm. Its amplitude ramps up over the first 1 ns, because a sine that
* starts at full amplitude leaves a slowly decaying offset through the ck_input high-pass.
bckp ckp_s 0 v = 0.3 * min(time / 1e-9, 1) * sin(6.283185307 * {2*fc} * time)
bckn ckn_s 0 v = -0.3 * min(time / 1e-9, 1) * sin(6.283185307 * {2*fc} * time)
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* enable through 1 kohm
ven en_s 0 {vdd}
ren en_s en 1k

xdut vdd vdda 0 en ckp ckn out
+ T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 T1_6 T1_7 T1_8 T1_9 T1_10 T1_11 T1_12 T1_13 T1_14 T1_15 T1_16
+ T1_17 T1_18 T1_19 T1_20 T1_21 T1_22 T1_23 T1_24 T1_25 T1_26 T1_27 T1_28 T1_29 T1_30 T1_31 T2_0
+ T2_1 T2_2 T2_3 T2_4 T2_5 T2_6 T2_7 T2_8 T2_9 T2_10 T2_11 T2_12 T2_13 T2_14 T2_15 T2_16 T2_17
+ T2_18 T2_19 T2_20 T2_21 T2_22 T2_23 T2_24 T2_25 T2_26 T2_27 T2_28 T2_29 T2_30 T2_31 T3_0 T3_1
+ T3_2 T3_3 T3_4 T3_5 T3_6 T3_7 T3_8 T3_9 T3_10 T3_11 T3_12 T3_13 T3_14 T3_15 T3_16 T3_17 T3_18
+ T3_19 T3_20 T3_21 T3_22 T3_23 T3_24 T3_25 T3_26 T3_27 T3_28 T3_29 T3_30 T3_31 T4_0 T4_1 T4_2
+ T4_3 T4_4 T4_5 T4_6 T4_7 T4_8 T4_9 T4_10 T4_11 T4_12 T4_13 T4_14 T4_15 T4_16 T4_17 T4_18 T4_19
+ T4_20 T4_21 T4_22 T4_23 T4_24 T4_25 T4_26 T4_27 T4_28 T4_29 T4_30 T4_31
+ gayal_quad


.include divider_start.inc
