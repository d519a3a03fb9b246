* Leaf loads: one slice phase-select NAND2 a leaf, its code input high
.include ../cells/slice.spice
xload1_0 p1_0 vdd mix1_0 vdd 0 slice_nand2
xload1_1 p1_1 vdd mix1_1 vdd 0 slice_nand2
xload1_2 p1_2 vdd mix1_2 vdd 0 slice_nand2
xload1_3 p1_3 vdd mix1_3 vdd 0 slice_nand2
xload1_4 p1_4 vdd mix1_4 vdd 0 slice_nand2
xload1_5 p1_5 vdd mix1_5 vdd 0 slice_nand2
xload1_6 p1_6 vdd mix1_6 vdd 0 slice_nand2
xload1_7 p1_7 vdd mix1_7 vdd 0 slice_nand2
xload1_8 p1_8 vdd mix1_8 vdd 0 slice_nand2
xload1_9 p1_9 vdd mix1_9 vdd 0 slice_nand2
xload1_10 p1_10 vdd mix1_10 vdd 0 slice_nand2
xload1_11 p1_11 vdd mix1_11 vdd 0 slice_nand2
xload1_12 p1_12 vdd mix1_12 vdd 0 slice_nand2
xload1_13 p1_13 vdd mix1_13 vdd 0 slice_nand2
xload1_14 p1_14 vdd mix1_14 vdd 0 slice_nand2
xload1_15 p1_15 vdd mix1_15 vdd 0 slice_nand2
xload1_16 p1_16 vdd mix1_16 vdd 0 slice_nand2
xload1_17 p1_17 vdd mix1_17 vdd 0 slice_nand2
xload1_18 p1_18 vdd mix1_18 vdd 0 slice_nand2
xload1_19 p1_19 vdd mix1_19 vdd 0 slice_nand2
xload1_20 p1_20 vdd mix1_20 vdd 0 slice_nand2
xload1_21 p1_21 vdd mix1_21 vdd 0 slice_nand2
xload1_22 p1_22 vdd mix1_22 vdd 0 slice_nand2
xload1_23 p1_23 vdd mix1_23 vdd 0 slice_nand2
xload1_24 p1_24 vdd mix1_24 vdd 0 slice_nand2
xload1_25 p1_25 vdd mix1_25 vdd 0 slice_nand2
xload1_26 p1_26 vdd mix1_26 vdd 0 slice_nand2
xload1_27 p1_27 vdd mix1_27 vdd 0 slice_nand2
xload1_28 p1_28 vdd mix1_28 vdd 0 slice_nand2
xload1_29 p1_29 vdd mix1_29 vdd 0 slice_nand2
xload1_30 p1_30 vdd mix1_30 vdd 0 slice_nand2
xload1_31 p1_31 vdd mix1_31 vdd 0 slice_nand2
xload2_0 p2_0 vdd mix2_0 vdd 0 slice_nand2
xload2_1 p2_1 vdd mix2_1 vdd 0 slice_nand2
xload2_2 p2_2 vdd mix2_2 vdd 0 slice_nand2
xload2_3 p2_3 vdd mix2_3 vdd 0 slice_nand2
xload2_4 p2_4 vdd mix2_4 vdd 0 slice_nand2
xload2_5 p2_5 vdd mix2_5 vdd 0 slice_nand2
xload2_6 p2_6 vdd mix2_6 vdd 0 slice_nand2
xload2_7 p2_7 vdd mix2_7 vdd 0 slice_nand2
xload2_8 p2_8 vdd mix2_8 vdd 0 slice_nand2
xload2_9 p2_9 vdd mix2_9 vdd 0 slice_nand2
xload2_10 p2_10 vdd mix2_10 vdd 0 slice_nand2
xload2_11 p2_11 vdd mix2_11 vdd 0 slice_nand2
xload2_12 p2_12 vdd mix2_12 vdd 0 slice_nand2
xload2_13 p2_13 vdd mix2_13 vdd 0 slice_nand2
xload2_14 p2_14 vdd mix2_14 vdd 0 slice_nand2
xload2_15 p2_15 vdd mix2_15 vdd 0 slice_nand2
xload2_16 p2_16 vdd mix2_16 vdd 0 slice_nand2
xload2_17 p2_17 vdd mix2_17 vdd 0 slice_nand2
xload2_18 p2_18 vdd mix2_18 vdd 0 slice_nand2
xload2_19 p2_19 vdd mix2_19 vdd 0 slice_nand2
xload2_20 p2_20 vdd mix2_20 vdd 0 slice_nand2
xload2_21 p2_21 vdd mix2_21 vdd 0 slice_nand2
xload2_22 p2_22 vdd mix2_22 vdd 0 slice_nand2
xload2_23 p2_23 vdd mix2_23 vdd 0 slice_nand2
xload2_24 p2_24 vdd mix2_24 vdd 0 slice_nand2
xload2_25 p2_25 vdd mix2_25 vdd 0 slice_nand2
xload2_26 p2_26 vdd mix2_26 vdd 0 slice_nand2
xload2_27 p2_27 vdd mix2_27 vdd 0 slice_nand2
xload2_28 p2_28 vdd mix2_28 vdd 0 slice_nand2
xload2_29 p2_29 vdd mix2_29 vdd 0 slice_nand2
xload2_30 p2_30 vdd mix2_30 vdd 0 slice_nand2
xload2_31 p2_31 vdd mix2_31 vdd 0 slice_nand2
xload3_0 p3_0 vdd mix3_0 vdd 0 slice_nand2
xload3_1 p3_1 vdd mix3_1 vdd 0 slice_nand2
xload3_2 p3_2 vdd mix3_2 vdd 0 slice_nand2
xload3_3 p3_3 vdd mix3_3 vdd 0 slice_nand2
xload3_4 p3_4 vdd mix3_4 vdd 0 slice_nand2
xload3_5 p3_5 vdd mix3_5 vdd 0 slice_nand2
xload3_6 p3_6 vdd mix3_6 vdd 0 slice_nand2
xload3_7 p3_7 vdd mix3_7 vdd 0 slice_nand2
xload3_8 p3_8 vdd mix3_8 vdd 0 slice_nand2
xload3_9 p3_9 vdd mix3_9 vdd 0 slice_nand2
xload3_10 p3_10 vdd mix3_10 vdd 0 slice_nand2
xload3_11 p3_11 vdd mix3_11 vdd 0 slice_nand2
xload3_12 p3_12 vdd mix3_12 vdd 0 slice_nand2
xload3_13 p3_13 vdd mix3_13 vdd 0 slice_nand2
xload3_14 p3_14 vdd mix3_14 vdd 0 slice_nand2
xload3_15 p3_15 vdd mix3_15 vdd 0 slice_nand2
xload3_16 p3_16 vdd mix3_16 vdd 0 slice_nand2
xload3_17 p3_17 vdd mix3_17 vdd 0 slice_nand2
xload3_18 p3_18 vdd mix3_18 vdd 0 slice_nand2
xload3_19 p3_19 vdd mix3_19 vdd 0 slice_nand2
xload3_20 p3_20 vdd mix3_20 vdd 0 slice_nand2
xload3_21 p3_21 vdd mix3_21 vdd 0 slice_nand2
xload3_22 p3_22 vdd mix3_22 vdd 0 slice_nand2
xload3_23 p3_23 vdd mix3_23 vdd 0 slice_nand2
xload3_24 p3_24 vdd mix3_24 vdd 0 slice_nand2
xload3_25 p3_25 vdd mix3_25 vdd 0 slice_nand2
xload3_26 p3_26 vdd mix3_26 vdd 0 slice_nand2
xload3_27 p3_27 vdd mix3_27 vdd 0 slice_nand2
xload3_28 p3_28 vdd mix3_28 vdd 0 slice_nand2
xload3_29 p3_29 vdd mix3_29 vdd 0 slice_nand2
xload3_30 p3_30 vdd mix3_30 vdd 0 slice_nand2
xload3_31 p3_31 vdd mix3_31 vdd 0 slice_nand2
xload4_0 p4_0 vdd mix4_0 vdd 0 slice_nand2
xload4_1 p4_1 vdd mix4_1 vdd 0 slice_nand2
xload4_2 p4_2 vdd mix4_2 vdd 0 slice_nand2
xload4_3 p4_3 vdd mix4_3 vdd 0 slice_nand2
xload4_4 p4_4 vdd mix4_4 vdd 0 slice_nand2
xload4_5 p4_5 vdd mix4_5 vdd 0 slice_nand2
xload4_6 p4_6 vdd mix4_6 vdd 0 slice_nand2
xload4_7 p4_7 vdd mix4_7 vdd 0 slice_nand2
xload4_8 p4_8 vdd mix4_8 vdd 0 slice_nand2
xload4_9 p4_9 vdd mix4_9 vdd 0 slice_nand2
xload4_10 p4_10 vdd mix4_10 vdd 0 slice_nand2
xload4_11 p4_11 vdd mix4_11 vdd 0 slice_nand2
xload4_12 p4_12 vdd mix4_12 vdd 0 slice_nand2
xload4_13 p4_13 vdd mix4_13 vdd 0 slice_nand2
xload4_14 p4_14 vdd mix4_14 vdd 0 slice_nand2
xload4_15 p4_15 vdd mix4_15 vdd 0 slice_nand2
xload4_16 p4_16 vdd mix4_16 vdd 0 slice_nand2
xload4_17 p4_17 vdd mix4_17 vdd 0 slice_nand2
xload4_18 p4_18 vdd mix4_18 vdd 0 slice_nand2
xload4_19 p4_19 vdd mix4_19 vdd 0 slice_nand2
xload4_20 p4_20 vdd mix4_20 vdd 0 slice_nand2
xload4_21 p4_21 vdd mix4_21 vdd 0 slice_nand2
xload4_22 p4_22 vdd mix4_22 vdd 0 slice_nand2
xload4_23 p4_23 vdd mix4_23 vdd 0 slice_nand2
xload4_24 p4_24 vdd mix4_24 vdd 0 slice_nand2
xload4_25 p4_25 vdd mix4_25 vdd 0 slice_nand2
xload4_26 p4_26 vdd mix4_26 vdd 0 slice_nand2
xload4_27 p4_27 vdd mix4_27 vdd 0 slice_nand2
xload4_28 p4_28 vdd mix4_28 vdd 0 slice_nand2
xload4_29 p4_29 vdd mix4_29 vdd 0 slice_nand2
xload4_30 p4_30 vdd mix4_30 vdd 0 slice_nand2
xload4_31 p4_31 vdd mix4_31 vdd 0 slice_nand2
