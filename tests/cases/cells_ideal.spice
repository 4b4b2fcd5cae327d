* An ideal-element stand-in for osc2g4: a coil floating between out and outb with a
* capacitance to vss at each end, a cubic negative conductance across the coil, a
* binary bank and a tune capacitor across it switched by ideal switches, and a 200 uA load.
.subckt osc2g4 vdd vss b0 b1 b2 vtune out outb
X1 out outb coil
C3 out outb 0.1p
C1 outb vss 0.7p
C2 out vss 0.45p
R1 out vdd 2k
B1 out outb I = -0.7m*(v(out)-v(outb)) + 2m*(v(out)-v(outb))*(v(out)-v(outb))*(v(out)-v(outb))
RL vdd vss 6k
CK0 out n0 10f
S0 n0 outb b0 vss bank
CK1 out n1 20f
S1 n1 outb b1 vss bank
CK2 out n2 40f
S2 n2 outb b2 vss bank
CV out nv 15f
SV nv outb vtune vss bank
.model bank sw vt=0.6 vh=0.1 ron=1 roff=1e12
.ends
.subckt coil la lb
L1 la mid 9n
R1 mid lb 5
.ends
