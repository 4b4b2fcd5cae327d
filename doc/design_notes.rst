osc2g4 design notes
===================

The first cut
-------------

osc2g4 is a common-gate LC oscillator. The spiral L1 runs from vdd to the tank node
``out``, where the bank, the varactor branch and the 50 fF mixer load sit. The
cap_cmim C2 couples the tank into the source of the sustaining device M1, and CS
holds that source to ground, so C2 and CS form a capacitive tap. M1's gate sits on the
node ``bias``, bypassed by CB. The tail M3 mirrors the reference M4 at 20 to 1, and
the rppd string R1 and R2 from vdd feeds M4 and sets ``bias`` on its way. The bank has
three binary cap_cmim units, each switched to ground by an sg13_lv_nmos. The varactor
MV is an sg13_lv_pmos with drain, source and bulk on vtune, coupled to the tank through
CV and biased from vdd through the rppd RV.

Every size lives in layout/osc2g4.sizes, which the schematic (through xschem/xschemrc)
and the layout both read. The first cut was sized by hand with the numbers below, and
then recentred once on the extracted layout (C2, the bank unit and the spiral's inner
diameter, see Extraction). Meeting every row is later work, and the rows that the
first cut misses stand in signoff/pending with their figures.

Spiral model
------------

The spiral L1 is the kit's inductor2 PCell, an octagonal coil on TopMetal2 with
TopMetal1 underpasses. Its model in spice/spiral.lib is a lumped pi network built
from closed-form equations, with the terminal order (LA, LB, substrate) and the
parameters (w, s, d, nr_r) that the kit's LVS gives the device. All four parameters
are in SI units and none has a usable default, so an instance that leaves one out
fails in ngspice instead of simulating a made-up spiral. The parameter d is the inner
diameter as the PCell and the LVS deck use it. The PCell raises a d below its least
inner diameter to that least value, and the model does the same.

Quality factor is an assumption
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No field solver is installed, so nothing checks the model's Q against the
electromagnetic behaviour of the drawn coil. The Q at 2.44 GHz that the model gives
is an assumption built from the equations below, and every row is judged at that Q.
It is never raised to make a row pass. The model leaves out current crowding between
turns, turn-to-turn capacitance and eddy currents in the substrate. Each of them
lowers Q or the self-resonance, so in those respects the model is optimistic. The
substrate branch is the largest single uncertainty.

Network
~~~~~~~

The series branch runs from LA to LB. It is a DC resistor, then a skin-effect branch
(a resistor shunted by an inductor), then the series inductor. The underpass
capacitance joins LA and LB directly. At each end an oxide capacitor leads to an
inner node, and a substrate resistor in parallel with a substrate capacitor leads
from there to the substrate terminal. The network has only resistors, inductors and
capacitors, with no source and no m=. It runs in .op, .ac, .tran and .sp, and every
resistor carries its thermal noise.

========================  =====================================================  ===============================================
element                   value                                                  source
========================  =====================================================  ===============================================
series inductance         modified Wheeler, K1 = 2.25 and K2 = 3.55 (octagon)    Mohan et al., "Simple accurate expressions for
                                                                                 planar spiral inductances", IEEE JSSC 1999
DC resistance             drawn length times sheet resistance, plus vias         kit layer stack, SG13G2 Process Specification,
                                                                                 sections 2.13 and 2.14
skin effect               R = rho l / (w delta (1 - exp(-t/delta)))              Yue and Wong, "Physical modeling of spiral
                                                                                 inductors on silicon", IEEE TED 2000
oxide capacitance         half the metal area over the dielectric stack, each    Yue and Wong, heights from the kit layer stack
                          end
underpass capacitance     3 (n - 1) w^2 over the TopMetal1 to TopMetal2 oxide    Yue and Wong, count from the PCell
substrate branch          R = rho_si / D_out and C = eps_si D_out, each end      spreading resistance of a disk, see below
========================  =====================================================  ===============================================

In the modified Wheeler formula the inner diameter is d and the outer diameter is
d + 2 (n - 1)(s + w + 0.01 um) + 2 w, both measured across flats, because the PCell
steps each turn out by s + w plus one 10 nm grid. The current-sheet expression of the
same paper (c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19) is the independent check.

