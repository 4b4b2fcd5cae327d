linear model of osc2g4's loop at tt, code 3, vtune 0.6 V, broken at M1's gate
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spiral.lib
.include resonator_cell.spice
.include devices.spice
.include tank.spice
Vdd vdd 0 1.2
Vss vss 0 0
Vb0 b0 0 1.2
Vb1 b1 0 1.2
Vb2 b2 0 0
Vtune vtune 0 0.6
Cload out 0 50f
Cloadb outb 0 50f
x1 vdd vss b0 b1 b2 vtune out outb osc2g4_resonator

* M1 as an ideal transconductor with its capacitances, MP as its conductance and capacitance
Vhold hold 0 {out_v}
Lhold hold out 1m
Rdrain out 0 {1/(m1_gds + mp_gds)}
Cdrain out 0 {m1_cd + mp_cd}
Cgate gate 0 {m1_cg}
Cgd out gate {m1_cgd}
Gm out 0 gate 0 {m1_gm}
Videal ideal 0 dc {ideal_db}

* the same break and ports as the openloop deck
Lchoke gate outb 1m
Cblock1 port1 gate 1u
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock2 port2 outb 1u
V2 port2 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 1901 0.5e9 10e9
let g = (s_2_1 - s_1_2)/(1 - s_1_1*s_2_2 + s_2_1*s_1_2 - 2*s_1_2)
let gain_db = db(g)
let phase_deg = cph(g)*180/pi
meas ac f_with when phase_deg=0 fall=1
meas ac g_with_db find gain_db when phase_deg=0 fall=1
set g_with = $&g_with_db

alter cgd = 1e-21
sp lin 1901 0.5e9 10e9
let g = (s_2_1 - s_1_2)/(1 - s_1_1*s_2_2 + s_2_1*s_1_2 - 2*s_1_2)
let gain_db = db(g)
let phase_deg = cph(g)*180/pi
meas ac f_without when phase_deg=0 fall=1
meas ac g_without_db find gain_db when phase_deg=0 fall=1

let ideal_db = @videal[dc]
let cgd_term_db = $g_with - g_without_db
let hand_db = ideal_db + cgd_term_db
print ideal_db cgd_term_db hand_db
.endc
.end
