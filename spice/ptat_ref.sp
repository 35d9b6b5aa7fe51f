.subckt ptat_ref vdd vss nbias pbias

* delta-vbe cell
xq1 single single vss vss npn13G2 Nx=1 selft=0 ; unit emitter at iu, selft=0 as it dissipates under 5 uw
xq2 bank bank vss vss npn13G2 Nx=1 selft=0 ; eight separate instances for their own mismatch draws, selft=0 as xq1
xq3 bank bank vss vss npn13G2 Nx=1 selft=0
xq4 bank bank vss vss npn13G2 Nx=1 selft=0
xq5 bank bank vss vss npn13G2 Nx=1 selft=0
xq6 bank bank vss vss npn13G2 Nx=1 selft=0
xq7 bank bank vss vss npn13G2 Nx=1 selft=0
xq8 bank bank vss vss npn13G2 Nx=1 selft=0
xq9 bank bank vss vss npn13G2 Nx=1 selft=0
xr1 source bank vss rppd w=2u l=86.1u ; 11.16 kohm, width of the collector loads, length sets 5.00 ua in the pbias diode at typ

* nmos pair
xmn1 ngate ngate single vss sg13_hv_nmos w=20u l=16u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; l=16u because the xmn2 drain moves with vdd
xmn2 pbias ngate source vss sg13_hv_nmos w=20u l=16u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 320 um2 keeps the pair offset near 0.5 mv

* pmos mirror
xmp1 ngate pbias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit pmos, matches xmp2
xmp2 pbias pbias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit pmos diode, defines pbias

* nbias diode
xmp3 nbias pbias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit pmos, matches xmp2
xmn3 nbias nbias vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit nmos diode, defines nbias

* start-up
xmn4 kick nbias vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; quarter unit, releases kick only once iu is well up
xmp4 kick ngate vdd vdd sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, 0.14 ua once running
xmn5 pbias kick ngate vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; vgs near -1.8 v once running

* wire loads
xcw1 ngate vss cparasitic c=10f
xcw2 pbias vss cparasitic c=20f
xcw3 nbias vss cparasitic c=20f
xcw4 source vss cparasitic c=5f
xcw5 bank vss cparasitic c=5f
xcw6 kick vss cparasitic c=5f

.ends ptat_ref
