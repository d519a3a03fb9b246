* CML divide-by-two
.subckt cml_div2 CIP CIN NB IP IN QP QN VDD VSS

* track on CIP in the master and on CIN in the slave
xmaster CIP CIN QN QP IP IN NB VDD VSS cml_div2_latch
xslave CIN CIP IP IN QP QN NB VDD VSS cml_div2_latch

* Estimated wire loads, about 25 um to the other latch and the converters at 0.2 fF/um
xwip IP VSS cparasitic c=5f  $ route to the slave and two converters
xwin IN VSS cparasitic c=5f  $ as xwip
xwqp QP VSS cparasitic c=5f  $ route to the master and two converters
xwqn QN VSS cparasitic c=5f  $ as xwqp

.ends cml_div2

.subckt cml_div2_latch CKP CKN DP DN OP ON NB VDD VSS

* bias the latch
xm1 tail NB VSS VSS sg13_lv_nmos w=72u l=0.26u ng=18 ; 18 tail units, 0.9 mA at tt

* switch between track and hold
xm2 track CKP tail VSS sg13_lv_nmos w=16u l=0.13u ng=4 ; wide for low offset against the half-amplitude clock
xm3 hold CKN tail VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; matched to xm2

* track the input
xm4 ON DP track VSS sg13_lv_nmos w=12u l=0.13u ng=4 ; steers the ss_cold tail, light load on the other latch
xm5 OP DN track VSS sg13_lv_nmos w=12u l=0.13u ng=4 ; matched to xm4

* hold the state
xm6 ON OP hold VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; loop gain above 2 at ss_cold
xm7 OP ON hold VSS sg13_lv_nmos w=10u l=0.13u ng=2 ; matched to xm6

* load the outputs
xr1 VDD OP VSS rppd w=2u l=5.6u ; 750 ohm, 0.37 V swing at the ss_cold tail current
xr2 VDD ON VSS rppd w=2u l=5.6u ; matched to xr1

.ends cml_div2_latch
