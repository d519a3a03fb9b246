* Quarter pulse generator
.subckt pulse25 LI LIB LQ LQB EN PH1 PH2 PH3 PH4 VDD VSS

* start each pulse on the first input and end it on the second
xand1 LI LQB EN PH1 VDD VSS pulse25_and3
xand2 LQ LI EN PH2 VDD VSS pulse25_and3
xand3 LIB LQ EN PH3 VDD VSS pulse25_and3
xand4 LQB LIB EN PH4 VDD VSS pulse25_and3

.ends pulse25

.subckt pulse25_and3 START STOP EN Y VDD VSS

* Put START at the top of the stack. It arrives last, and the nodes below are already discharged.
xm1 nand START mid1 VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; 3x for the three-high stack
xm2 mid1 STOP mid2 VSS sg13_lv_nmos w=3u l=0.13u ng=2  ; matched to xm1
xm3 mid2 EN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2     ; static, but in the pull-down path
xm4 nand START VDD VDD sg13_lv_pmos w=2u l=0.13u       ; a single device pulls up
xm5 nand STOP VDD VDD sg13_lv_pmos w=2u l=0.13u        ; matched to xm4
xm6 nand EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; static hold when disabled

* drive the tree root
xm7 Y nand VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; fanout 3 into the root and its wire
xm8 Y nand VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; twice xm7 for equal edges

.ends pulse25_and3
