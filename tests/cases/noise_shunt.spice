* The ideal Pierce of noise_tank.spice with a noisy 6 kOhm across the tank, under a
* transistor's model name so that it counts as the circuit's added noise. It joins
* the same two nets as the coil's 2 kOhm, so both reach g through the same transfer
* and F = 1 + 2k/6k = 4/3 (1.2494 dB), at any frequency and port reference.
.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb
XM1 out outb vss vss sg13_lv_nmos
XL1 out outb vss inductor2
XMA out vdd outb vdd sg13_lv_pmos
C1 outb vss 1.15p
C2 out vss 0.75p
RB out vdd 1G noisy=0
.ends
.subckt sg13_lv_nmos d g s b
G1 d s g s 5m
.ends
.subckt sg13_lv_pmos d g s b
R1 d s 6k
.ends
.subckt inductor2 la lb sub
L1 la lb 10n
R1 la lb 2k
.ends
