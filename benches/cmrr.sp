* intrim cmrr: common mode moved 0.1 V each way, output held at vdd/2
.include ../spice/intrim.sp

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcommon common mid 0

* the bench servo drives inn so that out stays at vdd/2
rsource_p common inp 1k
eservo servo common out mid 1e4
rsource_n servo inn 1k

xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim

rload out mid 10k
cload out mid 10p

vpins pins 0 0
rts pins ts 1k
rtm4 pins tm4 1k
rtm3 pins tm3 1k
rtm2 pins tm2 1k
rtm1 pins tm1 1k
rtm0 pins tm0 1k

* node guesses, because source stepping alone fails at -40 C and in some mismatch samples
.include nodeset.spice
.control
set noaskquit
* newton from the node guesses first, then source stepping; gmin stepping never converges here
option gminsteps=0
option vntol=1e-9
op
let offset = v(inn)-v(inp)
set offset_mid = "$&offset"
alter vcommon dc=0.1
op
let offset = v(inn)-v(inp)
set offset_up = "$&offset"
alter vcommon dc=-0.1
op
let offset = v(inn)-v(inp)
set offset_down = "$&offset"
let moved_up = abs($offset_up - $offset_mid)
let moved_down = abs($offset_down - $offset_mid)
let moved = max(moved_up, moved_down)
let cmrr_db = 20*log10(0.1/moved)
print moved_up moved_down cmrr_db
.endc
.end
