power split
* Full code on the I axis by default; n1=22 n4=22 gives the 45 deg code
.param n1=32 n2=0 n3=0 n4=0
.include corner.inc
.include $ROOT/cells/ck_input.spice
.include $ROOT/cells/lo_bias.spice
.include $ROOT/cells/cml_div2.spice
.include $ROOT/cells/cml2cmos.spice
.include $ROOT/cells/lo_tree.spice
.include $ROOT/cells/slice.spice
.include $ROOT/cells/slice_array.spice
.include $ROOT/benches/dev/gayal_quad_split.inc
.param fc=2.44g lser=4.6n
.csparam vdd={vdd} vdda={vdda}
.options method=gear reltol=1e-3 klu

* one source a block group
vfront vdd_front 0 {vdd}
vconverter vdd_converter 0 {vdd}
vtree vdd_tree 0 {vdd}
vslice vdd_slice 0 {vdd}
vvdda vdda 0 {vdda}

* clock ramped over 1 ns, 0.3 V peak a side behind 50 ohm
bckp ckp_s 0 v = 0.3 * min(time / 1e-9, 1) * sin(6.283185307 * {2*fc} * time)
bckn ckn_s 0 v = -0.3 * min(time / 1e-9, 1) * sin(6.283185307 * {2*fc} * time)
rckp ckp_s ckp 50
rckn ckn_s ckn 50
ven en_s 0 {vdd}
ren en_s en 1k

.include $ROOT/benches/dev/gayal_quad_split_dut.inc

* pad, series inductor with the loss of Q 15, load
cpad out 0 50f
lser out lx {lser}
rser lx load {2*3.14159265*fc*lser/15}
rload load 0 50

.ic v(xdut.ip)=0.95 v(xdut.in)=0.93 v(xdut.qp)=0.95 v(xdut.qn)=0.93

.control
save i(vfront) i(vconverter) i(vtree) i(vslice) i(vvdda) v(load)
tran 1p 7.4n 0 4p
let t = 1/2.44e9
let t0 = 15*t
let t1 = 18*t
meas tran ifront avg i(vfront) from=$&t0 to=$&t1
meas tran iconverter avg i(vconverter) from=$&t0 to=$&t1
meas tran itree avg i(vtree) from=$&t0 to=$&t1
meas tran islice avg i(vslice) from=$&t0 to=$&t1
meas tran ivdda avg i(vvdda) from=$&t0 to=$&t1
meas tran vrms rms v(load) from=$&t0 to=$&t1
let p_front_mw = -ifront*vdd*1e3
let p_converter_mw = -iconverter*vdd*1e3
let p_tree_mw = -itree*vdd*1e3
let p_slice_mw = -islice*vdd*1e3
let p_vdda_mw = -ivdda*vdda*1e3
let p_total_mw = p_front_mw + p_converter_mw + p_tree_mw + p_slice_mw + p_vdda_mw
let p_load_mw = vrms*vrms/50*1e3
print p_front_mw p_converter_mw p_tree_mw p_slice_mw p_vdda_mw p_total_mw p_load_mw
.endc
.end
