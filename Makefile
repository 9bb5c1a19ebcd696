# Oratank build, simulation and tests

CELLS := vco_pair vco_tail vco_band_bank vco_varactor vco_buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3
CONFIG := signoff/oratank.toml

.PHONY: all netlists layout extracted kit-rules wired run check test signoff sweep ki-fm ki-1mhz whole-start-check startup-dead pushing-halfstep plots datasheet-plots layout-png crossings model-osdi model-curves clean drift

all: netlists

# Netlist each leaf cell from its xschem schematic
netlists: $(NETLISTS) build/cells/vco_core.spice

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.spice $<
	@test -s $@

# Draw the core. Magic stops its script at an error but exits with status 0, so the
# drawing is removed first and a failed script leaves none. The kit's KLayout PCells
# write a fixed file name in the temporary folder, so each build folder has its own:
# two builds side by side (signoff's faults) would otherwise remove each other's.
layout: netlists
	@mkdir -p build/layout build/tmp
	rm -f build/layout/vco_core.gds build/layout/varactor.gds
	TMPDIR=$(CURDIR)/build/tmp magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vco_core.tcl </dev/null
	@test -s build/layout/vco_core.gds

# Extract the drawn core with its varactors
extracted: layout
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON) layout/write_extracted.py netlist build/layout/vco_core.gds --cell vco_core --schematic cells/vco_core.spice \
	  --inner top bias_filtered tail_drain --out build/extracted/own/vco_core.spice

# Schematic of the core and its blocks, for the layout match
CORE_CELLS := vco_pair vco_tail vco_varactor vco_band_bank
build/cells/vco_core.spice: cells/vco_core.spice $(CORE_CELLS:%=build/cells/%.spice)
	{ echo "* vco_core and its blocks, written by make from cells/vco_core.spice and the leaf netlists"; \
	  cat cells/vco_core.spice; \
	  for cell in $(CORE_CELLS); do \
	    sed -E -e 's/^\*\*\.(subckt|ends)/.\1/' -e '/^\.end[ \t]*$$/d' build/cells/$$cell.spice; \
	  done; } > $@.tmp
	test "$$(grep -c '^\.subckt ' $@.tmp)" -eq 5 && mv $@.tmp $@

# Measure LU.b and the wide-metal spacing rules on the drawn core
kit-rules: layout
	$(PYTHON) layout/kit_rules.py build/layout/vco_core.gds --top vco_core

