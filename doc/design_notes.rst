osc2g4 design notes
===================

The circuit
-----------

osc2g4 is a common-source LC oscillator, the Pierce circuit. The sustaining device M1,
an sg13_lv_nmos, has its source on vss. The spiral L1 floats between M1's drain, the
node ``out``, and its gate, the node ``outb``. The cap_cmim C1 holds outb to vss and C2
holds out to vss, so L1 resonates with C1 and C2 in series, and M1 is coupled to the
resonator by the capacitive tap at each end. At the tank mode out and outb swing in
antiphase in the ratio of the capacitances at their nodes, and the inverting stage
closes the loop at zero phase.

The sg13_lv_pmos MP feeds out from vdd and mirrors the diode MR at 40 to 1. The rppd RR
sets the reference current of about 8 uA from the diode's node ``pbias``, and the
cap_cmim CB bypasses pbias to vdd. MR is 12 by 4 um, so that its flicker noise, which
the mirror carries into out forty times over, stays small (see The Leeson estimate). M1 is diode-connected at DC through L1, so out and
outb sit at one gate-source voltage, and M1 takes all of MP's current because its gate
draws none.

The three binary bank units and the varactor pair sit across the spiral. A bank unit
k is a cap_cmim CKkD from out, the switch MKk, and a cap_cmim CKkG to outb. The rppd
RKkD and RKkG hold the switch's two inner nodes at vss, so a 1.2 V gate on bk turns
it fully on. The varactor is the anti-series pair MVD and MVG of sg13_lv_pmos, whose
drains, sources and wells join on the node ``varactor_well`` that the rppd RT feeds
from vtune. Their gates couple to out and outb through the cap_cmim blocks CVD and
CVG, and the rppd RVD and RVG hold them at vdd. Each device therefore sees
vdd - vtune, from accumulation at vtune = 0 to depletion at 1.2 V, and the frequency
rises with vtune.

Every size lives in layout/osc2g4.sizes, which the schematic (through xschem/xschemrc)
and the layout both read. The sizes started from the feasibility run of the plan's
second review, were then set on the extracted netlist (see Sizes tried on the
extracted netlist), and M1, the taps and the spiral's inner diameter last came from
the sweep (see The sweep).

=======  ==========================================================
pin      use
=======  ==========================================================
out      M1's drain, the oscillator output to the mixer (50 fF)
outb     M1's gate, the antiphase output (50 fF)
vtune    varactor control, 0 to 1.2 V
b0..b2   bank code, b2 the most significant bit
=======  ==========================================================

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
lowers Q or the self-resonance, so in those respects the model is optimistic. Of the
parts of Q that the model holds, the substrate branch is the largest uncertainty.

The turn-to-turn capacitance also lies across the tank. Both leads of the symmetric
winding reach its innermost ring, so neighbouring half-turns lie far apart along the
path and the voltage between them is a large part of the terminal voltage. It
therefore lowers every code's frequency and the gain margin. The coverage margin is
about 1 % of the frequency (see Benches at the seven corners), which leaves little
room for it, so the coverage row is met only for the model as it stands.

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
2.44 GHz, and the series resistance runs from 15.82 to 16.45 Ohm around 16.14 Ohm.
Towards DC the resistance falls to the drawn DC value and the inductance rises 5.1 %
above the Wheeler value, to 15.80 nH at 1 MHz, which only the bias path sees.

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
the one port with LA and the substrate grounded, and the spiral across both ends with
the substrate grounded, as the floating spiral sits in the tank. tests/spiral.test
holds the series and one-port runs to hand values of the equations.

==============================  ===========  ===========  ===========
quantity                        -20 C        27 C         85 C
==============================  ===========  ===========  ===========
L at 2.44 GHz                                15.04 nH
DC resistance                   7.17 Ohm     8.55 Ohm     10.25 Ohm
series R at 2.44 GHz            14.18 Ohm    16.14 Ohm    18.48 Ohm
Q at 2.44 GHz, one port         7.03         6.57         6.08
Q at 2.44 GHz, across           9.90         9.06         8.21
L across                        16.55 nH     16.54 nH     16.52 nH
Rp across                       2.54 kOhm    2.32 kOhm    2.11 kOhm
==============================  ===========  ===========  ===========

The geometry is w = 8 um, s = 2.1 um, d = 205.54 um and 6 turns, with an outer
diameter of 322.64 um. With an average diameter of 264.09 um and a fill ratio of 0.222,
the current-sheet expression gives 14.98 nH by hand, 0.4 % below the Wheeler value.

The feasibility run of the plan's second review used w = 12 um and d = 140 um. The
PCell cannot draw that spiral. It raises d to its least inner diameter of 176.26 um,
and the model does the same, so that run simulated a coil of 401 um whose fill
marker breaks the kit's rule GFil.i (at most 400 um). The layout therefore refuses a d
below the PCell's least one. ``make review`` runs the model across both ends at 85 C
over 5 to 7 turns, widths of 6 to 12 um and inner diameters of 120 to 240 um, and
keeps the spirals that the PCell draws as asked within an outer diameter of 340 um,
which keeps the marker inside 400 um. The best Rp across for each bound on L:

===============  ======================  ===========  ==========
L at most        spiral (turns, w, d)    L            Rp across
===============  ======================  ===========  ==========
14 nH            5, 8 um, 240 um         13.72 nH     1.82 kOhm
15 nH            6, 10 um, 180 um        14.15 nH     1.95 kOhm
16 nH            6, 8 um, 200 um         15.96 nH     2.06 kOhm
17 nH            6, 8 um, 210 um         16.98 nH     2.15 kOhm
18 nH            7, 10 um, 160 um        17.54 nH     2.21 kOhm
===============  ======================  ===========  ==========

Rp across, which the loop gain and the swing follow, grows with L while the tank's
capacitance can still shrink to match. The hand sizing took the best spiral at 17 nH,
d = 210 um, where C1 and C2 still had room above the fixed capacitance of the loads,
the devices and the wiring (see Sizes tried on the extracted netlist). The sweep
then traded some of that L for larger taps and kept the same coil with d = 205.54 um,
16.5 nH across (see The sweep).

``make review`` also runs the one port over spirals of 300 um outer diameter with 3 to
8 turns and widths of 4 to 16 um, as the first cut's spiral was chosen. The best
one-port Q between 8 and 12 nH there is 8.6, for 5 turns of 10 um and 10.1 nH.

Hand sizing
-----------

Loop gain and swing
~~~~~~~~~~~~~~~~~~~

Opened at M1's gate, the loop drives the tank with M1's drain current gm v_g. Let
C1' and C2' be all the capacitance from outb and out to vss, n = C1' / (C1' + C2'),
and Rp the parallel resistance across the tank. At resonance out carries n and outb
-(1 - n) of the tank voltage, and the loop gain is

   G = x n (1 - n), with x = gm Rp.

That is linear in gm, so the gain margin is close to the factor by which gm can fall
before the loop stops starting. M1's gate-drain capacitance Cgd sits across the spiral
and feeds the gate's signal forward to the drain, and both cost gain. M1 conducts in
pulses whose mean is MP's current I, so the fundamental I1 of its drain current lies
between I and 2 I, nearer 2 I the narrower the pulses. The swing at out is I1 Rp n^2,
at outb I1 Rp n (1 - n). A larger C1 (n above 1/2) raises the swing at out for little
loss of gain.

The hand check
~~~~~~~~~~~~~~

