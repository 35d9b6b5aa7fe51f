* intrim supply: supply current from a transient after start-up
.include ../spice/intrim.sp

vsupply vdd 0 pwl 0 0 10u {vdd}
vmid mid 0 pwl 0 0 10u {vdd/2}

vinp inp_source mid 0
rsource_p inp_source inp 1k
rsource_n out inn 1k

xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim

rload out mid 10k
cload out mid 10p

* trim pins left open: the pull-downs hold code 0

.control
set noaskquit
* gear with a tighter reltol keeps the hv models and the npn13G2 from stalling
option reltol=1e-4
tran 100n 100u 0 1u
meas tran supply_a avg i(vsupply) from=60u to=100u
let idd_ua = -supply_a*1e6
print idd_ua
.endc
.end
