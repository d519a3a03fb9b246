slice array check

* Default code, full I. Set before the corner file so its overrides win.
.param n1=32 n2=0 n3=0 n4=0
.include corner.inc
.include $ROOT/cells/slice.spice
.include $ROOT/cells/slice_array.spice

.param period=409.836p overlap=12p edge=30p width={period/4 + overlap}
.param lser=4.6n rser={2*3.14159265*2.44e9*lser/15}
.csparam vdd={vdd} vdda={vdda}

* Estimated drawn wiring, not part of the array netlist
.param wire_phase=6f wire_mix=0.5f wire_pair=0.7f wire_select=0.7f wire_drive1=1f
.param wire_drive2=1f wire_drive3=1f
.param wire_drive=2f wire_bottom=3f wire_spine=30f

* Pulse-gate output stage, one per phase line of a group
.subckt phase_driver IN OUT VDD
xmn OUT IN 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
xmp OUT IN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
cwire OUT 0 {wire_phase}
.ends phase_driver

* Wiring inside one slice
.subckt slice_wires BOTTOM DRIVE DRIVE3 DRIVE2 DRIVE1 SELECT PAIR01 PAIR23 MIX0 MIX1 MIX2 MIX3
cbottom BOTTOM 0 {wire_bottom}
cdrive DRIVE 0 {wire_drive}
cdrive3 DRIVE3 0 {wire_drive3}
cdrive2 DRIVE2 0 {wire_drive2}
cdrive1 DRIVE1 0 {wire_drive1}
cselect SELECT 0 {wire_select}
cpair01 PAIR01 0 {wire_pair}
cpair23 PAIR23 0 {wire_pair}
cmix0 MIX0 0 {wire_mix}
cmix1 MIX1 0 {wire_mix}
cmix2 MIX2 0 {wire_mix}
cmix3 MIX3 0 {wire_mix}
.ends slice_wires