``make handcheck`` builds the hand model at tt, code 3, vtune 0.6 V on the schematic.
The opened deck's .op gives M1's gm and capacitances and MP's conductance and
capacitance. The resonator deck runs the cell without M1 and MP, with those
small-signal elements in their place and Cgd left out, and reads Rp across the tank
at its resonance. n comes from the capacitances at each end (cap_cmim, the 50 fF
load and the devices' own). The linear deck reads the same model, with M1 as an
ideal transconductor, through the openloop bench's break and formula, once with Cgd
and once without, and their difference is the Cgd term. The kick deck runs the closed
loop and reads M1's fundamental drain current over 20 settled cycles.
tests/handcheck.test holds the model within 1.5 dB of ``errvo openloop`` at the same
point, and I1 Rp n^2 within 1.5 dB of the closed loop's swing at out.

==========================================  ==============
quantity                                    tt
==========================================  ==============
M1 current, .op                             320.9 uA
reference current (MR), .op                 8.00 uA
gm of M1                                    5.15 mS
Cgd of M1 (intrinsic and overlap)           27.5 fF
Rp across the tank, without Cgd             1.861 kOhm at 2662 MHz
x = gm Rp                                   9.59
n from the capacitances                     0.553
x n (1 - n)                                 7.49 dB
Cgd term                                    -1.71 dB
hand model                                  5.79 dB
errvo openloop, G at 2558.0 MHz             5.38 dB
I1, closed loop                             520.4 uA (1.61 times the mean)
I1 Rp n^2                                   296.5 mV
closed loop's swing at out                  328.3 mV
==========================================  ==============

The model stands 0.41 dB above the bench's G and 0.89 dB below the closed loop's
swing. The Cgd term is the largest loss of the loop. It grows as the tank's capacitance
shrinks around a larger spiral and as M1 widens, because Cgd becomes a larger share of
it, and that is why M1 stays at the kit's least length. Before the sweep, with M1 at
128 um, it was -3.75 dB. Without the Cgd term the model would stand 2.1 dB above the
bench, which handcheck-1.1 fails.

Bank, varactor and tuning
~~~~~~~~~~~~~~~~~~~~~~~~~

Across the spiral every bank unit and the varactor tune at full weight, and n does
not move with the code. The bank's two caps of a unit act in series with the switch,
so a unit of 4 by 4 um on each side adds about half its cap_cmim value when the switch
is on. The blocks CVD and CVG keep the varactor's gates off out and outb, so the pair
sees vdd - vtune and each code's curve rises with vtune. ``make review`` prints the
tuning curves at tt on the schematic. Every curve is monotonic.

=======  =========  =========  =========  =========  =========  =========  =========
code     0 V        0.2 V      0.4 V      0.6 V      0.8 V      1.0 V      1.2 V
=======  =========  =========  =========  =========  =========  =========  =========
0        2638.7     2661.3     2690.4     2712.9     2724.0     2728.9     2730.9
3        2503.8     2523.0     2548.0     2567.3     2576.7     2580.9     2582.6
7        2346.1     2361.8     2382.6     2398.6     2406.2     2409.6     2411.1
=======  =========  =========  =========  =========  =========  =========  =========

The curves flatten above about 0.8 V, where the pair has reached depletion. With the
gates held at vtune, as leakage would hold them without RVD and RVG, code 3 reads
2585.5 MHz at both tune ends in the same review, against 2503.8 to 2582.6 MHz as
drawn.

Current
~~~~~~~

The supply current is MP's and the reference's. The reference current is
(vdd - VSG_MR) / RR, so the bcs resistors and the fast transistors both raise it, and
the fastest corner sets the ceiling. On the extracted netlist the tune bench's
idd_max_ua is highest at ff_hot, a few microamps under the 400 uA row (see Benches at
the seven corners). Because M1's gate draws no current and
MP is a current source, the supply current in oscillation stays close to its DC
value. The kick deck of ``make handcheck`` reads 330.8 uA over its last 10 ns against
328.9 uA at DC, 0.6 % more.

Benches at the seven corners
----------------------------

The tune bench runs a closed-loop transient of 50 ns in at most 15,000 steps after a
1 mA kick into out at each code and tune end, and reads the last 20 cycles after
30 ns. A run whose swing still falls over those cycles counts as no oscillation. The
swing row reads out, and the bench prints outb's swing beside it. The openloop bench
breaks the loop at M1's gate by the rule in its settings (the gate of the NMOS whose
source is on vss and whose drain reaches the gate's net through the inductor2, on the
labelled net outb). A bench choke of 1 mH joins outb to the moved gate, port 1 drives
the gate and port 2 ends outb, each through a 1 uF bench DC block. At each code and
tune end it runs an .op, a wide .sp sweep (0.5 to 10 GHz, 1901 points) and a fine one
(10 % either side of f0, 401 points). It reads the Randall/Hock gain G, its phase zero
and slope, and S21, the mismatch error, K and B1 at the reference impedance, the
magnitude of M1's gate impedance at f0. Only phase crossings where the magnitude of G exceeds 0 dB
count, because the Pierce's wide sweep rises through zero phase again at 4 to 7 GHz
far below 0 dB. Where the loop has a carrier, the bench also runs a ``.noise`` at f0
on the opened bench and a closed-loop transient with a low-frequency ``.noise`` for
the Leeson inputs (see The Leeson estimate). A loop without a carrier prints its
gain margin and a Leeson figure of 0 dBc/Hz.

signoff's pex refuses the project's extracted netlist (see Extraction), so signoff
gets no value for any row. The figures below come from the same benches run outside
signoff by ``make extracted`` on build/extract/osc2g4.spice, whose ``errvo rows`` holds
each row in CI to the worst of its seven corners. Every corner meets the current,
coverage, gain margin, swing and leeson rows.

=========  ==========  ============  ==========  ===========  ==============  ==============
corner     idd_max_ua  cover_margin  gm_min_db   swing_min    swing at outb   leeson_max_dbc
=========  ==========  ============  ==========  ===========  ==============  ==============
tt         331.4       23.8 MHz      4.93        299.1 mV     232.2 mV        -97.91
tt_cold    329.3       23.8 MHz      5.81        326.9 mV     255.0 mV        -98.76
tt_hot     336.4       23.4 MHz      3.81        265.1 mV     204.4 mV        -96.89
ss_cold    283.0       24.8 MHz      5.52        288.8 mV     227.2 mV        -99.11
ss_hot     289.5       24.6 MHz      3.34        224.4 mV     174.2 mV        -97.11
ff_cold    387.8       31.6 MHz      6.42        345.5 mV     269.5 mV        -97.71
ff_hot     395.2       29.9 MHz      4.54        289.4 mV     220.5 mV        -95.92
=========  ==========  ============  ==========  ===========  ==============  ==============

The least gain margin is at ss_hot, code 7 at vtune 0, 0.34 dB above the row, the
least swing is at ss_hot too, 24 mV above it, and the highest Leeson estimate is at
ff_hot, code 0 at vtune 1.2 V, 0.92 dB under its row. Each code's range overlaps the
next by at least 23 MHz, and that overlap, not either edge of the band, sets the
coverage margin at every corner. The same benches on the schematic
(``tclsh bin/errvo bench NAME --corner CORNER --netlist build/netlist/osc2g4.spice
--dir DIR``, run once at each corner for this table) read every frequency 3 to 4.7 %
higher. The design is centred for the extracted netlist, so on the schematic the ff
corners lose the bottom of the band and ff_hot misses the leeson row. The rows are
judged on the extracted netlist.

=========  ============  ==========  ===========  ==============  =================  =================
corner     cover_margin  gm_min_db   swing_min    leeson_max_dbc  code 0, extracted  code 7, extracted
           schematic     schematic   schematic    schematic       vs schematic       vs schematic
=========  ============  ==========  ===========  ==============  =================  =================
tt         29.4 MHz      4.91        312.1 mV     -96.85          -4.60 %            -3.14 %
tt_cold    29.3 MHz      5.75        339.0 mV     -97.66          -4.57 %            -3.13 %
tt_hot     28.9 MHz      3.84        278.2 mV     -95.89          -4.61 %            -3.15 %
ss_cold    19.9 MHz      5.49        304.5 mV     -98.17          -4.49 %            -2.97 %
ss_hot     20.1 MHz      3.39        238.9 mV     -96.33          -4.49 %            -2.99 %
ff_cold    -12.8 MHz     6.31        354.8 mV     -96.50          -4.60 %            -3.21 %
ff_hot     -24.2 MHz     4.51        298.9 mV     -94.76          -4.68 %            -3.28 %
=========  ============  ==========  ===========  ==============  =================  =================

