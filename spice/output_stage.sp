.subckt output_stage vdd vss out2 out nbias

* common source and sink
xmo out out2 vdd vdd sg13_hv_pmos w=400u l=0.8u ng=20 as=82p ad=76p ps=448.2u pd=407.6u ; gm 2.4 mS at 250 uA for 24 dB into 10k, moderate inversion keeps vsg within 0.2 V of the mirror's
xms out nbias vss vss sg13_hv_nmos w=100u l=2u ng=50 as=19.6p ad=19p ps=123.6u pd=119u ; 50 units, 250 uA

* miller compensation
xcc1 out2 cz cap_cmim w=75u l=75u ; three plates at the MIM.g limit give 25.3 pF
xcc2 out2 cz cap_cmim w=75u l=75u
xcc3 out2 cz cap_cmim w=75u l=75u
xrz cz out vss rppd w=2u l=23u ; 3.0k puts the left-half-plane zero near 2.4 MHz, under the first-stage pole of the drawn core (about 4 MHz), whose lag it cancels

* wire loads
* the cz load includes the bottom plates of the mim capacitors to substrate
xcw1 out2 vss cparasitic c=20f
xcw2 out vss cparasitic c=40f
xcw3 cz vss cparasitic c=150f

.ends output_stage
