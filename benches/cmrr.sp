* intrim cmrr: common mode moved 0.1 V each way, output held at vdd/2
.include ../spice/intrim.sp

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vcommon common mid 0

* the bench servo drives inn to the common mode plus out - vdd/2, a follower about vdd/2, so out
* stays within one offset of vdd/2 at every common mode; with a servo gain of 1e4 the operating
* point failed or latched in 3 of 40 samples of the extracted core
rsource_p common inp 1k
eservo servo common out mid 1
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

* node guesses, from the operating point at 27 C carried to the run's temperature by a sweep
.include temperature_start.spice
.control
set noaskquit
* newton from the node guesses first, then source stepping; gmin stepping never converges here
option gminsteps=0
option vntol=1e-9
* each sweep starts at the common mode of the node guesses, where newton converges from them; a sweep
* from 0.1 V below failed its first point at ff, -40 C and 3.0 V. The offsets stay in vectors, because
* a string keeps only about six digits. Operating points agree to about 0.1 uV between solver paths,
* so a smaller move prints the 120 dB that this resolution bounds
dc vcommon 0 -0.1 -0.1
let offset_down = v(inn) - v(inp)
set down_plot = $curplot
dc vcommon 0 0.1 0.1
let offset_up = v(inn) - v(inp)
let moved_down = abs({$down_plot}.offset_down[1] - {$down_plot}.offset_down[0])
let moved_up = abs(offset_up[1] - offset_up[0])
let resolution = 1e-7
let moved = max(moved_up, moved_down)
let moved = max(moved, resolution)
let cmrr_db = 20*log10(0.1/moved)
print moved_up moved_down cmrr_db
.endc
.end
