tx_backoff: whole circuit from full code to 12 dB back-off at 0 and 45 deg
.include ../cells/gayal_quad.spice
.include tx_backoff_codes.inc
.include tx_load.inc
.include tx_fixture.inc

.tran 1p 24.7n 0 6p
.save v(load) i(vvdd) i(vvdda)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata tx_backoff.dat v(load) i(vvdd) i(vvdda)
.endc
.end
