* intrim loop: open-loop gain and phase margin into 10 kOhm and 10 pF
.include ../spice/intrim.sp

vsupply vdd 0 dc {vdd} pwl 0 0 10u {vdd}
vmid mid 0 dc {vdd/2} pwl 0 0 10u {vdd/2}

* inputs through equal source resistance
vinp inp_source mid dc 0 ac 0
rsource_p inp_source inp 1k
rsource_n feedback inn 1k

* the follower is closed at dc and in the ramp; the loop is broken at the output for a voltage
* and a current injection, whose two responses give the loop gain with both sides' loading
vprobe feedback out dc 0 ac 1
iprobe 0 feedback dc 0 ac 0

xamp vdd 0 inp inn out ts tm4 tm3 tm2 tm1 tm0 intrim

* load returned to vdd/2, or to vss
vreturn return 0 dc {vdd/2} pwl 0 0 10u {vdd/2}
rload out return 10k
cload out mid 10p

* trim pins through 1 kOhm, at shares of vdd: a level for the operating point, and in a ramp 0 until
* the amplifier has started, then a target from 25 us, reached in 1 us
.param sign_level=0 magnitude_level=0 sign_target=0 magnitude_target=0
vsign_level sign_level 0 dc {sign_level} pwl 0 0 25u 0 26u {sign_target}
vmagnitude_level magnitude_level 0 dc {magnitude_level} pwl 0 0 25u 0 26u {magnitude_target}
bsign sign 0 v = v(vdd) * v(sign_level)
bmagnitude magnitude 0 v = v(vdd) * v(magnitude_level)
rts sign ts 1k
rtm4 magnitude tm4 1k
rtm3 magnitude tm3 1k
rtm2 magnitude tm2 1k
rtm1 magnitude tm1 1k
rtm0 magnitude tm0 1k

* node guesses from the state at the end of a supply ramp at code 0
.include ramp_start.spice
.control
set noaskquit

* settings 1 to 6: code 0, +31 and -31, each with the load to vdd/2 and then to vss. The decoder's
* nets flip with the code, so codes +31 and -31 take their guesses from a ramp of their own, which
* starts at code 0 and switches the pins at 25 us, as the function bench does. A ramp at code +31 or
* -31 from the start stalled early on at fast_hot and at ss, -40 C and 3.6 V, and so did a sweep of
* the pins or a transient from the operating point at code 0
foreach setting 1 2 3 4 5 6
  if $setting = 3 | $setting = 5
    alterparam magnitude_target=1
    if $setting = 5
      alterparam sign_target=1
    end
    * At trtol=7 the pin switch stalled the ramp (timestep too small) at slow_cold and at five of the
    * six crossings of the ranges that are not sign-off corners, so the ramp takes trtol=1, and one
    * that still ends early is run once more at trtol=7. reset drops the options given here, so
    * reltol is given again
    reset
    option reltol=1e-4 trtol=1
    tran 100n 45u 0 1u
    let last = length(v(out)) - 1
    if time[last] < 44.9e-6
      destroy $curplot
      reset
      option reltol=1e-4 trtol=7
      tran 100n 45u 0 1u
      let last = length(v(out)) - 1
    end

    let index = 0
    foreach net $guessnets
      let index = index + 1
      let guess = v($net)[last]
      alterparam guess$&index = $&guess
    end
    destroy $curplot
    alterparam magnitude_level=1
    if $setting = 5
      alterparam sign_level=1
    end
    reset
  end
  if $setting = 2 | $setting = 4 | $setting = 6
    alter vreturn dc=0
  end
  * newton from the guesses, then source stepping; gmin stepping never converges here
  option gminsteps=0

  * drain clamps at balance, off by design; two units a side
  if $setting = 1
    op
    let clamp_n = abs(@n.xamp.xcore.xmclampn1.nsg13_hv_nmos[ids] + @n.xamp.xcore.xmclampn2.nsg13_hv_nmos[ids])
    let clamp_p = abs(@n.xamp.xcore.xmclampp1.nsg13_hv_nmos[ids] + @n.xamp.xcore.xmclampp2.nsg13_hv_nmos[ids])
    let clamp_na = max(clamp_n, clamp_p) * 1e9
    print clamp_na
    destroy $curplot
  end

  * voltage injection, then current injection
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 10 1 100meg
  set voltage_plot = $curplot
  let tv = -v(out)/v(feedback)
  let forward = v(out)/(v(inp) - v(inn))
  let sense_n = v(xamp.tn31)/(v(inp) - v(inn))
  let sense_p = v(xamp.tp31)/(v(inp) - v(inn))
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 10 1 100meg
  let ti = i(vprobe)/(1 - i(vprobe))
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac gain_db find loop_db at=1
  meas ac unity_hz when loop_db=0
  meas ac lag_deg find loop_deg when loop_db=0
  let phase_margin_deg = 180 + lag_deg
  let unity_mhz = unity_hz/1e6
  echo "setting $setting of 6: codes 0, +31 and -31, each with the load to vdd/2, then to vss"
  print phase_margin_deg unity_mhz
  wrdata open_loop_{$setting}.txt loop_db loop_deg

  * sign of the low-frequency gain from the differential input to out
  if $setting = 1
    let forward_real = real({$voltage_plot}.forward)
    meas ac forward_1hz find forward_real at=1
    let gain_sign = forward_1hz/abs(forward_1hz)
    print gain_sign
  end

  * first-stage load pole: -3 dB point of the loaded sense node, tn31 at code +31, tp31 at code -31
  if $setting = 3
    let sense = mag({$voltage_plot}.sense_n)
    let sense_corner = sense[0] / sqrt(2)
    meas ac pole_hz when sense = $&sense_corner fall=1
    let pole1_mhz = pole_hz / 1e6
    print pole1_mhz
  end
  if $setting = 5
    let sense = mag({$voltage_plot}.sense_p)
    let sense_corner = sense[0] / sqrt(2)
    meas ac pole_hz when sense = $&sense_corner fall=1
    let pole_diode_mhz = pole_hz / 1e6
    print pole_diode_mhz
  end
  destroy $voltage_plot
  destroy $curplot
end
.endc
.end
