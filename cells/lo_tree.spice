* LO distribution tree

* P/N alternates between 2.15 and 2.3 so the pulse keeps its width at tt (within 4 ps over eight stages).
* At ss the 10 to 90% edges take half the pulse width and this tree loses the pulse, which is open.

.subckt lo_tree_root A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=3.25u l=0.13u ng=2  $ fanout 1.6 into the feed, sets the pulse former load
xmp Y A VDD VDD sg13_lv_pmos w=6.99u l=0.13u ng=4  $ 2.15 times the NMOS, keeps the width
.ends lo_tree_root

.subckt lo_tree_feed A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=4.9u l=0.13u ng=2  $ fanout 1.6 into the next stage
xmp Y A VDD VDD sg13_lv_pmos w=11.27u l=0.13u ng=4  $ 2.3 times the NMOS, keeps the width
.ends lo_tree_feed

.subckt lo_tree_trunk A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=7.4u l=0.13u ng=4  $ fanout 1.6 into the trunk wire and two branches
xmp Y A VDD VDD sg13_lv_pmos w=15.91u l=0.13u ng=4  $ 2.15 times the NMOS, keeps the width
.ends lo_tree_trunk

.subckt lo_tree_branch A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=4.3u l=0.13u ng=2  $ fanout 1.6 into the next stage
xmp Y A VDD VDD sg13_lv_pmos w=9.89u l=0.13u ng=4  $ 2.3 times the NMOS, keeps the width
.ends lo_tree_branch

.subckt lo_tree_limb A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=2  $ fanout 1.6 into two twigs and the wire
xmp Y A VDD VDD sg13_lv_pmos w=6.02u l=0.13u ng=2  $ 2.15 times the NMOS, keeps the width
.ends lo_tree_limb

.subckt lo_tree_twig A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=1.9u l=0.13u ng=2  $ fanout 1.6 into the next stage
xmp Y A VDD VDD sg13_lv_pmos w=4.37u l=0.13u ng=2  $ 2.3 times the NMOS, keeps the width
.ends lo_tree_twig

.subckt lo_tree_stem A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1  $ fanout 1.6 into two leaves
xmp Y A VDD VDD sg13_lv_pmos w=2.37u l=0.13u ng=2  $ 2.15 times the NMOS, keeps the width
.ends lo_tree_stem

.subckt lo_tree_leaf A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1  $ fanout 1.6 into the next stage
xmp Y A VDD VDD sg13_lv_pmos w=1.84u l=0.13u ng=2  $ 2.3 times the NMOS, keeps the width
.ends lo_tree_leaf

.subckt lo_tree IN L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15 L16 L17 L18 L19 L20 L21 L22 L23 L24 L25 L26 L27 L28 L29 L30 L31 VDD VSS

* Root and feed next to the pulse former
xroot IN root VDD VSS lo_tree_root
xfeed root feed VDD VSS lo_tree_feed

* Trunk across the array centre
xtrunk feed trunk VDD VSS lo_tree_trunk

* Branches at the quarter points
xbranch0 trunk branch0 VDD VSS lo_tree_branch
xbranch1 trunk branch1 VDD VSS lo_tree_branch

* Limbs, one per eight slices
xlimb0 branch0 limb0 VDD VSS lo_tree_limb
xlimb1 branch0 limb1 VDD VSS lo_tree_limb
xlimb2 branch1 limb2 VDD VSS lo_tree_limb
xlimb3 branch1 limb3 VDD VSS lo_tree_limb

* Twigs, one per four slices
xtwig0 limb0 twig0 VDD VSS lo_tree_twig
xtwig1 limb0 twig1 VDD VSS lo_tree_twig
xtwig2 limb1 twig2 VDD VSS lo_tree_twig
xtwig3 limb1 twig3 VDD VSS lo_tree_twig
xtwig4 limb2 twig4 VDD VSS lo_tree_twig
xtwig5 limb2 twig5 VDD VSS lo_tree_twig
xtwig6 limb3 twig6 VDD VSS lo_tree_twig
xtwig7 limb3 twig7 VDD VSS lo_tree_twig

