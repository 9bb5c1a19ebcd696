# Oratank build, simulation and tests

CELLS := vco_pair vco_tail vco_band_bank vco_varactor vco_buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3
CONFIG := signoff/oratank.toml

.PHONY: all netlists run check test signoff sweep ki-fm startup-dead pushing-halfstep plots crossings clean

all: netlists

# Netlist each leaf cell from its xschem schematic
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.spice $<
	@test -s $@

# Main job: every bench at the typical corner
run: netlists
	for bench in whole tuning startup pushing pn; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Tests, then the whole sign-off run
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# Current-injection sizing sweep of the pair at the typical corner
sweep: netlists
	$(PYTHON) -m oratank.sizing --corner tt --out doc

clean:
	rm -rf build

# Recorded runs on a patched copy of the project
BENCH_startup_en_low := startup
BENCH_pushing_half_step := pushing

case-%: netlists
	rm -rf build/cases/$* && mkdir -p build/cases/$*/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/cases/$*
	cp -r build/cells build/cases/$*/build/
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

# KI at 5 MHz against 20 MHz at the typical corner
ki-fm: netlists
	signoff sim $(CONFIG) pn --corner tt
	$(PYTHON) -m oratank.pn_bench --fm 5e6 --rerun build/signoff/oratank.sim.pn/spec/pn/tt

# Datasheet plots from the last sign-off run
plots:
	$(PYTHON) -m oratank.plots build/signoff/oratank --out doc/tuning.png

# Each block's benches at the crossings of the specification's ranges
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs
crossings: netlists
	signoff sim tests/cases/crossings.toml whole tuning startup pushing enable pn --corner $(CROSSINGS) --samples 0 | tee build/crossings.log
