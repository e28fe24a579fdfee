PYTHON ?= python3
VENV = .venv
PY = $(VENV)/bin/python
STAMP = $(VENV)/.installed
PACKAGES = numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0 cocotb==2.1.0

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOCK_RUN = build/signoff/fumelo.sim.loop/spec/loop/tt
TUNING_RUN = build/signoff/fumelo.sim.vco/spec/vco/tt

.PHONY: test lock loop-long plots tuning relock-plot clean

# the cache is left out so that pip never needs a home folder
$(STAMP): Makefile
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet $(PACKAGES)
	touch $@

# every configuration runs at once, each with its own log, so that the drawn cell's DRC, LVS and
# faults fill the cores that the long loop and model benches leave idle near the end
test: $(STAMP) build/layout/pfdcp.gds build/extracted/vco_core.merged.spice
	$(PY) -m pytest -q tests
	@if [ -z "$(CONFIGS)" ]; then echo "no signoff configuration in signoff/"; exit 1; fi
	@mkdir -p build/test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		( signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1; \
		  echo $$? > build/test/$$(basename $$config .toml).code ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		log=build/test/$$(basename $$config .toml).log; \
		echo "== $$config"; \
		tail -n 20 $$log; \
		case "$$(tail -n 1 $$log)" in \
			"SIGNOFF FAIL"*|"SIGNOFF ERROR"*) status=1 ;; \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "no verdict from signoff run $$config"; status=1 ;; \
		esac; \
		if [ "$$(cat build/test/$$(basename $$config .toml).code)" != 0 ]; then status=1; fi; \
	done; \
	if [ -f signoff/pending ]; then echo "signoff/pending:"; cat signoff/pending; fi; \
	exit $$status

# signoff sim exits 1 whenever a row is missed, and the plot is wanted then too
lock: $(STAMP) build/extracted/vco_core.merged.spice
	-signoff sim signoff/fumelo.toml loop --corner tt
	$(PY) scripts/plot_lock.py $(LOCK_RUN) doc/lock_tt.png

# the whole transistor loop at tt for as many cycles as the model needs to settle, about an hour
# of one core; the figures are in the log
LONG_OUT = build/signoff/fumelo.sim.loop_long

loop-long: $(STAMP) build/extracted/vco_core.merged.spice
	@mkdir -p $(LONG_OUT)
	signoff sim signoff/fumelo.toml loop --corner tt -D loop_mode=long --out $(LONG_OUT) > $(LONG_OUT).log 2>&1; \
		status=$$?; cat $(LONG_OUT)/spec/loop/tt/command.log; exit $$status

# bench relock at tt and 125 C, where its row is judged, then the model's settling after wake-up
# and the whole deck's restart envelope
RELOCK_OUT = build/signoff/fumelo.sim.relock
RELOCK_RUN = $(RELOCK_OUT)/spec/relock/tt_temp_125.0

relock-plot: $(STAMP) build/extracted/vco_core.merged.spice
	-signoff sim signoff/fumelo.toml relock --corner tt --at temp=125 --out $(RELOCK_OUT)
	$(PY) scripts/plot_relock.py $(RELOCK_RUN) doc/relock_tt.png

tuning: $(STAMP) build/extracted/vco_core.merged.spice
	-signoff sim signoff/fumelo.toml vco --corner tt
	$(PY) scripts/plot_tuning.py $(TUNING_RUN)

plots: tuning lock

# the vco bench at the three corners at once, each in its own output folder, then the curve
# files that the model and the logic bench read, and a tuning plot of each corner
CURVES_DIR = build/signoff/fumelo.sim.vco.curves
CURVE_CORNERS = tt ss_hot ff_cold

.PHONY: curves

curves: $(STAMP) build/extracted/vco_core.merged.spice
	@mkdir -p $(CURVES_DIR)
	-for corner in $(CURVE_CORNERS); do \
		signoff sim signoff/fumelo.toml vco --corner $$corner --out $(CURVES_DIR)/$$corner \
			> $(CURVES_DIR)/$$corner.log 2>&1 & \
	done; \
	signoff sim signoff/fumelo.toml vco --corner ff_cold --at vdd=1.14 --at temp=125 \
		--out $(CURVES_DIR)/ff_1v14_125c > $(CURVES_DIR)/ff_1v14_125c.log 2>&1 & \
	wait
	$(PY) scripts/vco_curves.py "ff_cold,vdd=1.14,temp=125" \
		$(CURVES_DIR)/ff_1v14_125c/spec/vco/ff_cold_temp_125.0_vdd_1.14 \
		-o tests/cases/vco_curves_ff_cold_1v14_125c.csv
	for corner in $(CURVE_CORNERS); do \
		$(PY) scripts/vco_curves.py $$corner $(CURVES_DIR)/$$corner || exit 1; \
		$(PY) scripts/plot_tuning.py $(CURVES_DIR)/$$corner --corner $$corner || exit 1; \
	done