* Stems, one per two slices
xstem0 twig0 stem0 VDD VSS lo_tree_stem
xstem1 twig0 stem1 VDD VSS lo_tree_stem
xstem2 twig1 stem2 VDD VSS lo_tree_stem
xstem3 twig1 stem3 VDD VSS lo_tree_stem
xstem4 twig2 stem4 VDD VSS lo_tree_stem
xstem5 twig2 stem5 VDD VSS lo_tree_stem
xstem6 twig3 stem6 VDD VSS lo_tree_stem
xstem7 twig3 stem7 VDD VSS lo_tree_stem
xstem8 twig4 stem8 VDD VSS lo_tree_stem
xstem9 twig4 stem9 VDD VSS lo_tree_stem
xstem10 twig5 stem10 VDD VSS lo_tree_stem
xstem11 twig5 stem11 VDD VSS lo_tree_stem
xstem12 twig6 stem12 VDD VSS lo_tree_stem
xstem13 twig6 stem13 VDD VSS lo_tree_stem
xstem14 twig7 stem14 VDD VSS lo_tree_stem
xstem15 twig7 stem15 VDD VSS lo_tree_stem

* Leaves, one per slice
xleaf0 stem0 L0 VDD VSS lo_tree_leaf
xleaf1 stem0 L1 VDD VSS lo_tree_leaf
xleaf2 stem1 L2 VDD VSS lo_tree_leaf
xleaf3 stem1 L3 VDD VSS lo_tree_leaf
xleaf4 stem2 L4 VDD VSS lo_tree_leaf
xleaf5 stem2 L5 VDD VSS lo_tree_leaf
xleaf6 stem3 L6 VDD VSS lo_tree_leaf
xleaf7 stem3 L7 VDD VSS lo_tree_leaf
xleaf8 stem4 L8 VDD VSS lo_tree_leaf
xleaf9 stem4 L9 VDD VSS lo_tree_leaf
xleaf10 stem5 L10 VDD VSS lo_tree_leaf
xleaf11 stem5 L11 VDD VSS lo_tree_leaf
xleaf12 stem6 L12 VDD VSS lo_tree_leaf
xleaf13 stem6 L13 VDD VSS lo_tree_leaf
xleaf14 stem7 L14 VDD VSS lo_tree_leaf
xleaf15 stem7 L15 VDD VSS lo_tree_leaf
xleaf16 stem8 L16 VDD VSS lo_tree_leaf
xleaf17 stem8 L17 VDD VSS lo_tree_leaf
xleaf18 stem9 L18 VDD VSS lo_tree_leaf
xleaf19 stem9 L19 VDD VSS lo_tree_leaf
xleaf20 stem10 L20 VDD VSS lo_tree_leaf
xleaf21 stem10 L21 VDD VSS lo_tree_leaf
xleaf22 stem11 L22 VDD VSS lo_tree_leaf
xleaf23 stem11 L23 VDD VSS lo_tree_leaf
xleaf24 stem12 L24 VDD VSS lo_tree_leaf
xleaf25 stem12 L25 VDD VSS lo_tree_leaf
xleaf26 stem13 L26 VDD VSS lo_tree_leaf
xleaf27 stem13 L27 VDD VSS lo_tree_leaf
xleaf28 stem14 L28 VDD VSS lo_tree_leaf
xleaf29 stem14 L29 VDD VSS lo_tree_leaf
xleaf30 stem15 L30 VDD VSS lo_tree_leaf
xleaf31 stem15 L31 VDD VSS lo_tree_leaf

