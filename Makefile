XSCHEM = xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile cells/xschemrc
CELLS = $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))

.PHONY: all netlist model run test pytest signoff sensitivity records plots clean
export OPENBLAS_NUM_THREADS = 1
export MPLBACKEND = Agg
VENV = build/venv
PYTHON = $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = ac flat sp noise tran startup dip loop margins loads terms res_noise model

all: netlist layout model
.DELETE_ON_ERROR:

# PYTHON ENVIRONMENT
# The benches' post scripts run as plain 'python', which PATH resolves to this environment.
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

# xschem writes a symbol's template parameters on the .subckt line only when it expands the cell
# inside a parent. A cell netlisted alone gets them here from its symbol.
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) cells/xschemrc
	mkdir -p "$(HOME)/.xschem" build/netlist
	rm -f $@
	$(XSCHEM) -o build/netlist $<
	@awk -v cell=$* ' \
	  FILENAME == ARGV[1] { symbol = symbol " " $$0; next } \
	  !started { \
	    started = 1; \
	    if (match(symbol, /template="[^"]*"/)) { \
	      count = split(substr(symbol, RSTART + 10, RLENGTH - 11), word, " "); \
	      for (i = 1; i <= count; i++) { \
	        if (word[i] ~ /[\\{}]/) { print "netlist: cannot read the template of " cell > "/dev/stderr"; failed = 1; exit 1 } \
	        if (word[i] !~ /^(name|spiceprefix)=/) params = params " " word[i] \
	      } \
	    } \
	  } \
	  $$1 ~ /^(\*\*)?\.subckt$$/ && $$2 == cell { ports = NF - 2; $$0 = $$0 params; inside = 1 } \
	  inside && /^(\*\*)?\.ends/ { inside = 0 } \
	  inside && /^[A-Za-z]/ { devices++ } \
	  { print } \
	  END { \
	    if (!failed && !(ports && devices)) print "netlist: no .subckt " cell " with ports and devices in $@" > "/dev/stderr"; \
	    exit failed || !(ports && devices) \
	  }' \
	  $(or $(wildcard cells/$*.sym),/dev/null) $@ > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# MODEL
# OpenVAF writes the compiled model, which the [spice] section of balun_lna.toml loads in every run.
model: build/model/balun_lna.osdi

build/model/balun_lna.osdi: model/balun_lna.va
	mkdir -p build/model
	openvaf $< -o $@
	test -s $@

# TYPICAL CORNER
# Every bench once at tt; the figures are printed as each bench gives them.
run: $(PYTHON) netlist layout model
	@printf '%-10s %-18s %s\n' bench figure value
	@for bench in $(BENCHES); do \
	  signoff sim signoff/balun_lna.toml $$bench --corner tt --samples 0 $$([ $$bench = terms ] && echo --schematic) > build/run.$$bench.log 2>&1; \
	  grep -q "^$$bench tt: " build/run.$$bench.log || { cat build/run.$$bench.log; exit 1; }; \
	  sed -n "s/^$$bench tt: //p" build/run.$$bench.log | tr ',' '\n' | \
	    awk -F= -v bench=$$bench '{ gsub(/ /, ""); printf "%-10s %-18s %s\n", bench, $$1, $$2 }'; \
	done

# CI
test: $(PYTHON) netlist pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON) netlist layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# MISMATCH SENSITIVITY
# One run per device shifted by one sigma of the kit's mismatch, at tt. Not part of CI.
sensitivity: $(PYTHON) netlist build/netlist/lna_core.spice
	signoff sim signoff/balun_lna.toml sensitivity --corner tt --samples 0 --schematic --out build/signoff/sensitivity
	cp build/signoff/sensitivity/spec/sensitivity/tt/sensitivity.csv build/sensitivity.csv

# MODEL RECORDS
# IIP3 over the band, P1dB and IIP3 of the model at the five corners, with the transistors' IIP3 and P1dB at
# every corner, into doc/records.md, then the IM3 at ff_hot with each device group of the core made
# linear in turn (benches/im3_swap.py). Not part of CI. RECORDS_EARLIER=FOLDER in the environment takes the
# transistor decks of an earlier build/records whose extracted circuit is the same, when only the model changed.
records: $(PYTHON) netlist layout model
	$(PYTHON) benches/records.py
	$(PYTHON) benches/im3_swap.py ff_hot MBLD --note doc/records.md

