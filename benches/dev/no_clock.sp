no clock: EN high with the clock pins idle, full code on the I axis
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

* supplies
vfront vdd_front 0 {vdd}
vconverter vdd_converter 0 {vdd}
vtree vdd_tree 0 {vdd}
vslice vdd_slice 0 {vdd}
vvdda vdda 0 {vdda}

* clock pins held at ground behind 50 ohm, enable high
rckp ckp 0 50
rckn ckn 0 50
ven en_s 0 {vdd}
ren en_s en 1k

.include $ROOT/benches/dev/gayal_quad_split_dut.inc

* pad, series inductor with the loss of Q 15, load
cpad out 0 50f
lser out lx {lser}
rser lx load {2*3.14159265*fc*lser/15}
rload load 0 50

* Start the divider from an unbalanced state so that a free-running loop shows within the run
.ic v(xdut.ip)=0.95 v(xdut.in)=0.93 v(xdut.qp)=0.95 v(xdut.qn)=0.93

.control
save v(load) v(xdut.li) i(vvdda)
tran 1p 12n 0 4p
meas tran rise1 when v(xdut.li)=0.6 rise=10
meas tran rise2 when v(xdut.li)=0.6 rise=20
let lo_mhz = 10 / (rise2 - rise1) / 1e6
meas tran load_rms rms v(load) from=6n to=12n
let pload_dbm = 10 * log10(load_rms * load_rms / 50 / 1e-3)
print lo_mhz pload_dbm
.endc
.end