Drawn length and DC resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn length follows the PCell's geometry. Each turn is a regular octagon with a
centre-line perimeter of 8 tan(22.5 deg) times its centre-line diameter. Each of the
n - 1 crossings adds a 45 degree jog of w + s to both paths that pass through it, and
one of the two paths runs on TopMetal1 between two TopVia2 arrays. Both leads run on
TopMetal1 from the pins under the outer turns to the innermost turn. The path
therefore has three parts with their own resistance.

=============  ========================  ===================  ==========================
part           sheet or via resistance   thickness            temperature coefficient
=============  ========================  ===================  ==========================
TopMetal2      0.011 Ohm per square      3.0 um               3800 ppm/K
TopMetal1      0.018 Ohm per square      2.0 um               3700 ppm/K
TopVia2        1.1 Ohm per via           none                 none given, held constant
=============  ========================  ===================  ==========================

Resistances and thicknesses come from the kit's typical layer stack (sg13g2_typ.itf)
and agree with the SG13G2 Process Specification, section 2.13, which also gives the
temperature coefficients. A via array has as many vias as the PCell fits into the
width, and there are 2 n arrays. The TopMetal1 parts and the vias make up about a
fifth of the DC resistance, so the model and its DC test price each part at its own
resistance rather than the whole length at TopMetal2's 0.011 Ohm per square, which
would flatter Q.

Skin effect
~~~~~~~~~~~

The one-sided expression of Yue and Wong is applied to the TopMetal2 and TopMetal1
parts separately, with delta = sqrt(rho / (pi f mu0)). At 2.44 GHz the skin depth in
TopMetal2 is 1.85 um at 27 C, 1.68 um at -20 C and 2.04 um at 85 C, against 3.0 um of
metal (the spiral deck of ``make handcheck`` prints them). The series resistor carries the DC resistance. The skin branch adds the
excess, with its corner set so that the series resistance and its slope against log
frequency both equal the expression at 2.44 GHz. The branch's reactance at 2.44 GHz
is taken off the series inductor, so the inductance at 2.44 GHz is the Wheeler value.
The spiral deck of ``make handcheck`` reads the series branch at the band's edges and
at 1 MHz. Over 2.28 to 2.62 GHz the inductance stays within 0.3 % of its value at
2.44 GHz, and the series resistance runs from 12.47 to 12.95 Ohm around 12.71 Ohm.
Towards DC the resistance falls to the drawn DC value and the inductance rises 5.8 %
above the Wheeler value, to 10.73 nH at 1 MHz, which only the supply feed sees.

Temperature
~~~~~~~~~~~

The metal resistance follows the circuit temperature set by .temp, through tc1 and
tc2 on real resistors and inductors referred to 27 C. The DC resistor takes the
length-weighted coefficient of the two metals. The skin branch's resistor and
inductor, and the part of the series inductor that offsets the branch's reactance,
scale with one quadratic in temperature, fitted to the skin-effect excess at -20 C
and 85 C, so resistivity and skin depth both follow the temperature. At -40, 50 and
125 C, away from the fit, the series resistance at 2.44 GHz stays within 0.06 % of the
expression evaluated at that temperature (tests/spiral.test, spiral-hot-3, spiral-hot-5
and spiral-cold-2; the largest gap is 0.052 % at 125 C). The model does not use temper in its expressions,
because ngspice turns such an element into a behavioural source, which has no
thermal noise.

Capacitances and substrate
~~~~~~~~~~~~~~~~~~~~~~~~~~

The oxide capacitance uses the series sum of thickness over permittivity of all
dielectrics that the kit's layer stack places below each metal. Below TopMetal2 that
is 11.63 um of dielectric, 3.18 aF per square micron. Below TopMetal1 it is 6.83 um,
5.49 aF per square micron. The TopMetal1 to TopMetal2 oxide is 2.8 um at a
permittivity of 4.1, 13.0 aF per square micron, which matches the SG13G2 Process
Specification, section 2.17. Each lead passes under n - 1 turns and each crossing has
one overlap, so the underpass capacitance counts 3 (n - 1) overlaps of w by w.

