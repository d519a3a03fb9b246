* RF-DAC slice

* Phase-select mixer
.subckt slice_nand2 S C Y VDD VSS
xmps Y S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=2          $ small, a 50% clock needs no fast edge
xmpc Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1          $ code is static, only holds Y high
xmns Y S mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=2          $ S on top, so mid already sits low when S rises
xmnc mid C VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2          $ twice xmns, the static device adds little to the stack
.ends slice_nand2

* Second mux level, the selected clock again
* Each input drives the top of one stack and the bottom of the other, so both clocks see the same edges.
.subckt slice_pair A B Y VDD VSS
xmpa Y A VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2          $ equal edges with the stacks at tt
xmpb Y B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2          $ as xmpa
xmna Y A mida VSS sg13_lv_nmos w=0.45u l=0.13u ng=1        $ two stacks of half width in parallel
xmnb mida B VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1      $ as xmna
xmnc Y B midb VSS sg13_lv_nmos w=0.45u l=0.13u ng=1        $ as xmna, order swapped
xmnd midb A VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1      $ as xmna, order swapped
.ends slice_pair

* Clock select, the start or stop clock of the quarter that the code picks
.subckt slice_mux SA SB CA CB Y VDD VSS
xmixa SA CA mixa VDD VSS slice_nand2
xmixb SB CB mixb VDD VSS slice_nand2
xpair mixa mixb Y VDD VSS slice_pair
.ends slice_mux

* Quarter gate, low from a start edge to the next stop edge
.subckt slice_quarter START STOPB Y VDD VSS
xmps Y START VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=2     $ holds only, START falls after the quarter
xmpp Y STOPB VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2     $ sets the end, weaker than the stack to widen
xmns Y START mid VSS sg13_lv_nmos w=1.2u l=0.13u ng=2      $ start on top, so mid already sits low when it rises
xmnp mid STOPB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2    $ as xmns
.ends slice_quarter

.subckt slice P1 P2 P3 P4 T1 T2 T3 T4 OUT VDD VDDA VSS

* Start and stop clocks, I quarter 1 or 3 and Q quarter 2 or 4
xistart P1 P3 T1 T3 istart VDD VSS slice_mux
xistop P2 P4 T1 T3 istop VDD VSS slice_mux
xqstart P2 P4 T2 T4 qstart VDD VSS slice_mux
xqstop P3 P1 T2 T4 qstop VDD VSS slice_mux

* Invert the stop clocks. A quarter ends one inverter delay after the next one starts, which is the
* handover overlap.
xmin istopb istop VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=2  $ fanout 1 into the quarter gate
xmip istopb istop VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2  $ equal edges at tt
xmqn qstopb qstop VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=2  $ as xmin
xmqp qstopb qstop VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2  $ as xmip

* Form the I and Q quarters in their own gates, so an arc edge always meets the same partner states, and
* merge them
xiquarter istart istopb iquarter VDD VSS slice_quarter
xqquarter qstart qstopb qquarter VDD VSS slice_quarter
xmma select iquarter VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2   $ fanout 1.9 into the first driver
xmmb select qquarter VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2   $ as xmma
xmmc select iquarter merge VSS sg13_lv_nmos w=1.2u l=0.13u ng=2  $ trailing edge, slower than xmma to widen
xmmd merge qquarter VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2     $ as xmmc
xmme select qquarter mergeb VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 $ as xmmc, order swapped
xmmf mergeb iquarter VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2    $ as xmmc, order swapped

* Tapered driver
xmd1n drive1 select VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=2 $ fanout 1.7
xmd1p drive1 select VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=2 $ equal edges at tt
xmd2n drive2 drive1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 $ fanout 1.7
xmd2p drive2 drive1 VDD VDD sg13_lv_pmos w=3.52u l=0.13u ng=2 $ equal edges at tt
xmd3n drive drive2 VSS VSS sg13_lv_nmos w=2.62u l=0.13u ng=2 $ fanout 2.2 into the switch gates
xmd3p drive drive2 VDD VDD sg13_lv_pmos w=5.76u l=0.13u ng=4 $ equal edges at tt

* Switch on VDDA, drains shared
xmsn bottom drive VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2   $ 212 ohm at ss_hot, about 7 ohm for the array
xmsp bottom drive VDDA VDDA sg13_lv_pmos w=13.5u l=0.13u ng=6 $ triode resistance 2.7 times the NMOS at tt and ss

* Unit capacitor
xcu OUT bottom cap_cmim w=4.4u l=4.4u  $ 29.7 fF unit

.ends slice
