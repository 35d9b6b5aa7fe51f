* intrim startup: follower from a 10 us supply ramp
.include ../spice/intrim.sp

vsupply vdd 0 pwl 0 0 10u {vdd}
vmid mid 0 pwl 0 0 10u {vdd/2}

* input 0.25 V above vdd/2, rising with the supply
vinp inp_source 0 pwl 0 0 10u {vdd/2+0.25}
rsource_p inp_source inp 1k
rsource_n out inn 1k

xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim

rload out mid 10k
cload out mid 10p

* trim pins left open: the pull-downs hold code 0

.control
set noaskquit
* gear with a tighter reltol keeps the hv models and the npn13G2 from stalling; with the trtol of 1
* that the other benches take, the ramp stalled at 1.5 us on the input pair at ss, -40 C and 3.6 V,
* and the default of 7 is ample for a settling time read to 5 mV
option reltol=1e-4 trtol=7
tran 100n 150u 0 1u
let error = abs(v(out)-v(inp))
meas tran final_error_v find error at=150u
meas tran settled_s when error=5m cross=last
if final_error_v < 5m
  let settle_us = settled_s*1e6
  print settle_us
else
  echo "the follower never settled: its error at 150 us is $&final_error_v V"
end
.endc
.end
