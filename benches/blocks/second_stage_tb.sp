second_stage block bench: stand-in first-stage loads and bias, out2 held at the output stage's gate voltage
.include spice/second_stage.sp
.include spice/output_stage.sp

.param iside={25u*260/rsh_rppd}

vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}

* bias stand-in
* the reference makes VT ln8 / R with R of rppd, so the unit current follows 1/rsh_rppd as well as temperature
bnb 0 nb i={5u*260/rsh_rppd}*(temper+273.15)/300.15
xnb nb nb vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first-stage sense nodes at code 0
xrtn vdd tn vss rppd w=2u l=153.6u
xrtp vdd tp vss rppd w=2u l=153.6u
ctn tn 0 0.6p
ctp tp 0 0.6p
bitn tn 0 i={iside}*(temper+273.15)/300.15
bitp tp 0 i={iside}*(temper+273.15)/300.15

* common-mode shift for code 31, zero unless altered
vshift shift 0 dc 0
eshn tn inmx shift 0 1
eshp tp inpx shift 0 1

* inputs, equal at DC
vinm inmx inm 0
vsig inpx inp dc 0 ac 1

* out2 held at the gate voltage of a diode-connected copy of the output stage
* its drain sits one VSG below vdd instead of at VDD/2, which moves that VSG by about 2 mV
xcopy vdd vss gate gate nb output_stage
egate o2x 0 gate 0 1
vhold2 o2x out2 dc 0 ac 0

xdut vdd vss inm inp out2 nb second_stage

* mirror test current and noise sense
itest 0 xdut.mg dc 0 ac 0
hsense nout 0 vhold2 1

.options sparse
.control
op
let out2_v = v(out2)
let mg_v = v(xdut.mg)
let tail_v = v(xdut.tail)
let i_short_na = 1e9*i(vhold2)
let i_tail_ua = 1e6*@n.xdut.xmt.nsg13_hv_nmos[ids]
let vds_m1 = @n.xdut.xm1.nsg13_hv_nmos[vds]
let vds_m2 = @n.xdut.xm2.nsg13_hv_nmos[vds]
let vds_mt = @n.xdut.xmt.nsg13_hv_nmos[vds]
* psp reports pmos voltages with the sign of an nmos
let vsd_m3 = abs(@n.xdut.xm3.nsg13_hv_pmos[vds])
let vsd_m4 = abs(@n.xdut.xm4.nsg13_hv_pmos[vds])
let margin_m1 = vds_m1-@n.xdut.xm1.nsg13_hv_nmos[vdss]
let margin_m2 = vds_m2-@n.xdut.xm2.nsg13_hv_nmos[vdss]
let margin_mt = vds_mt-@n.xdut.xmt.nsg13_hv_nmos[vdss]
let margin_m3 = vsd_m3-abs(@n.xdut.xm3.nsg13_hv_pmos[vdss])
let margin_m4 = vsd_m4-abs(@n.xdut.xm4.nsg13_hv_pmos[vdss])
let gmr_mirror = @n.xdut.xm3.nsg13_hv_pmos[gm]*(v(vdd)-v(xdut.p3))/@n.xdut.xm3.nsg13_hv_pmos[ids]
print out2_v mg_v tail_v i_short_na i_tail_ua
print vds_m1 vds_m2 vds_mt vsd_m3 vsd_m4
print margin_m1 margin_m2 margin_mt margin_m3 margin_m4 gmr_mirror
* the 31 segments add (1.0045^31 - 1) of RT to the sensed drop
let drop31 = 0.1493*(v(vdd)-v(tn))

* transconductance and input capacitance
ac dec 40 100 1g
let gm2 = i(vhold2)/(v(inp)-v(inm))
let gm2_mag = mag(gm2)
let gm2_phase = 180/pi*cph(gm2/gm2[0])
let cin = imag(i(vsig)/v(inp))/(2*pi*frequency)
meas ac gm2_s find gm2_mag at=1k
meas ac gm2_phase_2p5mhz find gm2_phase at=2.5meg
meas ac cin_f find cin at=10meg
let offset_mv = 1e3*op1.i_short_na*1e-9/gm2_s
print offset_mv

* mirror current gain from a test current into the diode node
alter vsig acmag=0
alter itest acmag=1
ac dec 40 100 1g
let mirror = -i(vhold2)
let mirror_mag = mag(mirror)
let mirror_db = db(mirror/mirror[0])
let mirror_phase = 180/pi*cph(mirror/mirror[0])
meas ac mirror_gain find mirror_mag at=1k
meas ac mirror_pole_hz when mirror_db=-3
meas ac mirror_45deg_hz when mirror_phase=-45
meas ac mirror_phase_2p5mhz find mirror_phase at=2.5meg

* output resistance
alter itest acmag=0
alter vhold2 acmag=1
ac lin 1 1k 1k
let rout2_ohm = 1/mag(i(vhold2))
let a2_db = db(ac1.gm2_s*rout2_ohm)
print rout2_ohm a2_db

* noise at the second-stage input
alter vhold2 acmag=0
alter vsig acmag=1
noise v(nout) vsig lin 1 1k 1k 1
let g = onoise_spectrum/inoise_spectrum
let n_m1 = onoise_n.xdut.xm1.nsg13_hv_nmos/g
let n_m2 = onoise_n.xdut.xm2.nsg13_hv_nmos/g
let n_r1 = onoise_n.xdut.xr1.nr1/g
let n_r2 = onoise_n.xdut.xr2.nr1/g
let n_m3 = onoise_n.xdut.xm3.nsg13_hv_pmos/g
let n_m4 = onoise_n.xdut.xm4.nsg13_hv_pmos/g
let n_r3 = onoise_n.xdut.xr3.nr1/g
let n_r4 = onoise_n.xdut.xr4.nr1/g
let n_mt = onoise_n.xdut.xmt.nsg13_hv_nmos/g
let n_loads = sqrt((onoise_n.xrtn.nr1/g)^2+(onoise_n.xrtp.nr1/g)^2)
let n_pair = sqrt(n_m1^2+n_m2^2+n_r1^2+n_r2^2)
let n_mirror = sqrt(n_m3^2+n_m4^2+n_r3^2+n_r4^2)
let n_stage = sqrt(n_pair^2+n_mirror^2+n_mt^2)
let n_total = inoise_spectrum
print n_m1 n_m2 n_r1 n_r2 n_m3 n_m4 n_r3 n_r4 n_mt n_loads
print n_pair n_mirror n_stage n_total

* headroom with both inputs at the code 31 level, the lowest common mode and the worst case for the tail
alter vshift dc=$&op1.drop31
op
let code31_drop = op1.drop31
let code31_vds_m1 = @n.xdut.xm1.nsg13_hv_nmos[vds]
let code31_vds_m2 = @n.xdut.xm2.nsg13_hv_nmos[vds]
let code31_margin_mt = @n.xdut.xmt.nsg13_hv_nmos[vds]-@n.xdut.xmt.nsg13_hv_nmos[vdss]
let code31_offset_mv = 1e3*i(vhold2)/ac1.gm2_s
print code31_drop code31_vds_m1 code31_vds_m2 code31_margin_mt code31_offset_mv
.endc
.end
