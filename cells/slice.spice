* RF-DAC slice

* Phase-select mixer
.subckt slice_nand2 S C Y VDD VSS
xmps Y S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2            $ equal edges with the stack at tt, S input 1.7 um
xmpc Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1          $ code is static, only holds Y high
xmns Y S mid VSS sg13_lv_nmos w=0.7u l=0.13u ng=2          $ S on top, so mid already sits low when S rises
xmnc mid C VSS VSS sg13_lv_nmos w=1.38u l=0.13u ng=2       $ twice xmns, the static device adds little to the stack
.ends slice_nand2

* Combiner first level, two mixers a gate
* Each input drives the top of one stack and the bottom of the other, so every stack position sees the same edges.
.subckt slice_pair A B Y VDD VSS
xmpa Y A VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=2         $ equal edges with the stacks at tt, fanout about 1.7
xmpb Y B VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=2         $ as xmpa
xmna Y A mida VSS sg13_lv_nmos w=0.59u l=0.13u ng=1        $ two stacks of half width in parallel
xmnb mida B VSS VSS sg13_lv_nmos w=0.59u l=0.13u ng=1      $ as xmna
xmnc Y B midb VSS sg13_lv_nmos w=0.59u l=0.13u ng=1        $ as xmna, order swapped
xmnd midb A VSS VSS sg13_lv_nmos w=0.59u l=0.13u ng=1      $ as xmna, order swapped
.ends slice_pair

* Combiner second level, low while any quarter is on
.subckt slice_nor2 A B Y VDD VSS
xmpa Y A mida VDD sg13_lv_pmos w=0.92u l=0.13u ng=2        $ two stacks of half width, equal edges with xmna at tt
xmpb mida B VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=2      $ as xmpa
xmpc Y B midb VDD sg13_lv_pmos w=0.92u l=0.13u ng=2        $ as xmpa, order swapped
xmpd midb A VDD VDD sg13_lv_pmos w=0.92u l=0.13u ng=2      $ as xmpa, order swapped
xmna Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2         $ fanout about 1.6 into the first driver
xmnb Y B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=2         $ as xmna
.ends slice_nor2

.subckt slice S0 S1 S2 S3 C0 C1 C2 C3 OUT VDD VDDA VSS

* Mixers, one per stack position
xmix0 S0 C0 mix0 VDD VSS slice_nand2
xmix1 S1 C1 mix1 VDD VSS slice_nand2
xmix2 S2 C2 mix2 VDD VSS slice_nand2
xmix3 S3 C3 mix3 VDD VSS slice_nand2

* Combiner, two levels of two-high stacks
xpair01 mix0 mix1 pair01 VDD VSS slice_pair
xpair23 mix2 mix3 pair23 VDD VSS slice_pair
xsel pair01 pair23 select VDD VSS slice_nor2

* Tapered driver
* Fanout 1.6 to 1.7 a stage and 2.3 into the switch gates, the most that 12 mW of slice power allows.
xmd1n drive1 select VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 $ fanout 1.6
xmd1p drive1 select VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=2 $ equal edges at tt
xmd2n drive2 drive1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=2 $ fanout 1.7
xmd2p drive2 drive1 VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=2 $ equal edges at tt
xmd3n drive3 drive2 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 $ fanout 1.7
xmd3p drive3 drive2 VDD VDD sg13_lv_pmos w=3.52u l=0.13u ng=2 $ equal edges at tt
xmd4n drive drive3 VSS VSS sg13_lv_nmos w=2.62u l=0.13u ng=2 $ fanout 2.3 into the switch gates
xmd4p drive drive3 VDD VDD sg13_lv_pmos w=5.76u l=0.13u ng=4 $ equal edges at tt

* Switch on VDDA, drains shared
xmsn bottom drive VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2   $ 212 ohm at ss_hot, about 7 ohm for the array
xmsp bottom drive VDDA VDDA sg13_lv_pmos w=13.5u l=0.13u ng=6 $ triode resistance 2.7 times the NMOS at tt and ss

* Unit capacitor
xcu OUT bottom cap_cmim w=4.4u l=4.4u  $ 29.7 fF unit

.ends slice
