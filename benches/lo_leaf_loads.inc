* Trees with group 0 in place and every other leaf under an equal load

* Clock inputs of the four slice mixers on a group line, as one inverter of the same devices. It holds MOS
* directly, because ngspice fails on m for a subcircuit whose subcircuits hold subcircuits.
.subckt lo_line_load A VDD VSS
xmn y A VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=4
xmp y A VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4
.ends lo_line_load

* Leaves 1 to 7 of a tree are identical in a run without mismatch, so they share one node and one load of m=7.
* Their wire load of 13 fF a line, the extracted figure of the drawn array's line, stands outside it, because m
* does not reach the capacitor inside cparasitic.
xtree_li li trunk_lib trunk_li li_0 li_rest li_rest li_rest li_rest li_rest li_rest li_rest vdd 0 lo_tree
xtree_lib lib trunk_li trunk_lib lib_0 lib_rest lib_rest lib_rest lib_rest lib_rest lib_rest lib_rest vdd 0 lo_tree
xtree_lq lq trunk_lqb trunk_lq lq_0 lq_rest lq_rest lq_rest lq_rest lq_rest lq_rest lq_rest vdd 0 lo_tree
xtree_lqb lqb trunk_lq trunk_lqb lqb_0 lqb_rest lqb_rest lqb_rest lqb_rest lqb_rest lqb_rest lqb_rest vdd 0 lo_tree
xload_li li_rest vdd 0 lo_line_load m=7
xload_lib lib_rest vdd 0 lo_line_load m=7
xload_lq lq_rest vdd 0 lo_line_load m=7
xload_lqb lqb_rest vdd 0 lo_line_load m=7
xwli_rest li_rest 0 cparasitic c=91f
xwlib_rest lib_rest 0 cparasitic c=91f
xwlq_rest lq_rest 0 cparasitic c=91f
xwlqb_rest lqb_rest 0 cparasitic c=91f

* Group 0 lines, with the extracted wire load of the drawn array's line
xwli_0 li_0 0 cparasitic c=13f
xwlib_0 lib_0 0 cparasitic c=13f
xwlq_0 lq_0 0 cparasitic c=13f
xwlqb_0 lqb_0 0 cparasitic c=13f

* Slice 0 on in quarter 1 and slices 1 to 3 off, whole, with OUT grounded and VDDA on VDD
rt1_0 vdd t1_0 1k
xs0 li_0 lib_0 lq_0 lqb_0 t1_0 0 0 0 en 0 vdd vdd 0 slice
xs1 li_0 lib_0 lq_0 lqb_0 0 0 0 0 en 0 vdd vdd 0 slice
xs2 li_0 lib_0 lq_0 lqb_0 0 0 0 0 en 0 vdd vdd 0 slice
xs3 li_0 lib_0 lq_0 lqb_0 0 0 0 0 en 0 vdd vdd 0 slice