* Quarter pulses, low-going before the drivers, centred on 0, 90, 180 and 270 deg
vs1 s1 0 pulse({vdd} 0 {1*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs2 s2 0 pulse({vdd} 0 {1.25*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs3 s3 0 pulse({vdd} 0 {1.5*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})
vs4 s4 0 pulse({vdd} 0 {1.75*period - width/2 - edge/2} {edge} {edge} {width - edge} {period})

* Phase drivers of the eight groups on their own supply
vphase vphase 0 {vdd}
xd1_0 s1 p1_0 vphase phase_driver
xd2_0 s2 p2_0 vphase phase_driver
xd3_0 s3 p3_0 vphase phase_driver
xd4_0 s4 p4_0 vphase phase_driver
xd1_1 s1 p1_1 vphase phase_driver
xd2_1 s2 p2_1 vphase phase_driver
xd3_1 s3 p3_1 vphase phase_driver
xd4_1 s4 p4_1 vphase phase_driver
xd1_2 s1 p1_2 vphase phase_driver
xd2_2 s2 p2_2 vphase phase_driver
xd3_2 s3 p3_2 vphase phase_driver
xd4_2 s4 p4_2 vphase phase_driver
xd1_3 s1 p1_3 vphase phase_driver
xd2_3 s2 p2_3 vphase phase_driver
xd3_3 s3 p3_3 vphase phase_driver
xd4_3 s4 p4_3 vphase phase_driver
xd1_4 s1 p1_4 vphase phase_driver
xd2_4 s2 p2_4 vphase phase_driver
xd3_4 s3 p3_4 vphase phase_driver
xd4_4 s4 p4_4 vphase phase_driver
xd1_5 s1 p1_5 vphase phase_driver
xd2_5 s2 p2_5 vphase phase_driver
xd3_5 s3 p3_5 vphase phase_driver
xd4_5 s4 p4_5 vphase phase_driver
xd1_6 s1 p1_6 vphase phase_driver
xd2_6 s2 p2_6 vphase phase_driver
xd3_6 s3 p3_6 vphase phase_driver
xd4_6 s4 p4_6 vphase phase_driver
xd1_7 s1 p1_7 vphase phase_driver
xd2_7 s2 p2_7 vphase phase_driver
xd3_7 s3 p3_7 vphase phase_driver
xd4_7 s4 p4_7 vphase phase_driver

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
cspine out 0 {wire_spine}
cpad out 0 50f
lser out mid {lser}
rser mid load {rser}
rload load 0 50

xarray out dvdd avdd 0
+ p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7 p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7
+ p3_0 p3_1 p3_2 p3_3 p3_4 p3_5 p3_6 p3_7 p4_0 p4_1 p4_2 p4_3 p4_4 p4_5 p4_6 p4_7
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15
+ t1_16 t1_17 t1_18 t1_19 t1_20 t1_21 t1_22 t1_23 t1_24 t1_25 t1_26 t1_27 t1_28 t1_29 t1_30 t1_31
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 t2_9 t2_10 t2_11 t2_12 t2_13 t2_14 t2_15
+ t2_16 t2_17 t2_18 t2_19 t2_20 t2_21 t2_22 t2_23 t2_24 t2_25 t2_26 t2_27 t2_28 t2_29 t2_30 t2_31
+ t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 t3_8 t3_9 t3_10 t3_11 t3_12 t3_13 t3_14 t3_15
+ t3_16 t3_17 t3_18 t3_19 t3_20 t3_21 t3_22 t3_23 t3_24 t3_25 t3_26 t3_27 t3_28 t3_29 t3_30 t3_31
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t4_6 t4_7 t4_8 t4_9 t4_10 t4_11 t4_12 t4_13 t4_14 t4_15
+ t4_16 t4_17 t4_18 t4_19 t4_20 t4_21 t4_22 t4_23 t4_24 t4_25 t4_26 t4_27 t4_28 t4_29 t4_30 t4_31
+ slice_array

* Wiring of every slice
xwire0 xarray.xs0.bottom xarray.xs0.drive xarray.xs0.drive3 xarray.xs0.drive2 xarray.xs0.drive1 xarray.xs0.select xarray.xs0.pair01 xarray.xs0.pair23
+ xarray.xs0.mix0 xarray.xs0.mix1 xarray.xs0.mix2 xarray.xs0.mix3 slice_wires
xwire1 xarray.xs1.bottom xarray.xs1.drive xarray.xs1.drive3 xarray.xs1.drive2 xarray.xs1.drive1 xarray.xs1.select xarray.xs1.pair01 xarray.xs1.pair23
+ xarray.xs1.mix0 xarray.xs1.mix1 xarray.xs1.mix2 xarray.xs1.mix3 slice_wires
xwire2 xarray.xs2.bottom xarray.xs2.drive xarray.xs2.drive3 xarray.xs2.drive2 xarray.xs2.drive1 xarray.xs2.select xarray.xs2.pair01 xarray.xs2.pair23
+ xarray.xs2.mix0 xarray.xs2.mix1 xarray.xs2.mix2 xarray.xs2.mix3 slice_wires
xwire3 xarray.xs3.bottom xarray.xs3.drive xarray.xs3.drive3 xarray.xs3.drive2 xarray.xs3.drive1 xarray.xs3.select xarray.xs3.pair01 xarray.xs3.pair23
+ xarray.xs3.mix0 xarray.xs3.mix1 xarray.xs3.mix2 xarray.xs3.mix3 slice_wires
xwire4 xarray.xs4.bottom xarray.xs4.drive xarray.xs4.drive3 xarray.xs4.drive2 xarray.xs4.drive1 xarray.xs4.select xarray.xs4.pair01 xarray.xs4.pair23
+ xarray.xs4.mix0 xarray.xs4.mix1 xarray.xs4.mix2 xarray.xs4.mix3 slice_wires
xwire5 xarray.xs5.bottom xarray.xs5.drive xarray.xs5.drive3 xarray.xs5.drive2 xarray.xs5.drive1 xarray.xs5.select xarray.xs5.pair01 xarray.xs5.pair23
+ xarray.xs5.mix0 xarray.xs5.mix1 xarray.xs5.mix2 xarray.xs5.mix3 slice_wires
xwire6 xarray.xs6.bottom xarray.xs6.drive xarray.xs6.drive3 xarray.xs6.drive2 xarray.xs6.drive1 xarray.xs6.select xarray.xs6.pair01 xarray.xs6.pair23
+ xarray.xs6.mix0 xarray.xs6.mix1 xarray.xs6.mix2 xarray.xs6.mix3 slice_wires
xwire7 xarray.xs7.bottom xarray.xs7.drive xarray.xs7.drive3 xarray.xs7.drive2 xarray.xs7.drive1 xarray.xs7.select xarray.xs7.pair01 xarray.xs7.pair23
+ xarray.xs7.mix0 xarray.xs7.mix1 xarray.xs7.mix2 xarray.xs7.mix3 slice_wires
xwire8 xarray.xs8.bottom xarray.xs8.drive xarray.xs8.drive3 xarray.xs8.drive2 xarray.xs8.drive1 xarray.xs8.select xarray.xs8.pair01 xarray.xs8.pair23
+ xarray.xs8.mix0 xarray.xs8.mix1 xarray.xs8.mix2 xarray.xs8.mix3 slice_wires
xwire9 xarray.xs9.bottom xarray.xs9.drive xarray.xs9.drive3 xarray.xs9.drive2 xarray.xs9.drive1 xarray.xs9.select xarray.xs9.pair01 xarray.xs9.pair23
+ xarray.xs9.mix0 xarray.xs9.mix1 xarray.xs9.mix2 xarray.xs9.mix3 slice_wires
xwire10 xarray.xs10.bottom xarray.xs10.drive xarray.xs10.drive3 xarray.xs10.drive2 xarray.xs10.drive1 xarray.xs10.select xarray.xs10.pair01 xarray.xs10.pair23
+ xarray.xs10.mix0 xarray.xs10.mix1 xarray.xs10.mix2 xarray.xs10.mix3 slice_wires
xwire11 xarray.xs11.bottom xarray.xs11.drive xarray.xs11.drive3 xarray.xs11.drive2 xarray.xs11.drive1 xarray.xs11.select xarray.xs11.pair01 xarray.xs11.pair23
+ xarray.xs11.mix0 xarray.xs11.mix1 xarray.xs11.mix2 xarray.xs11.mix3 slice_wires
xwire12 xarray.xs12.bottom xarray.xs12.drive xarray.xs12.drive3 xarray.xs12.drive2 xarray.xs12.drive1 xarray.xs12.select xarray.xs12.pair01 xarray.xs12.pair23
+ xarray.xs12.mix0 xarray.xs12.mix1 xarray.xs12.mix2 xarray.xs12.mix3 slice_wires
xwire13 xarray.xs13.bottom xarray.xs13.drive xarray.xs13.drive3 xarray.xs13.drive2 xarray.xs13.drive1 xarray.xs13.select xarray.xs13.pair01 xarray.xs13.pair23
+ xarray.xs13.mix0 xarray.xs13.mix1 xarray.xs13.mix2 xarray.xs13.mix3 slice_wires
xwire14 xarray.xs14.bottom xarray.xs14.drive xarray.xs14.drive3 xarray.xs14.drive2 xarray.xs14.drive1 xarray.xs14.select xarray.xs14.pair01 xarray.xs14.pair23
+ xarray.xs14.mix0 xarray.xs14.mix1 xarray.xs14.mix2 xarray.xs14.mix3 slice_wires
xwire15 xarray.xs15.bottom xarray.xs15.drive xarray.xs15.drive3 xarray.xs15.drive2 xarray.xs15.drive1 xarray.xs15.select xarray.xs15.pair01 xarray.xs15.pair23
+ xarray.xs15.mix0 xarray.xs15.mix1 xarray.xs15.mix2 xarray.xs15.mix3 slice_wires
xwire16 xarray.xs16.bottom xarray.xs16.drive xarray.xs16.drive3 xarray.xs16.drive2 xarray.xs16.drive1 xarray.xs16.select xarray.xs16.pair01 xarray.xs16.pair23
+ xarray.xs16.mix0 xarray.xs16.mix1 xarray.xs16.mix2 xarray.xs16.mix3 slice_wires
xwire17 xarray.xs17.bottom xarray.xs17.drive xarray.xs17.drive3 xarray.xs17.drive2 xarray.xs17.drive1 xarray.xs17.select xarray.xs17.pair01 xarray.xs17.pair23
+ xarray.xs17.mix0 xarray.xs17.mix1 xarray.xs17.mix2 xarray.xs17.mix3 slice_wires
xwire18 xarray.xs18.bottom xarray.xs18.drive xarray.xs18.drive3 xarray.xs18.drive2 xarray.xs18.drive1 xarray.xs18.select xarray.xs18.pair01 xarray.xs18.pair23
+ xarray.xs18.mix0 xarray.xs18.mix1 xarray.xs18.mix2 xarray.xs18.mix3 slice_wires
xwire19 xarray.xs19.bottom xarray.xs19.drive xarray.xs19.drive3 xarray.xs19.drive2 xarray.xs19.drive1 xarray.xs19.select xarray.xs19.pair01 xarray.xs19.pair23
+ xarray.xs19.mix0 xarray.xs19.mix1 xarray.xs19.mix2 xarray.xs19.mix3 slice_wires
xwire20 xarray.xs20.bottom xarray.xs20.drive xarray.xs20.drive3 xarray.xs20.drive2 xarray.xs20.drive1 xarray.xs20.select xarray.xs20.pair01 xarray.xs20.pair23
+ xarray.xs20.mix0 xarray.xs20.mix1 xarray.xs20.mix2 xarray.xs20.mix3 slice_wires
xwire21 xarray.xs21.bottom xarray.xs21.drive xarray.xs21.drive3 xarray.xs21.drive2 xarray.xs21.drive1 xarray.xs21.select xarray.xs21.pair01 xarray.xs21.pair23
+ xarray.xs21.mix0 xarray.xs21.mix1 xarray.xs21.mix2 xarray.xs21.mix3 slice_wires
xwire22 xarray.xs22.bottom xarray.xs22.drive xarray.xs22.drive3 xarray.xs22.drive2 xarray.xs22.drive1 xarray.xs22.select xarray.xs22.pair01 xarray.xs22.pair23
+ xarray.xs22.mix0 xarray.xs22.mix1 xarray.xs22.mix2 xarray.xs22.mix3 slice_wires
xwire23 xarray.xs23.bottom xarray.xs23.drive xarray.xs23.drive3 xarray.xs23.drive2 xarray.xs23.drive1 xarray.xs23.select xarray.xs23.pair01 xarray.xs23.pair23
+ xarray.xs23.mix0 xarray.xs23.mix1 xarray.xs23.mix2 xarray.xs23.mix3 slice_wires
xwire24 xarray.xs24.bottom xarray.xs24.drive xarray.xs24.drive3 xarray.xs24.drive2 xarray.xs24.drive1 xarray.xs24.select xarray.xs24.pair01 xarray.xs24.pair23
+ xarray.xs24.mix0 xarray.xs24.mix1 xarray.xs24.mix2 xarray.xs24.mix3 slice_wires
xwire25 xarray.xs25.bottom xarray.xs25.drive xarray.xs25.drive3 xarray.xs25.drive2 xarray.xs25.drive1 xarray.xs25.select xarray.xs25.pair01 xarray.xs25.pair23
+ xarray.xs25.mix0 xarray.xs25.mix1 xarray.xs25.mix2 xarray.xs25.mix3 slice_wires
xwire26 xarray.xs26.bottom xarray.xs26.drive xarray.xs26.drive3 xarray.xs26.drive2 xarray.xs26.drive1 xarray.xs26.select xarray.xs26.pair01 xarray.xs26.pair23
+ xarray.xs26.mix0 xarray.xs26.mix1 xarray.xs26.mix2 xarray.xs26.mix3 slice_wires
xwire27 xarray.xs27.bottom xarray.xs27.drive xarray.xs27.drive3 xarray.xs27.drive2 xarray.xs27.drive1 xarray.xs27.select xarray.xs27.pair01 xarray.xs27.pair23
+ xarray.xs27.mix0 xarray.xs27.mix1 xarray.xs27.mix2 xarray.xs27.mix3 slice_wires
xwire28 xarray.xs28.bottom xarray.xs28.drive xarray.xs28.drive3 xarray.xs28.drive2 xarray.xs28.drive1 xarray.xs28.select xarray.xs28.pair01 xarray.xs28.pair23
+ xarray.xs28.mix0 xarray.xs28.mix1 xarray.xs28.mix2 xarray.xs28.mix3 slice_wires
xwire29 xarray.xs29.bottom xarray.xs29.drive xarray.xs29.drive3 xarray.xs29.drive2 xarray.xs29.drive1 xarray.xs29.select xarray.xs29.pair01 xarray.xs29.pair23
+ xarray.xs29.mix0 xarray.xs29.mix1 xarray.xs29.mix2 xarray.xs29.mix3 slice_wires
xwire30 xarray.xs30.bottom xarray.xs30.drive xarray.xs30.drive3 xarray.xs30.drive2 xarray.xs30.drive1 xarray.xs30.select xarray.xs30.pair01 xarray.xs30.pair23
+ xarray.xs30.mix0 xarray.xs30.mix1 xarray.xs30.mix2 xarray.xs30.mix3 slice_wires
xwire31 xarray.xs31.bottom xarray.xs31.drive xarray.xs31.drive3 xarray.xs31.drive2 xarray.xs31.drive1 xarray.xs31.select xarray.xs31.pair01 xarray.xs31.pair23
+ xarray.xs31.mix0 xarray.xs31.mix1 xarray.xs31.mix2 xarray.xs31.mix3 slice_wires

.options method=gear reltol=1e-4
.tran 1p {12*period}
.save v(load) v(out) i(vdd) i(vdda) i(vphase)

.control
run
let t = 409.836e-12
let f = 1/t
let start = 4*t
let stop = 12*t

* Supply power over eight periods
meas tran qdda integ i(vdda) from=$&start to=$&stop
meas tran qdd integ i(vdd) from=$&start to=$&stop
meas tran qphase integ i(vphase) from=$&start to=$&stop
let vdda_power_mw = -qdda*vdda/(8*t)*1e3
let vdd_power_mw = -qdd*vdd/(8*t)*1e3
let phase_power_mw = -qphase*vdd/(8*t)*1e3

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
let phase_power_mw = tran1.phase_power_mw
let efficiency_pct = 100*amplitude*amplitude/2/50/(vdda_power_mw*1e-3)
print pout_dbm phase_deg vdda_power_mw vdd_power_mw phase_power_mw efficiency_pct
.endc
.end
