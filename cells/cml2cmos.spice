* CML to CMOS converter
.subckt cml2cmos INP INN NB OUT VDD VSS

* bias the preamp
xm1 tail NB VSS VSS sg13_lv_nmos w=64u l=0.26u ng=16 ; sixteen tail units, 0.8 mA at tt

* steer the tail
xm2 pull INP tail VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; light load on the divider
xm3 push INN tail VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; matched to xm2

* load the preamp
xr1 VDD pull VSS rppd w=1u l=7u ; 1.9 k, settles within a half period at the 80 fF of pull
xr2 VDD push VSS rppd w=1u l=7u ; matched to xr1

* gate the amplifier stage
xm4 foot NB VSS VSS sg13_lv_nmos w=64u l=0.26u ng=16 ; sixteen tail units, off with NB low
xc3 foot VSS cap_cmim w=10u l=10u                   ; 150 fF, carries the edge current past xm4

* Drive each NMOS gate straight from the preamp and AC couple only the PMOS gate, which is self-biased
* from its own output. An inverter biased at its trip point sits in weak inversion at ss_cold and has
* no gain left at 2.44 GHz.
xm5 amp_a pull foot VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; swings amp_a to 0.07 V at ss_cold, so the duty holds
xm6 amp_a gate_a VDD VDD sg13_lv_pmos w=15u l=0.13u ng=4 ; five times xm5, balances the high preamp level
xc1 gate_a pull cap_cmim w=6u l=6u                    ; 55 fF, about twice the xm6 gate
xr3 amp_a gate_a VSS rppd w=0.5u l=40u                ; 21 k, high-pass corner far below the LO
xm7 amp_b push foot VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; matched to xm5
xm8 amp_b gate_b VDD VDD sg13_lv_pmos w=15u l=0.13u ng=4 ; matched to xm6
xc2 gate_b push cap_cmim w=6u l=6u                    ; matched to xc1
xr4 amp_b gate_b VSS rppd w=0.5u l=40u                ; matched to xr3

* keep the sides complementary
xm9 amp_a amp_b foot VSS sg13_lv_nmos w=0.4u l=0.13u  ; weak, the preamp must win
xm10 amp_a amp_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u  ; twice xm9
xm11 amp_b amp_a foot VSS sg13_lv_nmos w=0.4u l=0.13u ; matched to xm9
xm12 amp_b amp_a VDD VDD sg13_lv_pmos w=0.8u l=0.13u  ; matched to xm10

* restore both sides
xm13 buf_a amp_a VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2  ; its threshold on the slow amp_a rise leads the edge mismatch
xm14 buf_a amp_a VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 ; 2.4 times xm13, with it sets the duty, 47 to 56% over the corners
xm15 buf_b amp_b VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2  ; matched to xm13
xm16 buf_b amp_b VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 ; matched to xm14

* Cross-couple the buffer outputs with NMOS only. This lifts the ss_cold duty by about 9 %, and with
* EN low both nodes sit low, so no keeper current flows.
xm17 buf_a buf_b VSS VSS sg13_lv_nmos w=2u l=0.13u ; two fifths of xm13
xm18 buf_b buf_a VSS VSS sg13_lv_nmos w=2u l=0.13u ; matched to xm17

* drive the tree root
xm19 OUT buf_a VSS VSS sg13_lv_nmos w=4u l=0.18u ng=2    ; long channel, so length mismatch moves the slow root edge less
xm20 OUT buf_a VDD VDD sg13_lv_pmos w=10.5u l=0.18u ng=2 ; strong, into the 24 um tree root
xm21 spare buf_b VSS VSS sg13_lv_nmos w=4u l=0.18u ng=2  ; loads buf_b as xm19 loads buf_a
xm22 spare buf_b VDD VDD sg13_lv_pmos w=10.5u l=0.18u ng=2 ; matched to xm20

* Estimated wire load
xwout OUT VSS cparasitic c=4f  $ 20 um to the tree root

.ends cml2cmos
