* input_stage, extracted by Magic
.subckt input_stage vdd vss inp inn cn cp tail dn dp tp0 tn0
X0 cn inn tail vss npn13g2 nx=1
X1 cp inp tail vss npn13g2 nx=1
X2 cn vss tail vss sg13_hv_nmos w=2u l=0.5u
X3 vss vss vss vss npn13g2 nx=1
X4 vss vss vss rppd l=7.01u w=20u
X5 tail tail tail vss npn13g2 nx=1
X6 dn tp0 vdd vss sg13_hv_nmos w=2u l=1u
X7 vdd tn0 dp vss sg13_hv_nmos w=2u l=1u
X8 vdd tp0 dn vss sg13_hv_nmos w=2u l=1u
X9 dn gate cn vss sg13_hv_nmos w=2u l=0.5u
Cw0 cn vss 1.5e-15
.ends
