* LO clock tree
.subckt lo_tree IN PAIR TRUNK L0 L1 L2 L3 L4 L5 L6 L7 VDD VSS

* Root at the array centre
xmn0 TRUNK IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4    $ fanout 3 into the trunk and eight leaves
xmp0 TRUNK IN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4   $ twice xmn0

* Pull the trunk towards the complement of the partner trunk, so that the crossings of the two
* complementary trees meet half way and the converter duty error is halved
xmnx TRUNK PAIR VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2  $ a quarter of the root, so the root still sets the edge
xmpx TRUNK PAIR VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ twice xmnx

* Leaves, one at each group of four slices
xmn1 L0 TRUNK VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ fanout 1.5 into the 13 fF group line and its four mixers
xmp1 L0 TRUNK VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2  $ twice xmn1
xmn2 L1 TRUNK VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp2 L1 TRUNK VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2  $ as xmp1
xmn3 L2 TRUNK VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp3 L2 TRUNK VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2  $ as xmp1
xmn4 L3 TRUNK VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp4 L3 TRUNK VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2  $ as xmp1
xmn5 L4 TRUNK VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp5 L4 TRUNK VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2  $ as xmp1
xmn6 L5 TRUNK VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp6 L5 TRUNK VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2  $ as xmp1
xmn7 L6 TRUNK VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp7 L6 TRUNK VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2  $ as xmp1
xmn8 L7 TRUNK VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp8 L7 TRUNK VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2  $ as xmp1

* Estimated wire loads at 0.2 fF/um
xwtrunk TRUNK VSS cparasitic c=68f  $ 300 um along the array and eight 5 um taps
xwl0 L0 VSS cparasitic c=3f         $ 15 um from the leaf to the start of its group line
xwl1 L1 VSS cparasitic c=3f         $ as xwl0
xwl2 L2 VSS cparasitic c=3f         $ as xwl0
xwl3 L3 VSS cparasitic c=3f         $ as xwl0
xwl4 L4 VSS cparasitic c=3f         $ as xwl0
xwl5 L5 VSS cparasitic c=3f         $ as xwl0
xwl6 L6 VSS cparasitic c=3f         $ as xwl0
xwl7 L7 VSS cparasitic c=3f         $ as xwl0

.ends lo_tree
