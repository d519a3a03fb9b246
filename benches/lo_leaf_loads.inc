* Trees with group 0 in place and every other leaf under an equal load
.include ../cells/slice.spice

* Load of one leaf: the start input of one pulse gate and the stop input of another, as one inverter
* of the same input devices
.subckt lo_leaf_load A VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=5.8u l=0.13u ng=4
xmp Y A VDD VDD sg13_lv_pmos w=6.3u l=0.13u ng=3
.ends lo_leaf_load

* Leaves 1 to 7 of a tree are identical in a run without mismatch, so they share one node and one
* load of m=7
xtree_li li li_0 li_rest li_rest li_rest li_rest li_rest li_rest li_rest vdd 0 lo_tree
xtree_lib lib lib_0 lib_rest lib_rest lib_rest lib_rest lib_rest lib_rest lib_rest vdd 0 lo_tree
xtree_lq lq lq_0 lq_rest lq_rest lq_rest lq_rest lq_rest lq_rest lq_rest vdd 0 lo_tree
xtree_lqb lqb lqb_0 lqb_rest lqb_rest lqb_rest lqb_rest lqb_rest lqb_rest lqb_rest vdd 0 lo_tree
xload_li li_rest vdd 0 lo_leaf_load m=7
xload_lib lib_rest vdd 0 lo_leaf_load m=7
xload_lq lq_rest vdd 0 lo_leaf_load m=7
xload_lqb lqb_rest vdd 0 lo_leaf_load m=7

* group 0, each line loaded by its four mixers and the estimated array wiring
xpulse0 li_0 lib_0 lq_0 lqb_0 en p1_0 p2_0 p3_0 p4_0 vdd 0 pulse25
xline1 p1_0 0 cparasitic c=10f
xline2 p2_0 0 cparasitic c=10f
xline3 p3_0 0 cparasitic c=10f
xline4 p4_0 0 cparasitic c=10f
xmix1 p1_0 vdd mix1 vdd 0 slice_nand2 m=4
xmix2 p2_0 vdd mix2 vdd 0 slice_nand2 m=4
xmix3 p3_0 vdd mix3 vdd 0 slice_nand2 m=4
xmix4 p4_0 vdd mix4 vdd 0 slice_nand2 m=4
xcomb1 mix1 0 cparasitic c=20f
xcomb2 mix2 0 cparasitic c=20f
xcomb3 mix3 0 cparasitic c=20f
xcomb4 mix4 0 cparasitic c=20f
