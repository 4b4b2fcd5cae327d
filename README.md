# Errvo

Errvo is a tool for sizing a sub-milliwatt 2.4 GHz LC oscillator, osc2g4, on IHP SG13G2
by the open-loop two-port method, and for signing it off. The circuits are xschem
schematics and KLayout Python layouts of the project, the simulator is ngspice, and the
sign-off is the machine's `signoff` command.

This release holds osc2g4 as a common-source stage, with its schematic, layout,
extracted netlist, tune, openloop and startup benches, the nine-step sweep that sized it
and its tests. On the extracted netlist, with a spiral model that leaves out
turn-to-turn capacitance (see the design notes, Quality factor is an assumption), it
meets the current, coverage, gain margin, swing, startup and leeson rows at all seven
corners, by the benches that `make extracted` runs and `errvo rows` holds in CI.
signoff/pending lists every row and part that is still open. The passive mixer that the oscillator drives, mix2g4, has its locked
limits file but no circuit yet.

## The design

osc2g4 is a common-source LC oscillator, the Pierce circuit. The spiral floats between
the sustaining device's drain (out) and gate (outb), each end with its capacitor to
vss, so out and outb swing in antiphase. A PMOS current source mirrors a small
reference into the drain. A 3-bit switched capacitor bank and an anti-series MOS
varactor pair sit across the spiral and tune it. doc/design_notes.rst gives the hand
sizing and the figures at the seven corners, doc/design_review.rst the review findings
and their covering runs.

| pin | use |
|---|---|
| vdd, vss | 1.2 V supply. The rows are specified and met at 1.2 V only, and the core current rises with vdd. |
| b0, b1, b2 | bank code, 0 or 1.2 V, b2 the most significant bit |
| vtune | varactor control, 0 to 1.2 V |
| out | drain side of the resonator, to the mixer (50 fF) |
| outb | gate side of the resonator, antiphase output (50 fF) |

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| xschem | schematics and their netlists |
| KLayout with the kit's SG13_dev PCells | layout |
| klayout-pex 0.6.12 on Python 3.12 | the project's extracted netlist, 2.5D capacitance engine |
| tclsh 8.6 with tcllib (json) and tcltest | the tool and its tests |
| gnuplot | the sweep's plots |
| signoff | DRC, LVS, extraction and the specification's rows |

## Set-up

The machine must have ngspice, xschem, KLayout with the kit's SG13_dev PCells, the
`signoff` command, the ihp-sg13g2 PDK under PDK_ROOT (by default /opt/pdk) and a
Python 3.12 for klayout-pex. The Makefile sets PDK=ihp-sg13g2 for every run.

.ci/run installs tcl8.6, tcllib, make, patch and gnuplot-nox from Debian and stops with a message if
any of the machine's tools is missing. `make build` makes the klayout-pex venv in
build/venv from PYTHON312 (by default /root/.pyenv/versions/3.12.1/bin/python) and
installs klayout-pex 0.6.12 into it from PyPI.

The specification's limits and corners are the locked files
signoff/osc2g4.limits.toml and signoff/mix2g4.limits.toml. `signoff lock` compares
them with the lock beside the repository, and every `signoff run` does the same before
its other checks.

## Commands

`make` runs the main job, `errvo size`. It sweeps M1's width and the tap capacitance at
the typical corner on the schematic and chooses the point with the most margin to the
specification's gain margin and leeson rows, among those that meet its core current
row. It writes the chosen sizes to build/size/osc2g4.sizes and a short report with CSV
and PNG plots to build/report/, and never writes over layout/osc2g4.sizes, which the
layout and the schematic read.

`make test` runs the tcltest suite (`tclsh tests/all.tcl`) and then
`signoff run signoff/osc2g4.toml`. The suite runs its test files side by side, each in a
process and temporary folder of its own, as many at once as ERRVO_TEST_JOBS says (by
default the machine's cores).

The design notes, Timing, give how long each of these takes.

`make sweep` runs the same sweep alone. It prints its tables, rows of M1's width and
columns of C1 + C2, marks the chosen point, prints the rule that chose it and lists
every point that did not simulate with its reason. The CSV and the plots go to
build/sweep/. Both targets aim the schematic's f0 at code 3 and vtune 0.6 V at
2558 MHz, which puts the extracted netlist near the band's centre (the Makefile says
why). `tclsh bin/errvo sweep` takes `--widths`, `--capacitances`, `--code`,
`--vtune`, `--f0` (2441.75 MHz by default) and `--corner` to sweep another grid, and
ERRVO_JOBS runs that many points side by side. The design notes, The sweep, give the
figures of each point and how the chooser weighs them.