* Wire loads at 0.2 fF/um
xwroot root VSS cparasitic c=2f  $ 10 um of branch
xwfeed feed VSS cparasitic c=2f  $ 10 um of branch
xwtrunk trunk VSS cparasitic c=19f  $ 95 um of branch
xwbranch0 branch0 VSS cparasitic c=7f  $ 35 um of branch
xwbranch1 branch1 VSS cparasitic c=7f  $ 35 um of branch
xwlimb0 limb0 VSS cparasitic c=7f  $ 35 um of branch
xwlimb1 limb1 VSS cparasitic c=7f  $ 35 um of branch
xwlimb2 limb2 VSS cparasitic c=7f  $ 35 um of branch
xwlimb3 limb3 VSS cparasitic c=7f  $ 35 um of branch
xwtwig0 twig0 VSS cparasitic c=5f  $ 25 um of branch
xwtwig1 twig1 VSS cparasitic c=5f  $ 25 um of branch
xwtwig2 twig2 VSS cparasitic c=5f  $ 25 um of branch
xwtwig3 twig3 VSS cparasitic c=5f  $ 25 um of branch
xwtwig4 twig4 VSS cparasitic c=5f  $ 25 um of branch
xwtwig5 twig5 VSS cparasitic c=5f  $ 25 um of branch
xwtwig6 twig6 VSS cparasitic c=5f  $ 25 um of branch
xwtwig7 twig7 VSS cparasitic c=5f  $ 25 um of branch
xwstem0 stem0 VSS cparasitic c=2f  $ 10 um of branch
xwstem1 stem1 VSS cparasitic c=2f  $ 10 um of branch
xwstem2 stem2 VSS cparasitic c=2f  $ 10 um of branch
xwstem3 stem3 VSS cparasitic c=2f  $ 10 um of branch
xwstem4 stem4 VSS cparasitic c=2f  $ 10 um of branch
xwstem5 stem5 VSS cparasitic c=2f  $ 10 um of branch
xwstem6 stem6 VSS cparasitic c=2f  $ 10 um of branch
xwstem7 stem7 VSS cparasitic c=2f  $ 10 um of branch
xwstem8 stem8 VSS cparasitic c=2f  $ 10 um of branch
xwstem9 stem9 VSS cparasitic c=2f  $ 10 um of branch
xwstem10 stem10 VSS cparasitic c=2f  $ 10 um of branch
xwstem11 stem11 VSS cparasitic c=2f  $ 10 um of branch
xwstem12 stem12 VSS cparasitic c=2f  $ 10 um of branch
xwstem13 stem13 VSS cparasitic c=2f  $ 10 um of branch
xwstem14 stem14 VSS cparasitic c=2f  $ 10 um of branch
xwstem15 stem15 VSS cparasitic c=2f  $ 10 um of branch
xwl0 L0 VSS cparasitic c=1f  $ 5 um of branch
xwl1 L1 VSS cparasitic c=1f  $ 5 um of branch
xwl2 L2 VSS cparasitic c=1f  $ 5 um of branch
xwl3 L3 VSS cparasitic c=1f  $ 5 um of branch
xwl4 L4 VSS cparasitic c=1f  $ 5 um of branch
xwl5 L5 VSS cparasitic c=1f  $ 5 um of branch
xwl6 L6 VSS cparasitic c=1f  $ 5 um of branch
xwl7 L7 VSS cparasitic c=1f  $ 5 um of branch
xwl8 L8 VSS cparasitic c=1f  $ 5 um of branch
xwl9 L9 VSS cparasitic c=1f  $ 5 um of branch
xwl10 L10 VSS cparasitic c=1f  $ 5 um of branch
xwl11 L11 VSS cparasitic c=1f  $ 5 um of branch
xwl12 L12 VSS cparasitic c=1f  $ 5 um of branch
xwl13 L13 VSS cparasitic c=1f  $ 5 um of branch
xwl14 L14 VSS cparasitic c=1f  $ 5 um of branch
xwl15 L15 VSS cparasitic c=1f  $ 5 um of branch
xwl16 L16 VSS cparasitic c=1f  $ 5 um of branch
xwl17 L17 VSS cparasitic c=1f  $ 5 um of branch
xwl18 L18 VSS cparasitic c=1f  $ 5 um of branch
xwl19 L19 VSS cparasitic c=1f  $ 5 um of branch
xwl20 L20 VSS cparasitic c=1f  $ 5 um of branch
xwl21 L21 VSS cparasitic c=1f  $ 5 um of branch
xwl22 L22 VSS cparasitic c=1f  $ 5 um of branch
xwl23 L23 VSS cparasitic c=1f  $ 5 um of branch
xwl24 L24 VSS cparasitic c=1f  $ 5 um of branch
xwl25 L25 VSS cparasitic c=1f  $ 5 um of branch
xwl26 L26 VSS cparasitic c=1f  $ 5 um of branch
xwl27 L27 VSS cparasitic c=1f  $ 5 um of branch
xwl28 L28 VSS cparasitic c=1f  $ 5 um of branch
xwl29 L29 VSS cparasitic c=1f  $ 5 um of branch
xwl30 L30 VSS cparasitic c=1f  $ 5 um of branch
xwl31 L31 VSS cparasitic c=1f  $ 5 um of branch

.ends lo_tree