The code columns compare the tune bench's frequency at vtune 0. The extracted
netlist's gain margin stands within 0.11 dB of the schematic's, below it at tt_hot and
ss_hot and above it elsewhere. The schematic's Leeson figures run 0.8 to 1.2 dB worse
than the extracted netlist's at every corner, mostly because its frequencies are
higher.

The per-code open-loop figures at tt on the extracted netlist, which
``make extracted`` writes to build/extracted/openloop.tt.txt:

=======  ==========  ========  ===========  ========  ======  ======  ========
run      f0 MHz      gm_db     s21_gm_db    me_db     ql      k       z0 Ohm
=======  ==========  ========  ===========  ========  ======  ======  ========
c0_v0    2505.317    5.358     5.509        0.242     5.461   0.547   540.2
c0_v1    2586.095    5.522     5.471        0.400     5.387   0.523   527.5
c1_v0    2468.662    5.347     5.543        0.211     5.533   0.555   547.2
c1_v1    2545.854    5.508     5.509        0.363     5.462   0.531   534.7
c2_v0    2429.444    5.248     5.545        0.130     5.560   0.569   554.6
c2_v1    2502.906    5.405     5.515        0.276     5.492   0.545   542.1
c3_v0    2396.004    5.241     5.578        0.103     5.631   0.577   561.5
c3_v1    2466.401    5.395     5.551        0.245     5.565   0.553   549.1
c4_v0    2355.341    5.024     5.535        -0.039    5.596   0.599   569.3
c4_v1    2422.053    5.175     5.513        0.094     5.533   0.574   556.8
c5_v0    2324.742    5.021     5.566        -0.061    5.665   0.607   576.1
c5_v1    2388.831    5.170     5.546        0.068     5.605   0.582   563.7
c6_v0    2291.962    4.931     5.563        -0.129    5.688   0.620   583.5
c6_v1    2353.302    5.077     5.546        -0.005    5.630   0.595   571.1
c7_v0    2263.764    4.930     5.593        -0.148    5.756   0.627   590.2
c7_v1    2322.821    5.075     5.578        -0.027    5.701   0.603   577.9
=======  ==========  ========  ===========  ========  ======  ======  ========

The open-loop f0 lies 0.4 to 0.5 % below the closed loop's frequency from the tune
bench at the same code and tune end. The loaded Q of the loop, 5.4 to 5.8, is above
the first cut's 2.7, because M1's gate loads its tap with no real conductance, and
above the 3.8 to 4.1 of the design before the sweep, whose taps were smaller and whose
M1 was twice as wide. K stays
below 1 at the reference impedance, and no row reads it.

Start-up
--------

The startup bench steps vdd from 0 to 1.2 V in 10 ps, with ikick at 0 and the tune
bench's testbench otherwise unchanged. Its operating point at time 0 has vdd at 0, so
the bias and the reference start from zero. The bank code and vtune stand at their
levels from time 0. The bench first reads the open-loop gain margin of every code and
tune end as the openloop bench does (32 .sp runs) and takes the two codes of least
margin, each at its tune end of less margin. For each it runs the tune bench's kicked
transient for the settled amplitude and frequency, and a start-up transient of 0.5 us in
steps of at most 10 ps, about 50,000 steps.

t90 is read on that run where it has reached the state in which the tune run settles,
over its last 200 cycles of the settled carrier. Every window of the envelope there must
stay at or above 90 % of the settled amplitude, the mean of the envelope over the second
half of those cycles must lie within 3 % of the settled amplitude, the means of the two
halves within 0.5 % of it of each other, and the means of pbias over the two halves
within 0.5 mV of each other. A run that has only passed 90 % on its way, or whose swing
or bias still moves, is run again from the supply step to 3 us, 300,023 steps, and t90
is read there. The bias carries a ripple of some 4 mV at the carrier, which the means
over whole halves take out. A run whose tune run does not oscillate has no settled
amplitude, and its t90 is printed as 3 us, a lower bound, without the longer run.

The envelope is half the difference of the greatest and least sample over windows of
1.5 periods of the settled carrier, one window every half period. t90 is the time after
which the envelope stays at or above 90 % of the tune run's settled amplitude,
interpolated between the last window below that level and the next. A ring that the
supply step starts and that dies away therefore does not count. A run to 3 us whose
last window lies below the level prints 3 us as a lower bound, so the row fails by a
figure.

The start waits for the reference. At the step CB holds pbias near vdd, so MP carries
almost no current. pbias then falls through RR towards its settled 0.60 V, and the
loop starts as it nears it. In a run at tt on the schematic (code 7, vtune 0) the
supply step lifts out by about 0.1 V and rings the tank by about 64 mV around that
level, under 90 % of the 312 mV at which the tune bench settles. The first window,
which holds out's sample of 0 V before the step, reads 86 mV, and the ring dies within
10 ns. The envelope then stays at about 1 mV or less
until 130 ns, and t90 is 158 ns.

The figures below come from ``make extracted`` in the clean-clone CI run of commit
590e7cd, which ran the startup bench to 3 us on the extracted netlist at each corner
outside signoff. The early stop of the CI run of Timing read the same t90_max_us at
every corner.
t90_max_us is the greater of each row's two t90, from 0.118 us at ff_cold to 0.222 us
at ss_hot, so every corner meets the startup row by more than a factor of nine.

=========  =========  ==========  =========  ==========  ===========
corner     run        t90, us     run        t90, us     gm of the
                                                         first run
=========  =========  ==========  =========  ==========  ===========
tt         c7_v0      0.1626      c6_v0      0.1629      4.93 dB
tt_cold    c6_v0      0.1548      c7_v0      0.1550      5.81 dB
tt_hot     c7_v0      0.1750      c6_v0      0.1729      3.81 dB
ss_cold    c7_v0      0.1990      c6_v0      0.1995      5.52 dB
ss_hot     c7_v0      0.2217      c6_v0      0.2188      3.34 dB
ff_cold    c6_v0      0.1176      c7_v0      0.1176      6.42 dB
ff_hot     c7_v0      0.1292      c6_v0      0.1295      4.54 dB
=========  =========  ==========  =========  ==========  ===========

The bench before the early stop ran every code to 3 us. Both versions were run once on
the extracted netlist of this design at the seven corners, one simulation at a time, the
earlier one from the tree of commit a3a5f12 and the early stop from the tree of commit
d6cb3c7. Every run of the early stop held the settled state at 0.5 us, with its envelope
at 99.0 to 99.8 % of the settled amplitude and pbias moving by 0.06 mV or less, and
every t90 equalled the 3 us run's to the fourth decimal, the values of the table above.
The bench took 54 to 63 s of one core a corner, where the 3 us runs had taken about
150 s.

The bench runs each code at one tune end only. A first version of the bench ran both
tune ends, at tt and ss_hot on the extracted netlist, and in each of the four pairs the
end of greater margin, vtune 1.2 V, reached 90 % sooner, by 0.6 to 8.7 ns. A second
start-up run a code would double the bench's transients.

Corners outside the specification
---------------------------------

The specification pairs ss transistors with the slow passives and ff transistors with
the fast ones. ``make crossings`` runs the tune bench on the extracted netlist at the
four corners of signoff/crossings.toml, which cross that pairing at -20 and 85 C, all
at 1.2 V. It is run once, outside CI, and every row that the tune bench measures holds
there. The figures are from its run on the tree of commit 590e7cd.

=============  ==========  ============  ===========  ==============
corner         idd_max_ua  cover_margin  swing_min    swing at outb
=============  ==========  ============  ===========  ==============
ss_bcs_cold    333.8       27.7 MHz      345.9 mV     275.4 mV
ss_bcs_hot     339.8       27.6 MHz      284.5 mV     224.7 mV
ff_wcs_cold    328.3       28.2 MHz      308.7 mV     235.8 mV
ff_wcs_hot     336.0       27.3 MHz      247.2 mV     186.1 mV
=============  ==========  ============  ===========  ==============

