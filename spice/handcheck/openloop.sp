open loop of osc2g4 at tt, code 2, vtune 0.6 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/spiral.lib
.include osc2g4_open.spice
.param vdd=1.2
Vdd vdd 0 {vdd}
Vss vss 0 0
Vb0 b0 0 0
Vb1 b1 0 1.2
Vb2 b2 0 0
Vtune vtune 0 0.6
Cload out 0 50f
x1 vdd vss b0 b1 b2 vtune out source break osc2g4_open

* port 1 drives the source through a bench DC block, port 2 ends the opened coupling capacitor
Cblock1 port1 source 1
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock2 port2 break 1
V2 port2 0 dc 0 ac 1 portnum 2 z0 50
Rbreak break 0 1G

.control
op
let idd_ua = -i(vdd)*1e6
let m1_ua = @n.x1.xm1.nsg13_lv_nmos[ids]*1e6
let m4_ua = @n.x1.xm4.nsg13_lv_nmos[ids]*1e6
let m1_gs_ms = (@n.x1.xm1.nsg13_lv_nmos[gm] + @n.x1.xm1.nsg13_lv_nmos[gmb])*1e3
print idd_ua m1_ua m4_ua m1_gs_ms
let out_v = v(out)
let bias_v = v(x1.bias)
let source_v = v(source)
print out_v bias_v source_v
* M1's and M3's capacitance on the source node: intrinsic, overlap and junction
let m1_source_ff = (@n.x1.xm1.nsg13_lv_nmos[css] + @n.x1.xm1.nsg13_lv_nmos[cgsol] + @n.x1.xm1.nsg13_lv_nmos[cjs])*1e15
let m3_drain_ff = (@n.x1.xm3.nsg13_lv_nmos[cdd] + @n.x1.xm3.nsg13_lv_nmos[cgdol] + @n.x1.xm3.nsg13_lv_nmos[cjd])*1e15
print m1_source_ff m3_drain_ff
sp lin 1901 0.5e9 10e9
let g = (s_2_1 - s_1_2)/(1 - s_1_1*s_2_2 + s_2_1*s_1_2 - 2*s_1_2)
let gain_db = db(g)
let phase_deg = cph(g)*180/pi
* meas runs as ac here; meas sp crashes ngspice 45
meas ac f0_hz when phase_deg=0 fall=1
meas ac gm_db find gain_db when phase_deg=0 fall=1
let points = length(phase_deg)
let sign = phase_deg gt 0
let steps = abs(sign[1,points-1] - sign[0,points-2])
let crossings = mean(steps)*(points - 1)
print crossings
.endc
.end
