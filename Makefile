# ------------------------------------------------------------------------------
# Makefile    build, simulate and test mairect
# ------------------------------------------------------------------------------

CONFIG  := signoff/mairect.toml
BENCHES := rect_1m rect_bw rect_lin rect_zero selftest power ccii rect lshift tgmux
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VVP     := build/rtl/selftest_seq.vvp

.PHONY: all rtl synth test unit gmid signoff gds pex rules wiring plot clean

# ------------------------------------------------------------------------------
# Whole circuit at the typical corner
# ------------------------------------------------------------------------------
# Each bench runs through the sign-off tool at tt, whose table is printed as
# the results table.
all: $(VVP) build/pex/core.spice
	@mkdir -p build/make
	@for bench in $(BENCHES); do \
	  echo "make: $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt > build/make/$$bench.log 2>&1 \
	    || { cat build/make/$$bench.log; exit 1; }; \
	done
	@echo
	@first=1; for bench in $(BENCHES); do \
	  table=build/signoff/mairect.sim.$$bench/spec/table.md; \
	  test -f $$table || { echo "make: $$bench left no table"; exit 1; }; \
	  if [ $$first = 1 ]; then head -n 2 $$table; first=0; fi; \
	  tail -n +3 $$table; \
	done

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): rtl/selftest_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s selftest_seq -o $@ $<

synth: rtl/selftest_seq.sv
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $<; synth -top selftest_seq; check -assert; select -assert-none t:*DLATCH*; stat" > /dev/null
	@grep -E "^ +[0-9]+ cells$$" build/rtl/synth.log | tail -n 1 | sed "s/^ */synth: /"

# ------------------------------------------------------------------------------
# Drawn core: own extraction and rule checks
# ------------------------------------------------------------------------------
# Each splitter node carries at most 10 fF of wiring.
SPLITTER_NODES := zp1 zp2 zn1 zn2

gds: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/pcells.py ip/core.spice ip/ccii.spice ip/rect_pos.spice ip/rect_neg.spice ip/transres.spice
	$(PYTHON) layout/core.py $@

pex: build/pex/core.spice

build/pex/core.spice: build/gds/core.gds ip/core.spice ip/ccii.spice ip/rect_pos.spice ip/rect_neg.spice ip/transres.spice layout/extract.py
	@mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/extract.py build/gds/core.gds ip/core.spice $@ --cell core

rules: build/gds/core.gds layout/rules.py
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/core.gds --cell core

# The committed layout picture
plot: build/gds/core.gds layout/snapshot.py
	klayout -b -r layout/snapshot.py -rd gds=build/gds/core.gds -rd png=doc/core_layout.png -rd width=800

wiring: build/pex/core.spice
	$(KLAYOUT_PYTHON) layout/extract.py --netlist $< $(foreach node,$(SPLITTER_NODES),--most $(node)=10)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: unit rtl synth

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

gmid:
	$(PYTHON) tools/gmid.py --out doc/gmid_tt.md --work build/gmid

signoff: $(VVP) build/pex/core.spice
	signoff run $(CONFIG)

clean:
	rm -rf build
