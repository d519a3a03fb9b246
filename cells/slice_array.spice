* Slice array

* Supplies lead the port list: ngspice puts braces round a node named like a parameter (vdd, vdda)
* once a subcircuit line runs past about 330 characters.
.subckt slice_array OUT VDD VDDA VSS
+ P1_0 P1_1 P1_2 P1_3 P1_4 P1_5 P1_6 P1_7 P1_8 P1_9 P1_10 P1_11 P1_12 P1_13 P1_14 P1_15 P1_16 P1_17 P1_18 P1_19 P1_20 P1_21 P1_22 P1_23 P1_24 P1_25 P1_26 P1_27 P1_28 P1_29 P1_30 P1_31
+ P2_0 P2_1 P2_2 P2_3 P2_4 P2_5 P2_6 P2_7 P2_8 P2_9 P2_10 P2_11 P2_12 P2_13 P2_14 P2_15 P2_16 P2_17 P2_18 P2_19 P2_20 P2_21 P2_22 P2_23 P2_24 P2_25 P2_26 P2_27 P2_28 P2_29 P2_30 P2_31
+ P3_0 P3_1 P3_2 P3_3 P3_4 P3_5 P3_6 P3_7 P3_8 P3_9 P3_10 P3_11 P3_12 P3_13 P3_14 P3_15 P3_16 P3_17 P3_18 P3_19 P3_20 P3_21 P3_22 P3_23 P3_24 P3_25 P3_26 P3_27 P3_28 P3_29 P3_30 P3_31
+ P4_0 P4_1 P4_2 P4_3 P4_4 P4_5 P4_6 P4_7 P4_8 P4_9 P4_10 P4_11 P4_12 P4_13 P4_14 P4_15 P4_16 P4_17 P4_18 P4_19 P4_20 P4_21 P4_22 P4_23 P4_24 P4_25 P4_26 P4_27 P4_28 P4_29 P4_30 P4_31
+ T1_0 T1_1 T1_2 T1_3 T1_4 T1_5 T1_6 T1_7 T1_8 T1_9 T1_10 T1_11 T1_12 T1_13 T1_14 T1_15 T1_16 T1_17 T1_18 T1_19 T1_20 T1_21 T1_22 T1_23 T1_24 T1_25 T1_26 T1_27 T1_28 T1_29 T1_30 T1_31
+ T2_0 T2_1 T2_2 T2_3 T2_4 T2_5 T2_6 T2_7 T2_8 T2_9 T2_10 T2_11 T2_12 T2_13 T2_14 T2_15 T2_16 T2_17 T2_18 T2_19 T2_20 T2_21 T2_22 T2_23 T2_24 T2_25 T2_26 T2_27 T2_28 T2_29 T2_30 T2_31
+ T3_0 T3_1 T3_2 T3_3 T3_4 T3_5 T3_6 T3_7 T3_8 T3_9 T3_10 T3_11 T3_12 T3_13 T3_14 T3_15 T3_16 T3_17 T3_18 T3_19 T3_20 T3_21 T3_22 T3_23 T3_24 T3_25 T3_26 T3_27 T3_28 T3_29 T3_30 T3_31
+ T4_0 T4_1 T4_2 T4_3 T4_4 T4_5 T4_6 T4_7 T4_8 T4_9 T4_10 T4_11 T4_12 T4_13 T4_14 T4_15 T4_16 T4_17 T4_18 T4_19 T4_20 T4_21 T4_22 T4_23 T4_24 T4_25 T4_26 T4_27 T4_28 T4_29 T4_30 T4_31

