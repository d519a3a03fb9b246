* Group clock gates
.subckt pulse25 LI LIB LQ LQB EN PH1 PH2 PH3 PH4 VDD VSS

* Gate each clock with EN. PH1 to PH4 rise at the starts of quarters 1 to 4, and the slices form the
* quarters from these rising edges, so the four gates must stay identical. The slices keep their quarters
* widest with the lines near 54% duty at ss_hot, so the gate is sized to add little to the duty of the leaves.
xgate1 LI EN PH1 VDD VSS pulse25_gate
xgate2 LQ EN PH2 VDD VSS pulse25_gate
xgate3 LIB EN PH3 VDD VSS pulse25_gate
xgate4 LQB EN PH4 VDD VSS pulse25_gate

.ends pulse25

.subckt pulse25_gate CLOCK EN Y VDD VSS

* nand with the clock on top
xmn1 nand CLOCK mid VSS sg13_lv_nmos w=1.9u l=0.13u ng=2   $ two high, fanout 2 into the buffer
xmn2 mid EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2         $ static, wide so xmn1 alone sets the fall
xmp1 nand CLOCK VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=2   $ a fast fall of the line, which sets the duty
xmp2 nand EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u           $ static, holds nand high while disabled

* buffer into the eight mixer clock inputs of the group
xmn3 Y nand VSS VSS sg13_lv_nmos w=3.15u l=0.13u ng=2      $ fanout 2 into 9 um of mixer gates and the line
xmp3 Y nand VDD VDD sg13_lv_pmos w=5.5u l=0.13u ng=2       $ a little weaker than equal edges, about 2% off the duty

* Estimated wire load
xwnand nand VSS cparasitic c=1f  $ 5 um inside the gate

.ends pulse25_gate
