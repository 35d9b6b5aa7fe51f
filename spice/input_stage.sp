.subckt input_stage vdd vss inp inn nbias pbias dn dp
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31

* tail, ten units for the pair
xmtail tail nbias vss vss sg13_hv_nmos w=20u l=2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* cascodes, 13 fingers at 2 uA carry 25 uA plus the bleed
* the short channel keeps vgs, and with it the bootstrap node, low for the headroom of the bootstrap source
xmcn dn gate cn vss sg13_hv_nmos w=26u l=0.5u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u
xmcp dp gate cp vss sg13_hv_nmos w=26u l=0.5u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u

* bleeds, the tail's W/L over 50 for about 1 uA of PTAT current
* 4u/20u rather than 0.4u/2u: the same current with 100 times the gate area, so their flicker noise at 1 kHz falls from 7.3 to 0.7 nV/rtHz at the input
xmbn cn nbias vss vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbp cp nbias vss vss sg13_hv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* drain clamps, gate on the top tap of the other string
* off at balance, where the gate sits only the switch and segment drop above the drain; once the other side
* carries no current its tap rises to vdd, and 4u/1u then holds the drain near vdd - 1.2 V with the whole tail
* two 2u units a side as drawn; tools/core_netlist.tcl gives the extracted units these names for probes
xmclampn1 vdd tp0 dn vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmclampn2 vdd tp0 dn vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmclampp1 vdd tn0 dp vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmclampp2 vdd tn0 dp vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode bootstrap, two units
* the replica runs at the cascode's finger density, and its npn13G2 below run at the pair's density, so the pair's vce is one vbe
xmboot gate pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmrep gate gate replica vss sg13_hv_nmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* the bootstrap current returns through the tail node, so a sink of its own keeps 50 uA in the pair
xmtailrep tail nbias vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* input pair and bootstrap replica, written by tools/gen_trim.tcl
* self-heating is off (selft=0): a device dissipates under 1 uW, and the thermal model stalls runs at zero current or in the cold
* side n
xqn0 cn inn tail vss npn13G2 Nx=1 selft=0
xqn1 cn inn tail vss npn13G2 Nx=1 selft=0
xqn2 cn inn tail vss npn13G2 Nx=1 selft=0
xqn3 cn inn tail vss npn13G2 Nx=1 selft=0
xqn4 cn inn tail vss npn13G2 Nx=1 selft=0
xqn5 cn inn tail vss npn13G2 Nx=1 selft=0
xqn6 cn inn tail vss npn13G2 Nx=1 selft=0
xqn7 cn inn tail vss npn13G2 Nx=1 selft=0
xqn8 cn inn tail vss npn13G2 Nx=1 selft=0
xqn9 cn inn tail vss npn13G2 Nx=1 selft=0
xqn10 cn inn tail vss npn13G2 Nx=1 selft=0
xqn11 cn inn tail vss npn13G2 Nx=1 selft=0
xqn12 cn inn tail vss npn13G2 Nx=1 selft=0
xqn13 cn inn tail vss npn13G2 Nx=1 selft=0
xqn14 cn inn tail vss npn13G2 Nx=1 selft=0
xqn15 cn inn tail vss npn13G2 Nx=1 selft=0
xqn16 cn inn tail vss npn13G2 Nx=1 selft=0
xqn17 cn inn tail vss npn13G2 Nx=1 selft=0
xqn18 cn inn tail vss npn13G2 Nx=1 selft=0
xqn19 cn inn tail vss npn13G2 Nx=1 selft=0
xqn20 cn inn tail vss npn13G2 Nx=1 selft=0
xqn21 cn inn tail vss npn13G2 Nx=1 selft=0
xqn22 cn inn tail vss npn13G2 Nx=1 selft=0
xqn23 cn inn tail vss npn13G2 Nx=1 selft=0
xqn24 cn inn tail vss npn13G2 Nx=1 selft=0
xqn25 cn inn tail vss npn13G2 Nx=1 selft=0
xqn26 cn inn tail vss npn13G2 Nx=1 selft=0
xqn27 cn inn tail vss npn13G2 Nx=1 selft=0
xqn28 cn inn tail vss npn13G2 Nx=1 selft=0
xqn29 cn inn tail vss npn13G2 Nx=1 selft=0
xqn30 cn inn tail vss npn13G2 Nx=1 selft=0
xqn31 cn inn tail vss npn13G2 Nx=1 selft=0
xqn32 cn inn tail vss npn13G2 Nx=1 selft=0
xqn33 cn inn tail vss npn13G2 Nx=1 selft=0
xqn34 cn inn tail vss npn13G2 Nx=1 selft=0
xqn35 cn inn tail vss npn13G2 Nx=1 selft=0
xqn36 cn inn tail vss npn13G2 Nx=1 selft=0
xqn37 cn inn tail vss npn13G2 Nx=1 selft=0
xqn38 cn inn tail vss npn13G2 Nx=1 selft=0
xqn39 cn inn tail vss npn13G2 Nx=1 selft=0
xqn40 cn inn tail vss npn13G2 Nx=1 selft=0
xqn41 cn inn tail vss npn13G2 Nx=1 selft=0
xqn42 cn inn tail vss npn13G2 Nx=1 selft=0
xqn43 cn inn tail vss npn13G2 Nx=1 selft=0
xqn44 cn inn tail vss npn13G2 Nx=1 selft=0
xqn45 cn inn tail vss npn13G2 Nx=1 selft=0
xqn46 cn inn tail vss npn13G2 Nx=1 selft=0
xqn47 cn inn tail vss npn13G2 Nx=1 selft=0
* side p
xqp0 cp inp tail vss npn13G2 Nx=1 selft=0
xqp1 cp inp tail vss npn13G2 Nx=1 selft=0
xqp2 cp inp tail vss npn13G2 Nx=1 selft=0
xqp3 cp inp tail vss npn13G2 Nx=1 selft=0
xqp4 cp inp tail vss npn13G2 Nx=1 selft=0
xqp5 cp inp tail vss npn13G2 Nx=1 selft=0
xqp6 cp inp tail vss npn13G2 Nx=1 selft=0
xqp7 cp inp tail vss npn13G2 Nx=1 selft=0
xqp8 cp inp tail vss npn13G2 Nx=1 selft=0
xqp9 cp inp tail vss npn13G2 Nx=1 selft=0
xqp10 cp inp tail vss npn13G2 Nx=1 selft=0
xqp11 cp inp tail vss npn13G2 Nx=1 selft=0
xqp12 cp inp tail vss npn13G2 Nx=1 selft=0
xqp13 cp inp tail vss npn13G2 Nx=1 selft=0
xqp14 cp inp tail vss npn13G2 Nx=1 selft=0
xqp15 cp inp tail vss npn13G2 Nx=1 selft=0
xqp16 cp inp tail vss npn13G2 Nx=1 selft=0
xqp17 cp inp tail vss npn13G2 Nx=1 selft=0
xqp18 cp inp tail vss npn13G2 Nx=1 selft=0
xqp19 cp inp tail vss npn13G2 Nx=1 selft=0
xqp20 cp inp tail vss npn13G2 Nx=1 selft=0
xqp21 cp inp tail vss npn13G2 Nx=1 selft=0
xqp22 cp inp tail vss npn13G2 Nx=1 selft=0
xqp23 cp inp tail vss npn13G2 Nx=1 selft=0
xqp24 cp inp tail vss npn13G2 Nx=1 selft=0
xqp25 cp inp tail vss npn13G2 Nx=1 selft=0
xqp26 cp inp tail vss npn13G2 Nx=1 selft=0
xqp27 cp inp tail vss npn13G2 Nx=1 selft=0
xqp28 cp inp tail vss npn13G2 Nx=1 selft=0
xqp29 cp inp tail vss npn13G2 Nx=1 selft=0
xqp30 cp inp tail vss npn13G2 Nx=1 selft=0
xqp31 cp inp tail vss npn13G2 Nx=1 selft=0
xqp32 cp inp tail vss npn13G2 Nx=1 selft=0
xqp33 cp inp tail vss npn13G2 Nx=1 selft=0
xqp34 cp inp tail vss npn13G2 Nx=1 selft=0
xqp35 cp inp tail vss npn13G2 Nx=1 selft=0
xqp36 cp inp tail vss npn13G2 Nx=1 selft=0
xqp37 cp inp tail vss npn13G2 Nx=1 selft=0
xqp38 cp inp tail vss npn13G2 Nx=1 selft=0
xqp39 cp inp tail vss npn13G2 Nx=1 selft=0
xqp40 cp inp tail vss npn13G2 Nx=1 selft=0
xqp41 cp inp tail vss npn13G2 Nx=1 selft=0
xqp42 cp inp tail vss npn13G2 Nx=1 selft=0
xqp43 cp inp tail vss npn13G2 Nx=1 selft=0
xqp44 cp inp tail vss npn13G2 Nx=1 selft=0
xqp45 cp inp tail vss npn13G2 Nx=1 selft=0
xqp46 cp inp tail vss npn13G2 Nx=1 selft=0
xqp47 cp inp tail vss npn13G2 Nx=1 selft=0
* replica
xqrep0 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep1 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep2 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep3 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep4 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep5 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep6 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep7 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep8 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep9 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep10 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep11 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep12 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep13 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep14 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep15 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep16 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep17 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep18 replica replica tail vss npn13G2 Nx=1 selft=0
xqrep19 replica replica tail vss npn13G2 Nx=1 selft=0
* end of input pair and bootstrap replica

