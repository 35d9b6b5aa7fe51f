* intrim top cell
.subckt intrim vdd vss inp inn out ts tm4 tm3 tm2 tm1 tm0

xreference vdd vss nbias pbias ptat_ref
xcore vdd vss inp inn nbias pbias dn dp
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ input_stage
xswitches vdd vss ts tm4 tm3 tm2 tm1 tm0 dn dp
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ trim_switches
xsecond vdd vss tn31 tp31 out2 nbias second_stage
xoutput vdd vss out2 out nbias output_stage

* bias lines run past every block
xwire_nbias nbias vss cparasitic c=60f
xwire_pbias pbias vdd cparasitic c=30f

* sense lines from the core to the second stage
xwire_sense_n tn31 vss cparasitic c=15f
xwire_sense_p tp31 vss cparasitic c=15f

* cascode drains to the switch bank
xwire_drain_n dn vss cparasitic c=25f
xwire_drain_p dp vss cparasitic c=25f

xwire_out2 out2 vss cparasitic c=15f
xwire_out out vss cparasitic c=30f

* pins and inputs
xwire_inp inp vss cparasitic c=20f
xwire_inn inn vss cparasitic c=20f
xwire_ts ts vss cparasitic c=10f
xwire_tm4 tm4 vss cparasitic c=10f
xwire_tm3 tm3 vss cparasitic c=10f
xwire_tm2 tm2 vss cparasitic c=10f
xwire_tm1 tm1 vss cparasitic c=10f
xwire_tm0 tm0 vss cparasitic c=10f

* tap wires from the strings to the switch bank, written by tools/gen_trim.tcl
* 5 fF each, about 50 um of metal 2 from a tap to its switch; tn31 and tp31 carry the sense wires above
xwire_tn0 tn0 vss cparasitic c=5f
xwire_tn1 tn1 vss cparasitic c=5f
xwire_tn2 tn2 vss cparasitic c=5f
xwire_tn3 tn3 vss cparasitic c=5f
xwire_tn4 tn4 vss cparasitic c=5f
xwire_tn5 tn5 vss cparasitic c=5f
xwire_tn6 tn6 vss cparasitic c=5f
xwire_tn7 tn7 vss cparasitic c=5f
xwire_tn8 tn8 vss cparasitic c=5f
xwire_tn9 tn9 vss cparasitic c=5f
xwire_tn10 tn10 vss cparasitic c=5f
xwire_tn11 tn11 vss cparasitic c=5f
xwire_tn12 tn12 vss cparasitic c=5f
xwire_tn13 tn13 vss cparasitic c=5f
xwire_tn14 tn14 vss cparasitic c=5f
xwire_tn15 tn15 vss cparasitic c=5f
xwire_tn16 tn16 vss cparasitic c=5f
xwire_tn17 tn17 vss cparasitic c=5f
xwire_tn18 tn18 vss cparasitic c=5f
xwire_tn19 tn19 vss cparasitic c=5f
xwire_tn20 tn20 vss cparasitic c=5f
xwire_tn21 tn21 vss cparasitic c=5f
xwire_tn22 tn22 vss cparasitic c=5f
xwire_tn23 tn23 vss cparasitic c=5f
xwire_tn24 tn24 vss cparasitic c=5f
xwire_tn25 tn25 vss cparasitic c=5f
xwire_tn26 tn26 vss cparasitic c=5f
xwire_tn27 tn27 vss cparasitic c=5f
xwire_tn28 tn28 vss cparasitic c=5f
xwire_tn29 tn29 vss cparasitic c=5f
xwire_tn30 tn30 vss cparasitic c=5f
xwire_tp0 tp0 vss cparasitic c=5f
xwire_tp1 tp1 vss cparasitic c=5f
xwire_tp2 tp2 vss cparasitic c=5f
xwire_tp3 tp3 vss cparasitic c=5f
xwire_tp4 tp4 vss cparasitic c=5f
xwire_tp5 tp5 vss cparasitic c=5f
xwire_tp6 tp6 vss cparasitic c=5f
xwire_tp7 tp7 vss cparasitic c=5f
xwire_tp8 tp8 vss cparasitic c=5f
xwire_tp9 tp9 vss cparasitic c=5f
xwire_tp10 tp10 vss cparasitic c=5f
xwire_tp11 tp11 vss cparasitic c=5f
xwire_tp12 tp12 vss cparasitic c=5f
xwire_tp13 tp13 vss cparasitic c=5f
xwire_tp14 tp14 vss cparasitic c=5f
xwire_tp15 tp15 vss cparasitic c=5f
xwire_tp16 tp16 vss cparasitic c=5f
xwire_tp17 tp17 vss cparasitic c=5f
xwire_tp18 tp18 vss cparasitic c=5f
xwire_tp19 tp19 vss cparasitic c=5f
xwire_tp20 tp20 vss cparasitic c=5f
xwire_tp21 tp21 vss cparasitic c=5f
xwire_tp22 tp22 vss cparasitic c=5f
xwire_tp23 tp23 vss cparasitic c=5f
xwire_tp24 tp24 vss cparasitic c=5f
xwire_tp25 tp25 vss cparasitic c=5f
xwire_tp26 tp26 vss cparasitic c=5f
xwire_tp27 tp27 vss cparasitic c=5f
xwire_tp28 tp28 vss cparasitic c=5f
xwire_tp29 tp29 vss cparasitic c=5f
xwire_tp30 tp30 vss cparasitic c=5f
* end of tap wires
.ends intrim
