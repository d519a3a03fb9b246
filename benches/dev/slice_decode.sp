slice decode: the selects of every code combination and of EN low
.param period=409.836p edge=30p
.include corner.inc
.include $ROOT/cells/slice.spice
.csparam vdd={vdd}

* 50% clocks behind 200 ohm, rising at -45, 45, 135 and 225 deg
vli li_s 0 pulse(0 {vdd} {0.875*period - edge/2} {edge} {edge} {period/2 - edge} {period})
vlq lq_s 0 pulse(0 {vdd} {0.125*period - edge/2} {edge} {edge} {period/2 - edge} {period})
vlib lib_s 0 pulse(0 {vdd} {0.375*period - edge/2} {edge} {edge} {period/2 - edge} {period})
vlqb lqb_s 0 pulse(0 {vdd} {0.625*period - edge/2} {edge} {edge} {period/2 - edge} {period})
rli li_s li 200
rlq lq_s lq 200
rlib lib_s lib 200
rlqb lqb_s lqb 200
vsupply vdd 0 {vdd}
vhi hi 0 {vdd}

* Sixteen combinations of T1 to T4 with EN high, slice n taking bit p of n as T(p+1), and slice 16
* on in quarter 1 with EN low. Every top plate is held at ground.
xs0 li lib lq lqb 0 0 0 0 hi 0 vdd vdd 0 slice
xs1 li lib lq lqb hi 0 0 0 hi 0 vdd vdd 0 slice
xs2 li lib lq lqb 0 hi 0 0 hi 0 vdd vdd 0 slice
xs3 li lib lq lqb hi hi 0 0 hi 0 vdd vdd 0 slice
xs4 li lib lq lqb 0 0 hi 0 hi 0 vdd vdd 0 slice
xs5 li lib lq lqb hi 0 hi 0 hi 0 vdd vdd 0 slice
xs6 li lib lq lqb 0 hi hi 0 hi 0 vdd vdd 0 slice
xs7 li lib lq lqb hi hi hi 0 hi 0 vdd vdd 0 slice
xs8 li lib lq lqb 0 0 0 hi hi 0 vdd vdd 0 slice
xs9 li lib lq lqb hi 0 0 hi hi 0 vdd vdd 0 slice
xs10 li lib lq lqb 0 hi 0 hi hi 0 vdd vdd 0 slice
xs11 li lib lq lqb hi hi 0 hi hi 0 vdd vdd 0 slice
xs12 li lib lq lqb 0 0 hi hi hi 0 vdd vdd 0 slice
xs13 li lib lq lqb hi 0 hi hi hi 0 vdd vdd 0 slice
xs14 li lib lq lqb 0 hi hi hi hi 0 vdd vdd 0 slice
xs15 li lib lq lqb hi hi hi hi hi 0 vdd vdd 0 slice
xs16 li lib lq lqb hi 0 0 0 0 0 vdd vdd 0 slice

.options method=gear reltol=1e-3
.tran 1p {4*period} 0 4p
.save v(li) v(lib) v(lq) v(lqb) v(xs0.a) v(xs0.b) v(xs0.bottom) v(xs1.a) v(xs1.b) v(xs1.bottom) v(xs2.a) v(xs2.b) v(xs2.bottom) v(xs3.a) v(xs3.b) v(xs3.bottom) v(xs4.a) v(xs4.b) v(xs4.bottom) v(xs5.a) v(xs5.b) v(xs5.bottom) v(xs6.a) v(xs6.b) v(xs6.bottom) v(xs7.a) v(xs7.b) v(xs7.bottom) v(xs8.a) v(xs8.b) v(xs8.bottom) v(xs9.a) v(xs9.b) v(xs9.bottom) v(xs10.a) v(xs10.b) v(xs10.bottom) v(xs11.a) v(xs11.b) v(xs11.bottom) v(xs12.a) v(xs12.b) v(xs12.bottom) v(xs13.a) v(xs13.b) v(xs13.bottom) v(xs14.a) v(xs14.b) v(xs14.bottom) v(xs15.a) v(xs15.b) v(xs15.bottom) v(xs16.a) v(xs16.b) v(xs16.bottom)
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata slice_decode.dat v(li) v(lib) v(lq) v(lqb) v(xs0.a) v(xs0.b) v(xs0.bottom) v(xs1.a) v(xs1.b) v(xs1.bottom) v(xs2.a) v(xs2.b) v(xs2.bottom) v(xs3.a) v(xs3.b) v(xs3.bottom) v(xs4.a) v(xs4.b) v(xs4.bottom) v(xs5.a) v(xs5.b) v(xs5.bottom) v(xs6.a) v(xs6.b) v(xs6.bottom) v(xs7.a) v(xs7.b) v(xs7.bottom) v(xs8.a) v(xs8.b) v(xs8.bottom) v(xs9.a) v(xs9.b) v(xs9.bottom) v(xs10.a) v(xs10.b) v(xs10.bottom) v(xs11.a) v(xs11.b) v(xs11.bottom) v(xs12.a) v(xs12.b) v(xs12.bottom) v(xs13.a) v(xs13.b) v(xs13.bottom) v(xs14.a) v(xs14.b) v(xs14.bottom) v(xs15.a) v(xs15.b) v(xs15.bottom) v(xs16.a) v(xs16.b) v(xs16.bottom)
.endc
.end