The fast passives with ss transistors raise the top of code 0 and the bottom of code 7
by 4 to 6 % against ss_cold and ss_hot, and the slow ones with ff transistors lower
them by about as much against the ff corners, but the codes' ranges still cover the
band with at least 27 MHz to spare. The current stays between the ss and ff corners' values. The passives and the
transistors each move it by 45 to 60 uA.

The Leeson estimate
-------------------

The tool estimates phase noise by the thesis's equation 2.38,

   L(fm) = 10log[1/2 (1 + fc/fm) (1 + (f0 / (2 fm QL))^2) F k T / Ps] + 6.02 dB,

at fm = 1 MHz and the corner's temperature, with the inputs referred to the resonator
as the Errvo architecture, section 3, defines them. QL comes from G's phase slope, Ps is the power
that M1 delivers into the resonator in the closed loop, F is all the noise that reaches
the resonator over the resonator's own thermal noise, and fc is the flicker corner of
the noise at out. ``errvo leeson`` prints the estimate and each term for given inputs.

The last term calibrates the thesis's form to these definitions. Take the resonator's
loss R as the only noise source, and a noiseless stage that just cancels it. The noise
current of R, 4kT/R per hertz, sees the tank's reactance alone, whose impedance at an
offset fm is R f0 / (2 Q fm). The noise voltage across the tank is then
4kTR (f0 / (2 Q fm))^2 per hertz. The limiting stage removes the amplitude half and
leaves the phase half, 2kTR (f0 / (2 Q fm))^2, and against the carrier's mean square
V^2/2 = Ps R that gives the textbook result

   L(fm) = (2kT / Ps) (f0 / (2 Q fm))^2,

where Ps is the power dissipated in R, the power that the stage delivers into the
resonator. The thesis's form gives 1/2 F kT / Ps (1 + (f0 / (2 fm QL))^2). It counts
the available noise of a matched source, kT per hertz, while the resonator's own noise
stands across the tank as its open-circuit voltage, 4kT over R, four times as much.
With QL read from G's phase slope (the tank's Q for an ideal RLC), F over the
resonator's own noise and Ps as 1/2 Re(V I*) into the resonator, the thesis's form is
therefore low by a factor of 4, and the tool adds 10log 4 = 6.02 dB as its own term.

tests/leeson.test holds the calibration on an ideal fixture, tests/cases/leeson_tank.spice:
2 nH, 2.2 pF and 241.2 Ohm in parallel with a noiseless transconductor
i = -Gm Vs tanh(v / Vs) (Gm 12.5 mS, Vs 0.1 V) at 27 C, the resistor's noise the only
source. Its f0 is 2.39935 GHz and its Q 8.000.

==========================================================  ==============
reading at fm = 1 MHz                                       dBc/Hz
==========================================================  ==============
the tool's estimate, Ps 0.2838 mW from the fixture's run    -121.83
the textbook result, Ps 0.2860 mW from the describing       -121.86
function of the tanh
a transient with the resistor's noise, from the zero        -121.92
crossings' jitter
==========================================================  ==============

The transient scales the noise's density up by 10^4 and takes 40 dB back off, which
holds while the noise is small: scales of 10^3 to 10^5 agree within 0.15 dB. It reads
the rising zero crossings over 1,988 cycles. The variance of the accumulated timing
error grows with the lag m as kappa m, and with c = kappa f0 per second the phase noise
of white frequency noise is L(fm) = c f0^2 / fm^2. ngspice's trnoise source draws its
sequence from the process id in this version, whatever the seed, so the fixture uses
trrandom, a held Gaussian that ``setseed`` fixes. Seeds 3, 7 and 11 spread about
±0.2 dB.

Without the calibration term the thesis's worked example gives -88.8 dBc/Hz, with
step 7's Ps of -6.5 dBm (its step 9 prints Ps = 0.00045 W, which would give
-91.8 dBc/Hz). With the term the tool reads -82.8 dBc/Hz for the same inputs.

Leeson inputs on the netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The openloop bench reads the inputs at each code and tune end.

- QL comes from G's phase slope at f0.
- Ps is 1/2 Re(V_d I_d*) from the fundamentals of out's voltage and M1's drain
  current over the tune bench's 20 settled cycles. It runs in a closed-loop transient
  of the tune bench's kind, with a 0 V meter in series with M1's drain, which the
  break's rule finds in any netlist. The opened bench's admittance would overstate Ps
  (review round 2, R2.4). tests/noise.test, noise-4.2, holds the meter's reading
  within 0.5 dB of a second reading, the opened network's admittance at d with a
  replica of M1's gate on g. The opened bench's own admittance reading is 3.2 times
  too high on this sizing, and the same test catches it.
- F comes from ``.noise`` at outb on the opened bench at f0, with M1's gate held at
  AC ground through its block. It is the total over the resonator's own noise. The
  resonator's own elements are the passive elements that reach out and outb through
  passive elements alone, stopping at the cell's other ports: the spiral, C1 and C2,
  and the bank's and varactor's coupling caps and feed resistors. M1, MP, the
  reference (MR, RR, CB), the bank switches, the varactor devices and the well feed RT
  count as added noise. A load on the output net scales every contribution alike, so
  F does not move with the port reference (tests/noise.test, noise-4.1, 20 against
  200 Ohm).
- fc comes from ``.noise`` at out from 1 kHz to 100 MHz, 10 points a decade, on the
  closed loop at its bias point. The whole range is fitted by relative least squares
  to A/f + B, and fc = A/B. A spectrum that rises by more than 1 % between neighbours
  fails the reading, as the opened bench's would with the review's 100 pF blocks
  (tests/noise.test, noise-3.3, review round 2, R2.5).

The estimate at tt on the extracted netlist, which ``make extracted`` writes to
build/extracted/openloop.tt.txt:

=======  ======  =========  ==========  =====  ============
run      F, dB   fc, MHz    Ps, dBm     QL     L, dBc/Hz
=======  ======  =========  ==========  =====  ============
c0_v0    8.20    3.09       -10.93      5.46   -98.36
c0_v1    8.34    3.08       -10.86      5.39   -97.91
c1_v0    8.18    3.09       -10.95      5.53   -98.60
c1_v1    8.32    3.08       -10.88      5.46   -98.16
c2_v0    8.10    3.09       -11.01      5.56   -98.81
c2_v1    8.24    3.08       -10.93      5.49   -98.39
c3_v0    8.08    3.09       -11.03      5.63   -99.03
c3_v1    8.22    3.08       -10.96      5.57   -98.63
c4_v0    7.94    3.08       -11.14      5.60   -99.16
c4_v1    8.07    3.08       -11.06      5.53   -98.78
c5_v0    7.92    3.08       -11.16      5.67   -99.38
c5_v1    8.05    3.08       -11.08      5.61   -99.01
c6_v0    7.85    3.08       -11.23      5.69   -99.54
c6_v1    7.98    3.08       -11.14      5.63   -99.19
c7_v0    7.84    3.08       -11.25      5.76   -99.75
c7_v1    7.96    3.08       -11.16      5.70   -99.41
=======  ======  =========  ==========  =====  ============

The leeson row holds at every corner, by 0.92 dB at ff_hot, the worst (the table of
Benches at the seven corners). At tt's worst run, c0_v1, the terms are -3.01 dB
(half), +6.11 dB (flicker), +47.61 dB (resonator), -154.63 dB (F k T / Ps) and
+6.02 dB (calibration). At ff_hot QL falls to 4.75 at the same run, against 5.39 at tt,
and the temperature is higher. Together they cost about 2 dB. The design before the
sweep, M1 of 128 um with C1 + C2 of 223 fF, read QL of 3.8 to 4.1 at tt and
-93.73 dBc/Hz at ff_hot, 1.27 dB over the row (``make extracted`` at commit 8171379).

