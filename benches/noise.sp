* intrim noise: input noise at 1 kHz in unity gain, 50 Ohm sources
.include ../spice/intrim.sp

* klu breaks .noise, so the sparse solver is named here and shows in the log
.options sparse

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

vinp inp_source mid dc 0 ac 1
rsource_p inp_source inp 50
rsource_n out inn 50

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
noise v(out) vinp dec 1 1k 1k 1
setplot noise1
let en_1k_nv = inoise_spectrum*1e9
print en_1k_nv
* every device's part, for benches/noise_shares.tcl
print all > noise_vectors.txt

* density curve for the datasheet, after every printed figure
noise v(out) vinp dec 10 1 1meg
setplot noise2
wrdata noise_density.txt inoise_spectrum
.endc
.end
