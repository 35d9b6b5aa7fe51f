* input_stage, extracted by Magic
.subckt input_stage vdd vss inp inn cn tail tn0 tn1 tn2
X0 cn inn tail vss npn13g2 nx=1
X1 tn_mid vdd vss rppd l=77.12u w=2u
X2 tn_mid tn0 vss rppd l=77.12u w=2u
X3 tn1 tn0 vss rppd l=6.15u w=20u
X4 tn1 tn2 vss rppd l=6.18u w=20u
X5 vss vss vss rppd l=7.01u w=20u
Cw0 tn0 vss 1.5e-15
.ends
