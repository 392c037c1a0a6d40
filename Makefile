# ------------------------------------------------------------------------------
# Makefile    build, simulate and test mairect
# ------------------------------------------------------------------------------

CONFIG  := signoff/mairect.toml
BENCHES := rect_1m rect_bw rect_lin rect_zero selftest power pins model ccii rect front_ac headroom
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VVP     := build/rtl/selftest_seq.vvp
OSDI    := build/mairect.osdi

.PHONY: all rtl synth seq flow test unit gmid signoff gds pex lef rules antenna wiring plot records figures view mismatch mismatch-budget crossings clean

# ------------------------------------------------------------------------------
# Whole circuit at the typical corner
# ------------------------------------------------------------------------------
# Each bench runs through the sign-off tool at tt, with up to CORES benches at
# once. A bench with mismatch samples spreads them over CORES runs of its own,
# since one ngspice run takes one core. Their tables are printed as the
# results table.
CORES ?= $(shell nproc)

all: $(VVP) $(OSDI) pex lef
	@mkdir -p build/make
	@rm -f build/make/*.failed
	@printf '%s\n' $(BENCHES) | xargs -P $(CORES) -I BENCH sh -c '\
	  begun=$$(date +%s); echo "make: BENCH at tt"; \
	  if signoff sim $(CONFIG) BENCH --corner tt -j $(CORES) > build/make/BENCH.log 2>&1; then \
	    echo "make: BENCH done in $$(( $$(date +%s) - begun )) s"; \
	  else \
	    echo "make: BENCH failed after $$(( $$(date +%s) - begun )) s"; touch build/make/BENCH.failed; \
	  fi'
	@for bench in $(BENCHES); do \
	  if [ -f build/make/$$bench.failed ]; then cat build/make/$$bench.log; failed=1; fi; \
	done; [ -z "$$failed" ] || exit 1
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

# Routed layout of the sequencer through the stock ORFS flow
flow:
	$(PYTHON) flow/run.py build/flow

# Testbench and reset test, each figure judged by the rows logic_bench and
# logic_reset
seq: rtl/selftest_seq.sv tb/seq_tb.sv tb/seq_reset_tb.sv tb/run.sh
	bash tb/run.sh build/seq

# ------------------------------------------------------------------------------
# Verilog-A view
# ------------------------------------------------------------------------------
# OpenVAF compiles for the host's own CPU unless told otherwise, and the view
# must load on any x86-64 machine. The model bench refuses an osdi whose hash
# stamp names another source.
$(OSDI): model/mairect.va
	@mkdir -p $(dir $@)
	openvaf --target_cpu generic $< -o $@
	sha256sum $< > $@.sha256

# The view's defaults come from the model figures at tt of the records
VIEW_RECORDS ?= doc/records/figures.csv

view: model/generate_view.py
	$(PYTHON) model/generate_view.py $(VIEW_RECORDS) --out model/mairect.va

# ------------------------------------------------------------------------------
# Drawn cells: own extraction and rule checks
# ------------------------------------------------------------------------------
# The core and the three leaves around it are each drawn by layout/CELL.py and
# extracted on their own, and layout/mairect.py assembles them into the macro
# mairect, which is extracted flat with every leaf's well junctions and its
# devices leaf by leaf. Each splitter node carries at most 10 fF of wiring, in
# the core's extraction and in the macro's.
CELLS          := core bias tgmux lshift
SPLITTER_NODES := zp1 zp2 zn1 zn2

CORE_SOURCES   := ip/core.spice ip/ccii.spice ip/rect_pos.spice ip/rect_neg.spice ip/transres.spice
LAYOUT_HELPERS := layout/draw.py layout/pcells.py layout/layers.py
EXTRACT        := layout/extract.py layout/magic.py layout/gdsfile.py layout/layers.py
ANTENNA_DECK   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

gds: $(CELLS:%=build/gds/%.gds) build/gds/mairect.gds

pex: $(CELLS:%=build/pex/%.spice) build/pex/mairect.spice

lef: build/lef/mairect.lef

build/gds/core.gds: layout/core.py $(LAYOUT_HELPERS) $(CORE_SOURCES)
	$(PYTHON) layout/core.py $@

build/gds/mairect.gds: layout/mairect.py $(LAYOUT_HELPERS) ip/mairect.spice $(CELLS:%=build/gds/%.gds)
	$(PYTHON) layout/mairect.py $@

build/gds/%.gds: layout/%.py $(LAYOUT_HELPERS) ip/%.spice
	$(PYTHON) layout/$*.py $@

build/pex/core.spice: build/gds/core.gds $(CORE_SOURCES) $(EXTRACT)
	@mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/extract.py $< ip/core.spice $@ --cell core

build/pex/mairect.spice: build/gds/mairect.gds ip/mairect.spice $(CELLS:%=ip/%.spice) $(CORE_SOURCES) $(EXTRACT)
	@mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/extract.py $< ip/mairect.spice $@ --cell mairect

build/pex/%.spice: build/gds/%.gds ip/%.spice $(EXTRACT)
	@mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/extract.py $< ip/$*.spice $@ --cell $*

# Magic writes the abstract from the macro's GDS through the kit's setup.
build/lef/mairect.lef: build/gds/mairect.gds layout/mairect.py layout/magic.py
	$(PYTHON) layout/mairect.py --lef $@ $<

rules: gds layout/rules.py layout/gdsfile.py layout/layers.py
	@for cell in $(CELLS) mairect; do \
	  $(KLAYOUT_PYTHON) layout/rules.py build/gds/$$cell.gds --cell $$cell || exit 1; \
	done

# The kit's antenna deck on the macro, whose routes are the longest wires that
# end on gates. signoff checks no antenna rule. The deck runs on one thread
# and its report is judged item by item.
antenna: build/gds/mairect.gds layout/rules.py
	@test -f $(ANTENNA_DECK) || { echo "make: no antenna deck at $(ANTENNA_DECK)"; exit 1; }
	@rm -rf build/antenna && mkdir -p build/antenna
	$(KLAYOUT_PYTHON) $(ANTENNA_DECK) --path build/gds/mairect.gds --topcell mairect --antenna_only \
	  --mp 1 --density_thr 1 --run_dir build/antenna > build/antenna/run.log 2>&1 \
	  || { tail -n 20 build/antenna/run.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/rules.py --report build/antenna/mairect_mairect_antenna.lyrdb

# The committed layout pictures, doc/CELL_layout.png and doc/macro_layout.png
plot: $(CELLS:%=doc/%_layout.png) doc/macro_layout.png

doc/macro_layout.png: build/gds/mairect.gds layout/snapshot.py
	klayout -b -r layout/snapshot.py -rd gds=$< -rd png=$@ -rd width=800

doc/%_layout.png: build/gds/%.gds layout/snapshot.py
	klayout -b -r layout/snapshot.py -rd gds=$< -rd png=$@ -rd width=800

wiring: build/pex/core.spice build/pex/mairect.spice
	$(KLAYOUT_PYTHON) layout/extract.py --netlist build/pex/core.spice $(foreach node,$(SPLITTER_NODES),--most $(node)=10)
	$(KLAYOUT_PYTHON) layout/extract.py --netlist build/pex/mairect.spice $(foreach node,$(SPLITTER_NODES),--most xcore_$(node)=10)

# ------------------------------------------------------------------------------
# Datasheet records and plots
# ------------------------------------------------------------------------------
# RUN is a finished signoff run of signoff/mairect.toml inside a clean clone,
# whose commit the records and every plot name.
RUN ?= build/signoff/mairect

records:
	$(PYTHON) tools/datasheet.py collect $(RUN) --out doc/records

figures: doc/records/figures.csv tools/datasheet.py model/mairect.py
	$(PYTHON) tools/datasheet.py plots doc/records --out doc

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: unit rtl synth seq $(OSDI)

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

gmid:
	$(PYTHON) tools/gmid.py --out doc/gmid_tt.md --work build/gmid

signoff: $(VVP) $(OSDI) build/pex/mairect.spice build/lef/mairect.lef
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------
# Each target runs one bench at a time, keeps going past a missed row or a
# failed run, and writes its record in doc/ with every miss listed.
JOBS             ?= 2
SAMPLES          ?= 300
SELFTEST_SAMPLES ?= 30
MISMATCH_RECORD  ?= doc/mismatch.rst
CROSS_BENCHES    := ccii rect lshift tgmux
CROSS_CONFIG     := tools/crossings.toml

# The record names the commit and the uncommitted changes that the runs were
# made on, as git reports them when the runs begin. Each mismatch run is a
# netlist, a bench and its sample count. The gain and the zero-input output
# run on the extraction and on the schematic, side by side, and the
# self-test on the extraction alone.
MISMATCH_RUNS := \
  extracted:rect_1m:$(SAMPLES) schematic:rect_1m:$(SAMPLES) \
  extracted:rect_zero:$(SAMPLES) schematic:rect_zero:$(SAMPLES) \
  extracted:selftest:$(SELFTEST_SAMPLES)

mismatch: $(VVP) $(OSDI) build/pex/mairect.spice
	@rm -rf build/mismatch && mkdir -p build/mismatch/extracted build/mismatch/schematic
	@{ git rev-parse --short HEAD && git status --porcelain --untracked-files=no; } > build/mismatch/source.txt \
	  || { echo "make: no git commit to name the record by"; exit 1; }
	@for run in $(MISMATCH_RUNS); do \
	  set -- $$(echo $$run | tr ':' ' '); netlist=$$1; bench=$$2; samples=$$3; \
	  flag=; [ $$netlist = schematic ] && flag=" --schematic"; \
	  command="signoff sim $(CONFIG) $$bench --corner tt$$flag --samples $$samples -j $(JOBS) --out build/mismatch/$$netlist/$$bench"; \
	  echo "$$netlist $$bench $$samples $$command" >> build/mismatch/commands.txt; \
	  echo "make: $$bench on the $$netlist netlist, $$samples mismatch samples at tt"; \
	  $$command > build/mismatch/$$netlist/$$bench.log 2>&1; \
	done; true
	$(PYTHON) tools/records.py mismatch build/mismatch --config $(CONFIG) --out $(MISMATCH_RECORD)

# Spread by device group on the schematic at tt, one run of both benches for
# each group with every device outside it at mm_ok=0, and one with every
# device mismatched. LABEL names the record doc/records/budget_LABEL.csv.
BUDGET_SAMPLES := 30
BUDGET_JOBS    ?= 4
LABEL          ?=

mismatch-budget: $(OSDI)
	$(PYTHON) tools/budget.py run --label "$(LABEL)" --samples $(BUDGET_SAMPLES) --jobs $(BUDGET_JOBS)

# Each crossing is a label, a configuration and its options, with + for a
# space. The passive crossings need corners of their own (tools/crossings.toml),
# since --at sets only vdd, temp and parameters. That file also holds the
# level shifter and mux benches, which signoff/mairect.toml no longer runs.
CROSSINGS := \
  slow_cold_3v6:$(CROSS_CONFIG):--corner+ss_cold:--at+vdd=3.6 \
  fast_hot_3v0:$(CROSS_CONFIG):--corner+ff_hot:--at+vdd=3.0 \
  fast_cold_3v6:$(CROSS_CONFIG):--corner+ff_hot:--at+temp=-40 \
  slow_capbcs:$(CROSS_CONFIG):--corner+ss_hot_capbcs \
  fast_capwcs:$(CROSS_CONFIG):--corner+ff_hot_capwcs

crossings: build/pex/mairect.spice
	@rm -rf build/crossings && mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	  set -- $$(echo $$crossing | tr ':+' '  '); label=$$1; shift; \
	  mkdir -p build/crossings/$$label; \
	  echo "$$label signoff sim $$* BENCH --out build/crossings/$$label/BENCH" >> build/crossings/commands.txt; \
	  for bench in $(CROSS_BENCHES); do \
	    echo "make: $$bench at $$label"; \
	    signoff sim $$* $$bench -j $(JOBS) --out build/crossings/$$label/$$bench \
	      > build/crossings/$$label/$$bench.log 2>&1; \
	  done; \
	done; true
	$(PYTHON) tools/records.py crossings build/crossings --config $(CROSS_CONFIG) \
	  --benches "$(CROSS_BENCHES)" --out doc/crossings.rst

clean:
	rm -rf build