With the feasibility run's reference diode of 3 by 1 um, fc read about 10 MHz and the
estimate -88.3 to -91.2 dBc/Hz over the corners (``make extracted`` at commit
b88e7b1). A one-off reading of the closed loop's ``.noise`` contributions put about
81 % of the noise at out there on MR. The 40 to 1 mirror multiplies MR's noise into
MP's drain current, and CB and MR's own conductance filter it only above a few MHz.
Flicker noise falls with gate area, so MR grew to 12 by 4 um at the same W/L, and fc
fell to 2.0 MHz (see Sizes tried on the extracted netlist). With the sweep's narrower
M1 and larger taps it reads 3.1 MHz.

The fc reading fits A/f + B to the whole spectrum, and a pole inside the range bends
the spectrum away from that form. On the first reference diode the fit missed the
spectrum by up to 64 %, and a fit over 1 kHz to 1 MHz alone gave 0.68 MHz. A one-off
run on the schematic at tt, on that diode, with an rppd of 200 or 800 um between
MR's node and MP's gate and CB moved to MP's gate, read fc as 18 and 20 MHz and the
estimate 2.3 and 2.7 dB worse. The filter lowers the white floor of the spectrum more
than its 1/f part, so the fit's corner rises. A reading of fc that such a filter
cannot fool is open, and it stands in signoff/pending with the row.

The worst corner is ff_hot, at c0_v1, with -95.92 dBc/Hz at 2643.8 MHz from
395.0 uA at 1.2 V (0.47 mW), so FoM = -L + 20log(f0/fm) - 10log(P / 1 mW) comes to
167.6 dB.

Layout and extraction
---------------------

layout/osc2g4.py draws the cell from the size file with the kit's SG13_dev PCells, and
layout/sg13g2.py holds the helpers that any cell of the project can use (via stacks,
wires, PCell placement, labels and pins, joins to cap plates, the spiral's lead and
its least inner diameter, and the rule that no top-cell Metal5 lies over a MIM). The
spiral's leads drop into two TopMetal2 rails, out under LA and outb under LB, below a
20 um keep-out. Between the rails the rows run down from the spiral: C2, M1 and C1,
with M1's drain and gate on TopMetal1 to the caps' top plates and its source on
Metal5 straps to both bottom plates, so the loop's return through vss stays local.
MP sits beside C2 with its drain on TopMetal1 into C2's top plate. Then come one row
for each bank bit, CKkD, MKk and CKkG, and the varactor row, CVD, the two PMOS in one
well and CVG. The reference MR, RR and CB and the feed RT sit away from out and outb,
and the quiet nets run on Metal3. Every pin and every inner net that a bench or the
extraction uses carries a label in the top cell. signoff's drc and lvs pass. The cell
is 382.7 by 493.4 um, and its area of 188,800 um2 misses the stretch row of
150,000 um2 (signoff run prints it). The spiral alone is 322.6 um across.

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
  of M1 at its tt operating point. The 8 fingers as the extractor writes them read
  51.0 fF at the drain at 2.44 GHz, and the merged device 39.8 fF, 11.2 fF less.
- The substrate net is joined to vss and each well to its ntap1 net, as the tap cells
  tie them. The labelled nets keep their names, and the subcircuit's ports follow the
  schematic's order, which the post step checks against the ports it writes.
- Capacitors are summed for each pair of nets.

``make review`` sums the capacitors of each net of the extracted netlist.

==================  =======================
net                 wiring capacitance, fF
==================  =======================
out                 35.4
outb                29.1
pbias               56.4
bank2_d, bank2_g    7.5, 11.5
bank1_d, bank1_g    4.7, 8.9
bank0_d, bank0_g    3.5, 7.7
varactor_d          9.2
varactor_g          10.0
varactor_well       7.8
vdd                 62.6
==================  =======================

Most of out's and outb's wiring goes to vss. Of out's, 6.2 fF goes to pbias and 5.9 fF
to vdd, along MP's row of 40 fingers and its drain strap, which fewer and wider fingers
would shorten.
tests/extract.test, extract-4.1, holds klayout-pex within 3 % of a hand calculation on
a 50 um square of Metal3 that the test draws, and prints both figures, 36.26 fF
against 36.73 fF from the area and fringe on the kit's layer stack (sg13g2_typ.itf).

signoff's pex check holds the extracted netlist to the schematic and to at least half
of the capacitance that Magic extracts, and signoff run prints both totals. The
extracted netlist holds 211.6 fF against Magic's 468.7 fF, so the check refuses it,
and no row gets a value in signoff. That stands as a 'tool:' row in signoff/pending.
Magic counts the spiral's own metal inside the inductor2 outline and the rppd bodies,
which the spiral model and the kit's device models carry. On the first cut, a one-off
reading of Magic's netlist put about 109 fF of the difference on the spiral and about
47 fF on the rppd bodies. The wiring is never lengthened to pass that count.

Sizes tried on the extracted netlist
------------------------------------

Each attempt below was a one-off run. It changed the size file of a copy of the
working tree, rebuilt the layout and its extraction with ``make build``, and ran the
tune and openloop benches on the extracted netlist at tt, ss_hot, ss_cold and ff_hot.
No make target repeats these runs. The first six ran before the openloop bench read
the Leeson estimate, with the reference diode MR at 3 by 1 um, M1 at 128 um in 16
fingers, and all other sizes as in attempt 7. They kept the current at 333 uA (tt), 290 uA (ss_hot),
288 uA (ss_cold) and 392 uA (ff_hot), within 0.1 uA, because none moved the
reference.

=============================  ==============================  ===========================  ===========================
sizes changed                  cover_margin, MHz               gm_min_db                    swing_min, mV
                               tt, ss_hot, ss_cold, ff_hot     tt, ss_hot, ss_cold, ff_hot  tt, ss_hot, ss_cold, ff_hot
=============================  ==============================  ===========================  ===========================
1: spiral w 10, d 180;         -1.1, -45.9, -51.3, 23.6        4.93, 3.62, 5.67, 4.37       274.9, 205.7, 267.6, 260.7
C1 13.565, C2 11.525
2: as 1, C1 13, C2 11          25.9, -3.5, -9.1, 24.5          4.93, 3.65, 5.67, 4.37       277.3, 209.0, 270.6, 262.2
3: as 1, C1 12.75, C2 10.78    19.7, 14.6, 8.9, 24.9           4.93, 3.66, 5.66, 4.37       277.9, 210.1, 271.6, 262.6
4: as 1, C1 12.4, C2 10.5,     15.4, 16.0, 16.2, 20.9          4.86, 3.58, 5.59, 4.31       274.5, 205.8, 267.1, 260.2
bank units 10 % longer
5: spiral w 10, d 190;         27.0, -5.6, -11.4, 25.3         4.98, 3.78, 5.71, 4.42       282.8, 218.0, 278.7, 266.0
C1 12.0, C2 10.1
6: spiral w 8,                 23.8, 24.8, 24.9, 29.3          4.77, 3.66, 5.49, 4.19       293.8, 232.3, 296.4, 272.5
d 210; C1 9.6, C2 7.4
=============================  ==============================  ===========================  ===========================

The first attempt took the feasibility run's tap capacitors with the nearest spiral
that the PCell draws (14.15 nH). The wiring, 40 fF on out and 32 fF on outb, pulled
every frequency down, and the slow corners lost the top of the band.
Smaller taps (attempts 2 and 3) brought it back, and attempt 3 met every row, with
8.9 MHz of coverage at ss_cold and 210 mV at ss_hot. Longer bank units (attempt 4)
balanced the coverage at 15 to 21 MHz but cost 0.08 dB of gain and 4 mV of swing. A
larger spiral raises Rp across the tank and with it the swing and the gain: 15.1 nH
(attempt 5, whose taps left it low in frequency) gave 218 mV at ss_hot, and 17 nH
(attempt 6) gave 232 mV. The 17 nH spiral needs less tank capacitance, so the same
bank and varactor span a larger share of it, and its coverage is 24 to 29 MHz at the
four corners. Its gain margin at ss_hot equals attempt 3's: the larger Rp goes to the
Cgd term, which grows as the tank's capacitance shrinks (see The hand check).
Attempt 6 held the current, coverage, gain margin and swing rows at all seven
corners.