* trim strings, written by tools/gen_trim.tcl
* side n, segment k is RT * 0.00417 * (1 + 0.00417)^k
xrtop_n1 vdd tn_mid vss rppd w=2u l=77.115u b=0 ; 10000.0 ohm
xrtop_n2 tn_mid tn0 vss rppd w=2u l=77.115u b=0 ; 10000.0 ohm
xrseg_n0 tn0 tn1 vss rppd w=20u l=6.150u b=0 ; 83.40 ohm
xrseg_n1 tn1 tn2 vss rppd w=20u l=6.175u b=0 ; 83.75 ohm
xrseg_n2 tn2 tn3 vss rppd w=20u l=6.205u b=0 ; 84.10 ohm
xrseg_n3 tn3 tn4 vss rppd w=20u l=6.230u b=0 ; 84.45 ohm
xrseg_n4 tn4 tn5 vss rppd w=20u l=6.260u b=0 ; 84.80 ohm
xrseg_n5 tn5 tn6 vss rppd w=20u l=6.285u b=0 ; 85.15 ohm
xrseg_n6 tn6 tn7 vss rppd w=20u l=6.310u b=0 ; 85.51 ohm
xrseg_n7 tn7 tn8 vss rppd w=20u l=6.340u b=0 ; 85.87 ohm
xrseg_n8 tn8 tn9 vss rppd w=20u l=6.365u b=0 ; 86.22 ohm
xrseg_n9 tn9 tn10 vss rppd w=20u l=6.395u b=0 ; 86.58 ohm
xrseg_n10 tn10 tn11 vss rppd w=20u l=6.425u b=0 ; 86.94 ohm
xrseg_n11 tn11 tn12 vss rppd w=20u l=6.450u b=0 ; 87.31 ohm
xrseg_n12 tn12 tn13 vss rppd w=20u l=6.480u b=0 ; 87.67 ohm
xrseg_n13 tn13 tn14 vss rppd w=20u l=6.505u b=0 ; 88.04 ohm
xrseg_n14 tn14 tn15 vss rppd w=20u l=6.535u b=0 ; 88.40 ohm
xrseg_n15 tn15 tn16 vss rppd w=20u l=6.565u b=0 ; 88.77 ohm
xrseg_n16 tn16 tn17 vss rppd w=20u l=6.590u b=0 ; 89.14 ohm
xrseg_n17 tn17 tn18 vss rppd w=20u l=6.620u b=0 ; 89.51 ohm
xrseg_n18 tn18 tn19 vss rppd w=20u l=6.650u b=0 ; 89.89 ohm
xrseg_n19 tn19 tn20 vss rppd w=20u l=6.680u b=0 ; 90.26 ohm
xrseg_n20 tn20 tn21 vss rppd w=20u l=6.705u b=0 ; 90.64 ohm
xrseg_n21 tn21 tn22 vss rppd w=20u l=6.735u b=0 ; 91.02 ohm
xrseg_n22 tn22 tn23 vss rppd w=20u l=6.765u b=0 ; 91.40 ohm
xrseg_n23 tn23 tn24 vss rppd w=20u l=6.795u b=0 ; 91.78 ohm
xrseg_n24 tn24 tn25 vss rppd w=20u l=6.825u b=0 ; 92.16 ohm
xrseg_n25 tn25 tn26 vss rppd w=20u l=6.855u b=0 ; 92.54 ohm
xrseg_n26 tn26 tn27 vss rppd w=20u l=6.885u b=0 ; 92.93 ohm
xrseg_n27 tn27 tn28 vss rppd w=20u l=6.915u b=0 ; 93.32 ohm
xrseg_n28 tn28 tn29 vss rppd w=20u l=6.945u b=0 ; 93.71 ohm
xrseg_n29 tn29 tn30 vss rppd w=20u l=6.975u b=0 ; 94.10 ohm
xrseg_n30 tn30 tn31 vss rppd w=20u l=7.005u b=0 ; 94.49 ohm
* side p, segment k is RT * 0.00417 * (1 + 0.00417)^k
xrtop_p1 vdd tp_mid vss rppd w=2u l=77.115u b=0 ; 10000.0 ohm
xrtop_p2 tp_mid tp0 vss rppd w=2u l=77.115u b=0 ; 10000.0 ohm
xrseg_p0 tp0 tp1 vss rppd w=20u l=6.150u b=0 ; 83.40 ohm
xrseg_p1 tp1 tp2 vss rppd w=20u l=6.175u b=0 ; 83.75 ohm
xrseg_p2 tp2 tp3 vss rppd w=20u l=6.205u b=0 ; 84.10 ohm
xrseg_p3 tp3 tp4 vss rppd w=20u l=6.230u b=0 ; 84.45 ohm
xrseg_p4 tp4 tp5 vss rppd w=20u l=6.260u b=0 ; 84.80 ohm
xrseg_p5 tp5 tp6 vss rppd w=20u l=6.285u b=0 ; 85.15 ohm
xrseg_p6 tp6 tp7 vss rppd w=20u l=6.310u b=0 ; 85.51 ohm
xrseg_p7 tp7 tp8 vss rppd w=20u l=6.340u b=0 ; 85.87 ohm
xrseg_p8 tp8 tp9 vss rppd w=20u l=6.365u b=0 ; 86.22 ohm
xrseg_p9 tp9 tp10 vss rppd w=20u l=6.395u b=0 ; 86.58 ohm
xrseg_p10 tp10 tp11 vss rppd w=20u l=6.425u b=0 ; 86.94 ohm
xrseg_p11 tp11 tp12 vss rppd w=20u l=6.450u b=0 ; 87.31 ohm
xrseg_p12 tp12 tp13 vss rppd w=20u l=6.480u b=0 ; 87.67 ohm
xrseg_p13 tp13 tp14 vss rppd w=20u l=6.505u b=0 ; 88.04 ohm
xrseg_p14 tp14 tp15 vss rppd w=20u l=6.535u b=0 ; 88.40 ohm
xrseg_p15 tp15 tp16 vss rppd w=20u l=6.565u b=0 ; 88.77 ohm
xrseg_p16 tp16 tp17 vss rppd w=20u l=6.590u b=0 ; 89.14 ohm
xrseg_p17 tp17 tp18 vss rppd w=20u l=6.620u b=0 ; 89.51 ohm
xrseg_p18 tp18 tp19 vss rppd w=20u l=6.650u b=0 ; 89.89 ohm
xrseg_p19 tp19 tp20 vss rppd w=20u l=6.680u b=0 ; 90.26 ohm
xrseg_p20 tp20 tp21 vss rppd w=20u l=6.705u b=0 ; 90.64 ohm
xrseg_p21 tp21 tp22 vss rppd w=20u l=6.735u b=0 ; 91.02 ohm
xrseg_p22 tp22 tp23 vss rppd w=20u l=6.765u b=0 ; 91.40 ohm
xrseg_p23 tp23 tp24 vss rppd w=20u l=6.795u b=0 ; 91.78 ohm
xrseg_p24 tp24 tp25 vss rppd w=20u l=6.825u b=0 ; 92.16 ohm
xrseg_p25 tp25 tp26 vss rppd w=20u l=6.855u b=0 ; 92.54 ohm
xrseg_p26 tp26 tp27 vss rppd w=20u l=6.885u b=0 ; 92.93 ohm
xrseg_p27 tp27 tp28 vss rppd w=20u l=6.915u b=0 ; 93.32 ohm
xrseg_p28 tp28 tp29 vss rppd w=20u l=6.945u b=0 ; 93.71 ohm
xrseg_p29 tp29 tp30 vss rppd w=20u l=6.975u b=0 ; 94.10 ohm
xrseg_p30 tp30 tp31 vss rppd w=20u l=7.005u b=0 ; 94.49 ohm
* end of trim strings

.ends input_stage
