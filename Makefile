# the machine's python builds the project's venv, and every Python step runs in that venv
HOST_PYTHON := $(shell command -v python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
VENV_READY := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := tiq_array tiq_latch tiq_encoder tiq_clkbuf tiq_sample
# the blocks, then the converter drawn whole from them, and its LEF abstract
GDS := $(BLOCKS:%=build/gds/%.gds) build/gds/tiq_adc.gds
LEF := build/lef/tiq_adc.lef

.PHONY: all test tools unit rules signoff ramp layout layout-plot crossings decision-extra settling flow \
	cosim logic thresholds plots schematic-figures clean FORCE

all: build/ramp_codes.png

# Debian packages, installed where the machine lacks them
build/.debian:
	@mkdir -p build
	@missing=""; \
	  $(HOST_PYTHON) -c "import ensurepip" 2>/dev/null || missing="$$missing python3-venv"; \
	  command -v iverilog >/dev/null || missing="$$missing iverilog"; \
	  if [ -n "$$missing" ]; then \
	    echo "installing from Debian:$$missing"; \
	    apt-get update -q && apt-get install -y -q $$missing; \
	  fi
	@touch $@

$(VENV_READY): requirements.txt build/.debian
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

# tools that the benches, the flow and sign-off call, and that no package here installs
tools: $(VENV_READY)
	@for tool in ngspice signoff make iverilog vvp yosys openroad xschem; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -f "$${FLOW_HOME:-/opt/orfs/flow}/Makefile" || \
	  { echo "missing OpenROAD flow scripts in $${FLOW_HOME:-/opt/orfs/flow}"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || \
	  { echo "missing the IHP SG13G2 kit in $${PDK_ROOT:-/opt/pdk}"; exit 1; }

ramp: $(VENV_READY)
	@command -v ngspice >/dev/null || { echo "missing tool: ngspice"; exit 1; }
	$(PYTHON) -m tiqadc.bench_ramp

build/ramp_codes.png: ramp
	$(PYTHON) -m tiqadc.plot_ramp build/run/ramp $@

test: tools unit rules signoff

unit: $(VENV_READY)
	$(PYTHON) -m pytest -q tests

rules: $(GDS) $(VENV_READY)
	@status=0; for gds in $(GDS); do echo "$$gds:"; $(PYTHON) -m layout.rules $$gds || status=1; done; exit $$status

# the configurations run side by side, each into its own log, printed in turn once all have ended
SIGNOFF_LOGS = $(CONFIGS:signoff/%.toml=build/signoff-logs/%.log)

signoff: layout tools
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/signoff-logs
	@status=0; $(MAKE) --no-print-directory -k -j$(words $(CONFIGS)) $(SIGNOFF_LOGS) || status=$$?; \
	  cat $(SIGNOFF_LOGS); exit $$status

# The configurations share the machine's cores. ngspice took about a sixth more CPU time a run
# with 16 processes on the 8 cores than with 10, so sign-off is held near 10: a command bench runs
# two ngspice at a time, the converter's configuration five benches at a time, and the crossings
# one. The macro's three benches run side by side, and the blocks' configurations take a minute.
SIGNOFF_TIQ_JOBS ?= 2
SIGNOFF_OPTIONS_tiq_adc = -j 5
SIGNOFF_OPTIONS_tiq_crossings = -j 1
SIGNOFF_OPTIONS_tiq_adc_macro = -j 3

build/signoff-logs/%.log: FORCE
	@TIQ_JOBS=$(SIGNOFF_TIQ_JOBS) signoff run $(SIGNOFF_OPTIONS_$*) signoff/$*.toml > $@ 2>&1

FORCE:

# the threshold table of the sequencer's testbench, from the threshold model at typical, and the
# behavioural view's default table from it
thresholds: $(VENV_READY)
	$(PYTHON) -m tiqadc.bench_model --table tests/cases/thresholds_tt.txt
	$(PYTHON) -m tiqadc.view_table

# the sequencer's testbench and reset test in Icarus, logs in build/logic
logic: $(VENV_READY)
	$(PYTHON) -m tiqadc.bench_logic

# the sequencer through the stock OpenROAD flow into build/flow, with its slack and violations
flow: $(VENV_READY)
	$(PYTHON) -m tiqadc.bench_flow

# the co-simulation bench by hand at typical, the same bench that sign-off runs at every corner
# (codes in build/run/cosim/codes.txt)
cosim: $(VENV_READY)
	$(PYTHON) -m tiqadc.cosim

layout: $(GDS) $(LEF)

build/gds/%.gds: layout/%.py layout/kit.py spice/%.sp $(VENV_READY)
	$(PYTHON) -m layout.$*

build/gds/tiq_adc.gds: $(BLOCKS:%=build/gds/%.gds)

build/lef/%.lef: build/gds/%.gds layout/lef.py
	$(PYTHON) -m layout.lef $< $@

# the datasheet's curves from the spec folder of a sign-off run of tiq_adc
SIGNOFF_SPEC ?= build/signoff/tiq_adc/spec
plots: $(VENV_READY)
	$(PYTHON) -m tiqadc.plot_datasheet $(SIGNOFF_SPEC) doc
	$(PYTHON) -m tiqadc.plot_ramp $(SIGNOFF_SPEC)/ramp/tt_1p20V_27C doc/ramp_codes.png

layout-plot: $(GDS)
	@for block in $(BLOCKS) tiq_adc; do $(PYTHON) -m layout.plot build/gds/$$block.gds doc/$${block}_layout.png 900 || exit 1; done

# each block's shortest benches at the ends of the specification's ranges that the corners leave
# out, outside CI (make -j2 crossings runs two crossings at once)
CROSSINGS := ss_1p32V_m40C ff_1p08V_85C sf_1p08V_m40C fs_1p32V_m40C tt_1p08V_m40C tt_1p32V_m40C \
	ff_1p32V_m40C_wcs ss_1p08V_85C_bcs
CROSSING_BENCHES := bank noise idle decision decision_same

crossings: $(CROSSINGS:%=build/crossings/%.txt)
	@cat $^

build/crossings/%.txt: $(GDS)
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/tiq_crossings.toml $$bench --corner $* --samples 0 \
	    --out build/crossings/$$bench-$* > build/crossings/$$bench-$*.log 2>&1 || status=1; \
	  grep "^$$bench $*:" build/crossings/$$bench-$*.log || echo "$$bench $*: no result"; \
	done > $@.part; mv $@.part $@; exit $$status

# Benches that run outside CI, each at one corner by signoff sim into build/extra/BENCH@CORNER:
# the decision cases after a conversion on the same side at the five corners and at 1 MS/s at the
# ends of the decision row's range (make -j2 decision-extra), and track settling with the largest
# source resistance at both rates at the five corners (make -j2 settling). The settling bench
# runs one ngspice at a time, since each of its corners would otherwise start six.
CORNERS := tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C sf_1p32V_85C fs_1p08V_85C
EXTRA_RUNS := $(CORNERS:%=decision_same@%) decision_fast@ss_1p08V_m40C decision_fast@ff_1p32V_85C
EXTRA_JOBS_settling := TIQ_JOBS=1

decision-extra: $(EXTRA_RUNS:%=build/extra/%.txt)
	@cat $^

settling: $(CORNERS:%=build/extra/settling@%.txt)
	@cat $^

build/extra/%.txt: $(GDS) tools
	@mkdir -p build/extra
	@bench=$(word 1,$(subst @, ,$*)); corner=$(word 2,$(subst @, ,$*)); \
	  $(EXTRA_JOBS_$(word 1,$(subst @, ,$*))) signoff sim signoff/tiq_adc.toml $$bench --corner $$corner \
	    --samples 0 --out build/extra/$* > build/extra/$*.log 2>&1; status=$$?; \
	  grep "^$$bench $$corner:" build/extra/$*.log > $@.part || echo "$$bench $$corner: no result" > $@.part; \
	  mv $@.part $@; exit $$status

# The converter's main figures with every block from its schematic and the top level's wire
# estimates, at the corners of the macro's rows, for the datasheet's comparison with the extracted
# blocks and the macro (make -j3 schematic-figures).
SCHEMATIC_RUNS := ramp@tt_1p20V_27C decision@ss_1p08V_m40C idle@ff_1p32V_85C

schematic-figures: $(SCHEMATIC_RUNS:%=build/schematic/%.txt)
	@cat $^

build/schematic/%.txt: tools
	@mkdir -p build/schematic
	@bench=$(word 1,$(subst @, ,$*)); corner=$(word 2,$(subst @, ,$*)); \
	  signoff sim signoff/extra/tiq_adc_schematic.toml $$bench --corner $$corner --samples 0 \
	    --out build/schematic/$* > build/schematic/$*.log 2>&1; status=$$?; \
	  grep "^$$bench $$corner:" build/schematic/$*.log > $@.part || echo "$$bench $$corner: no result" > $@.part; \
	  mv $@.part $@; exit $$status

clean:
	rm -rf build
