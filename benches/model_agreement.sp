model_agreement: whole circuit at codes 32, 22, 16, 11 and 8 at 0 deg
.include ../cells/gayal_quad.spice
.include model_agreement_codes.inc
.include tx_load.inc
.include tx_fixture.inc

.tran 1p 14.35n 0 6p
.save v(load) i(vvdd) i(vvdda)