The silicon under the PCell is the bulk wafer, because the PCell draws a PWell block
there. Its resistivity is 50 Ohm cm (SG13G2 Process Specification, section 2.13,
37.5 to 62.5 Ohm cm) and its relative permittivity 11.9. The model takes the whole
winding's substrate resistance as the spreading resistance of a disk of the coil's
outer diameter on a half-space of that silicon, rho_si / (4 a) for a disk of radius a
(Maxwell, "A Treatise on Electricity and Magnetism"). It splits that between the two
ends as Yue and Wong split their substrate branch, so each end gets rho_si / D_out.
The capacitance follows from the same geometry, because R C equals rho_si eps_si for
any electrode shape, and comes to eps_si D_out at each end. The substrate values do
not change with temperature.

The chosen spiral
~~~~~~~~~~~~~~~~~

The spiral deck of ``make handcheck`` prints these figures. It runs the series branch
for L and R, with LB shorted through a meter and the underpass capacitance taken off,
and the one port for Q, with LA and the substrate grounded as the tank uses it.
tests/spiral.test holds the same runs to hand values of the equations.

==============================  ===========  ===========  ===========
quantity                        -20 C        27 C         85 C
==============================  ===========  ===========  ===========
L at 2.44 GHz                                10.14 nH
DC resistance                   5.78 Ohm     6.85 Ohm     8.18 Ohm
series R at 2.44 GHz            11.19 Ohm    12.71 Ohm    14.53 Ohm
Q at 2.44 GHz                   8.82         8.06         7.30
==============================  ===========  ===========  ===========

The geometry is w = 8 um, s = 2.1 um, d = 143.5 um and 6 turns, with an outer diameter
of 260.6 um. With an average diameter of 202.1 um and a fill ratio of 0.290, the
current-sheet expression gives 10.19 nH by hand. Seen from the tank, with the shunt
capacitance included, the same deck reads 11.01 nH and a parallel resistance of
1.38 kOhm at 27 C and 1.25 kOhm at 85 C.

``make review`` runs the model over spirals of 300 um outer diameter with 3 to 8 turns
and widths of 4 to 16 um, and leaves out those whose inner diameter the PCell would
raise. The best one-port Q between 8 and 12 nH is 8.6, for 5 turns of 10 um and
10.1 nH. None reaches the Q near 12 that the plan first assumed.

Hand sizing
-----------

Loop gain of the tapped stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Seen from its source, M1 is a conductance gs = gm + gmb, and it returns gs times the
source voltage into the tank. With a tap ratio n = C2 / (C2 + Cs), where Cs is all the
capacitance on the source node, the source loads the tank with n^2 gs. The loop gain
of the tap opened at the source and closed on the source's own conductance, which is
what the Randall/Hock self-terminated gain reads, is therefore

   G = x n / (1 + x n^2), with x = gs Rp,

which peaks at sqrt(x) / 2 for n = 1 / sqrt(x). A gain margin of 3 dB needs x of at
least 8 before any other loss, and the phase lead of the tap costs more wherever
omega (C2 + Cs) is not large against gs. The figure gm Rp / 4 that the plan budgets
with is x n (1 - n) at n = 1/2, the ratio of the negative conductance that the tap
presents to the tank's own. It also equals 1 at the start of oscillation, but it is
not the self-terminated gain that the gain margin row reads, and it promises 4.9 dB
where the self-terminated gain can give at most 2.4 dB (x = 7).

Numbers
~~~~~~~

The operating point comes from the open-loop hand-check decks of ``make handcheck``,
an .op at tt and at ss_hot, which print the currents and gm + gmb. The spiral's Rp
comes from its spiral deck, and the last two rows are worked from the rows above.

===========================================  ====================  ====================
quantity                                     tt                    ss_hot
===========================================  ====================  ====================
M1 current                                   308 uA                266 uA
reference current (M4)                       15.5 uA               13.5 uA
gm + gmb of M1                               6.76 mS               5.51 mS
spiral Rp at 2.44 GHz                        1.38 kOhm             1.25 kOhm
x = gs Rp                                    9.3                   6.9
best self-terminated gain sqrt(x) / 2        3.6 dB                2.3 dB
===========================================  ====================  ====================