The Leeson estimate then read -88.3 to -91.2 dBc/Hz over the corners, with fc near
10 MHz from the reference diode's flicker noise. The attempts below start from
attempt 6 and change the reference and the current source, at tt, ff_hot and ss_hot.
MP's and MR's W/L stay at 120 and 3, the 40 to 1 mirror.

=============================  ===============  =================  ===========  ===========  ==========
sizes changed                  leeson_max_dbc   idd_max_ua         gm_min_db    swing_min    cover
                               tt, ff_hot,      tt, ff_hot,        tt, ff_hot,  ss_hot, mV   ss_hot, MHz
                               ss_hot           ss_hot             ss_hot
=============================  ===============  =================  ===========  ===========  ==========
7: MR 12 by 4 um               -95.78, -93.73,  331.9, 395.6,      4.78, 4.24,  232.7        24.7
                               -95.82           290.3              3.68
8: MR 24 by 8 um               -96.15, -94.10,  359.9, 424.8,      5.05, 4.48,  254.5        24.5
                               -96.35           313.8              3.98
9: as 8, RR 158 um             -96.28, -94.23,  341.7, 403.7,      4.90, 4.34,  240.8        24.6
                               -96.35           298.2              3.80
10: as 7, MP 240 by 2 um       -96.75, -94.84,  335.9, 394.0,      5.06, 4.50,  206.3        -14.9
                               -96.56           292.4              3.87
11: as 10, C1 9.3, C2 5.2      -95.85, -93.94,  335.5, 393.7,      4.90, 4.34,  227.4        24.7
                               -95.89           292.2              3.77
=============================  ===============  =================  ===========  ===========  ==========

The larger diode took fc from about 10 MHz to 2.0 MHz at tt, and the estimate by
5.7 dB. In the kit's model a longer diode at the same W/L draws more current, so
attempts 8 and 9 break the 400 uA row at ff_hot, and a longer RR (attempt 9)
does not bring it back under. MP at twice the length (attempt 10) adds capacitance at
out, which lowers every frequency. It gains 1.1 dB at ff_hot only through that lower
frequency, and loses the top of the band at ss_hot. Re-centred (attempt 11) it reads
like attempt 7, so MP's own flicker noise is not what sets fc now. Attempt 7 was the
design until the sweep. It held the current, coverage, gain margin and swing rows at
all seven corners and the leeson row at five, with 0.68 dB of gain margin at ss_hot.

The reference's spread over the corners limits the gain margin and the swing at
ss_hot. ff_hot draws 395.2 uA against the 400 uA row, while ss_hot keeps 289.5 uA,
73 % of it. A reference whose current falls less at the slow corners would turn that
spread into gain and into Ps.

The sweep
---------

``make sweep`` runs the nine-step sweep of the thesis, "Design of a 60 GHz VCO Hybrid
Microstrip Resonator in a 0.13 um SiGe Process", section 5.3, on the schematic at tt.
Its grid is M1's width, in fingers of 8 um at MP's fixed current, against the sum of
C1 and C2, held at the size file's ratio of the two and drawn as squares of cap_cmim.
For each point the sweep searches the spiral's inner diameter so that the opened
loop's f0 at code 3 and vtune 0.6 V lands within 0.1 % of its target, and keeps the
spiral between the PCell's least inner diameter and an outer diameter of 340 um. The
target is 2558 MHz, the schematic's frequency for an extracted netlist at the band's
centre of 2441.75 MHz (the Makefile gives the ratio it comes from). A point whose
spiral cannot reach the target is listed with the frequency it reaches. Each point
that lands then gets the openloop bench's figures, the Leeson estimate and its inputs,
the gain margin opened at ss_hot on the same netlist, and the nine steps by hand.

The nine steps
~~~~~~~~~~~~~~

lib/errvo/ninestep.tcl holds the thesis's equations 2.19 to 2.21 and its step 2, and
tests/ninestep.test runs its worked example as a test vector. From its own inputs
step 2 gives a lossless loaded Q of 7.46, where the thesis prints 7.2. Steps 4 and 5
use the printed 7.2, and the insertion loss of 5.3 dB comes from the lossy loaded Q of
3.9, as section 2.2.3.2 says, not from the lossless one that step 5 names (16.1 dB).
Step 9 prints Ps = 0.00045 W, but its -88.8 dBc/Hz follows from step 7's -6.5 dBm.
The test keeps each printed value and checks the one that the thesis's result follows.

For the common-source stage the amplifier is M1's gm and the conductance gout at its
drain (M1's and MP's output conductance), and the resonator is everything else. A
deck of the resonator alone, with M1 and MP replaced by their capacitances at the bias
point, drives a current across the spiral. The phase slope of its impedance gives the
resonator's own Q, QR, and its real part at resonance the parallel resistance Rres.
The drain's share n of the spiral's voltage comes from the same run, and a spiral
alone beside it gives the spiral's own Q, so the capacitors' Q follows from equation
2.19. gout stands across the spiral as gout n^2, so the lossless loaded Q is
1 / (gout n^2 X) with X = Rres / QR, and the amplifier's gain into a lossless resonator
is gm (1 - n) / (gout n). The gain margin by the nine steps is that gain less the
insertion loss. tests/ninestep.test holds it to the loop gain worked by hand for one
set of elements, and tests/sweep.test, sweep-5.1, holds the resonator reading to an
ideal tank's closed-form Q. The sweep's CSV also gives the lossless loaded Q and the
insertion loss that the bench's QL and the resonator's QR give through equations 2.20
and 2.21.

The nine steps stand 1.35 to 4.74 dB above the openloop bench's gain margin over the
grid, more for the wider devices and the smaller taps. They leave out M1's gate-drain
capacitance, which feeds the gate's signal forward to the drain (see The hand check),
and its share of the tank grows with M1's width and as the taps shrink.

The chooser
~~~~~~~~~~~

The gain margin and leeson rows bound the sweep's figures most tightly. Each point's
margin to a row is its figure less the loss that the row's worst case adds on the
extracted netlist, and the sweep chooses the point whose smaller margin is the
greatest, among those that meet the core current row. Margins within 0.01 dB count as
equal, and the lower Leeson estimate then decides. The losses come from the extracted
runs of six sizings at the seven corners. Each was a one-off run that changed the size
file of a copy of the working tree, rebuilt it with ``make build`` and ran the tune and
openloop benches on its extracted netlist, as ``make extracted`` does. The gain
margin's loss runs from the sweep's reading at ss_hot, code 3, vtune 0.6 V on the
schematic to gm_min_db at ss_hot, and the Leeson estimate's from the sweep's reading
at tt to leeson_max_dbc over the seven corners, which ff_hot sets for every sizing.

============================  ==========  ==========  ======  ===========  ===========  ======
sizing                        gm at       gm_min_db   loss    Leeson at    leeson_max   loss
(M1 um, C1 + C2 fF, d um)     ss_hot, dB  ss_hot, dB  dB      tt, dBc/Hz   dBc/Hz       dB
============================  ==========  ==========  ======  ===========  ===========  ======
128, 223, 208.12              4.08        3.68        0.40    -95.28       -93.73       1.55
128, 460, 173.63              3.64        3.10        0.54    -97.69       -95.80       1.89
96, 460, 182.76               3.78        3.17        0.61    -98.04       -96.11       1.93
64, 460, 192.93               3.73        3.02        0.70    -98.38       -96.44       1.94
64, 540, 181.88               3.40        2.70        0.71    -98.84       -96.90       1.94
64, 380, 205.54 (chosen)      4.02        3.34        0.69    -97.82       -95.92       1.90
============================  ==========  ==========  ======  ===========  ===========  ======

