# vigtank: netlists, tests and sign-off
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PACKAGES := make coreutils patch python3 python3-numpy python3-scipy python3-matplotlib python3-pytest

# The benches' post commands and the tests run the Debian python3, which carries the packages above
export PATH := $(CURDIR)/build/bin:$(PATH)
PYTHON := $(CURDIR)/build/bin/python3

# xschem wants a writable HOME with a .xschem folder
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all setup netlists test signoff pending records plots layout extracted flow clean FORCE
all: netlists

setup:
	@missing=$$(for package in $(PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	    DEBIAN_FRONTEND=noninteractive apt-get update -q && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; fi
	@for tool in xschem ngspice magic signoff openroad yosys iverilog vvp; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@mkdir -p build/bin
	ln -sf /usr/bin/python3 build/bin/python3

netlists: $(NETLISTS)

# xschem keeps the top cell as a subcircuit, so the SPICE above can include it
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< > build/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.log)"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration runs at once, and the cores are shared among them: the
# whole VCO's with 15 runs at a time, the crossings' and the drawn core's with
# three each and each drawn leaf's with one. The sign-off shares a
# configuration's cores evenly among its planted faults, and the whole VCO's
# bank fault reruns landing at five corners, which with 5 cores run together
# instead of in three rounds. Single-thread runs beyond the core count cost no
# throughput, so no configuration waits for another, and no core stands idle
# while the whole VCO's faults run. All keep the same priority: at a lower one
# the drawn core's bench, starved by the whole VCO's runs, ran past the
# sign-off's 30 minutes a run. Each other configuration's log is printed once
# all have ended, and the target fails if any configuration fails.
VCO_JOBS := 15
JOBS_crossings := 3
JOBS_vco_core := 3
OTHERS := $(filter-out signoff/vigtank.toml %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlists extracted
	@mkdir -p build/logs; status=0; pids=; \
	$(foreach config,$(OTHERS),signoff run $(config) -j $(or $(JOBS_$(basename $(notdir $(config)))),1) \
	    > build/logs/$(basename $(notdir $(config))).log 2>&1 & pids="$$pids $$!"; ) \
	signoff run signoff/vigtank.toml -j $(VCO_JOBS) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHERS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@cat signoff/pending

# LAYOUT
# Each drawn block is one Magic script in layout/, remade on every call because
# it takes seconds. Magic leaves some resistor implants out of its GDS, which
# res_implants.py adds, and the block's LEF abstract is written from the result.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
DRAWN := $(filter-out draw lef,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/lef/%.lef)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/res_implants.py FORCE
	@mkdir -p $(@D)
	rm -f build/layout/$*_magic.gds $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	@test -s build/layout/$*_magic.gds || { echo "Magic wrote no GDS for $* (see build/layout/$*.log)"; exit 1; }
	$(KLAYOUT_PYTHON) layout/res_implants.py build/layout/$*_magic.gds $@

build/lef/%.lef: build/layout/%.gds layout/lef.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd build/layout && LEF_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lef.tcl < /dev/null > $*_lef.log 2>&1
	@test -s $@ || { echo "Magic wrote no LEF for $* (see build/layout/$*_lef.log)"; exit 1; }

FORCE:

# Magic's extraction of each drawn block for the whole VCO's benches, with each
# device's parallel fingers merged into one instance. Eight hundred finger
# instances made every bench of the whole VCO about forty times slower, for the
# same circuit. The extraction is of capacitance only, also for the feed, whose
# own configuration extracts its straps' resistance for the header's drop.
extracted: netlists layout $(DRAWN:%=build/extracted/%_merged.spice)

build/extracted/%_merged.spice: build/layout/%.gds signoff/%.toml netlists
	@mkdir -p $(@D) build/extracted/configs
	sed '/^parasitics *=/d' signoff/$*.toml > build/extracted/configs/$*.toml
	signoff extract build/extracted/configs/$*.toml $* > build/extracted/$*.log 2>&1 || { cat build/extracted/$*.log; exit 1; }
	$(PYTHON) -m vigtank.reduce build/extracted/$*.spice $@

# Pictures of the drawn blocks, generated here and committed
doc/layout_%.png: build/layout/%.gds layout/layout_png.py
	$(KLAYOUT_PYTHON) layout/layout_png.py $< $(LAYERS) $@

# LOGIC
# The stock OpenROAD flow of band_select, routed and timed at the slow and fast corners
flow:
	python3 -m vigtank.flow

# DESIGN RECORDS
# Runs too long or too special for CI. Each record is generated here and committed.
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_mimlow,ss_hot_mimlow,ff_hot_mimhigh,ff_cold_mimhigh
records: doc/runs/loopgain.txt doc/runs/startup_tolerance.txt doc/runs/budget.txt \
    doc/runs/filter_effect.txt doc/runs/filter_sizing.txt doc/runs/crossings.txt doc/runs/pnoise_filter.txt \
    doc/runs/model_curves.txt doc/runs/integration.txt

# The model's curves at every corner: five tuning voltages for each code
doc/runs/model_curves.txt: netlists extracted
	@mkdir -p $(@D)
	signoff sim signoff/vigtank.toml curves --corner $(CORNERS) -j 5 --out build/records/curves > build/records/curves.log 2>&1
	{ echo "# Generated by 'make $@': VCO model (describing-function runs of the extracted core, buffer and feed) at each corner"; \
	  for corner in $$(echo $(CORNERS) | tr , ' '); do \
	    sed "s/^/$$corner /" build/records/curves/spec/curves/$$corner/curves.txt | grep -v "^$$corner #" || exit 1; done; } > $@

# Frequency of the reference and the model against integration method and step, code 7 at 0.6 V
doc/runs/integration.txt: netlists extracted
	@mkdir -p $(@D) build/records
	signoff sim signoff/vigtank.toml integration --corner tt,ss_hot,ff_hot --at code=7 -j 3 --out build/records/integration > build/records/integration.log 2>&1
	{ echo "# Generated by 'make $@': reference and model (describing-function runs of the extracted core, buffer and feed), code 7 at 0.6 V"; \
	  for corner in tt ss_hot ff_hot; do \
	    sed "s/^/$$corner /" build/records/integration/spec/integration/$${corner}_code_7.0/integration.txt | grep -v "^$$corner #" || exit 1; done; } > $@

# The logic bench's frequency table: the VCO model at tt, as the landing bench builds it
tests/cases/vco_table_tt.txt: netlists extracted
	signoff sim signoff/vigtank.toml landing --corner tt --out build/records/landing_tt > build/records/landing_tt.log 2>&1
	{ echo "# Generated by 'make $@' from the landing bench's run at tt"; \
	  cat build/records/landing_tt/spec/landing/tt/vco_table.txt; } > $@

# DATASHEET PLOTS, drawn from the committed records and committed
plots:
	$(PYTHON) -m vigtank.plots curves doc/runs/model_curves.txt doc/model_frequency.png
	$(PYTHON) -m vigtank.plots pnoise doc/runs/pnoise_filter.txt doc/pnoise_filter.png

# One start-up run at the corner and code that start slowest
doc/startup.png: vigtank/plots.py netlists extracted
	signoff sim signoff/vigtank.toml startup --corner ss_hot --at code=7 --out build/records/startup > build/records/startup.log 2>&1
	$(PYTHON) -m vigtank.plots startup build/records/startup/spec/startup/ss_hot_code_7.0/startup.txt $@

doc/runs/loopgain.txt: netlists extracted
	@mkdir -p $(@D)
	{ echo "# Generated by 'make $@': pair loop gain broken at the gates, band code 7 at 0.6 V, the pair copied at its gates on schematic leaves with no wiring, buffer and feed extracted"; \
	  signoff sim signoff/vigtank.toml loopgain --corner $(CORNERS) --out build/records/loopgain 2>&1 | grep '^loopgain'; } > $@

doc/runs/startup_tolerance.txt: netlists extracted
	@mkdir -p $(@D)
	{ echo "# Generated by 'make $@': t90 at the default and at ten times tighter reltol and vntol, extracted core, feed, buffer and prescaler leaves"; \
	  for bench in startup startup_tight; do \
	    signoff sim signoff/vigtank.toml $$bench --corner ss_cold,ss_hot --at code=0,7 --out build/records/$$bench 2>&1 | grep "^$$bench"; done; } > $@

doc/runs/budget.txt: netlists extracted
	@mkdir -p $(@D)
	{ echo "# Generated by 'make $@': power of each block on its own supply, tank amplitude and frequency, last 20 ns of a 30 ns run from a settled start, tuning 0.6 V, extracted core, feed, buffer and prescaler leaves"; \
	  signoff sim signoff/vigtank.toml budget --corner tt --at code=0,7 --out build/records/budget 2>&1 | grep '^budget'; } > $@

doc/runs/filter_effect.txt: netlists extracted
	@mkdir -p $(@D)
	{ echo "# Generated by 'make $@': core with the 2f0 filter (bypassed=0) and with cs tied to the feed node (bypassed=1), tuning 0.6 V, last 20 ns of a 30 ns run from a settled start, extracted core, feed and buffer"; \
	  signoff sim signoff/vigtank.toml filter_effect --corner tt --at code=0,7 --at bypassed=0,1 -j 2 --out build/records/filter_effect 2>&1 | grep '^filter_effect'; } > $@

doc/runs/pnoise_filter.txt: netlists extracted
	@mkdir -p $(@D)
	{ echo "# Generated by 'make $@': Leeson estimate at 3 MHz (model), with the 2f0 filter (bypassed=0) and with cs tied to the feed node (bypassed=1), tuning 0.2 and 1.0 V, extracted core, buffer and feed"; \
	  signoff sim signoff/vigtank.toml pnoise --corner tt --at code=0,7 --at bypassed=0,1 -j 2 --out build/records/pnoise_filter 2>&1 | grep '^pnoise'; } > $@

# signoff sim exits non-zero while filter_resonance is missed, so its status is ignored here.
# The sizing script reads every run again and fails on a dead core, an unpowered cs or a missing file.
doc/runs/filter_sizing.txt: netlists extracted
	@mkdir -p $(@D) build/records
	signoff sim signoff/vigtank.toml filter --corner $(CORNERS) --at code=0,7 -j 2 --out build/records/filter_sizing > build/records/filter_sizing.log 2>&1 || true
	{ echo "# Generated by 'make $@': cycle-averaged node at cs with other filter inductors, from the filter bench's runs, extracted core, buffer and feed"; \
	  $(PYTHON) -m vigtank.sizing build/records/filter_sizing/spec/filter/*; } > $@.new
	mv $@.new $@

# Each block's shortest bench at the locked corners and at the crossings: the
# core's plan (tuning 0.6 V) and band (tuning ends) at the edge bands, the
# buffer at 0.45 and 0.7 V of tank swing a node, the prescaler from a growing
# 3.2 GHz drive of 0.4 V peak. Missed rows make signoff sim fail, so grep's
# status stands for each run: a run that printed nothing stops the record.
doc/runs/crossings.txt: netlists extracted
	@mkdir -p $(@D)
	{ echo "# Generated by 'make $@': core, buffer and prescaler leaves, extracted, at the locked corners and the crossings"; \
	  for bench in plan band buffer prescaler; do \
	    case $$bench in buffer) at="--at amp=0.45,0.7" ;; prescaler) at="" ;; *) at="--at code=0,7" ;; esac; \
	    signoff sim signoff/vigtank.toml $$bench --corner $(CORNERS) $$at --out build/records/$$bench 2>&1 | grep "^$$bench" && \
	    signoff sim signoff/crossings.toml $$bench --corner $(CROSSINGS) $$at --out build/records/$${bench}_crossings 2>&1 | grep "^$$bench" || exit 1; \
	  done; } > $@.new
	mv $@.new $@

clean:
	rm -rf build