The source node carries CS, 216 fF of cap_cmim at 1.5 fF per square micron, and the
devices' capacitance. The tt .op of ``make handcheck`` gives 106 fF for M1's source
(intrinsic, overlap and junction) and 25 fF for M3's drain, so with C2 at 315 fF n is
about 0.48, above the 1 / sqrt(x) of 0.33 that the formula prefers. A smaller n needs a larger CS and with
it more series capacitance in the tank, which lowers the spiral's share of the tank
and the frequency at which Rp is reached, so n was set by open-loop runs across C2
and CS rather than by the formula. With x of 6.9 at ss_hot, the 3 dB gain margin row is out of reach for this
spiral and current even before the bank and varactor losses. The sweep of sustaining
width and resonator capacitance takes this up.

The tap in the first cut puts omega (C2 + Cs) at about 1.6 times gs at the open loop's
2559 MHz, so the tap leads by about 33 degrees and the loop's phase zero lies above the tank's resonance, where
the gain is below its peak.

Bank, varactor and tuning
~~~~~~~~~~~~~~~~~~~~~~~~~

The binary bank unit is 3.4 by 3.4 um of cap_cmim, 17.3 fF by its area, switched by
12 um of sg13_lv_nmos. Off, the unit leaves its cap in series with the switch's drain
junction. Each unit step moves the frequency by about 1.3 %, from 2484.5 to 2452.1 MHz
between codes 0 and 1 at vtune 0 in the tune bench at tt on the extracted netlist
(``make extracted``). That is 2.6 % of the tank's capacitance, about 10 fF of the
400 fF or so that the spiral resonates with. Each code's varactor span must exceed that step with
overlap. The varactor's gate is held at vdd through RV (200 squares of rppd, 52 kOhm), so the
gate-to-well voltage runs from 1.2 V at vtune = 0 (accumulation, most capacitance) to
0 at vtune = 1.2 V, and the frequency rises with vtune. Without RV the gate would
float on two insulators, and leakage would hold it at vtune, where it does not tune
(design review, second round, case 1).

The tuning range has to reach 2483.5 MHz at the slow corners, where the wcs
capacitors lower every frequency, and 2400 MHz at the fast corners with bcs
capacitors. After extraction the tt range is 2283 to 2555 MHz.

Current
~~~~~~~

The supply current is M1's tail and the reference branch. The reference current is
(vdd - Vgs4) / (R1 + R2), so the bcs resistors and the fast transistors both raise it.
On the extracted netlist the tune bench's figures over the seven corners (see Benches
at the seven corners) run from 276 uA at ss_cold to 385 uA at ff_cold, 327 uA at tt. In
oscillation the average supply current falls below its DC value. The kick deck of
``make handcheck`` reads 307.2 uA over 55 to 60 ns, at 278 mV peak, against 323.3 uA
at its DC operating point, 5 % less, because the tail leaves saturation at the troughs
of the source's swing.

Runs of the first cut
---------------------

Open loop and kick
~~~~~~~~~~~~~~~~~~

``make handcheck`` opens the loop at C2's source-side terminal (a sed edit of the
schematic netlist moves that terminal to a new net), drives the source through a
bench DC block as port 1 and ends the opened terminal as port 2, and reads the
Randall/Hock gain of the .sp sweep from 0.5 to 10 GHz at tt, code 2, vtune 0.6 V, on
the schematic. Its continuous phase crosses zero once, falling, at 2559 MHz, with a
gain of 1.19 dB there. The open-loop supply current is 323.3 uA, equal to the closed
loop's DC current in the kick deck. The same circuit closed, in spice/handcheck/kick.sp,
starts from a 0.1 mA kick of 0.2 ns. Its swing at out grows by 8.2 dB, from 108 mV
peak over 2 to 4 ns to 278 mV peak over 55 to 60 ns, at 2538 MHz.

Benches at the seven corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tune bench runs a closed-loop transient of 50 ns in at most 15,000 steps after a
1 mA kick at each code and tune end, and reads the last 20 cycles after 30 ns. A run
whose swing still falls over those cycles counts as no oscillation. The openloop
bench breaks the loop at C2's source-side terminal, drives the source through a 1 uF
bench DC block as port 1 and ends C2's opened terminal as port 2. At each code and
tune end it runs an .op, a wide .sp sweep (0.5 to 10 GHz, 1901 points) and a fine one
(10 % either side of f0, 401 points), and reads the Randall/Hock gain G, its phase
zero and slope, and S21, the mismatch error, K and B1 at the reference impedance, the
real part of the amplifier's input impedance at f0.