The sweep's figures in this table come from ``tclsh bin/errvo sweep --f0 2558e6`` on
the design before the sweep, and the first row stands for that design, whose spiral
was drawn at d = 210 um. The chooser takes the largest loss of each kind, rounded up,
0.71 dB and 1.95 dB. The losses grow as M1 narrows, and the gain margin's also as C
grows. The 64 um sizing at 540 fF, whose Leeson estimate is the best, misses the gain
margin row with 2.70 dB and the swing row with 198.9 mV at ss_hot, and at 460 fF the
gain margin row holds by only 0.02 dB.

The design before the sweep, M1 of 128 um with C1 + C2 of 223 fF, missed the leeson
row at ff_hot by 1.27 dB. The sweep's Leeson estimate falls with a larger C and a
narrower M1. A larger C raises the loaded Q and lets the spiral shrink, and a narrower
M1 loads the drain with less output conductance and its gate-drain capacitance costs
less gain. The gain margin at ss_hot sets how far that can go.

The table of one run
~~~~~~~~~~~~~~~~~~~~

``make sweep`` on the chosen design, with ERRVO_JOBS=2, prints these tables. The chosen
point is marked with a star.

::

   gain margin, dB (rows M1 width in um, columns C1 + C2 in fF)
   w\c            160       223       300       380       460       540
   64         failed    failed      5.53      5.38*     5.19      4.96
   96         failed      5.30      5.28      5.19      5.06      4.88
   128          4.86      4.92      4.94      4.89      4.79      4.67
   160          4.47      4.55      4.58      4.56      4.50      4.40
   192          4.12      4.20      4.25      4.24      4.20      4.12
   256          3.51      3.59      3.65      3.66      3.64      3.58

   gain margin at the worst corner, dB (rows M1 width in um, columns C1 + C2 in fF)
   w\c            160       223       300       380       460       540
   64         failed    failed      4.28      4.02*     3.72      3.40
   96         failed      4.34      4.21      4.02      3.78      3.51
   128          4.10      4.08      3.99      3.84      3.64      3.41
   160          3.79      3.79      3.72      3.59      3.43      3.22
   192          3.49      3.49      3.44      3.33      3.19      3.01
   256          2.93      2.94      2.91      2.82      2.70      2.55

   gain margin by the nine steps, dB (rows M1 width in um, columns C1 + C2 in fF)
   w\c            160       223       300       380       460       540
   64         failed    failed      7.60      7.16*     6.73      6.30
   96         failed      8.36      7.93      7.50      7.07      6.65
   128          8.81      8.45      8.03      7.60      7.17      6.76
   160          8.78      8.42      8.00      7.57      7.15      6.75
   192          8.65      8.30      7.88      7.46      7.05      6.65
   256          8.25      7.91      7.51      7.10      6.71      6.33

   nine steps less simulated gain margin, dB (rows M1 width in um, columns C1 + C2 in fF)
   w\c            160       223       300       380       460       540
   64         failed    failed      2.07      1.78*     1.54      1.35
   96         failed      3.06      2.66      2.31      2.01      1.76
   128          3.96      3.53      3.10      2.71      2.38      2.10
   160          4.30      3.87      3.41      3.00      2.65      2.35
   192          4.53      4.10      3.63      3.21      2.85      2.53
   256          4.74      4.32      3.86      3.44      3.07      2.75

   loaded Q from the phase slope (rows M1 width in um, columns C1 + C2 in fF)
   w\c            160       223       300       380       460       540
   64         failed    failed      4.97      5.33*     5.66      5.94
   96         failed      4.02      4.40      4.75      5.07      5.36
   128          3.33      3.64      4.00      4.34      4.65      4.93
   160          3.09      3.37      3.71      4.03      4.33      4.61
   192          2.91      3.18      3.49      3.80      4.09      4.36
   256          2.68      2.92      3.20      3.48      3.75      3.99

   Leeson estimate at 1 MHz, dBc/Hz (rows M1 width in um, columns C1 + C2 in fF)
   w\c            160       223       300       380       460       540
   64         failed    failed    -97.15    -97.82*   -98.38    -98.84
   96         failed    -95.78    -96.64    -97.40    -98.04    -98.58
   128        -94.42    -95.27    -96.18    -96.99    -97.68    -98.27
   160        -94.01    -94.88    -95.81    -96.65    -97.36    -97.98
   192        -93.71    -94.58    -95.53    -96.37    -97.09    -97.71
   256        -93.36    -94.21    -95.13    -95.96    -96.65    -97.24

   margin to the tighter of the gain margin and leeson rows, dB (rows M1 width in um, columns C1 + C2 in fF)
   w\c            160       223       300       380       460       540
   64         failed    failed      0.20      0.31*     0.01     -0.31
   96         failed     -1.17     -0.31      0.31      0.07     -0.20
   128         -2.53     -1.68     -0.77      0.04     -0.07     -0.30
   160         -2.94     -2.07     -1.14     -0.30     -0.28     -0.49
   192         -3.24     -2.37     -1.42     -0.58     -0.52     -0.70
   256         -3.59     -2.74     -1.82     -0.99     -1.01     -1.16

   spiral inner diameter, um (rows M1 width in um, columns C1 + C2 in fF)
   w\c            160       223       300       380       460       540
   64         failed    failed    219.99    205.54*   193.00    181.84
   96         failed    221.12    206.78    194.07    182.83    172.76
   128        219.66    207.75    195.34    183.84    173.70    164.56
   160        206.63    196.35    185.03    174.66    165.45    157.10
   192        195.28    185.98    175.76    166.35    157.94    150.28
   256        175.79    168.18    159.73    151.85    144.75    138.21

   w64_c160 failed: f0 reaches 2755.19 MHz with d = 222.00 um at the end of the drawable spiral, 7.71 % from the target
   w64_c223 failed: f0 reaches 2653.78 MHz with d = 222.00 um at the end of the drawable spiral, 3.74 % from the target
   w96_c160 failed: f0 reaches 2641.65 MHz with d = 222.00 um at the end of the drawable spiral, 3.27 % from the target
   chosen point: w64_c380 (marked *), margin 0.31 dB, by the greatest margin to the gain margin row (3.00 dB at ss_hot less 0.71 dB) and the leeson row (-95.00 dBc/Hz less 1.95 dB), whichever is smaller, among the points with a current of at most 400 uA

The chosen point is the design in layout/osc2g4.sizes: M1 of 64 um in 8 fingers, C1
of 12.55 um and C2 of 9.67 um square, and the spiral at d = 205.54 um. Against the
design before the sweep, the extracted netlist's gain margin at ss_hot falls from
3.68 to 3.34 dB and its Leeson estimate at tt improves from -95.78 to -97.91 dBc/Hz,
and at ff_hot from -93.73 to -95.92 dBc/Hz, so the leeson row now holds at every
corner (see Benches at the seven corners).

The run of these 36 points took 291 s on two cores, as ``taskset -c 0,1 make sweep``
with ERRVO_JOBS=2 while other runs used the machine's other six cores, and the same
sweep took 220 s as ``make size`` in the clean-clone CI run of commit 590e7cd, whose
CI still ran the whole grid. Each point takes two to four
opened runs for its spiral, one at ss_hot, a ``.noise`` run at f0, a closed-loop
transient with its low-frequency ``.noise``, a bias point and the resonator deck.

Planted faults
--------------

The quarter_width fault
~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/quarter_width.patch cuts M1 to a quarter of its width, 16 um. On the
extracted netlist of the patched copy (``make build`` and the benches outside signoff,
a one-off run at tt, ss_hot, ss_cold and ff_hot), gm_min_db at ss_hot falls from 3.34
to 0.87 dB, under the 3 dB row, and the swing there from 224.4 to 143.6 mV. With a
quarter of Cgd the frequencies rise, and cover_margin_mhz falls from 29.9 to
-56.9 MHz at ff_hot. At tt it keeps 22.9 MHz, since the narrower M1 of the sweep has
less Cgd to lose. signoff cannot show either catch, because no row gets a value on the
extracted netlist while pex refuses it, so both [[fault]] entries stand in
signoff/pending.

