lo_startup: LO lock after supply ramp, enable and clock arrival
.include lo_front.inc
.include lo_leaf_loads.inc
.options method=gear reltol=1e-3

* Supply ramp at 0, enable low from 35 ns to 45 ns, clock absent from 80 ns to 100 ns
vvdd vdd 0 pwl(0 0 1n {vdd})
ven en_s 0 pwl(0 {vdd} 35n {vdd} 35.05n 0 45n 0 45.05n {vdd})
ren en_s en 1k

* Clock 0.3 V peak a side behind 50 ohm, its amplitude ramped over four cycles at each start and stop
vgate gate 0 pwl(0 0 0.82n 1 79.18n 1 80n 0 100n 0 100.82n 1)
bckp ckp_s 0 v = 0.3 * v(gate) * sin(2 * 3.14159265 * 4.88e9 * time)
bckn ckn_s 0 v = -0.3 * v(gate) * sin(2 * 3.14159265 * 4.88e9 * time)
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* Thermal noise current of a 750 ohm divider load, sqrt(4kT/R) over the 20 GHz bandwidth of a 25 ps
* sample, seeded. After the supply ramp or an enable pulse every latch sits at the same level, and
* without it the symmetric divider may never leave that state.
inoise ip in trrandom(2 25p 0 0.66u 0)

.tran 2p 210n 0 10p

* Slice 0's drive net falls at the start of each quarter-1 arc, and the post counts those falls
.save v(xs0.drive) v(ckp) v(ckn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata lo_startup.dat v(xs0.drive) v(ckp) v(ckn)
.endc
.end
