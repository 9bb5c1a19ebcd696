# Oratank build, simulation and tests

CELLS := vco_pair vco_tail vco_band_bank vco_varactor vco_buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3
CONFIG := signoff/oratank.toml

.PHONY: all netlists run check test signoff sweep ki-fm halfstep clean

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

# Recorded run: the start-up bench must print no t90 with en held low
startup-dead: netlists
	rm -rf build/cases/startup_en_low && mkdir -p build/cases/startup_en_low
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/cases/startup_en_low
	cp -r build/cells build/cases/startup_en_low/build/ 2>/dev/null || (mkdir -p build/cases/startup_en_low/build && cp -r build/cells build/cases/startup_en_low/build/)
	cd build/cases/startup_en_low && patch -p1 < tests/cases/startup_en_low.patch
	cd build/cases/startup_en_low && signoff sim $(CONFIG) startup --corner tt | tee startup.log
	! grep -q "t90_ns *=" build/cases/startup_en_low/startup.log
	grep -q "not measured" build/cases/startup_en_low/startup.log
	@echo "startup-dead: no t90 printed with en held low"

# KI at 5 MHz against 20 MHz at the typical corner
ki-fm: netlists
	signoff sim $(CONFIG) pn --corner tt
	$(PYTHON) -m oratank.pn_bench --fm 5e6 --rerun build/signoff/oratank.sim.pn/spec/pn/tt
