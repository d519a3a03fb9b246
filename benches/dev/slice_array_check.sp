slice array check

* Default code, full I. Set before the corner file so its overrides win.
.param n1=32 n2=0 n3=0 n4=0
.include corner.inc
.include $ROOT/cells/slice.spice
.include $ROOT/cells/slice_array.spice

.param period=409.836p width=112p edge=30p
.param lser=4.6n rser={2*3.14159265*2.44e9*lser/15}
.csparam vdd={vdd} vdda={vdda}

* Phase pulses centred on 0, 90, 180 and 270 deg
vp1 p1 0 pulse(0 {vdd} {1*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vp2 p2 0 pulse(0 {vdd} {1.25*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vp3 p3 0 pulse(0 {vdd} {1.5*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vp4 p4 0 pulse(0 {vdd} {1.75*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})

* Thermometer code, slice k on in quarter p when k < np
vt1_0 t1_0 0 {vdd*(0 < n1)}
vt1_1 t1_1 0 {vdd*(1 < n1)}
vt1_2 t1_2 0 {vdd*(2 < n1)}
vt1_3 t1_3 0 {vdd*(3 < n1)}
vt1_4 t1_4 0 {vdd*(4 < n1)}
vt1_5 t1_5 0 {vdd*(5 < n1)}
vt1_6 t1_6 0 {vdd*(6 < n1)}
vt1_7 t1_7 0 {vdd*(7 < n1)}
vt1_8 t1_8 0 {vdd*(8 < n1)}
vt1_9 t1_9 0 {vdd*(9 < n1)}
vt1_10 t1_10 0 {vdd*(10 < n1)}
vt1_11 t1_11 0 {vdd*(11 < n1)}
vt1_12 t1_12 0 {vdd*(12 < n1)}
vt1_13 t1_13 0 {vdd*(13 < n1)}
vt1_14 t1_14 0 {vdd*(14 < n1)}
vt1_15 t1_15 0 {vdd*(15 < n1)}
vt1_16 t1_16 0 {vdd*(16 < n1)}
vt1_17 t1_17 0 {vdd*(17 < n1)}
vt1_18 t1_18 0 {vdd*(18 < n1)}
vt1_19 t1_19 0 {vdd*(19 < n1)}
vt1_20 t1_20 0 {vdd*(20 < n1)}
vt1_21 t1_21 0 {vdd*(21 < n1)}
vt1_22 t1_22 0 {vdd*(22 < n1)}
vt1_23 t1_23 0 {vdd*(23 < n1)}
vt1_24 t1_24 0 {vdd*(24 < n1)}
vt1_25 t1_25 0 {vdd*(25 < n1)}
vt1_26 t1_26 0 {vdd*(26 < n1)}
vt1_27 t1_27 0 {vdd*(27 < n1)}
vt1_28 t1_28 0 {vdd*(28 < n1)}
vt1_29 t1_29 0 {vdd*(29 < n1)}
vt1_30 t1_30 0 {vdd*(30 < n1)}
vt1_31 t1_31 0 {vdd*(31 < n1)}
vt2_0 t2_0 0 {vdd*(0 < n2)}
vt2_1 t2_1 0 {vdd*(1 < n2)}
vt2_2 t2_2 0 {vdd*(2 < n2)}
vt2_3 t2_3 0 {vdd*(3 < n2)}
vt2_4 t2_4 0 {vdd*(4 < n2)}
vt2_5 t2_5 0 {vdd*(5 < n2)}
vt2_6 t2_6 0 {vdd*(6 < n2)}
vt2_7 t2_7 0 {vdd*(7 < n2)}
vt2_8 t2_8 0 {vdd*(8 < n2)}
vt2_9 t2_9 0 {vdd*(9 < n2)}
vt2_10 t2_10 0 {vdd*(10 < n2)}
vt2_11 t2_11 0 {vdd*(11 < n2)}
vt2_12 t2_12 0 {vdd*(12 < n2)}
vt2_13 t2_13 0 {vdd*(13 < n2)}
vt2_14 t2_14 0 {vdd*(14 < n2)}
vt2_15 t2_15 0 {vdd*(15 < n2)}
vt2_16 t2_16 0 {vdd*(16 < n2)}
vt2_17 t2_17 0 {vdd*(17 < n2)}
vt2_18 t2_18 0 {vdd*(18 < n2)}
vt2_19 t2_19 0 {vdd*(19 < n2)}
vt2_20 t2_20 0 {vdd*(20 < n2)}
vt2_21 t2_21 0 {vdd*(21 < n2)}
vt2_22 t2_22 0 {vdd*(22 < n2)}
vt2_23 t2_23 0 {vdd*(23 < n2)}
vt2_24 t2_24 0 {vdd*(24 < n2)}
vt2_25 t2_25 0 {vdd*(25 < n2)}
vt2_26 t2_26 0 {vdd*(26 < n2)}
vt2_27 t2_27 0 {vdd*(27 < n2)}
vt2_28 t2_28 0 {vdd*(28 < n2)}
vt2_29 t2_29 0 {vdd*(29 < n2)}
vt2_30 t2_30 0 {vdd*(30 < n2)}
vt2_31 t2_31 0 {vdd*(31 < n2)}
vt3_0 t3_0 0 {vdd*(0 < n3)}
vt3_1 t3_1 0 {vdd*(1 < n3)}
vt3_2 t3_2 0 {vdd*(2 < n3)}
vt3_3 t3_3 0 {vdd*(3 < n3)}
vt3_4 t3_4 0 {vdd*(4 < n3)}
vt3_5 t3_5 0 {vdd*(5 < n3)}
vt3_6 t3_6 0 {vdd*(6 < n3)}
vt3_7 t3_7 0 {vdd*(7 < n3)}
vt3_8 t3_8 0 {vdd*(8 < n3)}
vt3_9 t3_9 0 {vdd*(9 < n3)}
vt3_10 t3_10 0 {vdd*(10 < n3)}
vt3_11 t3_11 0 {vdd*(11 < n3)}
vt3_12 t3_12 0 {vdd*(12 < n3)}
vt3_13 t3_13 0 {vdd*(13 < n3)}
vt3_14 t3_14 0 {vdd*(14 < n3)}
vt3_15 t3_15 0 {vdd*(15 < n3)}
vt3_16 t3_16 0 {vdd*(16 < n3)}
vt3_17 t3_17 0 {vdd*(17 < n3)}
vt3_18 t3_18 0 {vdd*(18 < n3)}
vt3_19 t3_19 0 {vdd*(19 < n3)}
vt3_20 t3_20 0 {vdd*(20 < n3)}
vt3_21 t3_21 0 {vdd*(21 < n3)}
vt3_22 t3_22 0 {vdd*(22 < n3)}
vt3_23 t3_23 0 {vdd*(23 < n3)}
vt3_24 t3_24 0 {vdd*(24 < n3)}
vt3_25 t3_25 0 {vdd*(25 < n3)}
vt3_26 t3_26 0 {vdd*(26 < n3)}
vt3_27 t3_27 0 {vdd*(27 < n3)}
vt3_28 t3_28 0 {vdd*(28 < n3)}
vt3_29 t3_29 0 {vdd*(29 < n3)}
vt3_30 t3_30 0 {vdd*(30 < n3)}
vt3_31 t3_31 0 {vdd*(31 < n3)}
vt4_0 t4_0 0 {vdd*(0 < n4)}
vt4_1 t4_1 0 {vdd*(1 < n4)}
vt4_2 t4_2 0 {vdd*(2 < n4)}
vt4_3 t4_3 0 {vdd*(3 < n4)}
vt4_4 t4_4 0 {vdd*(4 < n4)}
vt4_5 t4_5 0 {vdd*(5 < n4)}
vt4_6 t4_6 0 {vdd*(6 < n4)}
vt4_7 t4_7 0 {vdd*(7 < n4)}
vt4_8 t4_8 0 {vdd*(8 < n4)}
vt4_9 t4_9 0 {vdd*(9 < n4)}
vt4_10 t4_10 0 {vdd*(10 < n4)}
vt4_11 t4_11 0 {vdd*(11 < n4)}
vt4_12 t4_12 0 {vdd*(12 < n4)}
vt4_13 t4_13 0 {vdd*(13 < n4)}
vt4_14 t4_14 0 {vdd*(14 < n4)}
vt4_15 t4_15 0 {vdd*(15 < n4)}
vt4_16 t4_16 0 {vdd*(16 < n4)}
vt4_17 t4_17 0 {vdd*(17 < n4)}
vt4_18 t4_18 0 {vdd*(18 < n4)}
vt4_19 t4_19 0 {vdd*(19 < n4)}
vt4_20 t4_20 0 {vdd*(20 < n4)}
vt4_21 t4_21 0 {vdd*(21 < n4)}
vt4_22 t4_22 0 {vdd*(22 < n4)}
vt4_23 t4_23 0 {vdd*(23 < n4)}
vt4_24 t4_24 0 {vdd*(24 < n4)}
vt4_25 t4_25 0 {vdd*(25 < n4)}
vt4_26 t4_26 0 {vdd*(26 < n4)}
vt4_27 t4_27 0 {vdd*(27 < n4)}
vt4_28 t4_28 0 {vdd*(28 < n4)}
vt4_29 t4_29 0 {vdd*(29 < n4)}
vt4_30 t4_30 0 {vdd*(30 < n4)}
vt4_31 t4_31 0 {vdd*(31 < n4)}

* Supplies and load
* Keep the supply nodes apart from the names vdd and vdda. On an X line longer
* than about 500 characters ngspice replaces such a node with the parameter.
vdd dvdd 0 {vdd}
vdda avdd 0 {vdda}
cpad out 0 50f
lser out mid {lser}
rser mid load {rser}
rload load 0 50

xarray
+ p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1 p1
+ p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2 p2
+ p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3 p3
+ p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4 p4
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15 t1_16 t1_17 t1_18 t1_19 t1_20 t1_21 t1_22 t1_23 t1_24 t1_25 t1_26 t1_27 t1_28 t1_29 t1_30 t1_31
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 t2_9 t2_10 t2_11 t2_12 t2_13 t2_14 t2_15 t2_16 t2_17 t2_18 t2_19 t2_20 t2_21 t2_22 t2_23 t2_24 t2_25 t2_26 t2_27 t2_28 t2_29 t2_30 t2_31
+ t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 t3_8 t3_9 t3_10 t3_11 t3_12 t3_13 t3_14 t3_15 t3_16 t3_17 t3_18 t3_19 t3_20 t3_21 t3_22 t3_23 t3_24 t3_25 t3_26 t3_27 t3_28 t3_29 t3_30 t3_31
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t4_7 t4_8 t4_9 t4_10 t4_11 t4_12 t4_13 t4_14 t4_15 t4_16 t4_17 t4_18 t4_19 t4_20 t4_21 t4_22 t4_23 t4_24 t4_25 t4_26 t4_27 t4_28 t4_29 t4_30 t4_31
+ out dvdd avdd 0 slice_array

.options method=gear reltol=1e-4
.tran 1p {16*period}
.save v(load) v(out) i(vdd) i(vdda)

.control
run
let t = 409.836e-12
let f = 1/t
let start = 8*t
let stop = 16*t

* Supply power over eight periods
meas tran qdda integ i(vdda) from=$&start to=$&stop
meas tran qdd integ i(vdd) from=$&start to=$&stop
let vdda_power_mw = -qdda*vdda/(8*t)*1e3
let vdd_power_mw = -qdd*vdd/(8*t)*1e3

* Fundamental at the load by a single-bin DFT on a 1 ps grid
linearize v(load)
let first = floor(tran1.start/1e-12)
let last = first + floor(8*tran1.t/1e-12) - 1
let window = time[$&first,$&last]
let wave = v(load)[$&first,$&last]
let re = 2*mean(wave*cos(2*pi*tran1.f*window))
let im = -2*mean(wave*sin(2*pi*tran1.f*window))
let amplitude = sqrt(re*re + im*im)
let pout_dbm = 10*log10(amplitude*amplitude/2/50/1e-3)
let phase_deg = cph(re + j(im))*180/pi
let vdda_power_mw = tran1.vdda_power_mw
let vdd_power_mw = tran1.vdd_power_mw
let efficiency_pct = 100*amplitude*amplitude/2/50/(vdda_power_mw*1e-3)
print pout_dbm phase_deg vdda_power_mw vdd_power_mw efficiency_pct
.endc
.end
