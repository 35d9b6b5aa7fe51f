* intrim first-stage load pole at code +31, the core loaded by the switch bank and the later stages
.include ../spice/intrim.sp

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* inputs through equal source resistance
vinp inp_source mid dc 0 ac 1
rsource_p inp_source inp 1k
rsource_n feedback inn 1k

* dc servo: the inductor closes the follower at dc and opens it above 1 mHz
lservo out feedback 1e9
cground feedback mid 1

xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim

rload out mid 10k
cload out mid 10p

* trim pins through 1 kOhm at code +31
vmagnitude magnitude 0 {trimcode == 31 ? vdd : 0}
rts ts 0 1k
rtm4 magnitude tm4 1k
rtm3 magnitude tm3 1k
rtm2 magnitude tm2 1k
rtm1 magnitude tm1 1k
rtm0 magnitude tm0 1k

.include nodeset.spice
.control
set noaskquit
option gminsteps=0
alterparam trimcode=31
reset

* the load node tn31 carries the first-stage gain, and its -3 dB point is the pole
ac dec 50 1k 1g
let gain = mag(v(xamp.tn31))
let gain_low = gain[0]
let gain_corner = gain_low / sqrt(2)
meas ac pole_hz when gain = $&gain_corner fall=1
let pole1_mhz = pole_hz / 1e6
print gain_low pole1_mhz
.endc
.end
