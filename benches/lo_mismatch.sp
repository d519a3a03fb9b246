lo_mismatch: LO path from the clock pins to the slice mixer inputs, output-phase form of the quadrature error
.include lo_front.inc
.include lo_groups.inc
.include lo_divider_start.inc
.options method=gear reltol=1e-3

* supply and enable
vvdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k

* Clock 0.3 V peak a side behind 50 ohm. The amplitude ramps up over four cycles, because a sine that
* starts at full amplitude leaves a slowly decaying offset behind the input coupling.
bckp ckp_s 0 v = 0.3 * min(time / 0.82n, 1) * sin(2 * 3.14159265 * 4.88e9 * time)
bckn ckn_s 0 v = -0.3 * min(time / 0.82n, 1) * sin(2 * 3.14159265 * 4.88e9 * time)
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* Run 5 ns, because the AC-coupled converter stages settle with a time constant near 1 ns from the
* balanced operating point. The post measures the last three cycles.
.tran 1p 5n 0 10p
.save v(p1_0) v(p1_1) v(p1_2) v(p1_3) v(p1_4) v(p1_5) v(p1_6) v(p1_7) v(p2_0) v(p2_1) v(p2_2)
+ v(p2_3) v(p2_4) v(p2_5) v(p2_6) v(p2_7) v(p3_0) v(p3_1) v(p3_2) v(p3_3) v(p3_4) v(p3_5) v(p3_6)
+ v(p3_7) v(p4_0) v(p4_1) v(p4_2) v(p4_3) v(p4_4) v(p4_5) v(p4_6) v(p4_7)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata lo_mismatch.dat v(p1_0) v(p1_1) v(p1_2) v(p1_3) v(p1_4) v(p1_5) v(p1_6) v(p1_7) v(p2_0) v(p2_1) v(p2_2) v(p2_3) v(p2_4) v(p2_5) v(p2_6) v(p2_7) v(p3_0) v(p3_1) v(p3_2) v(p3_3) v(p3_4) v(p3_5) v(p3_6) v(p3_7) v(p4_0) v(p4_1) v(p4_2) v(p4_3) v(p4_4) v(p4_5) v(p4_6) v(p4_7)
.endc
.end
