* An ideal Pierce in osc2g4's ports whose transconductor follows a bias node, for the
* startup bench's own tests. The bias net, pbias as in the cell, charges from vdd through
* RR into CR (100 ns), so that the loop starts only once the bias has risen, as the
* cell's reference does. The bias is still moving at 0.5 us, so the bench runs this
* cell on to 3 us. The transconductor's current saturates at 0.6 mA whatever the bias,
* so the amplitude settles soon after the start. CK couples the supply step into the
* tank, and the 1 GOhm feed only sets the DC level of out and outb. BL loads the tank
* more at each bank bit and at vtune, 10, 20 and 40 uS per volt of b0, b1 and b2 and
* 15 uS per volt of vtune, so that code 7 at vtune 1.2 V has the least gain margin and
* code 6 at vtune 1.2 V the next. The transconductor and the coil are stand-ins under
* the kit's model names, so that the openloop reading's break finds M1 as it does in
* the cell.
.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb
XM1 out outb vss pbias sg13_lv_nmos
XL1 out outb vss inductor2
C1 outb vss 1.15p
C2 out vss 0.75p
RB out vdd 1G
RR vdd pbias 100k
CR pbias vss 1p
CK vdd out 5f
BL out outb I = (10u * v(b0,vss) + 20u * v(b1,vss) + 40u * v(b2,vss) + 15u * v(vtune,vss)) * v(out,outb)
.ends
.subckt sg13_lv_nmos d g s b
B1 d s I = 0.6m * tanh(8.33 * v(b,s) * v(g,s))
.ends
.subckt inductor2 la lb sub
L1 la lb 10n
R1 la lb 2k
.ends
