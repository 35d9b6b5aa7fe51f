* intrim bias: input bias current in unity gain
.include ../spice/intrim.sp

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

vinp inp_source mid 0
rsource_p inp_source inp 1k
vsense_n out out_sense 0
rsource_n out_sense inn 1k

xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim

rload out mid 10k
cload out mid 10p

* the temperature that the circuit itself reports
btemperature temperature 0 v=temper

* trim pins left open: the pull-downs hold code 0

.include nodeset.spice
.control
set noaskquit
option gminsteps=0
* an operating point straight at -40 C fails with typical models, so the run temperature is
* reached by a sweep in 5 C steps from a fresh point at 25 C
let target = $temp
if target < 25
  dc temp 25 $temp -5
else
  dc temp 25 $temp 5
end
let last = length(i(vinp)) - 1
let reached = v(temperature)[last]
let bias_p = i(vinp)[last]
let bias_n = i(vsense_n)[last]
let ib_na = max(abs(bias_p), abs(bias_n))*1e9
print reached bias_p bias_n
let error_v = v(out)[last] - v(mid)[last]
print error_v

* no figure, and so a failed run, unless the sweep reached the run temperature and the follower
* holds its input, which a reference stuck at zero current would not
if abs(reached - target) < 0.01 & abs(error_v) < 0.01
  print ib_na
else
  echo "bias: no figure, the sweep reached $&reached C of $temp C with the output $&error_v V off"
end
.endc
.end