* Slices, quarter p of slice k on stack position (p + k) mod 4
xs0 P4_0 P1_0 P2_0 P3_0 T4_0 T1_0 T2_0 T3_0 OUT VDD VDDA VSS slice
xs1 P3_1 P4_1 P1_1 P2_1 T3_1 T4_1 T1_1 T2_1 OUT VDD VDDA VSS slice
xs2 P2_2 P3_2 P4_2 P1_2 T2_2 T3_2 T4_2 T1_2 OUT VDD VDDA VSS slice
xs3 P1_3 P2_3 P3_3 P4_3 T1_3 T2_3 T3_3 T4_3 OUT VDD VDDA VSS slice
xs4 P4_4 P1_4 P2_4 P3_4 T4_4 T1_4 T2_4 T3_4 OUT VDD VDDA VSS slice
xs5 P3_5 P4_5 P1_5 P2_5 T3_5 T4_5 T1_5 T2_5 OUT VDD VDDA VSS slice
xs6 P2_6 P3_6 P4_6 P1_6 T2_6 T3_6 T4_6 T1_6 OUT VDD VDDA VSS slice
xs7 P1_7 P2_7 P3_7 P4_7 T1_7 T2_7 T3_7 T4_7 OUT VDD VDDA VSS slice
xs8 P4_8 P1_8 P2_8 P3_8 T4_8 T1_8 T2_8 T3_8 OUT VDD VDDA VSS slice
xs9 P3_9 P4_9 P1_9 P2_9 T3_9 T4_9 T1_9 T2_9 OUT VDD VDDA VSS slice
xs10 P2_10 P3_10 P4_10 P1_10 T2_10 T3_10 T4_10 T1_10 OUT VDD VDDA VSS slice
xs11 P1_11 P2_11 P3_11 P4_11 T1_11 T2_11 T3_11 T4_11 OUT VDD VDDA VSS slice
xs12 P4_12 P1_12 P2_12 P3_12 T4_12 T1_12 T2_12 T3_12 OUT VDD VDDA VSS slice
xs13 P3_13 P4_13 P1_13 P2_13 T3_13 T4_13 T1_13 T2_13 OUT VDD VDDA VSS slice
xs14 P2_14 P3_14 P4_14 P1_14 T2_14 T3_14 T4_14 T1_14 OUT VDD VDDA VSS slice
xs15 P1_15 P2_15 P3_15 P4_15 T1_15 T2_15 T3_15 T4_15 OUT VDD VDDA VSS slice
xs16 P4_16 P1_16 P2_16 P3_16 T4_16 T1_16 T2_16 T3_16 OUT VDD VDDA VSS slice
xs17 P3_17 P4_17 P1_17 P2_17 T3_17 T4_17 T1_17 T2_17 OUT VDD VDDA VSS slice
xs18 P2_18 P3_18 P4_18 P1_18 T2_18 T3_18 T4_18 T1_18 OUT VDD VDDA VSS slice
xs19 P1_19 P2_19 P3_19 P4_19 T1_19 T2_19 T3_19 T4_19 OUT VDD VDDA VSS slice
xs20 P4_20 P1_20 P2_20 P3_20 T4_20 T1_20 T2_20 T3_20 OUT VDD VDDA VSS slice
xs21 P3_21 P4_21 P1_21 P2_21 T3_21 T4_21 T1_21 T2_21 OUT VDD VDDA VSS slice
xs22 P2_22 P3_22 P4_22 P1_22 T2_22 T3_22 T4_22 T1_22 OUT VDD VDDA VSS slice
xs23 P1_23 P2_23 P3_23 P4_23 T1_23 T2_23 T3_23 T4_23 OUT VDD VDDA VSS slice
xs24 P4_24 P1_24 P2_24 P3_24 T4_24 T1_24 T2_24 T3_24 OUT VDD VDDA VSS slice
xs25 P3_25 P4_25 P1_25 P2_25 T3_25 T4_25 T1_25 T2_25 OUT VDD VDDA VSS slice
xs26 P2_26 P3_26 P4_26 P1_26 T2_26 T3_26 T4_26 T1_26 OUT VDD VDDA VSS slice
xs27 P1_27 P2_27 P3_27 P4_27 T1_27 T2_27 T3_27 T4_27 OUT VDD VDDA VSS slice
xs28 P4_28 P1_28 P2_28 P3_28 T4_28 T1_28 T2_28 T3_28 OUT VDD VDDA VSS slice
xs29 P3_29 P4_29 P1_29 P2_29 T3_29 T4_29 T1_29 T2_29 OUT VDD VDDA VSS slice
xs30 P2_30 P3_30 P4_30 P1_30 T2_30 T3_30 T4_30 T1_30 OUT VDD VDDA VSS slice
xs31 P1_31 P2_31 P3_31 P4_31 T1_31 T2_31 T3_31 T4_31 OUT VDD VDDA VSS slice

