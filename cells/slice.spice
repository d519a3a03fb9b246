* RF-DAC slice

* Phase-select mixer
.subckt slice_nand2 S C Y VDD VSS
xmps Y S VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=2    $ trailing edge of the low pulse, leaf load kept small
xmpc Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1    $ code is static, only holds Y high
xmns Y S mid VSS sg13_lv_nmos w=1.6u l=0.13u ng=2    $ two-stack pull-down into the NAND4 gates
xmnc mid C VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2  $ equal to xmns so the stack is symmetric
.ends slice_nand2

* Quarter combiner
.subckt slice_nand4 A0 A1 A2 A3 Y VDD VSS
xmp0 Y A0 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2   $ leading edge must also charge the stack at position 3
xmp1 Y A1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2   $ as xmp0
xmp2 Y A2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2   $ as xmp0
xmp3 Y A3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2   $ as xmp0
xmn0 Y A0 n1 VSS sg13_lv_nmos w=2u l=0.13u ng=2    $ narrow to keep the internal stack nodes small
xmn1 n1 A1 n2 VSS sg13_lv_nmos w=2u l=0.13u ng=2   $ as xmn0
xmn2 n2 A2 n3 VSS sg13_lv_nmos w=2u l=0.13u ng=2   $ as xmn0
xmn3 n3 A3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2  $ as xmn0
.ends slice_nand4

.subckt slice S0 S1 S2 S3 C0 C1 C2 C3 OUT VDD VDDA VSS

* Mixers, one per quarter
xmix0 S0 C0 mix0 VDD VSS slice_nand2
xmix1 S1 C1 mix1 VDD VSS slice_nand2
xmix2 S2 C2 mix2 VDD VSS slice_nand2
xmix3 S3 C3 mix3 VDD VSS slice_nand2

* Combiner, stack position s takes mixer s
xsel mix0 mix1 mix2 mix3 select VDD VSS slice_nand4

* Tapered driver
* The P/N ratios of the second and third stage are uneven on purpose. They take
* back part of the width that the slow four-stack fall adds to the pulse.
xmd1n drive1 select VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2   $ light load on the self-loaded NAND4
xmd1p drive1 select VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2   $ light load on the self-loaded NAND4
xmd2n drive2 drive1 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2   $ fast trailing edge trims the width
xmd2p drive2 drive1 VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=2   $ weak leading edge trims the width
xmd3n drive drive2 VSS VSS sg13_lv_nmos w=2.9u l=0.13u ng=2    $ weak leading edge trims the width
xmd3p drive drive2 VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=2    $ turns the switch NMOS on, FO about 1.5

* Switch on VDDA
xmsn bottom drive VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2     $ 170 ohm at tt, 5.3 ohm for the array
xmsp bottom drive VDDA VDDA sg13_lv_pmos w=11u l=0.13u ng=4  $ on-resistance within 10% of xmsn

* Unit capacitor
xcu OUT bottom cap_cmim w=4.4u l=4.4u  $ 29.7 fF unit

* Local wiring
xwselect select VSS cparasitic c=0.5f  $ 2.5 um from the NAND4 to the driver
xwdrive drive VSS cparasitic c=2f  $ 10 um across both switch gates
xwbottom bottom VSS cparasitic c=2f  $ 10 um from the switch drains to the plate

.ends slice
