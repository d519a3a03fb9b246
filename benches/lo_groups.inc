* Four clock trees, eight pulse gate groups, and each phase line loaded by its four slice mixers
* (code input high) and the estimated array wiring
.include ../cells/slice.spice

xtree_li li li_0 li_1 li_2 li_3 li_4 li_5 li_6 li_7 vdd 0 lo_tree
xtree_lib lib lib_0 lib_1 lib_2 lib_3 lib_4 lib_5 lib_6 lib_7 vdd 0 lo_tree
xtree_lq lq lq_0 lq_1 lq_2 lq_3 lq_4 lq_5 lq_6 lq_7 vdd 0 lo_tree
xtree_lqb lqb lqb_0 lqb_1 lqb_2 lqb_3 lqb_4 lqb_5 lqb_6 lqb_7 vdd 0 lo_tree

xpulse0 li_0 lib_0 lq_0 lqb_0 en p1_0 p2_0 p3_0 p4_0 vdd 0 pulse25
xpulse1 li_1 lib_1 lq_1 lqb_1 en p1_1 p2_1 p3_1 p4_1 vdd 0 pulse25
xpulse2 li_2 lib_2 lq_2 lqb_2 en p1_2 p2_2 p3_2 p4_2 vdd 0 pulse25
xpulse3 li_3 lib_3 lq_3 lqb_3 en p1_3 p2_3 p3_3 p4_3 vdd 0 pulse25
xpulse4 li_4 lib_4 lq_4 lqb_4 en p1_4 p2_4 p3_4 p4_4 vdd 0 pulse25
xpulse5 li_5 lib_5 lq_5 lqb_5 en p1_5 p2_5 p3_5 p4_5 vdd 0 pulse25
xpulse6 li_6 lib_6 lq_6 lqb_6 en p1_6 p2_6 p3_6 p4_6 vdd 0 pulse25
xpulse7 li_7 lib_7 lq_7 lqb_7 en p1_7 p2_7 p3_7 p4_7 vdd 0 pulse25

* Phase lines, 10 fF of drawn wiring each until the array layout exists
xline1_0 p1_0 0 cparasitic c=10f
xline1_1 p1_1 0 cparasitic c=10f
xline1_2 p1_2 0 cparasitic c=10f
xline1_3 p1_3 0 cparasitic c=10f
xline1_4 p1_4 0 cparasitic c=10f
xline1_5 p1_5 0 cparasitic c=10f
xline1_6 p1_6 0 cparasitic c=10f
xline1_7 p1_7 0 cparasitic c=10f
xline2_0 p2_0 0 cparasitic c=10f
xline2_1 p2_1 0 cparasitic c=10f
xline2_2 p2_2 0 cparasitic c=10f
xline2_3 p2_3 0 cparasitic c=10f
xline2_4 p2_4 0 cparasitic c=10f
xline2_5 p2_5 0 cparasitic c=10f
xline2_6 p2_6 0 cparasitic c=10f
xline2_7 p2_7 0 cparasitic c=10f
xline3_0 p3_0 0 cparasitic c=10f
xline3_1 p3_1 0 cparasitic c=10f
xline3_2 p3_2 0 cparasitic c=10f
xline3_3 p3_3 0 cparasitic c=10f
xline3_4 p3_4 0 cparasitic c=10f
xline3_5 p3_5 0 cparasitic c=10f
xline3_6 p3_6 0 cparasitic c=10f
xline3_7 p3_7 0 cparasitic c=10f
xline4_0 p4_0 0 cparasitic c=10f
xline4_1 p4_1 0 cparasitic c=10f
xline4_2 p4_2 0 cparasitic c=10f
xline4_3 p4_3 0 cparasitic c=10f
xline4_4 p4_4 0 cparasitic c=10f
xline4_5 p4_5 0 cparasitic c=10f
xline4_6 p4_6 0 cparasitic c=10f
xline4_7 p4_7 0 cparasitic c=10f

