* intrim steer: input pair fully steered each way, open loop
.include ../spice/intrim.sp
* klu is many times faster on the whole amplifier, and safe here, since no noise analysis runs
.options klu

vsupply vdd 0 pwl 0 0 10u {vdd}
vmid mid 0 pwl 0 0 10u {vdd/2}

* differential input about vdd/2 through 1 kOhm, 100 ns edges
* levels (V): +0.1, +0.5, -0.1, -0.5 at code +31, then -0.5, -0.1, +0.1, +0.5 at code -31
vdiff diff 0 pwl 0 0.1 16u 0.1 16.1u 0.5 22u 0.5 22.1u -0.1 28u -0.1 28.1u -0.5
+ 40u -0.5 40.1u -0.1 46u -0.1 46.1u 0.1 52u 0.1 52.1u 0.5
einp inp_source mid diff 0 0.5
einn inn_source mid diff 0 -0.5
rsource_p inp_source inp 1k
rsource_n inn_source inn 1k

xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim

rload out mid 10k
cload out mid 10p

* trim pins through 1 kOhm: code +31, the sign pin rises at 34 us for code -31
vsign sign 0 pwl 0 0 34u 0 34.1u {vdd}
rts sign ts 1k
rtm4 vdd tm4 1k
rtm3 vdd tm3 1k
rtm2 vdd tm2 1k
rtm1 vdd tm1 1k
rtm0 vdd tm0 1k

.control
set noaskquit
save xamp.xcore.cn xamp.xcore.cp xamp.xcore.tail
* gear with a tighter reltol keeps the hv models and the npn13G2 from stalling
option reltol=1e-4
tran 100n 58u

* each code loads one side with its whole string, the worst case for that side
* once the input steers the tail into it; every level is read whole, from 2 us
* after the ramp on, so the input steps and the code change at 34 us count too
* a measure that fails leaves -1, which fails the row
let vce_n = v(xamp.xcore.cn) - v(xamp.xcore.tail)
let vce_p = v(xamp.xcore.cp) - v(xamp.xcore.tail)
let vce_min_v = 10
let level_start = 12
foreach level_end 16 22 28 34 40 46 52 58
  let window_start = level_start * 1e-6
  let window_end = $level_end * 1e-6
  let level_start = $level_end
  let level_n = -1
  let level_p = -1
  meas tran level_n min vce_n from=$&window_start to=$&window_end
  meas tran level_p min vce_p from=$&window_start to=$&window_end
  let vce_min_v = min(vce_min_v, min(level_n, level_p))
end
print vce_min_v
.endc
.end
