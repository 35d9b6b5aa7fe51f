* intrim bias: input bias current in unity gain, from a transient after start-up
.include ../spice/intrim.sp

vsupply vdd 0 pwl 0 0 10u {vdd}
vmid mid 0 pwl 0 0 10u {vdd/2}

vinp inp_source mid 0
rsource_p inp_source inp 1k
vsense_n out out_sense 0
rsource_n out_sense inn 1k

xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim

rload out mid 10k
cload out mid 10p

* trim pins left open: the pull-downs hold code 0

.control
set noaskquit
* The closed loop's operating point at full supply needs source stepping, which fails at
* -40 C, so the amplifier starts from its supply ramp at the corner's own temperature and
* the currents are averaged once it has settled.
* gear with a tighter reltol keeps the hv models and the npn13G2 from stalling
option reltol=1e-4
tran 100n 100u
meas tran bias_p avg i(vinp) from=60u to=100u
meas tran bias_n avg i(vsense_n) from=60u to=100u
let ib_na = max(abs(bias_p), abs(bias_n))*1e9
print bias_p bias_n ib_na
.endc
.end
