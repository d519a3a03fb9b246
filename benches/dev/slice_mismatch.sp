slice mismatch
.include corner.inc
.include $ROOT/cells/slice.spice
.include $ROOT/cells/pulse25.spice

.param period=409.836p edge=40p
.param cu={cap_carea*4.4*4.4 + 40e-18*4*4.4}
.param lser=4.6n rser={2*3.14159265*2.44e9*lser/15}
.csparam vdd={vdd}

* Output network with the other 31 units to ground
.subckt check_load OUT
crest OUT 0 {31*cu}
cpad OUT 0 50f
lser OUT mid {lser}
rser mid load {rser}
rload load 0 50
.ends check_load

* 50% clocks rising at the starts of quarters 1 to 4
vli li 0 pulse(0 {vdd} {1*period - period/8 - edge/2} {edge} {edge} {period/2 - edge} {period})
vlq lq 0 pulse(0 {vdd} {1.25*period - period/8 - edge/2} {edge} {edge} {period/2 - edge} {period})
vlib lib 0 pulse(0 {vdd} {1.5*period - period/8 - edge/2} {edge} {edge} {period/2 - edge} {period})
vlqb lqb 0 pulse(0 {vdd} {1.75*period - period/8 - edge/2} {edge} {edge} {period/2 - edge} {period})
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* Two groups of four slices, every slice on in quarter 1
xga li lib lq lqb vdd pa1 pa2 pa3 pa4 vdd 0 pulse25
xgb li lib lq lqb vdd pb1 pb2 pb3 pb4 vdd 0 pulse25
xs0 pa1 pa2 pa3 pa4 vdd 0 0 0 out0 vdd vdda 0 slice
xs1 pa1 pa2 pa3 pa4 vdd 0 0 0 out1 vdd vdda 0 slice
xs2 pa1 pa2 pa3 pa4 vdd 0 0 0 out2 vdd vdda 0 slice
xs3 pa1 pa2 pa3 pa4 vdd 0 0 0 out3 vdd vdda 0 slice
xs4 pb1 pb2 pb3 pb4 vdd 0 0 0 out4 vdd vdda 0 slice
xs5 pb1 pb2 pb3 pb4 vdd 0 0 0 out5 vdd vdda 0 slice
xs6 pb1 pb2 pb3 pb4 vdd 0 0 0 out6 vdd vdda 0 slice
xs7 pb1 pb2 pb3 pb4 vdd 0 0 0 out7 vdd vdda 0 slice
xl0 out0 check_load
xl1 out1 check_load
xl2 out2 check_load
xl3 out3 check_load
xl4 out4 check_load
xl5 out5 check_load
xl6 out6 check_load
xl7 out7 check_load

.options method=gear reltol=1e-4
.tran 0.5p {6*period}
.save v(pa1) v(pb1) v(xs0.drive) v(xs1.drive) v(xs2.drive) v(xs3.drive) v(xs4.drive) v(xs5.drive)
+ v(xs6.drive) v(xs7.drive)

.control
run
let t = 409.836e-12
let vh = vdd/2
let from = 5*t - 0.3*t
meas tran ca when v(pa1)=$&vh rise=1 td=$&from
foreach k 0 1 2 3 4 5 6 7
  meas tran on_$k when v(xs{$k}.drive)=$&vh fall=1 td=$&from
  meas tran off_$k when v(xs{$k}.drive)=$&vh rise=1 td=on_$k
  let on{$k}_ps = (on_$k - ca)*1e12
  let off{$k}_ps = (off_$k - ca)*1e12
  print on{$k}_ps off{$k}_ps
end
.endc
.end