# the controller's cocotb bench on Verilator and its Icarus reset test, in build/logic
.PHONY: logic

logic: $(STAMP)
	$(PY) benches/logic.py

# the vco bench at the supply and temperature ends, each in its own output folder, then the
# calibrated loop moved between them; DRIFT_CORNER=ss_hot or ff_cold takes that corner's
# process and passives
DRIFT_CORNER ?= tt
DRIFT_DIR = $(if $(filter tt,$(DRIFT_CORNER)),build/drift,build/drift_$(DRIFT_CORNER))
DRIFT_ENDS = 1.14V_-40C 1.14V_125C 1.26V_-40C 1.26V_125C

.PHONY: drift

$(DRIFT_DIR)/vco_curves_%.csv: $(STAMP) build/extracted/vco_core.merged.spice
	@mkdir -p $(DRIFT_DIR)
	vdd=$$(echo $* | sed 's/V_.*//'); temp=$$(echo $* | sed 's/.*V_//; s/C$$//'); \
	rm -rf $(DRIFT_DIR)/vco_$*; \
	signoff sim signoff/fumelo.toml vco --corner $(DRIFT_CORNER) --at vdd=$$vdd --at temp=$$temp --out $(DRIFT_DIR)/vco_$* \
		> $(DRIFT_DIR)/vco_$*.log 2>&1; \
	points=$$(find $(DRIFT_DIR)/vco_$* -name vco_points.txt | head -n 1); \
	if [ -z "$$points" ]; then echo "no vco_points.txt from the vco run at $*, see $(DRIFT_DIR)/vco_$*.log"; exit 1; fi; \
	$(PY) scripts/vco_curves.py $(DRIFT_CORNER),vdd=$$vdd,temp=$$temp $$(dirname $$points) -o $@

drift: $(foreach end,$(DRIFT_ENDS),$(DRIFT_DIR)/vco_curves_$(end).csv)
	$(PY) scripts/drift.py $(DRIFT_DIR) --corner $(DRIFT_CORNER) > $(DRIFT_DIR)/drift.txt; status=$$?; cat $(DRIFT_DIR)/drift.txt; exit $$status

clean:
	rm -rf $(VENV) build/signoff/fumelo build/signoff/fumelo.sim.* build/test .pytest_cache
	find fumelo tests scripts -name __pycache__ -type d -prune -exec rm -rf {} +

# the drawn PFD and pump and the oscillator core; the kit's PCells run in KLayout's own Python
.PHONY: layout-plot

LAYOUT_PY = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE)

build/layout/pfdcp.gds: layout/pfdcp.py
	@if [ -z "$(PYTHON_EXE)" ]; then echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; fi
	$(LAYOUT_PY) layout/pfdcp.py $@

build/layout/vco_core.gds: layout/vco_core.py
	@if [ -z "$(PYTHON_EXE)" ]; then echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; fi
	$(LAYOUT_PY) layout/vco_core.py $@

# Magic's netlist of the core with its parallel fingers merged, which the configurations simulate
# in its place; the unmerged one ran bench vco several times slower
build/extracted/vco_core.merged.spice: build/layout/vco_core.gds analog/vco_core.sp
	signoff extract signoff/vco.toml vco_core -D core_netlist= --to build/extracted/magic --out build/signoff/vco.extract
	$(PY) -c "from fumelo import netlist; netlist.merge_file('build/extracted/magic/vco_core.spice', '$@')"

layout-plot: build/layout/pfdcp.gds build/layout/vco_core.gds
	$(LAYOUT_PY) scripts/plot_layout.py build/layout/pfdcp.gds doc/layout_pfdcp.png --width 600
	$(LAYOUT_PY) scripts/plot_layout.py build/layout/vco_core.gds doc/layout_vco_core.png --width 400

# every block's shortest bench at the four crossings, each run in its own folder under
# build/crossings/CROSSING/BENCH, then the table in the README; a record, not part of test
CROSSINGS_DIR = build/crossings
CROSSINGS_CONFIG = signoff/crossings/crossings.toml
CROSSINGS = ss_1v14_m40c ff_1v14_125c ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES = cp cp_offset vco model div pfdcp outbuf
CROSSING_LOGS = $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(CROSSINGS_DIR)/$(crossing)/$(bench).log))
CROSSINGS_TABLE = $(PY) scripts/crossings.py $(CROSSINGS_DIR) --crossings "$(CROSSINGS)" \
	--benches "$(CROSSING_BENCHES)" --readme README.md

.PHONY: crossings crossings-runs crossings-table crossings-model

# the runs leave the venv out of their prerequisites, so that the inner make never rebuilds it
crossings: $(STAMP) build/extracted/vco_core.merged.spice
	rm -rf $(CROSSINGS_DIR)
	@mkdir -p $(CROSSINGS_DIR)
	git describe --always --dirty > $(CROSSINGS_DIR)/commit
	-$(MAKE) -k -j$$(nproc) crossings-runs
	$(CROSSINGS_TABLE)

