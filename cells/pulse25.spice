* Quarter pulse generator
.subckt pulse25 LI LIB LQ LQB EN PH1 PH2 PH3 PH4 VDD VSS

* invert the enable
xm1 enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; static, small
xm2 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u   ; static, small

* Start each pulse on the rising edge of its own phase and end it on the rising edge of the next
* phase. Only rising converter edges then set the pulse edges, so the converter duty cycle drops
* out of the overlap. PH1 = LI.LQB.EN holds because LQB is the complement of LQ.
xgate1 LI LQ enb PH1 VDD VSS pulse25_gate
xgate2 LQ LIB enb PH2 VDD VSS pulse25_gate
xgate3 LIB LQB enb PH3 VDD VSS pulse25_gate
xgate4 LQB LI enb PH4 VDD VSS pulse25_gate

.ends pulse25

.subckt pulse25_gate START NEXT ENB Y VDD VSS

* Invert the next phase in a NOR with the disable, which keeps the NAND two high.
xm1 stop NEXT VSS VSS sg13_lv_nmos w=6u l=0.13u ; wide, its fall ends the pulse and sets the overlap
xm2 stop ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static hold when disabled
xm3 stop NEXT hold VDD sg13_lv_pmos w=5u l=0.13u ; two high, must rise before START at ss_cold
xm4 hold ENB VDD VDD sg13_lv_pmos w=5u l=0.13u   ; matched to xm3

* Put stop at the top of the stack. Its fall then cuts the output off from mid, and xm8 charges
* only the nand node.
xm5 nand stop mid VSS sg13_lv_nmos w=4u l=0.13u ; 2x for the two-high stack
xm6 mid START VSS VSS sg13_lv_nmos w=4u l=0.13u ; matched to xm5
xm7 nand START VDD VDD sg13_lv_pmos w=1u l=0.13u ; small, START falls after the pulse has ended
xm8 nand stop VDD VDD sg13_lv_pmos w=4u l=0.13u  ; trims the overlap, 1 um is about 8 ps at tt

* drive the tree root
xm9 Y nand VSS VSS sg13_lv_nmos w=2u l=0.13u  ; fanout 3 into the root and its wire
xm10 Y nand VDD VDD sg13_lv_pmos w=4u l=0.13u ; twice xm9 for equal edges

* Estimated wire load
xwy Y VSS cparasitic c=4f  $ 20 um to the tree root

.ends pulse25_gate
