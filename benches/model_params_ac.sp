model parameters: array impedances at the carrier

* Every switch held to VDDA (LI and LQB high, n1=32) or to ground (n1=0); the run sets state, ac_vdda and ac_out
.param state=1 ac_vdda=1 ac_out=0
.param li={state} lib=0 lq=0 lqb={state} n1={32*state} n2=0 n3=0 n4=0

* supplies, and the AC drive on VDDA or on OUT
vvdd vdd 0 {vdd}
vvdda vdda 0 dc {vdda} ac {ac_vdda}
vout out 0 dc 0 ac {ac_out}

.include array_static_clocks.inc
.include array_static_codes.inc
.include array_instance.inc

.ac lin 1 2.44g 2.44g

.control
run
let current_re = real(i(vout))
let current_im = imag(i(vout))
echo "current_re = $&current_re"
echo "current_im = $&current_im"
.endc
.end
