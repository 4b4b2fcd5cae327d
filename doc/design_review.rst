Design review
=============

This table holds every finding of the design reviews of the plan, the failing case
that showed it, its severity, the fix or the reason for none, and the test or run
that covers it. "Not built yet" marks a finding whose part comes later, and the part
stands in signoff/pending until then.

The failing cases of the first round are the review's own runs, as the Errvo design
review of the architecture, round 1, reports them. They are not repeated in this
repository. Every figure in the last column comes from the test or make target that
it names, which prints it.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A common-source M1 with series C1, a shunt spiral and series C2 cannot oscillate.
     - At the tank mode drain and gate are both capacitive dividers of T and swing in
       phase, so the inverting stage closes the loop at 180 degrees. No swept case
       crossed zero phase with gain, and a kick decayed by 5 to 8 decades in 55 ns.
     - high
     - Common-gate M1 with the tank at the drain and a capacitive tap into the source.
     - ``make handcheck`` at tt, code 2, vtune 0.6 V: the open-loop phase crosses zero
       once, falling, at 2559 MHz with a gain of 1.19 dB, and the closed loop grows
       8.2 dB after a 0.1 mA kick, to 278 mV peak at 2538 MHz.
   * - 2
     - A loop break at M1's gate removes its DC bias.
     - With the gate on the port, leakage set it to 0.417 to 0.432 V instead of 0.486 V,
       the current fell from 360 to 205 uA and the gain error reached 5.0 dB at ss_cold.
     - high
     - Break at C2's source-side terminal, so the amplifier keeps its bias.
     - tests/openloop.test, openloop-5.1: the open-loop supply current at the
       operating point equals the closed loop's within 1 %. ``make handcheck`` prints
       323.3 uA for both at tt, code 2, vtune 0.6 V, the open deck's .op and the kick
       deck's DC point.
   * - 3
     - The break net has no name in the project's extracted netlist.
     - KLayout's extractor names an unlabelled net by number, so the bench cannot find
       the source net and every open-loop row fails.
     - high
     - The layout labels out, source and bias in the top cell. The tool finds the
       break by connectivity and checks the label.
     - tests/breakloop.test: breakloop-2.1 finds the break in an extracted form (M
       cards, drain and source swapped, numbered inner nets), breakloop-3.1 and 3.2
       fail without the tap capacitor or the label. tests/extract.test, extract-1.2 to
       1.4: the extracted netlist keeps out, source and bias. The openloop bench runs
       on the extracted netlist in ``make extracted`` at seven corners, because
       signoff's pex refuses that netlist.
   * - 4
     - The current budget is a DC figure, while the row is an average in oscillation.
     - With a fixed gate bias and no tail, 360 uA at DC rose to 431 and 485 uA in
       oscillation.
     - high
     - A tail current sink sets the average.
     - The tune bench's idd_max_ua at all seven corners on the extracted netlist
       (``make extracted``): 276.0 uA (ss_cold) to 384.8 uA (ff_cold), against 400 uA.
       The tail holds the average below its DC value. The kick deck of
       ``make handcheck`` reads 307.2 uA in oscillation against 323.3 uA at DC.
   * - 5
     - The gain budget at 300 uA does not reach 3 dB.
     - A Colpitts at 300 uA with 6 nH at Q 10 gave 0 to 1.1 dB.
     - high
     - Budget gm Rp of at least 7 at ss_hot, never raise the spiral's Q.
     - Still open. With the spiral model's Q of 8.1 (7.3 at 85 C) the first cut has
       gm Rp of 9.3 at tt and 6.9 at ss_hot (gm + gmb from ``make handcheck``'s .op,
       Rp from its spiral deck), and the self-terminated gain of the tap peaks at
       sqrt(gm Rp) / 2, 2.3 dB at ss_hot (finding R2 below). The nine-step sweep is
       not built yet.
   * - 6
     - The Leeson inputs follow the port reference impedance.
     - The stage's F moved from 12.4 to 0.07 dB between a 10 Ohm and a 10 kOhm source.
     - medium
     - F with the resonator's own output impedance as source, Ps from the closed-loop
       amplitude.
     - Not built yet: the Leeson estimate.
   * - 7
     - The CI time budget used a one-transistor speed and left out the mixer.
     - A netlist of osc2g4's size ran at about 10k steps a second, and the planned
       counts came to 44 to 129 core-minutes.
     - high
     - Counts cut to about 18M steps, the mixer counted, a whole run timed on two
       cores.
     - The tune run's step count and time, and the timed whole CI run on two cores,
       are in the design notes, Timing.
   * - 8
     - The startup bench stopped at 1.5 us, before the 2 us limit.
     - 300k steps of 5 ps end at 1.5 us.
     - medium
     - 10 ps steps to 3 us, and a start not reached prints 3 us as a lower bound.
     - The tune bench's counts: 50 ns in at most 15,000 steps, with 20 cycles measured
       after 30 ns. On the extracted netlist (``make extracted``) every run that
       oscillates gets its 20 cycles. The runs that do not oscillate give no
       frequency. In the bench's run names (code, then tune end 0 or 1.2 V) they are
       c6_v0, c7_v0 and c7_v1 at tt_hot, c4_v0, c5_v0, c6_v0, c6_v1, c7_v0 and c7_v1 at
       ss_hot, and c7_v0 at ff_hot. The startup bench is not built yet.
   * - 9
     - Faults that stop the oscillation crash the bench instead of failing the row.
     - Half the spiral's Q left the Ps search without a root, and the bench exited
       non-zero, which counts as no catch.
     - medium
     - A run without a carrier prints its figures and exits zero.
     - The tune bench prints a near-zero or decaying swing and no frequency for a run
       that does not oscillate, and exits zero (tests/tune.test, tune-3.2, tune-3.3 and
       tune-4.2). The openloop bench prints the gain margin of a loop without a
       carrier and exits zero (tests/openloop.test, openloop-5.4). The Leeson estimate
       is not built yet.
   * - 10
     - vtune_short cannot fail an lvs item that is already open.
     - Magic has no inductor extraction in this kit.
     - medium
     - Keep fails = "lvs", and while lvs is open run the fault as a command fault on
       the KLayout stand-in.
     - Not built yet: the vtune_short fault.
   * - 11
     - The locked gain_margin row described abs(S21), the plan reports G.
     - The two differed by 3.9 dB in a review deck.
     - low
     - The locked row names the Randall/Hock gain.
     - tests/twoport.test, twoport-2.2 (G from S equals the Y form by hand) and
       twoport-2.3 (renormalising S leaves G alone); tests/openloop.test, openloop-5.2
       (one netlist at 50 and 200 Ohm gives the same G, while S21 moves by more than
       1 dB). The openloop bench reports G's margin as gm_db.
   * - 12
     - A wrapped phase gives false zero crossings.
     - ngspice's own phase found a crossing at 2.79 GHz that was the jump through 180
       degrees.
     - medium
     - Crossings on the unwrapped phase only.
     - tests/loop.test, loop-2.1 and loop-2.2 (a wrap through 180 degrees is no
       crossing, and a phase that never crosses fails); tests/openloop.test,
       openloop-5.3 (the reader agrees with ngspice's own reading of the same
       sweep).