signoff's pex refuses the project's extracted netlist (see Extraction), so signoff
gets no value for any row. The figures below come from the same benches run outside
signoff, ``make extracted`` on build/extract/osc2g4.spice and
``tclsh bin/errvo bench NAME --corner CORNER --netlist build/netlist/osc2g4.spice
--dir DIR`` on the schematic, with the corner headers that the tool writes from the
limits file.

=========  ===========  ============  =============  ===========  ==============
corner     idd_max_ua   cover_margin  cover_margin   swing_min    gm_min_db
           extracted    extracted     schematic      extracted    extracted
=========  ===========  ============  =============  ===========  ==============
tt         327.3        30.4 MHz      31.5 MHz       189.4 mV     0.542
tt_cold    325.8        30.7 MHz      31.9 MHz       250.9 mV     1.024
tt_hot     328.2        29.8 MHz      30.9 MHz       38.9 mV      -0.082
ss_cold    276.0        8.9 MHz       29.0 MHz       199.9 mV     0.953
ss_hot     281.0        17.1 MHz      28.1 MHz       10.6 mV      -0.255
ff_cold    384.8        32.4 MHz      -0.6 MHz       312.5 mV     1.067
ff_hot     383.1        8.6 MHz       -19.4 MHz      96.1 mV      0.053
=========  ===========  ============  =============  ===========  ==============

The design is centred for the extracted layout, so the schematic misses coverage at
the fast corners, where its frequencies lie 2 to 3 % high. At the hot corners the
highest codes, whose frequencies are lowest, barely oscillate or die, which sets the
swing figure and, at ff_hot, the coverage margin. The swing is current-limited, and it
falls with the loop gain at the hot corners and the high codes.

The per-code open-loop figures at tt on the extracted netlist, where the reference
impedance came to 103 to 117 Ohm. ``make extracted`` writes them to
build/extracted/openloop.tt.txt.

=======  ==========  ========  ===========  ========  ======  ======  =======
run      f0 MHz      gm_db     s21_gm_db    me_db     ql      k       b1
=======  ==========  ========  ===========  ========  ======  ======  =======
c0_v0    2500.805    1.197     -1.486       0.656     2.728   3.853   0.7590
c0_v1    2573.050    1.335     -1.509       0.796     2.689   3.773   0.7556
c1_v0    2467.745    1.099     -1.497       0.583     2.737   3.916   0.7618
c1_v1    2536.981    1.235     -1.515       0.717     2.699   3.839   0.7590
c2_v0    2435.514    1.002     -1.508       0.513     2.745   3.978   0.7643
c2_v1    2501.981    1.137     -1.522       0.640     2.709   3.902   0.7620
c3_v0    2405.133    0.908     -1.521       0.447     2.753   4.039   0.7664
c3_v1    2468.985    1.041     -1.532       0.568     2.718   3.965   0.7647
c4_v0    2375.113    0.815     -1.534       0.383     2.761   4.103   0.7683
c4_v1    2436.525    0.947     -1.541       0.499     2.728   4.030   0.7671
c5_v0    2346.853    0.723     -1.551       0.321     2.768   4.162   0.7698
c5_v1    2405.958    0.853     -1.554       0.433     2.736   4.091   0.7691
c6_v0    2319.393    0.632     -1.568       0.263     2.774   4.219   0.7710
c6_v1    2376.383    0.761     -1.568       0.370     2.744   4.149   0.7707
c7_v0    2293.215    0.542     -1.587       0.206     2.780   4.275   0.7719
c7_v1    2348.171    0.670     -1.584       0.309     2.750   4.207   0.7720
=======  ==========  ========  ===========  ========  ======  ======  =======

The open-loop f0 lies 0.4 to 0.7 % above the closed loop's frequency from the tune
bench at the same code and tune end (both in ``make extracted``). The stage is unconditionally stable (K above 3.7
and B1 above 0.75 at tt). The loaded Q of the loop, about 2.7, is well below the
spiral's 8.1, because the source's conductance loads the tap heavily, as the hand
sizing says.

