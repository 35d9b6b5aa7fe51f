second_stage and output_stage behind a first-stage stand-in, gain of 10, 150 mV steps
.include spice/second_stage.sp
.include spice/output_stage.sp

.param iside={25u*260/rsh_rppd}
.param step=150m

vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}

* bias stand-in
* the reference makes VT ln8 / R with R of rppd, so the unit current follows 1/rsh_rppd as well as temperature
bnb 0 nb i={5u*260/rsh_rppd}*(temper+273.15)/300.15
xnb nb nb vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first-stage stand-in at code 0, large-signal
xrtn vdd tn vss rppd w=2u l=153.6u
xrtp vdd tp vss rppd w=2u l=153.6u
ctn tn 0 0.6p
ctp tp 0 0.6p
bitn tn 0 i={iside}*(temper+273.15)/300.15*(1-tanh(v(ampp,ampn)/(2*8.617333e-5*(temper+273.15))))
bitp tp 0 i={iside}*(temper+273.15)/300.15*(1+tanh(v(ampp,ampn)/(2*8.617333e-5*(temper+273.15))))

* input steps through 1 kOhm with 100 ns edges, gain of 10 about VDD/2
vin src 0 pwl(0 {vdd/2-step/2} 2u {vdd/2-step/2} 2.1u {vdd/2+step/2} 22u {vdd/2+step/2} 22.1u {vdd/2-step/2})
rsrc src ampp 1k
rfeedback out ampn 9k
rground ampn mid 1k

xstage2 vdd vss tn tp out2 nb second_stage
xstage3 vdd vss out2 out nb output_stage
rload out mid 10k
cload out 0 10p

.nodeset v(out)={vdd/2-5*step} v(ampn)={vdd/2-step/2}
.options method=gear reltol=1e-4
.control
tran 5n 42u
meas tran out_low find v(out) at=1.99u
meas tran out_high find v(out) at=21.99u
meas tran out_final find v(out) at=41.99u
let step_out = out_high-out_low
let err_up = abs(v(out)-out_high)
let err_down = abs(v(out)-out_final)
let band = 1e-3*step_out
meas tran t_up_last when err_up=band cross=last from=2.05u to=21.99u
meas tran t_down_last when err_down=band cross=last from=22.05u to=41.99u
let settle_up_us = 1e6*(t_up_last-2.05u)
let settle_down_us = 1e6*(t_down_last-22.05u)
meas tran t20_up when v(out)={out_low+0.2*step_out} rise=1 from=2u
meas tran t80_up when v(out)={out_high-0.2*step_out} rise=1 from=2u
meas tran t80_down when v(out)={out_high-0.2*step_out} fall=1 from=22u
meas tran t20_down when v(out)={out_low+0.2*step_out} fall=1 from=22u
let slew_up_v_per_us = 0.6*step_out/(t80_up-t20_up)/1e6
let slew_down_v_per_us = 0.6*step_out/(t20_down-t80_down)/1e6
meas tran out2_min min v(out2)
meas tran out2_max max v(out2)
meas tran out_min min v(out)
print step_out settle_up_us settle_down_us slew_up_v_per_us slew_down_v_per_us
.endc
.end