* Top-plate routing
xwout OUT VSS cparasitic c=20f  $ top plate strap over 32 slices, 100 um

* Code lines
xwt1_0 T1_0 VSS cparasitic c=2f  $ 10 um code stub
xwt1_1 T1_1 VSS cparasitic c=2f  $ 10 um code stub
xwt1_2 T1_2 VSS cparasitic c=2f  $ 10 um code stub
xwt1_3 T1_3 VSS cparasitic c=2f  $ 10 um code stub
xwt1_4 T1_4 VSS cparasitic c=2f  $ 10 um code stub
xwt1_5 T1_5 VSS cparasitic c=2f  $ 10 um code stub
xwt1_6 T1_6 VSS cparasitic c=2f  $ 10 um code stub
xwt1_7 T1_7 VSS cparasitic c=2f  $ 10 um code stub
xwt1_8 T1_8 VSS cparasitic c=2f  $ 10 um code stub
xwt1_9 T1_9 VSS cparasitic c=2f  $ 10 um code stub
xwt1_10 T1_10 VSS cparasitic c=2f  $ 10 um code stub
xwt1_11 T1_11 VSS cparasitic c=2f  $ 10 um code stub
xwt1_12 T1_12 VSS cparasitic c=2f  $ 10 um code stub
xwt1_13 T1_13 VSS cparasitic c=2f  $ 10 um code stub
xwt1_14 T1_14 VSS cparasitic c=2f  $ 10 um code stub
xwt1_15 T1_15 VSS cparasitic c=2f  $ 10 um code stub
xwt1_16 T1_16 VSS cparasitic c=2f  $ 10 um code stub
xwt1_17 T1_17 VSS cparasitic c=2f  $ 10 um code stub
xwt1_18 T1_18 VSS cparasitic c=2f  $ 10 um code stub
xwt1_19 T1_19 VSS cparasitic c=2f  $ 10 um code stub
xwt1_20 T1_20 VSS cparasitic c=2f  $ 10 um code stub
xwt1_21 T1_21 VSS cparasitic c=2f  $ 10 um code stub
xwt1_22 T1_22 VSS cparasitic c=2f  $ 10 um code stub
xwt1_23 T1_23 VSS cparasitic c=2f  $ 10 um code stub
xwt1_24 T1_24 VSS cparasitic c=2f  $ 10 um code stub
xwt1_25 T1_25 VSS cparasitic c=2f  $ 10 um code stub
xwt1_26 T1_26 VSS cparasitic c=2f  $ 10 um code stub
xwt1_27 T1_27 VSS cparasitic c=2f  $ 10 um code stub
xwt1_28 T1_28 VSS cparasitic c=2f  $ 10 um code stub
xwt1_29 T1_29 VSS cparasitic c=2f  $ 10 um code stub
xwt1_30 T1_30 VSS cparasitic c=2f  $ 10 um code stub
xwt1_31 T1_31 VSS cparasitic c=2f  $ 10 um code stub
xwt2_0 T2_0 VSS cparasitic c=2f  $ 10 um code stub
xwt2_1 T2_1 VSS cparasitic c=2f  $ 10 um code stub
xwt2_2 T2_2 VSS cparasitic c=2f  $ 10 um code stub
xwt2_3 T2_3 VSS cparasitic c=2f  $ 10 um code stub
xwt2_4 T2_4 VSS cparasitic c=2f  $ 10 um code stub
xwt2_5 T2_5 VSS cparasitic c=2f  $ 10 um code stub
xwt2_6 T2_6 VSS cparasitic c=2f  $ 10 um code stub
xwt2_7 T2_7 VSS cparasitic c=2f  $ 10 um code stub
xwt2_8 T2_8 VSS cparasitic c=2f  $ 10 um code stub
xwt2_9 T2_9 VSS cparasitic c=2f  $ 10 um code stub
xwt2_10 T2_10 VSS cparasitic c=2f  $ 10 um code stub
xwt2_11 T2_11 VSS cparasitic c=2f  $ 10 um code stub
xwt2_12 T2_12 VSS cparasitic c=2f  $ 10 um code stub
xwt2_13 T2_13 VSS cparasitic c=2f  $ 10 um code stub
xwt2_14 T2_14 VSS cparasitic c=2f  $ 10 um code stub
xwt2_15 T2_15 VSS cparasitic c=2f  $ 10 um code stub
xwt2_16 T2_16 VSS cparasitic c=2f  $ 10 um code stub
xwt2_17 T2_17 VSS cparasitic c=2f  $ 10 um code stub
xwt2_18 T2_18 VSS cparasitic c=2f  $ 10 um code stub
xwt2_19 T2_19 VSS cparasitic c=2f  $ 10 um code stub
xwt2_20 T2_20 VSS cparasitic c=2f  $ 10 um code stub
xwt2_21 T2_21 VSS cparasitic c=2f  $ 10 um code stub
xwt2_22 T2_22 VSS cparasitic c=2f  $ 10 um code stub
xwt2_23 T2_23 VSS cparasitic c=2f  $ 10 um code stub
xwt2_24 T2_24 VSS cparasitic c=2f  $ 10 um code stub
xwt2_25 T2_25 VSS cparasitic c=2f  $ 10 um code stub
xwt2_26 T2_26 VSS cparasitic c=2f  $ 10 um code stub
xwt2_27 T2_27 VSS cparasitic c=2f  $ 10 um code stub
xwt2_28 T2_28 VSS cparasitic c=2f  $ 10 um code stub
xwt2_29 T2_29 VSS cparasitic c=2f  $ 10 um code stub
xwt2_30 T2_30 VSS cparasitic c=2f  $ 10 um code stub
xwt2_31 T2_31 VSS cparasitic c=2f  $ 10 um code stub
xwt3_0 T3_0 VSS cparasitic c=2f  $ 10 um code stub
xwt3_1 T3_1 VSS cparasitic c=2f  $ 10 um code stub
xwt3_2 T3_2 VSS cparasitic c=2f  $ 10 um code stub
xwt3_3 T3_3 VSS cparasitic c=2f  $ 10 um code stub
xwt3_4 T3_4 VSS cparasitic c=2f  $ 10 um code stub
xwt3_5 T3_5 VSS cparasitic c=2f  $ 10 um code stub
xwt3_6 T3_6 VSS cparasitic c=2f  $ 10 um code stub
xwt3_7 T3_7 VSS cparasitic c=2f  $ 10 um code stub
xwt3_8 T3_8 VSS cparasitic c=2f  $ 10 um code stub
xwt3_9 T3_9 VSS cparasitic c=2f  $ 10 um code stub
xwt3_10 T3_10 VSS cparasitic c=2f  $ 10 um code stub
xwt3_11 T3_11 VSS cparasitic c=2f  $ 10 um code stub
xwt3_12 T3_12 VSS cparasitic c=2f  $ 10 um code stub
xwt3_13 T3_13 VSS cparasitic c=2f  $ 10 um code stub
xwt3_14 T3_14 VSS cparasitic c=2f  $ 10 um code stub
xwt3_15 T3_15 VSS cparasitic c=2f  $ 10 um code stub
xwt3_16 T3_16 VSS cparasitic c=2f  $ 10 um code stub
xwt3_17 T3_17 VSS cparasitic c=2f  $ 10 um code stub
xwt3_18 T3_18 VSS cparasitic c=2f  $ 10 um code stub
xwt3_19 T3_19 VSS cparasitic c=2f  $ 10 um code stub
xwt3_20 T3_20 VSS cparasitic c=2f  $ 10 um code stub
xwt3_21 T3_21 VSS cparasitic c=2f  $ 10 um code stub
xwt3_22 T3_22 VSS cparasitic c=2f  $ 10 um code stub
xwt3_23 T3_23 VSS cparasitic c=2f  $ 10 um code stub
xwt3_24 T3_24 VSS cparasitic c=2f  $ 10 um code stub
xwt3_25 T3_25 VSS cparasitic c=2f  $ 10 um code stub
xwt3_26 T3_26 VSS cparasitic c=2f  $ 10 um code stub
xwt3_27 T3_27 VSS cparasitic c=2f  $ 10 um code stub
xwt3_28 T3_28 VSS cparasitic c=2f  $ 10 um code stub
xwt3_29 T3_29 VSS cparasitic c=2f  $ 10 um code stub
xwt3_30 T3_30 VSS cparasitic c=2f  $ 10 um code stub
xwt3_31 T3_31 VSS cparasitic c=2f  $ 10 um code stub
xwt4_0 T4_0 VSS cparasitic c=2f  $ 10 um code stub
xwt4_1 T4_1 VSS cparasitic c=2f  $ 10 um code stub
xwt4_2 T4_2 VSS cparasitic c=2f  $ 10 um code stub
xwt4_3 T4_3 VSS cparasitic c=2f  $ 10 um code stub
xwt4_4 T4_4 VSS cparasitic c=2f  $ 10 um code stub
xwt4_5 T4_5 VSS cparasitic c=2f  $ 10 um code stub
xwt4_6 T4_6 VSS cparasitic c=2f  $ 10 um code stub
xwt4_7 T4_7 VSS cparasitic c=2f  $ 10 um code stub
xwt4_8 T4_8 VSS cparasitic c=2f  $ 10 um code stub
xwt4_9 T4_9 VSS cparasitic c=2f  $ 10 um code stub
xwt4_10 T4_10 VSS cparasitic c=2f  $ 10 um code stub
xwt4_11 T4_11 VSS cparasitic c=2f  $ 10 um code stub
xwt4_12 T4_12 VSS cparasitic c=2f  $ 10 um code stub
xwt4_13 T4_13 VSS cparasitic c=2f  $ 10 um code stub
xwt4_14 T4_14 VSS cparasitic c=2f  $ 10 um code stub
xwt4_15 T4_15 VSS cparasitic c=2f  $ 10 um code stub
xwt4_16 T4_16 VSS cparasitic c=2f  $ 10 um code stub
xwt4_17 T4_17 VSS cparasitic c=2f  $ 10 um code stub
xwt4_18 T4_18 VSS cparasitic c=2f  $ 10 um code stub
xwt4_19 T4_19 VSS cparasitic c=2f  $ 10 um code stub
xwt4_20 T4_20 VSS cparasitic c=2f  $ 10 um code stub
xwt4_21 T4_21 VSS cparasitic c=2f  $ 10 um code stub
xwt4_22 T4_22 VSS cparasitic c=2f  $ 10 um code stub
xwt4_23 T4_23 VSS cparasitic c=2f  $ 10 um code stub
xwt4_24 T4_24 VSS cparasitic c=2f  $ 10 um code stub
xwt4_25 T4_25 VSS cparasitic c=2f  $ 10 um code stub
xwt4_26 T4_26 VSS cparasitic c=2f  $ 10 um code stub
xwt4_27 T4_27 VSS cparasitic c=2f  $ 10 um code stub
xwt4_28 T4_28 VSS cparasitic c=2f  $ 10 um code stub
xwt4_29 T4_29 VSS cparasitic c=2f  $ 10 um code stub
xwt4_30 T4_30 VSS cparasitic c=2f  $ 10 um code stub
xwt4_31 T4_31 VSS cparasitic c=2f  $ 10 um code stub

.ends slice_array
