* intrim loop: open-loop gain and phase margin into 10 kOhm and 10 pF
.include ../spice/intrim.sp

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* inputs through equal source resistance
vinp inp_source mid dc 0 ac 0
rsource_p inp_source inp 1k
rsource_n feedback inn 1k

* dc servo: the inductor closes the follower at dc and opens it above 1 mHz
lservo out feedback 1e9
cinject feedback inject 1
vinject inject mid dc 0 ac 1

xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim

* load returned to vdd/2, or to vss
vreturn return 0 {vdd/2}
rload out return 10k
cload out mid 10p

* trim pins through 1 kOhm, at the code trimcode (0 or +31) of the node guesses
vmagnitude magnitude 0 {trimcode == 31 ? vdd : 0}
rts ts 0 1k
rtm4 magnitude tm4 1k
rtm3 magnitude tm3 1k
rtm2 magnitude tm2 1k
rtm1 magnitude tm1 1k
rtm0 magnitude tm0 1k

* node guesses, because source stepping alone fails at -40 C and in some mismatch samples
.include nodeset.spice
.control
set noaskquit
* newton from the node guesses first, then source stepping; gmin stepping never converges here
option gminsteps=0

* reset brings back the deck's sources, so each setting states its load return
foreach setting 1 2 3 4
  if $setting = 2
    alterparam trimcode=31
    reset
  end
  if $setting = 3
    alter vreturn dc=0
  end
  if $setting = 4
    alterparam trimcode=0
    reset
    alter vreturn dc=0
  end
  ac dec 20 0.1 100meg
  let loop = -v(out)/v(inn)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac gain_db find loop_db at=1
  meas ac unity_hz when loop_db=0
  meas ac lag_deg find loop_deg when loop_db=0
  let phase_margin_deg = 180 + lag_deg
  let unity_mhz = unity_hz/1e6
  echo "setting $setting of 4: code 0 and +31 to vdd/2, code +31 and 0 to vss"
  print phase_margin_deg unity_mhz
  wrdata open_loop_{$setting}.txt loop_db loop_deg
  destroy all
end

* sign of the low-frequency gain from inp to out
alter vinject ac=0
alter vinp ac=1
ac dec 10 0.5 2
let forward = real(v(out)/v(inp))
meas ac forward_gain find forward at=1
let gain_sign = forward_gain/abs(forward_gain)
print gain_sign
.endc
.end
