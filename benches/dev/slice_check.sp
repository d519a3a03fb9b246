slice check: quarter-gate arcs of four code classes on one group
.param period=409.836p edge=30p duty=0.5
.include corner.inc
.include $ROOT/cells/lo_tree.spice
.include $ROOT/cells/slice.spice
.param cu={cap_carea*4.4*4.4 + 40e-18*4*4.4}
.param lser=4.6n rser={2*3.14159265*2.44e9*lser/15}
.csparam vdd={vdd} vdda={vdda}

* Output network with the other 31 units held at ground
.subckt check_load OUT
crest OUT 0 {31*cu}
cpad OUT 0 50f
lser OUT mid {lser}
rser mid load {rser}
rload load 0 50
.ends check_load

* Estimated wiring inside one slice, not part of the slice netlist
.subckt slice_wires MA1 MA3 MB4 MB2 A B DRIVE BOTTOM
cma1 MA1 0 2f
cma3 MA3 0 2f
cmb4 MB4 0 2f
cmb2 MB2 0 2f
ca A 0 4f
cb B 0 4f
cdrive DRIVE 0 5f
cbottom BOTTOM 0 6f
.ends slice_wires

* Load of one group line in the other groups: four mixer clock inputs and the line
.subckt line_load CK VDD
xmn y CK 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=4
xmp y CK VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4
cy y 0 8f
cline CK 0 15f
.ends line_load

* 50% clocks at the tree roots behind 50 ohm, rising at -45, 45, 135 and 225 deg
vtree vtree 0 {vdd}
vload vload 0 {vdd}
vli li_s 0 pulse(0 {vdd} {0.875*period - edge/2} {edge} {edge} {duty*period - edge} {period})
vlq lq_s 0 pulse(0 {vdd} {0.125*period - edge/2} {edge} {edge} {duty*period - edge} {period})
vlib lib_s 0 pulse(0 {vdd} {0.375*period - edge/2} {edge} {edge} {duty*period - edge} {period})
vlqb lqb_s 0 pulse(0 {vdd} {0.625*period - edge/2} {edge} {edge} {duty*period - edge} {period})
rli li_s li 50
rlq lq_s lq 50
rlib lib_s lib 50
rlqb lqb_s lqb 50
xtli li trunk_lib trunk_li li_0 li_r li_r li_r li_r li_r li_r li_r vtree 0 lo_tree
xtlib lib trunk_li trunk_lib lib_0 lib_r lib_r lib_r lib_r lib_r lib_r lib_r vtree 0 lo_tree
xtlq lq trunk_lqb trunk_lq lq_0 lq_r lq_r lq_r lq_r lq_r lq_r lq_r vtree 0 lo_tree
xtlqb lqb trunk_lq trunk_lqb lqb_0 lqb_r lqb_r lqb_r lqb_r lqb_r lqb_r lqb_r vtree 0 lo_tree
xlli li_r vload line_load m=7
xllib lib_r vload line_load m=7
xllq lq_r vload line_load m=7
xllqb lqb_r vload line_load m=7
cli_0 li_0 0 15f
clib_0 lib_0 0 15f
clq_0 lq_0 0 15f
clqb_0 lqb_0 0 15f
ven en 0 {vdd}
vhi hi 0 {vdd}

* Slice 0 in quarter 1, slice 1 in quarters 4 and 1, slice 2 in quarters 1 and 2, slice 3 in quarter 2
vdd0 vdd0 0 {vdd}
vdda0 vdda0 0 {vdda}
xs0 li_0 lib_0 lq_0 lqb_0 hi 0 0 0 en out0 vdd0 vdda0 0 slice
xl0 out0 check_load
xw0 xs0.ma1 xs0.ma3 xs0.mb4 xs0.mb2 xs0.a xs0.b xs0.drive xs0.bottom slice_wires
vdd1 vdd1 0 {vdd}
vdda1 vdda1 0 {vdda}
xs1 li_0 lib_0 lq_0 lqb_0 hi 0 0 hi en out1 vdd1 vdda1 0 slice
xl1 out1 check_load
xw1 xs1.ma1 xs1.ma3 xs1.mb4 xs1.mb2 xs1.a xs1.b xs1.drive xs1.bottom slice_wires
vdd2 vdd2 0 {vdd}
vdda2 vdda2 0 {vdda}
xs2 li_0 lib_0 lq_0 lqb_0 hi hi 0 0 en out2 vdd2 vdda2 0 slice
xl2 out2 check_load
xw2 xs2.ma1 xs2.ma3 xs2.mb4 xs2.mb2 xs2.a xs2.b xs2.drive xs2.bottom slice_wires
vdd3 vdd3 0 {vdd}
vdda3 vdda3 0 {vdda}
xs3 li_0 lib_0 lq_0 lqb_0 0 hi 0 0 en out3 vdd3 vdda3 0 slice
xl3 out3 check_load
xw3 xs3.ma1 xs3.ma3 xs3.mb4 xs3.mb2 xs3.a xs3.b xs3.drive xs3.bottom slice_wires

.options method=gear reltol=1e-4
.tran 1p {10*period} 0 2p
.save v(li_0) v(lib_0) v(lq_0) v(lqb_0) v(xs0.a) v(xs0.b) v(xs0.drive) v(xs1.drive)
+ v(xs0.bottom) v(xs1.bottom) v(xs2.bottom) v(xs3.bottom) i(vdd0) i(vdd1) i(vdda0)
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata slice_check.dat v(li_0) v(lib_0) v(lq_0) v(lqb_0) v(xs0.a) v(xs0.b) v(xs0.drive) v(xs1.drive) v(xs0.bottom) v(xs1.bottom) v(xs2.bottom) v(xs3.bottom) i(vdd0) i(vdd1) i(vdda0)
.endc
.end
