trim switches, one-hot gates at every code, open pins and a code change
.include spice/trim_switches.sp

vdd vdd 0 {vdd}
* klu is much faster on this deck and safe here, since no noise analysis runs
.options klu

* pins through 1 kohm and 2 pF, set by the code source
vcode code 0 dc 0 pwl(0 -31 50n -31 50.001n 31)
bts ts_drive 0 v = {vdd} * u(-0.5 - v(code))
btm4 tm4_drive 0 v = {vdd} * (floor((abs(v(code)) + 0.5) / 16) - 2 * floor((abs(v(code)) + 0.5) / 32))
btm3 tm3_drive 0 v = {vdd} * (floor((abs(v(code)) + 0.5) / 8) - 2 * floor((abs(v(code)) + 0.5) / 16))
btm2 tm2_drive 0 v = {vdd} * (floor((abs(v(code)) + 0.5) / 4) - 2 * floor((abs(v(code)) + 0.5) / 8))
btm1 tm1_drive 0 v = {vdd} * (floor((abs(v(code)) + 0.5) / 2) - 2 * floor((abs(v(code)) + 0.5) / 4))
btm0 tm0_drive 0 v = {vdd} * (floor(abs(v(code)) + 0.5) - 2 * floor((abs(v(code)) + 0.5) / 2))
rts ts_drive ts 1k
rtm4 tm4_drive tm4 1k
rtm3 tm3_drive tm3 1k
rtm2 tm2_drive tm2 1k
rtm1 tm1_drive tm1 1k
rtm0 tm0_drive tm0 1k
cts ts 0 2p
ctm4 tm4 0 2p
ctm3 tm3 0 2p
ctm2 tm2 0 2p
ctm1 tm1 0 2p
ctm0 tm0 0 2p

* taps of each side tied together below vdd, drains loaded with the collector current
vtapn tapn 0 {vdd - 0.55}
vtapp tapp 0 {vdd - 0.55}
idn dn 0 26u
idp dp 0 26u
xcdn dn 0 cparasitic c=300f
xcdp dp 0 cparasitic c=300f

xdriven vdd 0 ts tm4 tm3 tm2 tm1 tm0 dn dp
+ tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn
+ tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn
+ tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp
+ tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp
+ trim_switches

* pins left open
ropendn opendn tapn 100k
ropendp opendp tapp 100k
xopen vdd 0 open_ts open_tm4 open_tm3 open_tm2 open_tm1 open_tm0 opendn opendp
+ tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn
+ tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn tapn
+ tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp
+ tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp tapp
+ trim_switches

.control
let half = @vdd[dc] / 2

* every code through the pins
dc vcode -31 31 1
let code = v(code)
let select_n = code * (code gt 0)
let select_p = -code * (code lt 0)
let wrong_n = 0 * code
let wrong_p = 0 * code
let low_n = 0 * code
let low_p = 0 * code
let selected_n = 0 * code
let selected_p = 0 * code
let deselected_min = @vdd[dc]
let open_low_n = 0
let open_low_p = 0
let open_wrong = 0
let tap = 0
while tap < 32
  let gate_n = v(xdriven.gate_n$&tap)
  let gate_p = v(xdriven.gate_p$&tap)
  let is_n = select_n eq tap
  let is_p = select_p eq tap
  let wrong_n = wrong_n + abs((gate_n lt half) - is_n)
  let wrong_p = wrong_p + abs((gate_p lt half) - is_p)
  let low_n = low_n + (gate_n lt half)
  let low_p = low_p + (gate_p lt half)
  let selected_n = selected_n + is_n * gate_n
  let selected_p = selected_p + is_p * gate_p
  let lowest = vecmin(gate_n + 10 * is_n)
  let deselected_min = (deselected_min + lowest - abs(deselected_min - lowest)) / 2
  let lowest = vecmin(gate_p + 10 * is_p)
  let deselected_min = (deselected_min + lowest - abs(deselected_min - lowest)) / 2
  let open_n = v(xopen.gate_n$&tap)
  let open_p = v(xopen.gate_p$&tap)
  let open_low_n = open_low_n + (open_n[0] lt half)
  let open_low_p = open_low_p + (open_p[0] lt half)
  let open_wrong = open_wrong + abs((open_n[0] lt half) - (tap eq 0)) + abs((open_p[0] lt half) - (tap eq 0))
  let tap = tap + 1
end
let codes_checked = length(code)
let wrong_gates = mean(wrong_n) * length(wrong_n) + mean(wrong_p) * length(wrong_p)
let low_gates_min_n = vecmin(low_n)
let low_gates_max_n = vecmax(low_n)
let low_gates_min_p = vecmin(low_p)
let low_gates_max_p = vecmax(low_p)
let selected_gate_max_v = (vecmax(selected_n) + vecmax(selected_p) + abs(vecmax(selected_n) - vecmax(selected_p))) / 2
let deselected_gate_min_v = deselected_min
let switch_drop_n_mv = 1000 * vecmax(@vdd[dc] - 0.55 - v(dn))
let switch_drop_p_mv = 1000 * vecmax(@vdd[dc] - 0.55 - v(dp))
let pin_current_ts_ua = 1e3 * vecmax(v(ts_drive) - v(ts))
let pin_current_tm0_ua = 1e3 * vecmax(v(tm0_drive) - v(tm0))
let open_pin_max_v = vecmax(v(open_ts))
let open_wrong_gates = open_wrong
print codes_checked wrong_gates low_gates_min_n low_gates_max_n low_gates_min_p low_gates_max_p
print selected_gate_max_v deselected_gate_min_v switch_drop_n_mv switch_drop_p_mv
print pin_current_ts_ua pin_current_tm0_ua open_pin_max_v open_low_n open_low_p open_wrong_gates

* code -31 to +31 with 2 ns pin edges
tran 0.05n 250n
let half = @vdd[dc] / 2
let low_n = 0 * time
let low_p = 0 * time
let tap = 0
while tap < 32
  let low_n = low_n + (v(xdriven.gate_n$&tap) lt half)
  let low_p = low_p + (v(xdriven.gate_p$&tap) lt half)
  let tap = tap + 1
end
let change_low_min_n = vecmin(low_n)
let change_low_max_n = vecmax(low_n)
let change_low_min_p = vecmin(low_p)
let change_low_max_p = vecmax(low_p)
let end_low_n = low_n[length(time) - 1]
let end_low_p = low_p[length(time) - 1]
let dn_min_v = vecmin(v(dn))
let dp_min_v = vecmin(v(dp))
meas tran select_n31 when v(xdriven.gate_n31) = $&half fall=1
meas tran release_n0 when v(xdriven.gate_n0) = $&half rise=1
meas tran select_p0 when v(xdriven.gate_p0) = $&half fall=1
meas tran release_p31 when v(xdriven.gate_p31) = $&half rise=1
let settle_ns = 1e9 * ((select_n31 + select_p0 + abs(select_n31 - select_p0)) / 2 - 50n)
let gap_n_ns = 1e9 * (select_n31 - release_n0)
let gap_p_ns = 1e9 * (select_p0 - release_p31)
print change_low_min_n change_low_max_n change_low_min_p change_low_max_p end_low_n end_low_p
print dn_min_v dp_min_v settle_ns gap_n_ns gap_p_ns
.endc

.end
