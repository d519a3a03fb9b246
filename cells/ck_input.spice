* Clock input coupling
.subckt ck_input CKP CKN VCM CIP CIN VSS

* Couple the clock with the bottom plate on the pad side, where the 50 ohm source drives its parasitic.
xc1 CIP CKP cap_cmim w=13u l=13u ; 254 fF, about 10x the clock-pair gate so little swing is lost
xc2 CIN CKN cap_cmim w=13u l=13u ; matched to xc1

* feed the common mode
xr1 VCM CIP VSS rppd w=0.5u l=20u ; 10.4 k, with xc1 the corner is near 56 MHz
xr2 VCM CIN VSS rppd w=0.5u l=20u ; matched to xr1

* Estimated wire loads
xwcip CIP VSS cparasitic c=3f  $ 15 um to the divider clock pair
xwcin CIN VSS cparasitic c=3f  $ as xwcip

.ends ck_input
