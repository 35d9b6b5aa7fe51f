* intrim register: trim_reg shifts and loads code +5 into the follower's trim pins
.include ../spice/intrim.sp

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* follower with equal source resistance at both inputs
rsource_p mid inp 1k
rsource_n out inn 1k
xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim
rload out mid 10k
cload out mid 10p

* trim_reg in Icarus (make logic): reset from 250 ns, code +5 shifted in at 10 MHz from 3 us, load edge at 5 us.
* The output delay of 150 ns exceeds the largest timestep, so d_cosim never cuts a step back in time, which Icarus cannot follow.
ahost null [ts_bit tm4_bit tm3_bit tm2_bit tm1_bit tm0_bit] host
.model host d_cosim simulation="ivlng" delay=150n sim_args=["$ROOT/build/logic/trim_host.vvp"]

* level shifters to vdd with 100 ns edges; a bit that is unknown before the reset is held low, as the pull-downs would
ashifter [ts_bit tm4_bit tm3_bit tm2_bit tm1_bit tm0_bit] [ts_drive tm4_drive tm3_drive tm2_drive tm1_drive tm0_drive] shifter
.model shifter dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100n t_fall=100n
rts ts_drive ts 1k
rtm4 tm4_drive tm4 1k
rtm3 tm3_drive tm3 1k
rtm2 tm2_drive tm2 1k
rtm1 tm1_drive tm1 1k
rtm0 tm0_drive tm0 1k

* the run's temperature, for the size of a step
btemperature temperature 0 v=temper

* node guesses at code 0
.include nodeset.spice
.control
set noaskquit
* gear with a tighter reltol keeps the hv models and the npn13G2 from stalling
option reltol=1e-4 gminsteps=0
tran 100n 27u 0 100n

* offset as a tester reads it, before the shift and at the end, in steps of VT ln(1.0045) (116 uV at 27 C)
let vos = v(out) - v(mid)
meas tran vos_before avg vos from=2u to=3u
meas tran vos_after avg vos from=26u to=27u
meas tran celsius avg v(temperature) from=2u to=3u
let step = 8.617333e-5*(celsius + 273.15)*ln(1.0045)
let move_steps = (vos_before - vos_after)/step
print move_steps

* pins that rose above a tenth of vdd while the chain shifted under code 0
let limit = 0.1*mean(v(vdd))
let ts_level = abs(v(ts))
let tm4_level = abs(v(tm4))
let tm3_level = abs(v(tm3))
let tm2_level = abs(v(tm2))
let tm1_level = abs(v(tm1))
let tm0_level = abs(v(tm0))
meas tran ts_shift max ts_level from=2.9u to=4.95u
meas tran tm4_shift max tm4_level from=2.9u to=4.95u
meas tran tm3_shift max tm3_level from=2.9u to=4.95u
meas tran tm2_shift max tm2_level from=2.9u to=4.95u
meas tran tm1_shift max tm1_level from=2.9u to=4.95u
meas tran tm0_shift max tm0_level from=2.9u to=4.95u
let pins_moved = (ts_shift gt limit) + (tm4_shift gt limit) + (tm3_shift gt limit) + (tm2_shift gt limit) + (tm1_shift gt limit) + (tm0_shift gt limit)
print pins_moved

* settled within a quarter step of the final offset, from the load edge at 5 us
let distance = abs(vos - vos_after)
meas tran settled_s when distance=29e-6 cross=last from=5u to=26u
let settle_us = (settled_s - 5u)*1e6
print settle_us
.endc
.end