Extraction
----------

``make build`` extracts build/extract/osc2g4.spice from build/gds/osc2g4.gds with
klayout-pex 0.6.12 and its 2.5D capacitance engine, in a Python 3.12 venv that the
Makefile makes from the registry. The own area-and-fringe estimate that the plan
keeps as a fallback was not needed. layout/extract.py runs klayout-pex and rewrites
its netlist.

- The devices are those that the kit's KLayout LVS deck, as klayout-pex ships it,
  extracts. klayout-pex's technology file has no mapping for the inductor2 device,
  so layout/extract.py adds one to a copy under build/ and the spiral comes out as an
  instance of the inductor2 subcircuit of spice/spiral.lib. The spiral's own metal
  inside its marker is left to that model.
- The extractor writes every MOS finger as a device of its own with its share of the
  diffusion. layout/extract.py merges the fingers on the same nets into one device of
  ng fingers, whose diffusion the kit's model computes for the PCell's shared
  fingers, as in the schematic. The fingers deck of ``make review`` runs both forms
  of M1 at its tt operating point. The 16 fingers as the extractor writes them read
  95.2 fF at the drain at 2.44 GHz, and the merged device 71.2 fF, 23.9 fF less.
- The substrate net is joined to vss and each well to its ntap1 net, as the tap cells
  tie them. The labelled nets keep their names, and the subcircuit's ports follow the
  schematic's order.
- Capacitors are summed for each pair of nets.

The first layout put 60.6 fF of wiring on out and 40.2 fF on vargate. From schematic
to extracted it moved the frequency down by 8.3 % at code 0 and by 6.4 % at code 7,
at tt and vtune 0. These figures come from a one-off run on commit f043e4f, whose
layout and extraction ``make build`` rebuilt, with the tune bench run at tt on both of
its netlists and the net totals summed as ``make review`` sums them now. No make target
repeats that run. The layout now places M1, C2, CS,
the bank with a switch under each cap, and CV with the varactor at the spiral's lead,
joined by short stacks on the top metals.

=========  =======================
net        wiring capacitance, fF
=========  =======================
out        21.6
source     23.7
vargate    5.0
bank0      2.4
bank1      3.8
bank2      6.3
bias       31.3
ref        27.2
vdd        53.4
=========  =======================

These are the capacitor totals of each net in build/extract/osc2g4.spice for the sizes
in layout/osc2g4.sizes, which ``make review`` prints. tests/extract.test, extract-4.1,
holds klayout-pex within 3 % of a hand calculation on a 50 um square of Metal3 that
the test draws, and prints both figures, 36.26 fF against 36.73 fF from the area and
fringe on the kit's layer stack (sg13g2_typ.itf).

signoff's pex check holds the extracted netlist to the schematic and to at least half
of the capacitance that Magic extracts. signoff run prints the two totals. The
extracted netlist holds 188.2 fF against Magic's 389.6 fF, so the check refuses it,
and no row gets a value in signoff. That stands as a 'tool:' row in signoff/pending.
A one-off reading of Magic's netlist in signoff's run folder put about 109 fF of the
difference on the spiral's own metal inside the inductor2 outline and about 47 fF on
the rppd bodies, which the spiral model and the kit's device models carry. No make
target repeats that reading.

After the layout was redrawn, the spiral's inner diameter, C2 and the bank unit were
set so that the extracted range covers the band at every corner. The shift from
schematic to extracted at the first and last code (tune bench, vtune 0):

=========  ======================  ======================  =============  =============
corner     range, schematic MHz    range, extracted MHz    code 0         code 7
=========  ======================  ======================  =============  =============
tt         2330 to 2634            2283 to 2555            -2.7 %         -2.0 %
tt_cold    2322 to 2629            2275 to 2550            -2.7 %         -2.0 %
tt_hot     2366 to 2638            2343 to 2559            -2.7 %         no oscillation
ss_cold    2252 to 2568            2209 to 2492            -2.7 %         -1.9 %
ss_hot     2353 to 2576            2330 to 2501            -2.7 %         no oscillation
ff_cold    2401 to 2695            2350 to 2613            -2.8 %         -2.1 %
ff_hot     2419 to 2706            2391 to 2623            -2.8 %         dies extracted
=========  ======================  ======================  =============  =============

