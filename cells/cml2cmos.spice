* CML to CMOS converter
.subckt cml2cmos INP INN NB OUT VDD VSS

* bias the preamp
xm1 tail NB VSS VSS sg13_lv_nmos w=24u l=0.26u ng=6 ; six tail units, 0.3 mA at tt

* steer the tail
xm2 pull INP tail VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; light load on the divider
xm3 push INN tail VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; matched to xm2

* load the preamp
xr1 VDD pull VSS rppd w=1u l=9u ; 2.4 k, 0.5 V swing at the ss_cold tail current
xr2 VDD push VSS rppd w=1u l=9u ; matched to xr1

* couple each side
xc1 gate_a push cap_cmim w=6.5u l=6.5u ; 65 fF, several times the inverter input
xc2 gate_b pull cap_cmim w=6.5u l=6.5u ; matched to xc1

* gate the inverters
xm4 foot NB VSS VSS sg13_lv_nmos w=32u l=0.26u ng=8 ; eight tail units, off with NB low
xc3 foot VSS cap_cmim w=10u l=10u                   ; 150 fF, carries the edge current past xm4

* amplify each side at its own trip point
xm5 amp_a gate_a foot VSS sg13_lv_nmos w=1u l=0.13u ; light load on the coupler
xm6 amp_a gate_a VDD VDD sg13_lv_pmos w=2u l=0.13u  ; twice xm5 for a mid-rail trip point
xr3 amp_a gate_a VSS rppd w=0.5u l=40u              ; 21 k, high-pass corner far below the LO
xm7 amp_b gate_b foot VSS sg13_lv_nmos w=1u l=0.13u ; matched to xm5
xm8 amp_b gate_b VDD VDD sg13_lv_pmos w=2u l=0.13u  ; matched to xm6
xr4 amp_b gate_b VSS rppd w=0.5u l=40u              ; matched to xr3

* keep the sides complementary
xm9 amp_a amp_b foot VSS sg13_lv_nmos w=0.3u l=0.13u  ; weak, the input must win
xm10 amp_a amp_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; twice xm9
xm11 amp_b amp_a foot VSS sg13_lv_nmos w=0.3u l=0.13u ; matched to xm9
xm12 amp_b amp_a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; matched to xm10

* drive the pulse gates
xm13 OUT amp_a VSS VSS sg13_lv_nmos w=2u l=0.13u   ; fanout 3 into two gate inputs
xm14 OUT amp_a VDD VDD sg13_lv_pmos w=4u l=0.13u   ; twice xm13 for equal edges
xm15 spare amp_b VSS VSS sg13_lv_nmos w=2u l=0.13u ; loads amp_b as xm13 loads amp_a
xm16 spare amp_b VDD VDD sg13_lv_pmos w=4u l=0.13u ; matched to xm14

.ends cml2cmos
