* LO clock tree
.subckt lo_tree IN L0 L1 L2 L3 L4 L5 L6 L7 VDD VSS

* Root at the array centre
xmn0 trunk IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4    $ fanout 3 into the trunk and eight leaves
xmp0 trunk IN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4   $ twice xmn0

* Leaves, one at each group of four slices
xmn1 L0 trunk VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ fanout 2 into one pulse gate start and one stop
xmp1 L0 trunk VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ 1.6 times xmn1, holds the leaf duty under 58% at ss_hot
xmn2 L1 trunk VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp2 L1 trunk VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ as xmp1
xmn3 L2 trunk VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp3 L2 trunk VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ as xmp1
xmn4 L3 trunk VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp4 L3 trunk VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ as xmp1
xmn5 L4 trunk VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp5 L4 trunk VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ as xmp1
xmn6 L5 trunk VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp6 L5 trunk VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ as xmp1
xmn7 L6 trunk VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp7 L6 trunk VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ as xmp1
xmn8 L7 trunk VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2  $ as xmn1
xmp8 L7 trunk VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2  $ as xmp1

* Estimated wire loads at 0.2 fF/um
xwtrunk trunk VSS cparasitic c=68f  $ 300 um along the array and eight 5 um taps
xwl0 L0 VSS cparasitic c=3f         $ 15 um to a start and a stop input
xwl1 L1 VSS cparasitic c=3f         $ as xwl0
xwl2 L2 VSS cparasitic c=3f         $ as xwl0
xwl3 L3 VSS cparasitic c=3f         $ as xwl0
xwl4 L4 VSS cparasitic c=3f         $ as xwl0
xwl5 L5 VSS cparasitic c=3f         $ as xwl0
xwl6 L6 VSS cparasitic c=3f         $ as xwl0
xwl7 L7 VSS cparasitic c=3f         $ as xwl0

.ends lo_tree