# NOISE BUDGET
# Each device's share of the noise factor at the spot frequencies of benches/noise_budget.sp, at
# one corner (make noise-budget CORNER=ss_hot). Not part of CI.
CORNER ?= tt

.PHONY: noise-budget
noise-budget: $(PYTHON) netlist layout model
	signoff sim signoff/balun_lna.toml noise_budget --corner $(CORNER) --samples 0 --out build/noise-budget/$(CORNER)
	@cat build/noise-budget/$(CORNER)/spec/noise_budget/$(CORNER)/noise_budget.md

# WIRED ESTIMATE
# One bench at one corner on the schematic, then on the schematic with the current extraction's
# wiring and finger junctions (benches/wired.py): the estimate of a layout that follows the schematic.
# Not part of CI (make wired BENCH=noise CORNER=ss_hot, CONFIG=signoff/crossings.toml for a crossing).
BENCH ?= noise
CONFIG ?= signoff/balun_lna.toml

.PHONY: wired
wired: $(PYTHON) netlist layout model
	$(PYTHON) benches/wired.py $(CONFIG) $(BENCH) $(CORNER) build/wired/$(BENCH)_$(CORNER)

# PLOTS
# Drawn from whatever signoff run of balun_lna is in build/signoff, so run 'make signoff' first.
plots: $(PYTHON)
	$(PYTHON) doc/plots.py

# CLEAN
clean:
	rm -rf build/netlist build/layout build/model

# LAYOUT
# lna_core is drawn by layout/lna_core.tcl. Its LVS schematic and the bias_gm of its bench are the
# leaf netlists with their .subckt lines restored, since xschem comments them out in a lone cell.
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES = gate_couple cg_boost cs_bleed cascode_load
SUBCKT_LINES = -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end[[:space:]]*$$/d'

.PHONY: layout
layout: build/layout/lna_core.gds build/layout/bias_gm.gds build/netlist/lna_core.spice build/layout/bias_gm.spice \
  build/layout/core_leaves.spice

build/layout/lna_core.gds: layout/lna_core.tcl
	mkdir -p build/layout
	rm -f build/layout/*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl \
	  < /dev/null > lna_core.log 2>&1
	@grep -q "^Total DRC errors found: 0$$" build/layout/lna_core.log || \
	  { tail -20 build/layout/lna_core.log; echo "layout: lna_core not drawn clean"; exit 1; }
	test -s $@

build/layout/bias_gm.gds: layout/bias_gm.tcl
	mkdir -p build/layout/bias_gm
	rm -f build/layout/bias_gm/*.mag $@
	cd build/layout/bias_gm && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/bias_gm.tcl \
	  < /dev/null > ../bias_gm.log 2>&1
	@grep -q "^Total DRC errors found: 0$$" build/layout/bias_gm.log || \
	  { tail -20 build/layout/bias_gm.log; echo "layout: bias_gm not drawn clean"; exit 1; }
	@grep "^bias_gm:" build/layout/bias_gm.log
	mv build/layout/bias_gm/bias_gm.gds $@

build/netlist/lna_core.spice: $(CORE_LEAVES:%=build/netlist/%.spice) layout/lna_core_top.spice
	sed $(SUBCKT_LINES) $^ > $@.tmp
	@for cell in $(CORE_LEAVES) lna_core; do \
	  grep -q "^\.subckt $$cell " $@.tmp || { echo "lna_core.spice: no .subckt $$cell"; rm -f $@.tmp; exit 1; }; \
	done
	mv $@.tmp $@

# The leaves alone, for the bias_gm bench: spice/lna_core.spice then defines lna_core with its wire
# loads, because ngspice keeps the first of two definitions of a subcircuit.
build/layout/core_leaves.spice: $(CORE_LEAVES:%=build/netlist/%.spice)
	mkdir -p build/layout
	sed $(SUBCKT_LINES) $^ > $@.tmp
	@! grep -q "^\.subckt lna_core " $@.tmp || { echo "core_leaves.spice: holds lna_core"; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

build/layout/bias_gm.spice: build/netlist/bias_gm.spice
	mkdir -p build/layout
	sed $(SUBCKT_LINES) $< > $@
	@grep -q "^\.subckt bias_gm " $@ || { echo "bias_gm.spice: no .subckt bias_gm"; rm -f $@; exit 1; }

layout/lna_core.png: build/layout/lna_core.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

layout/bias_gm.png: build/layout/bias_gm.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@