Other sizes tried on the extracted layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt below was a one-off run. It changed the size file of a copy, rebuilt the
layout and its extraction with ``make build``, and ran the tune bench outside signoff
on the extracted netlist at tt, ss_cold, ss_hot and ff_hot. No make target repeats
these runs. The first four started from the
chosen sizes with the spiral's d at 142 um, the last two from the chosen sizes. None
beat the chosen sizes at every corner.

===========================================  ===============================================
sizes changed                                tune bench on the extracted netlist
===========================================  ===============================================
bank unit 3.5 um, C2 14 um                   cover_margin -37.2 MHz at ff_hot, where codes 6
                                             and 7 no longer oscillate at vtune 0
bank unit 3.6 um                             cover_margin -6.2 MHz at ff_hot, where codes 6
                                             and 7 no longer oscillate at vtune 0
spiral d 143 um                              cover_margin 3.4 MHz at ff_hot, 14.9 at ss_cold
spiral d 144 um                              cover_margin 13.1 MHz at ff_hot, 4.2 at ss_cold
CS 15 um, spiral d 135 um (n about 0.43)     swing_min 220 mV at ss_cold and 200.5 at tt, but
                                             cover_margin -28.7 MHz at ff_hot and -0.5 at
                                             ss_hot
CS 16 um, spiral d 132 um (n about 0.40)     swing_min 221 mV at ss_cold and 193 at tt, but
                                             cover_margin -64.2 MHz at ff_hot and -40.1 at
                                             ss_hot
===========================================  ===============================================

A lower tap ratio unloads the tank and raises the swing where the loop has gain to
spare, but the larger CS needs a smaller spiral for the same frequencies, and the hot
corners then lose their lowest codes.

The block has no supply decoupling of its own. The tank's current returns through vdd
outside the block, and the benches feed it from an ideal source.

The quarter_width fault
~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/quarter_width.patch cuts M1 to a quarter of its width. On the extracted
netlist of the patched copy (``make build`` and the benches outside signoff at tt and
ss_hot), gm_min_db falls from 0.542 to -0.244 dB at tt and from -0.255 to -1.359 dB at
ss_hot, and cover_margin_mhz from 30.4 to -83.5 MHz at tt. That is the least value the
margin can take, because every code that still oscillates lies above 2483.5 MHz. signoff cannot show either catch. The gain margin row
fails without the fault too, and no row gets a value on the extracted netlist while
pex refuses it, so both [[fault]] entries stand in signoff/pending.

Timing
------

One whole CI run was timed on a fresh clone of commit 99c68c2, so that ``make build``
made the venv and every netlist, layout and extraction anew. It ran as
``taskset -c 0,1 bash .ci/run`` with CI=true, an empty HOME and ERRVO_JOBS=2, after
every other process of the machine had been moved to its other six cores. .ci/run
prints the time of each of its steps, and tcltest and signoff print their own parts.
The clone had no lock beside it, so signoff's lock check had nothing to compare there.
The whole run took 451 s.

================================================  =========
step                                              wall time
================================================  =========
apt-get update and install                        3 s
make build, with the venv's install               54 s
klayout-pex inside it                             19 s
tclsh tests/all.tcl (248 tests)                   98 s
signoff run (pex 6 s, spec 6 s, drc 14 s,         42 s
lvs 13 s, faults 28 s)
make extracted: tune and openloop at 7 corners    254 s
================================================  =========

signoff runs no bench now, because its pex refuses the extracted netlist. ``make``
adds the tune bench on the schematic at tt to ``make build``, and that bench took 50 s
on the same two cores, after the run.

One tune run of that clone, the tt run of code 0 at vtune 0 on the extracted netlist,
is 14,819 steps. Run again alone on one core, with the other cores busy, it took
3.1 s, about 4,800 steps a second. A wide .sp sweep of the openloop bench (1901
points) took 0.25 s. At that speed the 18M steps that the Errvo architecture, section 4,
plans for all benches and faults come to about 31 minutes on two cores. With the builds and
tests of this run that stays within the 60 minutes of CI, so no step count was cut.
Once signoff accepts the extracted netlist and runs the benches itself,
``make extracted`` leaves CI, which would otherwise run every bench twice.