The half_spiral_q fault
~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/half_spiral_q.patch doubles every loss of the spiral model, the winding's
series resistance and each substrate branch's conductance at 2.44 GHz, and trims the
series inductor so that the inductance across both ends stays within 1 %.
tests/fault.test holds the patched copy's Q across at -20, 27 and 85 C within 5 % of
half the model's, and its inductance within 1 %. On the extracted netlist of the
patched copy (a one-off run of the openloop bench at tt and ss_hot), no code has a
carrier. gm_min_db falls from 4.93 to -5.39 dB at tt and from 3.34 to -9.74 dB at
ss_hot, and leeson_max_dbc reads 0 dBc/Hz, against -97.91 and -97.11 dBc/Hz without
the fault. signoff cannot show either catch while pex gives no row a value, so both
[[fault]] entries, for the leeson and the gain margin rows, stand in signoff/pending.

The half_bank_cap fault
~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/half_bank_cap.patch halves the area of bank unit 1's two capacitors, 4 by
4 um in place of 4 by 8 um, which tests/fault.test holds at 50.3 % of the kit's
capacitance. Codes 1 and 2 then switch in about the same capacitance, and the step
from code 3 to code 4 doubles. On the extracted netlist of the patched copy (``make
build`` and the tune bench outside signoff, a one-off run at the seven corners), code
4's range at tt ends at 2439.7 MHz and code 3's begins at 2460.0 MHz, and
cover_margin_mhz falls from 23.8 to -20.3 MHz. It falls to -20.2 and -20.7 MHz at
tt_cold and tt_hot, to -3.0 and -7.8 MHz at ss_cold and ss_hot, and to 17.3 and
11.9 MHz at ff_cold and ff_hot, where the hole lies above the band. The same run with
unit 2 halved instead opened no hole. Its lowest frequency rose, and the margin fell to
-23.5 and -34.2 MHz at the ff corners only, as a shortfall at 2400 MHz. Unit 0 at half
area cannot be built. The kit's PCell draws the TopMetal1 plate of a 4 by 2 um
capacitor narrower than TopMetal1 may be, and the layout refuses it. signoff cannot show
the catch while pex gives no row a value, so the [[fault]] entry stands in
signoff/pending.

The faults' command
~~~~~~~~~~~~~~~~~~~

While no row gets a value under signoff, none of the three faults above can turn one,
and their entries with ``fails = "spec:ROW"`` stand in signoff/pending. Each has a twin
entry with the same patch and build whose command is ``tclsh bin/errvo fault ROW``,
one command a row, so that signoff, which runs each distinct command once on a clean
copy of the tree, makes one clean run a row. There the command must exit zero, and on
each patched copy it must exit non-zero and print that the row misses.

The command finds the planted fault by a reverse dry run of each patch of its row. On a
patched copy it runs the row's bench on the copy's own extracted netlist at the corners
that tests/faults/corners.toml names for that fault, then at the row's other corners,
one at a time, until the row misses. On the clean copy it runs only the corners named
for the row's faults, since each patched copy is looked at there first, and ``make
extracted`` holds the row at every corner in the same CI run. A miss on a patched copy
at a corner that no fault of the row names is therefore an error and no catch, and asks
for that corner to be named. So is a bench that fails or prints no figure, and a patch
that is neither applied nor applies. The gain margin row's command runs the openloop
bench with ``--gain-only``, its sweeps without the Leeson inputs.

In the clean-clone CI runs of commits d6cb3c7 and 28be120 (see Timing), the three clean
runs held their rows, in the first at every corner and in the second at the named ones,
and in both each patched copy missed its row at the first corner that it ran, with the
same figures.

==================================  =============  =======  ======================
entry                               row            corner   figure
==================================  =============  =======  ======================
quarter_width_command               gain_margin    ss_hot   gm_min_db 0.872 dB
quarter_width_coverage_command      coverage       ff_hot   cover_margin -56.95 MHz
half_spiral_q_command               leeson         tt       leeson_max 0 dBc/Hz
half_spiral_q_gain_margin_command   gain_margin    ss_hot   gm_min_db -9.736 dB
half_bank_cap_command               coverage       tt       cover_margin -20.30 MHz
==================================  =============  =======  ======================

The first cut
-------------

The first cut was a common-gate stage: the spiral from vdd to the tank node, a
capacitive tap into M1's source, a tail mirror, and the bank and varactor on the
tank node. Its source loaded its own tap with gm + gmb, so the self-terminated gain
of its loop could never exceed sqrt(gm Rp) / 2, 2.3 dB at ss_hot for its spiral and
current. On its extracted netlist, ``make extracted`` at commit dbb2dbe gave a gain
margin of -0.26 dB (ss_hot) to 1.07 dB (ff_cold) and a swing of 10.6 mV at ss_hot.
The plan's second review moved the design to the common-source stage above, and the
first cut's figures stay in the history of this file.

Timing
------

One whole CI run was timed on a fresh clone of commit 17c028d, so that ``make build``
made the venv and every netlist, layout and extraction anew, with a copy of the lock
beside it. It ran as ``taskset -c 0,1 bash .ci/run`` with CI=true and an empty HOME,
so that ERRVO_JOBS and the test files side by side were 2, while no other simulation
ran on those two cores. .ci/run prints the time of each of its steps, and tcltest and
signoff print their own parts. The whole run took 1499 s, within the 1800 s that the
stand-in issue sets and the 60 minutes that the Errvo architecture, section 10, allows.
The tests alone took 365 s, over the 5 minutes that section 10 plans for them.

The steps column counts the transient steps that each part simulates, from the counts of
its benches. The tests' own runs are not counted.

========================================  ==========  =================================
step                                      wall time   transient steps
========================================  ==========  =================================
apt-get update and install                3 s         none
make build, with the venv's install       58 s        none
tclsh tests/all.tcl (442 tests)           365 s       not counted
signoff run, of which the faults group    300 s       1.19M, all in the faults group
takes 285 s
make size on the 3 by 3 grid              50 s        0.13M, 9 closed-loop runs
make -j2 extracted                        723 s       4.23M: tune 1.66M, openloop
                                                      1.66M, startup 0.91M
========================================  ==========  =================================

The faults group's clean runs take the coverage row at ff_hot and tt (0.47M steps), the
gain margin row at ss_hot and the leeson row at tt (0.24M). Their patched runs take
quarter_width_coverage at ff_hot and half_bank_cap at tt (0.24M each), and the gain
margin and leeson faults only sweeps, since half_spiral_q leaves no carrier at tt. The
ten copies' builds come on top, six of them with the layout and its extraction, where
half_spiral_q's patch touches neither.

The run of commit 28be120, one test fewer, took 1433 s the same way, with tcltest 330 s,
the faults group 293 s and ``make -j2 extracted`` 689 s. The first clean-clone run of
the stand-in issue, on commit d6cb3c7, took 2073 s on the same two cores. Its tcltest
took 299 s, its signoff run 864 s, of which the faults group took 849 s with its clean
runs at every corner, ``make size`` 50 s, and ``make extracted`` 800 s with one bench
at a time. The run of commit 590e7cd before the stand-in issue took
2854 s on two cores that the machine's other work shared at times, 1855 s of it in
``make extracted`` with the startup bench's 3 us runs.

Outside CI, ``make -j6 extracted`` with ERRVO_JOBS=1 took 248 s on six cores of this
machine, 1297 s of one core in all, for the tree of commit 28be120. The whole sweep of
``make size`` takes the time that The sweep gives.

One tune run of an earlier clone (commit bded546), the tt run of code 0 at
vtune 0 on the extracted netlist, is 14,819 steps. Run again alone on one core of the
idle machine, it took 4.7 s, about 3,200 steps a second. A wide .sp sweep of the
openloop bench (1901 points) took 0.30 s. The openloop bench runs 32 .sp, 32 .noise and
16 closed-loop transients a corner, where the architecture's table of benches plans
16 .noise, and the Leeson inputs take about nine tenths of its time.
