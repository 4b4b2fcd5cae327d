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
     - The first cut used a common-gate M1 with a capacitive tap into its source,
       which finding R2.1 retired. The common-source stage now floats the spiral
       between drain and gate, so the two swing in antiphase (Pierce circuit).
     - ``make handcheck`` at tt, code 3, vtune 0.6 V: the loop opened at M1's gate
       crosses zero phase, falling, at 2558.0 MHz with 5.38 dB of gain, and the closed
       loop settles at 328 mV at out and 248 mV at outb, at 2566.3 MHz.
   * - 2
     - A loop break at M1's gate removes its DC bias.
     - With the gate on the port, leakage set it to 0.417 to 0.432 V instead of 0.486 V,
       the current fell from 360 to 205 uA and the gain error reached 5.0 dB at ss_cold.
     - high
     - The first cut broke the loop at its coupling capacitor. The common-source stage
       breaks it at M1's gate, and a bench choke joins the moved gate to outb, so the
       DC loop stays closed.
     - tests/openloop.test: openloop-5.1 and 5.1.1, the open-loop supply current at
       the bias point equals the closed loop's within 1 % on the schematic and the
       extracted netlist, and openloop-5.1.2, the deck without its choke fails that
       test. ``make handcheck`` prints 328.9 uA for both at tt, code 3, vtune 0.6 V.
   * - 3
     - The break net has no name in the project's extracted netlist.
     - KLayout's extractor names an unlabelled net by number, so the bench cannot find
       the source net and every open-loop row fails.
     - high
     - The layout labels every pin and the inner nets pbias, the bank nodes and the
       varactor's nodes in the top cell. The tool finds the break by a rule of its
       settings (the gate of the NMOS whose source is on vss and whose drain reaches the
       gate's net through the inductor2) and checks the gate's net against the label
       outb.
     - tests/breakloop.test: breakloop-2.1 finds the break in an extracted form (drain
       and source swapped, the spiral's ends reversed, numbered inner nets), and
       breakloop-3.1 to 3.5 fail without an NMOS gate on outb or without its label.
       tests/extract.test, extract-1.2 to 1.4: the extracted netlist keeps out, outb
       and pbias. The openloop bench runs on the extracted netlist in
       ``make extracted`` at seven corners, because signoff's pex refuses that
       netlist.
   * - 4
     - The current budget is a DC figure, while the row is an average in oscillation.
     - With a fixed gate bias and no tail, 360 uA at DC rose to 431 and 485 uA in
       oscillation.
     - high
     - The first cut's tail is retired. MP, a current source from vdd, feeds M1's
       drain, and M1's gate draws no current, so M1's average current is MP's.
     - The tune bench's idd_max_ua at all seven corners on the extracted netlist
       (``make extracted``): 283.0 uA (ss_cold) to 395.2 uA (ff_hot), against 400 uA.
       The kick deck of ``make handcheck`` reads 330.8 uA in oscillation against
       328.9 uA at DC.
   * - 5
     - The gain budget at 300 uA does not reach 3 dB.
     - A Colpitts at 300 uA with 6 nH at Q 10 gave 0 to 1.1 dB.
     - high
     - Budget gm Rp of at least 7 at ss_hot, never raise the spiral's Q. The
       common-source stage's gain is x n (1 - n), linear in gm (finding R2.1).
     - The openloop bench's gm_min_db on the extracted netlist (``make extracted``):
       3.34 dB at ss_hot to 6.42 dB at ff_cold, against 3 dB. ``make handcheck`` at tt:
       gm Rp is 9.6. ``make sweep`` prints the nine steps' gain margin beside the
       bench's at every point of its grid.
   * - 6
     - The Leeson inputs follow the port reference impedance.
     - The stage's F moved from 12.4 to 0.07 dB between a 10 Ohm and a 10 kOhm source.
     - medium
     - F with the resonator's own output impedance as source, Ps from the closed-loop
       amplitude.
     - tests/noise.test, noise-4.1: Ps, F and the estimate move by less than 0.1 dB
       between a 20 and a 200 Ohm reference on one netlist. tests/openloop.test,
       openloop-5.2: G does not move between 50 and 200 Ohm.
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
       after 30 ns. On the extracted netlist (``make extracted``) every run at every
       corner oscillates and gets its 20 cycles. The startup bench is not built yet.
   * - 9
     - Faults that stop the oscillation crash the bench instead of failing the row.
     - Half the spiral's Q left the Ps search without a root, and the bench exited
       non-zero, which counts as no catch.
     - medium
     - A run without a carrier prints its figures and exits zero.
     - The tune bench prints a near-zero or decaying swing and no frequency for a run
       that does not oscillate, and exits zero (tests/tune.test, tune-3.2, tune-3.3 and
       tune-4.2). The openloop bench prints the gain margin of a loop without a
       carrier, a Leeson figure of 0 dBc/Hz, and exits zero (tests/openloop.test,
       openloop-5.4, and loop-3.8 for a loop whose phase crosses zero only below
       0 dB).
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
S2 is shown on a made-up waveform, because the cell's own supply step rings too little
to show it.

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
     - ``make review``, tt, code 3, on the common-source stage: with both gates held at
       vtune as leakage would hold them, the frequency is 2585.5 MHz at both tune ends.
     - high
     - RVD and RVG, 100 squares of rppd each, hold the gates at vdd in the schematic
       and the layout.
     - ``make review``: as drawn the same runs give 2503.8 and 2582.6 MHz. The tune
       bench's coverage row fails if a code stops tuning.
   * - S2
     - A supply step rings the tank above 90 % of its amplitude, so a slow start can
       pass the startup row.
     - tests/startup.test, startup-1.2: a ring of 0.3 V from the step passes 90 % of a
       0.3 V settled amplitude within 5 ns. On the schematic at tt the step rings the tank
       by about 64 mV, under 90 % of its 312 mV.
     - medium
     - t90 is the time after which the envelope stays at or above 90 % of the tune
       bench's settled amplitude for that code and tune end.
     - tests/startup.test, startup-1.1: the same ring, dying within 10 ns, before a start
       that reaches 90 % at 1.5 us gives 1.5 us within 2 ns.
   * - S3
     - The spiral's resistance had no temperature dependence, so the hot corners see
       too high a Q.
     - ``make review``, ss_hot, code 7, vtune 0, on the common-source stage: with the
       metal's temperature coefficients removed from a copy of the model, the open loop
       gives 3.99 dB, where the model gives 3.39 dB.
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
     - The first cut used 6 turns, w = 8 um, d = 143.5 um, for 10.1 nH. The
       common-source stage uses 6 turns, w = 8 um, d = 205.54 um, for 15.0 nH.
     - tests/spiral.test: L within 1 % of a hand calculation of the formula, and within
       10 % of the current-sheet expression.
   * - R2
     - gm Rp / 4 is not the gain that the gain margin row reads.
     - The self-terminated gain of the tapped stage is x n / (1 + x n^2), with
       x = gm Rp, at most sqrt(x) / 2. At x = 7 that is 2.4 dB, where gm Rp / 4
       promises 4.9 dB.
     - high
     - The first cut could not get a 3 dB gain margin. Retired with it: the plan's
       common-source stage reads x n (1 - n) (finding R2.1).
     - The first cut's openloop bench on its extracted netlist (``make extracted`` at
       commit dbb2dbe): -0.26 dB at ss_hot to 1.07 dB at ff_cold, against 3 dB.

Found while sweeping
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R3
     - One loss from the sweep's gain margin at tt to the row's worst case does not
       hold for every width and capacitance.
     - The design before the sweep lost 1.25 dB from its reading at tt, code 3, vtune
       0.6 V on the schematic to gm_min_db at ss_hot on the extracted netlist. Taking
       that loss, a sweep with the rule of least Leeson estimate chose M1 of 64 um with
       C1 + C2 of 540 fF, whose extracted netlist read 2.70 dB at ss_hot (a one-off run
       of the benches at seven corners on a copy of the tree).
     - high
     - The sweep also reads each point opened at ss_hot, and the chooser takes the
       greatest margin to the gain margin and leeson rows after the largest losses
       that six sizings showed on their extracted netlists.
     - tests/sweep.test, sweep-4.1 to 4.8: the margin and the chooser against hand
       values. The design notes, The sweep, give the six sizings' losses.

Round 2: the common-source stage
--------------------------------

These findings come from the design review of the architecture, round 2, which moved
the design to the common-source stage. Its failing cases are the review's own runs,
as that document reports them, and are not repeated in this repository. The column
"covered by" names the test or make target that prints each figure.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R2.1
     - The common-gate loop's gain is capped by its own input conductance.
     - tt, code 7, vtune 0, schematic: the source-break G read 0.60 dB, and the first
       cut did not start at ss_hot, code 7.
     - high
     - Common-source M1 with the spiral floating between drain and gate, the loop
       opened at the gate, where G = x n (1 - n).
     - ``make extracted``: gm_min_db of 3.34 dB (ss_hot) to 6.42 dB (ff_cold) on the
       extracted netlist. tests/handcheck.test, handcheck-1.1: the hand model of
       x n (1 - n) with the Cgd term within 1.5 dB of the bench's G at tt.
       tests/openloop.test, openloop-4.3: an ideal Pierce reads x n (1 - n) within
       0.5 dB.
   * - R2.2
     - A bank on a tap node tunes by n^2 and pulls n with the code.
     - With the bank on d, 55 fF units gave 8.1 % of range at tt where 13 % is needed,
       and n moved from 0.53 to 0.41 over the codes.
     - high
     - Bank units and the varactor across the spiral, between out and outb.
     - ``make extracted``: cover_margin_mhz of 23.4 MHz (tt_hot) to 31.6 MHz (ff_cold).
       ``make review``: the tuning curves of codes 0, 3 and 7 at tt.
   * - R2.3
     - The Pierce at n = 1/2 misses the swing row at ss_hot.
     - n near 1/2 and about 280 uA at ss_hot gave 85 to 166 mV at the drain.
     - high
     - n of 0.55 from the tap capacitors, a 16.5 nH spiral with 2.11 kOhm across at
       85 C, and 290 uA at ss_hot under the 400 uA ceiling of ff_hot.
     - ``make extracted``: swing_min_mv of 224.4 mV (ss_hot) to 345.5 mV (ff_cold).
       tests/handcheck.test, handcheck-2.1: I1 Rp n^2 within 1.5 dB of the closed
       loop's swing at tt.
   * - R2.4
     - Ps read on the opened bench is 2 to 2.4 times too high.
     - With port 2's reference on g, Re(Y) at d read 4.81 mS against 2.03 mS with a
       replica of M1's gate on g.
     - medium
     - Ps from the fundamentals of d's voltage and M1's drain current over the tune
       bench's settled cycles.
     - tests/noise.test, noise-4.2: at tt on the schematic the meter's Ps agrees within
       0.5 dB with the admittance at d with a replica of M1's gate on g, and the opened
       bench's own reading, 3.2 times too high, is the case that the test catches.
   * - R2.5
     - fc cannot be read on the opened bench.
     - The opened bench's noise at d had a notch at 501 kHz and a peak at 1.41 MHz
       from its choke and blocks.
     - medium
     - fc from ``.noise`` on the closed loop at its bias point.
     - tests/noise.test, noise-3.3: the opened bench's spectrum at d, which is not
       monotonic, fails the fc reading with a message.
   * - R2.6
     - A varactor pair whose inner node sits on the vtune pin loads each tap node.
     - With the wells on the ideal vtune source, each device loads its own tap node by
       n^2 or (1 - n)^2.
     - medium
     - The rppd RT feeds the pair's well node from vtune, so the node floats at the
       oscillation frequency.
     - ``make review``: each code tunes across 0 to 1.2 V. The tune bench's range per
       code in ``make extracted``.
   * - R2.7
     - A varactor pair with its gates on d and g tunes the wrong way and not
       monotonically.
     - Gates on d and g at about 0.45 V: code 3 read 2474, 2479, 2480, 2420 and
       2405 MHz at 0, 0.3, 0.6, 0.9 and 1.2 V.
     - medium
     - The gates couple through the cap_cmim blocks CVD and CVG and sit at vdd through
       RVD and RVG.
     - ``make review``: codes 0, 3 and 7 at tt rise monotonically at 0.2 V steps
       (code 3 from 2503.8 to 2582.6 MHz on the schematic).
   * - R2.8
     - M1's gate-drain capacitance makes G fall short of x n (1 - n).
     - A model of a 200 um M1 at 0.4 um (Cgd 83 fF) put its cost at about 4.5 dB.
     - medium
     - M1 at the kit's least length, 0.13 um.
     - ``make handcheck``: the Cgd term is -1.71 dB at tt, code 3, vtune 0.6 V, for
       27.5 fF. tests/handcheck.test, handcheck-1.1 and 1.2.
   * - R2.9
     - The crossing count rejects every wide sweep of the Pierce.
     - Every wide sweep had a rising crossing at 4 to 7 GHz at -46 to -66 dB.
     - high
     - Only crossings where the magnitude of G exceeds 0 dB are counted.
     - tests/loop.test: loop-3.6 (a rising crossing below 0 dB is not counted),
       loop-3.7 (one above 0 dB still counts) and loop-3.8.

Round 3: the stand-ins and the budget
-------------------------------------

These findings come from the design review of the architecture, round 3, which covered
the stand-ins that CI runs while signoff's pex refuses the extracted netlist, and the
budget. Its failing cases are worked in that document from the plan and signoff's help,
and are not repeated here.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R3.1
     - The budget did not add up.
     - With the accept bench, 30 samples, the faults, pnoise and the mixer added to the
       recorded run of 2854 s, CI came to about 50 minutes on two cores.
     - serious
     - The startup bench stops at 0.5 us where the run has reached the tune run's
       settled state, and runs to 3 us only where it has not. Each step of .ci/run has
       its row in the design notes, Timing.
     - tests/startup.test, startup-9.1 to 9.7 (the settled state on made-up runs, each
       limit from either side), startup-7.4 (a bias still moving makes the bench run
       on) and startup-7.5 (a run that holds gives the t90 of the same deck run to
       3 us). The design notes, Start-up, give the t90 of both versions of the bench at
       the seven corners.
   * - R3.2
     - The day pex passes had no hand-over.
     - signoff's spec group and the stand-in would both run every bench, and every
       'tool:' row would fail with nothing under it.
     - serious
     - ``errvo rows --stand-in`` reads report.json's pex verdict, and ``make
       extracted`` runs the benches only where pex did not pass. ``errvo rows`` then
       says why the stand-in did not run and which pending rows must go.
     - tests/rows.test, rows-4.1 to 4.3.
   * - R3.3
     - A row listed as not built never gated once met.
     - The accept bench lands and meets both rows, pending still says "not built", and
       a later change takes f0_err_pct to 2.4 % at ff_cold with CI green.
     - serious
     - ``errvo rows`` fails on a row that pending lists as not built or unmet once it
       meets at every corner.
     - tests/rows.test, rows-3.1 (the accept rows missing, met everywhere, missing at
       one corner and missed at one) and rows-3.3 (a stretch row).
   * - R3.4
     - A separate ``make faults`` repeated signoff's faults group.
     - A listed miss failed CI, a patch that no longer applied read as a catch, and
       every copy was built twice.
     - serious
     - Each spec fault has a second [[fault]] entry whose command, ``errvo fault ROW``,
       runs the row's bench on the copy's own extracted netlist. signoff runs it on a
       clean copy and on the patched one.
     - ``signoff run``'s faults group, where the five command entries catch their
       faults. tests/fault.test, fault-command-1 to 7.
   * - R3.5
     - Minor findings: a fault caught only at another corner, the main tree's bench on
       a copy, vtune_short's build, the stand-in's corners, test files side by side,
       and times that no file recorded.
     - Worked in the review document.
     - minor
     - ``errvo fault`` runs the row's other corners where the fault's own hold, from
       the copy's root. ``errvo rows`` reads each row's own corners and refuses a
       sampled row. tests/all.tcl gives each test file a TMPDIR of its own. vtune_short
       comes with the acceptance work.
     - tests/fault.test, fault-command-7 (caught at the other corner) and
       fault-command-3 (the copy's own tree). tests/rows.test, rows-3.5.
       signoff/pending, errvo:fault:vtune_short.

Review of the stand-in change
-----------------------------

A reviewer with no part in the change read the requirements of the stand-in issue, the
plan's sections 4, 9 and 10 with round 3, signoff's help and the code, and worked cases
by reading. It ran nothing. It found three serious faults and three minor ones
(S4.1 to S4.6), and eight cases held, among them a bench that crashes at a fault's first
corner, a catch printed with exit zero, a pending key that matches two rows, and a bias
that settles with 200 ns.

The first clean-clone CI run of the change took 2073 s on two cores, 849 s of it in
signoff's faults group, most of that in the clean copies' runs at every corner. The
clean copy's run was then cut to the corners named for the row's faults, and a second
reviewer, given the same requirements and plan and that change, worked its cases. It
ran patch and tclsh alone, found one serious fault and two minor ones (S4.7 to S4.9),
and six cases held, among them a patched copy caught at a corner after its own, a new
fault without corners and two faults of one row with the same patch.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - S4.1
     - The command faults' clean runs hold most of the faults' time.
     - signoff runs each distinct command once on its clean copy, at all seven corners.
       The reviewer's estimate came to 1356 s of one core for the faults and at least
       1259 s on two cores for the faults and the stand-in, over the 1200 s of the plan.
     - serious
     - One command a row, so that the two coverage faults and the two gain margin
       faults share their clean run, and the gain margin row's command runs the
       openloop bench's sweeps alone (``--gain-only``). The reviewer's fix, reusing the
       stand-in's figures on the clean copy, was not taken: the clean run is the
       command's own showing that the row holds without the fault.
     - The design notes, Timing.
   * - S4.2
     - A start-up that passes 90 % before 0.5 us and dips after it would be read early.
     - An envelope at 95 % from 0.2 us that falls to 80 % at 0.8 us and recovers: the
       early read gives 0.2 us, the 3 us run at least 0.8 us.
     - serious
     - The early run must have reached the tune run's settled state: its envelope
       within 3 % of the settled amplitude and moving by less than 0.5 % of it between
       the halves of its last 200 cycles, besides the bias. The reviewer's check of
       pbias against the tune run's was not taken, because the tune run's pbias still
       moves during its 50 ns.
     - tests/startup.test, startup-9.5 (a swing still falling at 0.5 us that dips
       under 90 % after it), 9.6 and 9.7.
   * - S4.3
     - A fault of the row without its corners went unnoticed.
     - A new command fault whose entry in the faults file is missing or misspelt took
       the other faults' corners.
     - serious
     - ``errvo fault`` reads the command faults of the signoff configuration, and each
       of the row's needs its corners, by name, in tests/faults/corners.toml. A name
       there that no command fault has fails too.
     - tests/fault.test, fault-command-4 and 6.
   * - S4.4
     - A fault ran the corners named for the other fault of its row first.
     - half_bank_cap ran ff_hot, named for quarter_width_coverage, before its own tt.
     - minor
     - ``errvo fault`` finds the planted fault by a reverse dry run of each patch of the
       row and runs its corners first.
     - tests/fault.test, fault-command-1 and 3.
   * - S4.5
     - A stretch row whose bench printed nothing passed.
     - Once trnoise_pn leaves pending, an empty pnoise output read "no figure" and
       exit zero.
     - minor
     - A missing figure fails a stretch row too, unless pending lists the row.
     - tests/rows.test, rows-3.3.
   * - S4.6
     - The day pex passes, the command entries and their fault rows stay.
     - The command entries would repeat the spec group, and the fault rows that say
       "survives" would have nothing under them.
     - minor
     - ``errvo rows`` names the command entries and their fault rows among what that
       landing removes.
     - tests/rows.test, rows-4.1.
   * - S4.7
     - A patched copy that the command did not recognise as patched ran only the
       named corners.
     - signoff applies a patch with patch's own fuzz, and the command looked for it with
       none. With a context line of quarter_width.patch changed, the patch applied with
       fuzz 2, the reverse dry run at fuzz 0 failed, and the copy was taken for a clean
       one.
     - serious
     - The reverse dry run uses patch's own fuzz, and where no fault of the row is
       planted every patch of the row must apply, or the command fails.
     - tests/fault.test, fault-command-10.
   * - S4.8
     - A command written another way was not read as a fault of its row.
     - ``tclsh bin/errvo fault coverage --dir build/fault/x`` named no corners and gave
       no message.
     - minor
     - Every command that names errvo fault must read ``tclsh bin/errvo fault ROW``.
     - tests/fault.test, fault-command-11.
   * - S4.9
     - The clean run no longer held the corners where an escaping fault is caught.
     - With the row missed at tt_hot on the clean tree and half_bank_cap holding at tt,
       the patched copy would be caught at tt_hot by a miss that is the clean tree's.
     - minor
     - A miss at a corner that no fault of the row names is an error, not a catch, and
       asks for that corner to be named.
     - tests/fault.test, fault-command-9.

Found in the documents
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R4
     - The README claimed the rows without the spiral model's gap or the supply.
     - Turn-to-turn capacitance across the spiral, or vdd above 1.2 V, in one-off runs
       outside the project.
     - medium
     - The README and design notes state both.
     - No run.
