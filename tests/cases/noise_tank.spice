* The ideal Pierce of pierce_ideal.spice with the coil's resistor as its only noise:
* the transconductor is a noiseless controlled source and the feed that sets the DC
* level of out and outb is noiseless, so F is 1 (0 dB).
.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb
XM1 out outb vss vss sg13_lv_nmos
XL1 out outb vss inductor2
C1 outb vss 1.15p
C2 out vss 0.75p
RB out vdd 1G noisy=0
.ends
.subckt sg13_lv_nmos d g s b
G1 d s g s 5m
.ends
.subckt inductor2 la lb sub
L1 la lb 10n
R1 la lb 2k
.ends
