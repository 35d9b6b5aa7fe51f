fixtures of the core alone: switch bank and second-stage input as the core sees them at code +31
.include spice/trim_switches.sp
.include spice/second_stage.sp

vdd vdd 0 {vdd}

* switch bank at code +31, pins through 1 kohm; every port held at its level in the amplifier at typ
vpins pins 0 {vdd}
rts ts 0 1k
rtm4 pins tm4 1k
rtm3 pins tm3 1k
rtm2 pins tm2 1k
rtm1 pins tm1 1k
rtm0 pins tm0 1k
xbank vdd 0 ts tm4 tm3 tm2 tm1 tm0 dn dp
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ trim_switches

* side n carries the whole branch current through tap 31, side p through tap 0
idrain_n tn31 0 25u
idrain_p tp0 0 25u
vdn dn 0 {vdd-0.70} ac 0
vtn0 tn0 0 {vdd-0.50} ac 0
vtn15 tn15 0 {vdd-0.54} ac 0
vtn30 tn30 0 {vdd-0.58} ac 0
vdp dp 0 {vdd-0.70} ac 0
vtp1 tp1 0 {vdd-0.50} ac 0
vtp31 tp31 0 {vdd-0.50} ac 0
* the rest of the taps sit at their string's level
.param level_n=0.54
.param level_p=0.50
rhold_n1 tn1 held_n 1
rhold_n2 tn2 held_n 1
rhold_n3 tn3 held_n 1
rhold_n4 tn4 held_n 1
rhold_n5 tn5 held_n 1
rhold_n6 tn6 held_n 1
rhold_n7 tn7 held_n 1
rhold_n8 tn8 held_n 1
rhold_n9 tn9 held_n 1
rhold_n10 tn10 held_n 1
rhold_n11 tn11 held_n 1
rhold_n12 tn12 held_n 1
rhold_n13 tn13 held_n 1
rhold_n14 tn14 held_n 1
rhold_n16 tn16 held_n 1
rhold_n17 tn17 held_n 1
rhold_n18 tn18 held_n 1
rhold_n19 tn19 held_n 1
rhold_n20 tn20 held_n 1
rhold_n21 tn21 held_n 1
rhold_n22 tn22 held_n 1
rhold_n23 tn23 held_n 1
rhold_n24 tn24 held_n 1
rhold_n25 tn25 held_n 1
rhold_n26 tn26 held_n 1
rhold_n27 tn27 held_n 1
rhold_n28 tn28 held_n 1
rhold_n29 tn29 held_n 1
vheld_n held_n 0 {vdd-level_n}
rhold_p2 tp2 held_p 1
rhold_p3 tp3 held_p 1
rhold_p4 tp4 held_p 1
rhold_p5 tp5 held_p 1
rhold_p6 tp6 held_p 1
rhold_p7 tp7 held_p 1
rhold_p8 tp8 held_p 1
rhold_p9 tp9 held_p 1
rhold_p10 tp10 held_p 1
rhold_p11 tp11 held_p 1
rhold_p12 tp12 held_p 1
rhold_p13 tp13 held_p 1
rhold_p14 tp14 held_p 1
rhold_p15 tp15 held_p 1
rhold_p16 tp16 held_p 1
rhold_p17 tp17 held_p 1
rhold_p18 tp18 held_p 1
rhold_p19 tp19 held_p 1
rhold_p20 tp20 held_p 1
rhold_p21 tp21 held_p 1
rhold_p22 tp22 held_p 1
rhold_p23 tp23 held_p 1
rhold_p24 tp24 held_p 1
rhold_p25 tp25 held_p 1
rhold_p26 tp26 held_p 1
rhold_p27 tp27 held_p 1
rhold_p28 tp28 held_p 1
rhold_p29 tp29 held_p 1
rhold_p30 tp30 held_p 1
vheld_p held_p 0 {vdd-level_p}

* second stage with its inputs at the sense level and out2 held where cc holds it near the unity-gain frequency
bnbias 0 nbias i=5u*(temper+273.15)/300.15
xmnbias nbias nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vinm inm 0 {vdd-0.55} ac 0
vinp inp 0 {vdd-0.55} ac 0
vout2 out2 0 {vdd-0.80}
xsecond vdd 0 inm inp out2 nbias second_stage

.control
set noaskquit
op
* the branch current enters tn31 from dn through the one switch that is on
let r_on_ohm = (v(dn) - v(tn31)) / 25u
print r_on_ohm

* each port's capacitance at 3 MHz, near the core's load pole, with every other port held
foreach port vdn vtn0 vtn15 vtn30 vdp vtp1 vtp31 vinm vinp
  alter $port acmag=1
  ac lin 1 3meg 3meg
  let c_ff = -imag(i($port)) / (2*pi*3e6) * 1e15
  echo "$port c_ff=$&c_ff"
  alter $port acmag=0
  destroy all
end
.endc
.end