`make build` writes the netlists to build/netlist/, the layout to build/gds/osc2g4.gds
and the extracted netlist to build/extract/osc2g4.spice. `make handcheck` runs the hand
check of the loop at the typical corner (the loop opened at M1's gate, a kick, the
resonator alone, its linear model and the spiral), and `make review` the tuning curves,
the review cases and the spiral, finger and wiring runs of the design notes.

`make extracted` is the stand-in for signoff's spec group. It runs the tune, openloop
and startup benches on the extracted netlist at the seven corners, keeps each bench's
figures in build/extracted/BENCH.CORNER.txt and each run's deck and log in
build/extracted/BENCH/CORNER/, and ends with `tclsh bin/errvo rows build/extracted`.
Each bench and corner is a target of its own, so `make -j N extracted` runs N of them
at once.
That prints one line a row of the limits file, with its limit, worst corner, worst
figure, margin and state, and exits non-zero where a held row misses at a corner or
lacks its figure, or where a row that signoff/pending lists as not built or unmet now
meets at every corner. A row listed as not built or unmet that still misses, and a
stretch row that misses, are printed and fail nothing. Where signoff's last report,
build/signoff/osc2g4/report.json, shows that pex passed, the benches do not run and
`errvo rows` says so.

`tclsh bin/errvo bench NAME --corner CORNER --netlist FILE --dir FOLDER` runs one bench
that way on any cell netlist, and `--corners FILE` takes the corner from another file of
corners than the limits file. `errvo bench openloop --gain-only` runs the sweeps alone
and prints the gain figures without the Leeson inputs.

`tclsh bin/errvo fault ROW` is the command of the faults that signoff plants for a spec
row (see Sign-off). It runs the row's bench on the tree's own extracted netlist, corner by
corner, and stops where the row misses, with exit 1. On a tree where a fault of the row
is planted, which it finds by a reverse dry run of each patch, it runs that fault's
corners from tests/faults/corners.toml first and then the row's others. On a tree with
none planted it runs the corners named for the row's faults, and exits 0 where the row
holds there. A miss at a corner that no fault of the row names is an error, not a catch,
because the clean tree's run has not held the row there.

`make crossings` runs the tune bench on the extracted netlist at the corners of
signoff/crossings.toml, which pair the transistors and passives the other way from
the specification's corners. It is run once, outside CI.

`tclsh bin/errvo openloop --corner tt --code 3 --vtune 0.6` prints the open-loop
figures of one code and tune voltage on the schematic, or on the netlist that
`--netlist` names.

`tclsh bin/errvo leeson --f0 HZ --fm HZ --ql QL --nf DB --fc HZ --ps-dbm DBM --temp K`
prints the Leeson estimate and each of its terms for given inputs. The openloop bench
reads those inputs on a netlist and prints the estimate for every code and tune end.

## Sign-off

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. A run that ends
SIGNOFF OPEN has failed items, each of which stands in signoff/pending with its reason,
and CI prints that list. signoff writes its figures and each bench's output to
build/signoff/osc2g4/, report.json and spec/ among them.

signoff's pex check refuses the project's extracted netlist, so signoff measures no
row of the specification yet. That stands in signoff/pending as a 'tool:' row, and CI
runs `make extracted` in its place, whose `errvo rows` holds every row that the benches
measure. The spec faults cannot turn a row that gets no value, so each has a second
[[fault]] entry with the same patch and build and `errvo fault ROW` as its command.
signoff runs that command on a clean copy, where it must pass, and on the patched copy,
where it must fail and print that the row misses. The entries with `fails = "spec:ROW"`
stay in signoff/pending for the day pex passes.

## Layout of the repository

| path | holds |
|---|---|
| bin/errvo | command line |
| lib/errvo/ | the tool's Tcl packages |
| xschem/ | schematics, symbols and the project's xschemrc |
| spice/ | the spiral model, hand-check and review decks |
| layout/ | osc2g4.py (the floorplan), sg13g2.py (helpers any cell can use), the size file osc2g4.sizes that the schematic reads too, and extract.py |
| signoff/ | configuration, locked limits, the crossings' corners and the pending list |
| tests/ | tcltest suites, cases/ (the project's inputs) and faults/ (planted faults, and corners.toml, the corners at which each command fault is looked for first) |
| doc/ | design notes and the review table |
