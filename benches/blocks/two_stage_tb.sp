second_stage and output_stage open loop behind a first-stage stand-in, 10k to VDD/2 and 10 pF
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

* first-stage stand-in at code 0
* a bipolar pair with a PTAT tail and rppd loads, so G1 = Ic RT / VT is near 19.3 at every corner
xrtn vdd tn vss rppd w=2u l=153.6u
xrtp vdd tp vss rppd w=2u l=153.6u
ctn tn 0 0.6p
ctp tp 0 0.6p
bitn tn 0 i={iside}*(temper+273.15)/300.15*(1-tanh(v(ampp,ampn)/(2*8.617333e-5*(temper+273.15))))
bitp tp 0 i={iside}*(temper+273.15)/300.15*(1+tanh(v(ampp,ampn)/(2*8.617333e-5*(temper+273.15))))

* unity feedback at DC only
vampp ampp 0 {vdd/2}
ebuffer fbin 0 out 0 1
rfilter fbin fb 1e6
cfilter fb 0 1
einject ampn acn fb 0 1
vac acn 0 dc 0 ac 1

xstage2 vdd vss tn tp out2 nb second_stage
xstage3 vdd vss out2 out nb output_stage
rload out mid 10k
cload out 0 10p

.nodeset v(out)={vdd/2} v(fb)={vdd/2} v(out2)={vdd-0.8}
.options sparse
.control
op
let out_v = v(out)
let out2_v = v(out2)
let offset_mv = 1e3*(v(tp)-v(tn))
let input_offset_uv = 1e6*(v(ampp)-v(ampn))
let i_out_ua = 1e6*@n.xstage3.xmo.nsg13_hv_pmos[ids]
let gm_out_ms = 1e3*@n.xstage3.xmo.nsg13_hv_pmos[gm]
let vsd_mo = abs(@n.xstage3.xmo.nsg13_hv_pmos[vds])
let margin_mo = vsd_mo-abs(@n.xstage3.xmo.nsg13_hv_pmos[vdss])
let margin_ms = @n.xstage3.xms.nsg13_hv_nmos[vds]-@n.xstage3.xms.nsg13_hv_nmos[vdss]
let vds_m1 = @n.xstage2.xm1.nsg13_hv_nmos[vds]
let vds_m2 = @n.xstage2.xm2.nsg13_hv_nmos[vds]
let margin_m1 = vds_m1-@n.xstage2.xm1.nsg13_hv_nmos[vdss]
let margin_m2 = vds_m2-@n.xstage2.xm2.nsg13_hv_nmos[vdss]
let margin_m4 = abs(@n.xstage2.xm4.nsg13_hv_pmos[vds])-abs(@n.xstage2.xm4.nsg13_hv_pmos[vdss])
print out_v out2_v offset_mv input_offset_uv i_out_ua gm_out_ms
print vsd_mo margin_mo margin_ms vds_m1 vds_m2 margin_m1 margin_m2 margin_m4

ac dec 40 10 1g
let loop = -v(out)/v(ampn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let g1_db = db((v(tn)-v(tp))/v(ampn))
let a2_mag = db(v(out2)/(v(tn)-v(tp)))
let a3_mag = db(v(out)/v(out2))
meas ac gain_db find loop_db at=10
meas ac g1_gain_db find g1_db at=10
meas ac a2_gain_db find a2_mag at=10
meas ac a3_gain_db find a3_mag at=10
meas ac ugf_hz when loop_db=0
meas ac phase_at_ugf find loop_phase at=ugf_hz
let phase_margin_deg = 180+phase_at_ugf
print phase_margin_deg

* load returned to vss, so the output PMOS also sources 165 uA into it at VDD/2
alter vmid dc=0
op
let vss_load_out2_v = v(out2)
let vss_load_offset_mv = 1e3*(v(tp)-v(tn))
let vss_load_i_out_ua = 1e6*@n.xstage3.xmo.nsg13_hv_pmos[ids]
let vss_load_margin_m1 = @n.xstage2.xm1.nsg13_hv_nmos[vds]-@n.xstage2.xm1.nsg13_hv_nmos[vdss]
let vss_load_margin_m4 = abs(@n.xstage2.xm4.nsg13_hv_pmos[vds])-abs(@n.xstage2.xm4.nsg13_hv_pmos[vdss])
print vss_load_out2_v vss_load_offset_mv vss_load_i_out_ua vss_load_margin_m1 vss_load_margin_m4
ac dec 40 10 1g
let loop = -v(out)/v(ampn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let a3_mag = db(v(out)/v(out2))
meas ac vss_load_gain_db find loop_db at=10
meas ac vss_load_a3_gain_db find a3_mag at=10
meas ac vss_load_ugf_hz when loop_db=0
meas ac vss_load_phase_at_ugf find loop_phase at=vss_load_ugf_hz
let vss_load_phase_margin_deg = 180+vss_load_phase_at_ugf
print vss_load_phase_margin_deg
.endc
.end
