input stage with trim switches, offset at the end codes, load pole, vce sweep, code change and operating points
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
vcode code 0 dc 0 pwl(0 0 100n 0 100.001n 31)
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
save inn inp tn31 tp31 dn dp xstage.cn xstage.cp xstage.tail xstage.replica xstage.gate
save @n.xstage.xmboot.nsg13_hv_pmos[vdss] @n.xstage.xmcn.nsg13_hv_nmos[ids]

* results live in the constant plot, cleared to a sentinel first
* each point is kept only if the servo balanced it, because a failed operating point leaves the previous plot in place
let vos_m31_uv = 1e9
let vos_m30_uv = 1e9
let vos_m1_uv = 1e9
let vos_p0_uv = 1e9
let vos_p1_uv = 1e9
let vos_p30_uv = 1e9
let vos_p31_uv = 1e9
let load_kohm = 1e9

* largest vce over the differential sweep, servo off, code 0
alter vservo dc = 0
dc vdiff -0.5 0.5 0.01
let vce_n = v(xstage.cn) - v(xstage.tail)
let vce_p = v(xstage.cp) - v(xstage.tail)
let vce_max_n = vecmax(vce_n)
let vce_max_p = vecmax(vce_p)
let vce_min_n = vecmin(vce_n)
let vce_min_p = vecmin(vce_p)
print vce_max_n vce_max_p vce_min_n vce_min_p
alter vservo dc = 1

* load pole at code +31, the servo is open at these frequencies
alter vcode dc = 31
op
let const.load_kohm = (@vdd[dc] - v(tn31)) / @n.xstage.xmcn.nsg13_hv_nmos[ids] / 1000
ac dec 50 10k 1g
let gain = mag(v(tn31))
let gain_low = gain[0]
let gain_corner = gain_low / sqrt(2)
meas ac pole_n when gain = $&gain_corner
let pole1_mhz = pole_n / 1e6
let c1_ff = 1e12 / (2 * pi * pole_n * load_kohm)
let r31_kohm = load_kohm + 0
print pole1_mhz
print c1_ff
print r31_kohm
print gain_low

* code change 0 to +31 with 2 ns pin edges, servo held
alter vcode dc = 0
tran 0.5n 1u
let out = v(tn31) - v(tp31)
let out_final = out[length(out) - 1]
let out_near = 0.99 * out_final
meas tran change_done when out = $&out_near cross=last
let change_settle_ns = (change_done - 100n) * 1e9
let change_vce_max = vecmax(v(xstage.cn) - v(xstage.tail))
let change_vce_min = vecmin(v(xstage.cn) - v(xstage.tail))
let change_dn_min = vecmin(v(dn))
print out_final change_settle_ns change_vce_max change_vce_min change_dn_min

* offset at 27 C
option temp=27
foreach code -31 -30 -1 0 1 30 31
  let magnitude = abs($code)
  if $code < 0
    set tag = m$&magnitude
  else
    set tag = p$&magnitude
  end
  alter vcode dc = $code
  destroy all
  op
  if abs(v(tn31) - v(tp31)) < 5e-5
    let const.vos_{$tag}_uv = 1e6 * (v(inn) - v(inp))
  end
end
let step_plus_first_uv = vos_p1_uv - vos_p0_uv
let step_minus_first_uv = vos_m1_uv - vos_p0_uv
let step_plus_last_uv = vos_p31_uv - vos_p30_uv
let step_minus_last_uv = vos_m31_uv - vos_m30_uv
let span_plus_uv = vos_p31_uv - vos_p0_uv
let span_minus_uv = vos_m31_uv - vos_p0_uv
print vos_p0_uv vos_p1_uv vos_m1_uv vos_p31_uv vos_m31_uv
print step_plus_first_uv step_minus_first_uv step_plus_last_uv step_minus_last_uv span_plus_uv span_minus_uv

* operating points at both ends of the range, codes 0 and +31
foreach celsius -40 85
  option temp=$celsius
  foreach code 0 31
    alter vcode dc = $code
    destroy all
    op
    if $celsius < 0
      set tag = m40_c$code
    else
      set tag = p85_c$code
    end
    let op_{$tag}_vce_n = v(xstage.cn) - v(xstage.tail)
    let op_{$tag}_vce_p = v(xstage.cp) - v(xstage.tail)
    let op_{$tag}_vce_rep = v(xstage.replica) - v(xstage.tail)
    let op_{$tag}_vds_cn = v(dn) - v(xstage.cn)
    let op_{$tag}_vds_cp = v(dp) - v(xstage.cp)
    let op_{$tag}_boot_margin = @vdd[dc] - v(xstage.gate) - @n.xstage.xmboot.nsg13_hv_pmos[vdss]
    let op_{$tag}_tn31 = v(tn31)
    let op_{$tag}_tp31 = v(tp31)
    let op_{$tag}_dn = v(dn)
    let op_{$tag}_dp = v(dp)
    let op_{$tag}_tail = v(xstage.tail)
    let op_{$tag}_vos_uv = 1e6 * (v(inn) - v(inp))
    let op_{$tag}_balance_uv = 1e6 * abs(v(tn31) - v(tp31))
    print op_{$tag}_balance_uv
    print op_{$tag}_vce_n op_{$tag}_vce_p op_{$tag}_vce_rep op_{$tag}_vds_cn op_{$tag}_vds_cp op_{$tag}_boot_margin
    print op_{$tag}_tn31 op_{$tag}_tp31 op_{$tag}_dn op_{$tag}_dp op_{$tag}_tail op_{$tag}_vos_uv
  end
end
.endc

.end
