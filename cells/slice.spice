* RF-DAC slice

* Select enable, high while EN is high, TOFF is low and TA or TB is high. Static between code changes.
.subckt slice_enable EN TA TB TOFF E VDD VSS
xmna x TA mid VSS sg13_lv_nmos w=0.3u l=0.13u   $ static, smallest contacted width
xmnb x TB mid VSS sg13_lv_nmos w=0.3u l=0.13u   $ as xmna
xmne mid EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as xmna
xmpa x TA stack VDD sg13_lv_pmos w=0.3u l=0.13u $ as xmna
xmpb stack TB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as xmna
xmpe x EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ as xmna
xmno E x VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ as xmna
xmnf E TOFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as xmna
xmpo E x pull VDD sg13_lv_pmos w=0.3u l=0.13u  $ as xmna
xmpf pull TOFF VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as xmna
.ends slice_enable

* Phase-select mixer, low while the enable is high and its clock or its force input is high
.subckt slice_mixer CK F E Y VDD VSS
xmnc Y CK mid VSS sg13_lv_nmos w=0.6u l=0.13u    $ light load on the group line
xmnf Y F mid VSS sg13_lv_nmos w=0.3u l=0.13u     $ static force
xmne mid E VSS VSS sg13_lv_nmos w=1.2u l=0.13u   $ static foot, twice xmnc
xmpc Y CK stack VDD sg13_lv_pmos w=1.2u l=0.13u  $ twice xmnc, equal edges at tt
xmpf stack F VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ static, twice xmpc
xmpe Y E VDD VDD sg13_lv_pmos w=0.3u l=0.13u     $ static hold while disabled
.ends slice_mixer

* Select gate, NAND of the two mixers with split stacks, so both inputs see each stack position
.subckt slice_select A B Y VDD VSS
xmpa Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u     $ fanout 3 into the first driver
xmpb Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u     $ as xmpa
xmna Y A mida VSS sg13_lv_nmos w=0.4u l=0.13u    $ two stacks of half width in parallel
xmnb mida B VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ as xmna
xmnc Y B midb VSS sg13_lv_nmos w=0.4u l=0.13u    $ as xmna, order swapped
xmnd midb A VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ as xmna, order swapped
.ends slice_select

* Select driver, two inverters tapered into the quarter gate
.subckt slice_driver IN OUT VDD VSS
xm1n mid IN VSS VSS sg13_lv_nmos w=1.2u l=0.13u       $ fanout 3
xm1p mid IN VDD VDD sg13_lv_pmos w=2.4u l=0.13u       $ twice xm1n
xm2n OUT mid VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2   $ fanout 1.3, so the kick of the quarter gate settles within the quarter
xm2p OUT mid VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2   $ strong rise, so the quarter opens on a fast edge
.ends slice_driver

* Quarter gate, NAND of the I and Q selects with split stacks, driving the switch gates
.subckt slice_quarter A B Y VDD VSS
xmpa Y A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2  $ fast close, so two-quarter arcs stay near half a period
xmpb Y B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2  $ as xmpa
xmna Y A mida VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ two stacks, together as strong as a 3 um inverter
xmnb mida B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ as xmna
xmnc Y B midb VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ as xmna, order swapped
xmnd midb A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ as xmna, order swapped
.ends slice_quarter

.subckt slice LI LIB LQ LQB T1 T2 T3 T4 EN OUT VDD VDDA VSS

* Static decode of the quarter codes
xea1 EN T1 T2 T3 ea1 VDD VSS slice_enable
xea3 EN T3 T4 T1 ea3 VDD VSS slice_enable
xeb4 EN T4 T1 T2 eb4 VDD VSS slice_enable
xeb2 EN T2 T3 T4 eb2 VDD VSS slice_enable

* I select: LI, LIB, high or low
xma1 LI T4 ea1 ma1 VDD VSS slice_mixer
xma3 LIB T2 ea3 ma3 VDD VSS slice_mixer
xsa ma1 ma3 sa VDD VSS slice_select
xda sa a VDD VSS slice_driver

* Q select: LQB, LQ, high or low
xmb4 LQB T3 eb4 mb4 VDD VSS slice_mixer
xmb2 LQ T1 eb2 mb2 VDD VSS slice_mixer
xsb mb4 mb2 sb VDD VSS slice_select
xdb sb b VDD VSS slice_driver

* Quarter gate into the switch
xq a b drive VDD VSS slice_quarter

* Switch on VDDA, drains shared
xmsn bottom drive VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2  $ fast plate fall, 0.8 dB more diagonal power at tt and 1.08 V than 3 um
xmsp bottom drive VDDA VDDA sg13_lv_pmos w=7u l=0.13u ng=4 $ 7 um keeps the switch-gate load, and so the slice power, within budget

* Unit capacitor
xcu OUT bottom cap_cmim w=4.4u l=4.4u  $ 29.7 fF unit

.ends slice
