open loop of osc2g4 at ss_hot, code 7, vtune 0
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 85
.include spiral.lib
.include ../../handcheck/osc2g4_open.spice
.param vdd=1.2
Vdd vdd 0 {vdd}
Vss vss 0 0
Vb0 b0 0 1.2
Vb1 b1 0 1.2
Vb2 b2 0 1.2
Vtune vtune 0 0
Cload out 0 50f
Cloadb outb 0 50f
x1 vdd vss b0 b1 b2 vtune out outb gate osc2g4_open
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
meas ac f0_hz when phase_deg=0 fall=1
meas ac gm_db find gain_db when phase_deg=0 fall=1
.endc
.end
