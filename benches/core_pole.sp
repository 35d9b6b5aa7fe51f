* input_stage alone: first-stage load pole at code +31, with the blocks around it as fixtures
.include ../spice/input_stage.sp

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* bias: a ptat current of 5 uA at 27 C, the reference's unit, into copies of its nbias and pbias
* diodes (xmn3 and xmp2 of spice/ptat_ref.sp); the wire loads are the top cell's bias lines
bnbias 0 nbias i=5u*(temper+273.15)/300.15
xmnbias nbias nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
bpbias pbias 0 i=5u*(temper+273.15)/300.15
xmpbias pbias pbias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcwire_nbias nbias 0 cparasitic c=60f
xcwire_pbias pbias vdd cparasitic c=30f

* inputs at vdd/2 through equal source resistance; the servo holds the sense nodes level at dc
* and is open above a microhertz, as the follower's loop holds them in the amplifier. It moves
* inn by 10 mV at most, because with more the operating point at -40 C settled with the pair off
* and both strings at vdd, where the sense nodes are level too
vinp inp_source mid dc 0 ac 1
rsource_p inp_source inp 1k
rsource_n servo inn 1k
bservo servo_drive mid v = 0.01 * tanh(1e5 * (v(tn31) - v(tp31)))
lservo servo_drive servo 1e9
cservo servo mid 1

* switch bank at code +31: side n enters its string at tap 31 and side p at tap 0, each through one
* switch of 3.64 kOhm; every port carries the bank's capacitance and the top cell's wire to it
* (benches/blocks/core_fixtures_tb.sp at typ: dn and dp 46.0 fF, each tap 0.97 fF); the sense taps
* tn31 and tp31 have the sense wires below in place of a tap wire
rswitch_n dn tn31 3.64k
rswitch_p dp tp0 3.64k
xcbank_dn dn 0 cparasitic c=46f
xcbank_dp dp 0 cparasitic c=46f
xcwire_dn dn 0 cparasitic c=25f
xcwire_dp dp 0 cparasitic c=25f
.param tap_farads=5.97f
xctap_n0 tn0 0 cparasitic c={tap_farads}
xctap_n1 tn1 0 cparasitic c={tap_farads}
xctap_n2 tn2 0 cparasitic c={tap_farads}
xctap_n3 tn3 0 cparasitic c={tap_farads}
xctap_n4 tn4 0 cparasitic c={tap_farads}
xctap_n5 tn5 0 cparasitic c={tap_farads}
xctap_n6 tn6 0 cparasitic c={tap_farads}
xctap_n7 tn7 0 cparasitic c={tap_farads}
xctap_n8 tn8 0 cparasitic c={tap_farads}
xctap_n9 tn9 0 cparasitic c={tap_farads}
xctap_n10 tn10 0 cparasitic c={tap_farads}
xctap_n11 tn11 0 cparasitic c={tap_farads}
xctap_n12 tn12 0 cparasitic c={tap_farads}
xctap_n13 tn13 0 cparasitic c={tap_farads}
xctap_n14 tn14 0 cparasitic c={tap_farads}
xctap_n15 tn15 0 cparasitic c={tap_farads}
xctap_n16 tn16 0 cparasitic c={tap_farads}
xctap_n17 tn17 0 cparasitic c={tap_farads}
xctap_n18 tn18 0 cparasitic c={tap_farads}
xctap_n19 tn19 0 cparasitic c={tap_farads}
xctap_n20 tn20 0 cparasitic c={tap_farads}
xctap_n21 tn21 0 cparasitic c={tap_farads}
xctap_n22 tn22 0 cparasitic c={tap_farads}
xctap_n23 tn23 0 cparasitic c={tap_farads}
xctap_n24 tn24 0 cparasitic c={tap_farads}
xctap_n25 tn25 0 cparasitic c={tap_farads}
xctap_n26 tn26 0 cparasitic c={tap_farads}
xctap_n27 tn27 0 cparasitic c={tap_farads}
xctap_n28 tn28 0 cparasitic c={tap_farads}
xctap_n29 tn29 0 cparasitic c={tap_farads}
xctap_n30 tn30 0 cparasitic c={tap_farads}
xctap_n31 tn31 0 cparasitic c=0.97f
xctap_p0 tp0 0 cparasitic c={tap_farads}
xctap_p1 tp1 0 cparasitic c={tap_farads}
xctap_p2 tp2 0 cparasitic c={tap_farads}
xctap_p3 tp3 0 cparasitic c={tap_farads}
xctap_p4 tp4 0 cparasitic c={tap_farads}
xctap_p5 tp5 0 cparasitic c={tap_farads}
xctap_p6 tp6 0 cparasitic c={tap_farads}
xctap_p7 tp7 0 cparasitic c={tap_farads}
xctap_p8 tp8 0 cparasitic c={tap_farads}
xctap_p9 tp9 0 cparasitic c={tap_farads}
xctap_p10 tp10 0 cparasitic c={tap_farads}
xctap_p11 tp11 0 cparasitic c={tap_farads}
xctap_p12 tp12 0 cparasitic c={tap_farads}
xctap_p13 tp13 0 cparasitic c={tap_farads}
xctap_p14 tp14 0 cparasitic c={tap_farads}
xctap_p15 tp15 0 cparasitic c={tap_farads}
xctap_p16 tp16 0 cparasitic c={tap_farads}
xctap_p17 tp17 0 cparasitic c={tap_farads}
xctap_p18 tp18 0 cparasitic c={tap_farads}
xctap_p19 tp19 0 cparasitic c={tap_farads}
xctap_p20 tp20 0 cparasitic c={tap_farads}
xctap_p21 tp21 0 cparasitic c={tap_farads}
xctap_p22 tp22 0 cparasitic c={tap_farads}
xctap_p23 tp23 0 cparasitic c={tap_farads}
xctap_p24 tp24 0 cparasitic c={tap_farads}
xctap_p25 tp25 0 cparasitic c={tap_farads}
xctap_p26 tp26 0 cparasitic c={tap_farads}
xctap_p27 tp27 0 cparasitic c={tap_farads}
xctap_p28 tp28 0 cparasitic c={tap_farads}
xctap_p29 tp29 0 cparasitic c={tap_farads}
xctap_p30 tp30 0 cparasitic c={tap_farads}
xctap_p31 tp31 0 cparasitic c=0.97f

* second stage: the gate capacitance of its pair at the sense nodes, seen with out2 held by cc
* (benches/blocks/core_fixtures_tb.sp at typ: 376 fF at inm, 390 fF at inp), and the sense wires
xcsecond_n tn31 0 cparasitic c=376f
xcsecond_p tp31 0 cparasitic c=390f
xcwire_sense_n tn31 0 cparasitic c=15f
xcwire_sense_p tp31 0 cparasitic c=15f

xcore vdd 0 inp inn nbias pbias dn dp
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ input_stage

.control
set noaskquit
op
let sense_v = v(tn31) - v(tp31)
print sense_v

* the load node tn31 carries the first-stage gain, and its -3 dB point is the pole
ac dec 50 1k 1g
let gain = mag(v(tn31) / (v(inp) - v(inn)))
let gain_low = gain[0]
let gain_corner = gain_low / sqrt(2)
meas ac pole_hz when gain = $&gain_corner fall=1
let pole1_mhz = pole_hz / 1e6
print gain_low pole1_mhz
.endc
.end
