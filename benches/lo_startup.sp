lo_startup: LO lock after supply ramp, enable and clock arrival
.include lo_front.inc

.param vdd=1.2
.options method=gear reltol=1e-4

* supply ramp at 0, enable low from 120 ns to 130 ns, clock absent from 250 ns to 270 ns
vvdd vdd 0 pwl(0 0 1n {vdd})
ven en_s 0 pwl(0 {vdd} 120n {vdd} 120.05n 0 130n 0 130.05n {vdd})
ren en_s en 1k
vgate gate 0 pwl(0 1 250n 1 251n 0 269n 0 270n 1)
bckp ckp_s 0 v = 0.3 * v(gate) * sin(2 * 3.14159265 * 4.88e9 * time)
bckn ckn_s 0 v = -0.3 * v(gate) * sin(2 * 3.14159265 * 4.88e9 * time)
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* root inverters of the four trees as the pulse loads
.include lo_tree_roots.inc

* Thermal noise current of a divider load resistor, 4kT/R over a 20 GHz sample bandwidth, seeded.
* Without it a symmetric divider in a noiseless transient can stay balanced after the supply ramp.
inoise ip in trrandom(2 25p 0 0.5u 0)

.tran 2p 390n 0 10p
.save v(ph1) v(ckp) v(ckn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata lo_startup.dat v(ph1) v(ckp) v(ckn)
.endc
.end