Second round
------------

These cases came from a second reading of the plan and the specification. S1 and S3
were run in the shortest simulation that shows them, and ``make review`` repeats both.
S2 has not been run, because the startup bench is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The varactor's gate has no DC path, so vtune does not set its bias.
     - ``make review``, tt, code 3: with the gate held at vtune as leakage would hold
       it, the frequency is 2528.2 MHz at both tune ends.
     - high
     - RV, 52 kOhm of rppd, holds the gate at vdd in the schematic and the layout.
     - ``make review``: as drawn the same runs give 2449.8 and 2519.3 MHz. The tune
       bench's coverage row fails if a code stops tuning.
   * - S2
     - A supply step rings the tank above 90 % of its amplitude, so a slow start can
       pass the startup row.
     - Not run: the startup bench is not built yet.
     - medium
     - t90 is the time after which the envelope stays above 90 % of the tune bench's
       settled amplitude for that code and tune end. The rule stands in the startup
       row of signoff/pending.
     - Not built yet: the startup bench, with a test of ringing that dies before the
       start.
   * - S3
     - The spiral's resistance had no temperature dependence, so the hot corners see
       too high a Q.
     - ``make review``, ss_hot, code 7, vtune 0: with the metal's temperature
       coefficients removed from a copy of the model, the open loop gives +0.21 dB,
       where the model gives -0.16 dB.
     - high
     - The metal resistance and its skin depth follow the circuit temperature (tc1 and
       tc2 on the model's resistors and inductors).
     - tests/spiral.test: R at 2.44 GHz against hand values within 0.5 % at -20 and
       85 C (spiral-hot-1, spiral-cold-1) and within 0.06 % at -40, 50 and 125 C, and
       the DC resistance at each of those temperatures. spiral-fault-5 applies a patch
       that strips the temperature coefficients from a copy of the model and shows
       that the copy misses the hand values at 85 C and -20 C.

Found while sizing the first cut
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The plan's spiral estimate has half the inductance that the modified Wheeler
       formula gives.
     - An octagonal inductor2 with 8 turns, w = 6 um and d = 150 um gives 18.8 nH, not
       about 9.3 nH, and 13.0 Ohm at DC once the TopMetal1 underpasses and vias are
       counted (the spiral deck of ``make handcheck``).
     - medium
     - The first cut uses 6 turns, w = 8 um, d = 143.5 um, for 10.1 nH.
     - tests/spiral.test: L within 1 % of a hand calculation of the formula, and within
       10 % of the current-sheet expression.
   * - R2
     - gm Rp / 4 is not the gain that the gain margin row reads.
     - The self-terminated gain of the tapped stage is x n / (1 + x n^2), with
       x = gm Rp, at most sqrt(x) / 2. At x = 7 that is 2.4 dB, where gm Rp / 4
       promises 4.9 dB.
     - high
     - A 3 dB gain margin needs gm Rp of at least 8 before other losses (the design
       notes, Hand sizing). The first cut cannot get there, and the plan moves to a
       common-source stage opened at M1's gate.
     - The openloop bench's gm_min_db on the extracted netlist (``make extracted``):
       -0.26 dB at ss_hot to 1.07 dB at ff_cold, against 3 dB. The row stays unmet in
       signoff/pending.