# Tuning and start-up with the tank wiring's estimated R and L hung on the extracted
# core, beside the same runs without it, two at a time. WIRED_LAYOUT= takes the drawn
# core and its extraction as they stand in build/.
WIRED_LAYOUT ?= extracted
WIRED_RUNS := tuning:ss_cold:code7 startup:ss_cold:code7 tuning:ff_hot:code0
wired: netlists build/models/oratank.osdi $(WIRED_LAYOUT)
	@test -s build/layout/vco_core.gds && test -s build/extracted/own/vco_core.spice || \
	  { echo "wired: no build/layout/vco_core.gds or build/extracted/own/vco_core.spice" >&2; exit 1; }
	rm -rf build/wired build/extracted/wired && mkdir -p build/wired
	@echo "wired: estimating the tank wiring, log in build/wired/kit_rules.log"
	@$(PYTHON) layout/kit_rules.py build/layout/vco_core.gds --top vco_core --wiring-json build/extracted/wired/wiring.json \
	  > build/wired/kit_rules.log 2>&1; status=$$?; grep -E "worst|wiring_|strap_|current_|error" build/wired/kit_rules.log; exit $$status
	$(PYTHON) layout/add_wiring.py build/extracted/wired/wiring.json build/extracted/own/vco_core.spice --out build/extracted/wired
	@for run in $(WIRED_RUNS); do \
	  bench=$${run%%:*}; state=$${run##*:}; corner=$${run#*:}; corner=$${corner%:*}; \
	  echo "wired: $$bench at $$corner, with and without the wiring ($$state), started at $$(date +%T)"; \
	  signoff sim tests/cases/wired.toml $$bench --corner $$corner -D state=$$state -j 1 --out build/wired/wired.$$bench.$$corner \
	    > build/wired/wired.$$bench.$$corner.log 2>&1 & \
	  signoff sim $(CONFIG) $$bench --corner $$corner -j 1 --out build/wired/own.$$bench.$$corner \
	    > build/wired/own.$$bench.$$corner.log 2>&1; \
	  wait; \
	done
	@echo "--- rows with the wiring beside the extracted core alone, from build/wired/ ---"
	@$(PYTHON) -m oratank.wired_table build/wired $(WIRED_RUNS) > build/wired/table.md; status=$$?; \
	  cat build/wired/table.md; exit $$status

# Main job: every bench at the typical corner, side by side, then the rows at tt
RUN_BENCHES := whole tuning startup pushing pn enable model
run: netlists extracted build/models/oratank.osdi
	@mkdir -p build/run
	@echo "run: $(words $(RUN_BENCHES)) benches at tt side by side ($(RUN_BENCHES)), logs in build/run/"
	@status=0; $(MAKE) --no-print-directory -k -j $(words $(RUN_BENCHES)) $(RUN_BENCHES:%=run-%) || status=1; \
	  echo "--- rows at tt, from build/signoff/oratank.sim.BENCH/spec/table.md ---"; \
	  echo "| Bench | Row | Limit | Value | Unit | Where | Least | Greatest | Status |"; \
	  echo "|---|---|---|---|---|---|---|---|---|"; \
	  for bench in $(RUN_BENCHES); do \
	    table=build/signoff/oratank.sim.$$bench/spec/table.md; \
	    if [ -s $$table ]; then tail -n +3 $$table | sed "s/^|/| $$bench |/"; \
	    else echo "| $$bench | no table: the bench did not finish | | | | | | | failed |"; status=1; fi; \
	  done; exit $$status

run-%:
	@echo "run: $* started at $$(date +%T)"
	@start=$$(date +%s); signoff sim $(CONFIG) $* --corner tt > build/run/$*.log 2>&1; status=$$?; \
	  echo "run: $* ended at $$(date +%T) after $$(($$(date +%s) - start)) s with status $$status"; exit $$status

# Tests, then the whole sign-off run
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

CONFIGS := signoff/oratank.toml signoff/oratank_core.toml
signoff: netlists extracted build/models/oratank.osdi
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# Current-injection sizing sweep of the pair (make sweep CORNER=ss_cold)
CORNER ?= tt
sweep: netlists
	$(PYTHON) -m oratank.sizing --corner $(CORNER) --out doc

clean:
	rm -rf build

# Recorded runs on a patched copy of the project
BENCH_startup_en_low := startup
BENCH_pushing_half_step := pushing

case-%: netlists extracted build/models/oratank.osdi
	rm -rf build/cases/$* && mkdir -p build/cases/$*/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/cases/$*
	cp -r build/cells build/layout build/extracted build/models build/cases/$*/build/
	cd build/cases/$* && patch -p1 < tests/cases/$*.patch
	cd build/cases/$* && signoff sim $(CONFIG) $(BENCH_$*) --corner tt | tee run.log

# The start-up bench must print no t90 when en is held low
startup-dead: case-startup_en_low
	! grep -q "t90_ns *=" build/cases/startup_en_low/run.log
	grep -q "not measured" build/cases/startup_en_low/run.log
	@echo "startup-dead: no t90 printed with en held low"

# Pushing at half the time step, against the normal run
pushing-halfstep: case-pushing_half_step
	signoff sim $(CONFIG) pushing --corner tt | grep "pushing tt"
	grep "pushing tt" build/cases/pushing_half_step/run.log

# KI from an injection at KI_FM against 20 MHz and the quasi-static reading, at the typical corner
KI_FM ?= 5e6
ki-fm: netlists extracted build/models/oratank.osdi
	signoff sim $(CONFIG) pn --corner tt
	$(PYTHON) -m oratank.pn_bench --fm $(KI_FM) --rerun build/signoff/oratank.sim.pn/spec/pn/tt

# The same near 1 MHz, which simulates about 2 us a run
ki-1mhz:
	$(MAKE) --no-print-directory ki-fm KI_FM=1e6

# Settled against ramped starts of a few mismatch samples of the whole testbench, at the typical corner
START_SAMPLES ?= 1,2,3
whole-start-check: netlists extracted build/models/oratank.osdi
	signoff sim $(CONFIG) whole --corner tt
	$(PYTHON) -m oratank.start_check build/signoff/oratank.sim.whole/spec/whole --samples $(START_SAMPLES)

# Datasheet figures from a sign-off run (make datasheet-plots SIGNOFF_RUN=... RUN_NAME="...")
SIGNOFF_RUN ?= build/signoff/oratank
RUN_NAME ?= last sign-off run in $(SIGNOFF_RUN)
PN_RUN ?= $(SIGNOFF_RUN)/spec/pn/ff_hot
STARTUP_RUN ?= $(SIGNOFF_RUN)/spec/startup/ss_cold

# Tuning curves of the last make run, or of any run folder (make plots PLOT_RUN=...).
# Only datasheet-plots writes into doc/.
PLOT_RUN ?= build/signoff/oratank.sim.tuning
PLOT_DIR ?= build/plots
plots:
	@mkdir -p $(PLOT_DIR)
	$(PYTHON) -m oratank.plots $(PLOT_RUN) --out $(PLOT_DIR)/tuning.png --caption "extracted core, buffer schematic; run in $(PLOT_RUN)"

datasheet-plots:
	@for folder in $(SIGNOFF_RUN) $(PN_RUN) $(STARTUP_RUN); do \
	  test -d $$folder || { echo "datasheet-plots: no run folder $$folder" >&2; exit 1; }; \
	done
	$(MAKE) --no-print-directory model-curves layout-png PLOT_DIR=doc
	$(PYTHON) -m oratank.plots $(SIGNOFF_RUN) --out doc/tuning.png --caption "extracted core, buffer schematic; $(RUN_NAME)"
	$(PYTHON) -m oratank.pn_plot $(PN_RUN) --out doc/phase_noise.png --run "$(RUN_NAME)"
	$(PYTHON) -m oratank.startup_plot $(STARTUP_RUN) --out doc/startup.png --run "$(RUN_NAME)"

# Picture of the drawn core
layout-png: layout
	@mkdir -p $(PLOT_DIR)
	$(PYTHON) layout/draw_png.py build/layout/vco_core.gds --out $(PLOT_DIR)/vco_core_layout.png

# Compile the behavioural model for ngspice
build/models/oratank.osdi: models/oratank.va
	@mkdir -p build/models
	rm -f $@
	openvaf $< -o $@
	@test -s $@

model-osdi: build/models/oratank.osdi

# Tuning curves of the fitted model at every corner, with the transistor points of the same run
model-curves: build/models/oratank.osdi
	@mkdir -p build/model_curves
	@mkdir -p $(PLOT_DIR)
	$(PYTHON) -m oratank.model_curves $(SIGNOFF_RUN)/spec/model/*/model_fit.json --osdi $< --out $(PLOT_DIR)/model_tuning.png \
	  --run "$(RUN_NAME)" --transistors-run $(SIGNOFF_RUN) --work build/model_curves --csv build/model_curves/model_tuning.csv

# Each block's benches at the crossings of the specification's ranges
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs
crossings: netlists extracted build/models/oratank.osdi
	signoff sim tests/cases/crossings.toml whole tuning startup pushing enable pn --corner $(CROSSINGS) --samples 0 | tee build/crossings.log

# Frequency drift of the core at a fixed code and mid tune over temperature and supply
DRIFT_CORNERS := tt,ss_cold,ff_hot
drift: netlists extracted
	signoff sim signoff/oratank_core.toml core --corner $(DRIFT_CORNERS) --at code=0,4,7 --at temp=0,100 --at vdd=1.14,1.26 | tee build/drift.log
	$(PYTHON) -m oratank.drift build/signoff/oratank_core.sim.core/spec/values.csv | tee build/drift.md
