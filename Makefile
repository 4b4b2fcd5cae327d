export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

XSCHEM = xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
NETLISTS = build/netlist/osc2g4.spice build/netlist/tb_osc2g4.spice
GDS = build/gds/osc2g4.gds
SIZES = layout/osc2g4.sizes
EXTRACTED = build/extract/osc2g4.spice

PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VERSION = 0.6.12
VENV = build/venv
KPEX = $(VENV)/kpex-$(KPEX_VERSION)

.PHONY: all size sweep build test tune extracted figures crossings handcheck review clean

# the main job: the sweep at tt on the schematic, the chosen sizes and a short report
all: size

# The wiring lowers every frequency of the extracted netlist. errvo openloop at tt, code 3
# and vtune 0.6 V read 2543.28 MHz on the schematic of the design before the sweep and
# 2427.74 MHz on its extracted netlist, so the sweep centres the schematic at 2441.75 MHz
# times their ratio.
SWEEP_F0 = 2558e6

# GRID may give the sweep's --widths and --capacitances; CI runs the three by three
# points around the chosen design
GRID =
size: $(NETLISTS)
	rm -rf build/sweep build/size build/report
	tclsh bin/errvo size --f0 $(SWEEP_F0) $(GRID)

sweep: $(NETLISTS)
	rm -rf build/sweep
	tclsh bin/errvo sweep --f0 $(SWEEP_F0)

build: $(NETLISTS) $(GDS) $(EXTRACTED)

tune: build
	signoff sim signoff/osc2g4.toml tune --corner tt --schematic

test: build
	tclsh tests/all.tcl
	signoff run signoff/osc2g4.toml

# signoff's pex refuses the project's extracted netlist (see signoff/pending), so its rows
# get no value there. The stand-in runs the same benches on that netlist at every corner,
# and errvo rows then holds each row to their figures. Where signoff's last report shows
# that pex passed, the benches are not run and errvo rows says why. An error of the first
# errvo rows only leaves the benches out, because the second one stops on it. Each bench
# and corner is a target of its own, so that make -j runs them side by side.
CORNERS = tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
BENCHES = tune openloop startup
FIGURES = $(foreach corner,$(CORNERS),$(foreach bench,$(BENCHES),build/extracted/$(bench).$(corner).txt))
extracted: build
	rm -rf build/extracted
	mkdir -p build/extracted
	if tclsh bin/errvo rows --stand-in; then $(MAKE) --no-print-directory --output-sync=target figures; fi
	tclsh bin/errvo rows build/extracted

figures: $(FIGURES)

build/extracted/%.txt:
	@tclsh bin/errvo bench $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) --netlist $(EXTRACTED) \
	    --dir build/extracted/$(basename $*)/$(patsubst .%,%,$(suffix $*)) > $@.part 2> build/extracted/$*.err \
	    || { cat build/extracted/$*.err >&2; exit 1; }
	@mv $@.part $@
	@echo "$(patsubst .%,%,$(suffix $*)) $(basename $*):" $$(grep -E '^(cover_margin_mhz|swing_min_mv|swing_outb_min_mv|idd_max_ua|gm_min_db|leeson_max_dbc|t90_max_us) ' $@)

# the tune bench on the extracted netlist at the corners that cross the specification's
# pairing of transistors and passives, run once outside CI
CROSSINGS = $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/crossings.toml)
crossings: build
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  tclsh bin/errvo bench tune --corner $$corner --corners signoff/crossings.toml --netlist $(EXTRACTED) --dir build/crossings/tune/$$corner \
	    > build/crossings/tune.$$corner.txt 2> build/crossings/tune.$$corner.err || { cat build/crossings/tune.$$corner.err >&2; exit 1; } ; \
	  echo "$$corner tune:" $$(grep -E '^(cover_margin_mhz|swing_min_mv|swing_outb_min_mv|idd_max_ua) ' build/crossings/tune.$$corner.txt) ; \
	done

