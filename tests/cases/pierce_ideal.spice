* An ideal Pierce in osc2g4's ports: an ideal transconductor from outb into out, an
* ideal coil between them with a resistor across it for the loss, and a capacitance
* to vss at each end. The transconductor and the coil are stand-ins under the kit's
* model names, so that the openloop bench's break finds M1 as it does in the cell.
* The 1 GOhm feed only sets the DC level of out and outb.
.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb
XM1 out outb vss vss sg13_lv_nmos
XL1 out outb vss inductor2
C1 outb vss 1.15p
C2 out vss 0.75p
RB out vdd 1G
.ends
.subckt sg13_lv_nmos d g s b
G1 d s g s 5m
.ends
.subckt inductor2 la lb sub
L1 la lb 10n
R1 la lb 2k
.ends
