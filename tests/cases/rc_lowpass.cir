* RC low-pass at 2.44 GHz for the waveform reader tests
vin in 0 sin(0 0.5 2.44e9 0 0 0)
r1 in load 50
c1 load 0 1p
vvdda vdd 0 dc 1.2
rdd vdd 0 1k
.tran 5p 1.25n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata rc_lowpass.dat v(load) i(vvdda) v(in)
.endc
.end
