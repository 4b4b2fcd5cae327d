* The ideal Pierce of pierce_ideal.spice with a transconductor that saturates, a
* current of 0.3 mA tanh(5 mS v/0.3 mA), so that the closed loop settles. The coil's
* 2 kOhm is the tank's only loss, so in the steady state M1 delivers V^2/(2 R) into
* the tank, V being the swing across the coil.
.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb
XM1 out outb vss vss sg13_lv_nmos
XL1 out outb vss inductor2
C1 outb vss 1.15p
C2 out vss 0.75p
RB out vdd 1G noisy=0
.ends
.subckt sg13_lv_nmos d g s b
B1 d s i = 0.3m*tanh(5m*v(g,s)/0.3m)
.ends
.subckt inductor2 la lb sub
L1 la lb 10n
R1 la lb 2k
.ends
