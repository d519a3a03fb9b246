* Quarter pulse gates
.subckt pulse25 LI LIB LQ LQB EN PH1 PH2 PH3 PH4 VDD VSS

* invert the enable
xmn enb EN VSS VSS sg13_lv_nmos w=1u l=0.13u         $ static
xmp enb EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2    $ lifts 36 um of disable gates within a period

* Start each pulse on the rise of its own clock and end it on the rise of the next, so only rising
* edges set the pulse and the clock duty cycle drops out of the width and the handover.
xgate1 LI LQ enb PH1 VDD VSS pulse25_gate
xgate2 LQ LIB enb PH2 VDD VSS pulse25_gate
xgate3 LIB LQB enb PH3 VDD VSS pulse25_gate
xgate4 LQB LI enb PH4 VDD VSS pulse25_gate

.ends pulse25

.subckt pulse25_gate START NEXT ENB Y VDD VSS

* Invert the next clock in a NOR with the disable. Its fall ends the pulse one gate delay after the next
* pulse starts, which is the handover overlap.
xmn1 stop NEXT VSS VSS sg13_lv_nmos w=1.9u l=0.13u ng=2  $ sets the overlap, sized for the narrowing in the drawn slice chain
xmn2 stop ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u        $ static hold
xmp1 stop NEXT hold VDD sg13_lv_pmos w=6u l=0.13u ng=2   $ stop must be high before START rises, at 58% duty at ss_hot
xmp2 hold ENB VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4    $ static, wide so xmp1 alone sets the rise

* Put stop on top of the stack, so that START rises with stop already fully on
xmn3 nand stop mid VSS sg13_lv_nmos w=3u l=0.13u ng=2     $ two high
xmn4 mid START VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2     $ as xmn3, sets the pulse start
xmp3 nand stop VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2   $ sets the pulse end, trims the overlap
xmp4 nand START VDD VDD sg13_lv_pmos w=0.3u l=0.13u       $ holds only, START falls after the pulse

* drive the four mixers
xmn5 Y nand VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2   $ fanout 2 into four mixers and the line
xmp5 Y nand VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2   $ weaker rise, the start path is the short one

* Estimated wire loads
xwstop stop VSS cparasitic c=1f  $ 5 um inside the gate
xwnand nand VSS cparasitic c=1f  $ 5 um inside the gate

.ends pulse25_gate
