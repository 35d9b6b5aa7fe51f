* ptat_ref bench

.include spice/ptat_ref.sp

.options method=gear reltol=1e-4

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
vmeter supply vdd_ref 0
ehalf half 0 supply 0 0.5

xref vdd_ref 0 nbias pbias ptat_ref

* clients at vdd/2
vnclient half nclient 0
xnclient nclient nbias 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vpclient pclient half 0
xpclient pclient pbias supply supply sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate loads of the other blocks
xnload half nbias 0 0 sg13_hv_nmos w=124u l=2u ng=62 as=24.16p ad=23.56p ps=152.16u pd=147.56u
xpload half pbias supply supply sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.control
save i(vnclient) i(vpclient) i(vmeter) v(supply) v(nbias) v(pbias)

* operating point
op
let iu_nmos = i(vnclient)
let iu_pmos = i(vpclient)
let iu_pbias_diode = @n.xref.xmp2.nsg13_hv_pmos[ids]
let iu_nbias_diode = @n.xref.xmn3.nsg13_hv_nmos[ids]
let vgs_nbias = v(nbias)
let vsg_pbias = v(supply) - v(pbias)
let startup_leak = @n.xref.xmp4.nsg13_hv_pmos[ids]
let startup_inject = @n.xref.xmn5.nsg13_hv_nmos[ids]
echo "iu_nmos = $&iu_nmos"
echo "iu_pmos = $&iu_pmos"
echo "iu_pbias_diode = $&iu_pbias_diode"
echo "iu_nbias_diode = $&iu_nbias_diode"
echo "vgs_nbias = $&vgs_nbias"
echo "vsg_pbias = $&vsg_pbias"
echo "startup_leak = $&startup_leak"
echo "startup_inject = $&startup_inject"

* saturation margin, vds - vdsat
let margin_mn1 = @n.xref.xmn1.nsg13_hv_nmos[vds] - @n.xref.xmn1.nsg13_hv_nmos[vdss]
let margin_mn2 = @n.xref.xmn2.nsg13_hv_nmos[vds] - @n.xref.xmn2.nsg13_hv_nmos[vdss]
let margin_mn3 = @n.xref.xmn3.nsg13_hv_nmos[vds] - @n.xref.xmn3.nsg13_hv_nmos[vdss]
let margin_mp1 = @n.xref.xmp1.nsg13_hv_pmos[vds] - @n.xref.xmp1.nsg13_hv_pmos[vdss]
let margin_mp2 = @n.xref.xmp2.nsg13_hv_pmos[vds] - @n.xref.xmp2.nsg13_hv_pmos[vdss]
let margin_mp3 = @n.xref.xmp3.nsg13_hv_pmos[vds] - @n.xref.xmp3.nsg13_hv_pmos[vdss]
echo "margin_mn1 = $&margin_mn1"
echo "margin_mn2 = $&margin_mn2"
echo "margin_mn3 = $&margin_mn3"
echo "margin_mp1 = $&margin_mp1"
echo "margin_mp2 = $&margin_mp2"
echo "margin_mp3 = $&margin_mp3"

* supply range
dc vsupply 3.0 3.6 0.3
let iu_nmos_3v0 = i(vnclient)[0]
let iu_nmos_3v6 = i(vnclient)[2]
let iu_pmos_3v0 = i(vpclient)[0]
let iu_pmos_3v6 = i(vpclient)[2]
let supply_shift_nmos = 100 * (iu_nmos_3v6 - iu_nmos_3v0) / i(vnclient)[1]
let supply_shift_pmos = 100 * (iu_pmos_3v6 - iu_pmos_3v0) / i(vpclient)[1]
echo "iu_nmos_3v0 = $&iu_nmos_3v0"
echo "iu_nmos_3v6 = $&iu_nmos_3v6"
echo "iu_pmos_3v0 = $&iu_pmos_3v0"
echo "iu_pmos_3v6 = $&iu_pmos_3v6"
echo "supply_shift_nmos_pct = $&supply_shift_nmos"
echo "supply_shift_pmos_pct = $&supply_shift_pmos"

* start-up from the ramp
tran 20n 150u
meas tran iu_final find i(vnclient) at=150u
meas tran supply_current avg i(vmeter) from=140u to=150u
let level = 0.9 * iu_final
meas tran startup_time when i(vnclient)=$&level cross=1
meas tran iu_100us find i(vnclient) at=100u
let settle_error = 100 * (iu_100us / iu_final - 1)
echo "settle_error_100us_pct = $&settle_error"

* temperature, last because option temp stays set
option temp=-40
op
let iu_nmos_cold = i(vnclient)
let iu_diode_cold = @n.xref.xmp2.nsg13_hv_pmos[ids]
echo "iu_nmos_cold = $&iu_nmos_cold"
echo "iu_diode_cold = $&iu_diode_cold"
set client_cold = $&iu_nmos_cold
set diode_cold = $&iu_diode_cold

option temp=27
op
let iu_nmos_room = i(vnclient)
let iu_diode_room = @n.xref.xmp2.nsg13_hv_pmos[ids]
echo "iu_nmos_room = $&iu_nmos_room"
echo "iu_diode_room = $&iu_diode_room"

option temp=85
op
let iu_nmos_hot = i(vnclient)
let iu_diode_hot = @n.xref.xmp2.nsg13_hv_pmos[ids]
echo "iu_nmos_hot = $&iu_nmos_hot"
echo "iu_diode_hot = $&iu_diode_hot"

let ptat_ratio_client = iu_nmos_hot / $client_cold
let ptat_ratio = iu_diode_hot / $diode_cold
let ptat_ideal = (85 + 273.15) / (-40 + 273.15)
echo "ptat_ratio_client = $&ptat_ratio_client"
echo "ptat_ratio = $&ptat_ratio"
echo "ptat_ideal = $&ptat_ideal"
.endc

.end