crossings-table: $(STAMP)
	$(CROSSINGS_TABLE)

crossings-runs: $(CROSSING_LOGS)

# signoff sim exits 1 when a row is missed, and the table tells a miss from a run that failed
$(CROSSINGS_DIR)/%.log:
	@mkdir -p $(@D)
	rm -rf $(CROSSINGS_DIR)/$*
	-signoff sim $(CROSSINGS_CONFIG) $(*F) --corner $(*D) --samples 0 --out $(CROSSINGS_DIR)/$* > $@.part 2>&1
	mv $@.part $@

# Bench pfdcp takes its oscillator gain from the curve file of its corner. A vco run that gave no
# curves leaves none, so that pfdcp fails rather than read an older file.
$(foreach crossing,$(CROSSINGS),$(eval $(CROSSINGS_DIR)/$(crossing)/pfdcp.log: tests/cases/vco_curves_$(crossing).csv))

$(foreach crossing,$(CROSSINGS),tests/cases/vco_curves_$(crossing).csv): tests/cases/vco_curves_%.csv: $(CROSSINGS_DIR)/%/vco.log
	rm -f $@
	-$(PY) scripts/vco_curves.py $* $(CROSSINGS_DIR)/$*/vco -o $@

# bench model alone at the two low-supply crossings, with the charge gain and bias current
CROSSINGS_MODEL = ss_1v14_m40c ff_1v14_125c

crossings-model: $(STAMP) build/extracted/vco_core.merged.spice
	rm -rf $(foreach crossing,$(CROSSINGS_MODEL),$(CROSSINGS_DIR)/$(crossing)/model $(CROSSINGS_DIR)/$(crossing)/model.log)
	-$(MAKE) -k -j$$(nproc) $(foreach crossing,$(CROSSINGS_MODEL),$(CROSSINGS_DIR)/$(crossing)/model.log)
	@status=0; for crossing in $(CROSSINGS_MODEL); do \
		log=$$(find $(CROSSINGS_DIR)/$$crossing/model -name command.log | head -n 1); \
		if [ -z "$$log" ]; then echo "$$crossing: no command.log, see $(CROSSINGS_DIR)/$$crossing/model.log"; status=1; continue; fi; \
		echo "$$crossing:"; \
		grep -E "^(lock_band|lock_code|charge_gain|icp_ua|r_kohm|c1_pf|c2_pf|bw_mhz|pm_deg|bw_dc_low_mhz|bw_dc_high_mhz|pm_dc_deg|cpu_s) =" $$log \
			|| { echo "$$crossing: no figures, see $$log"; status=1; }; \
	done; exit $$status

# bench model at tt, whose noise estimate writes the phase noise of every source, then its plot
NOISE_DIR = build/phase_noise

.PHONY: phase-noise

phase-noise: $(STAMP) build/extracted/vco_core.merged.spice
	@mkdir -p $(NOISE_DIR)
	rm -rf $(NOISE_DIR)/run
	-signoff sim signoff/fumelo.toml model --corner tt --out $(NOISE_DIR)/run > $(NOISE_DIR)/run.log 2>&1
	$(PY) scripts/plot_phase_noise.py $(NOISE_DIR)/run/spec/model/tt doc/phase_noise_tt.png

# device area of every block from its schematic, and the outlines of the drawn pfdcp and vco_core
.PHONY: area

area: build/layout/pfdcp.gds build/layout/vco_core.gds
	@mkdir -p build
	$(LAYOUT_PY) scripts/block_area.py --gds build/layout/pfdcp.gds --vco-gds build/layout/vco_core.gds > build/area.txt; \
		status=$$?; cat build/area.txt; exit $$status

# spur from 250 MHz ripple on vdd_vco, from the pushing in the vco runs of make curves
SPUR_RUNS ?= $(foreach corner,$(CURVE_CORNERS),$(corner)=$(CURVES_DIR)/$(corner))

.PHONY: supply-spur

supply-spur: $(STAMP)
	$(PY) scripts/supply_spur.py $(SPUR_RUNS)

# the controller through the stock OpenROAD flow into build/flow, timed and checked by the bench
.PHONY: flow flow-plot

FLOW_GDS = build/flow/results/ihp-sg13g2/ctrl/base/6_final.gds

flow: $(STAMP)
	$(PY) benches/flow.py

# routing and supply layers only, because the cells and the fill would hide the wires
flow-plot:
	@if [ ! -f $(FLOW_GDS) ]; then echo "no routed controller in $(FLOW_GDS), run make flow first"; exit 1; fi
	$(LAYOUT_PY) scripts/plot_layout.py $(FLOW_GDS) doc/ctrl_routed.png --width 560 \
		--layers Metal2,Metal3,Metal4,Metal5,TopMetal1,TopMetal2
