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

.PHONY: all build test tune extracted handcheck review clean

all: build tune

build: $(NETLISTS) $(GDS) $(EXTRACTED)

tune: build
	signoff sim signoff/osc2g4.toml tune --corner tt --schematic

test: build
	tclsh tests/all.tcl
	signoff run signoff/osc2g4.toml

# signoff's pex refuses the project's extracted netlist (see signoff/pending), so its rows
# are not measured there; this runs the same benches on it at every corner instead
CORNERS = tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
extracted: build
	rm -rf build/extracted
	mkdir -p build/extracted
	for corner in $(CORNERS); do \
	  for bench in tune openloop; do \
	    tclsh bin/errvo bench $$bench --corner $$corner --netlist $(EXTRACTED) --dir build/extracted/$$bench/$$corner \
	      > build/extracted/$$bench.$$corner.txt 2> build/extracted/$$bench.$$corner.err || { cat build/extracted/$$bench.$$corner.err >&2; exit 1; } ; \
	    echo "$$corner $$bench:" $$(grep -E '^(cover_margin_mhz|swing_min_mv|idd_max_ua|gm_min_db) ' build/extracted/$$bench.$$corner.txt) ; \
	  done ; \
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

$(GDS): layout/osc2g4.py $(filter-out layout/extract.py,$(wildcard layout/*.py)) $(SIZES)
	@mkdir -p $(dir $@)
	klayout -zz -rd sizes=$(SIZES) -rd out=$@ -r layout/osc2g4.py

# klayout-pex needs Python 3.12, so it gets a venv of its own
$(KPEX):
	@test -x $(PYTHON312) || { echo "$(PYTHON312) is missing; set PYTHON312 to a Python 3.12" >&2; exit 1; }
	rm -rf $(VENV)
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --quiet klayout-pex==$(KPEX_VERSION)
	touch $@

$(EXTRACTED): $(GDS) build/netlist/osc2g4.spice layout/extract.py $(KPEX)
	$(VENV)/bin/python layout/extract.py run --gds $(GDS) --cell osc2g4 --schematic build/netlist/osc2g4.spice \
	    --work build/extract/run --out $@

# hand check of the first cut: the loop opened at C2's source-side terminal, and a kick
handcheck: build/netlist/osc2g4.spice build/netlist/tb_osc2g4.spice
	@mkdir -p build/handcheck
	sed -e 's/^\.subckt osc2g4 .*/& source break/' -e 's/^\.subckt osc2g4 /.subckt osc2g4_open /' \
	    -e 's/^XC2 out source /XC2 out break /' build/netlist/osc2g4.spice > build/handcheck/osc2g4_open.spice
	@grep -q '^XC2 out break ' build/handcheck/osc2g4_open.spice
	cp spice/handcheck/openloop.sp spice/handcheck/kick.sp spice/handcheck/spiral.sp build/handcheck/
	sed -n 's/^XL1 vdd out vss /XL1 0 out 0 /p' build/netlist/osc2g4.spice > build/handcheck/spiral_instance.spice
	sed -n 's/^XL1 vdd out vss /XS series meter 0 /p' build/netlist/osc2g4.spice >> build/handcheck/spiral_instance.spice
	@grep -q '^XL1 0 out 0 inductor2 ' build/handcheck/spiral_instance.spice
	@grep -q '^XS series meter 0 inductor2 ' build/handcheck/spiral_instance.spice
	sed -e '$$a set num_threads=1' $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit > build/handcheck/.spiceinit
	cd build/handcheck && ngspice -b openloop.sp > openloop.log 2>&1 && grep -E '^(idd_ua|m1_ua|m4_ua|m1_gs_ms|out_v|bias_v|source_v|m1_source_ff|m3_drain_ff|f0_hz|gm_db|crossings)' openloop.log
	sed -e 's/mos_tt/mos_ss/; s/res_typ/res_wcs/; s/cap_typ/cap_wcs/; s/ at tt,/ at ss_hot,/' -e '/^\.param vdd/i .temp 85' \
	    build/handcheck/openloop.sp > build/handcheck/openloop_ss_hot.sp
	@grep -q '^\.temp 85' build/handcheck/openloop_ss_hot.sp
	cd build/handcheck && ngspice -b openloop_ss_hot.sp > openloop_ss_hot.log 2>&1 && grep -E '^(idd_ua|m1_ua|m4_ua|m1_gs_ms|f0_hz|gm_db)' openloop_ss_hot.log
	cd build/handcheck && ngspice -b kick.sp > kick.log 2>&1 && grep -E '^(early_peak_mv|late_peak_mv|growth_db|dc_idd_ua|late_idd_ua|f_mhz)' kick.log
	cd build/handcheck && ngspice -b spiral.sp > spiral.log 2>&1 && grep -E '^(spiral_temp|rdc_ohm|l_series_nh|r_series_ohm|q|l_nh|rp_ohm|band_edge_hz|low_l_nh|tm2_delta_um|r1_l_nh|r1_rdc_ohm) ' spiral.log

# second review, case 1: the varactor gate as drawn, and held at vtune as leakage would hold it without RV
review: build/netlist/tb_osc2g4.spice $(EXTRACTED) handcheck
	@mkdir -p build/review/drawn build/review/leak
	cp build/netlist/tb_osc2g4.spice build/review/drawn/tb.spice
	sed -e 's/^XRV vargate vdd vss rppd .*/RV vargate vtune 1G/' build/netlist/tb_osc2g4.spice > build/review/leak/tb.spice
	@grep -q '^RV vargate vtune 1G' build/review/leak/tb.spice
	for run in drawn leak; do \
	  cp spice/review/varactor_gate.sp build/review/$$run/ ; \
	  sed -e '$$a set num_threads=1' $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit > build/review/$$run/.spiceinit ; \
	  (cd build/review/$$run && ngspice -b varactor_gate.sp > varactor_gate.log 2>&1) || exit 1 ; \
	  echo "$$run:" $$(grep -E '^(tune_end|f_mhz)' build/review/$$run/varactor_gate.log) ; \
	done
	@mkdir -p build/review/hot build/review/fixed
	cp spice/spiral.lib build/review/hot/
	sed -e 's/ tc1={[^}]*}//; s/ tc2={[^}]*}//' spice/spiral.lib > build/review/fixed/spiral.lib
	@! grep -q 'tc1=' build/review/fixed/spiral.lib
	for run in hot fixed; do \
	  cp spice/review/spiral_hot.sp build/review/$$run/ ; \
	  cp build/handcheck/.spiceinit build/review/$$run/ ; \
	  (cd build/review/$$run && ngspice -b spiral_hot.sp > spiral_hot.log 2>&1) || exit 1 ; \
	  echo "$$run:" $$(grep -E '^(f0_hz|gm_db)' build/review/$$run/spiral_hot.log) ; \
	done
	@mkdir -p build/review/geometries build/review/fingers
	cp spice/review/spiral_geometries.sp build/handcheck/.spiceinit build/review/geometries/
	cd build/review/geometries && ngspice -b spiral_geometries.sp > spiral_geometries.log 2>&1
	grep '^geometry ' build/review/geometries/spiral_geometries.log \
	    | awk '$$11 >= $$13 && $$9 >= 8 && $$9 <= 12 && $$7 > best { best = $$7; line = $$0 } END { if (line == "") exit 1; print "best between 8 and 12 nH:", line }'
	cp spice/review/fingers.sp build/handcheck/.spiceinit build/review/fingers/
	grep -E '^X\S+ (out bias source|source bias out) sub! sg13_lv_nmos ' build/extract/run/kpex/osc2g4__osc2g4/osc2g4_k25d_pex_netlist.spice \
	    | sed -e 's/ sub! / 0 /' -e 's/ out / apart /' > build/review/fingers/fingers.spice
	grep -E '^X\S+ out bias source vss sg13_lv_nmos ' $(EXTRACTED) \
	    | sed -e 's/^X\S*/Xmerged/' -e 's/ out / merged /' -e 's/ vss / 0 /' >> build/review/fingers/fingers.spice
	@test $$(grep -c ' apart ' build/review/fingers/fingers.spice) = $$(sed -n 's/^m1_ng //p' $(SIZES))
	@test $$(grep -c '^Xmerged ' build/review/fingers/fingers.spice) = 1
	cd build/review/fingers && ngspice -b fingers.sp > fingers.log 2>&1 && grep -E '^(apart_ff|merged_ff|difference_ff) ' fingers.log
	awk '/^C/ { total[$$2] += $$4; total[$$3] += $$4 } END { for (net in total) printf "wiring %s %.1f fF\n", net, total[net] * 1e15 }' $(EXTRACTED) | sort

clean:
	rm -rf build
