input stage with trim switches, offset at all 63 codes at 27 C
.include spice/input_stage.sp
.include spice/trim_switches.sp
* klu is much faster on this deck and safe here, since no noise analysis runs
.options klu

* stand-in bias, a ptat current into one unit device each
vdd vdd 0 {vdd}
bnbias 0 nbias i=5u*(temper+273.15)/300.15
xmnbias nbias nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
bpbias pbias 0 i=5u*(temper+273.15)/300.15
xmpbias pbias pbias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* inputs at vdd/2 through 1 kohm each
vcm cm 0 {vdd/2}
vdiff diff 0 dc 0 ac 1
ediffp inp_drive cm diff 0 0.5
ediffn inn_drive servo diff 0 -0.5
rsp inp_drive inp 1k
rsn inn_drive inn 1k

* dc servo on inn, open above a microhertz
* the output is clamped to 10 mV so that the bench cannot settle with a saturated pair
vservo enable 0 dc 1
bservo servo_raw 0 v = v(enable) * 0.01 * tanh(1e5 * (v(tn31) - v(tp31)))
rservo servo_raw servo_slow 1meg
cservo servo_slow 0 1
ebuffer servo cm servo_slow 0 1

* trim pins through 1 kohm and 2 pF, set by the code source
vcode code 0 dc 0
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

xstage vdd 0 inp inn nbias pbias dn dp
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ input_stage
xtrim vdd 0 ts tm4 tm3 tm2 tm1 tm0 dn dp
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ trim_switches

* second-stage gates
xcgaten tn31 0 cparasitic c=50f
xcgatep tp31 0 cparasitic c=50f

* routes between the blocks, as estimated for the top cell
xcwsensen tn31 0 cparasitic c=15f
xcwsensep tp31 0 cparasitic c=15f
xcwdn dn 0 cparasitic c=25f
xcwdp dp 0 cparasitic c=25f
xcwtn0 tn0 0 cparasitic c=5f
xcwtn1 tn1 0 cparasitic c=5f
xcwtn2 tn2 0 cparasitic c=5f
xcwtn3 tn3 0 cparasitic c=5f
xcwtn4 tn4 0 cparasitic c=5f
xcwtn5 tn5 0 cparasitic c=5f
xcwtn6 tn6 0 cparasitic c=5f
xcwtn7 tn7 0 cparasitic c=5f
xcwtn8 tn8 0 cparasitic c=5f
xcwtn9 tn9 0 cparasitic c=5f
xcwtn10 tn10 0 cparasitic c=5f
xcwtn11 tn11 0 cparasitic c=5f
xcwtn12 tn12 0 cparasitic c=5f
xcwtn13 tn13 0 cparasitic c=5f
xcwtn14 tn14 0 cparasitic c=5f
xcwtn15 tn15 0 cparasitic c=5f
xcwtn16 tn16 0 cparasitic c=5f
xcwtn17 tn17 0 cparasitic c=5f
xcwtn18 tn18 0 cparasitic c=5f
xcwtn19 tn19 0 cparasitic c=5f
xcwtn20 tn20 0 cparasitic c=5f
xcwtn21 tn21 0 cparasitic c=5f
xcwtn22 tn22 0 cparasitic c=5f
xcwtn23 tn23 0 cparasitic c=5f
xcwtn24 tn24 0 cparasitic c=5f
xcwtn25 tn25 0 cparasitic c=5f
xcwtn26 tn26 0 cparasitic c=5f
xcwtn27 tn27 0 cparasitic c=5f
xcwtn28 tn28 0 cparasitic c=5f
xcwtn29 tn29 0 cparasitic c=5f
xcwtn30 tn30 0 cparasitic c=5f
xcwtp0 tp0 0 cparasitic c=5f
xcwtp1 tp1 0 cparasitic c=5f
xcwtp2 tp2 0 cparasitic c=5f
xcwtp3 tp3 0 cparasitic c=5f
xcwtp4 tp4 0 cparasitic c=5f
xcwtp5 tp5 0 cparasitic c=5f
xcwtp6 tp6 0 cparasitic c=5f
xcwtp7 tp7 0 cparasitic c=5f
xcwtp8 tp8 0 cparasitic c=5f
xcwtp9 tp9 0 cparasitic c=5f
xcwtp10 tp10 0 cparasitic c=5f
xcwtp11 tp11 0 cparasitic c=5f
xcwtp12 tp12 0 cparasitic c=5f
xcwtp13 tp13 0 cparasitic c=5f
xcwtp14 tp14 0 cparasitic c=5f
xcwtp15 tp15 0 cparasitic c=5f
xcwtp16 tp16 0 cparasitic c=5f
xcwtp17 tp17 0 cparasitic c=5f
xcwtp18 tp18 0 cparasitic c=5f
xcwtp19 tp19 0 cparasitic c=5f
xcwtp20 tp20 0 cparasitic c=5f
xcwtp21 tp21 0 cparasitic c=5f
xcwtp22 tp22 0 cparasitic c=5f
xcwtp23 tp23 0 cparasitic c=5f
xcwtp24 tp24 0 cparasitic c=5f
xcwtp25 tp25 0 cparasitic c=5f
xcwtp26 tp26 0 cparasitic c=5f
xcwtp27 tp27 0 cparasitic c=5f
xcwtp28 tp28 0 cparasitic c=5f
xcwtp29 tp29 0 cparasitic c=5f
xcwtp30 tp30 0 cparasitic c=5f

* starting point, because the operating point of the bias diodes and the servo loop is hard to find from zero
.nodeset v(nbias)=0.92 v(pbias)={vdd-1.07} v(inp)={vdd/2} v(inn)={vdd/2} v(tn31)={vdd-0.52} v(tp31)={vdd-0.52}
.nodeset v(xstage.tail)={vdd/2-0.68} v(xstage.replica)={vdd/2} v(xstage.gate)={vdd/2+0.97}
.nodeset v(xstage.cn)={vdd/2} v(xstage.cp)={vdd/2} v(dn)={vdd-0.6} v(dp)={vdd-0.6}

.control
save inn inp tn31 tp31
option temp=27

* one operating point a code, each cleared to a sentinel first
* a point is kept only if the servo balanced it, because a failed operating point leaves the previous plot in place
let vos = vector(63) * 0 + 1e9
let k = 0
while k < 63
  let code = k - 31
  alter vcode dc = $&code
  destroy all
  op
  if abs(v(tn31) - v(tp31)) < 5e-5
    let const.vos[k] = 1e6 * (v(inn) - v(inp))
  end
  let const.k = k + 1
end

let k = 0
while k < 63
  let code = k - 31
  let magnitude = abs(code)
  if code < 0
    set tag = m$&magnitude
  else
    set tag = p$&magnitude
  end
  let vos_code_{$tag}_uv = vos[k]
  print vos_code_{$tag}_uv
  let k = k + 1
end
let steps = abs(vos[1,62] - vos[0,61])
let step_max_uv = vecmax(steps)
let step_min_uv = vecmin(steps)
let missing = vecmax(abs(vos)) gt 1e8
print step_max_uv step_min_uv missing
.endc

.end
