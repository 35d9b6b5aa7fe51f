* intrim function: gain-of-10 stage from the supply ramp
.include ../spice/intrim.sp
* klu, as in the steer bench: at -40 C the sparse solver took five times as long an iteration
.options klu

vsupply vdd 0 pwl 0 0 10u {vdd}
vmid mid 0 pwl 0 0 10u {vdd/2}

* input staircase about vdd/2 through 1 kOhm, 100 ns edges
* levels (mV): 0, +20, -50, -100, +50, 0; the 150 mV step is at 110 us
vstep inp_source mid pwl 0 0 50u 0 50.1u 20m 70u 20m 70.1u -50m 90u -50m 90.1u -100m
+ 110u -100m 110.1u 50m 130u 50m 130.1u 0
rsource inp_source inp 1k

xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim

* feedback: nine units over one, so the ratio holds at every corner
xfeedback1 out f1 vss_bulk rppd w=2u l=20u
xfeedback2 f1 f2 vss_bulk rppd w=2u l=20u
xfeedback3 f2 f3 vss_bulk rppd w=2u l=20u
xfeedback4 f3 f4 vss_bulk rppd w=2u l=20u
xfeedback5 f4 f5 vss_bulk rppd w=2u l=20u
xfeedback6 f5 f6 vss_bulk rppd w=2u l=20u
xfeedback7 f6 f7 vss_bulk rppd w=2u l=20u
xfeedback8 f7 f8 vss_bulk rppd w=2u l=20u
xfeedback9 f8 inn vss_bulk rppd w=2u l=20u
xground inn mid vss_bulk rppd w=2u l=20u
vbulk vss_bulk 0 0

rload out mid 10k
cload out mid 10p

* trim pins: code -21 from 20 us to 25 us, then code 0 again, 100 ns edges
vsign ts_drive 0 pwl 0 0 20u 0 20.1u {vdd} 25u {vdd} 25.1u 0
vbits bits_drive 0 pwl 0 0 20u 0 20.1u {vdd} 25u {vdd} 25.1u 0
rts ts_drive ts 1k
rtm4 bits_drive tm4 1k
rtm3 tm3 0 1k
rtm2 bits_drive tm2 1k
rtm1 tm1 0 1k
rtm0 bits_drive tm0 1k

.control
set noaskquit
* gear with a tighter reltol keeps the hv models and the npn13G2 from stalling; the default trtol of
* 7 gives the figures of trtol=1 at every corner, the pin edge at ff, wcs, 85 C and 3.0 V included
option reltol=1e-4 trtol=7
tran 100n 150u

* static error at the end of each level, input-referred
let gain = 10
let error_in = (v(out)-v(mid))/gain - (v(inp_source)-v(mid))
meas tran error_0 find error_in at=49.5u
meas tran error_1 find error_in at=69.5u
meas tran error_2 find error_in at=89.5u
meas tran error_3 find error_in at=109.5u
meas tran error_4 find error_in at=129.5u
meas tran error_5 find error_in at=149.5u
let worst = max(abs(error_0), abs(error_1))
let worst = max(worst, abs(error_2))
let worst = max(worst, abs(error_3))
let worst = max(worst, abs(error_4))
let worst = max(worst, abs(error_5))
let error_uv = worst*1e6
print error_uv

* settling to 0.1 % of the 150 mV step (1.5 V at the output)
meas tran out_final find v(out) at=129.5u
let band = 1.5*1e-3
let distance = abs(v(out)-out_final)
meas tran settled_s when distance=band cross=last from=110u to=129.5u
let settle_us = (settled_s - 110u)*1e6
print settle_us

* largest vce of any npn13g2, ramp and steps included
let vce_pair_n = v(xamp.xcore.cn) - v(xamp.xcore.tail)
let vce_pair_p = v(xamp.xcore.cp) - v(xamp.xcore.tail)
let vce_replica = v(xamp.xcore.replica) - v(xamp.xcore.tail)
let vce_single = v(xamp.xreference.single)
let vce_bank = v(xamp.xreference.bank)
meas tran vce_pair_n_v max vce_pair_n
meas tran vce_pair_p_v max vce_pair_p
meas tran vce_replica_v max vce_replica
meas tran vce_single_v max vce_single
meas tran vce_bank_v max vce_bank
let vce_max_v = max(vce_pair_n_v, vce_pair_p_v)
let vce_max_v = max(vce_max_v, vce_replica_v)
let vce_max_v = max(vce_max_v, vce_single_v)
let vce_max_v = max(vce_max_v, vce_bank_v)
print vce_max_v
.endc
.end
