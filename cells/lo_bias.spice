* LO bias
.subckt lo_bias EN VDD VSS NB VCM

* invert the enable
xm1 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; static, small
xm2 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u   ; static, small

* set the reference current
xm3 top enb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; switch, drop small against the resistors
xr1 top VCM VSS rppd w=1u l=10u                     ; 2.7 k, sets 100 uA at tt with xr2
xr2 VCM NB VSS rppd w=1u l=17u                      ; 4.5 k, lifts VCM to give the tails drain headroom
xm4 NB NB VSS VSS sg13_lv_nmos w=8u l=0.26u ng=2    ; two 4 um tail units

* hold NB low when disabled
xm5 NB enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; static, small

* decouple the bias nodes
xc1 VCM VSS cap_cmim w=20u l=20u ; 600 fF, keeps clock common-mode kicks off VCM
xc2 NB VSS cap_cmim w=20u l=20u  ; 600 fF, keeps tail kicks off the shared NB

.ends lo_bias
