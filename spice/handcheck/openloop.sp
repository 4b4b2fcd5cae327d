open loop of osc2g4 at tt, code 3, vtune 0.6 V, broken at M1's gate
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spiral.lib
.include osc2g4_open.spice
.param vdd=1.2
Vdd vdd 0 {vdd}
Vss vss 0 0
Vb0 b0 0 1.2
Vb1 b1 0 1.2
Vb2 b2 0 0
Vtune vtune 0 0.6
Cload out 0 50f
Cloadb outb 0 50f
x1 vdd vss b0 b1 b2 vtune out outb gate osc2g4_open

* the bench choke keeps M1's gate on outb at DC; port 1 drives the gate, port 2 ends outb
Lchoke gate outb 1m
Cblock1 port1 gate 1u
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock2 port2 outb 1u
V2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
op
let idd_ua = -i(vdd)*1e6
let m1_ua = @n.x1.xm1.nsg13_lv_nmos[ids]*1e6
let mr_ua = @n.x1.xmr.nsg13_lv_pmos[ids]*1e6
let out_v = v(out)
print idd_ua m1_ua mr_ua out_v

* small-signal elements of M1 and MP at the operating point, for the resonator deck
let m1_gm = @n.x1.xm1.nsg13_lv_nmos[gm]
let m1_gds = @n.x1.xm1.nsg13_lv_nmos[gds]
let m1_cgd = @n.x1.xm1.nsg13_lv_nmos[cgd] + @n.x1.xm1.nsg13_lv_nmos[cgdol]
let m1_cg = @n.x1.xm1.nsg13_lv_nmos[cgs] + @n.x1.xm1.nsg13_lv_nmos[cgsol] + @n.x1.xm1.nsg13_lv_nmos[cgb]
let m1_cd = @n.x1.xm1.nsg13_lv_nmos[cdb] + @n.x1.xm1.nsg13_lv_nmos[cjd]
let mp_gds = @n.x1.xmp.nsg13_lv_pmos[gds]
let mp_cd = @n.x1.xmp.nsg13_lv_pmos[cdd] + @n.x1.xmp.nsg13_lv_pmos[cgdol] + @n.x1.xmp.nsg13_lv_pmos[cjd]
let c1 = @c.x1.xc1.c1[c]
let c2 = @c.x1.xc2.c1[c]
let m1_gm_ms = m1_gm*1e3
let m1_cgd_ff = m1_cgd*1e15
print m1_gm_ms m1_cgd_ff
echo .param m1_gm=$&m1_gm m1_gds=$&m1_gds m1_cgd=$&m1_cgd m1_cg=$&m1_cg m1_cd=$&m1_cd > devices.spice
echo .param mp_gds=$&mp_gds mp_cd=$&mp_cd c1=$&c1 c2=$&c2 out_v=$&out_v >> devices.spice

sp lin 1901 0.5e9 10e9
let g = (s_2_1 - s_1_2)/(1 - s_1_1*s_2_2 + s_2_1*s_1_2 - 2*s_1_2)
let gain_db = db(g)
let phase_deg = cph(g)*180/pi
* meas runs as ac here; meas sp crashes ngspice 45
meas ac f0_hz when phase_deg=0 fall=1
meas ac gm_db find gain_db when phase_deg=0 fall=1
.endc
.end