# xschem needs a .xschem folder in HOME, even in batch runs
build/netlist/osc2g4.spice: xschem/osc2g4.sch xschem/inductor2.sym xschem/xschemrc $(SIZES)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o $(dir $@) $<
	@grep -q '^\.subckt osc2g4 ' $@
	@if grep -nE '=\?|tcleval' $@; then echo "$@: a size did not resolve" >&2; rm -f $@; exit 1; fi

build/netlist/tb_osc2g4.spice: xschem/tb_osc2g4.sch xschem/osc2g4.sym xschem/osc2g4.sch xschem/xschemrc $(SIZES)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(dir $@) $<
	@grep -q '^x1 ' $@
	@if grep -nE '=\?|tcleval' $@; then echo "$@: a size did not resolve" >&2; rm -f $@; exit 1; fi

# The kit's PCell library writes preprocessed modules into the temporary folder under
# fixed names, so builds of two copies of the tree at once (signoff's faults) clobber
# each other's files. Each tree's builds get a temporary folder of their own.
TMP = $(CURDIR)/build/tmp

$(GDS): layout/osc2g4.py $(filter-out layout/extract.py,$(wildcard layout/*.py)) $(SIZES)
	@mkdir -p $(dir $@) $(TMP)
	TMPDIR=$(TMP) klayout -zz -rd sizes=$(SIZES) -rd out=$@ -r layout/osc2g4.py

# klayout-pex needs Python 3.12, so it gets a venv of its own
$(KPEX):
	@test -x $(PYTHON312) || { echo "$(PYTHON312) is missing; set PYTHON312 to a Python 3.12" >&2; exit 1; }
	rm -rf $(VENV)
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --quiet klayout-pex==$(KPEX_VERSION)
	touch $@

$(EXTRACTED): $(GDS) build/netlist/osc2g4.spice layout/extract.py $(KPEX)
	@mkdir -p $(TMP)
	TMPDIR=$(TMP) $(VENV)/bin/python layout/extract.py run --gds $(GDS) --cell osc2g4 --schematic build/netlist/osc2g4.spice \
	    --work build/extract/run --out $@

# hand check of the loop at tt, code 3, vtune 0.6 V: the open loop broken at M1's gate, a kick,
# the resonator alone with M1 and MP as their small-signal elements, and the spiral
HANDCHECK ?= build/handcheck
handcheck: build/netlist/osc2g4.spice build/netlist/tb_osc2g4.spice
	@mkdir -p $(HANDCHECK)
	sed -e 's/^\.subckt osc2g4 .*/& gate/' -e 's/^\.subckt osc2g4 /.subckt osc2g4_open /' \
	    -e 's/^XM1 out outb vss /XM1 out gate vss /' build/netlist/osc2g4.spice > $(HANDCHECK)/osc2g4_open.spice
	@grep -q '^XM1 out gate vss ' $(HANDCHECK)/osc2g4_open.spice
	sed -e 's/^XM1 out outb /XM1 m1_drain outb /' -e '/^XM1 /a Vmeter out m1_drain 0' build/netlist/osc2g4.spice \
	    > $(HANDCHECK)/metered_cell.spice
	@grep -q '^Vmeter out m1_drain 0' $(HANDCHECK)/metered_cell.spice
	sed -e '/^XM1 /d' -e '/^XMP /d' -e 's/^\.subckt osc2g4 /.subckt osc2g4_resonator /' build/netlist/osc2g4.spice \
	    > $(HANDCHECK)/resonator_cell.spice
	@! grep -qE '^XM(1|P) ' $(HANDCHECK)/resonator_cell.spice
	cp spice/handcheck/openloop.sp spice/handcheck/kick.sp spice/handcheck/resonator.sp spice/handcheck/linear.sp \
	    spice/handcheck/spiral.sp spice/spiral.lib build/netlist/tb_osc2g4.spice $(HANDCHECK)/
	sed -n 's/^XL1 out outb vss /XL1 0 out 0 /p' build/netlist/osc2g4.spice > $(HANDCHECK)/spiral_instance.spice
	sed -n 's/^XL1 out outb vss /XD across_a across_b 0 /p' build/netlist/osc2g4.spice >> $(HANDCHECK)/spiral_instance.spice
	sed -n 's/^XL1 out outb vss /XS series meter 0 /p' build/netlist/osc2g4.spice >> $(HANDCHECK)/spiral_instance.spice
	@test $$(grep -c ' inductor2 ' $(HANDCHECK)/spiral_instance.spice) = 3
	sed -e '$$a set num_threads=1' $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit > $(HANDCHECK)/.spiceinit
	cd $(HANDCHECK) && ngspice -b openloop.sp > openloop.log 2>&1 \
	    && grep -E '^(idd_ua|m1_ua|mr_ua|out_v|m1_gm_ms|m1_cgd_ff|f0_hz|gm_db) ' openloop.log
	sed -e 's/mos_tt/mos_ss/; s/res_typ/res_wcs/; s/cap_typ/cap_wcs/; s/ at tt,/ at ss_hot,/' -e '/^\.param vdd/i .temp 85' \
	    -e 's/> devices.spice/> devices_ss_hot.spice/; s/>> devices.spice/>> devices_ss_hot.spice/' \
	    $(HANDCHECK)/openloop.sp > $(HANDCHECK)/openloop_ss_hot.sp
	@grep -q '^\.temp 85' $(HANDCHECK)/openloop_ss_hot.sp
	cd $(HANDCHECK) && ngspice -b openloop_ss_hot.sp > openloop_ss_hot.log 2>&1 \
	    && grep -E '^(idd_ua|m1_ua|mr_ua|m1_gm_ms|f0_hz|gm_db) ' openloop_ss_hot.log
	cd $(HANDCHECK) && ngspice -b kick.sp > kick.log 2>&1 \
	    && grep -E '^(early_peak_mv|late_peak_mv|late_outb_peak_mv|growth_db|dc_idd_ua|late_idd_ua|f_mhz|i1_ua|m1_mean_ua) ' kick.log
	cd $(HANDCHECK) && ngspice -b resonator.sp > resonator.log 2>&1 \
	    && grep -E '^(f_tank|rp_ohm|gm|x|n|ideal_db|swing_hand_mv) ' resonator.log
	cd $(HANDCHECK) && ngspice -b linear.sp > linear.log 2>&1 \
	    && grep -E '^(f_with|g_with_db|f_without|g_without_db|ideal_db|cgd_term_db|hand_db) ' linear.log
	cd $(HANDCHECK) && ngspice -b spiral.sp > spiral.log 2>&1 \
	    && grep -E '^(spiral_temp|rdc_ohm|l_series_nh|r_series_ohm|q|l_nh|rp_ohm|q_across|l_across_nh|rp_across_ohm|band_edge_hz|low_l_nh|tm2_delta_um|r1_l_nh|r1_rdc_ohm) ' spiral.log

# tuning curves, the second review's cases (S1: the varactor gates held at vtune as leakage would hold
# them without RVD and RVG; S3: the spiral without its temperature coefficients), and the spiral
# geometries, fingers and wiring of the notes
REVIEW = build/review
review: build/netlist/tb_osc2g4.spice $(EXTRACTED) handcheck
	@mkdir -p $(REVIEW)/drawn $(REVIEW)/leak
	cp build/netlist/tb_osc2g4.spice $(REVIEW)/drawn/tb.spice
	sed -e 's/^XRVD vdd varactor_d vss rppd .*/RVD varactor_d vtune 1G/' -e 's/^XRVG vdd varactor_g vss rppd .*/RVG varactor_g vtune 1G/' \
	    build/netlist/tb_osc2g4.spice > $(REVIEW)/leak/tb.spice
	@test $$(grep -c '^RV[DG] varactor_[dg] vtune 1G' $(REVIEW)/leak/tb.spice) = 2
	cp spice/review/tuning.sp $(HANDCHECK)/.spiceinit $(REVIEW)/drawn/
	cd $(REVIEW)/drawn && ngspice -b tuning.sp > tuning.log 2>&1
	grep '^tuning ' $(REVIEW)/drawn/tuning.log
	@test $$(grep -c '^tuning .* f_mhz [0-9]' $(REVIEW)/drawn/tuning.log) = 21
	for run in drawn leak; do \
	  cp spice/review/varactor_gate.sp $(HANDCHECK)/.spiceinit $(REVIEW)/$$run/ ; \
	  (cd $(REVIEW)/$$run && ngspice -b varactor_gate.sp > varactor_gate.log 2>&1) || exit 1 ; \
	  echo "$$run:" $$(grep -E '^(tune_end|f_mhz)' $(REVIEW)/$$run/varactor_gate.log) ; \
	done
	@mkdir -p $(REVIEW)/hot $(REVIEW)/fixed
	cp spice/spiral.lib $(REVIEW)/hot/
	sed -e 's/ tc1={[^}]*}//; s/ tc2={[^}]*}//' spice/spiral.lib > $(REVIEW)/fixed/spiral.lib
	@! grep -q 'tc1=' $(REVIEW)/fixed/spiral.lib
	for run in hot fixed; do \
	  cp spice/review/spiral_hot.sp $(HANDCHECK)/.spiceinit $(REVIEW)/$$run/ ; \
	  (cd $(REVIEW)/$$run && ngspice -b spiral_hot.sp > spiral_hot.log 2>&1) || exit 1 ; \
	  echo "$$run:" $$(grep -E '^(f0_hz|gm_db)' $(REVIEW)/$$run/spiral_hot.log) ; \
	done
	@mkdir -p $(REVIEW)/geometries $(REVIEW)/fingers
	cp spice/review/spiral_geometries.sp $(HANDCHECK)/.spiceinit $(REVIEW)/geometries/
	cd $(REVIEW)/geometries && ngspice -b spiral_geometries.sp > spiral_geometries.log 2>&1
	grep '^geometry ' $(REVIEW)/geometries/spiral_geometries.log \
	    | awk '$$11 >= $$13 && $$9 >= 8 && $$9 <= 12 && $$7 > best { best = $$7; line = $$0 } END { if (line == "") exit 1; print "best between 8 and 12 nH:", line }'
	@mkdir -p $(REVIEW)/across
	cp spice/review/spiral_across.sp $(HANDCHECK)/.spiceinit $(REVIEW)/across/
	cd $(REVIEW)/across && ngspice -b spiral_across.sp > spiral_across.log 2>&1
	grep '^across ' $(REVIEW)/across/spiral_across.log \
	    | awk '$$7 >= $$15 && $$17 <= 340 { for (b = 14; b <= 18; b++) if ($$11 <= b && $$13 > best[b]) { best[b] = $$13; line[b] = $$0 } } \
	        END { for (b = 14; b <= 18; b++) { if (line[b] == "") exit 1; print "best up to " b " nH:", line[b] } }'
	cp spice/review/fingers.sp $(HANDCHECK)/.spiceinit $(REVIEW)/fingers/
	grep -E '^X\S+ (out outb vss|vss outb out) sub! sg13_lv_nmos ' build/extract/run/kpex/osc2g4__osc2g4/osc2g4_k25d_pex_netlist.spice \
	    | sed -e 's/ sub! / 0 /' -e 's/ out / apart /' -e 's/ vss / 0 /' -e 's/ outb / gate /' > $(REVIEW)/fingers/fingers.spice
	grep -E '^X\S+ out outb vss vss sg13_lv_nmos ' $(EXTRACTED) \
	    | sed -e 's/^X\S*/Xmerged/' -e 's/ out / merged /' -e 's/ outb / gate /' -e 's/ vss vss / 0 0 /' >> $(REVIEW)/fingers/fingers.spice
	@test $$(grep -c ' apart ' $(REVIEW)/fingers/fingers.spice) = $$(sed -n 's/^m1_ng //p' $(SIZES))
	@test $$(grep -c '^Xmerged ' $(REVIEW)/fingers/fingers.spice) = 1
	cd $(REVIEW)/fingers && ngspice -b fingers.sp > fingers.log 2>&1 && grep -E '^(apart_ff|merged_ff|difference_ff) ' fingers.log
	awk '/^C/ { total[$$2] += $$4; total[$$3] += $$4 } END { for (net in total) printf "wiring %s %.1f fF\n", net, total[net] * 1e15 }' $(EXTRACTED) | sort

clean:
	rm -rf build