* Four mixers a line as one instance of m=4, which loads the line exactly as four do. Their own
* mismatch does not reach the line, and each output carries its combiner input.
xmix1_0 p1_0 vdd mix1_0 vdd 0 slice_nand2 m=4
xmix1_1 p1_1 vdd mix1_1 vdd 0 slice_nand2 m=4
xmix1_2 p1_2 vdd mix1_2 vdd 0 slice_nand2 m=4
xmix1_3 p1_3 vdd mix1_3 vdd 0 slice_nand2 m=4
xmix1_4 p1_4 vdd mix1_4 vdd 0 slice_nand2 m=4
xmix1_5 p1_5 vdd mix1_5 vdd 0 slice_nand2 m=4
xmix1_6 p1_6 vdd mix1_6 vdd 0 slice_nand2 m=4
xmix1_7 p1_7 vdd mix1_7 vdd 0 slice_nand2 m=4
xmix2_0 p2_0 vdd mix2_0 vdd 0 slice_nand2 m=4
xmix2_1 p2_1 vdd mix2_1 vdd 0 slice_nand2 m=4
xmix2_2 p2_2 vdd mix2_2 vdd 0 slice_nand2 m=4
xmix2_3 p2_3 vdd mix2_3 vdd 0 slice_nand2 m=4
xmix2_4 p2_4 vdd mix2_4 vdd 0 slice_nand2 m=4
xmix2_5 p2_5 vdd mix2_5 vdd 0 slice_nand2 m=4
xmix2_6 p2_6 vdd mix2_6 vdd 0 slice_nand2 m=4
xmix2_7 p2_7 vdd mix2_7 vdd 0 slice_nand2 m=4
xmix3_0 p3_0 vdd mix3_0 vdd 0 slice_nand2 m=4
xmix3_1 p3_1 vdd mix3_1 vdd 0 slice_nand2 m=4
xmix3_2 p3_2 vdd mix3_2 vdd 0 slice_nand2 m=4
xmix3_3 p3_3 vdd mix3_3 vdd 0 slice_nand2 m=4
xmix3_4 p3_4 vdd mix3_4 vdd 0 slice_nand2 m=4
xmix3_5 p3_5 vdd mix3_5 vdd 0 slice_nand2 m=4
xmix3_6 p3_6 vdd mix3_6 vdd 0 slice_nand2 m=4
xmix3_7 p3_7 vdd mix3_7 vdd 0 slice_nand2 m=4
xmix4_0 p4_0 vdd mix4_0 vdd 0 slice_nand2 m=4
xmix4_1 p4_1 vdd mix4_1 vdd 0 slice_nand2 m=4
xmix4_2 p4_2 vdd mix4_2 vdd 0 slice_nand2 m=4
xmix4_3 p4_3 vdd mix4_3 vdd 0 slice_nand2 m=4
xmix4_4 p4_4 vdd mix4_4 vdd 0 slice_nand2 m=4
xmix4_5 p4_5 vdd mix4_5 vdd 0 slice_nand2 m=4
xmix4_6 p4_6 vdd mix4_6 vdd 0 slice_nand2 m=4
xmix4_7 p4_7 vdd mix4_7 vdd 0 slice_nand2 m=4
xcomb1_0 mix1_0 0 cparasitic c=20f
xcomb1_1 mix1_1 0 cparasitic c=20f
xcomb1_2 mix1_2 0 cparasitic c=20f
xcomb1_3 mix1_3 0 cparasitic c=20f
xcomb1_4 mix1_4 0 cparasitic c=20f
xcomb1_5 mix1_5 0 cparasitic c=20f
xcomb1_6 mix1_6 0 cparasitic c=20f
xcomb1_7 mix1_7 0 cparasitic c=20f
xcomb2_0 mix2_0 0 cparasitic c=20f
xcomb2_1 mix2_1 0 cparasitic c=20f
xcomb2_2 mix2_2 0 cparasitic c=20f
xcomb2_3 mix2_3 0 cparasitic c=20f
xcomb2_4 mix2_4 0 cparasitic c=20f
xcomb2_5 mix2_5 0 cparasitic c=20f
xcomb2_6 mix2_6 0 cparasitic c=20f
xcomb2_7 mix2_7 0 cparasitic c=20f
xcomb3_0 mix3_0 0 cparasitic c=20f
xcomb3_1 mix3_1 0 cparasitic c=20f
xcomb3_2 mix3_2 0 cparasitic c=20f
xcomb3_3 mix3_3 0 cparasitic c=20f
xcomb3_4 mix3_4 0 cparasitic c=20f
xcomb3_5 mix3_5 0 cparasitic c=20f
xcomb3_6 mix3_6 0 cparasitic c=20f
xcomb3_7 mix3_7 0 cparasitic c=20f
xcomb4_0 mix4_0 0 cparasitic c=20f
xcomb4_1 mix4_1 0 cparasitic c=20f
xcomb4_2 mix4_2 0 cparasitic c=20f
xcomb4_3 mix4_3 0 cparasitic c=20f
xcomb4_4 mix4_4 0 cparasitic c=20f
xcomb4_5 mix4_5 0 cparasitic c=20f
xcomb4_6 mix4_6 0 cparasitic c=20f
xcomb4_7 mix4_7 0 cparasitic c=20f
