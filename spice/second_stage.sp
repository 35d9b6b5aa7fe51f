.subckt second_stage vdd vss inm inp out2 nbias

* input pair
xm1 out2 inm s1 vss sg13_hv_nmos w=60u l=6u ng=2 as=20.4p ad=11.4p ps=121.36u pd=60.76u ; 360 um2 trades flicker and vt sigma against input capacitance, l=6u for output resistance
xm2 mg inp s2 vss sg13_hv_nmos w=60u l=6u ng=2 as=20.4p ad=11.4p ps=121.36u pd=60.76u ; same as xm1
xr1 s1 tail vss rppd w=2u l=220u ; 28.5k sets gm2 near 20 uS, w=2u for matching
xr2 s2 tail vss rppd w=2u l=220u ; same as xr1

* tail
xmt tail nbias vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 2 units, 10 uA

* mirror load
xm3 mg mg p3 vdd sg13_hv_pmos w=40u l=1.2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; weak inversion for low vsg and low flicker, short l keeps the mirror pole near 10 MHz
xm4 out2 mg p4 vdd sg13_hv_pmos w=40u l=1.2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; same as xm3
xr3 vdd p3 vss rppd w=2u l=270u ; 35k, gm r near 2.5, a larger drop would pull mg further below out2
xr4 vdd p4 vss rppd w=2u l=270u ; same as xr3

* wire loads
xcw1 tail vss cparasitic c=10f
xcw2 s1 vss cparasitic c=5f
xcw3 s2 vss cparasitic c=5f
xcw4 mg vss cparasitic c=15f
xcw5 out2 vss cparasitic c=15f
xcw6 p3 vss cparasitic c=5f
xcw7 p4 vss cparasitic c=5f

.ends second_stage
