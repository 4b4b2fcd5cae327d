resonator of osc2g4 alone at tt, code 3, vtune 0.6 V, with M1 and MP as their small-signal elements
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spiral.lib
.include resonator_cell.spice
.include devices.spice
.include fundamental.spice
Vdd vdd 0 1.2
Vss vss 0 0
Vb0 b0 0 1.2
Vb1 b1 0 1.2
Vb2 b2 0 0
Vtune vtune 0 0.6
Cload out 0 50f
Cloadb outb 0 50f
x1 vdd vss b0 b1 b2 vtune out outb osc2g4_resonator

* out keeps its DC level through a choke; M1 and MP leave their conductance and capacitance
Vhold hold 0 {out_v}
Lhold hold out 1m
Rdrain out 0 {1/(m1_gds + mp_gds)}
Cdrain out 0 {m1_cd + mp_cd}
Cgate outb 0 {m1_cg}

* M1's gm and fundamental current, carried by elements that the control part can read
Rgm gm 0 {1/m1_gm}
Ri1 i1 0 {i1}

* a current across the tank, with M1's gate-drain capacitance left out of it
Itank outb out dc 0 ac 1

.control
ac lin 4001 1.5e9 3.5e9
let tank = v(out) - v(outb)
let tank_imag = imag(tank)
let tank_real = real(tank)
meas ac f_tank when tank_imag=0 cross=1
meas ac rp_ohm find tank_real at=f_tank
let gm = 1/@rgm[resistance]
let i1 = @ri1[resistance]

* n from the tap capacitances: cap_cmim, the 50 fF loads and the devices' own
let c1_total = @c.x1.xc1.c1[c] + @cloadb[capacitance] + @cgate[capacitance]
let c2_total = @c.x1.xc2.c1[c] + @cload[capacitance] + @cdrain[capacitance]
let n = c1_total/(c1_total + c2_total)
let x = gm*rp_ohm
let ideal_db = db(x*n*(1 - n))
print gm x n ideal_db
echo .param ideal_db=$&ideal_db > tank.spice

* swing at out from the fundamental of M1's current
let swing_hand_mv = i1*rp_ohm*n^2*1e3
print swing_hand_mv
.endc
.end
