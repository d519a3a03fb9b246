* Group clock gates
.subckt pulse25 LI LIB LQ LQB EN PH1 PH2 PH3 PH4 VDD VSS

* Gate each clock with EN. PH1 to PH4 rise at the starts of quarters 1 to 4, and the slices form the
* quarters from these rising edges, so the four gates must stay identical.
xgate1 LI EN PH1 VDD VSS pulse25_gate
xgate2 LQ EN PH2 VDD VSS pulse25_gate
xgate3 LIB EN PH3 VDD VSS pulse25_gate
xgate4 LQB EN PH4 VDD VSS pulse25_gate

.ends pulse25

.subckt pulse25_gate CLOCK EN Y VDD VSS

* nand with the clock on top
xmn1 nand CLOCK mid VSS sg13_lv_nmos w=2u l=0.13u ng=2     $ two high, fanout 2 into the buffer
xmn2 mid EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2         $ static, wide so xmn1 alone sets the fall
xmp1 nand CLOCK VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2   $ equal edges with the stack at tt
xmp2 nand EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u           $ static, holds nand high while disabled

* buffer into the eight mixer clock inputs of the group
xmn3 Y nand VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2         $ fanout 2 into 9 um of mixer gates and the line
xmp3 Y nand VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2         $ equal edges at tt

* Estimated wire load
xwnand nand VSS cparasitic c=1f  $ 5 um inside the gate

.ends pulse25_gate
