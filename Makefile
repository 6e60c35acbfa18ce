XSCHEM = xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile cells/xschemrc
CELLS = $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))

.PHONY: all netlist run test pytest signoff clean
export OPENBLAS_NUM_THREADS = 1
PYTHON ?= python
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = ac flat sp noise tran startup loop margins terms res_noise

all: netlist
.DELETE_ON_ERROR:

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

# TYPICAL CORNER
# Every bench once at tt; the figures are printed as each bench gives them.
run: netlist
	@printf '%-10s %-18s %s\n' bench figure value
	@for bench in $(BENCHES); do \
	  signoff sim signoff/balun_lna.toml $$bench --corner tt --samples 0 > build/run.$$bench.log 2>&1; \
	  grep -q "^$$bench tt: " build/run.$$bench.log || { cat build/run.$$bench.log; exit 1; }; \
	  sed -n "s/^$$bench tt: //p" build/run.$$bench.log | tr ',' '\n' | \
	    awk -F= -v bench=$$bench '{ gsub(/ /, ""); printf "%-10s %-18s %s\n", bench, $$1, $$2 }'; \
	done

# CI
test: netlist pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# CLEAN
clean:
	rm -rf build/netlist
