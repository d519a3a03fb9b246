tx_phases: whole circuit at full code, eight phases
.include ../cells/gayal_quad.spice
.include tx_phases_codes.inc
.include tx_load.inc
.include tx_fixture.inc

.tran 1p 20.6n 0 6p
.save v(load) i(vvdd) i(vvdda) v(xdut.xarray.xs0_bottom) v(xdut.xarray.xs1_bottom) v(xdut.xarray.xs2_bottom) v(xdut.xarray.xs3_bottom)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata tx_phases.dat v(load) i(vvdd) i(vvdda) v(xdut.xarray.xs0_bottom) v(xdut.xarray.xs1_bottom) v(xdut.xarray.xs2_bottom)
+ v(xdut.xarray.xs3_bottom)
.endc
.end
